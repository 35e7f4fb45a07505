* cs_output -- NMOS common-source output stage, AVDD-referred PMOS current-source load, RC Miller
* compensation (Cc in series with Rz, from out to in).
* Ports: avdd avss in out vbp   (inverting: out rises as in falls; in is fc_stage's out)
* Budget (architecture.md): 300-400 uA with the string's ~100 uA; gm2 >= 3 mS at sf_hot; Cc ~ 3 pF;
* Rz keeps the Miller zero in the left half-plane at every corner; slew up >= 20 V/us into 10 pF.
* Pole table (DR-6), helper B's first cut, schematic, code 32, placeholder fb_trim (0.8 pF behind
* ~5.3 kOhm), ztc_bias as of this run. "run" = loop/psrr bench or a /tmp .op; "est" = hand estimate.
*   corner   gm1 mS  gm2 mS  p2=gm2/CL   zero (LHP)  fb pole  fold/mirror   ugf     GBW     f(-180)  PM
*   tt       0.289   3.96    60 MHz est  61 MHz est  ~60 est  ~100/160 est  8.08M   11.87M  66.7M    74.6
*   ss_cold  0.322   4.25    59 MHz est  48 MHz est  ~55 est  (not run)     8.26M   12.11M  70.4M    74.9
*   ff_hot   0.267   3.71    62 MHz est  79 MHz est  ~65 est  (not run)     7.98M   11.73M  56.5M    73.6
*   sf_hot   0.245   3.25    45 MHz est  52 MHz est  ~55 est  (not run)     6.19M    9.07M  57.1M    75.3
* gm1, gm2 from .op (run); ugf, GBW, f(-180), PM from the loop bench (run). C_L = 10.5 pF (11.5 wcs,
* 9.5 bcs); zero = 1/(2pi Cc (Rz - 1/gm2)) with rppd and cmim corner spreads applied by hand.
* GBW at sf_hot is 24 % under tt: the +-15 % target is NOT met there (gm1 falls hot; cap wcs).
.subckt cs_output avdd avss in out vbp
* Load: 38 units of vbp (w=4u l=2u, contract) -> 380 uA. Up slew (380 - 100 string - 3.5p*20V/us)
* / 10 pF ~ 21 V/us. L=2u for r_o (PSRR: AVDD enters through this device's g_ds).
XMP out vbp avdd avdd sg13_hv_pmos w=152u l=2u ng=16
* Driver: ~290 uA; W=280u L=0.7u -> gm2 3.96 mS at tt, 3.25 at sf_hot; L=0.7u lifts V_GS2 (= fc_stage
* out) to >= 0.65 V, the headroom its sinks and cascodes need at ff_hot.
XMN out in avss avss sg13_hv_nmos w=280u l=0.7u ng=28
* Miller: Cc = 3.5 pF cmim (48.3 um square): GBW = gm1/Cc ~ 12 MHz with gm1 ~ 0.28 mS.
* Rz = 1 kOhm rppd ((70 + 260*7.42)/2), above 1/gm2 (235-310 Ohm from .op) at every corner: the zero
* sits in the left half-plane.
XRZ out nz avss rppd w=2u l=7.42u
XCC nz in cap_cmim w=48.3u l=48.3u
.ends cs_output
