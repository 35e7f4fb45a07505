* cs_output -- NMOS common-source output stage, AVDD-referred PMOS current-source load, RC Miller
* compensation (Cc in series with Rz, from out to in).
* Ports: avdd avss in out vbp   (inverting: out rises as in falls; in is fc_stage's out)
* Budget (architecture.md): 300-400 uA with the string's current (136 uA at tt: fb_trim is 11 kOhm); gm2 >= 3 mS at sf_hot; Cc ~ 3 pF;
* Rz keeps the Miller zero in the left half-plane at every corner; slew up >= 20 V/us into 10 pF.
* Pole table (DR-6), schematic, code 32, with fb_trim's tree and wire loads, from the loop and ratio
* benches of `signoff run signoff/refbuf.toml` on 2026-12-25 ("run") and hand estimates ("est").
*   corner   gm1 mS  gm2 mS  p2=gm2/CL   zero (LHP)  fb pole    fold/mirror   ugf     GBW     f(-180)  PM
*   tt       0.289   3.62    60 MHz est  61 MHz est  37.9 run   ~100/160 est  7.89M   11.43M  51.7M    70.3
*   ss_cold  0.322   3.98    59 MHz est  48 MHz est  34.7 run   (not run)     8.08M   11.71M  59.2M    71.3
*   ff_hot   0.267   3.31    62 MHz est  79 MHz est  41.6 run   (not run)     7.79M   11.26M  42.4M    68.7
*   sf_hot   0.245   2.99    45 MHz est  52 MHz est  34.0 run   (not run)     6.06M    8.79M  41.8M    71.4
* gm1, gm2 from .op of the whole buffer at code 32 in a deck outside the repository (run, 2026-12-25;
* gm2 2.99 mS at sf_hot is just under the 3 mS budget; p2 and the zero estimates used the earlier
* gm2 of 3.25-4.25 mS); ugf, GBW, f(-180),
* PM from the loop bench (run); fb pole from the ratio bench (run). C_L = 10.5 pF (11.5 wcs, 9.5 bcs);
* zero = 1/(2pi Cc (Rz - 1/gm2)) with rppd and cmim corner spreads applied by hand.
* GBW at sf_hot is 23 % under tt: the +-15 % target is NOT met there (gm1 falls hot; cap wcs).
* The string now takes 126-148 uA (fb_trim, 11 kOhm), not 100: up slew ~ (380 - 136 - 70)/10 pF
* ~ 17 V/us at tt, under the 20 V/us budget; the settle bench gives 86-108 ns against 300 ns.
.subckt cs_output avdd avss in out vbp
* Load: 38 units of vbp (w=4u l=2u, contract) -> 380 uA: the string (136 uA at tt) and the driver.
* Up slew ~ (380 - 136 - 3.5p*20V/us) / 10 pF ~ 17 V/us. L=2u for r_o (PSRR: AVDD enters through
* this device's g_ds).
XMP out vbp avdd avdd sg13_hv_pmos w=152u l=2u ng=16
* Driver: 252 uA at tt (.op), the load less the string; W=280u L=0.7u -> gm2 3.62 mS at tt, 2.99 at
* sf_hot; L=0.7u lifts V_GS2 (= fc_stage out) to >= 0.65 V, the
* headroom its sinks and cascodes need at ff_hot.
XMN out in avss avss sg13_hv_nmos w=280u l=0.7u ng=28
* Miller: Cc = 3.5 pF cmim (48.3 um square): GBW = gm1/Cc ~ 12 MHz with gm1 ~ 0.28 mS.
* Rz = 1 kOhm rppd ((70 + 260*7.42)/2), above 1/gm2 (251-334 Ohm from the .op above) at every corner: the zero
* sits in the left half-plane.
XRZ out nz avss rppd w=2u l=7.42u
XCC nz in cap_cmim w=48.3u l=48.3u
.ends cs_output
