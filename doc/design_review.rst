KHUB design review
==================

The plan was reviewed against the specification before any design work, and the first cut (every block as schematic transistors) was reviewed again once it ran at the three corners. The two tables below keep each finding with its failing case, severity, the fix and the bench that covers it. Unless a line says otherwise, figures are from ``signoff sim`` single-bench runs on the built design with the extracted khub_gm core, at tt (1.3 V, 27 C), slow (ss, 1.2 V, 0 C, capacitance high) and fast (ff, 1.5 V, 70 C, capacitance low). The README's results table holds the figures of the whole sign-off run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - R1
     - The Gm formula left out the cancellation current and the follower's finite gm, so fc at code 011 came out near 110 Hz, and holding 67 nS the old way broke the power row.
     - serious
     - Gm = g0MR (N-1)/(M+N+1) r/(r+2). The first cut used M:N:1 = 3:3:1 at r = 2.5. The built cell uses 1:12:1 at r = 4.2, which needs a third of the follower current per nS of Gm (see the candidates below).
     - gm_dc prints gm_ns, gm_sign, g0mr_ns, gmf_ns and r_ratio (138.9 nS, +1, 258.5 nS, 1096 nS, 4.24 at tt), project row gm_sign at least 1. ac.fc_hz and startup.power_uw.
   * - R2
     - At fast the follower source is near 0.6 V at a 0.45 V input peak, so a strong-inversion nfet mirror diode pushes M1 and MN out of saturation.
     - serious
     - Weak-inversion lvt mirror diodes, self-cascoded. The saturation budget of 4 UT covers M1, MN, MBP, the CMFB pairs and tails, and the output cascodes.
     - gm_headroom at every corner with the inputs at 0.45/0.55 V, project row gm_headroom, margin_ut at least 4 (9.5, 6.7 and 4.03 UT at tt, slow and fast). The smallest margin is the CMFB reference device at fast, with the 4 nA cmo diode under it.
   * - R3
     - MR's gate was referred to vcm while its source follows the driving node's common mode, so g0MR moved 1.2 to 3% per mV and the passband gain spread over 1 dB.
     - serious
     - MR in two series halves with the replica on their midpoint.
     - gm_cm, project row gm_cm_sensitivity within 0.3 %/mV, in both configurations. trim at slow with 40 samples prints gain and output common mode per sample.
   * - R4
     - Noise: the fast corner reached about 79 uV with the old ratios.
     - serious
     - See S1. The first cut's N = 3 and large follower units were not enough, because the output mirrors carry full shot noise.
     - trim.noise_uvrms at every corner (54.5 uV rms at fast). noise_top prints the largest device groups.
   * - R5
     - Passband gain is gm1/gm4 and is not trimmed, so 3% Gm sigma loses about one sample in four.
     - serious
     - Large follower and mirror units, MR and replica of one unit size, bias outputs matched to 0.5%. Gm sigma is 1.28% of the mean over 20 samples at tt (schematic).
     - trim at slow with 40 samples (passband_gain_mismatch). ``make gm-mismatch`` runs gm_dc on 300 samples outside CI (1.19% sigma/mean on the extracted cell, README).
   * - R6
     - THD of -39 dB at fast, hot, low code with MR near IC 0.1.
     - serious
     - See S2. MR and its replica are now in moderate inversion.
     - thd at every corner, thd_codes at codes 000 and 111, project rows thd_code000 and thd_code111 at most -40 dB (-46.7 and -51.5 dB at slow).
   * - R7
     - The trim span was overstated, so 190 Hz and 320 Hz parts could not be trimmed into the window.
     - moderate
     - itune = Iu (7 + code). The bias splitter scales ibias with the same code (case T1).
     - trim prints fc for every code and span_up and span_down, project rows trim_span_up and trim_span_down (1.25 and 0.78 at fast).
   * - R8
     - Breaking one of the three node-1 CMFB loops alone returns L/(1+2L), which never crosses unity.
     - moderate
     - The cmloop bench breaks all three at once and drives them from one source. The breaks use voltage and current injection, because voltage injection alone hid the sink-gate load on cmo and overstated the margin by about 55 degrees in the first cut. 11.7 pF of MIM per side at node 1 sets the dominant pole there.
     - cmloop.pm_deg for node 1 and the output at every corner (61.3, 62.2 and 60.8 degrees worst at tt, slow and fast). ``make cmstep`` steps a common-mode current into node 1 and into the outputs at fast, outside CI (8.4% and 12.9% overshoot, no ringing).
   * - R9
     - The sign-off corners pair high capacitance with cold and low with hot, which cancel. The crossings do not, and land near 195 and 311 Hz.
     - moderate
     - fc at tt is centred (248.7 Hz at code 011).
     - ``make crossings`` runs ac, trim and the block benches at ss 1.2 V 70 C, ff 1.5 V 0 C and ff 1.2 V 70 C with the passives at their worse extreme. Its results are in the README.
   * - R10
     - Stale and failed measures in the trim search.
     - moderate
     - Relative -3 dB point, a sentinel before every measure, unmeasurable codes left out, in_window = 0 without a code.
     - tests/cases: a -4 dB sample, a code with a missing measure, a sample with no measurable code, a truncated output (pytest).
   * - T1
     - Trimming only itune lets r fall as g0MR rises, so code 111 raised the cutoff about 1.15 times. A 190 Hz part trims only to 218 Hz. The three sign-off corners all start near 250 Hz, so fc_trimmed passes anyway.
     - serious
     - One trimmed master current feeds every output of the bias splitter, so ibias and itune scale together and r stays put.
     - project rows trim_span_up at least 1.21 and trim_span_down at most 0.84 at every corner and in every mismatch sample.

Review of the first cut
-----------------------

The first cut met every row except noise, with thin margins elsewhere. Its findings S1 to S9 are kept here with the redesign that answers them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - S1
     - Noise missed the limit (77.9, 70.5 and 90.6 uV rms at tt, slow and fast). At fast the output noise power split into mirror outputs 27%, mirror diodes 27%, MS 23%, MK 12% and followers 9%, because every output device carried shot noise on a standing current four to six times the peak signal current.
     - serious
     - M:N:1 = 1:12:1, MS cut to the mirror current plus 8.6 nA, MK at 8 nA, then Gm (139 nS), C1 and C2 scaled about twice. The candidates below were simulated first.
     - trim.noise_uvrms at every corner (48.3, 45.2 and 54.5 uV rms at tt, slow and fast). noise_top at fast lists the largest groups.
   * - S2
     - THD -42.35 dB at slow and -38.96 dB at slow at code 000. HD3 dominated.
     - serious
     - r was not the lever. MR and replica moved to moderate inversion (0.42/20 units), which cut the chord Gm error at 100 mV from 6.3% to 2.7%.
     - thd at every corner (-51.7, -50.4 and -52.0 dB at tt, slow and fast), thd_codes and project rows thd_code000 and thd_code111 (-46.7 and -51.5 dB at slow).
   * - S3
     - Passband gain under mismatch: worst -0.899 dB of 40 samples at slow, nominal -0.20 dB from finite output conductance.
     - serious
     - The larger Gm makes the cells' output conductance count for less, so the nominal gain at slow is -0.15 dB. Gm sigma fell from 1.81% to 1.28% of the mean (20 samples at tt, schematic).
     - passband_gain_mismatch (40 samples at slow): worst -0.54 dB, sigma 0.19 dB, nominal -0.15 dB. ``make gm-mismatch`` for the 300-sample Gm run (1.19%).
   * - S4
     - Untrimmed output offset sigma 15.75 mV over the 40 slow samples, not reported.
     - moderate
     - The larger Gm turns the MS and MK mismatch currents into less offset. The offset is reported in the README.
     - trim prints offset_mv for every sample. Project stretch row offset_sigma at most 8 mV: 8.27 mV at slow, so the target is missed by 3%. It gates nothing.
   * - S5
     - Reference current late: the output common mode overshot to 1.15 V before settling at 4.4 ms at slow.
     - moderate
     - No change to the circuit. A latch would need a clamp, and none appeared.
     - startup_late bench at every corner with iref 3 ms after the supply, project rows startup_late and startup_late_node1 at most 10 ms (4.01, 4.10 and 3.83 ms at tt, slow and fast in the whole CI run, output common mode peaking at 0.92, 0.98 and 0.75 V).
   * - S6
     - The itune pin sat at 0.286 V at fast with a 0.45 V input common mode, below the 0.3 V floor of bias_compliance.
     - moderate
     - bias_dc now sweeps the itune pin from 0.25 V, and khub_bias holds its outputs there without change. The redesign made the pin worse: the moderate-inversion replica that S2 needs has a larger Vsg, and the pin sits near 0.1 V. Wider MR and replica units raise it only by giving back the linearity (three attempts in signoff/pending). Open and pending.
     - bias_compliance at every corner down to 0.25 V (worst 0.04%). Project row itune_headroom, at least 0.25 V: 0.096 V at fast.
   * - S7
     - The signed-off cutoff and gain come from meas lines that no test runs, and 12 of 48 code mutations went uncaught.
     - moderate
     - The ac bench only writes its response, and benches/post.py takes the cutoff and 10 Hz gain from it with khub_meas.analysis. The trim deck still picks its code with meas lines, refined on the same three-point parabola as the Python cutoff, and writes every code's response. The bench recomputes each code's figures in Python, fails when a cutoff or gain differs by more than 0.1% or the chosen code is not Python's nearest, and prints Python's figures. Each mutation that S7 names now fails a test, as do two more (a code chosen with none measured, a missing operating point) and three found later (the tran gain taken against a fixed 50 mV, the startup_late peak window, the cmstep output window). Each was applied by hand, pytest was run against it, and it was undone.
     - pytest (tests/test_trim.py, test_post.py, test_analysis.py, test_noise.py, test_probes.py), including an ngspice run of the trim control section on a behavioural filter with an exact tie and a fall-to-rise swap.
   * - S8
     - noise_top had no truncation check.
     - moderate
     - The noise grouping and its summary moved into khub_meas. A record whose contributions do not add up to its total within 1%, an empty record, a NaN and a device outside every group all stop the bench. integrated_noise rejects empty, unequal, non-finite and non-rising spectra.
     - pytest (tests/test_noise.py and test_analysis.py with captured, cut, empty, NaN and falling records).
   * - S9
     - Linear range and overload recovery are not reported.
     - minor
     - Reported in the datasheet from ``make linearity`` (benches/linearity.py). It fits the model at tt and slow, sweeps THD from 25 to 300 mV peak on the model filter with a transistor run at each end, and holds a 400 mV input for 10 ms on both filters before releasing it. On the model, THD reaches -40 dB near 193 mV at tt and 178 mV at slow. After the release the transistor outputs are back within 4 mV (1% of the step) in 4.4 ms at tt and 4.5 ms at slow. The output common mode sags to 0.36 V at tt and 0.37 V at slow while the input is held, and it is back within 50 mV of 0.5 V 1.3 ms after the release (``make linearity`` on the circuit of the whole CI run). Nothing latches.
     - ``make linearity`` at tt and slow, doc/thd_amplitude.png and doc/overload_step.png.

Noise and linearity candidates
------------------------------

Each candidate was simulated with ``signoff sim`` on the schematic at the corner named, with the biquad's capacitors scaled by the factor given so that the cutoff stays near 250 Hz. Noise is the trim bench's input-referred figure at the trimmed code at fast, THD is thd_codes at code 000 at slow, power is the startup bench at tt, and Gm sigma is gm_dc over 20 mismatch samples at tt. The last column is the common-mode margin from the cmloop bench with voltage and current injection at tt.

.. list-table::
   :header-rows: 1

   * - candidate
     - M:N:1, MR unit
     - Gm (nS), C scale
     - noise (uV rms)
     - THD (dB)
     - power (uW)
     - Gm sigma (%)
     - CM margin (deg)
   * - first cut
     - 3:3:1, 6/20
     - 67, 1
     - 90.6
     - -39.0
     - 1.23
     - 1.81
     - 20
   * - A
     - 1:8:1, 6/20
     - 72, 1
     - 77.8
     - -40.1
     - 0.86
     - 1.61
     - 44
   * - B
     - 1:12:1, 0.42/20
     - 97, 1.5
     - 63.4
     - -45.7
     - 1.04
     - 1.70
     - 10
   * - C
     - 1:12:1, 0.42/20
     - 139, 2.1
     - 54.5
     - -47.5
     - 1.38
     - 1.28
     - -11 (extracted core)
   * - built
     - 1:12:1, 0.42/20
     - 139, 2.1
     - 54.5 (extracted core)
     - -46.7 (extracted core)
     - 1.54 (whole CI run)
     - 1.28
     - 61 (extracted core)

A shows that the ratios alone take noise only part of the way, and that r does not buy linearity while MR is in weak inversion. B and C move MR to moderate inversion, which gives most of the THD margin, and C spends the power saved by 1:12:1 on Gm and capacitance until noise meets its target. C was built, with one change. Its CMFB (9:1 pairs on 5 nA tails, sinks of 1/16) left the cmo pole under the common-mode crossover, and the filter oscillated in common mode with a 100 mV input. The built cell has 20 nA tails, two 0.42/16 sinks against one diode and 11.7 pF of node-1 compensation per side, which costs 0.16 uW.

Review of the drawn core
------------------------

The filter as first signed off on the extracted khub_gm was run again outside CI and read against the specification. Figures in the fix column are from ``signoff sim`` runs on 2026-12-25 on the repaired cell, with khub_gm, khub_bias and khub_cap all extracted, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - V1
     - The itune pin sat near 0.1 V, where the bias splitter's self-cascoded sink leaves saturation, so gm1's tuning current followed the preamplifier's common mode. The 10 Hz gain moved by 0.16 to 0.26 dB between 0.45 and 0.55 V of input common mode, and a 100 mV peak 50 Hz common mode left up to 165 uV of 50 Hz at the output over 8 samples at tt.
     - serious
     - The replica's drain is now the pin, and an nfet follower MF (16/1, on a 20 nA sink mirrored from ibias) takes its gate down to MR's gate g, so the pin sits 0.20 to 0.33 V above g. MR is unchanged. 4 pF of pfet gate on the pin (MCF) makes it the loop's dominant pole. A 4/1 follower first left the replica with 0.18 V of Vsd at fast, and the gain still moved 0.08 dB there, so MF is 16 um wide.
     - gm_headroom.itune_pin_v, project row itune_headroom at least 0.25 V (0.381, 0.435 and 0.296 V at tt, slow and fast). cm_gain, project row cm_gain_change at most 0.05 dB (0.005, 0.034 and 0.030 dB). cm_50hz, project row cm_50hz at most 30 uV over 8 samples at tt (7.6 to 20.7 uV). lsloop, project row level_shift_stability at least 45 degrees (55.9, 58.1 and 57.2 degrees, gm4 the worst cell). startup and startup_late, project rows level_shift_startup and level_shift_startup_late (MR's gates settled by 1.5 ms, and by 4.5 ms with the reference 3 ms late).
   * - V2
     - A 20 Hz, 100 mV tone on a 150 mV differential DC offset gives THD near -28 dB, and the -40 dB linear range is about 180 mV peak. No limit is broken.
     - moderate
     - Reported, not changed. The linearity bench puts the 20 Hz, 100 mV tone on offsets of 0 to 200 mV on the model filter and of 0 and 150 mV on the transistors, and the datasheet gives THD, HD2 and the output common mode. On 150 mV the transistors give -34.5 dB at tt and -32.3 dB at slow, nearly all second harmonic, and the output common mode sits 40 mV below 0.5 V at tt and 39 mV at slow (``make linearity`` on the circuit of the whole CI run). The model keeps its common mode at 0.5 V, so the common mode comes from the transistor points only.
     - ``make linearity`` at tt and slow, doc/thd_offset.png.
   * - V3
     - A trim code changed while running disturbs the differential output by 12 to 15 mV for about 5 ms. No latch.
     - minor
     - The datasheet states that the code is programmed before use, with the settling after a change from one run. Against the new code's settled waveform the output departs by 1.2 to 2.9 mV and is back within 1 mV in 1.0 ms. The common mode falls to 0.448 V at fast and is back within 5 mV in 0.3 ms. No latch (``make trim-step`` on the circuit of the whole CI run). The review's larger figures were taken on the cell before the level shift.
     - ``make trim-step`` (tt and fast, outside CI).
   * - V4
     - Every device of khub_gm had its own guard ring, so the cell was about 0.1 mm² with long empty channels.
     - minor
     - The drawings keep one ring per device, and neighbours of one cell and body share a ring side. khub_bias and khub_cap are drawn as compact arrays. Area is reported only.
     - ``make layout`` prints each size, and the sign-off of each drawn block reports its area.
   * - V5
     - The pending item substrate-ties: the upper pfet rows of khub_gm are far from a p-tap.
     - minor
     - Closed without new taps. signoff's DRC runs Magic's drc(full) style, which holds the kit's latch-up rules LU.2 and LU.3 (every diffusion within 15 um of a tap of the other type), and every drawn block passes it. Every device carries its own guard ring, so no well is without a tap.
     - ``signoff run`` on signoff/khub_gm.toml, signoff/khub_bias.toml and signoff/khub_cap.toml (drc).

Review of the khub4 plan
------------------------

The fourth-order version is planned from the same transconductor. Its review asked three changes of khub_gm (F2, F3, F4), and the rest is covered by khub4's own configuration, signoff/khub4.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - F1
     - Eight built cells give about 67 uV at tt and 76 uV at fast in the 150 Hz band, and the 40 Hz band is worse unless the cancellation is dropped with the steered units.
     - serious
     - Band 0 steers MN to vss with nine M1 units, and the stage Gm and capacitance come from a trade table of three candidates (khub4 candidates below). Every candidate holds 70 uV in both bands at slow and fast, so the switched-capacitance fallback was not needed.
     - trim4.noise_150_uvrms and trim4.noise_40_uvrms, rows noise150 and noise40 in signoff/khub4.toml; the candidates' table.
   * - F2
     - One cell's HD3 at 100 mV is about -42 dB at slow, which gives about -36 dB of THD in khub4's 40 Hz band.
     - serious
     - Not met. The replica holds the sum of the two MR halves' currents at itune, so the even-order current that a large signal draws through MR lowers its overdrive, a tanh-like compression that falls only as the inversion coefficient rises. Raising it enough lowers MR's gate below what the level shift's sink can hold at fast with a 0.45 V input (see the attempts below). The row stands in signoff/pending with its best figure.
     - gm_dc.cell_hd3_db, project row cell_hd3 at most -48 dB (-43.4, -42.3 and -45.0 dB at tt, slow and fast); khub4's rows thd_band1 and thd_band0 (see G1).
   * - F3
     - MS was taken to be the only uncascoded output device, with its conductance near 2% of Gm.
     - serious
     - Not done, because MS is not the conductance that matters. Self-cascoding MS (two 6/0.5 cascodes per side over its 22 units) moved the cell's differential output conductance at slow from 4.73 to 4.81 nS, and replacing MS or the CMFB sinks by ideal sources moved it by under 0.25 nS, so the mirror outputs MO hold most of it. The cascodes also made the filter's operating point fail in ngspice at some trim codes (Design failures, khub_gm), so they were taken out again. The output conductance of MO is left to khub4's design, where the 40 Hz band needs it.
     - ac.gain_10hz_db (-0.094, -0.145 and -0.058 dB at tt, slow and fast); khub4's rows gain150, gain40 and their 40-sample rows, and the band-0 cutoff measured by trim4, never scaled from band 1.
   * - F4
     - A sink of lower compliance cannot meet the 0.05 dB target.
     - moderate
     - The level shift of V1, 0.20 V at fast at the least.
     - gm_headroom.level_shift_v (0.278, 0.333 and 0.202 V), itune_headroom and cm_gain_change as in V1.
   * - F5
     - In band 0 the output offset grows 2.6 to 4.1 times.
     - minor
     - Reported per band by khub4's trim bench. The level shift removes the conversion of a 50 Hz common mode into the output through the offset (V1).
     - cm_50hz; trim4.offset_150_mv and trim4.offset_40_mv in every slow sample, stretch rows offset150_sigma and offset40_sigma.

Review of the repaired filter
-----------------------------

The filter with the level shift and all three blocks drawn and extracted was run again on a clean clone and through single benches outside CI. Its findings W1 to W5 are answered below. W1 and W3 are left to later work, which the table names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - W1
     - 50 Hz common-mode rejection at slow. The cm_50hz row runs at tt only. Four slow samples gave 14.8 to 48.9 uV of 50 Hz differential output for a 100 mV peak input common mode (66.2 dB against the 70 dB target), because the cell's output common-mode current moves 3.08 pA per mV of input common mode at slow against 0.45 at tt.
     - moderate
     - Not fixed yet. The device that nears its edge at slow as the input common mode rises has not been found (MBP's drain is the first suspect). The finding stands in signoff/pending as cm-50hz-slow, and the work that finds the device also runs cm_50hz at slow.
     - signoff/pending (cm-50hz-slow); cm_50hz at tt over 8 samples in the meantime.
   * - W2
     - Sign-off time. khub alone took 31.2 minutes of a 30 minute aim, and the trim bench was 64% of its CPU time, because each of its 43 runs measured all eight codes and ran .noise although the 40 samples are judged only on gain, common mode and the trimmed cutoff.
     - serious
     - The trim search walks from code 011 toward 250 Hz and stops once a code passes it, keeping the nearer of the last two codes, which is the full search's choice wherever the cutoff rises with the code. .noise, codes 000 and 111 and the rest of the per-code table run at the corners only, where the walk's choice is also checked against every code. A step that moves the cutoff the wrong way, or a code without a cutoff, makes the run measure and search every code, and the bench says which (full_search = 1). The common mode and offset come from the operating point kept by the chosen code's .ac. The transient benches save only the nodes their figures read and start their records at 10 ms (tran) and 15 ms (thd, thd_codes, the model bench), and the start-up benches run 12.5 ms. The model's cutoff row and its planted fault moved to model_fc, which fits the cell and runs the model filter's .ac alone. In the whole ``.ci/run`` of ff94fea (14.7 minutes on 8 cores) khub took 10.2 minutes for its rows and 2.9 for its faults, and the trim bench used 24 CPU-minutes. Against a run of the rows on a clean clone of 55ea562 on the same machine, every row's figure in spec/values.csv is the same except four THD figures, which moved by at most 1.4e-5 of their value (thd_code000 at slow from -46.7464 to -46.7463 dB, model_thd_agreement from 0.296909 to 0.296905 dB at tt).
     - ``.ci/run`` wall time and each bench's CPU time, in the closing note of the change. tests/test_trim.py: the walk on the cutoff tables of the whole run at tt, slow and fast and in one slow sample, with targets below code 000, above code 111, on both sides of code 011 and exactly between two codes, a missing measure, a falling table and a step back, and the deck itself on a behavioural filter in both directions and with a broken walk.
   * - W3
     - One cell's HD3 stays at -42.3 dB at slow, the same in a 20 Hz transient as from the DC transfer, and khub4's THD rows in the 40 Hz band rest on this cell.
     - serious
     - Left to khub4, whose plan puts the high-Q stage first and tries a more linear input and feedback cell in its candidates' table (see G1). cell_hd3 stays in signoff/pending.
     - khub4's rows thd_band1 and thd_band0 at every corner; gm_dc.cell_hd3_db.
   * - W4
     - phase_margin (level_shift_stability) and static_harmonics (cell_hd3) had no tests, nor had the lsloop and gm_dc paths of benches/probes.py. Five mutants left pytest green.
     - serious
     - Tests with a known answer for both, and for both probe paths with a stand-in for ngspice. The mirrored margin, the crossing that is not interpolated, the last crossing taken for the first, the positive-feedback check removed and the transfer driven at half the amplitude each fail at least one of them.
     - tests/test_margin.py (two poles, a pole with a delay, crossings between points of a five-per-decade sweep, a loop that falls through unity twice, positive feedback, damaged loops); tests/test_analysis.py (a cubic transfer at 50 and 100 mV, a square term, damaged curves); tests/test_probes.py (the lsloop and gm_dc paths, damaged and missing records).
   * - W5
     - signoff/pending listed nothing of khub4.
     - minor
     - A line for khub4 (a key with no colon) until its configuration existed, now replaced by the khub4 rows that are not met.
     - signoff/pending, printed by CI.

MR inversion attempts (F2)
--------------------------

Each attempt was simulated on the schematic khub_gm alone with ideal bias currents (10 and 20 nA), outputs held at 0.5 V, and HD3 taken from the DC transfer with the same code as gm_dc. MR's gate voltage is the one at fast with both inputs at 0.45 V, which the level shift's sink must reach.

.. list-table::
   :header-rows: 1

   * - attempt
     - MR and replica
     - HD3 at slow (dB)
     - Gm at slow (nS)
     - MR gate at fast, 0.45 V input (V)
   * - built
     - six pairs per half, three in the replica, two 0.42/20 in series
     - -42.3
     - 148.6
     - 0.094
   * - 1
     - four pairs per half, replica branches of three in series (inversion x1.5)
     - -44.3
     - 134.4
     - 0.038
   * - 2
     - six and three branches, four in series each (inversion x2)
     - -45.9
     - 124.1
     - -0.008 (no room)
   * - 3
     - built MR, follower bias of 36 and 48 units per side against 24
     - -42.8 and -42.4
     - 168.0 and 179.7
     - (not taken)

Attempt 1 gains 2 dB at a 10% lower Gm, attempt 2 cannot be biased at fast, and attempt 3 shows that the followers do not limit. -48 dB would need an inversion coefficient about three times the built one.

Review of the khub4 plan against the built cell
-----------------------------------------------

The khub4 plan was read again against the cell as built with its level shift. Its four findings changed the plan before khub4 was built, and each now has its rows in signoff/khub4.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
   * - G1
     - THD in the 40 Hz band. The cascade keeps about 3.6 dB more third harmonic than one cell in band 0 at 10 Hz (high-Q stage first), so the built cell at -42.3 dB gives about -38.7 dB at slow against -40 dB.
     - serious
     - Stage A (Q 1.31) is placed first. A more linear cell was tried in the candidates' table below: MR chains of three units in series with MF at 2/1 reach -43.8 dB of HD3 on one cell and -40.2 dB of band-0 THD at slow, on a schematic copy. It was not adopted here, because khub_gm is drawn and shared with khub, whose cutoff at tt would fall from 246.6 to 225.3 Hz. Band 0's THD row stands in signoff/pending with its figure. Band 1 holds its -40 dB row.
     - thd4.thd_band1_db and thd4.thd_band0_db, rows thd_band1 and thd_band0 (-40 dB) and the -43 dB stretch rows, at every corner.
   * - G2
     - Noise in the 40 Hz band. With the CMFB sinks at full current in band 0, MK's flicker alone would give about 77 uV at slow.
     - serious
     - In band 0 the pfet source switches turn off 17 of the 22 MS units and 6 of the 8 CMFB tail units on each side, so MK idles near 1.8 nA and the pair, MK and the cmo diode scale together.
     - rows noise40 and noise150; noise by device kind in the candidates' table; rows cm_loop_band0, startup_band0 and band_change_to0 for the scaled loop.
   * - G3
     - Sign-off time. Measuring both bands at every code in 43 runs would take about 456 CPU-minutes.
     - serious
     - trim4 measures both bands at code 011 in one ngspice run, predicts the code from khub's code law and confirms both bands there, adding a neighbour only where a 1% error in the prediction would change the choice. Band and code change by alterparam and reset, which keep the sample's mismatch draw, so every operating point starts afresh from the nodeset of the bench's fixture (with alter of the pin sources and no reset, about one slow sample in 40 found no operating point). .noise runs at the corners only.
     - tests/test_trim4.py (targets beyond both ends of the code range, a prediction near a half step and far from it, a missing measure, damaged logs, the worse band in both orders, the deck on a behavioural khub4); the CPU time of every khub4 bench in the closing note of the change.
   * - G4
     - Passband gain under mismatch. Two stages double the nominal loss and widen the spread by the square root of two, so the worst of 40 samples may pass -1 dB.
     - moderate
     - Measured in every sample in both bands. In the whole khub4 sign-off on the work tree at commit 0b35d6d (40 slow samples), the gain spans -0.75 to +0.32 dB in the 150 Hz band and -0.80 to +0.40 dB in the 40 Hz band, inside the 1 dB row and past the 0.7 dB target in both bands. A cascode on MO is the next step for the target.
     - rows gain150_mismatch and gain40_mismatch (40 samples at slow).

khub4 candidates
----------------

Three candidates of stage Gm and capacitance were compared at code 011 before the sizes were fixed. Candidate 1 is the first cut: iref enters eleven master units of khub4_bias, so ibias and itune are 0.91 of khub's. Candidate 2 uses thirteen master units (0.77 of khub's). Candidate 3 keeps candidate 1's bias and tries a more linear cell on a schematic copy of khub_gm, with each MR chain three units in series instead of two and MF at 2/1 instead of 16/1, so the itune pin rises by about as much as MR's gate falls. For each candidate the arrays follow from C1 = Q Gm/w0 and C2 = Gm/(Q w0) at 150 Hz (scripts/khub4_caps.py).

Every figure below is from plain ngspice decks run on the work tree on 2026-12-25, outside the project's benches and with the schematic khub_gm, in the application's surroundings. The decks are not kept in the project. Noise is input-referred from .noise with flicker over 0.5 Hz to 150 Hz (band 1) or 40 Hz (band 0). THD is the last whole period of a 100 mV peak tone after 30 ms at 20 Hz (band 1) or 100 ms at 10 Hz (band 0). Power is vdd times the supply current averaged over 1 to 2 ms of a transient, iref included.

.. list-table:: Candidates, code 011
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - candidate 1 (built)
     - candidate 2
     - candidate 3
   * - one cell at tt, Gm (nS)
     - 129.9
     - 115.0
     - 117.3
   * - one cell at slow, HD3 at 100 mV peak (dB)
     - -41.8
     - -41.0
     - -43.8
   * - one cell at fast, itune pin with 0.45 V inputs (V)
     - 0.301
     - 0.309
     - 0.307
   * - MIM units (C1A, C2A, C1B, C2B per half), area
     - 58, 35, 22, 85; 0.339 mm²
     - 51, 31, 19, 76; 0.303 mm²
     - 52, 31, 19, 78; 0.308 mm²
   * - cutoff at tt, band 1 and band 0 (Hz)
     - 150.4, 40.69
     - 149.9, 40.50
     - 149.9, 40.60
   * - power at tt, band 1 and band 0 (uW)
     - 2.91, 1.84
     - 2.47, 1.56
     - 2.90, 1.84
   * - input noise at slow, band 1 and band 0 (uV rms)
     - 50.4, 52.1
     - 51.2, 52.7
     - 55.9, 57.8
   * - input noise at fast, band 1 and band 0 (uV rms)
     - 59.2, 58.3
     - 60.4, 59.5
     - 65.1, 64.1
   * - THD at slow, band 1 (20 Hz) and band 0 (10 Hz) (dB)
     - -41.5, -38.1
     - -40.7, -37.3
     - -43.6, -40.2

At fast in band 1, candidate 1's noise splits into the mirror outputs MO (30.9 uV), the mirror diodes MD (30.6 uV), the sources MS (25.1 uV) and the sinks MK (22.7 uV), with MBP, the followers, the cascodes and MR below 15 uV each, added in power. Flicker is 32% of the power at fast and 46% at slow, nearly all of it in MS and MK. In band 0 MS rises to 30.3 uV and the mirrors stay about the same, so band 0's total is within 1 uV of band 1's. Noise hardly depends on the candidate, because it follows the standing current per nanosiemens of Gm and not the capacitance. Candidate 2 saves 0.44 uW for about 1 uV more noise, and candidate 3 costs about 10% more noise for its 10% lower Gm per unit of current.

A copy of candidate 1 with MBD, MBP, MS, MT, MK and MCD at four times their gate area (each unit as two series devices of twice the width) took the noise to 44.8 and 43.5 uV at slow and 53.3 and 51.4 uV at fast, because MS's and MK's flicker falls with the area. It was not adopted, since the rows hold without it and the CM loops were not checked with the larger gates.

THD decides between the candidates. Band 0 lands 3.6 to 3.7 dB above one cell's HD3 in every candidate, as G1 estimated, and only candidate 3's cell is linear enough. Candidate 1 was built, because candidate 3 changes the drawn khub_gm that khub shares, and candidate 2 gives up THD for power that the budget does not need.

On one cell at 9.1 and 18.2 nA, MR chains of three in series with MF at 16/1 reach -43.8 dB but leave the itune pin at 0.230 V at fast with 0.45 V inputs. MF at 8/1 gives 0.256 V and MF at 2/1 0.307 V. Chains of seven in twelve with MF at 2/1 give -44.7 dB with MR's gate at 0.022 V. Chains of four lose the itune pin (0.100 V, or no operating point at all with four chains). Changing itune alone to 1.5, 2.5 and 3 times ibias gives -40.9, -41.3 and -40.2 dB against -41.8 dB at twice ibias.
