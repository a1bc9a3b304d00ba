# Capacitor array layout

The binary array, the dummy LSB, the calibration DAC and the bridge are drawn as one array of 1.5 um x 1.5 um cap_mim_m3_1 units by `layout/cap_array.tcl`, a Magic script. It paints plain layers and writes `build/layout/cap_array.gds`, which is never committed.

![cap_array](../doc/cap_array_layout.png)

## Design

The 1067 active units sit on a 3.00 um x 3.46 um pitch in 31 columns and 35 rows, inside a ring of dummy units. With the 18 dummies that fill the centre rows there are 154 dummies and 1221 units in all. Each dummy has both plates on VSS. The cell is 106.8 um x 129.2 um (13,787 um2), of which the units take 97.8 um x 126.8 um and the bit-line spines on the left the rest.

C9 to C5 fill rows 0 to 15 in the order of a 32 x 32 Bayer matrix, so that each bit forms an evenly spread lattice (C9 is a checkerboard), and every unit is mirrored through the array centre into rows 19 to 34. Each upper bit's centroid is then exactly the array centre. Rows 16 to 18 hold the lower bits, the dummy LSB and the calibration group. The 12 bridge units sit in the middle of row 17 with the smaller calibration units on both sides, and the 16 Cu calibration unit is in row 18 above them, so X stays inside the group.

| Layer | Use |
|---|---|
| met1 | bit lines, five under each row, joined to one met2 spine per plate net left of the array |
| met2 | VSS plane over the bit lines, with a hole under each unit for its jumper |
| met3 | bottom plates, each extended 0.6 um below its capm so that its via2 and met2 jumper sit under it; the bridge plates are merged into X |
| capm | top plates |
| met4 | TOP stripes over each column, X over the calibration group, a VSS cover on each dummy |
| met5 | TOP buses along the top and bottom dummy rows, joined on the right |

No wire of a bottom plate runs beside or under TOP or X. The bit lines lie under the VSS plane and each jumper lies under its own plate. Beyond the units themselves, TOP then reaches a plate only where a stripe crosses its own unit's plate and by fringe to the neighbouring plates, which is nearly the same for every unit.

## Ports

| Port | Layer | Place |
|---|---|---|
| TOP | met5 | right end of the top bus |
| X | met4 | X bus above the bridge, in the array centre |
| B9 to B0, BD, K4 to K0 | met2 | bottom ends of the spines, left of the array |
| VSS | met2 | lower left corner of the plane |

## Results

The extracted array gives these figures through its bench (`python3 -m oursarcal.array_bench`) in `signoff run signoff/cap_array.toml`. Each e_k is 1024 C_k / C_all - 2^k, where C_k counts every capacitance between TOP and plate k. The worst subset sum is the largest absolute sum of e_k over any set of upper bits.

| Figure | tt | slow | fast |
|---|---|---|---|
| e9, e8, e7, e6, e5 (LSB) | +0.128, +0.112, -0.077, -0.005, -0.004 | +0.104, +0.091, -0.062, -0.004, -0.004 | +0.159, +0.139, -0.095, -0.007, -0.006 |
| worst subset sum (LSB), limit 2.8 | 0.240 | 0.195 | 0.297 |
| calibration step 1024 C_bridge C_unit / (C_all C_X) (LSB) | 0.281 | 0.281 | 0.281 |
| C_all (pF) | 6.016 | 7.394 | 4.848 |
| bridge with its wiring (fF) | 79.2 | 95.4 | 65.6 |
| Cp of TOP, to everything but the array's plates (fF) | 210.9 | 210.9 | 210.9 |
| Cp of X (fF) | 19.3 | 19.3 | 19.3 |

The row is judged at tt. The slow and fast columns come from `signoff sim signoff/cap_array.toml array --corner slow` and `--corner fast`. The wiring does not follow the MIM corner, so the errors grow as the units shrink. Of the bridge, 13.9 fF at tt is wiring from TOP to X beside its 12 units. The Cp figures are the array's own and leave out the route from TOP to the comparator.

## Building and checking

Build the layout and run its sign-off:

    make layout
    signoff run signoff/cap_array.toml

`make layout_plot` redraws `doc/cap_array_layout.png` with `$PYTHON_EXE`'s klayout module and prints which build it plotted. The planted fault `tests/faults/dropped_top_via.patch` leaves out the via4 that joins the lower TOP stripes to their bus, and LVS must catch it.
