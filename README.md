# KHUB

KHUB is the anti-alias low-pass filter of a wearable ECG patch in SKY130. It sits between the biopotential preamplifier and the ADC driver. It is a fully differential second-order Butterworth Gm-C filter with a 250 Hz cutoff, running from 1.2 to 1.5 V at 0 to 70 C on about 1.65 uW. Its four transconductors use current division with current cancellation. A pfet follower pair drives a linearising pfet MR in moderate inversion, and MR's signal current splits 1:12:1 into division, unit and cancellation devices. MR's gate comes from a replica whose drain is the itune pin, held about 0.2 to 0.33 V above the gate by an nfet follower, so the bias splitter's sink stays saturated whatever the preamplifier's common mode. A bias splitter with a 3-bit trim on static pins sets the cutoff. Every block is drawn and simulated as extracted.

```
                 iref (20 nA)     trim2..trim0
                     |                 |
              +----------------------------+
              |         khub_bias          |   one trimmed master current,
              +----------------------------+   ibias and itune scale with the code
                ibias1..4          itune1..4
                     |                 |
 inp/inn --[gm1]--+-- node 1 (C1) --[gm3]--+-- outp/outn (C2, 1 pF each) --> ADC driver
                  |                        |
               [gm2] damping               |
                  +<-------- [gm4] --------+   feedback
```

With equal Gm the biquad gives w0 = Gm/sqrt(C1 C2) and Q = sqrt(C1/C2), so C2 = 2 C1 sets the Butterworth Q, and the passband gain is gm1/gm4.

## Blocks

| block | file | contents |
|---|---|---|
| khub_gm | cells/khub_gm.spice | transconductor and its differential-pair CMFB, drawn by layout/khub_gm.tcl. Its band pin, tied high in khub, selects khub4's 40 Hz band when low |
| khub_bias | cells/khub_bias.spice | cascoded bias splitter with the trim, drawn by layout/khub_bias.tcl |
| khub_cap | cells/khub_cap.spice | C1 (17 + 17) and C2 (42 + 42) as anti-parallel halves of 1.46 pF MIM units, node-1 CM compensation (8 units per side), drawn by layout/khub_cap.tcl |
| khub_biquad | cells/khub_biquad.spice | four khub_gm and one khub_cap |
| khub | cells/khub.spice | top level |
| khub_gm model | model/khub_gm.va | Verilog-A transconductor for OpenVAF, wrapped with the cell's ports by model/khub_gm_model.spice |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 to 1.5 V, 0 V |
| inp, inn | input | 0.5 V common mode, up to 100 mV peak differential, from a 50 kOhm source per side |
| outp, outn | output | 0.5 V common mode, 1 pF load each |
| vcm | input | 0.5 V reference, gate load only |
| iref | input | 20 nA into the pin, drawn from vdd |
| trim2, trim1, trim0 | input | static code, trim2 is the MSB, default 011 |

## Results

Every figure below is from one whole `.ci/run` on a clean clone of commit 57d2e8d with an empty HOME on 2026-12-26, which passed in 43.0 minutes on 8 cores (khub SIGNOFF OPEN with only the pending row cell_hd3 failing and both planted circuit faults caught; khub_gm, khub_bias and khub_cap SIGNOFF PASS; khub4 in its own section below). The earlier whole `.ci/run`s of commits 00cfda6 and a5e12b4 ran the same cells and benches. The commits after 57d2e8d change only documents. The corners are tt (1.3 V, 27 C), slow (ss, 1.2 V, 0 C, capacitance high) and fast (ff, 1.5 V, 70 C, capacitance low). Every bench simulates the extracted khub_gm in all four instances, the extracted khub_bias and the extracted khub_cap (capacitance only). Only the wiring between the blocks (khub_biquad and khub) stays schematic, with its estimated loads. The run leaves the full table in build/signoff/khub/spec/table.md. The generated tables and plots of doc/datasheet.md were made from the same run by `make datasheet`, with the source of each figure.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| cutoff at code 011 (Hz) | 190 to 320 | 246.7 | 231.6 | 257.0 | met |
| trimmed cutoff, code chosen at the corner's own supply and temperature (Hz) | 230 to 270 | 246.7 | 247.7 | 257.0 | met |
| gain at 10 Hz (dB) | -1 to +1 | -0.09 | -0.14 | -0.06 | met |
| gain at 10 Hz, 40 mismatch samples (dB) | -1 to +1 | | -0.45 to +0.13 | | met |
| trimmed cutoff and output CM in window, 40 samples | at least 38 of 40 | | 40 of 40 | | met |
| THD, 20 Hz, 100 mV peak (dB) | at most -40 | -52.5 | -50.7 | -54.5 | met (stretch -50 met) |
| input-referred noise, 0.5 to 250 Hz (uV rms) | at most 70 | 48.0 | 44.9 | 53.8 | met (stretch 40 missed) |
| supply power (uW) | at most 3 | 1.65 | | | met |
| 40 Hz gain in transient (dB) | -1 to +1 | -0.21 | | | met |
| 2 kHz against 40 Hz (dB) | at least 30 | 35.7 | 36.4 | 35.2 | met |
| CM loop phase margin, worst loop (deg) | at least 45 | 66.4 | 67.3 | 63.5 | met |
| start-up (ms) | at most 10 | 1.04 | 1.19 | 0.87 | met |
| model against transistors on the cutoff (%) | at most 3 | 0.19 | 0.24 | 0.16 | met |

The project's own rows are in the same run:

| row | bound | tt | slow | fast | status |
|---|---|---|---|---|---|
| saturation margin (UT) | at least 4 | 9.49 | 6.75 | 4.03 | met |
| itune pin, inputs at 0.45 V (V) | at least 0.25 | 0.381 | 0.435 | 0.296 | met |
| level-shift loop phase margin, worst cell (deg) | at least 45 | 55.5 | 57.8 | 56.9 | met |
| MR's gates settled after power-up (ms) | at most 10 | 1.30 | 1.47 | 1.14 | met |
| the same, iref 3 ms late (ms) | at most 10 | 4.29 | 4.47 | 4.17 | met |
| 10 Hz gain change, input CM 0.45 to 0.55 V (dB) | at most 0.05 | 0.005 | 0.034 | 0.030 | met |
| 50 Hz output for a 100 mV peak 50 Hz input CM, 8 samples (uV) | at most 30 | 10.7 to 21.7 | | | met |
| one cell's HD3, 100 mV peak (dB) | at most -48 | -43.4 | -42.3 | -45.0 | missed, pending |
| Gm change with input CM (%/mV) | within 0.3 | 0.0005 | 0.0033 | 0.0034 | met |
| trim span up, code 111 over 011 | at least 1.21 | 1.266 | 1.265 | 1.265 | met |
| trim span down, code 000 over 011 | at most 0.84 | 0.774 | 0.775 | 0.775 | met |
| model filter cutoff at code 011 (Hz) | 190 to 320 | 246.2 | 231.0 | 256.6 | met |
| model against transistors on THD (dB) | at most 3, stretch | 0.29 | 0.52 | 0.34 | met |
| model against transistors on noise (%) | at most 10, stretch | 1.8 | 1.9 | 1.8 | met |
| THD at code 000 (dB) | at most -40 | -48.6 | -46.7 | -50.5 | met |
| THD at code 111 (dB) | at most -40 | -56.3 | -54.4 | -58.3 | met |
| start-up, iref 3 ms late, outputs (ms) | at most 10 | 4.03 | 4.18 | 3.91 | met |
| start-up, iref 3 ms late, node 1 (ms) | at most 10 | 4.04 | 4.19 | 3.92 | met |
| bias output error down to 0.25 V on itune (%) | at most 1 | 0.031 | 0.028 | 0.038 | met |
| output noise at code 011 (uV rms) | at most 70, stretch | 43.4 | 40.6 | 48.8 | met |
| untrimmed offset, sigma of 40 slow samples (mV) | at most 8, stretch | | 8.96 | | missed by 12% |

The untrimmed differential output offset over the 40 slow samples of the same run has a mean of -0.1 mV, a sigma of 8.96 mV and a range of -20.2 to +15.9 mV. It is reported and not judged. One cell's HD3 misses the bound that the fourth-order version needs, because the replica holds the sum of MR's currents fixed and so compresses MR at large signals. doc/design_review.rst and signoff/pending give the analysis and the three attempts made on it.

The same run spent 21.5 minutes on khub's rows and 5.1 minutes on its two planted faults. Its benches used 163 CPU-minutes, most of them in the trim search (57), the model bench (22), the model's cutoff bench (11.5) and the transient tones (tran 18, thd_codes 10.4, cm_50hz 8.8, thd 7.5). Each bench's runs took 1.4 to 2.6 times as long as the same decks in the run of 00cfda6, where the rows took 10.2 minutes and the benches 76 CPU-minutes, so with the same decks the difference lies in the machine's speed. The trim search starts at code 011 and walks toward 250 Hz until a code reaches or passes it, so a mismatch sample simulates two or three codes (2.85 on average over the 40 slow samples) and runs no noise analysis. At the corners it also measures the other codes for the span rows and the per-code table, runs .noise at the chosen code and checks that no other code lies nearer 250 Hz. A sample whose walk meets a code without a cutoff, or a code that moves the cutoff the wrong way, has every code measured and prints full_search = 1 (none did in this run).

Outside CI, on the circuit of an earlier CI run (commit e8800be, before khub_gm had its band steering, every block extracted) and on 2026-12-25:

- `make gm-mismatch` gives a khub_gm Gm of 139.13 nS mean and 1.77 nS sigma over 300 mismatch samples at tt (sigma/mean 1.27%), on the extracted cell with ideal bias currents. The target exits non-zero because cell_hd3 misses in every sample.
- `make crossings` gives an untrimmed cutoff of 205.1 Hz at ss, 1.2 V, 70 C with capacitance high, 289.4 Hz at ff, 1.5 V, 0 C with capacitance low, and 202.2 Hz at ff, 1.2 V, 70 C with capacitance high. The trim search brings them to 247.0 Hz (code 110), 247.1 Hz (code 001) and 255.9 Hz (code 111), with 52.1, 46.3 and 51.6 uV rms of noise. The itune pin stays at 0.287 V or more and the saturation margin at 4.03 UT or more. The target exits non-zero because the stretch noise row and cell_hd3 (-43.0 to -45.0 dB) miss there too.
- `make cmstep` steps 2 nA of common-mode current per side into node 1 and into the outputs at fast. The overshoot is 8.8% at node 1 and 6.7% at the outputs, which agrees with the 63.5 degrees of the cmloop bench at fast.
- `make linearity` puts THD at -40 dB near 193 mV peak at tt and 178 mV at slow, on the model fitted at each corner, with the model within 1.4 dB of the transistors at 25 mV. On 150 mV of differential DC offset the 20 Hz, 100 mV tone gives -34.5 dB of THD at tt and -32.3 dB at slow on the transistors, nearly all second harmonic, and the output common mode sits 40 mV (39 mV) below 0.5 V. On the transistors, a 400 mV input held for 10 ms sags the output common mode to 0.36 V at tt, and after the release the outputs are back within 1% of the step in 4.4 ms (4.5 ms at slow). No latch.
- `make trim-step` changes the code from 011 to 111 and from 111 to 000 under a 20 Hz, 50 mV tone at tt and fast. The output departs from the new code's settled waveform by at most 2.9 mV and is back within 1 mV in 1.0 ms, and the output common mode dips to 0.448 V and is back within 5 mV in 0.3 ms. No latch.
- `make ecg` runs a minute of synthetic ECG through the model filter at each corner's trimmed code, with the model fitted on the extracted netlist, in 27 to 38 s of ngspice CPU time on a shared machine. Against an ideal Butterworth at the same cutoff, the rms error is 18.9 to 22.0 uV and the R peaks come through within 0.2% in amplitude and 0.06 ms in time.

The drawn blocks take 320.9 x 409.3 um for khub_gm with its band steering (131359 um², so about 0.53 mm² for the four cells of khub and 1.05 mm² for the eight of khub4), 432.6 x 217.5 um for khub_bias (94105 um²) and 523.2 x 381.3 um for khub_cap (199521 um², 134 MIM units of 26.85 um in a ring of 53 dummies), from the sign-off of each block in the same CI run. Area is reported, never judged. doc/layout.md describes the three drawings, doc/design_review.rst maps every review finding to the bench that covers it, with the candidates that were simulated for noise and linearity, and doc/failures.md lists the design failures met on the way.

## khub4

khub4 is the fourth-order version of the filter for the same patch. It has two bands, 150 Hz (diagnostic, band pin high) and 40 Hz (monitoring, band pin low), from one set of cells. Two gyrator biquads of the khub_biquad form are cascaded with the Butterworth Q values of a fourth-order filter, 1.307 in stage A and 0.541 in stage B, and the high-Q stage comes first because it keeps the cascade's third harmonic lower at the THD tones. Each stage has four khub_gm cells and its own MIM array, and the bias splitter khub4_bias hands the eight cells their ibias and itune from one trimmed master current.

```
                 iref (20 nA)   trim2..trim0    band
                      |              |            |
              +--------------------------------+  |
              |           khub4_bias           |  |   eleven master units, so every
              +--------------------------------+  |   output is 0.91 of khub_bias's
                 ibias1..8, itune1..8             |
                      |                           |   (band to all eight cells)
 inp/inn --[stage A: Q 1.307, C1A, C2A]-- ap/an --[stage B: Q 0.541, C1B, C2B]-- outp/outn --> ADC driver
```

The band pin changes the division ratio of every khub_gm and not its bias. With band high all twelve unit paths and the cancellation device reach the output mirrors, which is khub's cell. With band low, nine of the twelve M1 units and MN of each half are steered to vss by nfet switches at their drains, so three paths remain with no cancellation and Gm falls to 3/11 of its band-1 value (the band_ratio row holds it within 3%). pfet switches in the sources turn off 17 of the 22 MS units and 6 of the 8 CMFB tail units of each side at the same time, so the output bias and the CMFB sinks follow the smaller mirror current. One trim code serves both bands. The trim search measures both bands at code 011, predicts the code whose worse band lies nearest its target from the code law of khub_bias, and confirms both bands there.

| block | file | contents |
|---|---|---|
| khub_gm | cells/khub_gm.spice | the transconductor of khub with its band steering, drawn and extracted |
| khub4_bias | cells/khub4_bias.spice | khub_bias with eight ibias and itune pairs, schematic |
| khub4_cap_a, khub4_cap_b | cells/khub4_cap_a.spice, cells/khub4_cap_b.spice | C1 and C2 of each stage as anti-parallel halves of 1.46 pF MIM units, with node 1's CM compensation, written by scripts/khub4_caps.py, schematic |
| khub4_stage | cells/khub4_stage.spice | four khub_gm on a band line |
| khub4 | cells/khub4.spice | top level |

Every khub4 bench simulates the extracted khub_gm in all eight instances. khub4_bias and the two arrays are schematics with the kit's devices, and the wiring between the blocks carries estimated loads; their drawings come later. signoff/khub4.toml holds khub4's rows, which are the project's own, at the specification's corners, and its planted fault puts the drain switch of the steered p-side units on the n side's mirror, which the band_ratio row catches.

The ports are khub's with the band pin added.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 to 1.5 V, 0 V |
| inp, inn | input | 0.5 V common mode, up to 100 mV peak differential, from a 50 kOhm source per side |
| outp, outn | output | 0.5 V common mode, 1 pF load each |
| vcm | input | 0.5 V reference, gate load only |
| iref | input | 20 nA into the pin, drawn from vdd |
| trim2, trim1, trim0 | input | static code, trim2 is the MSB, default 011 |
| band | input | static, 1 selects 150 Hz, 0 selects 40 Hz |

### khub4 results

Every figure below is from the same whole `.ci/run` of commit 57d2e8d (khub4 SIGNOFF OPEN, with only the pending row thd_band0 failing, and the planted fault caught). The whole `.ci/run` of 00cfda6 and a `signoff run signoff/khub4.toml` on the work tree at commit 0b35d6d gave the same figures. Every bench simulates the extracted khub_gm in all eight instances; khub4_bias and the two capacitor arrays are schematics. The rows are the project's own, with the bounds of the khub4 plan. Power is judged at tt and printed at every corner by the start-up bench.

| row | bound | tt | slow | fast | status |
|---|---|---|---|---|---|
| cutoff at code 011, 150 Hz band (Hz) | 114 to 192 | 148.6 | 139.0 | 155.2 | met |
| cutoff at code 011, 40 Hz band (Hz) | 30.4 to 51.2 | 40.29 | 37.77 | 42.02 | met |
| trimmed cutoff, 150 Hz band (Hz) | 138 to 162 | 148.6 | 148.6 | 144.0 | met |
| trimmed cutoff, 40 Hz band (Hz) | 36.8 to 43.2 | 40.29 | 40.39 | 38.95 | met |
| passband gain, 150 Hz band (dB) | -1 to +1 | -0.18 | -0.29 | -0.11 | met |
| passband gain, 40 Hz band (dB) | -1 to +1 | -0.15 | -0.25 | -0.09 | met |
| attenuation at 4 fc, 150 Hz band (dB) | at least 45 | 47.6 | 46.8 | 49.3 | met |
| attenuation at 4 fc, 40 Hz band (dB) | at least 45 | 47.2 | 46.4 | 48.8 | met |
| THD, 20 Hz, 100 mV peak, 150 Hz band (dB) | at most -40 (target -43) | -43.1 | -41.5 | -44.8 | met (target -43 missed) |
| THD, 10 Hz, 100 mV peak, 40 Hz band (dB) | at most -40 (target -43) | -39.4 | -38.1 | -40.9 | missed, pending |
| input-referred noise, 150 Hz band (uV rms) | at most 70 | 55.5 | 53.2 | 61.9 | met |
| input-referred noise, 40 Hz band (uV rms) | at most 70 | 53.3 | 51.3 | 58.8 | met |
| supply power, 150 Hz band (uW) | at most 3 | 2.93 |  |  | met |
| supply power, 40 Hz band (uW) | at most 3 | 1.84 |  |  | met |
| start-up, 150 Hz band (ms) | at most 10 | 1.62 | 1.84 | 1.43 | met |
| start-up, 40 Hz band (ms) | at most 10 | 1.81 | 2.10 | 1.57 | met |
| band change 1 to 0, output CM back (ms) | at most 10 | 0.269 | 0.223 | 0.266 | met |
| band change 0 to 1, output CM back (ms) | at most 10 | 0.049 | 0.040 | 0.066 | met |
| stage A's output CM, slowest of the four cases (ms) | at most 10 | 1.91 | 2.26 | 1.60 | met |
| CM loop phase margin, worst loop, 150 Hz band (deg) | at least 45 | 57.0 | 57.3 | 55.7 | met |
| CM loop phase margin, worst loop, 40 Hz band (deg) | at least 45 | 58.9 | 60.2 | 57.6 | met |
| Gm in band 0 over band 1 | 0.2645 to 0.2809 | 0.2704 | 0.2703 | 0.2709 | met |
| saturation margin, 150 Hz band (UT) | at least 4 | 9.49 | 6.75 | 4.03 | met |
| saturation margin, 40 Hz band (UT) | at least 4 | 9.56 | 6.78 | 4.05 | met |
| itune pin, 40 Hz band, inputs at 0.45 V (V) | at least 0.25 | 0.380 | 0.434 | 0.295 | met |

Over the 40 slow mismatch samples of the same run, each trimmed in both bands at its own code (code 100 or 101), the passband gain spans -0.75 to +0.32 dB in the 150 Hz band and -0.80 to +0.40 dB in the 40 Hz band (rows at -1 to +1 dB, met), and all 40 samples have both trimmed cutoffs and output common modes in window (row at least 95%, met). The untrimmed differential output offset at code 011 has a sigma of 11.8 mV in the 150 Hz band and 17.7 mV in the 40 Hz band, against khub's 8 mV; it is reported and not judged. THD in the 40 Hz band misses at slow and tt, because the cascade keeps about 3.6 dB more third harmonic than one cell; doc/design_review.rst has the three candidates and signoff/pending the attempts. Two targets of the khub4 plan are missed without a row: input noise of 60 uV rms (61.9 uV at fast in the 150 Hz band), and gain within 0.7 dB in every sample (-0.75 and -0.80 dB at worst).

The same run spent 13.6 minutes on khub4's rows and 19 s on its planted fault, on 8 cores. Its benches used 103 CPU-minutes: the trim search 59 (43 runs, the longest 168 s), thd4 21.7, startup4 18.9, cmloop4 3.2 and the rest under 0.3. In the run of 00cfda6 the same decks took 58 CPU-minutes and the rows 7.8 minutes.

## Running it

On a fresh machine, from the repository root, this installs what the project needs, builds everything, runs the tests and the whole sign-off:

    bash .ci/run

The tests alone:

    python3 -m pytest -q tests

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, OpenVAF, Magic and the SKY130 PDK under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. While designing, `signoff sim signoff/khub.toml BENCH --corner tt` runs one bench at one corner, and `signoff sim signoff/khub4.toml BENCH --corner tt` does the same for khub4. A deck run by hand outside signoff needs `set ngbehavior=hsa` in its .spiceinit, as signoff's own start-up file has, or ngspice takes minutes to expand khub4's netlist. `make gmid` writes the gm/ID tables used for sizing to build/gmid/. `make model` compiles the Verilog-A model into build/model/khub_gm.osdi, which the benches load through `[spice] osdi`. `make layout` draws khub_gm, khub_bias and khub_cap into build/layout/, and signoff/khub_gm.toml, signoff/khub_bias.toml and signoff/khub_cap.toml check them (DRC, LVS, extraction and one row on each extracted cell). doc/layout.md describes the drawings. Six targets run outside CI: `make crossings` (the capacitance and temperature crossings), `make gm-mismatch` (Gm of khub_gm over 300 samples), `make cmstep` (common-mode current steps against the loop-gain bench), `make linearity` (THD against amplitude and against a DC offset, and overload recovery), `make ecg` (minute-long synthetic ECG records on the model) and `make trim-step` (the settling after a trim code change while running, at tt and fast). `make datasheet` rewrites the generated tables and plots of doc/datasheet.md from the whole run in build/signoff/khub. It and the plotting targets install matplotlib with pip when it is missing.

## Device probes

The drawn khub_gm comes back from extraction flat and with its devices renumbered, so no bench probes a khub_gm device by its instance name. gm_dc (follower gm, the MR currents and the cell's harmonics), gm_headroom (Vds and Vdsat), lsloop (the level-shift loop, broken at the follower gates) and noise_top (output noise by device group) are command benches run by benches/probes.py. It reads the netlist that signoff hands the bench, sorts every khub_gm transistor into a group by its model and the nets at its gate, bulk and channel, and gives the deck one list of instances per group in probes.inc in the run folder. Drain and source may come in either order, because the extraction is free to swap them. The groups are named after the schematic's instances without the unit number (m1p holds XM1p1 to XM1p12), and noise_top adds the two halves of a cell under one kind (xgm3.mo). The extracted khub_bias is renumbered too, so its devices form one noise group (xbias.all). For lsloop the bench copies the netlist, moves the gate of the follower MF from the itune pin to a new net, and puts a series ac source between the two. With a last argument of band0 (khub4's headroom_band0 bench), the deck ties the cell's band pin low and leaves out the switched MS and tail units, which carry no current in the 40 Hz band.

Capacitors are left out of the groups, and a transistor in no group whose drain and source share a net is taken as a shorted dummy. The pin capacitor MCF, whose drain, source and bulk are all on vdd, has a group of its own. Any other element, a transistor that fits no group or two, and a group without a device stop the bench with an error, as does a noise record whose contributions do not add up to its total within 1%. The MR halves and the replica differ only in their series nodes (rp1 to rp6, rn1 to rn6, rr1 to rr3), so those net names must survive the extraction. The drawing labels every net, and the extraction keeps the schematic's names.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | hand-written SPICE subcircuits |
| layout/ | the Magic scripts that draw khub_gm, khub_bias and khub_cap, and the procs they share |
| benches/ | ngspice decks, the trim searches of khub and khub4, the model bench, the runner of the device-probe benches, the post-processing of the transient benches, and the linearity and ECG benches run by make |
| khub_meas/ | measurement code: ngspice and netlist readers, khub_gm device groups, cutoff, THD, noise and its groups, settling, worst case, the model fit and the ECG records |
| model/ | the Verilog-A model of khub_gm and its subcircuit wrapper |
| scripts/ | the gm/ID sweep, the datasheet generator, the plots, the search for the capacitor map and the writer of khub4's capacitor arrays |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, the layouts and the plots |
