# DTC layout

The DTC is drawn as one flat cell by `layout/dtc.py`, a gdstk script with no router or generator library behind it. `make dtc-layout` writes `build/layout/dtc.gds` and checks it with the implant enclosure rules of `layout/implant.drc`, Magic's full DRC, the kit's KLayout deck (`sky130A_mr.drc`, front end, back end and grid), netgen LVS against `circuits/dtc.sp`, and a capacitance-only Magic extraction. `make dtc-png` redraws the picture below. The configuration `signoff/dtc.toml` runs the kit's DRC, LVS and extraction through signoff and holds the span row. Neither the kit's KLayout deck nor signoff checks how far psdm and nsdm enclose diffusion and tap (psd.5a and nsd.5a, 0.125 um except on a butting edge), and Magic's rules check it only at butted junctions, so `make dtc-implant` runs those two rules on the GDS, and `make test` runs it before signoff. `signoff/synth.toml` names the GDS as the dtc cell's layout, so every bench that instantiates the DTC (the dtc bench with its fractional spur, the blocks, settle and loop benches) simulates the extracted netlist.

![DTC layout](dtc_layout.png)

## Floorplan

The capacitor bank is an array of 12 by 8 tiles at the upper left. Each tile is 4.6 um by 5.8 um and holds one 1.6 um MIM, its bit switch (0.42 um by 0.2 um) and its clear switch on one diffusion strip, and a tap row with the vss rail on met1 along its top edge. The tap rows run the array's whole width, and their psdm goes 0.125 um past both ends. The code lines c0 to c9 and the clear line run along every row on met2 and rise to met3 spines at the left of the array, where the code pins are. A vss bus on met4 runs under each row's plates, over their met3 strip, and ends on a met4 spine at the left, which also ties every rail. A vss shield on met3 runs along the top edge of every tile and drops to the rail through a via stack. The three top rows carry a ramp bus on met4 over the switches, joined by a met4 spine at the right.

The tile pitch is set by Magic's capm.11 rule, which keeps any met3 that is not part of a capacitor 1.34 um from its MIM. At 4.6 um the strip that joins the plates of a column just fits between two MIMs.

The periphery sits under the array in five groups, left to right: the ramp mirror with the filter's short switch and the pre inverter, the clear latch, the current steering, the hold delay chain and the threshold stage. In each group the pfets stand over a met2 routing channel and the nfets under it, so a gate's pull-up and pull-down meet on a short track.

The mirror gate's filter takes the right and top of the cell. The four 25 um plates of the 5 pF MIM form a square right of the array with the bottom plate on vdd, and the eight xhigh_po units (0.35 um by 70 um) lie above the array, folded so that both ends of the chain come out at its right end.

| Port | Layer | Place |
|---|---|---|
| c0 to c9 | met3 | foot of each code spine, left of the array |
| vdd, vss, in, iref, out, pre | met2 | left end of each net's channel track |

## Order of the array

Each set of tiles (the cells of c5 to c9, and the groups of c0 to c4) is one connected region, and its bottom plates join through met3 strips that every tile draws in the same place: one across the tile under its MIM and one up its left side. A strip stops 0.15 um short of an edge where the neighbour belongs to another set. A cell's weight is C²/(C + Cp), where Cp is everything on its bottom plate but the MIM. With C = 6.1 fF and Cp near 3.9 fF, every 0.1 fF that one tile carries more than another moves that tile's weight by 1 %, which on c8 is 2.5 LSB. Joining scattered tiles would give each set its own length of wire, and the sets with few tiles would carry the most per tile, so we keep the sets whole. No gradient is known for the kit's MIM, and none is simulated.

Every ramp-facing tile lies in the three top rows, the only rows with a ramp bus. The other 57 tiles of the groups fill the five rows below, and each group's ramp-facing tile sits directly above one of its own tiles. A group weighs 1/n of a cell only if its n - 1 tiles facing vss see nothing of the ramp. In our first order the sets nested around the centre, every row carried a ramp bus, and each vss-facing plate picked up 0.16 fF of coupling to the ramp. That made c0 weigh 2.96 ps against 0.84 ps.

The plates of two neighbouring sets coupled by about 0.13 fF across a row boundary and 0.2 fF across a column boundary. While one bit is on, the floating plates of its neighbours follow the ramp, so that coupling adds to its weight, but only while the neighbour is off. The weight then depends on the code, which no calibration of the bit weights removes. A met3 shield on vss along every tile's top edge now takes out the row boundaries. Where the set above is the same, the shield leaves a gap for the plate strip that joins the two tiles, and where it differs, the shield spans the tile and the strip stops 0.3 um below it. The shield keeps 1.5 um from the MIM, clear of the 1.34 um of capm.11. No shield fits between two columns, because at this pitch the column strip already fills the only met3 track that keeps 1.34 um from both MIMs.

c8 runs along the left end of the top row, so it borders c9 at one column boundary and across the shielded row boundary below. c9 fills the rest of the top row and the whole row below. c5 to c7 share the third row with the groups' ramp-facing tiles (capitals). Three tiles are empty. The plate coupling between c8 and c9 fell from 1.45 fF to 0.2 fF, and no pair that takes in c5, c6 or c7 now couples by more than 0.19 fF (0.72 fF before). The couplings left are those across column boundaries, the largest between the groups of c1 and c2 (1.0 fF).

```
8 8 8 8 8 8 8 8 9 9 9 9      top row
9 9 9 9 9 9 9 9 9 9 9 9
A 7 7 7 7 5 D B 6 6 C E
a a a a a a d b b b c e
a a a a a a d b b b c .
a a a a a a d b b b c .
a a a a a a . b b b c c
a a a a a a a b b b c c      bottom row
```

## Results

On the layout of b390e48, with the tap rows' psdm past their ends, `make dtc-layout` found no marker of the implant rules, no Magic DRC error and no marker of the kit's deck, netgen matched the circuits uniquely, and the extracted netlists, for LVS and with capacitance, are the same line for line as those of 45702e0; the clean-clone CI run of 9b45cbe (the same layout) ended SIGNOFF PASS on `signoff/dtc.toml`. The figures below, and the checks they came with, ran on commit 42f5e14. `make dtc-layout` found no Magic DRC error and no KLayout marker, and netgen matched the circuits uniquely. `signoff run signoff/dtc.toml` passed every check: DRC, LVS (82 devices and 16 ports), extraction, the span row at every corner and the planted layout fault, which lvs:dtc still catches on the top row's fifth c8 tile.

| Figure | Value |
|---|---|
| area | 8800.7 um2 (122 um by 72 um) |
| wiring capacitance, whole cell | 1494.1 fF |
| wiring on one tile's bottom plate | 3.17 fF (c0's group) to 3.54 fF (c5) |
| wiring on the ramp | 61.9 fF |
| wiring on clear | 157.1 fF |

The shields and the vss buses over the strips added about 0.4 fF to every plate and 6 fF to the ramp, against 03d4cae. The clear line lies 0.29 um from c9's line (0.22 before) and its spine 0.9 um from c9's (0.4), which took 4.6 fF off it.

The span on the DTC alone (`benches/dtc_span.sp`, iref an ideal sink at the bias block's current) comes from the same signoff run. The schematic rows come from `signoff sim signoff/dtc.toml dtc_span --schematic` at each corner (commit 03d4cae).

| Figure | tt | ss | ff |
|---|---|---|---|
| span, extracted (at least 500), ps | 810.8 | 1182.9 | 515.9 |
| span, schematic, ps | 954.4 | 1351.1 | 653.3 |
| d0, extracted, ps | 1782.9 | 2242.4 | 1414.5 |
| d0, schematic, ps | 728.3 | 939.7 | 560.1 |

The dtc bench on the extracted netlist (`signoff sim signoff/synth.toml dtc --corner CORNER --samples 0` on commit 42f5e14) gave the figures below, with those of 03d4cae, before the shields, in parentheses. Before the gate filter, the schematic gave a bow of 0.26 ps and a fractional spur of -47.8 dBc at tt (commit a2cd220, DTC document, sections Results and Spur results).

| Figure | tt | ss | ff |
|---|---|---|---|
| range_ps | 808.6 (851.1) | 1176.5 (1233.1) | 511.5 (544.2) |
| d0_ps | 1833.0 (1755.6) | 2313.5 (2217.7) | 1451.8 (1389.3) |
| bow_ps (codes in use) | 1.43 (3.24) | 3.40 (4.59) | 2.43 (4.06) |
| frac_spur_dbc (at most -40) | -43.6 (-38.8) | -37.8 (-32.0) | -36.7 (-30.3) |
| offset_tone_dbc (at most -50) | -62.1 (-62.1) | -59.8 (-52.9) | -59.0 (-51.1) |
| power_uw (at most 500) | 421.3 (422.3) | 350.1 (350.9) | 520.7 (522.2) |

| Bit weights, ps | c0 | c1 | c2 | c3 | c4 | c5 | c6 | c7 | c8 | c9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.699 | 1.661 | 3.429 | 6.315 | 12.32 | 24.92 | 48.51 | 98.64 | 198.13 | 391.05 |
| ff | 0.381 | 1.029 | 2.179 | 4.050 | 8.051 | 16.25 | 31.68 | 64.57 | 129.60 | 253.35 |

At tt, c8 now weighs 1.6 ps more than c0 to c7 together (4.1 ps on 03d4cae), c6 1.3 ps less than twice c5, and c9 3.6 ps less than c0 to c8. With c8 in the second row, between two rows of floating plates, its excess was 7.8 ps, the bow 5.68 ps and the spur -35.3 dBc at tt (commit 4da8df0). Moving a strip away from a foreign neighbour, a wider pitch or a 1 um gap under the top row each cut the plate-to-plate coupling by at most a fifth, because most of it is fringe between the MIMs and strips over several microns. The shield does better because it puts a grounded conductor between the two plates rather than more distance.

The spur is still missed at ss and ff. At ff, c9 weighs 4.4 ps less than c0 to c8, about 9 LSB there, and c0 weighs 0.38 ps against an LSB of 0.50 ps. We expect the rest to come from the column boundaries left unshielded (the group plates of c1 and c2 couple by 1.0 fF, those of c1 and c3 by 0.8 fF) and from the plate wiring that differs between sets (3.17 to 3.54 fF a tile), but neither has been tried apart. Every plate carries about 0.5 fF to the ramp, but the tiles of c8 and c9 carry 0.52 to 0.53 fF against 0.50 fF for c5 to c7.

d0 grew by about 1.1 ns over the schematic, because every off cell carries its plate wiring and the ramp carries 61.9 fF of its own. The longer ramp also integrates more of the mirror's noise. The added plate wiring costs range too, and at ff the span on the DTC alone keeps only 16 ps above its 500 ps. The blocks bench at ss on the extracted netlist (`signoff sim signoff/synth.toml blocks --corner ss --samples 0`, commit 42f5e14) met every row, with the DTC's jitter at 0.671 ps (at most 0.8, 0.665 ps before the shields) and the whole estimate at 0.714 ps. Its noise deck now runs to 8 ns, because the extracted DTC fires code 1023 about 3.5 ns after div at ss. The clear line's 157 fF switches every cycle, about 45 uW at ff, which is most of the rise from 457 uW on the schematic (commit a2cd220) to 521 uW.
