# oursarcal comparator preamp

# Pair units: two 50/1 fingers each, sources outside and the drain in the middle
set unit_pitch 4.00
set unit_width 3.23
set finger_w 50
set pattern {A B B A B A A B}
set output build/layout
source layout/draw.tcl

set gate_net(A) INP
set gate_net(B) INN
set drain_net(A) OUTN
set drain_net(B) OUTP

# Bus rows under the pair, met2, by lower edge
# OUTN and OUTP run 1 um apart between two source buses, so each output has the same
# neighbours and the two barely see each other.
set bus(source) -0.90
set bus(OUTN) -1.90
set bus(OUTP) -3.40
set bus(source2) -4.40
set bus_width 0.50

# Gate buses above the pair
set gate_bus(INP) 51.60
set gate_bus(INN) 52.60
set riser_top 53.10

# Loads and bleed sinks in the substrate right under the pair's well, so that OUTP and
# OUTN reach them in a few um. The tail has its own well under them.
set pair_ring {-21.5 -6.0 21.5 54.5}
set sub_ring {-10.0 -56.2 10.0 -8.0}
set res_x -4.20
set res_top -10.50
set res_length 40.00
set res_pitch 1.48
set bleed_x 5.70
set drop_x 5.00
set line_end 0.49

# Tail: eight 50/2 fingers in one row, its strips up to two buses and its gate pads below
set tail_ring {-12.0 -112.6 12.0 -58.2}
set tail_x -9.485
set tail_y -111.31
set tail_pitch 2.29
set tail_tap 10.20
set tail_bus(VDD) -60.00
set tail_bus(source) -59.20
set riser_x 14.50

proc place {device name x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$device $name {*}$args
}

# Strip of met1 0.26 wide, the width of a via1
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Via1 from a strip to the met2 bus whose lower edge is at bottom
proc via_at {x bottom} {
    rect via1 [expr {$x - 0.13}] [expr {$bottom + 0.12}] [expr {$x + 0.13}] [expr {$bottom + 0.38}]
}

# Via2 from a met2 bus whose lower edge is at bottom to a met3 riser
proc via2_at {x bottom} {
    rect via2 [expr {$x - 0.14}] [expr {$bottom + 0.11}] [expr {$x + 0.14}] [expr {$bottom + 0.39}]
}

# N-tap strip in a well, its li running on to the ring at y_end
proc well_tap {x y1 y2 y_end} {
    rect nsd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {min($y1, $y_end)}] [expr {$x + 0.085}] [expr {max($y2, $y_end)}]
}

# Tap ring on li with met1 over it, drawn by the kit's well or substrate ring
proc ring {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "well"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}]
    rect metal1 [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect viali [expr {$x1 + 0.5}] [expr {$y2 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
    rect viali [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}]
    rect viali [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}]
    rect viali [expr {$x2 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
}

# Start the layout
cellname rename (UNNAMED) preamp
lassign $pair_ring pair_ring_left pair_ring_bottom pair_ring_right pair_ring_top
lassign $sub_ring sub_left sub_bottom sub_right sub_top
lassign $tail_ring tail_ring_left tail_ring_bottom tail_ring_right tail_ring_top

# Place the pair with a dummy unit at each end and a well tap beside every unit
# The drains keep only their li strip. Met1 over them would add about 20 fF to each of OUTP
# and OUTN, mostly to the gates and sources beside them.
for {set k -1} {$k <= 8} {incr k} {
    set x [expr {($k - 4) * $unit_pitch + ($unit_pitch - $unit_width) / 2}]
    place sky130_fd_pr__pfet_01v8_lvt pair$k $x 0 w $finger_w l 1 nf 2 guard 0 topc 1 botc 0 full_metal 1 viasrc 0
    set unit_x($k) $x
}
for {set k -1} {$k <= 9} {incr k} {
    well_tap [expr {($k - 4) * $unit_pitch}] 0.31 50.31 $pair_ring_top
}

# Join each unit's gate pads and take them up to the gate buses
# Every riser runs to the top of both buses, so INP and INN carry the same metal.
for {set k -1} {$k <= 8} {incr k} {
    set x $unit_x($k)
    set centre [expr {$x + 1.615}]
    rect metal1 [expr {$x + 0.49}] 50.515 [expr {$x + 2.74}] 50.745
    if {$k < 0 || $k > 7} {
        rect metal1 [expr {$centre - 0.15}] 50.515 [expr {$centre + 0.15}] $pair_ring_top
        continue
    }
    rect metal1 [expr {$centre - 0.15}] 50.515 [expr {$centre + 0.15}] $riser_top
    via_at $centre $gate_bus($gate_net([lindex $pattern $k]))
}
set pair_left $unit_x(0)
set pair_right [expr {$unit_x(7) + $unit_width}]
foreach net {INP INN} {
    rect metal2 $pair_left $gate_bus($net) $pair_right [expr {$gate_bus($net) + $bus_width}]
    tag $net metal2 $pair_left $gate_bus($net) [expr {$pair_left + 0.5}] [expr {$gate_bus($net) + $bus_width}]
}

# Take the sources and drains down to the bus rows and the dummies to the ring
for {set k -1} {$k <= 8} {incr k} {
    foreach offset {0.325 1.615 2.905} role {source drain source} {
        set centre [expr {$unit_x($k) + $offset}]
        set top 0.31
        if {$role eq "drain"} {
            rect locali [expr {$centre - 0.085}] -0.35 [expr {$centre + 0.085}] 0.5
            rect viali [expr {$centre - 0.085}] -0.30 [expr {$centre + 0.085}] -0.13
            set top -0.05
        }
        if {$k < 0 || $k > 7} {
            strip $centre $pair_ring_bottom $top
            continue
        }
        if {$role eq "drain"} {
            set net $drain_net([lindex $pattern $k])
            strip $centre $bus($net) $top
            via_at $centre $bus($net)
        } else {
            strip $centre $bus(source2) $top
            via_at $centre $bus(source)
            via_at $centre $bus(source2)
        }
    }
}
foreach net {source OUTN OUTP source2} {
    rect metal2 $pair_left $bus($net) $pair_right [expr {$bus($net) + $bus_width}]
}
tag OUTN metal2 $pair_left $bus(OUTN) [expr {$pair_left + 0.5}] [expr {$bus(OUTN) + $bus_width}]
tag OUTP metal2 [expr {$pair_right - 0.5}] $bus(OUTP) $pair_right [expr {$bus(OUTP) + $bus_width}]

# Draw the pair's well ring
ring well $pair_ring_left $pair_ring_bottom $pair_ring_right $pair_ring_top
tag VDD metal1 -0.5 [expr {$pair_ring_top - 0.15}] 0.5 [expr {$pair_ring_top + 0.15}]

# Place the loads: six strips, a dummy at each end, R1 in strips 1 and 4, R2 in 2 and 3
# Each load is two 40 um segments in series, so its second head adds about 1.3% to the
# resistance of the schematic's single 80 um strip.
set res_y [expr {$res_top - $res_length - 4.16}]
place sky130_fd_pr__res_high_po_0p69 loads $res_x $res_y w 1.0 wmin 1.0 wmax 1.0 l $res_length nx 6 guard 0 full_metal 1
for {set i 0} {$i < 6} {incr i} {
    set strip_x($i) [expr {$res_x + $i * $res_pitch + 0.5}]
}
set pad_top [expr {$res_top - 0.03}]
set pad_bottom [expr {$res_y + 0.03}]

# Place the bleed sinks, mirrored, drains outside
set bleed_y [expr {$res_top - 10.57}]
place sky130_fd_pr__nfet_01v8 bleedn [expr {-$bleed_x - 2.58}] $bleed_y w 10 l 2 nf 1 guard 0 topc 0 botc 1 full_metal 1
place sky130_fd_pr__nfet_01v8 bleedp $bleed_x $bleed_y w 10 l 2 nf 1 guard 0 topc 0 botc 1 full_metal 1

# Drop OUTN and OUTP on met3 to a met2 line each above the loads
# The lines are mirror images, each from beyond a bleed drain to 0.49 um short of the centre.
set line_y [expr {$res_top + 0.8}]
foreach net {OUTN OUTP} sign {-1 1} {
    set x [expr {$sign * $drop_x}]
    rect metal3 [expr {$x - 0.2}] $line_y [expr {$x + 0.2}] [expr {$bus($net) + $bus_width}]
    via2_at $x $bus($net)
    via2_at $x $line_y
    set outer [expr {$sign * ($bleed_x + 2.8)}]
    set inner [expr {$sign * $line_end}]
    rect metal2 [expr {min($outer, $inner)}] $line_y [expr {max($outer, $inner)}] [expr {$line_y + $bus_width}]
}

# Join the load tops: R1 to OUTN, R2 to OUTP, the rest to the ring
foreach i {0 1 2 3 4 5} net {VSS OUTN VSS OUTP VSS VSS} {
    set x $strip_x($i)
    if {$net eq "VSS"} {
        strip $x [expr {$pad_top - 0.5}] $sub_top
    } else {
        strip $x [expr {$pad_top - 0.5}] [expr {$line_y + $bus_width}]
        via_at $x $line_y
    }
}

# Join the bleed drains to the lines and their sources to the ring
foreach x [list [expr {-$bleed_x - 2.435}] [expr {$bleed_x + 2.435}]] {
    strip $x [expr {$res_top - 0.5}] [expr {$line_y + $bus_width}]
    via_at $x $line_y
}
foreach x [list [expr {-$bleed_x - 0.145}] [expr {$bleed_x + 0.145}]] {
    strip $x [expr {$res_top - 0.5}] $sub_top
}

# Join the bleed gates on NBIAS under the sinks
set nbias_y [expr {$bleed_y - 1.0}]
foreach x [list [expr {-$bleed_x - 1.29}] [expr {$bleed_x + 1.29}]] {
    rect metal1 [expr {$x - 0.15}] $nbias_y [expr {$x + 0.15}] [expr {$bleed_y + 0.28}]
    via_at $x $nbias_y
}
rect metal2 [expr {-$bleed_x - 1.6}] $nbias_y [expr {$bleed_x + 1.6}] [expr {$nbias_y + $bus_width}]
tag NBIAS metal2 -0.2 $nbias_y 0.2 [expr {$nbias_y + $bus_width}]

# Link the load bottoms: R2 on met1 between its strips, R1 on met2 across it
rect metal1 [expr {$strip_x(2) - 0.45}] $pad_bottom [expr {$strip_x(3) + 0.45}] [expr {$pad_bottom + 0.4}]
set link_y [expr {$pad_bottom + 1.2}]
foreach i {1 4} {
    via_at $strip_x($i) $link_y
}
rect metal2 [expr {$strip_x(1) - 0.15}] $link_y [expr {$strip_x(4) + 0.15}] [expr {$link_y + $bus_width}]
foreach i {0 5} {
    strip $strip_x($i) $sub_bottom [expr {$pad_bottom + 0.5}]
}

# Draw the substrate ring
ring substrate $sub_left $sub_bottom $sub_right $sub_top
tag VSS metal1 -0.5 [expr {$sub_bottom - 0.15}] 0.5 [expr {$sub_bottom + 0.15}]

# Place the tail with a well tap on each side
place sky130_fd_pr__pfet_01v8_lvt tail $tail_x $tail_y w $finger_w l 2 nf 8 guard 0 topc 0 botc 1 full_metal 1
rect metal1 [expr {$tail_x + 0.49}] [expr {$tail_y + 0.065}] [expr {$tail_x + 18.48}] [expr {$tail_y + 0.295}]
tag BIAS metal1 -0.2 [expr {$tail_y + 0.065}] 0.2 [expr {$tail_y + 0.295}]
foreach x [list -$tail_tap $tail_tap] {
    well_tap $x [expr {$tail_y + 0.5}] [expr {$tail_y + 50.5}] $tail_ring_bottom
}

# Take the tail up to its buses: the outer and every second region to VDD, the rest to source
for {set j 0} {$j <= 8} {incr j} {
    set centre [expr {$tail_x + 0.325 + $j * $tail_pitch}]
    set net [expr {$j % 2 ? "source" : "VDD"}]
    strip $centre [expr {$tail_y + 50.5}] [expr {$tail_bus($net) + $bus_width}]
    via_at $centre $tail_bus($net)
}
rect metal2 [expr {$tail_ring_left - 0.15}] $tail_bus(VDD) [expr {$tail_ring_right + 0.15}] [expr {$tail_bus(VDD) + $bus_width}]
via_at $tail_ring_left $tail_bus(VDD)
via_at $tail_ring_right $tail_bus(VDD)

# Draw the tail's well ring and join it to the pair's ring
ring well $tail_ring_left $tail_ring_bottom $tail_ring_right $tail_ring_top
foreach x [list $tail_ring_left $tail_ring_right] {
    rect metal1 [expr {$x - 0.15}] $tail_ring_top [expr {$x + 0.15}] $pair_ring_bottom
}

# Rise from the tail's source bus to the pair's on met3, one riser each side
rect metal2 [expr {-$riser_x - 0.2}] $tail_bus(source) [expr {$riser_x + 0.2}] [expr {$tail_bus(source) + $bus_width}]
foreach x [list -$riser_x $riser_x] {
    rect metal3 [expr {$x - 0.2}] $tail_bus(source) [expr {$x + 0.2}] [expr {$bus(source2) + $bus_width}]
    via2_at $x $tail_bus(source)
    via2_at $x $bus(source2)
}

# Write the layout
file mkdir $output
select top cell
gds write $output/preamp.gds
save $output/preamp.mag
puts "wrote $output/preamp.gds"
quit -noprompt
