# Layout

Three blocks are drawn, the transconductor, the bias splitter and the capacitor array. Each has a Magic script in layout/ that places the PDK's generated devices in rows and joins them with straight straps on a fixed track grid. There is no router. The procs that make the device cells, order the arrays and wire the rows are shared in layout/common.tcl, which the transistor drawings source, so a script holds only its sizes, its groups and its floorplan. `make layout` writes build/layout/CELL.gds for every script in about two seconds, and `make layout-png` redraws the pictures below from them.

## khub_gm

The transconductor is built from pfet_01v8_lvt and nfet_01v8_lvt devices. A bare pfet or nfet in a `group` line means the lvt flavour. The band inverter and the twelve steering switches are standard-vt nfet_01v8 and pfet_01v8 devices, named in full.

![khub_gm layout](khub_gm_layout.png)

### Devices and rows

Every device is a single finger (nf = 1) with its own guard ring and a gate contact at the bottom only. The script makes one generated cell per size and places it as often as the schematic repeats that unit. Two neighbours with the same cell and the same body net share a guard ring side, and with it one well. Any other neighbours are placed 1.4 um apart, which clears the n-well spacing rule.

The groups are gathered into arrays, from the bottom up:

| array | groups | pattern | well or body |
|---|---|---|---|
| sinks | MK, MCD, MFS, MFD | p and n mirrored about the cmo diode and the level-shift sink | vss |
| sink cascodes | MKC, MCDC, MF | as the sinks, with the level-shift follower | vss |
| mirrors | MD, MO | diodes and outputs interdigitated, mirrored about the centre | vss |
| mirror cascodes | MDC, MOC | as the mirrors | vss |
| CMFB pairs | MC (output side), MCR (reference side) | AABAA, each pair in its own well | tp, tn |
| MR | MR halves, replica | p and n series pairs mirrored about the replica pairs | mid |
| followers | MM, M1 (fixed), M1S (steered), MN | ABBA across the two wells, fixed and steered unit paths interleaved | sp, sn |
| steering | MIP, MIN, the drain switches SU, SG, SC, SK and the source switches SS, ST | drain switches of each side mirrored about the inverter and the source switches | vss, vdd |
| CMFB tails | MT (fixed), MTS (switched) | fixed units in the middle of the switched ones, each side mirrored about the centre | vdd |
| bias array | MBD, MBF, MBP, MS (fixed), MSS (switched) | each group mirrored about the centre | vdd |
| pin capacitor | MCF | its two units side by side | vdd |

Each array wraps into as many rows as the width limit needs. Every group is spread evenly over those rows, and each row is ordered on its own. In a row, pairs of units of one group go to mirrored places, taken round-robin over the groups, and an odd unit is left in the middle with the other odd units. This makes every group with an even count per row exactly common-centroid. At 1:12:1 the single MM and MN units of each side cannot be, so they sit in the middle of the lower follower row, MM on the left and MN on the right of the odd steered M1 units, with the p and n unit of each group one place apart.

The band steering splits the M1, MS and MT groups of each side into a fixed group, which keeps its drain or source, and a steered or switched one: M1 into 3 fixed and 9 steered units (drain up or un), MS into 5 fixed and 17 switched units (source vsp or vsn), and MT into 2 fixed and 6 switched units (source vtp or vtn). The split groups keep their cell and body net, so they share guard rings with their neighbours as before. In the two follower rows the fixed units of each side go 2 and 1, the steered ones 5 and 4. The lower row holds each side's fixed pair at mirrored places among the steered pairs, and the upper row the single fixed unit of each side next to the centre. The fixed units of each side then have their centroid within 3 um of the array's centre, and the steered units within 1 um, where a place is 13.4 um (15.4 um across a well gap). MT now has an array of its own, two rows of one fixed and three switched units a side. The bias array is held to eleven rows (`row_limit` 200 for that array alone), and there the five fixed MS units of each side fill the odd rows where the switched group has one unit, so every row still holds two MS units a side. With MT in the bias array, its units and MBP's third unit fell in the same rows, which made two rows 16 places long and the cell 380 um wide.

The steering row sits between the followers and the CMFB tails. From the left it holds the p-side drain switches (SUp, SGp, SCp, SKp), the p-side source switches (SSp, STp), the inverter (MIN, MIP), then the n side in mirrored order. Its nfet and pfet neighbours are placed 1.4 um apart, as any two neighbours that cannot share a ring.

Each row, and each CMFB well, ends in a dummy at both sides. A dummy sits in its neighbour's well with all four terminals on the well's net (sp, mid or vdd, for example, and vss at the ends of the steering row), so LVS drops it as a shorted device.

### Wiring

Between two rows there is a channel of horizontal metal2 tracks at a 0.7 um pitch. The drains, sources and guard-ring ties of the row below rise on metal1 to the lower tracks of the channel, and the gates of the row above drop to its upper tracks, so the two sets of stubs never cross. Every net that has more than one track gets a vertical metal3 spine at a 1 um pitch to the right of the rows. Guard rings are tied at their top corners through an mcon, so the follower wells go to sp and sn, the MR well to mid, the CMFB wells to tp and tn, the other pfet wells to vdd, and every nfet ring to vss.

Every net carries a label on its spine or on its track, so the extracted netlist keeps the schematic's inner names (sp, ma, mid, rp1, ykp, and the steering nets up, un, cp, cn, vsp, vsn, vtp, vtn and bandb) and probes such as `v(xdut.sp)` still work. The twelve ports are labelled in the schematic's order, with band last.

### Sizes

The unit count, W and L of every group are set at the top of the script and must agree with cells/khub_gm.spice, or LVS fails. Counts are per side where the schematic has two sides, and MR and its replica count series pairs. The inverter halves and the steering switches are groups of one unit each, sized by size(INV), size(SW) (the drain switches) and size(PSW) (the source switches). Rows, channels and spines follow from these values. The script was also run against a resized copy of the schematic (followers 1:8:1, MD 4 and MO 2 per side, six MS units of 1/10, three MK and MKC units, two MR pairs and three CMFB output units), with matching values, and gave no DRC error and an LVS match there too.

| variable | meaning |
|---|---|
| size(GROUP) | unit count, W and L (um) of one group |
| row_limit | width (um) beyond which an array wraps into another row; 240, and 200 for the bias array |
| track_pitch | pitch (um) of the metal2 tracks in a channel |
| spine_pitch | pitch (um) of the metal3 spines |
| well_gap | space (um) between neighbours that cannot share a guard ring |
| output | the GDS that the script writes |

### Checks

signoff/khub_gm.toml is the configuration of kind analog for the drawn cell. It runs DRC in KLayout and Magic, LVS, extraction with capacitance only, and the gm_cm bench on the extracted cell at every corner. Its planted fault lands the drain strap of the p-side cancellation path, the switch XSCp that takes MN's current to mb, on its own side's mirror node ma, and LVS must catch it.

The whole CI run of 2026-12-25 on commit d2a9930 gave SIGNOFF PASS for `signoff run signoff/khub_gm.toml` on the sizes in the script:

| figure | value |
|---|---|
| drawn size | 327.9 x 362.9 um (118983 um²) |
| devices matched by LVS | 245, dummies dropped |
| extracted wiring capacitance | 8900 fF |
| Gm change per mV of input common mode on the extracted cell, limit ±0.3 %/mV | 0.00047 to 0.0034 %/mV over the three corners |

With band steering drawn and the standard-vt 8/0.5 source switches, the whole CI run of 2026-12-25 on commit 104abfc gave SIGNOFF PASS for `signoff run signoff/khub_gm.toml`, with the planted fault caught by LVS:

| figure | value |
|---|---|
| drawn size | 320.9 x 409.3 um (131359 um²) |
| devices matched by LVS | 259 and the 12 ports, dummies dropped |
| extracted wiring capacitance | 9580 fF |
| Gm change per mV of input common mode on the extracted cell, limit ±0.3 %/mV | 0.00054 to 0.0034 %/mV over the three corners |

signoff/khub.toml carries the layout key of khub_gm, so every bench of the filter simulates the extracted cell in all four instances.

Every device has its own guard ring, so no well is without a tap. The p-taps of the substrate sit in the nfet rings of the lower arrays and of the steering row, and the pfet rows above the steering row are up to about 160 um from the nearest one. signoff's DRC runs Magic's drc(full) style, which holds the kit's latch-up rules LU.2 and LU.3 (every diffusion within 15 um of a tap of the other type), and the cell passes it, so no taps were added.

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

signoff/khub.toml carries the layout key of khub_bias too, so every bench of the filter simulates it extracted. Before the capacitor array was drawn, `signoff sim signoff/khub.toml ac --corner tt` gave a cutoff of 248.78 Hz and a 10 Hz gain of -0.097 dB, against 248.8 Hz and -0.10 dB with the schematic bias splitter, and `signoff sim signoff/khub.toml bias_dc --corner tt` gave the same 0.031 %.

## khub_cap

khub_cap holds every capacitor of the biquad: C1 between n1p and n1n, C2 between outp and outn, and the node-1 common-mode compensation from n1p and n1n to vss. These are 134 sky130_fd_pr__cap_mim_m3_1 units of 26.85 um (1.46 pF each). layout/khub_cap.tcl places the PDK's generated unit on a grid and joins the units with straight stubs and tracks, in the same way as khub_gm. `make layout` writes build/layout/khub_cap.gds, and `make layout-png` draws the picture below (metal2 to metal4 and capm).

![khub_cap layout](khub_cap_layout.png)

### Unit and grid

A unit is 28.71 x 27.25 um. Its metal3 bottom plate fills the whole cell, the capm top plate is inset 0.2 um on three sides, and a metal4 pad sits on the capm through a via3 array. The units are placed on a 30 um column pitch with 7 um channels between the rows. The 1.29 um gap between plates keeps every capm at least 1.34 um from the next unit's metal3, as Magic's capm.11 rule requires.

The 134 units fill a 15 x 9 grid with a dummy in its centre, and a ring of dummies goes around the grid. That gives 17 x 11 places and 187 units, 53 of them dummies.

### Centroid pattern

Each place holds one letter:

| letter | units | top plate | bottom plate | role |
|---|---|---|---|---|
| A | 17 | n1p | n1n | C1, half a |
| B | 17 | n1n | n1p | C1, half b |
| C | 42 | outp | outn | C2, half a |
| D | 42 | outn | outp | C2, half b |
| P | 8 | n1p | vss | compensation |
| N | 8 | n1n | vss | compensation |
| X | 53 | vss | vss | dummy |

The grid inside the ring, top row first, is typed into the script as a map:

```
D N C D B D C D C B D C A P D
B C A C A N D C D P B A C D C
A D C D N A C D C D P D A C B
D C N C B C A B D C D C P B D
C D C D C D B X A D C D C D C
D B P C D C D A B C B C N C D
B C A D P D C D C A N D C D A
C D C A B P D C D N A C A C B
D P A C D B C D C D B D C N D
```

Units are placed in pairs about the centre, each pair on opposite places, so every group, and each half on its own, has its centroid exactly at the centre of the array. A linear gradient then changes C1 and C2 by the same fraction. Each half of C1 has an odd count, so pairs alone cannot hold it. A and B therefore each take three neighbours of the centre whose offsets add up to zero: A is at (1, 0), (-1, 1) and (0, -1) in unit pitches, and B is at the opposite places. The centre itself becomes a dummy. The compensation units sit at the corners of four rectangles centred on the array, P on one diagonal and N on the other, so the two sides of node 1 are mirror images.

The remaining pairs were placed by `python3 scripts/cap_map.py`. It is an annealing search with a fixed seed over swaps of whole pairs, and it brings the second moments of C1 and C2 to those of the whole array, so that a quadratic gradient also moves both by nearly the same fraction. It also leaves no two units of one letter side by side, so the two halves of each capacitor are interleaved. The script prints the map above and these moments (in unit pitches squared, from the centre):

| group | mean x² | mean y² | mean xy |
|---|---|---|---|
| C1 (A and B) | 18.82 | 6.65 | 0.00 |
| C2 (C and D) | 18.86 | 6.60 | 0.00 |
| compensation (P and N) | 18.50 | 7.50 | 0.00 |
| whole grid | 18.81 | 6.72 | 0.00 |

Half b of each capacitor is the reverse of half a, so n1p and n1n each carry 17 top plates and 17 bottom plates of C1, and outp and outn each carry 42 of both kinds of C2. Both sides of node 1 also carry eight compensation top plates. The bottom plate's larger load to the substrate therefore falls equally on both sides of every pair.

The Tcl script checks the map against the unit counts of cells/khub_cap.spice and checks each letter's centroid. It stops before writing the GDS if either check fails, so a mistyped map cannot reach LVS.

### Wiring

Every plate row has a channel below it and one above it. The bottom plate of each unit drops on metal3 into the channel below, 4 um from the unit's left edge. The top plate rises on a metal4 stub from the pad into the channel above, 20 um from the left edge, where a via3 and a short piece of metal3 take it down to the track. Each channel carries a horizontal metal2 track for every net that reaches it. The tracks are 0.5 um wide at a 1 um pitch, in the order n1p, outp, vss, outn, n1n from the bottom, so the two nodes of a pair never run side by side. No track centre comes closer than 1.5 um to a plate edge, which keeps every piece of metal3 on another net at least 1.34 um from a capm.

Each track runs right to a 2 um vertical metal3 spine of its net beside the array. The five ports are labelled at the top ends of the spines, in the schematic's order (n1p, n1n, outp, outn, vss). No wire crosses a unit except its own metal4 stub. A dummy has both plates on vss tracks, so LVS drops it as a shorted device.

The feeds from the four khub_gm cells to the array are not drawn. khub_biquad therefore keeps its 40 fF wire-load estimate on each of n1p, n1n, outp and outn.

| variable | meaning |
|---|---|
| map | letters of the grid inside the dummy ring, top row first |
| plates(LETTER) | top and bottom plate nets of a letter |
| expected | unit count of each letter in the schematic |
| column_pitch | unit pitch (um) along a row |
| channel | height (um) of a channel between plate rows |
| track_pitch, track_width | metal2 tracks in a channel (um) |
| clearance | plate edge to the nearest track centre (um) |
| spine_pitch, spine_width | metal3 spines right of the array (um) |
| bottom_tap | place of the bottom-plate stub along the unit (um); the top-plate stub rises from the middle of the contact strip |
| contact_cover | share (%) of the top plate under its metal4 contact strip |

### Checks

signoff/khub_cap.toml is the configuration of kind analog for the array, on the corners of the block limits. It runs DRC in KLayout and Magic, LVS, extraction with capacitance only, and the cap_ac bench on the extracted array at every corner. cap_ac drives one node of a pair with 1 V ac at 1 kHz and holds the three other nodes at ac ground, then reads the current into the other node of the pair. C1 and C2 are thus floating capacitances, and the bottom plates' load to vss does not count. The row cap_ratio holds C2/C1 within 1% of 84/34, from 2.445882 to 2.495294. The array has no supply, so the row states that the corners' vdd does not reach it.

The whole CI run of 2026-12-25 on commit d2a9930 gave SIGNOFF PASS for `signoff run signoff/khub_cap.toml`, with the narrow contact strip and the substrate tap described below:

| figure | tt | slow | fast |
|---|---|---|---|
| C1 (pF) | 49.93 | 56.02 | 44.17 |
| C2 (pF) | 123.39 | 138.44 | 109.16 |
| C2/C1, limit 2.445882 to 2.495294 | 2.4714 | 2.4713 | 2.4714 |

| figure | value |
|---|---|
| drawn size | 523.2 x 381.3 um (199521 um²) |
| devices matched by LVS | 134, with the 53 dummies dropped |
| extracted wiring capacitance | 5240 fF |

On the schematic the same bench gives 49.57 pF, 122.47 pF and a ratio of 2.4706 at tt (`signoff sim signoff/khub_cap.toml cap_ac --corner tt --schematic`).

The unit is generated with a top-plate contact strip over 10% of the plate (`ccov`, contact_cover in the script) instead of a full metal4 pad. Magic counts metal4 over metal3 as a plate-to-plate capacitance (84 aF/um²) on top of the MIM device, although the capm lies between them at metal4's potential. With the full 700 um² pad this added 63.6 fF to every unit, so C1 and C2 came out 4.4% above the schematic and the filter's cutoff fell by 4.8%. With the strip the excess is about 10.5 fF a unit (0.7%), and the extracted C1 is 0.7% above the schematic at tt. The rest of the wiring capacitance is real: about 0.5 pF to ground on n1p and on n1n and 1.0 pF on outp and on outn (plates and tracks over the substrate), and a few hundred femtofarads between neighbouring tracks.

A p-tap strip under the bottom row ties the substrate below the array to the vss spine. Without it the extraction put the substrate on a node of its own (untied_substrate, tied to ground through 1 mOhm), and the whole filter's operating point stopped converging in ngspice at code 000 (Design failures, khub_cap).

### khub_cap in the filter

signoff/khub.toml lists khub_cap with its layout key, and its command benches (trim, model, noise_top) list it in `cell`, as do linearity and ecg in benches/sweeps.toml. Every bench of the filter therefore simulates the extracted array. The model bench's filter on the khub_gm model copies khub_cap out of the netlist that signoff hands the bench, so the model and the transistors see the same capacitors.

These runs were made on 2026-12-25 with every block extracted, the repaired khub_gm and the narrow contact strip. The first column is the last whole run on schematic capacitors:

| command | figure | schematic capacitors | extracted array |
|---|---|---|---|
| `signoff sim signoff/khub.toml ac --corner tt,slow,fast` | fc at code 011 (tt, slow, fast) | 248.8, 233.7, 257.3 Hz | 246.8, 231.4, 257.4 Hz |
| | gain at 10 Hz (tt) | -0.10 dB | -0.094 dB |

With the full pad, the same ac run at tt gave 236.8 Hz, and `signoff sim benches/sweeps.toml ac --corner slow_hot` gave 193.1 Hz against the 190 Hz floor of the untrimmed window. The narrow strip gives most of that margin back. The whole run's figures are in the KHUB overview.
