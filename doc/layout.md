# Layout

Two blocks are drawn, the transconductor and the bias splitter. Each has a Magic script in layout/ that places the PDK's generated devices in rows and joins them with straight straps on a fixed track grid. There is no router. The procs that make the device cells, order the arrays and wire the rows are shared in layout/common.tcl, which both scripts source, so a script holds only its sizes, its groups and its floorplan. `make layout` writes build/layout/CELL.gds for every script in about two seconds, and `make layout-png` redraws the pictures below from them.

## khub_gm

The transconductor is built from pfet_01v8_lvt and nfet_01v8_lvt devices. A bare pfet or nfet in a `group` line means the lvt flavour.

![khub_gm layout](khub_gm_layout.png)

### Devices and rows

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

### Wiring

Between two rows there is a channel of horizontal metal2 tracks at a 0.7 um pitch. The drains, sources and guard-ring ties of the row below rise on metal1 to the lower tracks of the channel, and the gates of the row above drop to its upper tracks, so the two sets of stubs never cross. Every net that has more than one track gets a vertical metal3 spine at a 1 um pitch to the right of the rows. Guard rings are tied at their top corners through an mcon, so the follower wells go to sp and sn, the MR well to mid, the CMFB wells to tp and tn, the other pfet wells to vdd, and every nfet ring to vss.

Every net carries a label on its spine or on its track, so the extracted netlist keeps the schematic's inner names (sp, ma, mid, rp1, ykp and so on) and probes such as `v(xdut.sp)` still work. The eleven ports are labelled in the schematic's order.

### Sizes

The unit count, W and L of every group are set at the top of the script and must agree with cells/khub_gm.spice, or LVS fails. Counts are per side where the schematic has two sides, and MR and its replica count series pairs. Rows, channels and spines follow from these values. The script was also run against a resized copy of the schematic (followers 1:8:1, MD 4 and MO 2 per side, six MS units of 1/10, three MK and MKC units, two MR pairs and three CMFB output units), with matching values, and gave no DRC error and an LVS match there too.

| variable | meaning |
|---|---|
| size(GROUP) | unit count, W and L (um) of one group |
| row_limit | width (um) beyond which an array wraps into another row |
| track_pitch | pitch (um) of the metal2 tracks in a channel |
| spine_pitch | pitch (um) of the metal3 spines |
| well_gap | space (um) between neighbours that cannot share a guard ring |
| output | the GDS that the script writes |

### Checks

signoff/khub_gm.toml is the configuration of kind analog for the drawn cell. It runs DRC in KLayout and Magic, LVS, extraction with capacitance only, and the gm_cm bench on the extracted cell at every corner. Its planted fault lands the drain strap of the p-side cancellation device on its own side's mirror node, and LVS must catch it.

A whole `signoff run signoff/khub_gm.toml` on the sizes in the script gave SIGNOFF PASS in about 25 s (run on 2026-12-25, before the whole CI run):

| figure | value |
|---|---|
| drawn size | 325.9 x 310.1 um (101067 um²) |
| devices matched by LVS | 232, dummies dropped |
| extracted wiring capacitance | 8238 fF, most of it on vss (4.4 pF), vdd (2.5 pF), the follower wells sn and sp (1.4 and 1.3 pF) and ibias (1.4 pF) |
| Gm change per mV of input common mode on the extracted cell, limit ±0.3 %/mV | 0.00023 to 0.0032 %/mV over the three corners |

signoff/khub.toml carries the layout key of khub_gm, so every bench of the filter simulates the extracted cell in all four instances.

Substrate ties sit only in the nfet guard rings of the lower arrays. The upper pfet rows are up to about 150 um from the nearest p-tap. The DRC deck has no rule for this, but it is a latch-up risk to close before the block goes on a chip, and it stands as substrate-ties in signoff/pending.

## khub_bias

The bias splitter is built from nfet_01v8 devices for its master and sink units and pfet_01v8_lvt devices for the turn-around, each named in full in the script. As in khub_gm, every device is a single finger with its own guard ring, and every series segment of a unit is a device of its own.

![khub_bias layout](khub_bias_layout.png)

### Arrays

Matching rests on the long mirror segments, so they get arrays of their own, and the cascodes and trim switches sit in rows above them. From the bottom up:

| rows | devices | pattern |
|---|---|---|
| 7 | sink mirrors, eight 2/20 segments per unit, two units a row | itune and diode pairs point-symmetric, ibias units in the middle rows |
| 1 | sink cascodes (10/8) | mirrored about the centre |
| 6 | master mirrors, four 1/20 segments per unit, four units a row | diode and output legs interleaved, point-symmetric |
| 1 | master cascodes (5/4), each next to its trim switch (0.42/1) | mirrored about the centre |
| 1 | turn-around mirrors, XP1 and XP3 as two 10/20 halves each | ABBA |
| 1 | turn-around cascodes, XP0 and XP2 as two 20/2 halves each | ABBA |

A grid array is ordered as one mirrored line, the way the centroid proc orders a khub_gm row, and is then cut into rows of equal length in reading order. A unit and its partner then sit point-symmetric about the centre of the array, so every group with an even count has its centroid at the centre in both directions. The segments of one unit stay side by side. For example, the sink rows read from the bottom:

    xt1a xt2a | xt3a xt4a | xd0 xo1 | xo2 xo3 | xo4 xd1 | xt4b xt3b | xt2b xt1b

The diode pair is in the third and fifth rows, and the four single ibias units fill the places around the centre, next to the reference. In the master array every row holds one or two of the ten diode legs among the output legs, and the single trim0 unit and the odd fixed leg take the two middle places.

The turn-around halves are split only in the drawing. LVS merges two parallel halves into the schematic's single device, so the schematic keeps XP0 to XP3 as they are.

Every row ends in a dummy at both sides, with all four terminals on the row's body net (vss in the nfet rows, vdd in the pfet rows), so LVS drops it. The segments of an array are all one cell on vss, so each mirror row shares its guard ring sides from end to end. The guard rings are the taps for the latch-up rules LU.2 and LU.3, and no diffusion is more than a few um from its own ring.

### Wiring

The channels and spines are those of khub_gm, with packed tracks. The series nodes of a unit (xr0_a1, xd0_a5 and so on) join two neighbouring segments only, so tracks whose spans do not overlap share a level, 0.4 um apart. Without packing, each of the twenty or so nets of a mirror row would take a level of its own. khub_bias.tcl sets `pack_tracks 1`, while khub_gm leaves it off and draws exactly as before.

Nets that cross rows get a metal3 spine: the node between each trim switch and its mirror (xr0_x), the node between each sink cascode and its mirror (xd0_y), and iref, sum, ref, p0, p1, vdd and vss. Inner nets are labelled with the names that the extraction gives the schematic's nets (xr0_y for xr0/y, xt1a_a3 for xt1a/a3). Because the ten diode legs, and likewise the fixed legs, are interchangeable, only these labels decide which drawn leg gets which name. The fourteen ports are labelled in the schematic's order.

The unit sizes are set where the script makes the device cells and must agree with cells/khub_bias.spice, or LVS fails.

| variable | meaning |
|---|---|
| size(PM), size(PC) | count, W and L (um) of the turn-around halves |
| leg_columns | master units in a row of the master array |
| sink_columns | sink units in a row of the sink array |
| pack_tracks | 1 to share track levels between nets |

### Checks

signoff/khub_bias.toml is the configuration of kind analog for the drawn cell. It includes the project's copy of the block limits (tt, slow and fast) and holds one row on khub_bias alone, the bias_dc bench's compliance_pct on the extracted cell. The schematic has lost its five wire-load capacitors, which the extraction replaces.

A whole `signoff run -j 2 signoff/khub_bias.toml` on the drawing as committed gave SIGNOFF PASS in 48 s:

| figure | value |
|---|---|
| drawn size | 432.6 x 217.5 um (94105 um²) |
| devices matched by LVS | 274 and the 14 ports, dummies dropped and the turn-around halves merged |
| extracted wiring capacitance | 5591 fF, most of it on vss (3.9 pF), ref (1.3 pF) and iref (1.2 pF) |
| worst output error for pin voltages up to vdd - 0.3 V, limit 1 % | 0.031 % at tt, 0.028 % at slow, 0.038 % at fast |

On the schematic, `signoff sim signoff/khub_bias.toml bias_dc --corner tt --schematic` gave 0.031 % as well.

signoff/khub.toml carries the layout key of khub_bias too, so every bench of the filter now simulates both drawn blocks extracted, and only the capacitors stay schematic. With it, `signoff sim signoff/khub.toml ac --corner tt` gave a cutoff of 248.78 Hz and a 10 Hz gain of -0.097 dB, against 248.8 Hz and -0.10 dB with the schematic bias splitter, and `signoff sim signoff/khub.toml bias_dc --corner tt` gave the same 0.031 %.
