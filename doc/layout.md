# khub_gm layout

The transconductor is the only drawn block. One Magic script, layout/khub_gm.tcl, places the PDK's generated pfet_01v8_lvt and nfet_01v8_lvt devices in rows and joins them with straight straps on a fixed track grid. There is no router. `make layout` writes build/layout/khub_gm.gds in about a second, and `make layout-png` redraws the picture below from it.

![khub_gm layout](khub_gm_layout.png)

## Devices and rows

Every device is a single finger (nf = 1) with its own guard ring and a gate contact at the bottom only. The script makes one generated cell per size and places it as often as the schematic repeats that unit. Two neighbours with the same cell and the same body net share a guard ring side, and with it one well. Any other neighbours are placed 1.4 um apart, which clears the n-well spacing rule.

The groups are gathered into arrays, from the bottom up:

| array | groups | pattern | well or body |
|---|---|---|---|
| sinks | MK, MCD | p and n mirrored about the cmo diode | vss |
| sink cascodes | MKC, MCDC | as the sinks | vss |
| mirrors | MD, MO | diodes and outputs interdigitated, mirrored about the centre | vss |
| mirror cascodes | MDC, MOC | as the mirrors | vss |
| CMFB pairs | MC (output side), MCR (reference side) | AABAA, each pair in its own well | tp, tn |
| MR | MR halves, replica | p and n series pairs mirrored about the replica pairs | mid |
| followers | MM, M1, MN | ABBA across the two wells | sp, sn |
| bias array | MBD, MBP, MS, MT | each group mirrored about the centre | vdd |

Each array wraps into as many rows as the width limit needs. Every group is spread evenly over those rows, and each row is ordered on its own. In a row, pairs of units of one group go to mirrored places, taken round-robin over the groups, and an odd unit is left in the middle with the other odd units. This makes every group with an even count per row exactly common-centroid. At 1:12:1 the single MM and MN units of each side cannot be, so they sit next to each other in the middle of the follower rows, with the p and n unit of each group one place apart.

Each row, and each CMFB well, ends in a dummy at both sides. A dummy sits in its neighbour's well with all four terminals on the well's net (sp, mid or vdd, for example), so LVS drops it as a shorted device.

## Wiring

Between two rows there is a channel of horizontal metal2 tracks at a 0.7 um pitch. The drains, sources and guard-ring ties of the row below rise on metal1 to the lower tracks of the channel, and the gates of the row above drop to its upper tracks, so the two sets of stubs never cross. Every net that has more than one track gets a vertical metal3 spine at a 1 um pitch to the right of the rows. Guard rings are tied at their top corners through an mcon, so the follower wells go to sp and sn, the MR well to mid, the CMFB wells to tp and tn, the other pfet wells to vdd, and every nfet ring to vss.

Every net carries a label on its spine or on its track, so the extracted netlist keeps the schematic's inner names (sp, ma, mid, rp1, ykp and so on) and probes such as `v(xdut.sp)` still work. The eleven ports are labelled in the schematic's order.

## Sizes

The unit count, W and L of every group are set at the top of the script and must agree with cells/khub_gm.spice, or LVS fails. Counts are per side where the schematic has two sides, and MR and its replica count series pairs. Rows, channels and spines follow from these values. The script was also run against a resized copy of the schematic (followers 1:8:1, MD 4 and MO 2 per side, six MS units of 1/10, three MK and MKC units, two MR pairs and three CMFB output units), with matching values, and gave no DRC error and an LVS match there too.

| variable | meaning |
|---|---|
| size(GROUP) | unit count, W and L (um) of one group |
| row_limit | width (um) beyond which an array wraps into another row |
| track_pitch | pitch (um) of the metal2 tracks in a channel |
| spine_pitch | pitch (um) of the metal3 spines |
| well_gap | space (um) between neighbours that cannot share a guard ring |
| output | the GDS that the script writes |

## Checks

signoff/khub_gm.toml is the configuration of kind analog for the drawn cell. It runs DRC in KLayout and Magic, LVS, extraction with capacitance only, and the gm_cm bench on the extracted cell at every corner. Its planted fault lands the drain strap of the p-side cancellation device on its own side's mirror node, and LVS must catch it.

A whole `signoff run signoff/khub_gm.toml` on the sizes in the script gave SIGNOFF PASS in about 25 s (run on 2026-12-25, before the whole CI run):

| figure | value |
|---|---|
| drawn size | 325.9 x 310.1 um (101067 um²) |
| devices matched by LVS | 232, dummies dropped |
| extracted wiring capacitance | 8238 fF, most of it on vss (4.4 pF), vdd (2.5 pF), the follower wells sn and sp (1.4 and 1.3 pF) and ibias (1.4 pF) |
| Gm change per mV of input common mode on the extracted cell, limit ±0.3 %/mV | 0.00023 to 0.0032 %/mV over the three corners |

signoff/khub.toml carries the layout key of khub_gm, so every bench of the filter simulates the extracted cell in all four instances. khub_bias and the capacitors stay schematic.

Substrate ties sit only in the nfet guard rings of the lower arrays. The upper pfet rows are up to about 150 um from the nearest p-tap. The DRC deck has no rule for this, but it is a latch-up risk to close before the block goes on a chip, and it stands as substrate-ties in signoff/pending.
