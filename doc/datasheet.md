# KHUB datasheet

KHUB is the anti-alias low-pass filter of a wearable ECG patch in SKY130. It takes the differential output of the biopotential preamplifier and hands a band-limited signal to the ADC driver. The filter is a fully differential second-order Butterworth response with its -3 dB point at 250 Hz, built as a Gm-C gyrator biquad from four identical transconductors and two MIM capacitor arrays. It runs from a 1.2 to 1.5 V supply over 0 to 70 C and is designed for well under 3 uW.

Each transconductor (khub_gm) linearises its input with current division and current cancellation. A pfet source-follower pair puts the input across a linearising pfet MR in moderate inversion, and the signal current in MR splits 1:12:1 between a division device, twelve unit devices and a cancellation device on each side. The cancellation current of one side is subtracted from the unit current of the other side at the output mirrors. Every cell has its own differential-pair common-mode feedback that holds its outputs at vcm. A bias splitter (khub_bias) turns the reference current into one trimmed master current and hands each cell a bias current and a tuning current, both scaled by the 3-bit trim code.

## Block diagram

```
                  iref (20 nA)          trim2 trim1 trim0
                       |                       |
              +-------------------------------------------+
              |                 khub_bias                 |
              |      master current Iu x (7 + code)       |
              +-------------------------------------------+
                 ibias and itune, one pair for each khub_gm

              +-----+                      +-----+
  inp, inn -->| gm1 |--+--> node 1 ---+--->| gm3 |--+--> outp, outn --> ADC driver
              +-----+  |   n1p, n1n   |    +-----+  |    C2, 1 pF load per side
                       |   C1         |             |
                       |   +-----+    |             |
                       +<--| gm2 |<---+             |    damping, outputs crossed
                       |   +-----+                  |
                       |   +-----+                  |
                       +<--| gm4 |<-----------------+    feedback, outputs crossed
                           +-----+
```

gm1 drives the input signal as a current into node 1, where C1 sits between n1p and n1n. gm2 has its inputs on node 1 and its outputs crossed back onto node 1, so it loads the node like a resistor and sets the damping. gm3 integrates node 1 onto the outputs across C2, and gm4 feeds the outputs back into node 1 with crossed outputs for negative feedback. With equal Gm in the four cells the response is

    H(s) = Gm² / (s² C1 C2 + s C2 Gm + Gm²),   w0 = Gm / sqrt(C1 C2),   Q = sqrt(C1 / C2)

so a C2 of twice C1 gives the Butterworth Q of 0.707. The passband gain is the ratio gm1/gm4, which no trim corrects, so those two cells rely on matching alone.

## Ports

The top cell is `khub vdd vss inp inn outp outn vcm iref trim2 trim1 trim0`.

| port | direction | description |
|---|---|---|
| vdd | supply | 1.2 to 1.5 V |
| vss | supply | ground |
| inp, inn | input | differential signal from the preamplifier, 0.5 V common mode |
| outp, outn | output | filtered differential signal, 0.5 V common mode, to the ADC driver |
| vcm | input | 0.5 V common-mode reference, which only drives gates |
| iref | input | 20 nA reference current into the pin, from a source returned to vdd |
| trim2, trim1, trim0 | input | static cutoff trim code, trim2 is the MSB, a 1 is driven to vdd |

## Operating conditions

These are the conditions under which every result below was simulated.

| condition | value |
|---|---|
| supply | 1.2 to 1.5 V |
| temperature | 0 to 70 C |
| reference current | 20 nA into iref, counted in the supply power |
| common-mode reference | 0.5 V behind 100 kOhm at vcm |
| signal source | 50 kOhm per side around a 0.5 V common mode, up to 100 mV peak differential |
| load | 1 pF from each output to ground |
| trim code | 000 to 111 on static pins, 011 by default |

The sign-off corners pair the process with the supply, the temperature and the passives as follows. The slow and fast corners put the MIM capacitance at its high and low extremes, which partly cancels the temperature slope of the cutoff.

| corner | process | supply | temperature | capacitors and resistors |
|---|---|---|---|---|
| tt | tt | 1.3 V | 27 C | typical |
| slow | ss | 1.2 V | 0 C | high |
| fast | ff | 1.5 V | 70 C | low |

## Trimming the cutoff

The cutoff is proportional to Gm, and Gm follows the tuning current. khub_bias makes its master current from a fixed leg of 7 units plus legs of 1, 2 and 4 units switched by trim0, trim1 and trim2, so the master current is Iu·(7 + code) and the default code 011 gives 10 units. Ideally the codes would span 0.7 to 1.4 times the default cutoff. MR runs in moderate inversion, so its conductance grows more slowly than its current, and the measured span is closer to 0.78 to 1.25 (trim_span_down and trim_span_up in the results).

The ratio of one code's cutoff to another's hardly moves between corners, so the cutoff table in the results can be used to trim a part from one measurement:

1. Measure the -3 dB frequency at code 011, relative to the gain at 10 Hz, at the supply and temperature at which the filter will be used.
2. Scale it by each code's ratio to code 011 in the table and pick the code that lands nearest 250 Hz. The lower code wins a tie.
3. Program that code on the trim pins and measure the cutoff again to confirm it.

For example, a part that measures 234 Hz at code 011 is near the slow corner, where code 100 gives about 7% more than code 011, so it trims to about 250 Hz at code 100. The trim bench makes the same choice. It starts at code 011 and steps toward 250 Hz until a code reaches or passes it, then keeps the nearer of the last two codes. At each corner it also measures the other codes and checks that none of them lies nearer, and a mismatch sample that meets a code without a cutoff, or a step that moves the cutoff the wrong way, has every code measured instead.

The trimmed figures in the results hold with the code chosen at the supply and temperature of use, as the trim bench chooses it at each corner. At a fixed code the cutoff falls as the temperature rises, so a code programmed at 1.3 V and 27 C can leave the 230 to 270 Hz window at 70 C: on an earlier cut of khub_gm, before its band steering, code 011 fell by 11% from 0 to 70 C both at ss and 1.2 V with capacitance high and at ff and 1.5 V with capacitance low (`make crossings` on commit e8800be, against the slow and fast corners of the whole CI run of d2a9930 on the same cells, both with every block extracted).

Note that the code scales the bias currents of the cells as well as the tuning currents, so the supply current rises with the code. The power row is judged at code 011 only. The offset is not trimmed at all and is reported untrimmed.

## Reading the results

Everything between the markers below is written by `make datasheet` from the folder of one whole sign-off run and must not be edited by hand. The run is named once, at the top of the generated part.

Each row gives its limit, the worst value over the corners or samples with where it occurred, the value at each corner, its status and its source. The worst value is the one with the least margin to the limit, and for a row with a lower and an upper limit that can lie on either side. A bench that prints one figure several times at a corner (the phase margin of each common-mode loop, for example) is shown by its worst.

The status is the one that the sign-off run printed. A row is met, missed or not measured, and a row marked stretch is a goal beyond the specification that gates nothing. A row marked pending is listed as open in the project's pending list, with its reason.

The source says what was simulated for the figure:

| source | meaning |
|---|---|
| extracted | every block in the run's netlist (khub_gm in every instance, khub_bias and khub_cap) was extracted from its layout by Magic, capacitance only |
| extracted core | the run's netlist held khub_gm as extracted, with another block as a schematic |
| schematic | the run's netlist held no extracted block |
| model | the figure comes from the Verilog-A model of the transconductor |
| model against extracted core | the figure compares the model with the transistors |

The label is taken from the header of the cells netlist in each of the row's run folders, never from a name in the configuration. The sign-off table prints "on the schematic" for a row only where a block of its run stayed schematic.

Mismatch rows are judged on 40 fixed-seed samples at the slow corner. Their table gives the worst sample, the mean and the sample standard deviation, and a row judged on a statistic (the mean of a 0 or 1 figure, or a sigma) also gives that statistic as its value.

## Results

<!-- begin generated: results by scripts/datasheet.py -->

_Made by `make datasheet` (scripts/datasheet.py and scripts/datasheet_plots.py) from one whole sign-off run. Edit the prose outside these markers only._

Run: `signoff run signoff/khub.toml`, verdict OPEN, report dated 2026-12-26 06:05 UTC (its file time). Tables made on the tree at `57d2e8d`, whose decks and cells are the ones the run recorded.

### Filter

| row | unit | limit | worst | at | tt | slow | fast | status | source |
|---|---|---|---|---|---|---|---|---|---|
| fc_untrimmed | Hz | 190 to 320 | 231.6 | slow | 246.7 | 231.6 | 257 | met | extracted |
| fc_trimmed | Hz | 230 to 270 | 257 | fast | 246.7 | 247.7 | 257 | met | extracted |
| passband_gain | dB | -1 to 1 | -0.1448 | slow | -0.09427 | -0.1448 | -0.0578 | met | extracted |
| thd | dB | at most -40 | -50.69 | slow | -52.55 | -50.69 | -54.53 | met | extracted |
| thd_stretch | dB | at most -50 | -50.69 | slow | -52.55 | -50.69 | -54.53 | met, stretch | extracted |
| noise | uV rms | at most 70 | 53.76 | fast | 48.04 | 44.9 | 53.76 | met | extracted |
| noise_stretch | uV rms | at most 40 | 53.76 | fast | 48.04 | 44.9 | 53.76 | missed, stretch | extracted |
| power | uW | at most 3 | 1.649 | tt | 1.649 |  |  | met | extracted |
| model_agreement | % | at most 3 | 0.2377 | slow | 0.1857 | 0.2377 | 0.1633 | met | model against extracted |
| function_passband | dB | -1 to 1 | -0.2089 | tt | -0.2089 |  |  | met | extracted |
| function_stopband | dB | at least 30 | 35.25 | fast | 35.65 | 36.39 | 35.25 | met | extracted |
| cm_stability | deg | at least 45 | 63.54 | fast | 66.44 | 67.26 | 63.54 | met | extracted |
| startup | ms | at most 10 | 1.186 | slow | 1.041 | 1.186 | 0.8688 | met | extracted |
| gm_sign |  | at least 1 | 1 | tt | 1 | 1 | 1 | met | extracted |
| gm_headroom | UT | at least 4 | 4.025 | fast | 9.492 | 6.747 | 4.025 | met | extracted |
| itune_headroom | V | at least 0.25 | 0.2958 | fast | 0.3807 | 0.4346 | 0.2958 | met | extracted |
| level_shift_stability | deg | at least 45 | 55.52 | tt | 55.52 | 57.77 | 56.94 | met | extracted |
| level_shift_startup | ms | at most 10 | 1.474 | slow | 1.299 | 1.474 | 1.136 | met | extracted |
| level_shift_startup_late | ms | at most 10 | 4.469 | slow | 4.292 | 4.469 | 4.174 | met | extracted |
| cell_hd3 | dB | at most -48 | -42.28 | slow | -43.39 | -42.28 | -45 | missed, pending | extracted |
| gm_cm_sensitivity | %/mV | -0.3 to 0.3 | 0.003417 | fast | 0.0005395 | 0.003332 | 0.003417 | met | extracted |
| trim_span_up |  | at least 1.21 | 1.265 | slow | 1.266 | 1.265 | 1.265 | met | extracted |
| trim_span_down |  | at most 0.84 | 0.7753 | slow | 0.7744 | 0.7753 | 0.7751 | met | extracted |
| thd_code000 | dB | at most -40 | -46.75 | slow | -48.56 | -46.75 | -50.54 | met | extracted |
| thd_code111 | dB | at most -40 | -54.44 | slow | -56.32 | -54.44 | -58.33 | met | extracted |
| startup_late | ms | at most 10 | 4.182 | slow | 4.035 | 4.182 | 3.913 | met | extracted |
| startup_late_node1 | ms | at most 10 | 4.19 | slow | 4.037 | 4.19 | 3.916 | met | extracted |
| bias_compliance | % | at most 1 | 0.03807 | fast | 0.03119 | 0.02804 | 0.03807 | met | extracted |
| model_fc_untrimmed | Hz | 190 to 320 | 231 | slow | 246.2 | 231 | 256.6 | met | model |
| model_thd_agreement | dB | at most 3 | 0.5249 | slow | 0.294 | 0.5249 | 0.335 | met, stretch | model against extracted |
| model_noise_agreement | % | at most 10 | 1.942 | slow | 1.752 | 1.942 | 1.824 | met, stretch | model against extracted |
| noise_contributors | uV rms | at most 70 | 48.82 | fast | 43.38 | 40.57 | 48.82 | met, stretch | extracted |
| cm_gain_change | dB | at most 0.05 | 0.03389 | slow | 0.00495 | 0.03389 | 0.03028 | met | extracted |

Mismatch rows, over the samples of the run:

| row | unit | limit | judged on | value | worst sample | mean | sigma | status | source |
|---|---|---|---|---|---|---|---|---|---|
| passband_gain_mismatch | dB | -1 to 1 | each of 40 | -0.4481 | -0.4481 (slow sample 13) | -0.1266 | 0.1421 | met | extracted |
| mismatch_yield |  | at least 0.95 | mean of 40 | 1 | 1 (slow sample 1) | 1 | 0 | met | extracted |
| offset_sigma | mV | at most 8 | sigma of 40 | 8.957 | 15.92 (slow sample 8) | -0.08148 | 8.957 | missed, stretch | extracted |
| cm_50hz | uV | at most 30 | each of 8 | 21.68 | 21.68 (tt sample 6) | 16.54 | 4.147 | met | extracted |

Conditions of each row:

| row | figure | condition |
|---|---|---|
| fc_untrimmed | ac.fc_hz | -3 dB cutoff at the default trim code 011 |
| fc_trimmed | trim.fc_hz | -3 dB cutoff at the best trim code for the corner, within 8% of 250 Hz |
| passband_gain | ac.gain_10hz_db | differential gain at 10 Hz |
| passband_gain_mismatch | trim.gain_10hz_db | differential gain at 10 Hz in every mismatch sample |
| thd | thd.thd_db | 20 Hz, 100 mV peak differential input |
| thd_stretch | thd.thd_db | 20 Hz, 100 mV peak differential input |
| noise | trim.noise_uvrms | input-referred, 0.5 to 250 Hz, from .noise with flicker, at the trimmed code |
| noise_stretch | trim.noise_uvrms | input-referred, 0.5 to 250 Hz, from .noise with flicker, at the trimmed code |
| mismatch_yield | trim.in_window | 1 where the trimmed cutoff is within 10% of 250 Hz and the output common mode within 50 mV of 0.5 V, else 0; at least 38 of 40 |
| power | startup.power_uw | idle supply power after start-up, bias splitter and reference current included |
| model_agreement | model.fc_err_pct | Verilog-A model against transistors on the -3 dB cutoff, parameters from this corner's transconductor simulations |
| function_passband | tran.gain_40hz_db | whole circuit in transient: 40 Hz tone of a 40 Hz plus 2 kHz input, 50 mV peak differential each |
| function_stopband | tran.atten_2khz_db | whole circuit in transient: 2 kHz tone against the 40 Hz tone, both 50 mV peak differential at the input |
| cm_stability | cmloop.pm_deg | phase margin of each common-mode feedback loop in the biquad, as loaded in use |
| startup | startup.settle_ms | from the end of a 100 us supply ramp, with every node at 0 V, until the output common mode stays within 50 mV of 0.5 V |
| gm_sign | gm_dc.gm_sign | khub_gm sources current out of outp for v(inp) > v(inn), as the biquad wiring assumes |
| gm_headroom | gm_headroom.margin_ut | smallest Vds - Vdsat of M1, MN, MBP, CMFB pairs and tails, output cascodes, inputs at 0.45/0.55 V |
| itune_headroom | gm_headroom.itune_pin_v | itune pin of khub_gm with both inputs at 0.45 V, against the 0.25 V floor over which bias_dc holds the bias splitter |
| level_shift_stability | lsloop.pm_deg | phase margin of the level-shift loop under MR's gate, worst of the four cells, broken at the follower gates |
| level_shift_startup | startup.gate_settle_ms | MR's gate in every cell within 5 mV of its final value, from the start of the supply ramp |
| level_shift_startup_late | startup_late.gate_settle_ms | as level_shift_startup, with the reference current arriving 3 ms after the supply |
| cell_hd3 | gm_dc.cell_hd3_db | third harmonic of one khub_gm's output current for a 100 mV peak differential input, from its DC transfer |
| gm_cm_sensitivity | gm_cm.dgm_pct_per_mv | Gm change per mV of input common mode, 0.48 to 0.52 V |
| trim_span_up | trim.span_up | cutoff at code 111 over code 011, so a 190 Hz part reaches 230 Hz |
| trim_span_down | trim.span_down | cutoff at code 000 over code 011, so a 320 Hz part reaches 270 Hz |
| thd_code000 | thd_codes.thd_code0_db | 20 Hz, 100 mV peak differential, trim code 000 |
| thd_code111 | thd_codes.thd_code7_db | 20 Hz, 100 mV peak differential, trim code 111 |
| startup_late | startup_late.settle_ms | as the startup row, with the reference current arriving 3 ms after the supply |
| startup_late_node1 | startup_late.node1_settle_ms | node-1 common mode in the same run, to the same 50 mV band about 0.5 V |
| bias_compliance | bias_dc.compliance_pct | worst bias output error for pin voltages up to vdd - 0.3 V, from 0.3 V (ibias) and 0.25 V (itune) |
| model_fc_untrimmed | model_fc.fc_model_hz | cutoff of the model filter at code 011, with this corner's fitted khub_gm, in the untrimmed window; the model bench prints the same figure for its agreement row |
| model_thd_agreement | model.thd_diff_db | model against transistors on THD, 20 Hz, 100 mV peak differential, code 011 |
| model_noise_agreement | model.noise_diff_pct | model against transistors on input-referred noise, 0.5 to 250 Hz, code 011 |
| noise_contributors | noise_top.out_noise_uvrms | output noise at code 011; the bench log lists the largest device groups |
| offset_sigma | trim.offset_mv | untrimmed differential output offset, one sigma over the 40 slow samples; the specification reports it and judges nothing |
| cm_gain_change | cm_gain.cm_gain_change_db | largest less smallest 10 Hz gain at code 011 over input common modes of 0.45, 0.50 and 0.55 V |
| cm_50hz | cm_50hz.out_50hz_uv | 50 Hz differential output at code 011 with 100 mV peak of 50 Hz on both inputs, 70 dB below the input, in every mismatch sample |

### khub_gm as drawn

Run: `signoff run signoff/khub_gm.toml`, verdict PASS, report dated 2026-12-26 06:21 UTC (its file time). Tables made on the tree at `57d2e8d`, whose decks and cells are the ones the run recorded.

| row | unit | limit | worst | at | tt | slow | fast | status | source |
|---|---|---|---|---|---|---|---|---|---|
| gm_cm_sensitivity | %/mV | -0.3 to 0.3 | 0.003417 | fast | 0.0005395 | 0.003332 | 0.003417 | met | extracted |

Conditions of each row:

| row | figure | condition |
|---|---|---|
| gm_cm_sensitivity | gm_cm.dgm_pct_per_mv | Gm change per mV of input common mode, 0.48 to 0.52 V, on the extracted transconductor |

### Cutoff at every trim code

| code | tt (Hz) | slow (Hz) | fast (Hz) |
|---|---|---|---|
| 000 | 191 | 179.6 | 199.2 |
| 001 | 210.4 | 197.6 | 219.3 |
| 010 | 228.9 | 215 | 238.5 |
| 011 | **246.7** | 231.6 | **257** |
| 100 | 263.8 | **247.7** | 274.9 |
| 101 | 280.4 | 263.2 | 292.1 |
| 110 | 296.5 | 278.3 | 308.9 |
| 111 | 312.2 | 293 | 325.2 |

The code that the search chose at each corner is in bold. Source: extracted.

### Untrimmed offset

| corner | samples | mean (mV) | sigma (mV) | range (mV) | source |
|---|---|---|---|---|---|
| slow | 40 | -0.08148 | 8.957 | -20.22 to 15.92 | extracted |

The offset is v(outp) - v(outn) at the trimmed code with no differential input, and sigma is the sample standard deviation.

### Model parameters

| parameter | unit | tt | slow | fast |
|---|---|---|---|---|
| gm0 | nS | 139 | 148.3 | 126.8 |
| alpha1 | 1/V | 7.605e-8 | -4.38e-8 | 2.008e-9 |
| alpha2 | 1/V² | -2.518 | -2.865 | -2.076 |
| gout | nS | 2.917 | 4.699 | 1.62 |
| cin | fF | 2384 | 2384 | 2421 |
| cout | fF | 1078 | 1079 | 1073 |
| tau | us | 10.38 | 10.02 | 11.11 |
| sth | A²/Hz | 2.73e-26 | 2.41e-26 | 3.145e-26 |
| kf | A² | 5.626e-25 | 6.927e-25 | 4.75e-25 |
| vdfit | mV | 280 | 265 | 300 |
| vdknee | mV | 127.4 | 124.5 | 126 |

Fitted by the model bench on the extracted core at code 011, one fit per corner.

### Area

| item | value | source |
|---|---|---|
| khub_gm drawn size | 320.9 x 409.3 um | bounding box of build/layout/khub_gm.gds |
| khub_gm area | 131359 um² | `signoff run signoff/khub_gm.toml`, 2026-12-26 06:21 UTC |
| four khub_gm | 0.525 mm² | four times the cell |
| MIM plate | 0.0966 mm² in 134 units | schematic (cells/khub_cap.spice), before spacing and wiring |

### Figures

![Magnitude response at code 011](response_corners.png)

**Magnitude response at code 011.** Differential gain from the input source to the outputs at the default code, with 50 kOhm per input side and 1 pF per output. Source: extracted, from the run above.

![Magnitude response at every trim code](response_codes.png)

**Magnitude response at every trim code.** The same response at the typical corner for codes 000 to 111. Source: extracted, from the run above.

![Input-referred noise density](noise_density.png)

**Input-referred noise density.** Noise density at the trimmed code of each corner, over the 0.5 to 250 Hz band that the noise row integrates. Source: extracted, from the run above.

![Start-up](startup.png)

**Start-up.** Output common mode and supply current from a 100 us supply ramp with every node at 0 V. The dashed lines are the 50 mV settling band. Source: extracted, from the run above.

![khub_gm layout](khub_gm_layout.png)

**khub_gm layout.** The drawn transconductor, from build/layout/khub_gm.gds by `make layout-png`.

<!-- end generated -->

## Transconductor model

model/khub_gm.va describes one khub_gm for OpenVAF, and `make model` compiles it to build/model/khub_gm.osdi, which every bench loads through the `[spice] osdi` key of signoff/khub.toml. model/khub_gm_model.spice wraps it as a subcircuit with the cell's ports, so the model filter is the same cells/khub_biquad.spice with the same capacitor arrays, source and loads. The model reads as follows, with vd = v(inp) - v(inn):

    x  = vd                                  for |vd| <= vdfit
    x  = ±(vdfit + vdknee·tanh((|vd| - vdfit) / vdknee))   beyond it
    y  = (1 + alpha1·x + alpha2·x²)·x,   with tau·dy'/dt + y' = y
    id = gm0·y'                            out of outp and into outn

Each output also has gout to the output common mode, and a conductance gcm (1 uS) holds that common mode at vcm in place of the cell's own loop. Each input carries cin and each output cout. The noise sits on id as a white density sth and a flicker density kf/f, for .noise.

The model bench (benches/model.py) fits every parameter at the corner it runs, on the extracted khub_gm biased by khub_bias at code 011, with both outputs held at 0.5 V as in the biquad:

| parameter | from |
|---|---|
| gm0, alpha1, alpha2 | a cubic fitted to the DC transfer over ±150 mV |
| vdfit, vdknee | the same transfer swept to ±450 mV: vdfit is where the cubic leaves the cell by 2%, and vdknee lets the cubic's slope there reach the cell's current at 450 mV |
| gout | an output sweep of ±50 mV |
| cin, cout, tau | .ac at 100 to 200 Hz. tau is the phase lag of Gm, which comes from a pole of the mirror nodes near 15 kHz and raises the filter's Q |
| sth, kf | .noise of the differential output current, fitted from 0.5 to 250 Hz |

The bench then runs the transistor filter and the model filter at code 011 and compares their cutoff (model_agreement), their THD at 20 Hz and 100 mV peak, and their input-referred noise from 0.5 to 250 Hz. The fitted parameters and the comparison are in the results above. The model follows the cutoff and the 10 Hz gain closely and the noise to within a few percent, while it gives a THD at 100 mV 1 to 3 dB better than the transistors. It carries no trim input (the bench fits it at the code in use), no supply or bias dependence, no mismatch or offset, and no common-mode dynamics. Under overload the transistors' output common mode sags, which the model cannot show.

## Linearity and overload

These come from `make linearity` (benches/linearity.py), run once on 2026-12-25 outside CI on commit e8800be (an earlier cut of khub_gm, before its band steering) at tt and slow, on the extracted khub_gm, khub_bias and khub_cap, in about 10 minutes on two cores. Each corner first fits the model at that corner as the model bench does. It then sweeps the input amplitude, and a DC offset under the 100 mV tone, on the model filter and runs the transistors at the ends of each sweep.

![THD against input amplitude](thd_amplitude.png)

| amplitude (mV peak) | 25 | 50 | 100 | 150 | 200 | 250 | 300 |
|---|---|---|---|---|---|---|---|
| model, tt (dB) | -77.4 | -65.2 | -52.8 | -45.2 | -39.3 | -34.1 | -29.2 |
| transistors, tt (dB) | -76.3 | | | | | | -31.1 |
| model, slow (dB) | -75.8 | -63.6 | -51.2 | -43.5 | -37.4 | -32.1 | -27.0 |
| transistors, slow (dB) | -74.4 | | | | | | -29.1 |

The THD limit of -40 dB is reached near 193 mV at tt and 178 mV at slow, on the model. The model reads 1.1 to 1.4 dB better than the transistors at 25 mV and 1.9 to 2.1 dB worse at 300 mV, so far above 200 mV it is pessimistic.

![THD and output common mode against a DC offset](thd_offset.png)

A differential DC offset at the input moves every khub_gm away from the middle of its Gm curve, and there the cubic term of the curve gives second harmonic as well as third. The 20 Hz, 100 mV peak tone of the THD row is put on offsets of 0 to 200 mV in steps of 25 mV on the model filter, and of 0 and 150 mV on the transistors. The output common mode is the mean of (v(outp) + v(outn)) / 2 over the analysed period.

| offset (mV) | 0 | 50 | 100 | 150 | 200 |
|---|---|---|---|---|---|
| model THD, tt (dB) | -52.8 | -45.1 | -38.6 | -33.2 | -27.4 |
| model HD2, tt (dB) | below -100 | -46.2 | -39.1 | -33.5 | -27.8 |
| transistors THD, tt (dB) | -52.5 | | | -34.5 | |
| transistors HD2, tt (dB) | -94.8 | | | -34.8 | |
| transistors output common mode, tt (V) | 0.493 | | | 0.460 | |
| model THD, slow (dB) | -51.2 | -43.4 | -36.7 | -30.9 | -24.4 |
| model HD2, slow (dB) | below -100 | -44.4 | -37.1 | -31.2 | -24.8 |
| transistors THD, slow (dB) | -50.7 | | | -32.3 | |
| transistors HD2, slow (dB) | -95.1 | | | -32.5 | |
| transistors output common mode, slow (V) | 0.493 | | | 0.461 | |

On the transistors, 150 mV of offset raises THD by about 18 dB at both corners, and nearly all of it is second harmonic. On the model, THD passes -40 dB at about 89 mV of offset at tt and 73 mV at slow. The model is within 0.5 dB of the transistors with no offset and reads about 1.4 dB worse at 150 mV. The output common mode of the transistor filter sits 7 mV below 0.5 V with the tone alone (7 mV at slow), and 40 mV below on 150 mV of offset (39 mV at slow). The model keeps its output common mode at 0.500 V at every offset, because its common-mode hold does not see the differential input, so only the transistor points give the common mode. These figures are reported and not judged.

![Overload recovery](overload_step.png)

For the overload case a 400 mV input is held for 10 ms and then released.

| figure | tt | slow |
|---|---|---|
| transistor output while held (mV peak) | 372 | 353 |
| transistor output common mode, lowest (V) | 0.36 | 0.37 |
| transistor output back within 4 mV after the release (ms) | 4.4 | 4.5 |
| transistor common mode back within 50 mV of 0.5 V (ms) | 1.2 | 1.3 |
| model output while held (mV peak) | 322 | 291 |
| model output back within 4 mV (ms) | 4.2 | 4.3 |

While the input is held, the output common mode of the transistor filter sinks to about 0.35 V, and the differential output keeps creeping up as the cells leave their linear range. Nothing latches, and the filter is back to normal within about 4.5 ms of the release. The model saturates earlier and keeps its common mode, so it reads the held output 50 to 60 mV low and the recovery 0.1 to 0.3 ms short.

## Changing the trim code while running

The trim pins are static inputs. The code is meant to be programmed before the filter is used, and a part is not expected to change it while a signal is being recorded. A change does not harm the filter, but the output needs a little time to settle on its new waveform.

`make trim-step` (benches/trim_step.sp) was run once on 2026-12-25 outside CI on commit e8800be (an earlier cut of khub_gm, before its band steering) at tt and fast, on the whole filter with khub_gm, khub_bias and khub_cap extracted (capacitance only), in about 10 minutes on two cores. The filter takes a 20 Hz, 50 mV peak differential tone. The trim pins are switched by 5 us edges between 0 V and vdd, from 011 to 111 at 25 ms and from 111 to 000 at 175 ms. Both steps fall on zero crossings of the tone, where the two codes' waveforms lie furthest apart.

Each step is measured against the settled waveform of the new code, which is fitted (offset and the first five harmonics of 20 Hz) over the last two periods before the next step or the end of the record. The fits of those two periods agree within 1 nV. A run without the change cannot serve as the reference, because the phase at 20 Hz differs between codes, so the old code's waveform stays more than 1 mV from the new one near every zero crossing.

| step | corner | largest output departure (mV) | output back within 1 mV (ms) | common mode, extreme (V) | common mode back within 5 mV (ms) |
|---|---|---|---|---|---|
| 011 to 111 | tt | 1.23 | 0.23 | 0.524 | 0.14 |
| 011 to 111 | fast | 1.19 | 0.21 | 0.527 | 0.16 |
| 111 to 000 | tt | 2.93 | 1.04 | 0.453 | 0.26 |
| 111 to 000 | fast | 2.83 | 1.00 | 0.448 | 0.29 |

Times are counted from the start of the edge. The largest departure comes at the step itself, where the output still follows the old code's waveform, and the output moves over to the new one within 1.1 ms. The common mode jumps at the edge, down to 0.448 V when all three bits fall at fast, and is back within 0.3 ms. Nothing latches, and the bench fails if the settled common mode is more than 5 mV from 0.5 V.

Note that a 50 mV tone alone moves the output common mode at twice its frequency, down to 0.495 V at code 000. The common mode is therefore timed against its own settled waveform, like the differential output, while its settled average (0.5010 to 0.5018 V) is held to the 5 mV band about 0.5 V.

## ECG records

`make ecg` (benches/ecg.py) runs a minute of synthetic ECG through the model filter at each corner. The beats follow the sum-of-Gaussians waveform of McSharry et al., "A dynamical model for generating synthetic electrocardiogram signals" (IEEE Transactions on Biomedical Engineering, 2003), with heart-rate variability, baseline wander from 0.05 to 0.5 Hz, 50 Hz mains and broadband muscle noise, scaled to at most 100 mV peak at the filter input and written at 2 kHz. The bench finds the trimmed code on the transistors, fits the model at that code, runs the record and compares the output with an ideal second-order Butterworth at the model filter's own cutoff and 10 Hz gain, applied to the same input.

![Synthetic ECG record](ecg_record.png)

The figures below are from one `make ecg` run on 2026-12-25 on commit e8800be (an earlier cut of khub_gm, before its band steering), with the record's seed fixed at 1. The trimmed code and the transistor cutoff come from the transistors with every block extracted, and the rest from the model filter fitted on that netlist.

| figure | tt | slow | fast |
|---|---|---|---|
| trimmed code | 011 | 100 | 011 |
| transistor cutoff at that code (Hz) | 246.5 | 247.6 | 256.8 |
| model filter cutoff (Hz) | 246.1 | 247.0 | 256.4 |
| beats | 68 | 68 | 68 |
| rms error against the ideal filter (uV) | 19.6 | 22.0 | 18.9 |
| R-peak amplitude error, mean and worst (%) | -0.06, -0.14 | -0.09, -0.19 | -0.04, -0.12 |
| R-peak delay after the input (ms) | 0.99 | 0.97 | 0.94 |
| R-peak delay against the ideal filter (ms) | 0.06 | 0.05 | 0.05 |
| ngspice CPU time for the record (s) | 27.1 | 37.5 | 30.7 |

The CPU times were taken with other simulations sharing the machine, so they are longer than the 15 to 18 s that an earlier run on an idle machine gave.

Most of the 20 uV of rms error is the model filter's small departure from an ideal Butterworth, not its distortion. The R peaks come through within 0.2% of the ideal filter's, about 1 ms late, which is the Butterworth's own delay.
