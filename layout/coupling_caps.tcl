# oursarcal comparator coupling capacitors

# Active units: 7.5 um capm on a 9.0 um pitch in columns 0 to 3 and rows 0 and 1
# A units are the P side (LATP over OUTP), B units the N side (LATN over OUTN).
set unit 7.50
set pitch_x 9.00
set surround 0.14
set active {{A B B A} {B A A B}}
set output build/layout
source layout/draw.tcl

# Each plate runs 0.6 um past its capm on the side away from the array centre, where its
# via2 sits clear of the capm. That side needs 2.0 um to the next capm for capm.11.
set tail 0.60
set row_y {0 0.00 1 9.00}

# The dummy ring is 2.0 um deep, which gives every active edge the neighbour it would have
# inside a larger array at a quarter of the plate area that OUTP and OUTN must drive.
set dummy 2.00
set dummy_gap(x) 1.50
set dummy_gap(y) 2.00

# The layout has 180 degree symmetry about the array centre, which maps A onto B
set span_x [expr {3 * $pitch_x + $unit}]
set span_y [expr {[dict get $row_y 1] + $unit}]

# Paint a rectangle and its image under the half turn
proc pair {layer x1 y1 x2 y2} {
    global span_x span_y
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$span_x - $x2}] [expr {$span_y - $y2}] [expr {$span_x - $x1}] [expr {$span_y - $y1}]
}

# Side of each unit: A, B or a dummy D
proc side {column row} {
    global active
    if {$row >= 0 && $row <= 1 && $column >= 0 && $column <= 3} {
        return [lindex $active $row $column]
    }
    return D
}

# Capm of each unit, columns -1 and 4 and rows -1 and 2 being the dummy ring
proc capm {column row} {
    global unit pitch_x row_y dummy dummy_gap span_x span_y
    switch -- $column {
        -1 {set x1 [expr {-$dummy_gap(x) - $dummy}]; set x2 [expr {-$dummy_gap(x)}]}
        4 {set x1 [expr {$span_x + $dummy_gap(x)}]; set x2 [expr {$span_x + $dummy_gap(x) + $dummy}]}
        default {set x1 [expr {$column * $pitch_x}]; set x2 [expr {$x1 + $unit}]}
    }
    switch -- $row {
        -1 {set y1 [expr {-$dummy_gap(y) - $dummy}]; set y2 [expr {-$dummy_gap(y)}]}
        2 {set y1 [expr {$span_y + $dummy_gap(y)}]; set y2 [expr {$span_y + $dummy_gap(y) + $dummy}]}
        default {set y1 [dict get $row_y $row]; set y2 [expr {$y1 + $unit}]}
    }
    list $x1 $y1 $x2 $y2
}

# Start the layout
cellname rename (UNNAMED) coupling_caps

# Draw each unit
# Rows -1 and 0 have their tails below, rows 1 and 2 above. The via2 of a lower tail sits
# near the left end and the via2 of an upper tail near the right end, and a dummy's via3
# sits at the other end of its tail.
for {set row -1} {$row <= 2} {incr row} {
    for {set column -1} {$column <= 4} {incr column} {
        lassign [capm $column $row] x1 y1 x2 y2
        set side [side $column $row]
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
        rect metal4 $x1 $y1 $x2 $y2
        set near [expr {$x2 - $x1 > $dummy ? 1.0 : 0.3}]
        set far [expr {$x2 - $x1 > $dummy ? 6.0 : 1.2}]
        if {$row <= 0} {
            set low [expr {$y1 - $tail}]
            set high [expr {$y2 + $surround}]
            set via_x [expr {$x1 + $near}]
            set via_y [expr {$y1 - 0.40}]
            set dummy_x [expr {$x1 + $far}]
        } else {
            set low [expr {$y1 - $surround}]
            set high [expr {$y2 + $tail}]
            set via_x [expr {$x2 - $near - 0.28}]
            set via_y [expr {$y2 + 0.12}]
            set dummy_x [expr {$x2 - $far - 0.32}]
        }
        rect metal3 [expr {$x1 - $surround}] $low [expr {$x2 + $surround}] $high
        rect via2 $via_x $via_y [expr {$via_x + 0.28}] [expr {$via_y + 0.28}]
        rect metal2 $via_x [expr {$via_y - 0.15}] [expr {$via_x + 0.28}] [expr {$via_y + 0.43}]
        set via2_x($column,$row) [expr {$via_x + 0.14}]
        set via2_y($column,$row) [expr {$via_y + 0.14}]

        # Short a dummy's plates through a via3 in its tail
        if {$side eq "D"} {
            rect via3 $dummy_x [expr {$via_y - 0.02}] [expr {$dummy_x + 0.32}] [expr {$via_y + 0.30}]
            rect metal4 [expr {$dummy_x - 0.1}] [expr {min($y1, $via_y - 0.1)}] [expr {$dummy_x + 0.42}] [expr {max($y2, $via_y + 0.4)}]
        }
    }
}

# Bridge the two middle units of each side on met3 and met4
# A(1,1) to A(2,1) and, under the half turn, B(2,0) to B(1,0).
set y [dict get $row_y 1]
pair metal3 [expr {$pitch_x + $unit}] [expr {$y - $surround}] [expr {2 * $pitch_x}] [expr {$y + $unit + $surround}]
pair metal4 [expr {$pitch_x + $unit}] $y [expr {2 * $pitch_x}] [expr {$y + $unit}]

# Run the OUTP strap on met2 in the gap under row 0 and join every OUTP plate to it
# Its image under the half turn is the OUTN strap over row 1. The dummies beside and below
# row 0 go to OUTP, those beside and above row 1 to OUTN.
set strap_low -1.80
set strap_high -1.40
lassign [capm -1 0] west
set west [expr {$west - $surround}]
lassign [capm 4 0] - - east
set east [expr {$east + $surround}]
pair metal2 $west $strap_low [expr {$via2_x(4,0) + 0.14}] $strap_high
foreach column {-1 0 1 2 3 4} {
    set x $via2_x($column,-1)
    pair metal2 [expr {$x - 0.14}] $via2_y($column,-1) [expr {$x + 0.14}] $strap_high
}
foreach column {-1 0 3 4} {
    set x $via2_x($column,0)
    pair metal2 [expr {$x - 0.14}] $strap_low [expr {$x + 0.14}] $via2_y($column,0)
}

# Rise from the OUTP strap under column 1 to the upper tail of A(1,1), and the image down to B(2,0)
set x $via2_x(1,1)
pair metal2 [expr {$x - 0.14}] $strap_low [expr {$x + 0.14}] $via2_y(1,1)

# Run the LATP strap on met4 in the gap under row 0 with a tongue up into A(0,0) and A(3,0)
# Its image under the half turn is the LATN strap over row 1. The straps keep 0.85 um from
# the other side's plates, so the top plates see each other mostly through their own edges.
pair metal4 $west -1.45 $span_x -0.85
foreach column {0 3} {
    set x [expr {$column * $pitch_x}]
    pair metal4 [expr {$x + 3.15}] -0.85 [expr {$x + 4.35}] 0
}

# Link A(0,0) to A(1,1) on met4 through the corner between them, clear of B(1,0) and B(0,1)
# Its image links B(3,1) to B(2,0) at the opposite corner.
pair metal4 5.50 7.95 11.00 8.55
pair metal4 5.50 7.50 6.70 7.95
pair metal4 9.80 8.55 11.00 9.00

# Label the ports at the west and east ends of the straps
tag OUTP metal2 $west $strap_low [expr {$west + 0.5}] $strap_high
tag OUTN metal2 [expr {$east - 0.5}] [expr {$span_y - $strap_high}] $east [expr {$span_y - $strap_low}]
tag LATP metal4 $west -1.45 [expr {$west + 0.5}] -0.85
tag LATN metal4 [expr {$east - 0.5}] [expr {$span_y + 0.85}] $east [expr {$span_y + 1.45}]

# Write the layout
file mkdir $output
select top cell
gds write $output/coupling_caps.gds
save $output/coupling_caps.mag
puts "wrote $output/coupling_caps.gds"
quit -noprompt
