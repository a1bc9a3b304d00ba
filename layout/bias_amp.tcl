# oursarcal bias loop amplifier

set output build/layout
source layout/draw.tcl
units microns

cellname rename (UNNAMED) bias_amp

# Pair and mirror, one above the other on x = 0
# Both are two fingers on one diffusion with the shared node in the middle, so each half
# sees the same surroundings. The generator's finger pitch is L + 0.29 um.
set pair_y 0
set pair_half 2.0
set pair_pitch 1.29
place_centred sky130_fd_pr__nfet_01v8_lvt pair 0 $pair_y w 4 l 1 nf 2 guard 1 viagl 100 viagr 100
set mirror_y 6.2
set mirror_half 1.0
set mirror_pitch 2.29
place_centred sky130_fd_pr__pfet_01v8_lvt mirror 0 $mirror_y w 2 l 2 nf 2 guard 1 viagt 100

# Tail resistor
# R1 is 30 straight segments of 20 um in series, so the extracted length is 600 um exactly.
# An even count puts both ends at the bottom, next to the pair.
set segments 30
set segment_length 20
set segment_pitch 0.83
set resistor_x 17.6
set resistor_y 9.86
place_centred sky130_fd_pr__res_high_po_0p35 tail_resistor $resistor_x $resistor_y w 0.35 l $segment_length nx $segments guard 1 viagl 100 viagr 100
proc segment_x {index} {
    global resistor_x segments segment_pitch
    expr {$resistor_x + ($index - ($segments - 1) / 2.0) * $segment_pitch}
}
set head_top [expr {$resistor_y + $segment_length / 2.0 + 0.3}]
set head_bottom [expr {$resistor_y - $segment_length / 2.0 - 0.3}]
for {set index 0} {$index < $segments - 1} {incr index} {
    set x1 [expr {[segment_x $index] - 0.125}]
    set x2 [expr {[segment_x [expr {$index + 1}]] + 0.125}]
    if {$index % 2 == 0} {
        rect metal1 $x1 $head_top $x2 [expr {$head_top + 1.4}]
    } else {
        rect metal1 $x1 [expr {$head_bottom - 1.4}] $x2 $head_bottom
    }
}

# Tie the far end of R1 to the guard ring
set x [segment_x [expr {$segments - 1}]]
rect metal1 [expr {$x - 0.125}] [expr {$head_bottom - 1.4}] [expr {$x + 0.74}] $head_bottom

# Join the tail to the pair's shared source
set x [segment_x 0]
set y [expr {$head_bottom - 1.0}]
via1 0 [expr {$pair_y - 1.0}]
via1 $x $y
rect metal2 -0.16 [expr {$pair_y - 1.16}] [expr {$x + 0.16}] [expr {$pair_y - 0.84}]
rect metal2 [expr {$x - 0.16}] [expr {$pair_y - 1.16}] [expr {$x + 0.16}] $y

# Join the pair's guard ring to the resistor's
set ring_right [expr {$pair_pitch + 0.485 + 0.2}]
set resistor_left [expr {[segment_x 0] - 0.655 - 0.1}]
rect metal1 $ring_right [expr {$pair_y + 1.2}] $resistor_left [expr {$pair_y + 1.8}]
tag VSS metal1 [expr {$ring_right + 0.4}] [expr {$pair_y + 1.2}] [expr {$ring_right + 1.0}] [expr {$pair_y + 1.8}]

# Join the mirror's gates along the top contacts and tie them to its left drain
set gate_low [expr {$mirror_y + $mirror_half + 0.205}]
set gate_high [expr {$mirror_y + $mirror_half + 0.435}]
rect metal1 [expr {-$mirror_pitch / 2.0 - 0.98}] $gate_low [expr {$mirror_pitch / 2.0 + 0.98}] $gate_high
rect metal1 [expr {-$mirror_pitch - 0.115}] [expr {$mirror_y + $mirror_half - 0.2}] [expr {-$mirror_pitch / 2.0 - 0.98}] $gate_high

# Join the drains to the pair, the mirror node on the left and OUT on the right
set jog_y [expr {($pair_y + $pair_half + $mirror_y - $mirror_half) / 2.0}]
foreach side {-1 1} {
    set top_x [expr {$side * $mirror_pitch}]
    set bottom_x [expr {$side * $pair_pitch}]
    set bottom_y [expr {$pair_y + 1.0}]
    via1 $top_x $mirror_y
    via1 $bottom_x $bottom_y
    rect metal2 [expr {$top_x - 0.16}] $jog_y [expr {$top_x + 0.16}] $mirror_y
    rect metal2 [expr {min($top_x, $bottom_x) - 0.16}] [expr {$jog_y - 0.16}] [expr {max($top_x, $bottom_x) + 0.16}] [expr {$jog_y + 0.16}]
    rect metal2 [expr {$bottom_x - 0.16}] $bottom_y [expr {$bottom_x + 0.16}] $jog_y
}

# Bring OUT up past the mirror
set top_edge [expr {$mirror_y + $mirror_half + 2.4}]
rect metal2 [expr {$mirror_pitch - 0.16}] $mirror_y [expr {$mirror_pitch + 0.16}] $top_edge
tag OUT metal2 [expr {$mirror_pitch - 0.16}] [expr {$top_edge - 0.4}] [expr {$mirror_pitch + 0.16}] $top_edge

# Tie the mirror's shared source to its guard ring
set ring_y [expr {$mirror_y + $mirror_half + 0.83}]
via1 0 $mirror_y
via1 0 $ring_y
rect metal2 -0.16 $mirror_y 0.16 $ring_y
rect metal1 -0.6 [expr {$ring_y - 0.115}] 0.6 [expr {$ring_y + 0.115}]
tag VDD metal1 -0.6 [expr {$ring_y - 0.115}] 0.6 [expr {$ring_y + 0.115}]

# Inputs from the pair's bottom gate contacts, across its guard ring
set bottom_edge [expr {$pair_y - $pair_half - 1.6}]
foreach {port x} [list INP [expr {-$pair_pitch / 2.0}] INN [expr {$pair_pitch / 2.0}]] {
    rect metal1 [expr {$x - 0.16}] $bottom_edge [expr {$x + 0.16}] [expr {$pair_y - $pair_half - 0.16}]
    via1 $x [expr {$bottom_edge + 0.16}]
    tag $port metal2 [expr {$x - 0.16}] $bottom_edge [expr {$x + 0.16}] [expr {$bottom_edge + 0.32}]
}

# Write the layout, with the device cells beside the .mag
file mkdir $output
select top cell
gds write $output/bias_amp.gds
set here [pwd]
cd $output
writeall force
cd $here
puts "wrote $output/bias_amp.gds"
quit -noprompt
