# Capacitor array layout

The binary array, the dummy LSB, the calibration DAC and the bridge are drawn as one array of 1.5 um x 1.5 um cap_mim_m3_1 units by `layout/cap_array.tcl`, a Magic script. It paints plain layers and writes `build/layout/cap_array.gds`, which is never committed.

![cap_array](../doc/cap_array_layout.png)

## Design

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

## Ports

| Port | Layer | Place |
|---|---|---|
| TOP | met5 | right end of the top bus |
| X | met4 | X bus between rows 17 and 18, in the array centre |
| B9 to B0, BD, K4 to K0 | met2 | bottom ends of the spines, left of the array |
| VSS | met2 | lower left corner of the plane |

## Results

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

## Building and checking

Build the layout and run its sign-off:

    make layout
    signoff run signoff/cap_array.toml

`make layout_plot` redraws `doc/cap_array_layout.png` with `$PYTHON_EXE`'s klayout module and prints which build it plotted. The planted fault `tests/faults/dropped_top_via.patch` leaves out the via4 that joins the lower TOP stripes to their bus, and LVS must catch it.
