.subckt refbuf avdd avss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
XCORE avdd avss pd vin fb vout refbuf_core
XFB avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0 fb_trim
.ends refbuf
