* fb_trim -- PLACEHOLDER until the trim string and tree land (helper C owns this file).
* A fixed divider at the middle code (gain 1.5, 15 kOhm) with a lumped stand-in for the tree:
* 2 kOhm of path and 0.8 pF of tap and tree capacitance. The trim pins are not used here.
.subckt fb_trim avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0
XRT vout tap avss rppd w=1u l=19u
XRB tap avss avss rppd w=1u l=38.2u
XCT tap avss cparasitic c=0.8p
XRP tap fb avss rppd w=4u l=30u
.ends fb_trim
