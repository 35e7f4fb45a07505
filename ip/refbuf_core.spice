.subckt refbuf_core avdd avss inp inn vout
XBIAS avdd avss vbp vbn ztc_bias
XST1 avdd avss inp inn out1 vbp vbn fc_stage
XST2 avdd avss out1 vout vbp cs_output

* estimated wire loads until the core is drawn
XCW1 vbp avss cparasitic c=15f
XCW2 vbn avss cparasitic c=15f
XCW3 out1 avss cparasitic c=20f
.ends refbuf_core
