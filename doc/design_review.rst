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
     - Reported in the datasheet from ``make linearity`` (benches/linearity.py). It fits the model at tt and slow, sweeps THD from 25 to 300 mV peak on the model filter with a transistor run at each end, and holds a 400 mV input for 10 ms on both filters before releasing it. On the model, THD reaches -40 dB near 194 mV at tt and 178 mV at slow. After the release the transistor outputs are back within 4 mV (1% of the step) in 4.9 ms at tt and 5.0 ms at slow. The output common mode sags to 0.31 V at tt and 0.32 V at slow while the input is held, and it is back within 50 mV of 0.5 V 1.8 ms after the release. Nothing latches.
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
