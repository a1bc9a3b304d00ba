# oursarcal reset switch, both widths

set output build/layout
source layout/draw.tcl
units microns

cellname rename (UNNAMED) $cell

# Rows and columns
# A single finger of L = 0.15 um has its diffusion contacts 0.22 um either side of the
# gate and its guard ring 0.705 um out. The PMOS n-wells need 3.6 um column pitch.
set column_pitch 3.6
set stages {{MP1 MN1} {MP2 MN2} {MP4 MN4}}
set nmos_high 0
set pmos_high 0
foreach stage $stages {
    lassign $stage p n
    set nmos_high [expr {max($nmos_high, $width($n) / 2.0)}]
    set pmos_high [expr {max($pmos_high, $width($p) / 2.0)}]
}
set nmos_high [expr {max($nmos_high, 1.0)}]
set gap_low [expr {$nmos_high + 0.87}]
set pmos_y [expr {$gap_low + 1.6 + 1.1 + $pmos_high}]
set wire_y [expr {$gap_low + 0.8}]
set vdd_y [expr {$pmos_y + $pmos_high + 1.2}]
set vss_y [expr {-$gap_low - 0.6}]

# Gate drive of three inverters, each a PMOS over an NMOS
# Sources are on the left, tied to the guard ring, and drains on the right, joined on
# metal2 at x + 0.7. The gates are joined on metal1 between the rows, where each input lands.
set column 0
foreach stage $stages {
    lassign $stage p n
    set x [expr {$column * $column_pitch}]
    set drain($column) [expr {$x + 0.7}]
    set gate_x($column) $x
    place_centred sky130_fd_pr__pfet_01v8 $p $x $pmos_y w $width($p) l 0.15 nf 1 guard 1 viagl 100
    place_centred sky130_fd_pr__nfet_01v8 $n $x 0 w $width($n) l 0.15 nf 1 guard 1 viagl 100
    foreach {y ring rail} [list $pmos_y [expr {$pmos_y + $width($p) / 2.0 + 0.5}] $vdd_y 0 [expr {-$width($n) / 2.0 - 0.5}] $vss_y] {
        hbar metal1 [expr {$x - 0.8}] [expr {$x - 0.2}] $y 0.15
        vbar metal1 [expr {$x - 0.79}] $ring $rail 0.115
        via1 [expr {$x + 0.22}] $y
        hbar metal2 [expr {$x + 0.22}] $drain($column) $y 0.16
    }
    vbar metal2 $drain($column) 0 $pmos_y 0.16

    # Widen the unused gate contacts to the minimum metal1 area
    vbar metal1 $x [expr {$pmos_y + $width($p) / 2.0 + 0.205}] [expr {$pmos_y + $width($p) / 2.0 + 0.6}] 0.145
    vbar metal1 $x [expr {-$width($n) / 2.0 - 0.16}] [expr {-$width($n) / 2.0 - 0.55}] 0.145
    vbar metal1 $x [expr {$width($n) / 2.0 + 0.16}] [expr {$pmos_y - $width($p) / 2.0 - 0.205}] 0.145
    via1 $x $wire_y
    incr column
}

# Chain the inverters
hbar metal2 [expr {-$column_pitch / 2.0}] 0 $wire_y 0.16
tag RESET metal2 [expr {-$column_pitch / 2.0}] [expr {$wire_y - 0.16}] [expr {-$column_pitch / 2.0 + 0.32}] [expr {$wire_y + 0.16}]
hbar metal2 $drain(0) $gate_x(1) $wire_y 0.16
hbar metal2 $drain(1) $gate_x(2) $wire_y 0.16

# Switch MN3 and its dummy MN5 on one diffusion, 2 um fingers
# The dummy takes the left fingers, so every finger left of the switch's first one is on
# NODE. Odd fingers have their gate contact at the bottom and even ones at the top.
set fingers [expr {$dummy_fingers + $switch_fingers}]
set finger_pitch 0.48
set first_stripe [expr {$drain(2) + 3.3}]
set switch_x [expr {$first_stripe + $fingers * $finger_pitch / 2.0}]
place_centred sky130_fd_pr__nfet_01v8 switch $switch_x 0 w 2 l 0.15 nf $fingers guard 1 viagb 100
proc stripe {index} {
    global first_stripe finger_pitch
    expr {$first_stripe + $index * $finger_pitch}
}
proc finger {index} {
    global first_stripe finger_pitch
    expr {$first_stripe + ($index - 0.5) * $finger_pitch}
}
set last_stripe [stripe $fingers]

# Join each group's gate contacts along the top and the bottom
set strip_y 1.275
set gate_net(dummy) {}
set gate_net(switch) {}
for {set index 1} {$index <= $fingers} {incr index} {
    set group [expr {$index <= $dummy_fingers ? "dummy" : "switch"}]
    set side [expr {$index % 2 ? -1 : 1}]
    lappend contacts($group,$side) [finger $index]
}
set hook_x [expr {$first_stripe - 1.0}]
foreach group {dummy switch} {
    foreach side {-1 1} {
        if {![info exists contacts($group,$side)]} continue
        set low [expr {[lindex $contacts($group,$side) 0] - 0.145}]
        set high [expr {[lindex $contacts($group,$side) end] + 0.145}]
        if {$group eq "dummy"} {set low [expr {$hook_x - 0.16}]}
        hbar metal1 $low $high [expr {$side * $strip_y}] 0.115
    }
}

# Close the dummy's gate around the left end, outside the guard ring
vbar metal1 $hook_x -1.39 1.39 0.16
via1 $hook_x 0.5
hbar metal2 $drain(2) $hook_x 0.5 0.16

# NODE and VCM on metal2 through the fingers and out to the right
set port_x [expr {$last_stripe + 1.6}]
for {set index 0} {$index <= $fingers} {incr index} {
    set on_node [expr {$index <= $dummy_fingers || ($index - $dummy_fingers) % 2 == 0}]
    via1 [stripe $index] [expr {$on_node ? -0.5 : 0.5}]
}
hbar metal2 $first_stripe $port_x -0.5 0.16
hbar metal2 [stripe [expr {$dummy_fingers + 1}]] $port_x 0.5 0.16
tag NODE metal2 [expr {$port_x - 0.32}] -0.66 $port_x -0.34
tag VCM metal2 [expr {$port_x - 0.32}] 0.34 $port_x 0.66

# Bring the switch gate from the second inverter on metal3, to the top contacts from above
# and to the bottom contacts around the left end, so that it never crosses NODE
set top_x [lindex $contacts(switch,1) [expr {[llength $contacts(switch,1)] / 2}]]
set bottom_x [lindex $contacts(switch,-1) [expr {[llength $contacts(switch,-1)] / 2}]]
set contact_y [expr {$strip_y + 0.045}]
set turn_x [expr {$first_stripe - 1.6}]
set low_y [expr {$vss_y - 0.5}]
via2 [expr {$gate_x(2) - 0.8}] $wire_y
foreach {x y} [list $top_x $contact_y $bottom_x -$contact_y] {
    via1 $x $y
    via2 $x $y
}
route metal3 0.19 [expr {$gate_x(2) - 0.8}] $wire_y $top_x $wire_y $top_x $contact_y
route metal3 0.19 $turn_x $wire_y $turn_x $low_y $bottom_x $low_y $bottom_x -$contact_y

# Rails
set left [expr {-$column_pitch / 2.0}]
hbar metal1 $left $drain(2) $vdd_y 0.3
hbar metal1 $left $port_x $vss_y 0.3
vbar metal1 $switch_x $vss_y -1.8 0.3
tag VDD metal1 $left [expr {$vdd_y - 0.3}] [expr {$left + 0.6}] [expr {$vdd_y + 0.3}]
tag VSS metal1 $left [expr {$vss_y - 0.3}] [expr {$left + 0.6}] [expr {$vss_y + 0.3}]

# Write the layout, with the device cells beside the .mag
file mkdir $output
select top cell
gds write $output/$cell.gds
set here [pwd]
cd $output
writeall force
cd $here
puts "wrote $output/$cell.gds"
quit -noprompt
