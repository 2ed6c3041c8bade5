KHUB design review
==================

The plan was reviewed against the specification before any design work, by reviews that had no part in it. The table keeps each finding with its failing case, severity, the fix and the bench that covers it. Figures in the last column are from ``signoff sim`` and ``signoff run`` on the schematic (tt, slow, fast as in the specification's corners), as listed in the README's results table.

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
     - Gm = g0MR (N-1)/(M+N+1) r/(r+2) with M:N:1 = 3:3:1. The built cell has r = 2.5 instead of 4 because pfet_01v8_lvt reaches only about 21 /V of gm/ID, and a lower r keeps the supply at 220 nA per cell.
     - gm_dc prints gm_ns, gm_sign, g0mr_ns, gmf_ns and r_ratio (68.1 nS, +1, 423 nS, 1041 nS, 2.46 at tt), project row gm_sign at least 1. ac.fc_hz and startup.power_uw.
   * - R2
     - At fast the follower source is near 0.6 V at a 0.45 V input peak, so a strong-inversion nfet mirror diode pushes M1 and MN out of saturation.
     - serious
     - Weak-inversion lvt mirror diodes, self-cascoded, at 0.23 V at fast (operating point of the whole filter at code 011). The saturation budget of 4 UT covers M1, MN, MBP, the CMFB pairs and tails, and the output cascodes.
     - gm_headroom at every corner with the inputs at 0.45/0.55 V, project row gm_headroom, margin_ut at least 4 (12.2, 4.8 and 6.4 UT at tt, slow and fast).
   * - R3
     - MR's gate was referred to vcm while its source follows the driving node's common mode, so g0MR moved 1.2 to 3% per mV and the passband gain spread over 1 dB.
     - serious
     - MR in two series halves with the replica on their midpoint.
     - gm_cm, project row gm_cm_sensitivity within 0.3 %/mV (below 0.002 %/mV at every corner). trim at slow with 40 samples prints gain and output common mode per sample.
   * - R4
     - Noise: the fast corner reached about 79 uV with the old ratios.
     - serious
     - N = 3, r near 2.5, large follower units. Not enough: the weak-inversion output mirrors, which R2 forces, carry full shot noise and dominate. Open and pending.
     - trim.noise_uvrms at every corner (78, 70.5, 91 uV). noise_top prints the largest device groups (mirror diodes and outputs first at fast).
   * - R5
     - Passband gain is gm1/gm4 and is not trimmed, so 3% Gm sigma loses about one sample in four.
     - serious
     - Large MR, replica and mirror units, bias outputs matched to 0.5%. Measured Gm sigma is 1.95% per cell (20 samples at tt).
     - trim at slow with 40 samples (passband gain from -0.90 to +0.36 dB). The 300-sample Gm run was not made.
   * - R6
     - THD of -39 dB at fast, hot, low code with MR near IC 0.1.
     - serious
     - MR replica at IC 0.35. THD at code 000 at slow is -39.0 dB, short of the -40 dB project row, because r is low. Open and pending.
     - thd at every corner, thd_codes at codes 000 and 111, project rows thd_code000 and thd_code111 at most -40 dB.
   * - R7
     - The trim span was overstated, so 190 Hz and 320 Hz parts could not be trimmed into the window.
     - moderate
     - itune = Iu (7 + code). The bias splitter now scales ibias with the same code (case T1).
     - trim prints fc for every code and span_up and span_down, project rows trim_span_up and trim_span_down (1.32 and 0.74 at every corner).
   * - R8
     - Breaking one of the three node-1 CMFB loops alone returns L/(1+2L), which never crosses unity.
     - moderate
     - The cmloop bench breaks all three at once from one source. 2.9 pF of MIM per side at node 1 sets the dominant pole.
     - cmloop.pm_deg for node 1 and node 2 at every corner (73.6 to 83.1 degrees). The cross-check by a common-mode current step was not run.
   * - R9
     - The sign-off corners pair high capacitance with cold and low with hot, which cancel. The crossings do not, and land near 195 and 311 Hz.
     - moderate
     - fc at tt is centred (249.9 Hz at code 011).
     - ``make crossings`` runs ac and trim at the crossings. Its results are in the README.
   * - R10
     - Stale and failed measures in the trim search.
     - moderate
     - Relative -3 dB point, a sentinel before every measure, unmeasurable codes left out, in_window = 0 without a code.
     - tests/cases: a -4 dB sample, a code with a missing measure, a sample with no measurable code, a truncated output (pytest).
   * - T1
     - Trimming only itune lets r fall as g0MR rises, so code 111 raised the cutoff about 1.15 times. A 190 Hz part trims only to 218 Hz. The three sign-off corners all start near 250 Hz, so fc_trimmed passes anyway.
     - serious
     - One trimmed master current feeds every output of the bias splitter, so ibias and itune scale together and r stays put.
     - project rows trim_span_up at least 1.21 and trim_span_down at most 0.84 at every corner and in every mismatch sample (1.32 and 0.74).
