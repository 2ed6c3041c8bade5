# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from `signoff sim` on the schematic at the corner named.

## khub_gm

- **Common-mode latch at power-up (tt).** The whole filter settled with node 1 and the outputs at 1.23 to 1.27 V and a passband gain of -66 dB. A cell whose input common mode is near vdd cuts off its followers, so its mirror current vanishes, and the CMFB sinks (12.5 nA at full drive) could not overcome the 35 nA output sources. Fix: the CMFB pairs are 4:1 (output side to reference side), the sinks are twelve units and the sources 40 nA, so the sinks reach 60 nA at full drive.
- **Passband gain -0.57 dB and fc 222 Hz (tt).** The weak-inversion lvt mirror outputs and CMFB sinks gave 7.8 nS per output against a Gm of 67 nS. Fix: self-cascodes on the mirror diodes, mirror outputs, sinks and the cmo diode. The gain is now -0.13 dB.
- **itune pin at 0.285 V at fast.** This was with the first sizing (follower W/L 4, replica 4.5/36), and the bias splitter needs 0.3 V. Fix: replica units of 6/20 in series (lower IC) and followers at 20/12 (higher Vsg).
- **pfet_01v8 bias diode.** Its Vsg of about 1.0 V would put the ibias pin at 0.12 V at slow. Fix: the bias units are pfet_01v8_lvt.

## khub_biquad

- **Node-1 CM loops at 2.4 degrees of phase margin (fast).** This appeared after the output cascodes were added. Three CMFB loops act on node 1 together, with their unity gain at 24 kHz, above the cmo pole. Fix: 2.9 pF of MIM to vss on each side of node 1, giving 74 to 83 degrees at every corner.
- **fc 243 Hz at tt with the nominal 30 and 60 pF.** The followers' input capacitance adds to both nodes. Fix: MIM units of 26.85 um (1.46 pF) and nine units per C1 half, giving 249.9 Hz at tt.

## khub_bias

- **Outputs 2% low at slow.** A pfet_01v8 diode at 20 nA needs about 1.0 V of Vsg, which left the summing node at 0.10 V. Fix: a 20/20 pfet_01v8_lvt.
- **Outputs 1.7% high at tt and 3.8% at fast.** In a plain pfet mirror the two drains sat up to 0.7 V apart. Fix: a pfet self-cascode (40/2 over 20/20).

## Benches

- **ngspice's inoise_total came out NaN at tt** after `alterparam` and `reset` with a linear noise sweep (decade sweeps and runs without `alterparam` were finite). The trim search now integrates the inoise spectrum itself. It removes any old noise file before the run, and a record cut short fails.
- **A decade noise sweep from 0.5 Hz stopped at 239 Hz.** The trim search uses a 500-point linear sweep that lands on both band edges.
- **A tie between codes picked code 7,** because ngspice kept the best distance as rounded text. A code must now beat the best by 1 mHz, so the lower code wins.

## Open

- **Noise:** 78 uV rms at tt, 70.5 at slow and 91 at fast, against 70. The mirror diodes and outputs under M1 and MN must stay in weak inversion to keep their input under 0.3 V at fast, so each one carries full shot noise. They are the largest groups in the noise_top bench. The plan's noise estimate left them out. The row is pending.
- **THD at code 000 at slow:** -39.0 dB against the -40 dB project row thd_code000. r is 2.5 rather than the planned 4, so the followers compress more at low current. The row is pending.
