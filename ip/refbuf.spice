.subckt refbuf avdd avss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
XCORE avdd avss pd vin fb vout refbuf_core
XFB avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0 fb_trim

* wire loads between the cells, kept after the core is drawn
XCW1 fb avss cparasitic c=15f
XCW2 vout avss cparasitic c=50f
.ends refbuf
