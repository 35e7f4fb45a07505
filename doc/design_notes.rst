Design notes
============

Each failure met while the macro was built is kept here with its symptom, cause and fix. Figures
are from the schematic (transistor level, ``signoff sim signoff/refbuf.toml BENCH --corner C``)
unless a note names another source.

ztc_bias output lines stuck at zero while the core ran (ss_cold)
-----------------------------------------------------------------
In the ss_cold transient the reference node nx reached V_ZTC, but the unit currents of vbp and vbn
stayed near zero. The vcp sink XN5 was gated from vbn, and vbn needs vcp, so the output branches had
a zero-current state of their own. XN5 is now gated from nx, the core's own node, and the bias
bench's start-up takes 2.6 us at ss_cold.

ztc_bias cascode bias vcp collapsed at ss_cold
----------------------------------------------
vcp sat at 0.12 V, which left XN5 in triode. Two stacked PMOS diodes, both with body effect, need
about 2.9 V at 3.0 V and -40 C. The lower diode XP5A was widened to 8u for a lower V_SG, and the
upper diode XP5B was given its own well. vcp is about 0.65 V at ss_cold.

fc_stage folding cascodes in triode (tt)
----------------------------------------
At tt the folding nodes sat at 0.57 V and the NMOS cascodes had 0.13 V of V_DS, below V_dsat. The
vcn diode was too weak, and the first stage's output (the driver's V_GS) is only 0.63 to 0.78 V
across the corners, which left the cascodes no room. vcn is now made from a copy of the driver's
current density under a wider diode, so the folding nodes sit 0.15 to 0.2 V below the first stage's
output at every corner. The driver's length went to 0.7u to raise its V_GS.

fc_stage 1/f corner near 120 kHz
--------------------------------
The first .noise run of the amplifier put the 1/f corner near 120 kHz against a block budget of
20 kHz. The flicker noise came from the folding sinks, 8u/2u devices mirrored from vbn. The sinks
became 32u/8u devices mirrored from a local 5 uA diode (4u/8u) fed from vbp. The corner was then
about 47 kHz (an estimate from the densities at tt), still over the block budget, which stands in
signoff/pending.

Operating-point assertion that did not void a run
-------------------------------------------------
A deck whose VOUT lay outside 1.46 to 1.54 V referenced an undefined vector to void itself, but
ngspice only warned ("vector ... is not available") and exited with code 0, because it treats an
undefined vector in ``let`` or ``print`` as a warning. Every deck now echoes a line starting with
"Error:" or "ERROR:" when its operating point is off, and signoff reads such a line as an ngspice
error that voids the run.

Trim-span operating points at 0 V in the function bench
-------------------------------------------------------
After the power-up transient, the operating points at codes 0 and 63 gave VOUT = 0 V. ``reset``
reloads the deck, so the supply's PWL (0 V at t = 0) came back after it had been altered, and a
vector made by ``let`` lives in the plot of its analysis and is gone after the next one. The deck
now alters the supply after each ``reset`` and carries values across analyses in ``set`` variables.

.noise stopped without an operating point
-----------------------------------------
The noise bench aborted with "Too many iterations without convergence" after a good ``op``. The
cause was not established. The log said "Noise input source vref has no AC value" just before the
failure. The reference source now carries ``AC 1``, and the noise analysis has converged since at
tt, with gmin stepping as in the plain ``op``.

Whole-buffer operating points stalled or failed (trim bench)
------------------------------------------------------------
The trim bench's operating points at tt spent minutes in gmin and source stepping, some ended with
"Transient op failed, timestep too small", and one printed no value. The log showed "Pivot for
step = 3737 not found", a singular matrix. The kit's MOS and resistor models are OSDI models, to
which ngspice adds no gmin, and with the 126 pass devices of the trim tree, nodes whose devices were
all in deep cut-off during the Newton iterations had no conductance at all. A 1e15 Ohm shunt from
every node to ground (``rshunt=1e15`` in the [spice] options of signoff/refbuf.toml) and a
``.nodeset`` starting guess in the trim bench fixed it. At 1e12, 1e13, 1e14 and 1e15 Ohm the same
point converged in 2 to 5 s, and VOUT moved by under a microvolt between 1e14 and 1e15 Ohm.

Trim bench slow under mismatch in a DC sweep of temperature
-----------------------------------------------------------
A DC sweep of supply inside temperature (1 C steps, each point starting from its neighbour) took
15 s at tt but over 7 minutes for the two codes of one mismatch sample. Under the kit's mismatch
models every step of the sweep fell back on gmin stepping (seen in the log), which was not traced
further. The bench now runs lone operating points at its nine points, about 3.5 s each under
mismatch with the shunt.

Transient benches slowed by the idle aggressor
----------------------------------------------
The startup bench's 200 us ramp ran for more than 12 minutes at each corner. The idle aggressor's
50 MHz PULSE source (0 V amplitude) still set a time-step breakpoint at every edge, 100 per
microsecond, in every transient bench. With agg=0 the fixture now moves the first edge of both
pulses 1000 s out, and the same run took 11 s at tt. The startup bench also bounds its internal
step to ramp/100, at most 200 ns.

fb_trim gain at code 32 off by 0.01 %
-------------------------------------
gain_c32 came out at 1.50011 in the ratio bench. The kit's rppd body uses w + 0.012u (the model's
weff and xw, 0.006u each), not w + 0.006u. The generator now sizes with 0.012u, and gain_c32 is
1.500006 at tt.

fb_trim ratio drift from resistor mismatch over its budget
----------------------------------------------------------
The ratio drift was 0.17 mV at one mismatch seed at tt with 1u x 0.5u units, against a budget of
0.15 mV. At L = 0.5u the units' length spread (0.01u, 2 % of the body) moves each unit's head
fraction and so its temperature coefficient. The top and bottom sections now use 4u-wide units,
four times the area. The worst of eight seeds is 0.043 mV at tt (a ratio bench run with the
res_typ_mismatch library, not committed).

fb_trim span below 6.00 % under the mismatch library
----------------------------------------------------
The span was 5.960 to 5.971 % under the res_*_mismatch libraries against 6.000 % nominal. The
shift is common to every sample and was not traced into the kit's model code. The circuit was left
as it is, and the trim procedure accepts 6.0 % +- 0.15 %, which holds every simulated corner and
sample.

fb_trim feedback pole short of its 60 MHz target
------------------------------------------------
fb_trim first carried no wire capacitance, so its feedback pole looked better than it was. With an
estimated wire load on every tap, every inner tree node and fb, the pole is 34.0 MHz at sf_hot in
the ratio bench, against a target of 60 MHz. Every node of the tree hangs on some tap through
conducting devices, so the whole tree's capacitance (63 gates, the junctions of 126 devices, the
rppd segments and the wires) loads the string at its Thevenin resistance. The ratio bench prints
the capacitance that sets the pole as cfb_ff, 625 fF at sf_hot. The string
was lowered from 22 to 11 kOhm (136 uA), and the tree widths grow by about sqrt(2) a level towards
fb. Phase margin is met with it at every corner (loop bench). The 60 MHz target stays open in
signoff/pending and is printed by the project row fb_pole.

Values lost to six digits in ngspice control
--------------------------------------------
A gain of 1.4999969 read back as 1.5, and VOUT points read to 10 uV. ``$&vector`` in an echo keeps
six significant digits. The benches now print deviations (ppm of gain, microvolts from 1.5 V)
instead of the values.

fc_stage sinks and NMOS cascode at the triode edge at 85 C
----------------------------------------------------------
At ff_hot the first stage's output (the driver's V_GS) was 0.617 V, and the folding sink XM3 had
0.409 V of V_DS against a V_dsat of 0.413 V. The NMOS cascode XM5 was only 11 to 36 mV above V_dsat
at every corner. The worst A0 (83.4 dB), PSRR at 10 kHz (66.3 dB) and trim error (1.06 mV) were all
at ff_hot. The sinks (32u/8u) ran at a high current density, with a V_dsat of about 0.41 V hot, and
vcn left XM5 little room. The sinks XM3 and XM4 are now 96u/8u with ng=8 and their diode XMB7 is
12u/8u, a third of the density. The vcn bias current was halved (XMB1 from 2u to 1u, 2.5 uA), which
lowers vcn by about 45 mV and gives XM5 room. The worst margin of the sinks, cascodes and mirror
is now 75.5 mV at tt, 66.6 mV at ss_cold, 84.1 mV at ff_hot and 86.8 mV at sf_hot (margin bench),
set by XM5 at tt and ss_cold and by XM3 at ff_hot. At ff_hot A0 is 98.4 dB, phase margin 68.5 deg,
PSRR at 10 kHz 69.5 dB and the trim error 0.349 mV, still the worst of the four corners.

vcp diode left the diode-side PMOS cascode in triode at 85 C
------------------------------------------------------------
The diode-side PMOS cascode XM10 was in triode at every 85 C corner, with 0.134 V of V_SD against a
V_dsat of 0.273 V at ff_hot, while the comment beside the vcp diode said that it had room. The vcp
diode XMB4 (1u/4u) ran at a V_SG of 1.91 V, which set vcp too low. XMB4 is now 2u/4u. The margin of
XM10 is 137 mV at ff_hot, 185 mV at sf_hot and 301 mV at tt (margin bench).

Function row blind to the aggressor
-----------------------------------
The function bench averaged VOUT over 6 to 8 us, before the aggressor's first burst at 8 us, so the
aggressor never reached the row. During a burst the mean happened to agree within 1 uV. The figure
is now the worse of the quiet window (6 to 8 us) and the burst window (8 to 10 us) at code 32, and
the bench also prints the peak disturbance at the pin and at the line's far end (peak_uv,
peak_far_uv). The figure is 0.122 mV at tt, with a peak of 1038 uV at the pin and 376 uV at the far
end, and 0.349 mV at ff_hot, with 1203 uV and 430 uV.

Resistor rows broke the implant rules (ztc_bias layout)
--------------------------------------------------------
DRC reported 330 pSD.b and 220 EXTB.b errors along the reference resistor's rows. At a 0.9 um pitch
the pSD and EXTBlock of each rppd PCell stop just short of its neighbour's, leaving 0.04 um slivers.
One pSD and one EXTBlock rectangle now cover each row.

Via stack to a cap top plate under minimum metal area
------------------------------------------------------
DRC reported M2.d, M3.d and M4.d at the via to Cc's top plate. With one cut, the kit's via_stack
draws 0.29 x 0.2 um squares on Metal2 to Metal4, under the 0.144 um² minimum area. The stacks to the
cap plates use two by two cuts.

Narrow PMOS drain under minimum Metal1 area
-------------------------------------------
DRC reported M1.d at the drain of the start-up device XS1, whose 0.3 um finger gives a contact strip
of 0.16 x 0.3 um. A 0.3 x 0.5 um Metal1 patch covers it.

Cascode mirror split into two devices (fc_stage layout)
--------------------------------------------------------
LVS counted 14 sg13_hv_pmos in the layout against 10 in the schematic. Each half of XM7 was linked
straight down to its own half of XM9, so each half had its own pa node (likewise pb), and netgen
could not merge the halves into one device. A Metal2 strap now joins the two pa links and the two
pb links.

pSD notch between neighbouring PMOS PCells
-------------------------------------------
Each pmosHV draws pSD 0.18 um past its Activ, which leaves a 0.24 um gap between devices placed
0.6 um apart, under the pSD spacing. One pSD rectangle covers each row of PMOS devices, and one
ThickGateOx rectangle covers the whole block for the same reason.

Pad columns crossing in the core
--------------------------------
The core's script runs each block's port pad straight up on Metal3 (avss down) and stops with an
error when a drop passes another net's pad. The first fc_stage placement had inp, inn and vbn in one
column and vbp under an avdd pad. The pads were moved so that every drop clears the others.

Margin bench gave no value on the extracted core
------------------------------------------------
Once refbuf_core was simulated from its extraction, the margin bench stopped with "no such vector
xb.xdut.xcore.xst1.fa". The extracted netlist names the stage's inner nets xst1_fa and so on, and
signoff maps a schematic probe onto those names only when the drawn cell is instantiated in the
bench itself, not inside the bench fixture. The margin bench now instantiates refbuf_core, fb_trim
and the fixture's pieces directly, as the loop bench does, and probes xcore.xst1.fa.

Bias bench lost its cell when the core became one leaf
------------------------------------------------------
The bias bench stopped with "unknown subckt ztc_bias" after refbuf_core replaced its three children
as the listed cell. The bench measures the ZTC generator alone and had relied on signoff to supply
it. It now includes ip/ztc_bias.spice itself, so it runs the generator's netlist at every corner,
and the crossings configuration, which lists the children, still replaces it with its own copy.

Transients on the extracted core six times slower at ss_cold
------------------------------------------------------------
With the core simulated from its extraction, the function bench took 25 minutes at ss_cold against
7 at tt, close to signoff's 30-minute limit for one run. Both corners took the same 10,024 time
points and the same iterations, but Sparse 1.3 spent six times as long factoring the matrix at
ss_cold (297 s against 50 s in the settle bench). The transient benches and the trim bench now set
``option klu``, which gives the same figures (settling 86.657 ns at ss_cold with either solver) and
ran the function bench at ss_cold in 3.2 minutes. The noise benches keep Sparse, because KLU breaks
``.noise``.

Model bench's first core deck took four minutes
-----------------------------------------------
The first version of the model bench ran the core's operating points, AC sweeps, noise and DC grid
in one Sparse deck without a starting guess, and every operating point fell back on dynamic gmin
stepping. The deck took about four minutes at tt. It now starts from ``.nodeset`` values on vout,
fb, inn and the input, runs everything but the noise with KLU, and runs the noise in a deck of its
own with Sparse. The whole bench takes 1.8 minutes at tt.

Settle bench voided at every corner
-----------------------------------
After the settle deck began to write its curve for the datasheet with ``wrdata step.txt v(vout)
v(vsrc)``, ngspice stopped with "no such vector vsrc" and signoff voided the run at every corner.
The deck saves only the vectors that ``.save`` names, and v(vsrc) was not among them. ``.save`` now
names both.

Phase margin of an unstable loop read as wide
---------------------------------------------
The model's first phase margin took the phase of T(f) at the crossover. A loop with three poles
whose lag passes 180 deg wrapped past -180 deg, so a loop with -78.6 deg of margin read +281.4 deg.
The margin is now 180 deg less the sum of the three poles' lags at the crossover, which agrees with
the phase of T wherever the loop is stable (71.17 deg at tt either way). A test with an unstable
three-pole loop covers it.

Model bench compared two different parts at a mismatch sample
-------------------------------------------------------------
At the mismatch samples of ``make yield`` the model bench printed max_err_mv from 0.09 to 6.14 mV,
while it agreed within 0.4 uV without mismatch. The kit draws each device's mismatch as a netlist is
read, so the core deck, the string deck and the whole buffer's deck of one sample hold different
draws. The bench now compares the whole buffer only when the run's models carry no mismatch, and at
a sample it writes the parameter record for the yield run alone.

ZTC bias current shifted by the core mirror's finger split
----------------------------------------------------------
When XP1 and XP2 were split into 2u fingers to interleave them with dummies, the bias bench gave
10.09 uA at tt against 10.32 uA, and the unit current's span over -40 to 85 C rose from 0.17 % to
1.09 %. XP3, which copies nc onto the vbn and vbp lines, was still one 4u finger. The narrow-width
shift of a 2u finger differs from a 4u one and moves with temperature, so the copy no longer
matched. XP3 is now drawn in 2u fingers as well (ng=2), which gives 10.32 uA and a span of 0.16 %.

nsb shorted to avss by a pad (fc_stage layout)
----------------------------------------------
LVS merged the sinks' gate line nsb with avss after XMB7's gate strap was moved below the device, so
that the dummy above it stays clear of the shared strap. The avss pad at x = 78 um overlapped the new
strap. The pad now sits under the right-hand dummy of the lower row.

Tester readings misread by the trim procedure
---------------------------------------------
The procedure read "1_455" as 1455 V and refused the part as dead, and it trimmed a file written in
Arabic-Indic or full-width digits as an ordinary part (code 41), with a code of "6_3" taken as 63.
Python's float() and int() accept digit separators, "inf", "nan" and the digits of every script. A
file that began with a UTF-8 byte-order mark was refused for its header. Readings and codes are now
matched against a plain decimal pattern before they are converted, and the file is read as UTF-8
with an optional byte-order mark.

PSRR at 1 MHz set by the tree's gates on AVDD
---------------------------------------------
PSRR at 1 MHz was 37.6 to 38.5 dB, and the aggressor's peak at the line's far end was 182 to 414 uV.
The pass devices that are on had their gates on AVDD (a trim pin or an inverter output), and their
channel charge coupled AVDD onto the taps and fb. Each bit is now buffered by two inverters on a
rail of fb_trim's own, vq, fed from AVDD through two RC sections of long PMOS devices and cmims
(poles near 170 to 250 kHz, 25 to 33 dB down at 1 MHz). No DC current flows into vq, so it sits at
AVDD. The figures below are from the schematic with fb_trim's estimated wire loads and the extracted
core, ``signoff sim signoff/refbuf.toml psrr function loop settle noise startup`` at commit 328b099
(before) and 01721ff (after), without mismatch.

======= ============ ============ =========== =========== ========== ==========
corner  PSRR 1 MHz   PSRR 10 kHz  far peak    pin peak    PM (deg)   t_ready
        (dB)         (dB)         (uV)        (uV)                   2 us (us)
======= ============ ============ =========== =========== ========== ==========
tt      38.2 / 62.3  76.8 / 76.5  360 / 69    994 / 891   69.9/71.9  1.11/1.08
ss_cold 38.1 / 62.4  77.2 / 77.0  325 / 66    843 / 778   71.0/72.8  1.23/1.22
ff_hot  38.5 / 59.6  69.4 / 69.2  414 / 71    1124 / 944  68.4/70.5  0.98/0.96
sf_hot  37.6 / 63.5  76.1 / 75.8  182 / 50    763 / 799   71.2/72.8  1.22/1.22
======= ============ ============ =========== =========== ========== ==========

PSRR at 10 kHz fell by 0.2 to 0.3 dB, because the rail still passes AVDD at 10 kHz, now with a few
degrees of lag against the core's own path. The phase margin rose by 1.6 to 2.1 deg, because the
rail lets the on devices' gates follow their channels and less gate charge loads the taps. Settling
(86.1 ns at tt, 105.2 ns at sf_hot) and noise (84.2 and 96.8 uVrms) barely moved.

The first rail, one section of a PMOS 0.5u/20u and 3 pF, reached only 2.3 V 4 us after a 2 us AVDD
ramp. Its slow tail injected gate charge into the taps while the function bench measured, so VOUT
read 0.36 mV low and the far-end peak stayed at 366 uV at tt. Two sections, and a diode from AVDD to
each node that lifts it to one threshold below AVDD at power-up, bring vq within 10 mV of AVDD 6 us
after the ramp at every corner.

Startup bench stopped at ss_cold on the 200 us ramp
---------------------------------------------------
With the filtered rail, the 200 us ramp at ss_cold stopped on "timestep too small" at 124.7 us, where
AVDD is 1.87 V and VOUT enters regulation. There vq stood 0.1 V above AVDD, pushed up through the
tree's gate capacitance as the taps rose with VOUT. A maximum step of 100 ns or 50 ns failed at
the same point, and 20 ns runs through. The deck now limits the step to 20 ns, which gives the same
t_ready on the 2 us ramp.

Model PSRR at 1 MHz after the gate rail
---------------------------------------
With the tree's gates on the filtered rail, the model still gave 38.7 dB at 1 MHz at tt against
62.1 dB from the transistors, because its fb supply term had no rail. A plain two-pole rail from the
-3 dB points of the two sections fits up to 1 MHz but misses the rail above it. The n-wells of
XMQ2_0 and XMQ2_1 sit on AVDD and feed it into vq, which gives a notch near 2.1 MHz and a floor of
0.015 (with the wells tied to their sources in a trial deck the notch was gone). The model now
carries the rail's two poles and the notch, fitted to v(xfb.vq)/v(avdd), and tau is read at 1 kHz,
where the rail is flat. At 1 MHz it reads 64.1 dB at tt and 62.2 dB at ff_hot against 62.1 and
59.5 dB. The rest of the gap is the core's own supply coupling, which the model takes at 0.1 Hz and
which is 10 times larger at 1 MHz at tt.

Wire loads refused by LVS (fb_trim layout)
------------------------------------------
The first LVS of the drawn fb_trim stopped with "the schematic holds ideal elements", naming the
127 cparasitic wire loads that the generator wrote for the taps, the tree's nodes and fb. The
generator no longer writes them, because the extraction of the drawn cell carries the real loads.

Two via stacks on one point at the rail filter's cap
----------------------------------------------------
DRC reported eight V2.b and eight V3.b errors at the vq cap's top-plate via. A one-cut
Metal2-to-Metal4 via_stack for the vq line had been placed on the two-by-two Metal2-to-TopMetal1
stack, and the cuts of the two stacks fell 0.2 um apart. The vq line now lands on the Metal4 of the
cap's stack.

Driver output jumpers under minimum Metal2 area
-----------------------------------------------
DRC reported M2.d at three gate drivers, where the output's via and the level's bus lie within
0.5 um of each other and the Metal2 jumper between them was shorter than its pads. Every jumper is
now at least 0.75 um long.

Thick oxide short of the driver tie rails
-----------------------------------------
DRC reported TGO.a at the left end of the drivers' two tie rails. The ThickGateOx rectangle of the
tree, reused for the drivers, reached only 0.1 um past the rails' Activ against 0.27 um. The
drivers' ThickGateOx starts 0.4 um further left.

Well ties too near the well's edge inside thick oxide
-----------------------------------------------------
DRC reported NW.e1 at the drivers' vq tie, whose n-well reached 0.4 um past it. Inside ThickGateOx
the kit asks 0.62 um. The drivers' and the rail filter's wells now reach 0.7 um past their ties.

End taps over the capacitance target
------------------------------------
The first extraction of fb_trim gave 7.7 fF on the inner taps but 11.0 fF on tap0 and about
10.3 fF on tap63, against 10 fF. Beside each end tap the trim column's dummy segment was shorted to
avss by a Metal1 plate only 0.3 um away along the 29.5 um head, while the inner taps face their
neighbours 0.76 um away. The end dummies now stand 0.76 um off the end taps, and tap0 is 8.8 fF.

Tree placed off the grid after the end dummies moved
----------------------------------------------------
After the bottom dummy was lowered, DRC reported 692 off-grid contacts and a Metal1 sliver at the
foot of the trim column. tap63's line had been taken from the dummy row's position, so the last
level-1 pair and every node above it moved by fractions of the 5 nm grid. The taps are now placed
from the row pitch alone.

Bottom section's dummy row drawn over the trim column's
--------------------------------------------------------
After the end dummies moved, layout/resistors.py counted 7 dummies in the bottom section instead
of 13, while DRC and LVS passed. The bottom section had been placed one row too high, so its top
row of six dummies lay on the trim column's bottom dummy, and the overlapping cells merged into one
body without a rule to break. The section is placed one row lower, and the string check now reports
any two rppd bodies that overlap.

Whole-buffer benches took minutes on the extracted fb_trim
----------------------------------------------------------
Once fb_trim ran from its extraction, the psrr bench took 4 minutes at tt instead of seconds, and
the noise bench 12.5 minutes at ss_cold. The extraction brings about 3,700 capacitors, most of them
coupling between neighbouring wires, and Sparse 1.3 factored the larger matrix slowly in the
operating point's gmin stepping. The psrr, loop, margin and ratio decks and the model bench's string
deck now use KLU (8 s for psrr at tt, same figures). The noise decks must stay on Sparse, and there
the operating point alone took 4.5 minutes at ss_cold, twice (once for the deck's own check and once
inside ``noise``). With the shunt on every node at 1e12 Ohm instead of the sign-off's 1e15 Ohm, the
operating point takes 20 s, and the noise at the four corners moved by at most 0.005 uVrms. The
noise decks set that shunt for themselves.

Gain at code 32 moved by the layout grid
----------------------------------------
The first extraction of the drawn fb_trim gave a gain of 1.49944 at code 32 instead of 1.50001,
and the trimmed error at tt rose from 0.23 to 0.79 mV. The layout snapped each width to the 5 nm
grid (3.9927u to 3.995u, 4.0074u to 4.005u), and the top section's resistance fell while the bottom
section's rose, which moved the ratio by -370 ppm. The generator now chooses the three widths on
the grid together, nearest the aim of both the gain and the span (4.0u, 29.535u and 4.015u give
1.500034 and 5.999 % by its formula), and the layout draws them as written. The extraction gives
1.500035 at tt.

Small PMOS clamps side by side failed pSD.b
-------------------------------------------
The first drawing of the power-down clamps in ztc_bias failed DRC pSD.b between neighbouring PMOS
devices. Each small pmosHV cell's p-implant extends 0.18 um past its diffusion, so devices 0.62 um
apart left gaps of 0.26 um against the 0.31 um rule. One p-implant rectangle now covers the whole
row.

Notch at the pd gate contact
----------------------------
DRC reported an M1.b notch at the pd gate contact of the clamps. The single contact's Metal1 pad
(0.26 um wide) sat under a 0.2 um strap, with a two-by-two via stack 0.13 um above it. The stack is
now placed over the contact's pad.

Planted start-up fault broke LVS in its copy
--------------------------------------------
The first startup_ungated patch failed LVS in the patched copy ("port pd lacks 2 sg13_hv_nmos
gate"), because cutting XQS out of the middle of the shared pd gate bar left the clamps beyond it
floating. XQS is now the last device on the bar, so the patch only shortens the bar and ties XQS's
gate to its source.

Model's settling short of the transistors
-----------------------------------------
With both leaves extracted the model's settling time was 15 to 30 % short of the transistors', and
on the schematics it was 7 % short to 13 % long. Its noise density was 15 % low at 100 Hz. The model
slewed and then settled linearly from rest, with no lag of the output while slewing up, its fb pole
came from the string's -3 dB point, it left out the gate rail's tail, and its flicker slope was fixed
at 1/f. Settling is now a transient of four states with the rising lag taken from an open-loop pulse,
the fb pole matches the string's phase at the loop's crossing, the rail's kick and relaxation are in
it, and the slope comes from three densities. The model's settling is within 3 % of the
transistors' at every corner.

Yield run's refusals under reading noise too few
------------------------------------------------
With 500 uVrms on each reading the yield run refused 0.29 % of parts, but parts drawn as the
mismatch samples lie were refused at 1.30 % (10,000 parts a corner, seed 1, schematic records of
the model bench). The run drew its parts about each corner's nominal record, whose span is 6.00 %,
while every mismatch sample centres the span at 5.96 %, and the procedure's window of 6.0 % +-
0.15 % sat only 2.2 sigma of the measured span below the samples. The run now draws about the
samples' own mean and keeps its shift at every corner, and the window is 5.82 to 6.14 %, the
simulated parts' 5.94 to 6.02 % widened by four sigma of the span read with 300 uVrms.

Fault builds broke each other in the kit's cell library
-------------------------------------------------------
The first whole sign-off with two layout faults failed the faults check, because one fault's
``make layout`` stopped with FileNotFoundError on a file of the kit's cell library or on
/tmp/via_stack_code_pre.py. signoff builds the faults side by side, and the kit's cell library
writes each preprocessed module to a fixed name in the temp folder and deletes it after loading, so
one build deleted the other's file. Eight imports of layout/kit.py at once failed once in eight.
layout/kit.py now loads the library through a temp folder of its own in each process, and eight at
once all passed.

Model's PSRR optimistic at 1 MHz
--------------------------------
The model bench gave PSRR at 1 MHz 3.1 to 3.5 dB above the transistors at tt and ff_hot, and
71.4 dB against 63.5 dB at sf_hot, where the gate rail's fitted notch sits at 1.54 MHz. The rail
was not the cause. In a trial deck on the same extracted cells at sf_hot, the string's own
v(fb)/v(vsup) at code 32 agreed with the model's fb term within 1 % up to 1 MHz, notch included.
The model took the core's supply coupling at 0.1 Hz and referred it to the input, and that coupling
is 8 times larger at 1 MHz. Past the first stage the output stage has a gain of its own from AVDD
to VOUT (-6.6 to -8.5 mV/V). It exceeds A(f) times the first stage's share above 60 to 310 kHz
and sets the figure at 1 MHz. Above 1.5 MHz AVDD also reaches fb from the input pair's common
source through the gates' capacitance (1.4 to 1.7 fF). The model now carries the output stage's
gain behind a pole pair (1.2 to 1.7 MHz, Q 0.46 to 0.49) with a notch near 3 MHz, fitted to the
open-loop core from 1 kHz to 5 MHz, and the tail's capacitance onto fb. With both leaves extracted
it lies within 0.1 dB of the psrr deck at 10 kHz and 100 kHz and within 0.6 dB at 1 MHz at every
corner, and within 1 dB up to 25 MHz at sf_hot.

String and rail caps far from a substrate tie
---------------------------------------------
In the drawn fb_trim the farthest point of the rppd string lay 55.5 um from a substrate tie, the
two rail cmims 52.4 um and the rail diode XMQD1 20.2 um, beside column counters that inject into
the substrate. The only ties were the tree's strips and the drivers' row. A tie ring now runs round
the whole cell and is joined to avss at the tree's plates, the outer dummy rows and the bottom
units' side. Under the big cap, whose middle lies 20 um inside its edge, one strip runs up its left
side and one across its middle, and a strip runs up the bottom units' right side. The farthest rppd
point is now 18.7 um from a tie, the cmims 14.6 um and XMQD1 4.2 um.

Trim column's end dummies off the pitch
---------------------------------------
The trim column's end dummies stood 2.12 and 2.72 um from their neighbours against the 1.66 um
pitch, so segments 1 and 63 saw another neighbour than the rest. They had been moved off the end
taps, where their avss plates added about 2 fF. The dummies are back at the pitch. Each is shorted
by a strip at its left end and takes avss from its far head, and the tree's plates keep their
distance from the end taps.

End taps at 10.5 fF with the dummies at the pitch
-------------------------------------------------
With the dummies back at the pitch and no plate over them, the extraction gave 10.5 fF on tap63
and 10.6 fF on tap0, against 8.1 and 8.9 fF before. The kit's rppd cell draws a contact bar and a
Metal1 strip along each head, and the dummy's inner head lay 0.3 um from the end tap's along the
whole 29.5 um. Left floating, the dummy still coupled 4.7 fF to the tap. On the inner head of each
end dummy the bar and strip are cut back to one contact at the left end, where the shorting strip
meets it. The taps carry 7.7 to 8.5 fF (tap0 8.49, tap63 8.44) and fb 2.76 fF
(``signoff extract signoff/fb_trim.toml``).

Rail filter's long gates left floating by the new plates
--------------------------------------------------------
The first LVS after the end dummies moved reported that port avss lacked one sg13_hv_pmos gate.
XMQ1's gate was strapped down onto the trim column's top dummy plate, which no longer exists. The
avss plate over the tree now spans the column too.

Tie ring contacts off the grid
------------------------------
DRC of fb_trim with its tie ring reported 2,388 off-grid contacts. The ring was drawn 1.6 um
outside the cell's extent, which lies on the 1 nm grid, so the contacts centred on its sides fell
between 5 nm steps. The ring's corners are rounded outwards to 10 nm.

Tie ring vias under minimum Metal2 and Metal3 area
--------------------------------------------------
DRC of the macro reported 14 M2.d and 14 M3.d errors at the one-row Metal1-to-Metal4 via stacks
that join the macro's tie ring to the avss track. Their Metal2 and Metal3 pads were smaller than
0.144 um2. The stacks are two by two.

Macro LVS refused refbuf's wire loads
-------------------------------------
The first LVS of the drawn macro failed with "the schematic holds ideal elements, which can't be
drawn: XCW1, XCW2". ip/refbuf.spice carried the two estimated wire loads (cparasitic on fb and
vout), and the macro's LVS reads that file as its schematic. The wires now exist as metal in the
macro, so the handover netlist holds the two leaves alone. The whole-buffer benches, which run the
leaves' extractions, include tb/refbuf_wired.spice instead, the same two instances with the top
level's wires on fb, vout and vin (1.6, 10.9 and 8.2 fF, the macro's flat extraction less the
leaves', ``make wires``). The loads are one subcircuit there, refbuf_wires, which the loop and
margin decks and the model bench place too, and tests/test_netlists.py holds the wired refbuf to
the handover netlist's instances.

Trim readings in mV refused for the wrong reason
------------------------------------------------
A tester file written in mV (1456.914 and 1544.315) was refused with "target 1.5000 V lies outside
the trim range 1456.914 .. 1544.315 V", and ``--reading-noise-uv`` took 1e9 (a predicted sigma of
708 V) and "1_0", which Python's float reads as 10. The readings were checked for form but not for
range, and the option went through float(). Readings outside -0.5 to 4.1 V, the range a pin can
reach with 0.5 V to spare, are now refused as not in volts. The noise is parsed with the readings'
own plain-decimal pattern and bounded at 300 uV, the noise that the span window allows for, and the
target is parsed the same way. tests/cases/readings_in_mv.csv and the option cases in
tests/test_trim.py hold it.
