# Design notes

Each design failure met while building the macro: symptom, cause, fix. Figures are from the
schematic (transistors, `signoff sim` at the corner named) unless a note says otherwise.

## 2026-12-25 ztc_bias output lines stuck at zero while the core ran (ss_cold transient)
Symptom: the reference node nx reached V_ZTC, but the vbp and vbn unit currents stayed at about 0.
Cause: the vcp sink XN5 was gated from vbn, and vbn needs vcp to exist: a second zero-current state.
Fix: XN5 is gated from nx, the core's own line; the bias bench's start-up is now 2.6 us at ss_cold.

## 2026-12-25 ztc_bias cascode bias vcp collapsed at ss_cold
Symptom: vcp sat at 0.12 V, leaving XN5 in triode.
Cause: two stacked PMOS diodes, both with body effect, need about 2.9 V at 3.0 V and -40 C.
Fix: the lower diode XP5A is wider (8u, lower V_SG) and the upper diode XP5B sits in its own well;
vcp is about 0.65 V at ss_cold.

## 2026-12-25 fc_stage folding cascodes in triode
Symptom: at tt the folding nodes sat at 0.57 V and the NMOS cascodes had V_DS = 0.13 V, under V_dsat.
Cause: the vcn diode was too weak, and stage 1's output (V_GS of the driver) is only 0.63-0.78 V
across corners, so the cascodes had no room.
Fix: vcn is made from a copy of the driver's current density under a wider diode, so the folding
nodes sit 0.15-0.2 V below stage 1's output at every corner; the driver went to L = 0.7u to raise
its V_GS.

## 2026-12-25 fc_stage 1/f corner about 120 kHz
Symptom: the first .noise run of the amplifier put the 1/f corner near 120 kHz (budget 20 kHz).
Cause: flicker noise of the folding sinks, 8u/2u mirrored from vbn.
Fix: the sinks are 32u/8u, mirrored from a local 5 uA diode (4u/8u) fed from vbp. The corner is
about 47 kHz (estimate from densities at tt); still over the 20 kHz block budget, see signoff/pending.

## 2026-12-25 Operating-point assertion that did not void a run
Symptom: a deck whose VOUT was outside 1.46..1.54 V referenced an undefined vector to void itself,
and ngspice only warned ("vector ... is not available"), exit code 0.
Cause: ngspice treats an undefined vector in `let` or `print` as a warning, not an error.
Fix: every deck echoes a line starting with "Error:" (or ERROR:) when its operating point is off;
signoff reads such a line as an ngspice error and voids the run.

## 2026-12-25 Trim-span operating points at 0 V in the function deck
Symptom: after the power-up transient, the operating points at codes 0 and 63 gave VOUT = 0 V.
Cause: `reset` reloads the deck, so the supply's PWL (0 V at t = 0) came back after it had been
altered; a vector made by `let` lives in the plot of its analysis and is gone after the next one.
Fix: alter the supply after each `reset`, and carry values across analyses in `set` variables.

## 2026-12-25 .noise stopped without an operating point
Symptom: the noise deck aborted with "Too many iterations without convergence" after a good `op`.
Cause: not established. The log said "Noise input source vref has no AC value" just before the
failure.
Fix: the reference source carries `AC 1`; the noise analysis has converged since (with gmin
stepping, as the plain `op` does), at tt.

## 2026-12-25 Whole-buffer operating points stalled or failed (trim bench)
Symptom: the trim bench's operating points at tt spent minutes in gmin and source stepping, some
ended "Transient op failed, timestep too small", and one printed no value; the log showed
"Pivot for step = 3737 not found" (a singular matrix).
Cause: the kit's MOS and resistor models are OSDI models, to which ngspice adds no gmin; with the
126 pass devices of the trim tree, nodes whose devices were all in deep cut-off during Newton's
iterations had no conductance at all.
Fix: `rshunt=1e15` in signoff/refbuf.toml's [spice] options (a 1e15 Ohm shunt from every node to
ground; at 1e12, 1e13, 1e14 and 1e15 Ohm the same point converged in 2 to 5 s, and VOUT moved by
under a microvolt between 1e14 and 1e15), and a .nodeset starting guess in the trim bench.

## 2026-12-25 Trim bench: a DC sweep in temperature was slow under mismatch
Symptom: a DC sweep of supply inside temperature (1 C steps, each point starting from its
neighbour) took 15 s at tt but over 7 minutes for one mismatch sample's two codes.
Cause: under the kit's mismatch models every step of the sweep fell back on gmin stepping (seen in
the log); not traced further.
Fix: lone operating points at the nine points (about 3.5 s each under mismatch, with the shunt).

## 2026-12-25 Transient benches took over ten minutes with the aggressor off
Symptom: the startup deck's 200 us ramp ran for more than 12 minutes at each corner.
Cause: the idle aggressor's 50 MHz PULSE source (0 V amplitude) still set a time-step breakpoint at
every edge, 100 per microsecond, in every transient deck.
Fix: with agg=0 the fixture moves both pulses' first edge 1000 s out; the same run took 11 s at tt.
The startup deck also bounds its internal step (ramp/100, at most 200 ns).

## 2026-12-25 fb_trim: gain at code 32 off by 0.01 %
Symptom: gain_c32 came out 1.50011 in the ratio bench.
Cause: the kit's rppd body uses w + 0.012u (the model's weff and xw, 0.006u each), not w + 0.006u.
Fix: the generator sizes with 0.012u; gain_c32 is 1.500006 at tt (ratio bench, schematic).

## 2026-12-25 fb_trim: ratio drift from resistor mismatch over its budget
Symptom: ratio drift 0.17 mV at one mismatch seed at tt with 1u x 0.5u units (budget 0.15 mV).
Cause: at L = 0.5u the units' length spread (0.01u, 2 % of the body) moves each unit's head fraction
and so its temperature coefficient.
Fix: the top and bottom sections use 4u-wide units (four times the area); the worst of eight seeds
is 0.043 mV (a ratio run outside the repository, res_typ_mismatch, tt).

## 2026-12-25 fb_trim: span under the mismatch library below 6.00 %
Symptom: span 5.960-5.971 % under res_*_mismatch against 6.000 % nominal.
Cause: not traced into the kit's model code; a shift common to every sample.
Fix: none to the circuit; the trim procedure accepts 6.0 % +- 0.15 %, which holds every simulated
corner and sample.

## 2026-12-25 fb_trim: feedback pole short of the 60 MHz target
Symptom: with wire loads on every tap and tree node (second review, case 1) the pole of the feedback
network is 34.0 MHz at sf_hot (ratio bench), against 60 MHz in DR-6.
Cause: every node of the tree hangs on some tap through conducting devices, so the whole tree's
capacitance (63 on gates, 126 devices' junctions, the rppd segments and the wires, about 1.6 pF)
loads the string at its Thevenin resistance.
Fix so far: string lowered from 22 to 11 kOhm (136 uA), tree widths tapered by about sqrt(2) a level
towards fb; phase margin is 68.7 deg at worst with it (loop bench). The 60 MHz target stays open
(signoff/pending, and the project's stretch row fb_pole).

## 2026-12-25 Values lost to six digits in ngspice control
Symptom: a gain of 1.4999969 read back as 1.5; VOUT points read to 10 uV.
Cause: `$&vector` in an echo keeps six significant digits.
Fix: the benches print deviations (ppm of gain, microvolts from 1.5 V) instead of the values.
