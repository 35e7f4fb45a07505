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
.ends refbuf_core
