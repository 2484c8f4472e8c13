# csa: folded-cascode charge amplifier, drawn from the kit's device generators

# arrays, w per finger or unit
# name       model          w     l     nf  m   shared top bottom  holds
set arrays {
    mirror     nfet_01v8      0.5   8     2   20  1      1   1       {xsink1 xsink2 xnd xnp xnpc}
    cascode_n  nfet_01v8      8     1     2   1   0      1   1       {xnc1 xnc2}
    cascode_p  pfet_01v8      8     1     2   1   0      1   1       {xpc1 xpc2}
    load       pfet_01v8_lvt  1     1     2   1   0      0   1       {xpt1 xpt2}
    tail       pfet_01v8      2     1     29  1   1      1   0       {xtail xpd xpn}
    pair       pfet_01v8_lvt  7.5   0.5   10  1   1      1   1       {xin xref}
    bias_n     nfet_01v8      0.5   20    1   1   0      1   0       {xncb}
    diode_n    nfet_01v8      1     0.5   1   1   0      1   0       {xnca}
    off_n      nfet_01v8      0.42  0.15  1   1   0      1   0       {xoffn}
    bias_p     pfet_01v8      0.5   3     1   1   0      1   0       {xpcb}
    diode_p    pfet_01v8      2     0.5   1   1   0      1   0       {xpca}
    off_p      pfet_01v8      0.42  0.15  1   1   0      1   0       {xoffp}
    off_m      pfet_01v8      0.42  0.15  1   1   0      1   0       {xoffm}
    inv_n      nfet_01v8      0.42  0.15  1   1   0      1   0       {xhn}
    inv_p      pfet_01v8      0.84  0.15  1   1   0      1   0       {xhp}
    switch_in  nfet_01v8      0.42  0.5   1   1   0      1   0       {xsin}
    switch_n   nfet_01v8      0.42  0.15  1   1   0      1   0       {xson}
    switch_p   pfet_01v8      0.42  0.15  1   1   0      1   0       {xsop}
}

set tech_um [cif scale out]

proc fmt {v} {format %.3f $v}

proc rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    square via2 $x $y 0.28
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# One generator call, moved so that its origin lands on x y (or its ring's
# bottom on y). The pitches below repeat the generator's arithmetic.
proc array {name x y {align centre} args} {
    global arrays geo tech_um
    set i [lsearch -exact $arrays $name]
    lassign [lrange $arrays $i+1 $i+8] model w l nf m shared topc botc
    set poly [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set up [expr {$topc ? $poly + 0.165 : 0.13}]
    set down [expr {$botc ? $poly + 0.165 : 0.13}]
    set fh [expr {$w + $up + $down}]
    set dx [expr {$shared ? $l + 0.29 : $l + 0.86}]
    set dy [expr {$fh + 0.21}]
    set corex [expr {($nf - 1) * $dx + $l + 0.58}]
    set corey [expr {($m - 1) * $dy + $fh}]
    set gx [expr {$corex + 0.85}]
    set gy [expr {$corey + 0.69}]
    if {$align eq "bottom"} {set y [expr {$y + $gy / 2}]}
    set viagate [expr {[dict exists $args viagate] ? [dict get $args viagate] : 100}]

    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m $m \
        doverlap $shared topc $topc botc $botc {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set shift_x [expr {$x - ($x1 + $x2) * $tech_um / 2}]
    set shift_y [expr {$y - ($y1 + $y2) * $tech_um / 2}]
    move [expr {$shift_x < 0 ? "w" : "e"}] [fmt [expr {abs($shift_x)}]]um
    move [expr {$shift_y < 0 ? "s" : "n"}] [fmt [expr {abs($shift_y)}]]um
    select clear

    set geo($name) [dict create w $w l $l dx $dx dy $dy poly $poly \
        half [expr {max($l - 0.16, 0.17) * $viagate / 200.0 + 0.06}] \
        x0 [expr {$x - ($nf - 1) * $dx / 2.0}] \
        y0 [expr {$y - (($m - 1) * $dy + $up - $down) / 2.0}] \
        left [expr {$x - $gx / 2}] right [expr {$x + $gx / 2}] \
        bottom [expr {$y - $gy / 2}] top [expr {$y + $gy / 2}]]
}

proc g {name key} {global geo; dict get $geo($name) $key}

# finger centre, row centre, contact column, gate contact row, ring side
proc gate {name i} {expr {[g $name x0] + $i * [g $name dx]}}
proc row {name j} {expr {[g $name y0] + $j * [g $name dy]}}
proc sd {name i side} {expr {[gate $name $i] + $side * ([g $name l] / 2.0 + 0.145)}}
proc pad {name j side} {expr {[row $name $j] + $side * ([g $name w] / 2.0 + [g $name poly])}}
proc ring {name side} {g $name $side}
proc col {name k} {expr {[sd $name 0 -1] + $k * [g $name dx]}}
proc edge {name j side} {expr {[row $name $j] + $side * [g $name w] / 2.0}}

# tie a finger's gate contact to one of its own columns, in first metal
proc tie {name i side {j 0} {end 1}} {
    set x [sd $name $i $side]
    set y [pad $name $j $end]
    vwire m1 $x [row $name $j] [expr {$y + $end * 0.115}] 0.23
    set half [g $name half]
    rect m1 [expr {min($x - 0.115, [gate $name $i] - $half)}] [expr {$y - 0.115}] \
        [expr {max($x + 0.115, [gate $name $i] + $half)}] [expr {$y + 0.115}]
}

# a column run down into the ring's lower metal strip
proc to_rail {name i side {j 0}} {
    vwire m1 [sd $name $i $side] [ring $name bottom] [row $name $j] 0.23
}

proc label_on {text layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $text c $layer
    port make
}

# a csa.mag left from an earlier run names generated cells that were never saved
file delete -force csa.mag
load csa
box 0um 0um 0um 0um

# trunk positions
set fold1_x -10.0
set fold2_x -11.0
set pbias_x 13.0
set pcas_x 14.0
set ncas_x 15.0
set hold_x 16.0
set hold_left_x -17.3
set hold_y -20.0

# sink mirror
# Each row holds two fingers with a shared vss source. The sinks swap sides
# row by row (checkerboard) so that both share one centroid, the mirror
# references sit at the top, and a dummy row closes each end.
array mirror 0 0 centre viagate 50 viagb 100 viagt 100
vwire m1 [sd mirror 0 1] [ring mirror bottom] [ring mirror top] 0.23
vwire m1 [gate mirror 0] [expr {[pad mirror 1 -1] - 0.115}] [expr {[pad mirror 18 1] + 0.115}]
vwire m1 [gate mirror 1] [expr {[pad mirror 1 -1] - 0.115}] [expr {[pad mirror 17 1] + 0.115}]

foreach i {0 1} side {-1 1} {
    vwire m1 [gate mirror $i] [ring mirror bottom] [expr {[pad mirror 0 1] + 0.115}]
    vwire m1 [sd mirror $i $side] [ring mirror bottom] [edge mirror 0 1] 0.23
}
vwire m1 [gate mirror 0] [expr {[pad mirror 19 -1] - 0.115}] [ring mirror top]
vwire m1 [gate mirror 1] [expr {[pad mirror 18 -1] - 0.115}] [ring mirror top]
vwire m1 [sd mirror 0 -1] [edge mirror 19 -1] [ring mirror top] 0.23
vwire m1 [sd mirror 1 1] [edge mirror 18 -1] [ring mirror top] 0.23

for {set j 1} {$j <= 15} {incr j} {
    set y [row mirror $j]
    set up [expr {$y + [g mirror dy] / 2}]
    set x [expr {$j % 2 ? $fold1_x : $fold2_x}]
    set other [expr {$j % 2 ? $fold2_x : $fold1_x}]
    via1 [sd mirror 0 -1] $y
    hwire m2 $y $x [sd mirror 0 -1]
    via2 $x $y
    via1 [sd mirror 1 1] $y
    vwire m2 [sd mirror 1 1] $y $up
    hwire m2 $up $other [sd mirror 1 1]
    via2 $other $up
}

foreach j {16 17 18} end [list 12.0 $pbias_x $pcas_x] {
    set y [row mirror $j]
    via1 [sd mirror 0 -1] $y
    if {$j != 18} {via1 [sd mirror 1 1] $y}
    hwire m2 $y [sd mirror 0 -1] $end
}
via1 [gate mirror 0] [row mirror 16]
via1 [gate mirror 1] [row mirror 16]
via2 $pbias_x [row mirror 17]
via2 $pcas_x [row mirror 18]
label_on ib m2 11.8 [row mirror 16]
label_on vss m1 0 [ring mirror bottom]

# nmos cascodes, a matched pair side by side, mirrored about the centre
array cascode_n 0 22.5 centre viagb 100 viagt 100
set y [row cascode_n 0]
vwire m1 0 [ring mirror top] [ring cascode_n bottom]
via1 [sd cascode_n 0 1] [expr {$y + 1}]
hwire m2 [expr {$y + 1}] $fold1_x [sd cascode_n 0 1]
via2 $fold1_x [expr {$y + 1}]
via1 [sd cascode_n 1 -1] [expr {$y - 1}]
hwire m2 [expr {$y - 1}] $fold2_x [sd cascode_n 1 -1]
via2 $fold2_x [expr {$y - 1}]
set ncas_y [pad cascode_n 0 -1]
hwire m1 $ncas_y [expr {[gate cascode_n 0] - 0.48}] 2.75 0.23
via1 2.75 $ncas_y
hwire m2 $ncas_y 2.75 $ncas_x
via2 $ncas_x $ncas_y
via1 [sd cascode_n 0 -1] [expr {$y + 3}]
via1 [sd cascode_n 1 1] [expr {$y + 3}]

# pmos cascodes, matched like the nmos pair and stacked on it
array cascode_p 0 33.8 centre viagt 100
set y [row cascode_p 0]
via1 [sd cascode_p 0 -1] [expr {$y - 3}]
vwire m2 [sd cascode_p 0 -1] [expr {[row cascode_n 0] + 3}] [expr {$y - 3}]
via2 [sd cascode_p 0 -1] 28.2
via1 [sd cascode_p 1 1] [expr {$y - 3}]
via1 [sd cascode_p 0 1] [expr {$y + 3}]
via1 [sd cascode_p 1 -1] [expr {$y + 3}]
set pcas_y [pad cascode_p 0 1]
hwire m1 $pcas_y [expr {[gate cascode_p 0] - 0.48}] 2.5 0.23
via1 2.5 $pcas_y
vwire m2 2.5 $pcas_y 38.9
hwire m2 38.9 2.5 $pcas_x
via2 $pcas_x 38.9

# mirror load pair, side by side and centred like the cascodes
array load 0 40.6 centre viagb 100 viagt 100
set y [row load 0]
set mirror_y [pad load 0 -1]
hwire m1 $mirror_y [expr {[gate load 0] - 0.48}] [sd load 1 1] 0.23
via1 [sd load 1 1] $mirror_y
vwire m2 [sd load 1 1] [expr {[row cascode_n 0] + 3}] $mirror_y
via1 [sd load 0 1] $y
via1 [sd load 1 -1] $y
vwire m2 [sd load 0 1] [expr {[row cascode_p 0] + 3}] $y
vwire m2 [sd load 1 -1] [expr {[row cascode_p 0] + 3}] $y
foreach i {0 1} side {-1 1} {
    vwire m1 [sd load $i $side] [row load 0] [ring load top] 0.23
}
vwire m1 -1.0 [ring cascode_p top] [ring load bottom]
vwire m1 1.0 [ring cascode_p top] [ring load bottom]

# tail and pbias row: xpn, the xpd diode and the tail share one gate line
array tail 0 44.2 centre viagb 100
set y [row tail 0]
set gate_y [pad tail 0 1]
hwire m1 $gate_y [expr {[gate tail 0] - 0.48}] [expr {[gate tail 28] + 0.48}] 0.23
vwire m1 0 [ring load top] [ring tail bottom]
for {set k 0} {$k <= 28} {incr k 2} {
    vwire m1 [col tail $k] [ring tail bottom] $y 0.23
}
for {set k 1} {$k <= 25} {incr k 2} {
    via1 [col tail $k] [expr {$y + 0.5}]
}
hwire m2 [expr {$y + 0.5}] [col tail 1] [col tail 25]
vwire m1 [col tail 27] $y $gate_y 0.23
stack $pbias_x $gate_y
via1 [col tail 29] [expr {$y - 0.5}]
hwire m2 [expr {$y - 0.5}] $ncas_x [col tail 29]
via2 $ncas_x [expr {$y - 0.5}]
label_on vdd m1 0 [ring tail bottom]

# input pair
# Fingers A A B B B B A A between a dummy at each end, so xin and xref share
# a centroid. The xin gates are taken at the bottom, next to the sampling
# switch, so that in stays short and no fold wire runs along it.
array pair -8.8 35.5 centre viagt 100
set y [row pair 0]
foreach k {0 1 3 5 7 9 10} {via1 [col pair $k] [expr {$y + 2.5}]}
hwire m2 [expr {$y + 2.5}] [col pair 0] [col pair 10]
foreach k {2 8} {via1 [col pair $k] $y}
hwire m2 $y [col pair 2] [col pair 8]
via2 $fold1_x $y
foreach k {4 6} {via1 [col pair $k] [expr {$y - 2.5}]}
hwire m2 [expr {$y - 2.5}] $fold2_x [col pair 6]
via2 $fold2_x [expr {$y - 2.5}]
vwire m3 $fold1_x [expr {[row mirror 1] - 0.2}] $y
vwire m3 $fold2_x [expr {[row mirror 1] - 0.2}] [expr {$y - 2.5}]
tie pair 0 -1
tie pair 9 1
vwire m2 [col pair 5] [expr {$y + 2.5}] [expr {[row tail 0] + 0.5}]
via1 [col pair 5] [ring pair top]

set in_y [pad pair 0 -1]
set ref_y [pad pair 0 1]
foreach i {1 7} {
    hwire m1 $in_y [expr {[gate pair $i] - 0.23}] [expr {[gate pair [expr {$i + 1}]] + 0.23}] 0.23
    via1 [col pair [expr {$i + 1}]] $in_y
}
hwire m1 $ref_y [expr {[gate pair 3] - 0.23}] [expr {[gate pair 6] + 0.23}] 0.23
via1 [gate pair 3] $ref_y

# sampling switch on the input, beside the pair
array switch_in -16.0 [expr {$in_y + 0.155}] centre viagb 100
hwire m2 $in_y [sd switch_in 0 1] [col pair 8]
via1 [sd switch_in 0 1] $in_y
via1 [sd switch_in 0 -1] $in_y
vwire m2 [sd switch_in 0 -1] $in_y $ref_y
hwire m2 $ref_y [sd switch_in 0 -1] [gate pair 3]
vwire m1 [gate switch_in 0] [pad switch_in 0 1] 33.0
hwire m1 33.0 $hold_left_x [gate switch_in 0]
stack $hold_left_x 33.0
vwire m3 $hold_left_x $hold_y 33.0
via2 $hold_left_x $hold_y
hwire m2 $hold_y $hold_left_x $hold_x
via2 $hold_x $hold_y
vwire m1 [gate switch_in 0] [ring mirror top] [ring switch_in bottom]
hwire m1 [ring mirror top] [gate switch_in 0] [expr {[ring mirror left] + 0.5}]
label_on in m2 [expr {[sd switch_in 0 1] + 0.8}] $in_y
label_on ref m2 [sd switch_in 0 -1] [expr {$ref_y - 0.5}]
label_on hold m2 0 $hold_y

# nmos cascode bias and the ncas switch, rings on one vss rail
set rail -18.9
array bias_n 0 $rail bottom viagate 90 viagb 100 viagt 100
array diode_n 12.2 $rail bottom viagb 100
array off_n 14.4 $rail bottom viagb 100
hwire m1 $rail [expr {[ring bias_n left] + 0.1}] [expr {[ring off_n right] - 0.1}] 0.23
vwire m1 0 [ring bias_n top] [ring mirror bottom]
to_rail bias_n 0 -1
hwire m1 [row bias_n 0] [sd bias_n 0 1] [sd diode_n 0 -1] 0.23
tie diode_n 0 1
to_rail off_n 0 1
set ncas_low -16.9
via1 8.5 [pad bias_n 0 1]
vwire m2 8.5 [pad bias_n 0 1] $ncas_low
via1 [gate diode_n 0] [expr {[pad diode_n 0 1] + 0.045}]
vwire m2 [gate diode_n 0] [pad diode_n 0 1] $ncas_low
via1 [sd off_n 0 -1] [row off_n 0]
vwire m2 [sd off_n 0 -1] [row off_n 0] $ncas_low
hwire m2 $ncas_low 8.5 $ncas_x
via2 $ncas_x $ncas_low
vwire m3 $ncas_x $ncas_low [expr {[row tail 0] - 0.5}]
vwire m1 [gate off_n 0] [pad off_n 0 1] $ncas_low
hwire m1 $ncas_low [gate off_n 0] $hold_x
stack $hold_x $ncas_low
vwire m3 $hold_x $hold_y 34.2

# output switch and hold inverter, nmos halves
set rail 25.16
array switch_n 3.5 $rail bottom viagb 100
array inv_n 5.68 $rail bottom viagb 100
hwire m1 $rail [expr {[ring switch_n left] + 0.1}] [expr {[ring inv_n right] - 0.1}] 0.23
vwire m1 4.59 [ring mirror top] $rail
to_rail inv_n 0 1
set hold_y2 [pad switch_n 0 1]
hwire m1 $hold_y2 [gate switch_n 0] $hold_x 0.23
stack $hold_x $hold_y2

# output switch and hold inverter, pmos halves
set rail 31.0
array switch_p 3.5 $rail bottom viagb 100
array inv_p 5.68 $rail bottom viagb 100
hwire m1 $rail [expr {[ring switch_p left] + 0.1}] [expr {[ring inv_p right] - 0.1}] 0.23
to_rail inv_p 0 1
foreach name {switch_n switch_p} {
    via1 [sd $name 0 1] [row $name 0]
    hwire m1 [row $name 0] 2.43 [sd $name 0 -1] 0.23
}
vwire m2 [sd switch_n 0 1] [row switch_n 0] [row switch_p 0]
via2 [sd switch_n 0 1] 28.2
hwire m3 28.2 [sd cascode_p 0 -1] [sd switch_n 0 1]
vwire m1 2.43 [row switch_n 0] [row switch_p 0]
label_on out m3 1.0 28.2
label_on vtop m1 2.43 28.2

set holdb_y 33.6
via1 [sd inv_n 0 -1] [row inv_n 0]
via1 [sd inv_p 0 -1] [row inv_p 0]
vwire m2 [sd inv_n 0 -1] [row inv_n 0] $holdb_y
vwire m1 [gate switch_p 0] [pad switch_p 0 1] $holdb_y
via1 [gate switch_p 0] $holdb_y
hwire m2 $holdb_y [gate switch_p 0] [sd inv_n 0 -1]
vwire m1 [gate inv_p 0] [pad inv_p 0 1] 34.2
hwire m1 34.2 [gate inv_p 0] $hold_x
stack $hold_x 34.2

# cascode bias and the off switches of the pmos side, rings on one vdd rail
set rail 35.2
array off_m 3.5 $rail bottom viagb 100
array off_p 5.68 $rail bottom viagb 100
array diode_p 8.035 $rail bottom viagb 100
array bias_p 11.815 $rail bottom viagb 100
hwire m1 $rail [expr {[ring off_m left] + 0.1}] 14.6 0.23
vwire m1 14.6 $rail [ring tail bottom]
vwire m1 4.59 31.0 $rail
to_rail off_m 0 1
to_rail off_p 0 -1
to_rail bias_p 0 1
hwire m1 [row off_m 0] [sd cascode_p 1 1] [sd off_m 0 -1] 0.23
via1 [sd off_p 0 1] [row off_p 0]
vwire m2 [sd off_p 0 1] [row off_p 0] 38.9
tie diode_p 0 -1
via1 [gate diode_p 0] [expr {[pad diode_p 0 1] + 0.045}]
vwire m2 [gate diode_p 0] [pad diode_p 0 1] 38.9
via1 [gate bias_p 0] [pad bias_p 0 1]
vwire m2 [gate bias_p 0] [pad bias_p 0 1] 38.9
hwire m1 [row bias_p 0] [sd diode_p 0 1] [sd bias_p 0 -1] 0.23
hwire m1 [pad off_m 0 1] [gate off_m 0] [gate off_p 0] 0.23
via1 4.59 [pad off_m 0 1]
vwire m2 4.59 $holdb_y [pad off_m 0 1]

# bias trunks
vwire m3 $pbias_x [row mirror 17] $gate_y
vwire m3 $pcas_x [row mirror 18] 38.9

# one vdd well under the pmos cascodes, loads, bias and switches
rect nwell -2.41 30.7 14.4 42.6

save csa
gds write csa.gds
quit -noprompt
