# oursarcal capacitor array

# Unit pitch and geometry in um, from the lower left corner of each unit's capm
set pitch_x 3.00
set pitch_y 3.46
set unit 1.50
set surround 0.14
# The plate runs 0.6 um below the capm so that the via2 and the met2 jumper to its
# bit line sit under the unit's own plate, where TOP cannot see them.
set tail 0.60
set columns 31
set rows 35
set centre_rows {16 17 18}
set track_pitch 0.42
set track_first -0.42
set track_width 0.26
set spine_pitch 0.50
set spine_width 0.30
# Every hole in the plane spans all five bit lines, so the plane is the same around each unit
set hole_low [expr {$track_first - $track_width / 2 - 0.045 - 0.28}]
set hole_high [expr {$track_first + 4 * $track_pitch + $track_width / 2 + 0.045 + 0.28}]

set plate_nets {B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BD K4 K3 K2 K1 K0}
set output build/layout
source layout/draw.tcl

proc clear {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layer
}

# Rank of a position in a 32 x 32 ordered-dither (Bayer) matrix
proc dither {row column} {
    set value 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set r [expr {($row >> $bit) & 1}]
        set c [expr {($column >> $bit) & 1}]
        set value [expr {$value * 4 + 2 * ($r ^ $c) + $r}]
    }
    return $value
}

# Assign the upper bits
# C9 to C5 fill rows 0 to 15 in the order of a Bayer matrix, so that each bit's
# units form an evenly spread lattice (C9 a checkerboard, C8 every fourth unit, and
# so on). Each unit is mirrored through the array centre into rows 19 to 34, which
# puts every upper bit's centroid exactly on the centre.
set positions {}
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend positions [list [dither $row $column] $row $column]
    }
}
set order [lsort -integer -index 0 $positions]
set index 0
foreach {net count} {B9 256 B8 128 B7 64 B6 32 B5 16} {
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $order $index] rank row column
        set plate($column,$row) $net
        set plate([expr {$columns - 1 - $column}],[expr {$rows - 1 - $row}]) $net
        incr index
    }
}

# Place the lower bits and the calibration group in the centre rows
# A unit at the end of a TOP stripe sees about 0.045 fF less from TOP than one that the
# stripe passes, so every lower unit and the dummy LSB sits where its column's stripe runs
# on above and below it. The calibration units and the fill dummies take whole columns
# (8 to 22), and their stripes end in the upper rows instead. The bridge lies in row 17 on
# both sides of them, and the K4 units above its four inner columns give X its way to met4.
# Each centre row carries at most five plate nets, the number of bit lines under a row.
set centre(16) {B4 B4 B3 B4 B1 B3 B4 B0 D D D D D D D D D D D D D D D BD B4 B3 B1 B4 B3 B4 B4}
set centre(17) {B2 B2 X X X X X X K3 K3 K3 K3 K2 K2 K1 K0 K1 K2 K2 K3 K3 K3 K3 X X X X X X B2 B2}
set centre(18) {B4 B3 B4 B4 B3 B4 K4 K4 K4 K4 K4 K4 K4 K4 D D D K4 K4 K4 K4 K4 K4 K4 K4 B4 B3 B4 B4 B3 B4}
foreach row $centre_rows {
    for {set column 0} {$column < $columns} {incr column} {
        set plate($column,$row) [lindex $centre($row) $column]
    }
}

# Ring of dummies
for {set column -1} {$column <= $columns} {incr column} {
    set plate($column,-1) D
    set plate($column,$rows) D
}
for {set row -1} {$row <= $rows} {incr row} {
    set plate(-1,$row) D
    set plate($columns,$row) D
}

# Top plate of each unit: TOP for the main array and the bridge, X for the
# calibration DAC, VSS for dummies
proc top_net {net} {
    if {$net eq "D"} {return VSS}
    if {[string match K* $net]} {return X}
    return TOP
}

# Bit line slot of each plate net in each row
for {set row 0} {$row < $rows} {incr row} {
    set nets {}
    for {set column 0} {$column < $columns} {incr column} {
        set net $plate($column,$row)
        if {$net ne "D" && $net ne "X" && [lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    set nets [lsort -command {apply {{a b} {
        global plate_nets
        expr {[lsearch $plate_nets $a] - [lsearch $plate_nets $b]}
    }}} $nets]
    if {[llength $nets] > 5} {
        error "row $row needs [llength $nets] bit lines: $nets"
    }
    set row_nets($row) $nets
}

# Start the layout
cellname rename (UNNAMED) cap_array
set left [expr {-$pitch_x - 0.50}]
set right [expr {$columns * $pitch_x + $unit + 0.50}]
set bottom [expr {-$pitch_y + $hole_low - 0.50}]
set top [expr {$rows * $pitch_y + $hole_high + 0.50}]

# Paint the VSS plane on met2 under the whole array
# The bit lines run on met1 below it, so no wire of a bottom plate faces TOP or X.
rect metal2 $left $bottom $right $top

# Draw each unit
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        set net $plate($column,$row)
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]

        # Plate, capm and its contact
        rect metal3 [expr {$x - $surround}] [expr {$y - $tail}] [expr {$x + $unit + $surround}] [expr {$y + $unit + $surround}]
        rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
        rect mimcc [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + 1.25}] [expr {$y + 1.25}]

        # Open the plane under the unit, dummies too, so that it has no wide metal
        clear metal2 [expr {$x - 0.08}] [expr {$y + $hole_low}] [expr {$x + 0.76}] [expr {$y + $hole_high}]

        if {$net eq "D"} {
            # Tie both plates of a dummy to the plane
            rect via2 [expr {$x + 1.04}] [expr {$y - 0.40}] [expr {$x + 1.32}] [expr {$y - 0.12}]
            rect via3 [expr {$x + 1.00}] [expr {$y - 0.44}] [expr {$x + 1.32}] [expr {$y - 0.12}]
            rect metal4 $x [expr {$y - 0.46}] [expr {$x + $unit}] [expr {$y + $unit}]
        } elseif {$net ne "X"} {
            # Drop the plate to its bit line through a jumper hidden under the plate
            set slot [lsearch $row_nets($row) $net]
            set centre_y [expr {$y + $track_first + $slot * $track_pitch}]
            set low [expr {min($y - 0.40, $centre_y - $track_width / 2) - 0.045}]
            set high [expr {max($y - 0.12, $centre_y + $track_width / 2) + 0.045}]
            rect metal2 [expr {$x + 0.20}] $low [expr {$x + 0.48}] $high
            rect via2 [expr {$x + 0.20}] [expr {$y - 0.40}] [expr {$x + 0.48}] [expr {$y - 0.12}]
            rect via1 [expr {$x + 0.21}] [expr {$centre_y - $track_width / 2}] [expr {$x + 0.47}] [expr {$centre_y + $track_width / 2}]
        }
    }
}

# Merge the bridge plates into X and bring X up to met4 between the bridge units
# Only a strip beside a stripe that ends at the bridge can reach the X bus, and the others
# end as stubs. The stubs add about 1.8 fF of TOP to X wiring to the bridge, which keeps the
# calibration step near 0.28 LSB.
proc passes {column} {
    global plate
    expr {[top_net $plate($column,17)] eq "TOP" && [top_net $plate($column,18)] eq "TOP"}
}
set y [expr {17 * $pitch_y}]
set strips {}
for {set column 0} {$column < $columns - 1} {incr column} {
    set next [expr {$column + 1}]
    if {$plate($column,17) ne "X" || $plate($next,17) ne "X"} continue
    set x [expr {$column * $pitch_x}]
    rect metal3 [expr {$x + $unit}] [expr {$y - $tail}] [expr {$x + $pitch_x}] [expr {$y + $unit + $surround}]
    rect via3 [expr {$x + 2.09}] [expr {$y + 0.59}] [expr {$x + 2.41}] [expr {$y + 0.91}]
    rect metal4 [expr {$x + 2.00}] [expr {$y + 0.55}] [expr {$x + 2.50}] [expr {$y + 2.56}]
    if {![passes $column] || ![passes $next]} {lappend strips $column}
}

# Join X on met4 in the gap above the bridge row, from the calibration units below and above
set calibration {}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    if {[string match K* $plate($column,17)]} {
        rect metal4 $x $y [expr {$x + $unit}] [expr {$y + 2.56}]
        lappend calibration $column
    }
    if {[string match K* $plate($column,18)]} {
        rect metal4 $x [expr {$y + 1.94}] [expr {$x + $unit}] [expr {$y + $pitch_y + $unit}]
        lappend calibration $column
    }
}
set calibration [lsort -integer $calibration]
set x_start [expr {min([lindex $calibration 0] * $pitch_x, [lindex $strips 0] * $pitch_x + 2.00)}]
set x_end [expr {max([lindex $calibration end] * $pitch_x + $unit, [lindex $strips end] * $pitch_x + 2.50)}]

# Keep the X bus off every stripe that runs through the gap
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    if {[passes $column] && $x + $unit > $x_start && $x < $x_end} {
        error "the X bus would cross the TOP stripe of column $column"
    }
}
rect metal4 $x_start [expr {$y + 1.94}] $x_end [expr {$y + 2.56}]
set x [expr {15 * $pitch_x}]
tag X metal4 $x [expr {$y + 2.0}] [expr {$x + 0.4}] [expr {$y + 2.5}]

# Run TOP on met4 stripes over each column's TOP units
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    set start -1
    for {set row 0} {$row <= $rows} {incr row} {
        set on [expr {$row < $rows && [top_net $plate($column,$row)] eq "TOP"}]
        if {$on && $start < 0} {set start $row}
        if {!$on && $start >= 0} {
            set low [expr {$start * $pitch_y - $tail}]
            set high [expr {($row - 1) * $pitch_y + $unit + $surround}]
            if {$start == 0} {set low [expr {-$pitch_y + $unit + 0.30}]}
            if {$row == $rows} {set high [expr {$rows * $pitch_y - 0.76}]}
            rect metal4 $x $low [expr {$x + $unit}] $high
            set start -1
        }
    }

    # Rise to the met5 buses at both ends
    rect via4 [expr {$x + 0.16}] [expr {-$pitch_y + $unit + 0.30}] [expr {$x + 1.34}] [expr {-$pitch_y + $unit + 1.48}]
    set y [expr {($rows - 1) * $pitch_y}]
    rect via4 [expr {$x + 0.16}] [expr {$y + 1.45}] [expr {$x + 1.34}] [expr {$y + 2.63}]
}

# Join the TOP buses on met5 over the dummy ring
set bus_right [expr {$columns * $pitch_x + $unit}]
set low_bus [expr {-$pitch_y + $unit + 0.18}]
set high_bus [expr {($rows - 1) * $pitch_y + 1.33}]
rect metal5 0 $low_bus $bus_right [expr {$low_bus + 1.60}]
rect metal5 0 $high_bus $bus_right [expr {$high_bus + 1.60}]
rect metal5 [expr {$bus_right - 1.60}] $low_bus $bus_right [expr {$high_bus + 1.60}]
tag TOP metal5 [expr {$bus_right - 1.2}] [expr {$high_bus + 0.4}] [expr {$bus_right - 0.4}] [expr {$high_bus + 1.2}]

# Run the bit lines on met1 under each row and join them on met2 spines
set spine_right [expr {$left - 0.40}]
for {set index 0} {$index < [llength $plate_nets]} {incr index} {
    set spine_x([lindex $plate_nets $index]) [expr {$spine_right - $spine_width - $index * $spine_pitch}]
}
foreach net $plate_nets {
    set spine_high($net) -1e9
}
for {set row 0} {$row < $rows} {incr row} {
    foreach net $row_nets($row) {
        set last 0
        for {set column 0} {$column < $columns} {incr column} {
            if {$plate($column,$row) eq $net} {set last $column}
        }
        set slot [lsearch $row_nets($row) $net]
        set centre_y [expr {$row * $pitch_y + $track_first + $slot * $track_pitch}]
        set half [expr {$track_width / 2}]
        set x $spine_x($net)
        rect metal1 [expr {$x - 0.05}] [expr {$centre_y - $half}] [expr {$last * $pitch_x + 0.60}] [expr {$centre_y + $half}]
        rect via1 [expr {$x + 0.04}] [expr {$centre_y - $half}] [expr {$x + 0.30}] [expr {$centre_y + $half}]
        set spine_high($net) [expr {max($spine_high($net), $centre_y + 0.20)}]
    }
}
set port_y [expr {$bottom - 1.0}]
foreach net $plate_nets {
    set x $spine_x($net)
    rect metal2 $x $port_y [expr {$x + $spine_width}] $spine_high($net)
    tag $net metal2 $x $port_y [expr {$x + $spine_width}] [expr {$port_y + 0.30}]
}
tag VSS metal2 [expr {$left + 0.5}] [expr {$bottom + 0.1}] [expr {$left + 1.0}] [expr {$bottom + 0.4}]

# Write the layout
file mkdir $output
select top cell
gds write $output/cap_array.gds
save $output/cap_array.mag
puts "wrote $output/cap_array.gds"
quit -noprompt
