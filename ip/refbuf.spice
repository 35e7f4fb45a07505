* refbuf -- the macro: refbuf_core and the trimmed feedback string.
* Ports: avdd avss vin vout trim5 trim4 trim3 trim2 trim1 trim0 (trim pins static, 0 / AVDD).
* vin feeds inp, the string's selected tap (fb) feeds inn: negative feedback, gain 1.5 (DR-1).
.subckt refbuf avdd avss vin vout trim5 trim4 trim3 trim2 trim1 trim0
XCORE avdd avss vin fb vout refbuf_core
XFB avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0 fb_trim
* Estimated wire loads between the two cells, kept after the core is drawn (this level is not drawn;
* second review, case 1): fb from the tree root to the input pair's gate
* (~150 um of Metal2 -> 15 fF); vout from the output device to the top of the string and the pin
* (~300 um of wide Metal3 -> 50 fF).
XCW1 fb avss cparasitic c=15f
XCW2 vout avss cparasitic c=50f
.ends refbuf
