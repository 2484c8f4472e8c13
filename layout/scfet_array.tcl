# device sizes, as in spice/scfet_array.spice
set cap       {w 6.92 l 6.92}        ;# xcf, xc1..xc8 and the dummy ring
set long      {w 0.5 l 4}            ;# xf1, xm11..xm81, xr1
set short     {w 1 l 0.5}            ;# xf2, xm12..xm82, xr2
set replica   {rows 5 fingers 17}    ;# 85 units of xr1 and of xr2
set follower  {w 2.5 l 0.5 nf 4}     ;# xb1, 10 um
set load      {w 1 l 20 nf 1}        ;# xb2

# placement
set cap_pitch_x 10.0
set cap_pitch_y 9.0
set replica_row 2.8
set replica_left -3.0

drc off
# a cell saved by an earlier run would be read back and drawn over
file delete -force scfet_array.mag
load scfet_array
units internal

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias centred on x y: layer below, layer above, half widths of cut, lower and upper metal
array set contact {
    via1 {m1 m2 0.13 0.16 0.16}
    via2 {m2 m3 0.14 0.185 0.165}
    via3 {m3 m4 0.16 0.25 0.165}
    via4 {m4 m5 0.59 0.59 0.8}
}

proc via {kind x y} {
    lassign $::contact($kind) below above cut half_below half_above
    rect $below [expr {$x - $half_below}] [expr {$y - $half_below}] [expr {$x + $half_below}] [expr {$y + $half_below}]
    rect $above [expr {$x - $half_above}] [expr {$y - $half_above}] [expr {$x + $half_above}] [expr {$y + $half_above}]
    rect $kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc stack {x y kinds} {
    foreach kind $kinds {via $kind $x $y}
}

# tap strip along x or y, from a1 to a2 with its centre line at c
proc tap {kind dir a1 a2 c} {
    set diff [dict get {n nsd p psd} $kind]
    set cont [dict get {n nsc p psc} $kind]
    foreach {layer inset half} [list $diff 0 0.205 li 0.12 0.165 $cont 0.12 0.085 mcon 0.2 0.085 m1 0 0.145] {
        if {$dir eq "x"} {
            rect $layer [expr {$a1 + $inset}] [expr {$c - $half}] [expr {$a2 - $inset}] [expr {$c + $half}]
        } else {
            rect $layer [expr {$c - $half}] [expr {$a1 + $inset}] [expr {$c + $half}] [expr {$a2 - $inset}]
        }
    }
}

# generated cell with its own origin at x y
proc place {name device x y params} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    box [um $x] [um $y] [um $x] [um $y]
    select cell [getcell $def child 0 0]
    identify $name
    select clear
}

# fet with gate contacts on top only: its strips from the drain side, diffusion rows and gate heads
proc fet {name device x y params} {
    set params [dict merge {nf 1} $params]
    place $name $device $x $y [concat $params {guard 0 botc 0}]
    dict with params {}
    # the generator draws the diffusion this far below the origin and the gate heads this far above it
    lassign [expr {[string match *pfet* $device] ? {0.18 0.205} : {0.155 0.16}}] drop head
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set lo [expr {$y - $drop - $w / 2.0}]
    set hi [expr {$y - $drop + $w / 2.0}]
    return [dict create strips $strips lo $lo hi $hi mid [expr {($lo + $hi) / 2.0}] \
        head_lo [expr {$hi + $head}] head_hi [expr {$hi + $head + 0.23}] \
        half [expr {$l / 2.0 - 0.02}] first [expr {$x - ($nf / 2.0 - 0.5) * $pitch}] \
        last [expr {$x + ($nf / 2.0 - 0.5) * $pitch}]]
}

# gate heads joined
proc gate_bar {device} {
    dict with device {}
    rect m1 [expr {$first - $half}] $head_lo [expr {$last + $half}] $head_hi
}

# drains (parity 0) or sources (1) down to y in metal1
proc strips_down {device parity y} {
    set index 0
    foreach x [dict get $device strips] {
        if {$index % 2 == $parity} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $device hi]
        }
        incr index
    }
}

# drains or sources joined in metal2, at mid diffusion unless y is given
proc strips_across {device parity x_end {y {}}} {
    if {$y eq {}} {set y [dict get $device mid]}
    set index 0
    set xs {}
    foreach x [dict get $device strips] {
        if {$index % 2 == $parity} {
            via via1 $x $y
            lappend xs $x
        }
        incr index
    }
    set left [tcl::mathfunc::min {*}$xs $x_end]
    set right [tcl::mathfunc::max {*}$xs $x_end]
    rect m2 [expr {$left - 0.16}] [expr {$y - 0.16}] [expr {$right + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# capacitor array
# xcf sits at the centre of a 3 by 3 common centroid with the eight copies around it, so a gradient moves the
# feedback and the summed copies alike. a ring of dummies with both plates on a gives every unit the same
# neighbours. bottom plates are all a. the tops meet in metal4 in the gaps between rows, x below rows 1 and 3
# and in alone below the centre row.

dict with cap {}
set cap_w $w
set cap_l $l
# the generator puts the plate this far left of the origin, the bottom plate contact right of it
set cap_shift 0.73
proc cap_origin {col row} {
    list [expr {$col * $::cap_pitch_x}] [expr {$row * $::cap_pitch_y}]
}

set plate_x [expr {$cap_w / 2.0 + 0.93}]
set plate_y [expr {$cap_l / 2.0 + 0.2}]
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        lassign [cap_origin $col $row] ox oy
        place c${col}${row} sky130_fd_pr__cap_mim_m3_1 $ox $oy $cap
        set centre [expr {$ox - $cap_shift}]
        set dummy [expr {$col == 0 || $col == 4 || $row == 0 || $row == 4}]
        if {$dummy} {
            # top plate onto the bottom plate contact
            rect m4 [expr {$centre + $cap_w / 2.0 - 0.4}] [expr {$oy - 0.6}] [expr {$centre + $cap_w / 2.0 + 1.3}] [expr {$oy + 0.6}]
        } else {
            # top plate down (or up) to its gap
            set down [expr {!($row == 2 && $col != 2)}]
            set gap [expr {$oy + ($down ? -1 : 1) * $cap_pitch_y / 2.0}]
            rect m4 [expr {$centre - 0.6}] [expr {min($gap, $oy)}] [expr {$centre + 0.6}] [expr {max($gap, $oy)}]
        }
        if {$col < 4} {
            rect m3 [expr {$ox + $plate_x - 0.1}] [expr {$oy - $plate_y}] [expr {$ox + $cap_pitch_x - $plate_x + 0.1}] [expr {$oy + $plate_y}]
        }
    }
}

lassign [cap_origin 4 0] right_x bottom_y
lassign [cap_origin 4 4] - top_y
set cap_right [expr {$right_x + $plate_x}]
set cap_bottom [expr {$bottom_y - $plate_y}]
set joiner [expr {$cap_right + 0.85}]
rect m3 [expr {$cap_right - 0.1}] $cap_bottom [expr {$cap_right + 1.7}] [expr {$top_y + $plate_y}]

set x_riser [expr {$cap_right + 2.6}]
set in_drop [expr {$x_riser + 2.0}]
lassign [cap_origin 1 0] col1_x
lassign [cap_origin 2 0] col2_x
set gap_x1 [expr {$cap_pitch_y / 2.0}]
set gap_in [expr {$cap_pitch_y * 1.5}]
set gap_x3 [expr {$cap_pitch_y * 2.5}]
foreach y [list $gap_x1 $gap_x3] {
    rect m4 [expr {$col1_x - $cap_shift - 0.6}] [expr {$y - 0.25}] $x_riser [expr {$y + 0.25}]
    via via4 $x_riser $y
}
rect m5 [expr {$x_riser - 0.8}] [expr {$gap_x1 - 0.8}] [expr {$x_riser + 0.8}] [expr {$gap_x3 + 0.8}]
rect m4 [expr {$col2_x - $cap_shift - 0.6}] [expr {$gap_in - 0.25}] $in_drop [expr {$gap_in + 0.25}]
stack $in_drop $gap_in {via3 via2}

# scfet array
# the nine pairs are placed like the capacitors, the feedback pair at the centre, so its current and the mean
# of the copies track. dummy pairs with every terminal on a close the ring. each pair is xf2 then xf1, left to
# right, so f0 joins the two inner strips. one n-well on a holds the array, tapped under every row. drains go
# in metal2 to the channels above rows 1, 2 and 3, of which the middle one carries in alone.

set short_w [dict get $short w]
set short_l [dict get $short l]
set long_w [dict get $long w]
set long_l [dict get $long l]
set pair_short_x [expr {0.46 + $short_l / 2.0 + 0.145}]
set pair_long_x [expr {$pair_short_x + $short_l / 2.0 + 0.145 + 1.2 + $long_l / 2.0 + 0.145}]
set pair_a_x [expr {$pair_long_x + $long_l / 2.0 + 0.145}]
set pair_w [expr {ceil(($pair_a_x + 0.615) * 10) / 10}]
set pair_y [expr {0.95 + max($short_w, $long_w) / 2.0}]
# gate bar at the height of the taller gate head, channel above it
set bar_lo [expr {$pair_y - 0.18 + max($short_w, $long_w) / 2.0 + 0.205}]
set bar_hi [expr {$bar_lo + 0.23}]
set channel [expr {$bar_hi + 0.45}]
set pair_h [expr {ceil(($bar_hi + 0.9) * 10) / 10}]

set array_x [expr {$in_drop + 1.8}]
set array_y [expr {$gap_in - 2 * $pair_h - $channel}]
set array_w [expr {5 * $pair_w}]

proc pair {col row} {
    global pair_w pair_h array_x array_y pair_y pair_short_x pair_long_x short long bar_lo bar_hi channel
    set ux [expr {$array_x + $col * $pair_w}]
    set uy [expr {$array_y + $row * $pair_h}]
    set y [expr {$uy + $pair_y}]
    set cascode [fet p2_${col}${row} sky130_fd_pr__pfet_01v8 [expr {$ux + $pair_short_x}] $y $short]
    set source [fet p1_${col}${row} sky130_fd_pr__pfet_01v8 [expr {$ux + $pair_long_x}] $y $long]
    set drain [lindex [dict get $cascode strips] 0]
    set f0 [lindex [dict get $cascode strips] 1]
    set f1 [lindex [dict get $source strips] 0]
    set a [lindex [dict get $source strips] 1]

    # f0, source to the tap
    rect m1 [expr {$f0 - 0.115}] [dict get $source lo] [expr {$f1 + 0.115}] [dict get $source hi]
    rect m1 [expr {$a - 0.115}] [expr {$uy + 0.205}] [expr {$a + 0.115}] [dict get $source hi]

    if {$col == 0 || $col == 4 || $row == 0 || $row == 4} {
        # dummy: every terminal on a
        rect m1 [expr {$ux + 0.3}] [expr {$uy + 0.205}] [expr {$a + 0.115}] [expr {$uy + $bar_hi}]
        return
    }
    set middle [dict get $source strips]
    set centre [expr {([lindex $middle 0] + [lindex $middle 1]) / 2.0}]
    set half [dict get $source half]
    rect m1 [expr {$centre - $half}] [dict get $source head_lo] [expr {$centre + $half}] [expr {$uy + $bar_hi}]
    set bar_end [expr {$col < 3 ? $ux + $pair_w + 0.3 : $a + 0.115}]
    rect m1 [expr {$ux + 0.3}] [expr {$uy + $bar_lo}] $bar_end [expr {$uy + $bar_hi}]

    # drain to its channel, the side pairs of the centre row to the channel below
    via via1 $drain [dict get $cascode mid]
    if {$row == 2 && $col != 2} {
        set to [expr {$uy - $pair_h + $channel}]
    } else {
        set to [expr {$uy + $channel}]
    }
    rect m2 [expr {$drain - 0.16}] [expr {min($to, [dict get $cascode mid])}] [expr {$drain + 0.16}] [expr {max($to, [dict get $cascode mid])}]
    return $drain
}

for {set row 0} {$row < 5} {incr row} {
    tap n x [expr {$array_x - 0.8}] [expr {$array_x + $array_w}] [expr {$array_y + $row * $pair_h + 0.205}]
    for {set col 0} {$col < 5} {incr col} {
        set drain($col,$row) [pair $col $row]
    }
}
rect nwell [expr {$array_x - 1.1}] [expr {$array_y - 0.4}] [expr {$array_x + $array_w + 0.3}] [expr {$array_y + 4 * $pair_h + $bar_hi}]

# a: taps joined on the left, then to the bottom plates
set a_riser [expr {$array_x - 0.45}]
rect m1 [expr {$a_riser - 0.15}] [expr {$array_y + 0.06}] [expr {$a_riser + 0.15}] [expr {$array_y + 4 * $pair_h + 0.35}]
set a_y [expr {$array_y + 0.205}]
rect m1 $joiner [expr {$a_y - 0.145}] $a_riser [expr {$a_y + 0.145}]
stack $joiner $a_y {via1 via2}

# channels: x above rows 1 and 3 up to the metal5 riser, in above row 2 from its drop
foreach row {1 3} {
    set y [expr {$array_y + $row * $pair_h + $channel}]
    rect m2 $x_riser [expr {$y - 0.2}] [expr {$drain(3,$row) + 0.16}] [expr {$y + 0.2}]
    stack $x_riser $y {via2 via3 via4}
}
rect m2 $in_drop [expr {$gap_in - 0.2}] [expr {$drain(2,2) + 0.16}] [expr {$gap_in + 0.2}]

# replica and follower
# each row holds 17 fingers of xr1 and 17 of xr2 in their own n-well on vtop, and r0 joins them in the gap
# between. the sources of xr2 go across in metal2 like the drains, so the vtop tap can run under the whole row
# and keep every p-diffusion within the latch-up distance of it.

dict with replica {}
set long_pitch [expr {$long_l + 0.29}]
set short_pitch [expr {$short_l + 0.29}]
set replica_top -5.9
set replica_bottom [expr {$replica_top - ($rows - 1) * $replica_row}]
set r1_x [expr {$replica_left + $fingers / 2.0 * $long_pitch}]
set r1_end [expr {$replica_left + $fingers * $long_pitch}]
set r0_x [expr {$r1_end + 1.0}]
set r2_x [expr {$r1_end + 2.0 + $fingers / 2.0 * $short_pitch}]
set r2_end [expr {$r1_end + 2.0 + $fingers * $short_pitch}]
set gate_riser [expr {$r2_end + 0.8}]
set vg_riser [expr {$gate_riser + 1.0}]
set vtop_riser [expr {$replica_left - 1.3}]

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$replica_bottom + $row * $replica_row}]
    set tap_y [expr {$y - 1.2}]
    set r1 [fet xr1_$row sky130_fd_pr__pfet_01v8 $r1_x $y [concat $long nf $fingers]]
    set r2 [fet xr2_$row sky130_fd_pr__pfet_01v8 $r2_x $y [concat $short nf $fingers]]

    # gates: the bar over xr1 is raised to the xr2 heads and runs on to the riser
    rect m1 [expr {[dict get $r1 first] - [dict get $r1 half]}] [dict get $r1 head_lo] [expr {[dict get $r1 last] + [dict get $r1 half]}] [dict get $r2 head_hi]
    rect m1 [expr {[dict get $r1 last]}] [dict get $r2 head_lo] [expr {$gate_riser + 0.15}] [dict get $r2 head_hi]

    tap n x [expr {$replica_left - 1.6}] [expr {$r2_end + 0.3}] $tap_y
    strips_down $r1 1 $tap_y
    strips_across $r1 0 $r0_x
    set r0_y [expr {[dict get $r2 lo] + 0.25}]
    set vg_y [expr {[dict get $r2 hi] - 0.25}]
    strips_across $r2 1 $r0_x $r0_y
    rect m2 [expr {$r0_x - 0.16}] [expr {$r0_y - 0.16}] [expr {$r0_x + 0.16}] [expr {[dict get $r1 mid] + 0.16}]
    strips_across $r2 0 $vg_riser $vg_y
    if {$row == 0} {
        set vg_bottom [expr {$vg_y - 0.16}]
        set r0_bottom [expr {$r0_y - 0.16}]
    }
    set vg_top [expr {$vg_y + 0.16}]
}
rect m2 [expr {$r0_x - 0.16}] $r0_bottom [expr {$r0_x + 0.16}] [expr {[dict get $r1 mid] + 0.16}]
rect nwell [expr {$replica_left - 2.0}] [expr {$replica_bottom - 1.605}] [expr {$r2_end + 0.5}] [expr {$replica_top + 0.6}]
rect m1 [expr {$vtop_riser - 0.15}] [expr {$replica_bottom - 1.345}] [expr {$vtop_riser + 0.15}] [expr {$replica_top - 1.055}]

# xb1 beside the replica, xb2 under it, substrate taps along both
# the vss tap keeps 1 um from xb2, whose drain is the gate node and must leak as little as possible
set b1 [fet xb1 sky130_fd_pr__nfet_01v8_lvt [expr {$vg_riser + 3.5}] [expr {$replica_bottom + 5.5}] $follower]
set b2 [fet xb2 sky130_fd_pr__nfet_01v8 [expr {$gate_riser - 11.5}] [expr {$replica_bottom - 2.5}] $load]
set b1_x [expr {$vg_riser + 3.5}]
set vss_y [expr {[dict get $b2 lo] - 1.0}]
set vss_x [expr {$b1_x + 2.4}]

strips_across $b1 0 [expr {$b1_x + 3.5}]
set b1_source [expr {[dict get $b1 lo] - 0.6}]
strips_down $b1 1 [expr {$b1_source - 0.15}]
rect m1 [expr {$gate_riser - 0.15}] [expr {$b1_source - 0.15}] [expr {[lindex [dict get $b1 strips] 3] + 0.115}] [expr {$b1_source + 0.15}]
gate_bar $b1
set b1_gate [expr {[dict get $b1 head_hi] + 0.3}]
rect m1 [expr {$b1_x - 0.5}] [dict get $b1 head_lo] [expr {$b1_x + 0.5}] [expr {$b1_gate + 0.16}]
via via1 $b1_x $b1_gate
rect m2 [expr {$vg_riser - 0.15}] [expr {$b1_gate - 0.16}] $b1_x [expr {$b1_gate + 0.16}]
rect m2 [expr {$vg_riser - 0.15}] $vg_bottom [expr {$vg_riser + 0.15}] [expr {max($vg_top, $b1_gate + 0.16)}]

set b2_drain [lindex [dict get $b2 strips] 0]
via via1 $b2_drain [dict get $b2 mid]
via via1 $gate_riser [dict get $b2 mid]
rect m2 $b2_drain [expr {[dict get $b2 mid] - 0.16}] $gate_riser [expr {[dict get $b2 mid] + 0.16}]
strips_down $b2 1 $vss_y
rect m1 [expr {$vtop_riser - 0.15}] [dict get $b2 head_lo] [expr {$b2_drain + 0.6}] [dict get $b2 head_hi]
rect m1 [expr {$vtop_riser - 0.15}] [dict get $b2 head_lo] [expr {$vtop_riser + 0.15}] [expr {$replica_bottom - 1.2}]

# the two strips abut, contacts apart
tap p x [expr {$b2_drain - 0.8}] [expr {$vss_x - 0.205}] $vss_y
tap p y [expr {$vss_y - 0.205}] [expr {[dict get $b1 hi] + 0.5}] $vss_x
rect li [expr {$vss_x - 0.4}] [expr {$vss_y - 0.165}] $vss_x [expr {$vss_y + 0.165}]
rect m1 [expr {$vss_x - 0.4}] [expr {$vss_y - 0.145}] $vss_x [expr {$vss_y + 0.145}]

# gate from the active rows of the scfet array down to the replica
set gate_x [expr {$array_x + 2 * $pair_w + $pair_long_x}]
set gate_y -4.5
for {set row 1} {$row < 4} {incr row} {
    set y [expr {$array_y + $row * $pair_h + ($bar_lo + $bar_hi) / 2.0}]
    stack $gate_x $y {via1 via2}
}
rect m3 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] $y
rect m3 [expr {$gate_x - 0.2}] [expr {$gate_y - 0.2}] $gate_riser [expr {$gate_y + 0.2}]
stack $gate_riser $gate_y {via1 via2}
rect m1 [expr {$gate_riser - 0.15}] [expr {[dict get $b2 mid] - 0.16}] [expr {$gate_riser + 0.15}] $gate_y

# ports
pin in m2 [expr {$in_drop + 0.3}] [expr {$gap_in - 0.2}] [expr {$array_x - 0.8}] [expr {$gap_in + 0.2}]
pin a m3 $cap_right [expr {$cap_bottom + 1}] [expr {$cap_right + 1.6}] [expr {$cap_bottom + 3}]
pin x m5 [expr {$x_riser - 0.8}] [expr {$gap_x1 + 1}] [expr {$x_riser + 0.8}] [expr {$gap_x1 + 3}]
pin vg m2 [expr {$vg_riser - 0.15}] [expr {$vg_bottom + 1}] [expr {$vg_riser + 0.15}] [expr {$vg_bottom + 2}]
pin vtop m1 [expr {$vtop_riser - 0.15}] [expr {$replica_bottom}] [expr {$vtop_riser + 0.15}] [expr {$replica_bottom + 1}]
pin vdd m2 [expr {$b1_x + 2.5}] [expr {[dict get $b1 mid] - 0.16}] [expr {$b1_x + 3.6}] [expr {[dict get $b1 mid] + 0.16}]
pin vss m1 [expr {$vss_x - 0.145}] [expr {$vss_y + 1}] [expr {$vss_x + 0.145}] [expr {$vss_y + 2}]

save scfet_array
gds write scfet_array.gds
quit -noprompt
