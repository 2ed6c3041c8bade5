# Design failures

Each entry is a failure met while building the design, with its cause and the fix, in the order met. Figures are from `signoff sim` at the corner named, on the schematic unless the extracted core is named. Sizes in the early entries are those of the first cut.

## khub_gm

- **Common-mode latch at power-up (tt).** The whole filter settled with node 1 and the outputs at 1.23 to 1.27 V and a passband gain of -66 dB. A cell whose input common mode is near vdd cuts off its followers, so its mirror current vanishes, and the CMFB sinks (12.5 nA at full drive) could not overcome the 35 nA output sources. Fix: the CMFB pairs are 4:1 (output side to reference side), the sinks are twelve units and the sources 40 nA, so the sinks reach 60 nA at full drive.
- **Passband gain -0.57 dB and fc 222 Hz (tt).** The weak-inversion lvt mirror outputs and CMFB sinks gave 7.8 nS per output against a Gm of 67 nS. Fix: self-cascodes on the mirror diodes, mirror outputs, sinks and the cmo diode. The gain is now -0.13 dB.
- **itune pin at 0.285 V at fast.** This was with the first sizing (follower W/L 4, replica 4.5/36), and the bias splitter needs 0.3 V. Fix: replica units of 6/20 in series (lower IC) and followers at 20/12 (higher Vsg).
- **pfet_01v8 bias diode.** Its Vsg of about 1.0 V would put the ibias pin at 0.12 V at slow. Fix: the bias units are pfet_01v8_lvt.
- **Noise 90.6 uV rms at fast in the first cut (S1).** Every output device of the 3:3:1 cell carried full shot noise on a standing current four to six times the peak signal current. Fix: M:N:1 = 1:12:1, which lowers the mirror current per nS of Gm by a third and the follower current by two thirds, MS cut to the mirror current plus 9 nA, and Gm, C1 and C2 scaled up about 2.1 times with the power that was saved. The trimmed noise at fast is now 54.5 uV rms (whole CI run, extracted core).
- **THD stuck near -40 dB at slow, code 000 (S2).** Raising r did not help. With MR in weak inversion (6/20 units), the chord Gm of one cell at 100 mV fell 6.3 to 8.8% at slow for every r from 1.8 to 5.2, with the best point near r = 3.4 (gm_dc at slow). In the gyrator the residual distortion is this curvature times the node-1 swing, so it grows as the code lowers the cutoff. Fix: MR and replica of narrow 0.42/20 units in moderate inversion, six series pairs per half against three in the replica. The chord error is 2.7% at tt (gm_dc) and THD at code 000 is -46.7 dB at slow (whole CI run). The trim span still meets both project rows.
- **Output common mode low after power-up in a 1:8:1 candidate (tt).** With only about 6 nA of sink idle current, the startup bench ended with the output common mode drifting down through 0.18 V, and a variant with 2 nA of idle sat at 0.05 V in the trim search. The mechanism was not isolated. Fix: the built cell keeps 8.6 nA of idle (55 nA of MS against 46.4 nA of mirror), and the 9:1 CMFB pairs let the sinks reach 80 nA with the outputs high.
- **Common-mode loop unstable, -11 degrees at tt.** The 9:1 pairs on 5 nA tails left 1 nA in the cmo diode, whose pole sat below the loop crossover, and the filter broke into common-mode oscillation with 100 mV at its input (thd bench at tt on the extracted core, -32 dB). The old cmloop bench had reported a comfortable margin, because its voltage injection drove the sink gates from an ideal source and so hid their load on cmo. Fix: the bench now measures with voltage and current injection, and the tails are 20 nA with two sinks of 0.42/16 against one diode, so the cmo diode carries 4 nA into a small gate load. The extracted core's wiring on cmo took 5 degrees more, which 11.7 pF of node-1 compensation per side gives back. The worst margin is 60.8 degrees at fast (cmloop bench, extracted core).
- **itune pin near 0.1 V (S6).** The moderate-inversion replica that fixed THD has a larger Vsg, so the itune pin fell from 0.286 V to about 0.1 V with both inputs at 0.45 V, below the 0.25 V that the bias splitter's self-cascoded sinks need. Replica and MR units of 1/20 raise gm1's pin in the filter to 0.175 V at fast and units of 2/20 to 0.211 V, but THD at code 000 at slow falls to -43.2 and -39.8 dB. Fix: a level shift under the replica (the entries below). The pin now sits at 0.296 V at fast with a 0.45 V input (gm_headroom, extracted core).

- **Level-shift loop unstable with no capacitor on the pin (scratch run of khub_gm alone).** The follower MF that takes MR's gate down from the pin forms a loop with the replica, whose second pole is MR's gates on g (about 1.5 pF) against the follower's transconductance. Without a capacitor on the pin its margin was -74 degrees at tt. 2 pF on the pin gave 74 degrees in that run, but in the filter gm4's loop had only 45 degrees (lsloop at tt). Fix: 4 pF of pfet gate on the pin (MCF) and 20 nA in the follower instead of 10 nA, which give 55.9 to 58.1 degrees (lsloop at every corner, without the MS cascodes of the entry below).
- **10 Hz gain still moving 0.08 dB with input common mode at fast.** With a 4/1 follower the replica kept only 0.18 to 0.20 V of Vsd at fast, and the follower's body effect narrowed it further as the input common mode rose, so Gm rose 0.9% from 0.45 to 0.55 V (cm_gain at fast, and khub_gm alone with ideal bias). Fix: MF 16/1, which lowers its Vgs by about 60 mV. The change is now 0.030 dB at fast (cm_gain).
- **Self-cascoded MS did not lower the output conductance, and it broke the filter's operating point.** The cell's differential output conductance at slow went from 4.73 to 4.81 nS with MS self-cascoded (khub_gm alone, outputs driven apart). Replacing MS or the CMFB sinks by ideal sources in the same run moved it by less than 0.25 nS, so the mirror outputs MO hold most of it. With the cascodes in, ngspice's gmin stepping failed on the whole filter for most trim codes, and source stepping then failed for 2 of 8 codes at tt and left a state with the outputs near 0.98 V (trim bench, every block extracted: code 6 dropped out of the search). The same run with the cascodes removed and everything else kept converged by gmin stepping at every code. Fix: MS is a plain source again, as it was before, and the trim search takes 2 minutes a sample instead of 3.3.
- **One cell's HD3 stuck near -42 dB at slow.** See the MR inversion attempts in the design review. Not fixed, pending as cell_hd3.

## khub_biquad

- **Node-1 CM loops at 2.4 degrees of phase margin (fast).** This appeared after the output cascodes were added. Three CMFB loops act on node 1 together, with their unity gain at 24 kHz, above the cmo pole. Fix: 2.9 pF of MIM to vss on each side of node 1, giving 74 to 83 degrees at every corner.
- **fc 243 Hz at tt with the nominal 30 and 60 pF.** The followers' input capacitance adds to both nodes. Fix: MIM units of 26.85 um (1.46 pF) and nine units per C1 half, giving 249.9 Hz at tt.
- **C1 and C2 scaled with the transconductors.** With Gm at about 139 nS, C1 is 17 and C2 42 MIM units per half, and the node-1 compensation 8 units per side, which centres the cutoff at 248.7 Hz at tt (ac bench, extracted core).

## khub_cap

- **The cutoff at code 011 fell by 4.8% once khub_cap was drawn,** from 248.8 to 236.8 Hz at tt (ac bench, extracted core and array). Magic extracts 63.6 fF between the plates of every MIM unit, the overlap of the metal4 pad on the metal3 plate, on top of the kit's MIM model, so C1 and C2 came out 4.4% above the schematic (cap_ac bench), and the slow crossings fell to 193.1 Hz against the 190 Hz floor. The capm lies between the pad and the plate at the pad's own potential, so that capacitance is not there on silicon. Fix: the unit's top-plate contact strip covers 10% of the plate (the generator's ccov), which leaves about 10.5 fF a unit. The cutoff is 246.8 Hz at tt (ac bench, every block extracted).
- **Filter operating point lost at code 000 at tt (ac and trim benches, every block extracted).** The 10 Hz gain came out at -58 dB and the cutoff at 713 Hz, because ngspice's gmin and source stepping both failed and it went on from an unconverged state. The drawn khub_cap had no substrate tap, so the extraction left the substrate under the plates on a node of its own, tied to ground through 1 mOhm, and that node spoiled the solver's steps. With the schematic array or the extracted khub_bias alone the same run converged. Fix: a p-tap strip under the array on vss. Code 000 gives 191.4 Hz at tt (trim bench).

## khub_bias

- **Outputs 2% low at slow.** A pfet_01v8 diode at 20 nA needs about 1.0 V of Vsg, which left the summing node at 0.10 V. Fix: a 20/20 pfet_01v8_lvt.
- **Outputs 1.7% high at tt and 3.8% at fast.** In a plain pfet mirror the two drains sat up to 0.7 V apart. Fix: a pfet self-cascode (40/2 over 20/20).

## khub4

- **The MS share's source switch dropped 2.9 mV at slow, and an lvt switch leaked at fast** (khub_gm alone, outputs at 0.5 V). The first drawing used standard-vt pfet_01v8 switches of 1/1, whose threshold is near the 1.2 V supply at slow, so the 42.5 nA of the 17 switched MS units took 2.9 mV in band 1 (1.7 mV at tt). In weak inversion that lowers the switched units' current by several percent, and with it the CMFB sinks' idle current. In a CI run of that drawing, stopped during khub4, khub's cm_50hz read 30.4 uV in one of its 8 samples at tt against 30 uV. lvt switches of 4/0.5 dropped 0.12 mV, but when off in band 0 at fast they held the MS share's sources only 75 mV below vdd, so a few nA still flowed. In the whole CI run of commit 8631404, khub4's band-0 noise at fast read 160 uV and the output common mode did not settle after a band change at fast. Fix: standard-vt switches of 8/0.5, which drop 0.23 mV at slow when on and, when off at fast, let the MS share's sources fall 346 mV below vdd, as the 1/1 switch did. Every sample is a new mismatch draw after a redrawing, so the cm_50hz figures of the runs do not show how much of each change was the switch.
- **THD in the 40 Hz band at -38.1 dB at slow, against -40 dB** (thd4, every candidate of the first cut, and -38.08 dB in the whole khub4 sign-off on the work tree before the final commit, with -39.35 dB at tt). The cascade keeps about 3.6 dB more third harmonic than one cell at 10 Hz, and one cell on khub4's bias gives -41.8 dB at slow. A cell with MR chains of three in series and MF at 2/1 reaches -40.2 dB on a schematic copy, but it lowers khub_gm's Gm by 10%, which would move khub's cutoff at tt from 246.6 to 225.3 Hz and needs the drawn cell changed. Not fixed, pending as thd_band0.
- **Two of the 40 slow samples found no operating point that the trim search trusts** (samples 5 and 17 of a whole khub4 run on the work tree, with the standard-vt source switches of the entry above). At slow the operating point of khub4 went through gmin stepping on nearly every code, and in these samples gmin and source stepping both failed, so ngspice took the operating point from a transient. That state had the bias splitter's turn-around node at 0.14 V and the outputs near 0.44 V, with a 150 Hz gain of -130 dB or a cutoff near 10 Hz, so trim4 stopped the run. Neither KLU nor 1 TOhm from every node to ground (rshunt) found the right state for sample 5. After the source switches became lvt, `signoff sim signoff/khub4.toml trim4 --corner slow` found an operating point in all 40 samples (gain -0.78 to +0.16 dB in the 150 Hz band and -0.70 to +0.19 dB in the 40 Hz band, all 40 in window). The samples are new mismatch draws after the redrawing, and the cause was not isolated, so trim4 still stops a run whose operating point comes from a transient.

- **startup4 did not finish at tt and slow** (whole CI run of 104abfc, signoff's 30-minute limit), after the source switches became standard-vt 8/0.5. Cause: while the bias reference node climbs through the sinks' threshold (it charges the gates of 26 sink stacks from 18 nA, so it takes about 1 ms at slow), the inner nodes of the 20 um stacks carry picoamps, and one node of a stack jumps to 0.6 to 0.9 V between neighbours at 0.1 to 0.3 V (slow, 0.8 to 0.93 ms; the jump moves up the stack). Under the trapezoidal rule the time step fell to a few nanoseconds at 0.93 ms and the record stopped advancing. Why the lvt switches did not meet it is not known. Fix: startup4 integrates with gear, which passes the same jump with ordinary steps. The two records then took 191 s at tt (`signoff sim`, extracted khub_gm), and 206 s at slow and 191 s at fast (plain ngspice on the decks that signoff wrote, with signoff's start-up lines), with every row met.
- **Trim search samples took their operating point from a transient** (slow sample 29 in the whole CI run of 104abfc, samples 5 and 17 in an earlier run). At slow, Newton's method did not converge from ngspice's default start on khub4 (the corner and two samples tried), nor on one khub4 stage with ideal bias currents, while one khub_gm and khub4_bias alone converge directly. So every operating point went through gmin stepping (20 to 30 s each at slow), and in a few samples gmin and source stepping both failed and the transient operating point settled with the outputs off 0.5 V and a 150 Hz gain near -127 dB. The operating point of sample 29 at that code, solved on its own, converged by gmin stepping to the right state. Fix, in two parts. A .nodeset on the bias nodes, the cells' bias pins, the filter nodes and the stages' common-mode lines (fixture4.spice, and the same on cmloop4's netlist), with the values of the slow operating point: a fresh operating point then converges directly in 7 to 9 s at slow (plain ngspice on decks that signoff wrote, extracted khub_gm). But the search changed band and code with alter and no reset, and with the nodeset 3 of 40 slow samples (1 of 40 once the common-mode lines were added) still found none. Sample 7's first operating point converged directly when solved on its own, fell back to gmin stepping after one alter of the band source to the value it already had, and found no operating point after the search's four alters (band and trim sources, each to its own value). So the state that alter leaves is the likely cause; it was not traced further. The search now sets band and code with alterparam and rebuilds the circuit with reset, which keeps the sample's mismatch draw, so every operating point starts afresh from the nodeset. Slow sample 27, which had failed, then ran its whole search in 29 s with no gmin stepping, where the alter version took 54 s with six gmin-stepping passes.

## Benches

- **ngspice's inoise_total came out NaN at tt** after `alterparam` and `reset` with a linear noise sweep (decade sweeps and runs without `alterparam` were finite). The trim search now integrates the inoise spectrum itself. It removes any old noise file before the run, and a record cut short fails.
- **A decade noise sweep from 0.5 Hz stopped at 239 Hz.** The trim search uses a 500-point linear sweep that lands on both band edges.
- **A tie between codes picked code 7,** because ngspice kept the best distance as rounded text. A code must now beat the best by 1 mHz, so the lower code wins.
- **The planted fault on the cancellation devices went uncaught.** With N = 12, wiring MN to its own side's mirror raises Gm by only about 18%, and the cutoff stays inside 190 to 320 Hz at every corner. The planted fault now halves the MR pairs in the schematic and the drawing together, which takes the cutoff below its window.
- **The 50 Hz common-mode interference read half its size in .ac (tt, sample 1, extracted core).** With the preamplifier's common mode as the ac source, .ac gave 81.6 uV of 50 Hz at the output where a transient with 100 mV peak gives 164.6 uV. The conversion is far from linear over 100 mV, as the cm_gain bench shows: the 10 Hz gain drops 0.14 dB from 0.50 to 0.45 V but rises only 0.02 dB from 0.50 to 0.55 V at tt. Fix: the cm_50hz bench runs a transient and takes the 50 Hz phasor over the last period, once it has moved less than 0.5 uV from the period before.
- **The trim-step bench read 139 ms for the common mode to settle after the step to 000 (tt and fast, extracted core).** A 50 mV tone at 20 Hz alone takes the output common mode down to 0.4950 V at twice the tone frequency, just outside a 5 mV band about 0.5 V, so the time back within that band was set by the last tone peak of the record and not by the step. Fix: the bench times the common mode against its own settled waveform, as it does the differential output, and fails when the settled average lies more than 5 mV from 0.5 V.
- **The two offset tones on the transistors took 3 minutes a corner** with the THD row's transient (25 ms of settling, 20 us steps), linearity bench at tt. About 15 s of each run goes to the operating point, where ngspice's gmin stepping fails before source stepping converges. Fix: each offset tone starts from an operating point on its offset, so it settles for 10 ms and steps at 40 us. THD moved by under 0.001 dB, and the two tones now take about 2 minutes (linearity bench at tt and slow, extracted core).
- **The trim walk read no output common mode (tests/test_trim.py, behavioural filter).** The walk takes the common mode and offset of the chosen code from the operating point that each .ac keeps, instead of a reset and .op of its own, which saves about 13 s a sample. `option keepopinfo` given inside .control was dropped by the next `reset`, so no operating-point plot was kept and the deck stopped. Fix: `.options keepopinfo` stands in the netlist part of the deck. The behavioural filter now shifts its output common mode by 1 mV a code, so a test can tell which code's operating point was read.
- **Three readers and deck writers accepted bad input** (tests written for them, on stand-in cells and captured records). The model decks took any trim code, so code 8 drove trim2 to twice vdd. read_contributions passed over a line that was not "name = value", so a noise source could drop out of the sum unseen. subcircuit_text raised IndexError on a .subckt line without a name inside the cell. Fix: the decks refuse a code outside 0 to 7, read_contributions fails unless every line is a figure, and subcircuit_text raises its own netlist error.
- **ngspice ran no .noise after a `save` list (model bench, tt).** Saving only the nodes that a figure reads made ngspice refuse the noise analysis that follows ("no data saved for Noise analysis"). Fix: `delete all` clears the list before each .noise.

- **Plain ngspice decks of khub4 took about 100 s to expand the netlist** (the first cut at tt, outside signoff). The SKY130 fet subcircuits carry their bin models, so every instance copies them, and the time grew with the square of the instance count (2.4, 9.4 and 55 s for 2, 4 and 8 khub_gm cells). signoff's own start-up file sets `ngbehavior=hsa`, under which the same netlist expands in about 6 s, so benches run through signoff never saw it. Hand-run decks need the same line in their .spiceinit.
- **khub4's sign-off took 33 minutes on 8 cores** (its spec check, whole run on the work tree before the final commit), against 15. Its 40 slow samples took 150 to 350 s each, nearly all of it in four operating points of 30 to 80 s. The trim search now gives the samples KLU, which has no .noise to break there (34% less time on one sample, the same figures to 7 digits), and the long corner runs of cmloop4, thd4 and startup4 start before the samples. That was not enough: the whole CI run of 104abfc spent 41 minutes on khub4's rows, with startup4 timed out at tt and slow. Together with the gear integration of startup4 and the nodeset and reset of the trim search (both above), the rows now take 7.3 minutes (whole `signoff run signoff/khub4.toml` on the work tree at commit 0b35d6d) and 7.8 minutes in the whole CI run of 00cfda6, and the samples 20 to 87 s each.

## Model

- **Model cutoff 2.5% low (tt).** The first model had gm0, gout and the input and output capacitance, and its filter's cutoff came out at 242.6 Hz against 248.8 Hz on the transistors (model bench at tt). The cell's Gm lags by 0.37 degrees at 100 Hz, rising linearly with frequency, because the mirror nodes put a pole near 15 kHz. In the gyrator that lag raises Q and moves the -3 dB point up. Fix: a first-order lag on the output current, with its time constant (10.2 us at tt) fitted from the same .ac. The error is now 0.20% at tt (model bench, extracted core).
- **Model output stuck at 208 mV on a 400 mV step (tt).** The output current bent over at a fixed 0.2 V of input, while the cell keeps rising to about 38 nA at 0.45 V, and the transistors reached 498 mV (linearity bench at tt). Fix: the DC transfer now runs to 0.45 V, and the bend starts where the cubic leaves the cell by 2% (280 mV at tt), with a knee sized to reach the cell's current at the end of the sweep.
- **The model's OSDI library was not loaded** when the bench wrote its own .spiceinit with `pre_osdi`, which only works inside .control. The benches now leave signoff's .spiceinit (found through SPICE_USERINIT_DIR) to load it from `[spice] osdi`.

- **ngspice's meas put the trimmed cutoff 0.013 to 0.026% low.** Its straight-line crossing on a 50-per-decade sweep disagreed with the Python cutoff by enough to choose another code on a near tie, which the new cross-check between the two would fail on. A second, finer sweep fixed it but cost 65% more time per sample. Fix: the deck refines its crossing on the same three-point parabola as the Python cutoff, and the two agree to 2e-8 (trim bench at tt, slow and fast, extracted core).
- **A 60 s ECG record as a PWL source took 25 s on a plain RC,** because every knot becomes a breakpoint, and ngspice 45 rejects `PWL file=`. Fix: the record is read by an XSPICE filesource, which sets no breakpoints, and the bench checks that v(din) follows the record within 1 uV at every output point.

## Open

- **The startup bench holds the input common mode and the 0.5 V reference from t = 0** while vdd ramps, so for the first microseconds current flows back into the supply (down to -2.2 uA at fast, startup bench of the whole CI run). It moves neither the settling time nor the power window. Not changed.
- **The model's cell DC sweep falls back to gmin stepping at about 160 of its 181 points** (model bench at tt, extracted core), so it takes 90 to 100 s of the model and model_fc benches' time at tt. A limit of 500 iterations a point instead of ngspice's default changed nothing. A coarser or shorter sweep would move the fitted parameters, so it is not changed.
- **rr_intervals can draw negative RR intervals at a large variation** (tests/test_ecg.py, seeds 4 and 6 at a relative variation of 0.45 with 200 beats). Nothing bounds the sum of the tachogram's tones, so an interval can fall below zero once the variation passes about 0.18. synthetic() refuses a record whose shortest interval is under half the mean, and the ECG benches use 0.03 to 0.04, so no record in use is affected. The test stands as an expected failure until the modulation is bounded.

The rows still missed stand, with their best figures, in signoff/pending.
