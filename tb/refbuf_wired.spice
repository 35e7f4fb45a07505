.subckt refbuf_wires fb vout vin avss
* the macro's flat extraction less the leaves' own (make wires at 9792724)
XCW1 fb avss cparasitic c=1.6f
XCW2 vout avss cparasitic c=10.9f
XCW3 vin avss cparasitic c=8.2f
.ends refbuf_wires

* the macro as the leaves' benches run it, the handover netlist's two instances and its wires
.subckt refbuf avdd avss vin vout pd trim5 trim4 trim3 trim2 trim1 trim0
XCORE avdd avss pd vin fb vout refbuf_core
XFB avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0 fb_trim
XWIRES fb vout vin avss refbuf_wires
.ends refbuf
