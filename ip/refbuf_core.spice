.include ztc_bias.spice
.include fc_stage.spice
.include cs_output.spice

.subckt refbuf_core avdd avss pd inp inn vout
XBIAS avdd avss pd vbp vbn ztc_bias
XST1 avdd avss inp inn out1 vbp vbn fc_stage
XST2 avdd avss pd out1 vout vbp cs_output
.ends refbuf_core
