.include ztc_bias.spice
.include fc_stage.spice
.include cs_output.spice
* refbuf_core -- the drawn core: ZTC bias, folded-cascode first stage, common-source output stage.
* Ports: avdd avss inp inn vout. VOUT rises with inp (DR-1): fc_stage's out falls as inp rises and
* cs_output inverts. The core is loaded by fb_trim and the line at the level above (refbuf).
.subckt refbuf_core avdd avss inp inn vout
XBIAS avdd avss vbp vbn ztc_bias
XST1 avdd avss inp inn out1 vbp vbn fc_stage
XST2 avdd avss out1 vout vbp cs_output
* Estimated wire loads until the core is drawn: vbp and vbn run from the bias to both stages
* (about 150 um of Metal2 each, ~0.1 fF/um -> 15 fF); out1 runs between the stages (~100 um -> 10 fF,
* plus the Miller capacitor's bottom-plate wire, 20 fF in all).
XCW1 vbp avss cparasitic c=15f
XCW2 vbn avss cparasitic c=15f
XCW3 out1 avss cparasitic c=20f
.ends refbuf_core
