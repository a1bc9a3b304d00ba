# oursarcal StrongARM latch

set output build/layout
source layout/draw.tcl

# Levels in um
# The NMOS row hangs from its diffusion tops and the PMOS row stands on its diffusion
# bottoms, so that every gate pad faces the routing channel between them.
set vcm_bus 0.6
set vss_rail 1.45
set nmos_top 4.0
set landing 4.85
set track_first 5.5
set track_pitch 0.6
set pmos_bottom 10.0
set vdd_rail 14.55
set pair_centre 23.6
set left -18.4
set right 15.5

# Channel tracks, counted up from the NMOS row
# The order reads the same from both ends once outn and outp, q and qb are swapped, so each
# of outn and outp has its mirror's neighbours. discharge therefore takes both outer tracks:
# NMOS pins use the lower and PMOS pins the upper one.
array set track_row {discharge {0 6} q 1 outn 2 RESET 3 outp 4 qb 5 latch_b 0 latch_buf 0 LATCH 0 COMP 0}
array set track_end {LATCH left RESET right COMP right}

# Tracks that cross the input risers run out to the same distance on both sides, so that
# INP and INN see the same edges of RESET, discharge and qb.
set mirrored {RESET discharge qb}

# Via2 pads here are 0.40 um square
set via2_pad 0.20

# Tap strip with its contacts, li and met1
proc tap {kind x1 x2 y} {
    rect ${kind}subdiff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${kind}subdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Place a kit device with its origin at x y
proc place {name model origin_x origin_y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args guard 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $origin_x] [format %.3fum $origin_y]
    identify $name
}

# Place a one-finger transistor of a row
# dside is +1 with the drain right of the gate and -1 with it left. An NMOS gets its gate
# pad on top and a PMOS below, both towards the channel.
proc device {name row w l x dside} {
    global device nmos_top pmos_bottom
    if {$row eq "N"} {
        place $name nfet_01v8 $x [expr {$nmos_top - $w / 2.0 + 0.155}] w $w l $l nf 1 topc 1 botc 0
        set bottom [expr {$nmos_top - $w}]
    } else {
        place $name pfet_01v8 $x [expr {$pmos_bottom + $w / 2.0 - 0.18}] w $w l $l nf 1 topc 0 botc 1
        set bottom $pmos_bottom
    }
    set device($name) [list $row $w $l $x $dside $bottom [expr {$bottom + $w}]]
}

proc strip {name terminal} {
    global device
    lassign $device($name) row w l x dside
    set offset [expr {$l / 2.0 + 0.145}]
    if {$terminal eq "S"} {set dside [expr {-$dside}]}
    expr {$x + $dside * $offset}
}

# Channel pins
# Each pin is a met1 column from a device into the channel: a gate pad, or a drain that
# steps out beside the gate pad. A pin's edge is where its column leaves the device.
set pins {}
proc gate_pin {net name} {
    global device pins
    lassign $device($name) row w l x dside bottom top
    set half [expr {$l < 0.3 ? 0.145 : $l / 2.0 - 0.02}]
    if {$row eq "N"} {set edge [expr {$top + 0.3}]} else {set edge [expr {$bottom - 0.3}]}
    lappend pins [list $net $x $half $row $edge]
}

proc drain_pin {net name} {
    global device pins
    lassign $device($name) row w l x dside bottom top
    set column [expr {$x + $dside * 0.52}]
    set inner [strip $name D]
    set low [expr {min($column, $inner) - 0.115}]
    set high [expr {max($column, $inner) + 0.115}]
    if {$row eq "N"} {
        rect metal1 $low [expr {$top - 0.3}] $high $top
        set edge [expr {$top - 0.3}]
    } else {
        rect metal1 $low $bottom $high [expr {$bottom + 0.3}]
        set edge [expr {$bottom + 0.3}]
    }
    lappend pins [list $net $column 0.115 $row $edge]
    return $column
}

# Source strips run away from the channel to their rail
proc source_to_rail {name} {
    global device vss_rail vdd_rail
    lassign $device($name) row w l x dside bottom top
    set s [strip $name S]
    if {$row eq "N"} {
        rect metal1 [expr {$s - 0.115}] $vss_rail [expr {$s + 0.115}] $bottom
    } else {
        rect metal1 [expr {$s - 0.115}] $top [expr {$s + 0.115}] $vdd_rail
    }
}

# Start the layout
cellname rename (UNNAMED) latch

# Place the clock buffer, the NOR latch, the output driver and the latch core
# Each PMOS stands over the NMOS that shares its gate, so most nets cross the channel
# as straight columns.
foreach {name row w l x dside} {
    M1 P 1 0.15 -17.4 1     M2 N 0.5 0.15 -17.4 1
    M3 P 2 0.15 -15.8 1     M4 N 1 0.15 -15.8 1
    M5 P 4 0.15 -14.2 1     M6 N 2 0.15 -14.2 1
    M28 N 1 0.15 -12.08 -1
    M19 P 2 0.15 -8.8 -1    M21 N 0.5 0.15 -8.8 -1
    M18 P 2 0.15 -7.2 -1    M20 N 0.5 0.15 -7.2 -1
    M16 N 1 0.15 -5.6 1
    M14 N 1 0.15 -4.0 1
    M10 P 4 0.15 -2.36 1    M12 N 1 0.15 -2.36 1
    M7 P 1 0.5 0.0 -1
    M11 P 4 0.15 2.36 -1    M13 N 1 0.15 2.36 -1
    M15 N 1 0.15 4.0 -1
    M17 N 1 0.15 5.6 -1
    M22 P 2 0.15 7.2 1      M24 N 0.5 0.15 7.2 1
    M23 P 2 0.15 8.8 1      M25 N 0.5 0.15 8.8 1
    M29 N 1 0.15 12.08 1
    M26 P 2 0.15 14.2 1     M27 N 1 0.15 14.2 1
} {
    device $name $row $w $l $x $dside
}

# Tie sources to the rails
foreach name {M1 M2 M3 M4 M5 M6 M21 M18 M20 M12 M16 M14 M7 M15 M17 M13 M22 M24 M25 M26 M27} {
    source_to_rail $name
}

# Connect gates and drains to the channel
foreach {net name} {
    LATCH M1 LATCH M2 latch_b M3 latch_b M4 latch_buf M5 latch_buf M6
    RESET M28 RESET M29
    qb M19 qb M21 outn M18 outn M20 outp M10 outp M12
    discharge M16 discharge M14 discharge M7 discharge M15 discharge M17
    outn M11 outn M13 outp M22 outp M24 q M23 q M25 qb M26 qb M27
} {
    gate_pin $net $name
}
foreach {net name} {
    latch_b M1 latch_b M2 latch_buf M3 latch_buf M4 discharge M5 discharge M6
    q M19 q M21 outn M10 outn M12 outn M16
    outp M17 outp M11 outp M13 qb M23 qb M25 COMP M26 COMP M27
} {
    drain_pin $net $name
}
set inp_column [drain_pin INP M28]
set inn_column [drain_pin INN M29]
set xn_column [drain_pin xn M14]
set xp_column [drain_pin xp M15]

# Join each NOR gate's lone NMOS drain to its twin under the channel
# A pin of its own would climb past outp on one side only, so M20 and M24 reach the drain
# columns of M21 and M25 on met2 at the landing level instead.
foreach {lone twin} {M20 M21 M24 M25} {
    lassign $device($lone) row w l x dside bottom top
    set column [expr {$x + $dside * 0.52}]
    set target [expr {[lindex $device($twin) 3] + [lindex $device($twin) 4] * 0.52}]
    set inner [strip $lone D]
    rect metal1 [expr {min($column, $inner) - 0.115}] [expr {$top - 0.3}] [expr {max($column, $inner) + 0.115}] $top
    rect metal1 [expr {$column - 0.115}] [expr {$top - 0.3}] [expr {$column + 0.115}] $landing
    via1 $column $landing
    via1 $target $landing
    rect metal2 [expr {min($column, $target) - 0.16}] [expr {$landing - 0.16}] [expr {max($column, $target) + 0.16}] [expr {$landing + 0.16}]
}

# Join the series devices of each NOR gate above the channel
foreach {upper lower} {M19 M18 M23 M22} {
    set a [strip $upper S]
    set b [strip $lower D]
    set top [lindex $device($upper) 6]
    rect metal1 [expr {min($a, $b) - 0.115}] [expr {$top - 0.3}] [expr {max($a, $b) + 0.115}] $top
}

# Run every pin to its track or landing
proc pin_y {net row} {
    global track_row track_first track_pitch landing
    if {![info exists track_row($net)]} {return $landing}
    set rows [lsort -integer $track_row($net)]
    set index [expr {$row eq "N" ? [lindex $rows 0] : [lindex $rows end]}]
    expr {$track_first + $index * $track_pitch}
}
foreach pin $pins {
    lassign $pin net x half row edge
    set y [pin_y $net $row]
    rect metal1 [expr {$x - $half}] [expr {min($y, $edge)}] [expr {$x + $half}] [expr {max($y, $edge)}]
    via1 $x $y
    lappend net_x($net) $x
    lappend side($net,$x) $row
}

# Close a column that meets a net of two tracks from both rows
foreach net [array names track_row] {
    if {[llength $track_row($net)] < 2} continue
    foreach x [lsort -unique $net_x($net)] {
        if {[llength [lsort -unique $side($net,$x)]] < 2} continue
        rect metal1 [expr {$x - 0.115}] [pin_y $net N] [expr {$x + 0.115}] [pin_y $net P]
    }
}

# Check that no two pins of different nets come within met1 spacing of each other
foreach a $pins {
    foreach b $pins {
        lassign $a net_a x_a half_a row_a edge_a
        lassign $b net_b x_b half_b row_b edge_b
        if {$net_a eq $net_b} continue
        set y_a [pin_y $net_a $row_a]
        set y_b [pin_y $net_b $row_b]
        set overlap_y [expr {min(max($y_a, $edge_a), max($y_b, $edge_b)) - max(min($y_a, $edge_a), min($y_b, $edge_b))}]
        set gap_x [expr {abs($x_a - $x_b) - max($half_a, 0.16) - max($half_b, 0.16)}]
        if {$overlap_y > -0.3 && $gap_x < 0.14} {
            error "pins of $net_a and $net_b collide at x = $x_a, $x_b"
        }
    }
}

# Draw the tracks on met2, out to the cell edge for a port
foreach net [array names track_row] {
    set low [expr {[tcl::mathfunc::min {*}$net_x($net)] - 0.16}]
    set high [expr {[tcl::mathfunc::max {*}$net_x($net)] + 0.16}]
    if {[info exists track_end($net)]} {
        if {$track_end($net) eq "left"} {set low $left} else {set high $right}
    }
    if {$net in $mirrored} {
        set high [expr {max(-$low, $high)}]
        set low [expr {-$high}]
    }
    foreach row $track_row($net) {
        set y [expr {$track_first + $row * $track_pitch}]
        rect metal2 $low [expr {$y - 0.16}] $high [expr {$y + 0.16}]
    }
    if {[info exists track_end($net)]} {
        if {$track_end($net) eq "left"} {set x [expr {$low + 0.3}]} else {set x [expr {$high - 0.3}]}
        tag $net metal2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
}

# Paint the rails with their taps and the VDD well
tap p $left $right $vss_rail
tap n [expr {$left + 0.4}] [expr {$right - 0.7}] $vdd_rail
rect nwell [expr {$left + 0.2}] [expr {$pmos_bottom - 0.55}] [expr {$right - 0.5}] [expr {$vdd_rail + 0.4}]
tag VSS metal1 [expr {$left + 0.1}] [expr {$vss_rail - 0.2}] [expr {$left + 0.5}] [expr {$vss_rail + 0.2}]
tag VDD metal1 [expr {$left + 0.1}] [expr {$vdd_rail - 0.2}] [expr {$left + 0.5}] [expr {$vdd_rail + 0.2}]

# Take the storage switch sources under the VSS rail to the VCM bus
set vcm_high 0
foreach name {M28 M29} {
    set s [strip $name S]
    set y [expr {[lindex $device($name) 5] + 0.06}]
    via1 $s $y
    rect metal2 [expr {$s - 0.16}] [expr {$vcm_bus - 0.2}] [expr {$s + 0.16}] $y
    set vcm_high [expr {max($vcm_high, $s + 0.16)}]
}
rect metal2 $left [expr {$vcm_bus - 0.2}] $vcm_high [expr {$vcm_bus + 0.2}]
tag VCM metal2 [expr {$left + 0.1}] [expr {$vcm_bus - 0.1}] [expr {$left + 0.5}] [expr {$vcm_bus + 0.1}]

# Draw the input pair
# M8 and M9 share one row of 10 fingers, 12/1 um each, in two-finger units around their
# drains: A B B A, with A for M8. The outer fingers are dummies, tied to tail.
set pattern {A B B A}
set pair_width 12
set pair_pitch 1.29
set fingers [expr {2 * [llength $pattern] + 2}]
place pair pfet_01v8_lvt 0 $pair_centre w $pair_width l 1 nf $fingers topc 1 botc 1
proc pair_strip {k} {
    global pair_pitch fingers
    expr {($k - $fingers / 2.0) * $pair_pitch}
}
proc pair_gate {f} {
    global pair_pitch fingers
    expr {($f - ($fingers - 1) / 2.0) * $pair_pitch}
}
set half_width [expr {$pair_width / 2.0}]
set bus(xp) [expr {$pair_centre - 3.0}]
set bus(tail) [expr {$pair_centre - 2.4}]
set bus(xn) [expr {$pair_centre - 1.8}]
set pad_low [expr {$pair_centre + $half_width + 0.205}]
set pad_high [expr {$pair_centre + $half_width + 0.435}]
set tail_low [expr {$pair_centre - $half_width - 0.9}]
set last [expr {$fingers - 1}]

# Drop each strip onto its bus
for {set k 0} {$k <= $fingers} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == $fingers} {
        set net tail
    } elseif {[lindex $pattern [expr {$k / 2 - 1}]] eq "A"} {
        set net xn
    } else {
        set net xp
    }
    via1 [pair_strip $k] $bus($net)
}
foreach net {xn xp tail} {
    rect metal2 [expr {[pair_strip 0] - 0.2}] [expr {$bus($net) - 0.16}] [expr {[pair_strip $fingers] + 0.2}] [expr {$bus($net) + 0.16}]
}

# Join the gate pads of each unit, top and bottom alike
for {set unit 0} {$unit < [llength $pattern]} {incr unit} {
    set low [expr {[pair_gate [expr {2 * $unit + 1}]] - 0.48}]
    set high [expr {[pair_gate [expr {2 * $unit + 2}]] + 0.48}]
    rect metal1 $low $pad_low $high $pad_high
    rect metal1 $low [expr {2 * $pair_centre - $pad_high}] $high [expr {2 * $pair_centre - $pad_low}]
}

# Run the input buses above the pair with a twist at its centre
# Each input takes the lower track on its own riser's side and the upper one on the
# other, so INP and INN are mirror images and see the same neighbours.
set lower [expr {$pad_high + 0.6}]
set upper [expr {$lower + 0.6}]
set riser $inn_column
if {abs($inp_column + $riser) > 0.001} {error "the storage switches are not mirrored"}
set far [expr {[pair_strip [expr {$fingers - 2}]] + 0.16}]
rect metal2 [expr {-$riser - 0.2}] [expr {$lower - 0.16}] -0.4 [expr {$lower + 0.16}]
rect metal2 0.4 [expr {$upper - 0.16}] $far [expr {$upper + 0.16}]
via2 -0.6 $lower $via2_pad
via2 0.6 $upper $via2_pad
rect metal3 -0.8 [expr {$lower - 0.2}] 0.8 [expr {$upper + 0.2}]
rect metal2 [expr {-$far}] [expr {$upper - 0.16}] 0.16 [expr {$upper + 0.16}]
rect metal2 -0.16 [expr {$lower - 0.16}] 0.16 [expr {$upper + 0.16}]
rect metal2 -0.16 [expr {$lower - 0.16}] [expr {$riser + 0.2}] [expr {$lower + 0.16}]
set bus(INP) $lower
set bus(INN) $lower
tag INP metal2 [expr {-$riser - 0.15}] [expr {$lower - 0.1}] [expr {-$riser + 0.15}] [expr {$lower + 0.1}]
tag INN metal2 [expr {$riser - 0.15}] [expr {$lower - 0.1}] [expr {$riser + 0.15}] [expr {$lower + 0.1}]

# Take each unit up to its input
for {set unit 0} {$unit < [llength $pattern]} {incr unit} {
    set x [pair_strip [expr {2 * $unit + 2}]]
    set net [expr {[lindex $pattern $unit] eq "A" ? "INP" : "INN"}]
    set y [expr {($net eq "INP") == ($x < 0) ? $lower : $upper}]
    rect metal1 [expr {$x - 0.145}] $pad_low [expr {$x + 0.145}] $y
    via1 $x $y
}

# Tie the dummies and the tail well
# The end strips run down to the tap strip under the pair and take the dummy gate pads with them.
foreach {k f} [list 0 0 $fingers $last] {
    set x [pair_strip $k]
    rect metal1 [expr {$x - 0.115}] $tail_low [expr {$x + 0.115}] $pad_high
    set low [expr {min($x - 0.115, [pair_gate $f] - 0.48)}]
    set high [expr {max($x + 0.115, [pair_gate $f] + 0.48)}]
    rect metal1 $low $pad_low $high $pad_high
    rect metal1 $low [expr {2 * $pair_centre - $pad_high}] $high [expr {2 * $pair_centre - $pad_low}]
}
tap n [expr {[pair_strip 0] - 0.3}] [expr {[pair_strip $fingers] + 0.3}] $tail_low
rect nwell [expr {[pair_strip 0] - 0.7}] [expr {$tail_low - 0.4}] [expr {[pair_strip $fingers] + 0.7}] [expr {$pair_centre + $half_width + 0.5}]

# Rise on met3 from the core to the pair
# xn and xp come down over M10 and M11, pick up their sources, and turn along the landing
# level to the reset switches M14 and M15. Each riser crosses the bottom pads in the gap
# between an A unit and a B unit, so it sees INP and INN alike, and the xp riser runs on
# past its bus to the height of the xn bus, so that both are the same length.
foreach {net upper column} [list xn M10 $xn_column xp M11 $xp_column] {
    set x [strip $upper S]
    set y [expr {[lindex $device($upper) 6] - 0.5}]
    via1 $x $y
    via2 $x $y $via2_pad
    rect metal3 [expr {$x - 0.2}] [expr {$landing - 0.2}] [expr {$x + 0.2}] [expr {$bus(xn) + 0.2}]
    via2 $x $bus($net) $via2_pad
    rect metal3 [expr {min($x, $column) - 0.2}] [expr {$landing - 0.2}] [expr {max($x, $column) + 0.2}] [expr {$landing + 0.2}]
    via2 $column $landing $via2_pad
}

# Feed the tail from M7 into the lower tap strip, which the end strips join to the sources
set x [strip M7 D]
set y [expr {[lindex $device(M7) 6] - 0.25}]
via1 $x $y
via2 $x $y $via2_pad
rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $tail_low
via2 $x $tail_low $via2_pad
via1 $x $tail_low

# Take the inputs down the sides to the storage switches
foreach {net x} [list INP [expr {-$riser}] INN $riser] {
    via2 $x $landing $via2_pad
    rect metal3 [expr {$x - 0.2}] $landing [expr {$x + 0.2}] $bus($net)
    via2 $x $bus($net) $via2_pad
}

# Write the layout
# The device cells are saved beside latch.mag, so that the .mag opens on its own.
file mkdir $output
select top cell
gds write $output/latch.gds
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__* $cell] || $cell eq "latch"} {
        cellname filepath $cell $output
    }
}
writeall force
puts "wrote $output/latch.gds"
quit -noprompt
