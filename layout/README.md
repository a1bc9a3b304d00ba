# Layout

The capacitor array, the comparator's cells and the two reset switches are drawn by short Magic scripts in this folder, one a cell. Each script places the kit's devices (the array paints its MIM units as plain layers, the other cells take the kit's device generators through `magic::gencell`), joins them with painted metal, labels every port on metal and writes `build/layout/CELL.gds`, which is never committed. The helpers they share, painted and labelled boxes, a device placed by its centre and square vias, are in `draw.tcl`. Each cell has its own sign-off configuration, `signoff/CELL.toml`, with the kit's DRC, LVS against the cell's schematic and one row on the cell alone.

| Cell | Script | Size | Area | Row of its own configuration | Limit | tt, slow, fast |
|---|---|---|---|---|---|---|
| cap_array | `cap_array.tcl` | 106.8 um x 129.2 um | 13,787 um2 | array_weight_error, array_lower_sum_error | 2.8 LSB, 0.2% | 0.130 LSB, +0.024% (tt only) |
| preamp | `preamp.tcl` | 43.5 um x 167.6 um | 7,297 um2 | preamp_drawn_gain | 8 to 15 | 12.53, 14.15, 11.13 |
| equaliser | `equaliser.tcl` | 15.2 um x 13.9 um | 211 um2 | equaliser_pulse, equaliser_residual | 2 to 10 ns, 1 mV | 5.65, 8.03, 4.38 ns; 0.012, 0.002, 0.019 mV |
| coupling_caps | `coupling_caps.tcl` | 41.8 um x 25.7 um | 1,074 um2 | coupling_ratio_mismatch | at most 0.01% | 0.00014, 0.00013, 0.00015% |
| latch | `latch.tcl` | 34.2 um x 31.0 um | 1,060 um2 | latch_resolve | at most 15 ns | 5.76, 10.01, 4.00 ns |
| bias | `bias.tcl` | 24.2 um x 65.7 um | 1,588 um2 | bias_tail_current | at least 45.3 uA | 76.3, 69.3, 85.5 uA |
| bias_amp | `bias_amp.tcl` | 33.7 um x 26.3 um | 887 um2 | bias_amp_phase_margin | at least 45 degrees | 70.5, 66.1, 73.9 degrees |
| reset_switch_top | `reset_switch_top.tcl`, `reset_switch.tcl` | 20.4 um x 19.2 um | 392 um2 | reset_top_injection | at most 0.30 mV | 0.053, 0.002, 0.158 mV |
| reset_switch_x | `reset_switch_x.tcl`, `reset_switch.tcl` | 16.0 um x 11.2 um | 180 um2 | reset_x_injection | at most 0.03 mV | 0.0022, 0.0009, 0.0097 mV |

The figures are those of each cell's `signoff run` in the clean-clone CI of commit 8b777d8, where every configuration ended SIGNOFF PASS. DRC took 3 to 6 s a cell, LVS and extraction at most 3 s each. The rows are the project's own, each derived from a row or budget of the converter in its configuration's comment.

The converter's configuration, `signoff/oursarcal.toml`, simulates every drawn cell from its extraction. The wires between the cells are not drawn and stay estimated loads in `spice/comparator.spice` and `spice/cdac.spice`: the preamp outputs to the coupling capacitors, the top plates to the latch, the bias lines, the routes to the block edge and TOP's route from the array to the preamp. Magic extracts capacitance only. The wiring capacitances given for each cell below come from Magic's extraction of the cell in commit fd93086 (`signoff extract signoff/CELL.toml CELL`).

## Capacitor array

The binary array, the dummy LSB, the calibration DAC and the bridge are drawn as one array of 1.5 um x 1.5 um cap_mim_m3_1 units by `layout/cap_array.tcl`, a Magic script. It paints plain layers and writes `build/layout/cap_array.gds`, which is never committed.

![cap_array](../doc/cap_array_layout.png)

### Design

The 1067 active units sit on a 3.00 um x 3.46 um pitch in 31 columns and 35 rows, inside a ring of dummy units. With the 18 dummies that fill the centre rows there are 154 dummies and 1221 units in all. Each dummy has both plates on VSS. The cell is 106.8 um x 129.2 um (13,787 um2), of which the units take 97.8 um x 126.8 um and the bit-line spines on the left the rest.

C9 to C5 fill rows 0 to 15 in the order of a 32 x 32 Bayer matrix, so that each bit forms an evenly spread lattice (C9 is a checkerboard), and every unit is mirrored through the array centre into rows 19 to 34. Each upper bit's centroid is then exactly the array centre. Rows 16 to 18 hold the lower bits, the dummy LSB, the bridge and the calibration group, placed by column:

| Columns | Row 16 | Row 17 | Row 18 |
|---|---|---|---|
| 0, 1 and 29, 30 | lower bits | C2 | lower bits |
| 2 to 5 and 25 to 28 | lower bits | bridge | lower bits |
| 6, 7 and 23, 24 | lower bits, C0, CD | bridge | K4 |
| 8 to 22 | fill dummies | K3, K2, K1, K0 | K4, three fill dummies |

A unit at the end of a TOP stripe sees about 0.045 fF less capacitance from TOP than a unit that the stripe passes, because it lacks the fringe from the stripe beyond its plate edge. Every lower unit and the dummy LSB therefore sits in a column whose stripe runs on above and below it. The stripes of columns 6 to 24 end instead at upper units in rows 15 and 19 and at the four bridge units under K4, whose errors the calibration measures. Each centre row is mirrored about column 15, so the centroid of every lower bit from C1 up lies on the centre column, and C0 and CD mirror each other. X rises from the merged bridge plates to met4 beside the four bridge stripes that end under K4, and the X bus runs between rows 17 and 18 over columns 5 to 24, where no stripe crosses it.

| Layer | Use |
|---|---|
| met1 | bit lines, five under each row, joined to one met2 spine per plate net left of the array |
| met2 | VSS plane over the bit lines, with a hole under each unit for its jumper |
| met3 | bottom plates, each extended 0.6 um below its capm so that its via2 and met2 jumper sit under it; the bridge plates are merged into X |
| capm | top plates |
| met4 | TOP stripes over each column, X over the calibration group, a VSS cover on each dummy |
| met5 | TOP buses along the top and bottom dummy rows, joined on the right |

No wire of a bottom plate runs beside or under TOP or X. The bit lines lie under the VSS plane and each jumper lies under its own plate. Beyond the units themselves, TOP then reaches a plate only where a stripe crosses its own unit's plate and by fringe to the neighbouring plates. In the extraction with each plate as its own net, a unit that its stripe passes sees 0.428 fF of wiring from TOP at tt, and every lower unit and the dummy LSB lies within 0.004 fF of that. The bit lines add at most 0.007 fF a unit, through the holes in the plane.

### Ports

| Port | Layer | Place |
|---|---|---|
| TOP | met5 | right end of the top bus |
| X | met4 | X bus between rows 17 and 18, in the array centre |
| B9 to B0, BD, K4 to K0 | met2 | bottom ends of the spines, left of the array |
| VSS | met2 | lower left corner of the plane |

### Results

The extracted array gives these figures through its bench (`python3 -m oursarcal.array_bench`). Each e_k is 1024 C_k / C_all - 2^k, where C_k counts every capacitance between TOP and plate k. The worst subset sum is the largest absolute sum of e_k over any set of upper bits. The lower-bit sum error compares C4 + C3 + C2 + C1 + C0 + CD with 32 times the mean capacitance per unit of C9 to C5, and is negative when the lower bits are light.

| Figure | tt | slow | fast |
|---|---|---|---|
| e9, e8, e7, e6, e5 (LSB) | +0.044, +0.079, -0.101, -0.013, -0.017 | +0.036, +0.064, -0.082, -0.011, -0.014 | +0.055, +0.098, -0.125, -0.016, -0.021 |
| worst subset sum (LSB), limit 2.8 | 0.130 | 0.106 | 0.162 |
| lower-bit sum error (%), limit 0.2 in magnitude | +0.024 | +0.019 | +0.029 |
| calibration step 1024 C_bridge C_unit / (C_all C_X) (LSB) | 0.274 | 0.275 | 0.273 |
| C_all (pF) | 6.017 | 7.394 | 4.848 |
| bridge with its wiring (fF) | 76.9 | 93.0 | 63.2 |
| Cp of TOP, to everything but the array's plates (fF) | 212.3 | 212.3 | 212.3 |
| Cp of X (fF) | 19.3 | 19.3 | 19.3 |

Both rows are judged at tt in `signoff run signoff/cap_array.toml`. The slow and fast columns come from `signoff sim signoff/cap_array.toml array --corner slow` and `--corner fast`. The wiring does not follow the MIM corner, so the errors grow as the units shrink. Of the bridge, 11.5 fF at tt is wiring from TOP to X beside its 12 units. The Cp figures are the array's own and leave out the route from TOP to the comparator.

### Building and checking

Build the layout and run its sign-off:

    make layout
    signoff run signoff/cap_array.toml

The planted fault `tests/faults/dropped_top_via.patch` leaves out the via4 that joins the lower TOP stripes to their bus, and LVS must catch it.

## Preamp

![preamp](../doc/preamp_layout.png)

The input pair is one row of ten two-finger pfet_01v8_lvt units of 50 um x 1 um, each with its drain in the middle and its sources outside. The eight inner units follow A B B A B A A B (A is M1 on INP, B is M2 on INN), a pattern that is its own mirror image with A and B exchanged, so both devices share one centroid. A dummy unit at each end has every terminal on VDD, and an n-tap strip runs between every pair of units, so each unit sees the same neighbours. The drains keep only their li strip and meet met1 below the row, because met1 over them would add about 20 fF to each output. Every gate riser runs to the top of both gate buses, so INP and INN carry the same metal.

The loads lie directly under the pair's well, and OUTP and OUTN reach them through 6 um drops on met3. Each load is two res_high_po segments of 1 um x 40 um in series, in the order dummy, R1, R2, R2, R1, dummy, with both dummies on VSS. The second head of each load adds about 1.3% to the resistance of the schematic's single 80 um strip. The bleed sinks stand mirrored on either side of the loads. The tail is one row of eight 50 um x 2 um fingers in its own well below the loads, and its drains rise to the pair's source bus on two met3 risers, one each side.

| Port | Layer | Place |
|---|---|---|
| INP, INN | met2 | left ends of the gate buses above the pair |
| OUTN, OUTP | met2 | left end of the OUTN bus and right end of the OUTP bus under the pair |
| BIAS | met1 | tail gate bar at the bottom |
| NBIAS | met2 | line under the bleed sinks |
| VDD, VSS | met1 | top of the pair's well ring, bottom of the substrate ring around the loads |

The extraction holds 36 devices: 20 pair fingers (4 of them dummies), 8 tail fingers, 6 resistor segments and 2 bleed sinks. Its wiring puts 46 fF on each input, 39 fF on each output and 63 fF on BIAS. About 13 fF of each output is coupling to its own gates and about 15 fF goes to the pair's common source, both inherent in 400 um of contacted fingers.

A load drawn unlike the schematic stops `make layout`, because the LVS of the preamp's extraction compares the loads' summed length. The planted faults `tests/faults/dropped_zero_preamp_loads.patch` and `tests/faults/short_preamp_loads.patch` therefore shorten the loads to 8 um and 20 um in the schematic and the script alike, and the converter's configuration must catch them with model_sndr. It catches the 8 um loads. The 20 um loads are a listed miss in `signoff/pending`.

## Preamp output equaliser

![equaliser](../doc/equaliser_layout.png)

The equaliser shorts the preamp outputs for 4 to 8 ns after each fall of LATCH, through a transmission gate, and two diode-connected nfet_01v8_lvt clamp their difference. R1 stands on the left as four 8 um res_high_po_0p35 segments in series, with LATCH entering over it. The timer, the two inverters, the NOR and the eq inverter stand in three columns, each a PMOS over an NMOS, and C1 (10 um x 8.6 um) covers the timer and the columns. The clamps MN8 and MN9, the switch MN7 and its PMOS MP7 are stacked on one vertical axis on the right, every device with its OUTP diffusion left of the axis and its OUTN diffusion right of it, so the stack mirrors itself but for the clamp gates. OUTP and OUTN leave downwards on met2. VSS lines on met1 and met2 run on both sides of the stack, so both outputs see the same wiring from eq, eq_b and VDD.

| Port | Layer | Place |
|---|---|---|
| LATCH | met2 | left edge |
| OUTP, OUTN | met2 | bottom edge, either side of the output stack's axis |
| VDD, VSS | met1 | rails along the top and bottom |

The internal nets eq, eq_b, ramp, charge, late, late_b and nor_mid are labelled, and the cell bench probes eq. Each output carries 4.0 fF of wiring, 1.65 fF of it to the other output (`signoff extract` of commit 8b777d8). The pulse is about 15% longer than the schematic's, because the segment contacts and the wiring under C1 add to the timer's capacitance.

## Coupling capacitors

![coupling_caps](../doc/coupling_caps_layout.png)

The eight 7.5 um cap_mim_m3_1 units lie in two rows of four, A B B A over B A A B (A is LATP over OUTP, B is LATN over OUTN), inside a ring of dummy units 2 um deep. The cell is symmetric under a half turn about the array centre, which maps every A unit and its wiring onto a B unit, so the two sides match in capacitance, wiring included. The dummies have both plates shorted and each is tied to the bottom-plate net of the row beside it, because the cell has no VSS port. The shallow ring gives every active edge the neighbour it would have inside a larger array for a quarter of the plate area that the preamp must drive.

| Port | Layer | Place |
|---|---|---|
| OUTP, OUTN | met2 | west end of the strap under row 0, east end of the strap over row 1 |
| LATP, LATN | met4 | west end of the strap under row 0, east end of the strap over row 1 |

Each output carries 53 fF of wiring (17 fF to the substrate, 7.6 fF to the other output and 27 fF to its own top plate beside the capacitors) and each latch input 35 fF. Each side comes to 496 fF at tt.

## Latch

![latch](../doc/latch_layout.png)

From the bottom up the cell holds the VCM bus, the VSS rail with its substrate tap, the NMOS row, a routing channel, the PMOS row in its well with the VDD rail along its top, and the input pair in its own well, which is tied to tail. Every transistor outside the pair has one finger. Where a PMOS and an NMOS share a gate, the PMOS stands over the NMOS and the gate and drain cross the channel as straight met1 columns.

The core is symmetric about its centre line, with M7 on it and every other device of the StrongARM and the NOR latch beside its twin. The channel carries seven met2 tracks in the order discharge, q, outn, RESET, outp, qb, discharge, which reads the same from both ends once outn and outp, q and qb are exchanged, so outn and outp have the same neighbours. The clock buffer sits at the left end and the output driver at the right end.

The input pair M8 and M9 is one row of ten 12 um x 1 um lvt fingers: a dummy at each end with every terminal on tail, and four two-finger units in the order A B B A (A is M8), so the centroids coincide. xn and xp come down on met3 between an A and a B unit and are drawn alike. INP and INN run above the pair on two met2 tracks with a twist at the centre, so the two buses are mirror images, and come down at the cell's sides to the storage switches M28 and M29, whose sources reach the VCM bus.

| Port | Layer | Place |
|---|---|---|
| INP, INN | met2 | left and right ends of the input buses, top of the cell |
| LATCH, RESET, COMP | met2 | left end, right end and right end of their channel tracks |
| VCM | met2 | left end of the VCM bus, bottom of the cell |
| VDD, VSS | met1 | left ends of the rails |

The extraction holds 37 transistors and 136 fF of wiring, about 14.5 fF on each input. The largest differences left between mirror nets are INP and INN to tail (4.68 and 4.49 fF, because the A units sit beside the tail dummies). The planted fault `tests/faults/merged_tail_well.patch` draws the tail well down from the VDD rail, so that it merges with the PMOS well and ties tail to VDD, and LVS must catch it.

## Bias cell and loop amplifier

![bias](../doc/bias_layout.png)

The bias cell's mirror M1 and M2 is one pfet_01v8_lvt diffusion of twelve 10 um x 2 um fingers, the two end fingers dummies on VDD. M2's two fingers sit in the middle with four of M1's on each side. The mirror stands upright beside the load string, six res_high_po segments of 1 um x 60 um drawn upright like the preamp loads with the same generator and width: R1 to R4 in series in the middle and a dummy segment on each side. The diode M3 lies below the mirror.

![bias_amp](../doc/bias_amp_layout.png)

The loop amplifier's nfet_01v8_lvt pair and its pfet_01v8_lvt mirror are each one two-finger diffusion with the shared node in the middle, both centred on one vertical axis, so the mirror node and OUT run down to the pair on metal2 paths of the same shape. The tail resistor is 30 res_high_po segments of 0.35 um x 20 um in series, 600 um of body exactly. LVS adds up the series segments and compares their length with the schematic's 600 um: 30 segments of 19 um fail it with 570 um.

| Cell | Port | Layer | Place |
|---|---|---|---|
| bias | BIAS | met2 | left edge, level with the mirror's middle |
| bias | SENSE, NBIAS | met2, met3 | top of R1, diode drain |
| bias_amp | INP, INN | met2 | below the pair, left and right |
| bias_amp | OUT | met2 | above the mirror |
| both | VDD, VSS | met1 | guard rings and straps |

## Reset switches

![reset_switch_top](../doc/reset_switch_top_layout.png)

Both widths are drawn by `reset_switch.tcl`, which `reset_switch_top.tcl` and `reset_switch_x.tcl` source after setting the finger counts and drive widths. The gate drive is three inverters in columns, each a PMOS over an NMOS. The switch MN3 and its dummy MN5 share one diffusion of 2 um fingers: the dummy takes the left fingers, every one of its diffusions on NODE, and the switch's fingers follow with NODE at both ends, so their channel charges come from the same diffusion. NODE and VCM run on metal2 through the fingers and leave to the right. The switch's gate arrives on metal3 from above and around the left end, and the dummy's gate is closed by a metal1 hook outside the guard ring, so no gate wire crosses NODE. Keep that hook clear of NODE: at 0.16 um from it, the dummy gate coupled twice as much to X as the switch gate did, and X moved by 1 to 2 mV when RESET fell.

| Port | Layer | Place |
|---|---|---|
| RESET | met2 | left end |
| NODE, VCM | met2 | right end, NODE below VCM |
| VDD, VSS | met1 | rails along the top and bottom |

TOP's switch has eight 2 um fingers and its dummy four, X's switch two and its dummy one. NODE carries 5.2 fF of wiring in the TOP switch and 1.8 fF in the X switch.

## Building and checking every cell

Build every layout and run each cell's sign-off:

    make layout
    make signoff-preamp          # or any cell: signoff run signoff/CELL.toml

`make layout_plot` redraws each cell's PNG in `doc/` with `$PYTHON_EXE`'s klayout module and prints which build it plotted. `make check` runs every cell's configuration, four at a time, before the converter's.
