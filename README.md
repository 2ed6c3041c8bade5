# KHUB

KHUB is the anti-alias low-pass filter of a wearable ECG patch in SKY130. It sits between the biopotential preamplifier and the ADC driver. It is a fully differential second-order Butterworth Gm-C filter with a 250 Hz cutoff, running from 1.2 to 1.5 V at 0 to 70 C on about 1.2 uW. Its four transconductors use current division with current cancellation. A pfet follower pair drives a linearising pfet MR, and MR's signal current splits 3:3:1 into division, unit and cancellation devices. A bias splitter with a 3-bit trim on static pins sets the cutoff.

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
| khub_gm | cells/khub_gm.spice | transconductor and its differential-pair CMFB, drawn by layout/khub_gm.tcl |
| khub_bias | cells/khub_bias.spice | cascoded bias splitter with the trim |
| khub_biquad | cells/khub_biquad.spice | four khub_gm, C1 and C2 as anti-parallel MIM halves, node-1 CM compensation |
| khub | cells/khub.spice | top level |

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

Every figure below is from one whole `signoff run signoff/khub.toml` on 2026-12-24, on the schematic netlists, at tt (1.3 V, 27 C), slow (ss, 1.2 V, 0 C, capacitance high) and fast (ff, 1.5 V, 70 C, capacitance low). The run leaves the full table in build/signoff/khub/spec/table.md.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| cutoff at code 011 (Hz) | 190 to 320 | 249.9 | 232.9 | 262.7 | met |
| trimmed cutoff (Hz) | 230 to 270 | 249.9 | 252.5 | 240.5 | met |
| gain at 10 Hz (dB) | -1 to +1 | -0.13 | -0.20 | -0.08 | met |
| gain at 10 Hz, 40 mismatch samples (dB) | -1 to +1 | | -0.90 to +0.36 | | met |
| trimmed cutoff and output CM in window, 40 samples | at least 38 of 40 | | 40 of 40 | | met |
| THD, 20 Hz, 100 mV peak (dB) | at most -40 | -44.2 | -42.4 | -46.2 | met (stretch -50 missed) |
| input-referred noise, 0.5 to 250 Hz (uV rms) | at most 70 | 77.9 | 70.5 | 90.6 | missed, pending |
| supply power (uW) | at most 3 | 1.23 | | | met |
| 40 Hz gain in transient (dB) | -1 to +1 | -0.37 | | | met |
| 2 kHz against 40 Hz (dB) | at least 30 | 35.8 | 36.5 | 35.3 | met |
| CM loop phase margin, worst loop (deg) | at least 45 | 78.5 | 81.0 | 73.6 | met |
| start-up (ms) | at most 10 | 0.95 | 1.12 | 0.78 | met |
| model against transistors (%) | at most 3 | | | | not built, pending |

The project's own rows from the plan review are in the same run. The saturation margin is at least 4.8 UT, the Gm change with input common mode is at most 0.001 %/mV, and the trim span at every corner is 0.74 to 1.32 times the default cutoff. THD at code 111 is -45.6 dB at slow. THD at code 000 is -39.0 dB at slow, which misses its -40 dB bound and is pending. doc/design_review.rst maps every review finding to the bench that covers it, and doc/failures.md lists the design failures met on the way.

The capacitor crossings that the sign-off corners do not pair (`make crossings`, run on 2026-12-24, schematic) give an untrimmed cutoff of 211.8 Hz at ss, 1.2 V, 70 C with capacitance high, 289.4 Hz at ff, 1.5 V, 0 C with capacitance low, and 261.8 Hz at ff, 1.2 V, 70 C. The trim search brings the first two to 246.9 Hz (code 101) and 240.0 Hz (code 001).

## Running it

On a fresh machine, from the repository root, this installs what the project needs, builds everything, runs the tests and the whole sign-off:

    bash .ci/run

The tests alone:

    python3 -m pytest -q tests

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, Magic and the SKY130 PDK under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. While designing, `signoff sim signoff/khub.toml BENCH --corner tt` runs one bench at one corner. `make gmid` writes the gm/ID tables used for sizing to build/gmid/. `make layout` draws khub_gm into build/layout/khub_gm.gds, which signoff/khub_gm.toml checks (DRC, LVS, extraction and one row on the extracted cell). doc/layout.md describes the drawing.

## Device probes

The drawn khub_gm comes back from extraction flat and with its devices renumbered, so no bench probes a khub_gm device by its instance name. gm_dc (follower gm and the MR currents), gm_headroom (Vds and Vdsat) and noise_top (output noise by device group) are command benches run by benches/probes.py. It reads the netlist that signoff hands the bench, sorts every khub_gm transistor into a group by its model and the nets at its gate, bulk and channel, and gives the deck one list of instances per group in probes.inc in the run folder. Drain and source may come in either order, because the extraction is free to swap them. The groups are named after the schematic's instances without the unit number (m1p holds XM1p1 to XM1p3), and noise_top adds the two halves of a cell under one kind (xgm3.mo). khub_bias stays a schematic and its noise is grouped by instance name as before.

Capacitors are left out of the groups, and a transistor whose drain and source share a net is taken as a shorted dummy. Any other element, a transistor that fits no group or two, and a group without a device stop the bench with an error, as does a noise record whose contributions do not add up to its total within 1%. The MR halves and the replica differ only in their series nodes (rp1 to rp3, rn1 to rn3, rr1 and rr2), so those net names must survive the extraction.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | hand-written SPICE subcircuits |
| layout/ | the Magic script that draws khub_gm |
| benches/ | ngspice decks, the trim search, the runner of the device-probe benches and the post-processing of the transient benches |
| khub_meas/ | measurement code: ngspice and netlist readers, khub_gm device groups, cutoff, THD, noise and its groups, settling, worst case |
| scripts/ | the gm/ID sweep and the layout picture |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, design failures and the khub_gm layout |
