# oursarcal preamp bias cell

set output build/layout
source layout/draw.tcl
units microns

cellname rename (UNNAMED) bias

# Mirror M1 and M2, twelve 10 um fingers on one diffusion
# Fingers 1 and 12 are dummies. Each drain serves the two fingers beside it, and
# M2's drain is the middle one, so M1's eight fingers sit four on each side of M2's two.
# The mirror is drawn in its own frame, u across the fingers and v along them, and turned
# a quarter left, so that it stands beside the load string: u runs up and v to the left.
set fingers 12
set pitch 2.29
set half 5.0
set drain(SENSE) {2 4 8 10}
set drain(NBIAS) {6}
set source {0 1 3 5 7 9 11 12}
place_centred sky130_fd_pr__pfet_01v8_lvt mirror 0 0 w 10 l 2 nf $fingers guard 1 viagt 100 viagb 100
select cell mirror
rotate 270
select cell mirror
lassign [box values] x1 y1 x2 y2
move to [format %.3fum [expr {-($x2 - $x1) / 2.0}]] [format %.3fum [expr {-($y2 - $y1) / 2.0}]]
select clear

proc stripe {index} {
    global fingers pitch
    expr {($index - $fingers / 2.0) * $pitch}
}
proc finger {index} {
    global fingers pitch
    expr {($index - 0.5 - $fingers / 2.0) * $pitch}
}
proc mrect {layer u1 v1 u2 v2} {
    rect $layer [expr {-max($v1, $v2)}] [expr {min($u1, $u2)}] [expr {-min($v1, $v2)}] [expr {max($u1, $u2)}]
}
proc mtag {text layer u1 v1 u2 v2} {
    tag $text $layer [expr {-max($v1, $v2)}] [expr {min($u1, $u2)}] [expr {-min($v1, $v2)}] [expr {max($u1, $u2)}]
}
proc mvia1 {u v} {
    via1 [expr {-$v}] $u
}

# Join the active gates along the top contacts
set gate_low [expr {$half + 0.205}]
set gate_high [expr {$half + 0.435}]
mrect metal1 [expr {[finger 2] - 0.98}] $gate_low [expr {[finger 11] + 0.98}] $gate_high

# Tie the dummy gates to the guard ring through their bottom contacts
foreach index {1 12} {
    set u [finger $index]
    mrect metal1 [expr {$u - 0.5}] [expr {-$half - 0.8}] [expr {$u + 0.5}] [expr {-$half - 0.3}]
}

# Run VDD and SENSE on metal2 across the fingers
set bus(VDD) -3.5
set bus(SENSE) -0.5
foreach index $source {
    mvia1 [stripe $index] $bus(VDD)
}
foreach index $drain(SENSE) {
    mvia1 [stripe $index] $bus(SENSE)
}
mrect metal2 [stripe 0] [expr {$bus(VDD) - 0.16}] [stripe $fingers] [expr {$bus(VDD) + 0.16}]

# Tie the sources to the guard ring at both ends
set ring_bottom [expr {-$half - 0.83}]
foreach index [list 0 $fingers] {
    set u [stripe $index]
    mvia1 $u $ring_bottom
    mrect metal2 [expr {$u - 0.16}] $ring_bottom [expr {$u + 0.16}] $bus(VDD)
}
set ring_top [expr {$half + 0.83}]
mrect metal1 -1.0 [expr {$ring_top - 0.115}] 1.0 [expr {$ring_top + 0.115}]
mtag VDD metal1 -1.0 [expr {$ring_top - 0.115}] 1.0 [expr {$ring_top + 0.115}]

# Bring BIAS out over the guard ring
set bias_edge [expr {$half + 2.0}]
mvia1 [finger 7] [expr {$gate_low + 0.16}]
mrect metal2 [expr {[finger 7] - 0.16}] [expr {$gate_low + 0.16}] [expr {[finger 7] + 0.16}] $bias_edge
mtag BIAS metal2 [expr {[finger 7] - 0.16}] [expr {$bias_edge - 0.4}] [expr {[finger 7] + 0.16}] $bias_edge

# Load string of R1 to R4 between two dummy segments, each 1 um x 60 um
# They are the preamp loads' unit, drawn in the same direction. R1's top is SENSE, level
# with the SENSE line above the mirror.
set segments 6
set segment_pitch 1.48
set segment_length 60
set sense_y [expr {[stripe $fingers] + 1.86}]
set resistor_x 12.2
set resistor_y [expr {$sense_y - 31.0}]
place_centred sky130_fd_pr__res_high_po_0p69 string $resistor_x $resistor_y w 1.0 wmin 1.0 wmax 1.0 l $segment_length nx $segments guard 1 viagl 100 viagr 100
proc segment_x {index} {
    global resistor_x segments segment_pitch
    expr {$resistor_x + ($index - ($segments - 1) / 2.0) * $segment_pitch}
}
set head_top [expr {$resistor_y + $segment_length / 2.0 + 0.3}]
set head_bottom [expr {$resistor_y - $segment_length / 2.0 - 0.3}]

# Join R1 to R4 in series, R4 to the right dummy
foreach {left end} {1 bottom 2 top 3 bottom 4 top} {
    set x1 [expr {[segment_x $left] - 0.45}]
    set x2 [expr {[segment_x [expr {$left + 1}]] + 0.45}]
    if {$end eq "top"} {
        rect metal1 $x1 $head_top $x2 [expr {$head_top + 1.4}]
    } else {
        rect metal1 $x1 [expr {$head_bottom - 1.4}] $x2 $head_bottom
    }
}

# Tie both ends of the dummies to the guard ring
foreach {index side} [list 0 -1 [expr {$segments - 1}] 1] {
    set x [segment_x $index]
    set outer [expr {$x + $side * 1.1}]
    rect metal1 [expr {min($x, $outer)}] $head_top [expr {max($x, $outer)}] [expr {$head_top + 1.4}]
    rect metal1 [expr {min($x, $outer)}] [expr {$head_bottom - 1.4}] [expr {max($x, $outer)}] $head_bottom
}

# Run SENSE up past the mirror and across to the top of R1
set x [segment_x 1]
set sense_x [expr {-$bus(SENSE)}]
via1 $x $sense_y
rect metal2 [expr {$sense_x - 0.16}] [stripe [lindex $drain(SENSE) 0]] [expr {$sense_x + 0.16}] [expr {$sense_y + 0.16}]
rect metal2 [expr {$sense_x - 0.16}] [expr {$sense_y - 0.16}] $x [expr {$sense_y + 0.16}]
tag SENSE metal2 [expr {$x - 0.16}] [expr {$sense_y - 0.16}] [expr {$x + 0.16}] [expr {$sense_y + 0.16}]

# Diode M3 below the mirror, its drain under M2's drain
set nbias_x -2.5
set diode_y [expr {[stripe 0] - 4.96}]
set diode_x [expr {$nbias_x + 1.145}]
place_centred sky130_fd_pr__nfet_01v8 diode $diode_x $diode_y w 4 l 2 nf 1 guard 1 botc 0 viagr 100
set drain_x [expr {$diode_x - 1.145}]
rect metal1 [expr {$drain_x - 0.115}] [expr {$diode_y + 1.8}] [expr {$diode_x - 0.9}] [expr {$diode_y + 2.39}]
rect metal1 [expr {$diode_x + 1.03}] [expr {$diode_y - 0.3}] [expr {$diode_x + 1.8}] [expr {$diode_y + 0.3}]

# Drop NBIAS from M2's drain to the diode on metal3
set y [stripe 6]
via1 $nbias_x $y
via2 $nbias_x $y
via1 $drain_x $diode_y
via2 $drain_x $diode_y
rect metal3 [expr {$drain_x - 0.19}] $diode_y [expr {$drain_x + 0.19}] $y
tag NBIAS metal3 [expr {$drain_x - 0.19}] [expr {$diode_y - 0.19}] [expr {$drain_x + 0.19}] [expr {$diode_y + 0.19}]

# Join the diode's guard ring to the string's
set string_left [expr {[segment_x 0] - 1.1}]
rect metal1 [expr {$diode_x + 1.7}] [expr {$diode_y - 0.3}] $string_left [expr {$diode_y + 0.3}]
tag VSS metal1 [expr {$diode_x + 3.0}] [expr {$diode_y - 0.3}] [expr {$diode_x + 3.6}] [expr {$diode_y + 0.3}]

# Write the layout, with the device cells beside the .mag
file mkdir $output
select top cell
gds write $output/bias.gds
set here [pwd]
cd $output
writeall force
cd $here
puts "wrote $output/bias.gds"
quit -noprompt
