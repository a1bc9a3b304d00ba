# oursarcal preamp output equaliser

set output build/layout
source layout/draw.tcl
units microns

# Via1 on a gate contact
# Its met1 is wide and flat, so that it keeps 0.14 um from the diffusion strips beside it.
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via3 with a met3 pad of the minimum met3 area
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

cellname rename (UNNAMED) equaliser

# Columns and levels
# C1 is 11.86 um wide with its bottom plate contact, and the output stack stands 1.69 um
# beyond it, so that eq's met3 riser between them keeps 0.4 um from the bottom plate.
set left -1.15
set cap_width 11.86
set ring_left [expr {$left + 0.3}]
set column(1) [expr {$ring_left + 5.24}]
set column(2) [expr {$column(1) + 2.4}]
set column(3) [expr {$column(2) + 2.4}]
set axis [expr {$left + $cap_width + 1.69}]
set vss_low 0.0
set vss_high 13.29
set vdd_low 5.9
set vdd_high 6.4
set track_low 2.9
set track_high 10.6

# Place the timer, inverters and NOR, a PMOS over an NMOS in each column
# Tier A holds MP1/MN1, MP2/MN2 and MP3/MN3 and tier B MP4/MN4, MP5/MN5 and MP6/MN6. Only
# column 2 has its drains on the right, so that no signal runs on the side of column 3 that
# faces the outputs. Each gate contact faces the channel between the rows, and the kit's
# ring closes in by 0.31 um on the side without one.
puts "placing the timer and gates"
set devices {
    MN1 nfet 1   1 A -1    MP1 pfet 1   1 A -1
    MN2 nfet 0.5 2 A 1     MP2 pfet 1   2 A 1
    MN3 nfet 0.5 3 A -1    MP3 pfet 1   3 A -1
    MN4 nfet 0.5 1 B 1     MP4 pfet 2   1 B 1
    MN5 nfet 0.5 2 B 1     MP5 pfet 2   2 B 1
    MN6 nfet 0.5 3 B -1    MP6 pfet 1   3 B -1
}
foreach {name type w index tier side} $devices {
    set x $column($index)
    switch [string index $type 0]$tier {
        nA {set bottom $vss_low; set height [expr {$w + 1.26}]; set diff_low 0.475; set pad [expr {$w + 0.75}]; set contacts {topc 1 botc 0 viagb 100}}
        pA {set height [expr {$w + 1.31}]; set bottom [expr {$vdd_low - $height}]; set diff_low 0.835; set pad 0.515; set contacts {topc 0 botc 1 viagt 100}}
        pB {set bottom $vdd_high; set height [expr {$w + 1.31}]; set diff_low 0.475; set pad [expr {$w + 0.795}]; set contacts {topc 1 botc 0 viagb 100}}
        nB {set height [expr {$w + 1.26}]; set bottom [expr {$vss_high - $height}]; set diff_low 0.785; set pad 0.51; set contacts {topc 0 botc 1 viagt 100}}
    }
    place_centred sky130_fd_pr__${type}_01v8 $name $x [expr {$bottom + $height / 2.0}] w $w l 0.15 nf 1 guard 1 {*}$contacts
    set low [expr {$bottom + $diff_low}]
    set device($name) [list $x [expr {$low + $w / 2.0}] $low [expr {$low + $w}] [expr {$bottom + $pad}] $side]
}

proc centre {name} {global device; lindex $device($name) 1}
proc pad_y {name} {global device; lindex $device($name) 4}
proc drain {name} {global device; expr {[lindex $device($name) 0] + [lindex $device($name) 5] * 0.22}}

# Tie the sources to their rails
# MP5's source is nor_mid.
foreach name {MN1 MN2 MN3 MP1 MP2 MP3 MP4 MP6 MN4 MN5 MN6} {
    lassign $device($name) x y low high pad side
    switch -glob $name {
        MN? {set end [expr {[string match {MN[123]} $name] ? $vss_low : $vss_high}]}
        MP? {set end [expr {[string match {MP[123]} $name] ? $vdd_low : $vdd_high}]}
    }
    set from [expr {$end < $y ? $low : $high}]
    vbar metal1 [expr {$x - $side * 0.22}] $from $end 0.115
}

# Join each column's gates
foreach {lower upper} {MN1 MP1 MN2 MP2 MN3 MP3 MP4 MN4 MP5 MN5 MP6 MN6} {
    vbar metal1 [lindex $device($lower) 0] [pad_y $lower] [pad_y $upper] 0.145
}

# Join the inverter outputs 0.6 um beside the gate
# late stays on narrow met1. Each fF on it adds about 0.18 ns to the pulse at slow, because
# MN2 pulls it down only as fast as ramp rises.
foreach name {MN1 MP1 MN3 MP3 MN4 MP5 MN5 MP6 MN6} {
    via1 [drain $name] [centre $name]
}
foreach {lower upper layer half} {MN2 MP2 metal1 0.085 MN3 MP3 metal2 0.16 MP5 MN5 metal2 0.16 MP6 MN6 metal2 0.16} {
    set x [expr {[lindex $device($lower) 0] + [lindex $device($lower) 5] * 0.6}]
    route $layer $half [drain $lower] [centre $lower] $x [centre $lower] $x [centre $upper] [drain $upper] [centre $upper]
}

# Land the gate inputs on the channel tracks
foreach {index y} [list 1 $track_low 2 $track_low 1 $track_high 2 $track_high] {
    via1 $column($index) $y
}

# Bring LATCH in from the left edge over R1
set latch_x [expr {$column(1) + 0.5}]
hbar metal2 $left $latch_x $track_high 0.16
vbar metal2 $latch_x $track_low $track_high 0.16
hbar metal2 $column(1) $latch_x $track_low 0.16
tag LATCH metal2 $left [expr {$track_high - 0.16}] [expr {$left + 0.3}] [expr {$track_high + 0.16}]

# Place R1 as four 8 um segments in series, both ends at the bottom
puts "placing R1"
set segments 4
set segment_pitch 0.83
place_centred sky130_fd_pr__res_high_po_0p35 R1 [expr {$ring_left + 1.985}] [expr {$vss_high / 2.0}] w 0.35 l 8 nx $segments guard 1 viagt 100 viagb 100
proc segment_x {index} {
    global ring_left segment_pitch
    expr {$ring_left + 0.74 + $index * $segment_pitch}
}
foreach {first y1 y2} [list 0 11.2 12.3 1 1.5 2.4 2 11.2 12.3] {
    rect metal1 [expr {[segment_x $first] - 0.125}] $y1 [expr {[segment_x [expr {$first + 1}]] + 0.125}] $y2
}

# Take charge from MP1's drain to the last segment
set charge_y [centre MP1]
hbar metal2 [drain MP1] [segment_x 3] $charge_y 0.16
vbar metal2 [segment_x 3] $charge_y 2.0 0.16
via1 [segment_x 3] 2.0
tag charge metal2 [expr {[segment_x 3] + 0.2}] [expr {$charge_y - 0.16}] [expr {[segment_x 3] + 0.5}] [expr {$charge_y + 0.16}]

# Run ramp from the first segment past MN1's drain to MP2/MN2
set ramp_y [centre MN1]
set ramp_x [expr {$column(2) - 0.6}]
via1 [segment_x 0] $ramp_y
hbar metal2 [segment_x 0] $ramp_x $ramp_y 0.16
vbar metal2 $ramp_x $ramp_y $track_low 0.16
hbar metal2 $ramp_x $column(2) $track_low 0.16
tag ramp metal2 [segment_x 1] [expr {$ramp_y - 0.16}] [expr {[segment_x 1] + 0.3}] [expr {$ramp_y + 0.16}]

# Chain late and late_b
# late_b climbs to tier B over MP5's source side.
set late_x [expr {$column(2) + 0.6}]
hbar metal1 $late_x $column(3) $track_low 0.085
tag late metal1 [expr {$late_x - 0.085}] 2.0 [expr {$late_x + 0.085}] 2.3
set late_b_x [expr {$column(3) - 0.6}]
set late_b_y 6.15
set climb_x [expr {$column(2) - 0.5}]
vbar metal2 $late_b_x [centre MP3] $late_b_y 0.1
route metal2 0.1 $late_b_x $late_b_y $climb_x $late_b_y $climb_x $track_high $column(2) $track_high
tag late_b metal2 [expr {$column(2) + 0.3}] [expr {$late_b_y - 0.1}] [expr {$column(2) + 0.6}] [expr {$late_b_y + 0.1}]

# Join MP4 and MP5 through nor_mid
set nor_y [centre MP4]
hbar metal1 [drain MP4] [expr {$column(2) - 0.22}] $nor_y 0.115
tag nor_mid metal1 [expr {$column(1) + 1.0}] [expr {$nor_y - 0.115}] [expr {$column(1) + 1.3}] [expr {$nor_y + 0.115}]

# Join MN4's drain to eq
set eq_x [expr {$column(2) + 0.6}]
hbar metal2 [drain MN4] $eq_x [centre MN4] 0.16
tag eq metal2 [expr {$eq_x - 0.16}] 9.8 [expr {$eq_x + 0.16}] 10.1
set eq_b_x [expr {$column(3) - 0.6}]
tag eq_b metal2 [expr {$eq_b_x - 0.16}] 9.2 [expr {$eq_b_x + 0.16}] 9.5

# Rails
# The bottom rail stops either side of MN8, whose ring side carries it under the stack.
set rail_end [expr {$column(3) + 0.9}]
hbar metal1 $left [expr {$axis - 0.9}] $vss_low 0.3
hbar metal1 [expr {$axis + 0.9}] [expr {$axis + 1.65}] $vss_low 0.3
hbar metal1 $left $rail_end $vss_high 0.3
rect metal1 $left [expr {$vdd_low - 0.15}] $rail_end [expr {$vdd_high + 0.15}]
tag VSS metal1 $left -0.3 [expr {$left + 0.6}] 0.3
tag VDD metal1 $left [expr {$vdd_low - 0.15}] [expr {$left + 0.6}] [expr {$vdd_high + 0.15}]

# Merge the wells of the three columns
rect nwell [expr {$column(1) - 1.055}] [expr {[lindex $device(MP1) 2] - 1.1}] [expr {$column(3) + 1.055}] [expr {[lindex $device(MP4) 3] + 1.1}]

# Stack the clamps, switch and its PMOS on one axis
# Every device has its OUTP diffusion left of the axis and its OUTN diffusion right of it, so
# the stack is its own mirror image but for the clamp gates. MN8 and MN9 share a ring side.
# Each row gives a ring's height and its diffusion and gate contact above its bottom side.
puts "placing the output stack"
set stack {
    MN8 sky130_fd_pr__nfet_01v8_lvt 1 0.5  0    2.26 0.785 0.51  {topc 0 botc 1 viagb 100}
    MN9 sky130_fd_pr__nfet_01v8_lvt 1 0.5  0    2.26 0.475 1.75  {topc 1 botc 0}
    MN7 sky130_fd_pr__nfet_01v8     2 0.15 0.44 3.26 0.475 2.75  {topc 1 botc 0}
    MP7 sky130_fd_pr__pfet_01v8     2 0.15 0.48 3.31 0.475 2.795 {topc 1 botc 0}
}
set bottom $vss_low
foreach {name model w l gap height diff_low pad contacts} $stack {
    set bottom [expr {$bottom + $gap}]
    place_centred $model $name $axis [expr {$bottom + $height / 2.0}] w $w l $l nf 1 guard 1 {*}$contacts
    set low [expr {$bottom + $diff_low}]
    set device($name) [list $axis [expr {$low + $w / 2.0}] $low [expr {$low + $w}] [expr {$bottom + $pad}] $bottom [expr {$bottom + $height}]]
    set bottom [expr {$bottom + $height}]
}

# Tie MN7's ring to MN9's on li, both sides alike
foreach side {-1 1} {
    set x1 [expr {$axis + $side * 0.705}]
    set x2 [expr {$axis + $side * 1.05}]
    rect locali [expr {min($x1, $x2)}] [expr {[lindex $device(MN9) 6] - 0.02}] [expr {max($x1, $x2)}] [expr {[lindex $device(MN7) 5] + 0.02}]
}

# Tie MP7's ring to MP6's on li and merge their wells
set strap_y [expr {[lindex $device(MP7) 5] - 0.1}]
rect locali [expr {$column(3) + 0.705}] [expr {$strap_y - 0.1}] [expr {$axis + 1.5}] [expr {$strap_y + 0.1}]
rect nwell [expr {$column(3) + 0.3}] [expr {[lindex $device(MP7) 5] - 0.265}] [expr {$axis - 1.0}] [expr {[lindex $device(MP4) 3] + 1.1}]

# Run OUTP and OUTN down the stack to the bottom edge
# The vias on the 0.15 um fingers sit 0.03 um out from their strips, so that the OUTP and
# OUTN pads keep met2 spacing across the gate.
set line_top [expr {[centre MP7] + 0.16}]
foreach {port side} {OUTP -1 OUTN 1} {
    set x [expr {$axis + $side * 0.5}]
    vbar metal2 $x -0.3 $line_top 0.15
    foreach {name offset} {MN8 0.395 MN9 0.395 MN7 0.25 MP7 0.25} {
        via1 [expr {$axis + $side * $offset}] [centre $name]
    }
    tag $port metal2 [expr {$x - 0.15}] -0.3 [expr {$x + 0.15}] 0.0
}

# Screen the outputs with VSS lines on met1 and met2
# The left line keeps the gates' wiring off OUTP. The right line, like the right halves of
# the VDD strap and of eq above MP7, only gives OUTN the same surroundings.
set screen_top [expr {[centre MP7] + 0.1}]
foreach side {-1 1} {
    set x [expr {$axis + $side * 1.5}]
    vbar metal2 $x $vss_low $screen_top 0.15
    vbar metal1 $x $vss_low $screen_top 0.15
    via1 $x $vss_low
}

# Tie the clamp gates, MN8's below to OUTP and MN9's above to OUTN
gate_via $axis [pad_y MN8]
hbar metal2 $axis [expr {$axis - 0.5}] [pad_y MN8] 0.16
gate_via $axis [pad_y MN9]
hbar metal2 $axis [expr {$axis + 0.5}] [pad_y MN9] 0.16

# Bring eq_b down the axis to MP7's gate
set feed_y 12.1
hbar metal2 $eq_b_x [expr {$axis + 0.9}] $feed_y 0.16
vbar metal2 $axis $feed_y [pad_y MP7] 0.16
gate_via $axis [pad_y MP7]

# Bring eq through MP6/MN6's gate, up on met3 and down the axis to MN7's gate
set riser_x [expr {$axis - 1.05}]
set top_y 12.6
via1 $eq_x $track_high
hbar metal1 $eq_x $riser_x $track_high 0.13
foreach x [list $riser_x [expr {$axis + 1.05}]] {
    via1 $x $track_high
    via2 $x $track_high
}
route metal3 0.2 $riser_x $track_high $riser_x $top_y [expr {$axis + 1.05}] $top_y [expr {$axis + 1.05}] $track_high
hbar metal1 [expr {$axis + 1.05}] [expr {$axis + 1.5}] $track_high 0.13
vbar metal3 $axis $top_y [pad_y MN7] 0.2
gate_via $axis [pad_y MN7]
via2 $axis [pad_y MN7]

# Place C1 over the timer and the gates
# capm keeps 1.34 um from other met3 and via2 0.1 um from capm, so the bottom plate is
# reached in its contact extension on the right. Magic counts the top plate's met4 over capm
# as wiring to the bottom plate, 9.5 fF at full cover, so the top contact covers a fifth.
puts "placing C1"
set cap_bottom 2.4
place_centred sky130_fd_pr__cap_mim_m3_1 C1 [expr {$left + $cap_width / 2.0}] [expr {$cap_bottom + 4.5}] w 10 l 8.6 ccov 20
set plate_x [expr {$left + 4.5}]
via2 $plate_x $ramp_y
via3 $plate_x $ramp_y
vbar metal4 $plate_x [expr {$ramp_y - 0.2}] [expr {$cap_bottom + 0.6}] 0.2
set bottom_plate_x [expr {$left + 11.5}]
via2 $bottom_plate_x [expr {$cap_bottom + 0.3}]
vbar metal2 $bottom_plate_x $vss_low [expr {$cap_bottom + 0.3}] 0.16
via1 $bottom_plate_x $vss_low

# Write the layout, with the device cells beside the .mag
file mkdir $output
select top cell
gds write $output/equaliser.gds
set here [pwd]
cd $output
writeall force
cd $here
puts "wrote $output/equaliser.gds"
quit -noprompt
