| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| cutoff at code 011 | at least 190, at most 320 | 200 | Hz | slow | 200 | 300 | met on the schematic |
| gain at 10 Hz | at least -1, at most 1 | 0.9 | dB | slow | -0.5 | 0.9 | met on the schematic |
| input-referred noise | at most 70 | 54 | uV rms | fast | 45 | 54 | met on the schematic |
| input-referred noise | at most 40 | 54 | uV rms | fast | 45 | 54 | missed on the schematic (stretch) |
| gain at 10 Hz in every sample | at least -1, at most 1 | -0.5 | dB | slow sample 1 | -0.5 | 0.3 | met on the schematic |
| model against transistors | at most 3 |  | % |  |  |  | not measured |
| code 111 over code 011 | at least 1.21 | 1.22 |  | fast | 1.22 | 1.26 | met on the schematic |
| bias output error | at most 1 | 0.04 | % | fast | 0.02 | 0.04 | met on the schematic |
| untrimmed offset, one sigma | at most 8 | 4.1633 | mV | slow, sigma of 4 samples | 4.1633 | 4.1633 | met on the schematic (stretch) |
