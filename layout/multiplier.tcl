# multiplier: folded-cascode charge amplifier with its cf2 and r2 feedback

# devices
#   name    generator                     w     l    nf
set devices {
    xsink   sky130_fd_pr__nfet_01v8       0.5   8    10
    xnc1    sky130_fd_pr__nfet_01v8       2     0.5  1
    xnc2    sky130_fd_pr__nfet_01v8       2     0.5  1
    xout    sky130_fd_pr__nfet_01v8       2     0.5  1
    xnd     sky130_fd_pr__nfet_01v8       0.5   8    1
    xnp     sky130_fd_pr__nfet_01v8       0.5   8    1
    xnpc    sky130_fd_pr__nfet_01v8       0.5   16   1
    xnca    sky130_fd_pr__nfet_01v8       0.5   0.5  1
    xncb1   sky130_fd_pr__nfet_01v8       0.5   20   1
    xncb2   sky130_fd_pr__nfet_01v8       0.5   20   1
    xpair   sky130_fd_pr__pfet_01v8_lvt   48    1.5  10
    xtail   sky130_fd_pr__pfet_01v8       2     1    6
    xpt1    sky130_fd_pr__pfet_01v8_lvt   1.5   6    1
    xpt2    sky130_fd_pr__pfet_01v8_lvt   1.5   6    1
    xpc1    sky130_fd_pr__pfet_01v8       4     0.5  1
    xpc2    sky130_fd_pr__pfet_01v8       4     0.5  1
    xsrc    sky130_fd_pr__pfet_01v8       2     1    3
    xpd     sky130_fd_pr__pfet_01v8       2     1    1
    xpn     sky130_fd_pr__pfet_01v8       2     2    1
    xpca    sky130_fd_pr__pfet_01v8       1     0.5  1
    xpcb    sky130_fd_pr__pfet_01v8       0.5   5    1
}

# passives
#   name    generator                         w      l      bars
set passives {
    xr2     sky130_fd_pr__res_high_po_0p35    0.35   210    8
    xrz     sky130_fd_pr__res_high_po_0p35    0.35   200    1
    xcf2    sky130_fd_pr__cap_mim_m3_1        8.71   8.71   -
    xcc     sky130_fd_pr__cap_mim_m3_1        6.2    6.2    -
}

# channel tracks, bottom up
# m runs last, away from pbias and mirror: its swing coupled into those high-impedance nodes
# cost the loop 27 deg of phase margin at ff_hot
set tracks {ib fold2 fold1 ncas stage mirror pbias pcas top1 top2 tail m}

foreach {name generator w l nf} $devices {
    dict set size $name [dict create generator $generator w $w l $l nf $nf]
}
foreach {name generator w l bars} $passives {
    dict set size $name [dict create generator $generator w $w l $l]
    if {$bars ne "-"} {
        dict set size $name nx $bars
    }
}

file delete -force multiplier.mag
load multiplier
snap internal

# drawing helpers, in um
proc at {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    square m3 $x $y 0.19
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.25
}

proc vline {layer x y1 y2 {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {width 0.28}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# placement: the generator puts the guard ring's lower left corner at the box.
# Neighbouring rings are kept apart because their contact rows would not line up.
set gap 0.6
proc place {name x y args} {
    global size ring
    box [at $x] [at $y] [at $x] [at $y]
    foreach key {nf nx} {
        if {[dict exists $size $name $key]} {
            lappend args $key [dict get $size $name $key]
        }
    }
    magic::gencell sky130::[dict get $size $name generator] $name \
        w [dict get $size $name w] l [dict get $size $name l] {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    set ring($name) [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
    return [expr {$x + $width + $::gap}]
}

# a mim capacitor, whose outline in um is returned
proc cap {name x y} {
    box [at $x] [at $y] [at $x] [at $y]
    magic::gencell sky130::[param $name generator] $name w [param $name w] l [param $name l]
    select cell $name
    lmap value [box values] {expr {$value * 0.005}}
}

proc left {name} {lindex $::ring($name) 0}
proc bottom {name} {lindex $::ring($name) 1}
proc right {name} {lindex $::ring($name) 2}
proc top {name} {lindex $::ring($name) 3}

proc param {name key} {dict get $::size $name $key}

# source and drain columns, gate fingers, channel centre and gate contact row
# With gate contacts on one side only, the generator moves the channel off the ring's centre.
proc column {name i} {
    set centre [expr {([left $name] + [right $name]) / 2}]
    set pitch [expr {[param $name l] + 0.29}]
    expr {$centre + ($i - [param $name nf] / 2.0) * $pitch}
}

proc finger {name i} {
    expr {[column $name $i] + ([param $name l] + 0.29) / 2}
}

proc mid {name} {
    set centre [expr {([bottom $name] + [top $name]) / 2}]
    switch -glob [param $name generator] {
        *nfet* {expr {$centre - 0.155}}
        *pfet_01v8_lvt {expr {$name eq "xpair" ? $centre : $centre + 0.18}}
        default {expr {$centre + 0.18}}
    }
}

proc pad {name {side bottom}} {
    set half [expr {[param $name w] / 2.0}]
    if {[string match *nfet* [param $name generator]]} {
        return [expr {[mid $name] + $half + 0.275}]
    }
    if {$side eq "top"} {
        return [expr {[mid $name] + $half + 0.32}]
    }
    expr {[mid $name] - $half - 0.32}
}

# every pin reaches its net's channel track by a vertical metal2 drop
proc drop {net x y} {
    global track span
    vline m2 $x $y $track($net)
    via2 $x $track($net)
    lappend span($net) $x
}

proc pin {name i net} {
    set x [column $name $i]
    via1 $x [mid $name]
    drop $net $x [mid $name]
}

proc gatepin {name x net} {
    set y [expr {[pad $name] + ([string match *nfet* [param $name generator]] ? 0.05 : -0.05)}]
    via1 $x $y
    drop $net $x $y
}

# sources on a rail run in metal1 to the guard ring, whose metal1 side is the rail
proc rail {name i} {
    set x [column $name $i]
    if {[string match *nfet* [param $name generator]]} {
        vline m1 $x [bottom $name] [mid $name] 0.23
    } else {
        vline m1 $x [mid $name] [top $name] 0.23
    }
}

proc gatebar {name first last} {
    hline m1 [pad $name] [finger $name $first] [finger $name $last] 0.23
}

proc link {a i b j} {
    set y [expr {min([mid $a], [mid $b])}]
    via1 [column $a $i] $y
    via1 [column $b $j] $y
    hline m2 $y [column $a $i] [column $b $j]
}

# r2 along the bottom edge: eight bars at a 0.83 um pitch, turned to run in x,
# of which the outer two are dummies so that every piece of r2 has a bar on each side
set ybase 0
place xr2 0 $ybase viagl 100 viagr 100
select cell xr2
rotate 90
lassign $ring(xr2) x1 y1 x2 y2
set r2left 0
set r2right [expr {$y2 - $y1}]
set r2top [expr {$ybase + $x2 - $x1}]
set r2centre [expr {($ybase + $r2top) / 2}]
proc bar {k} {expr {$::r2centre + ($k - 3.5) * 0.83}}
set headl [expr {$r2left + 1.65}]
set headr [expr {$r2right - 1.65}]

# rows and channel
set yn [expr {$r2top + $gap}]
set ytrack 12.0
set pitch 0.7
foreach net $tracks {
    set track($net) $ytrack
    set ytrack [expr {$ytrack + $pitch}]
}
set yp [expr {$ytrack + 0.5}]

# serpentine: feedback enters bar 1 and x leaves bar 6, both at the left end
foreach {k end} {1 r 2 l 3 r 4 l 5 r} {
    set xh [expr {$end eq "l" ? $headl : $headr}]
    rect m1 [expr {$xh - 0.4}] [expr {[bar $k] - 0.125}] [expr {$xh + 0.4}] [expr {[bar [expr {$k + 1}]] + 0.125}]
}
foreach xh [list $headl $headr] {
    rect m1 [expr {$xh - 0.4}] $ybase [expr {$xh + 0.4}] [expr {[bar 0] + 0.125}]
    rect m1 [expr {$xh - 0.4}] [expr {[bar 7] - 0.125}] [expr {$xh + 0.4}] $r2top
}

# nmos row above r2, the metal1 of both guard rings joined into one vss rail
rect m1 0 [expr {$r2top - 0.115}] $r2right [expr {$yn + 0.115}]
set x 15.5
set x [place xsink $x $yn botc 0 viagb 100]
set x [place xnc1 $x $yn botc 0 viagb 100]
set x [place xnc2 $x $yn botc 0 viagb 100]
set x [place xout $x $yn botc 0 viagb 100]
set xrzleft $x
place xrz $x $yn viagl 100 viagr 100
select cell xrz
rotate 90
lassign $ring(xrz) x1 y1 x2 y2
set ring(xrz) [list $x1 $y1 [expr {$x1 + $y2 - $y1}] [expr {$y1 + $x2 - $x1}]]
set x [expr {[right xrz] + $gap}]
set x [place xnd $x $yn botc 0 viagb 100]
set x [place xnp $x $yn botc 0 viagb 100]
set x [place xnpc $x $yn botc 0 viagb 100]
set x [place xnca $x $yn botc 0 viagb 100]
set x [place xncb1 $x $yn botc 0 viagb 100]
set x [place xncb2 $x $yn botc 0 viagb 100]

# the row runs past the end of r2, so the vss rail goes on to the last ring
rect m1 [expr {$r2right - 1}] [expr {$r2top - 0.115}] [right xncb2] [expr {$yn + 0.115}]

# sinks: xsink1 on fingers 1 2 7 8, xsink2 on 3 4 5 6, so both share one centroid; fingers 0 and 9 are dummies
foreach i {0 1 3 5 7 9 10} {rail xsink $i}
pin xsink 2 fold1
pin xsink 8 fold1
pin xsink 4 fold2
pin xsink 6 fold2
gatebar xsink 1 8
gatepin xsink [finger xsink 4] ib
foreach {f i} {0 0 9 10} {
    via1 [finger xsink $f] [pad xsink]
    hline m2 [pad xsink] [finger xsink $f] [column xsink $i]
    via1 [column xsink $i] [mid xsink]
    vline m2 [column xsink $i] [mid xsink] [pad xsink]
}

# cascodes xnc1 and xnc2 side by side, so that both see the same gradient, with one gate contact between them
pin xnc1 0 mirror
pin xnc1 1 fold1
pin xnc2 0 fold2
pin xnc2 1 stage
hline m1 [pad xnc1] [finger xnc1 0] [finger xnc2 0] 0.23
gatepin xnc1 [right xnc1] ncas

# output stage
pin xout 0 m
rail xout 1
gatepin xout [expr {[finger xout 0] + 0.1}] stage

# rz from stage to comp
set rzy [expr {$yn + 0.74}]
via1 [expr {$xrzleft + 1.65}] $rzy
drop stage [expr {$xrzleft + 1.65}] $rzy
set comp [expr {[right xrz] - 1.65}]
via1 $comp $rzy

# nmos bias
pin xnd 0 ib
rail xnd 1
gatepin xnd [finger xnd 0] ib
pin xnp 0 pbias
rail xnp 1
gatepin xnp [finger xnp 0] ib
pin xnpc 0 pcas
rail xnpc 1
gatepin xnpc [finger xnpc 0] ib
pin xnca 0 ncas
via1 [finger xnca 0] [pad xnca]
hline m2 [pad xnca] [column xnca 0] [finger xnca 0] 0.36
link xnca 1 xncb1 0
gatepin xncb1 [finger xncb1 0] ncas
link xncb1 1 xncb2 0
rail xncb2 1
gatepin xncb2 [finger xncb2 0] ncas

# input pair: xin on fingers 1 2 7 8, xref on 3 4 5 6, common centroid; fingers 0 and 9 are dummies on tail.
# The pair's threshold mismatch is most of the channel's untrimmed offset, so a linear gradient across
# the pair must cancel, and the dummies give the outer fingers the same neighbours as the inner ones.
place xpair 20 $yp viagl 100 viagr 100
set ymid [mid xpair]
hline m3 $ymid [left xpair] [right xpair] 0.38
foreach xs [list [left xpair] [right xpair]] {
    via1 $xs $ymid
    via2 $xs $ymid
}
foreach i {0 1 3 5 7 9 10} {
    via1 [column xpair $i] $ymid
    via2 [column xpair $i] $ymid
}
foreach i {2 8} {pin xpair $i fold1}
foreach i {4 6} {pin xpair $i fold2}
drop tail [column xpair 1] $ymid
foreach f {0 9} {
    via1 [finger xpair $f] [pad xpair top]
    vline m2 [finger xpair $f] $ymid [pad xpair top]
    via2 [finger xpair $f] $ymid
}
set ytop [pad xpair top]
foreach f {1 2 7 8} {
    via1 [finger xpair $f] $ytop
    via2 [finger xpair $f] $ytop
}
set ybot [pad xpair bottom]
foreach f {3 4 5 6} {
    via1 [finger xpair $f] $ybot
    via2 [finger xpair $f] $ybot
}
hline m3 $ybot [finger xpair 3] [finger xpair 6] 0.38
label ref s m3

# pmos row, sources on the vdd ring at the top
set p {topc 0 viagt 100}
set x [expr {[right xpair] + 2.5}]
foreach name {xtail xpt1 xpt2 xpc1 xpc2 xsrc} {
    set x [place $name $x $yp {*}$p]
}
set pleft [left xtail]
set x [left xnd]
foreach name {xpd xpn xpca xpcb} {
    set x [place $name $x $yp {*}$p]
}

# tail current source
foreach i {0 2 4 6} {rail xtail $i}
foreach i {1 3 5} {pin xtail $i tail}
gatebar xtail 0 5
gatepin xtail [finger xtail 0] pbias

# mirror and cascode pairs, each pair side by side so that its halves see the same gradient
pin xpt1 0 top1
rail xpt1 1
gatepin xpt1 [finger xpt1 0] mirror
pin xpt2 0 top2
rail xpt2 1
gatepin xpt2 [finger xpt2 0] mirror
pin xpc1 0 mirror
pin xpc1 1 top1
pin xpc2 0 top2
pin xpc2 1 stage
hline m1 [pad xpc1] [finger xpc1 0] [finger xpc2 0] 0.23
gatepin xpc1 [right xpc1] pcas

# output source
foreach i {0 2} {rail xsrc $i}
foreach i {1 3} {pin xsrc $i m}
gatebar xsrc 0 2
gatepin xsrc [finger xsrc 1] pbias

# pmos bias
pin xpd 0 pbias
rail xpd 1
gatepin xpd [finger xpd 0] pbias
pin xpn 0 ncas
rail xpn 1
gatepin xpn [finger xpn 0] pbias
pin xpca 0 pcas
via1 [finger xpca 0] [pad xpca]
hline m2 [pad xpca] [column xpca 0] [finger xpca 0] 0.36
link xpca 1 xpcb 0
rail xpcb 1
gatepin xpcb [finger xpcb 0] pcas

# vdd rail over both pmos groups
set yrail [expr {$yp + 5.31}]
foreach {first last} {xtail xsrc xpd xpcb} {
    rect nwell [expr {[left $first] - 0.265}] [expr {$yp - 0.265}] [expr {[right $last] + 0.265}] [expr {$yrail + 0.265}]
}
hline m1 $yrail $pleft [right xpcb] 0.5
foreach name {xtail xpt1 xpt2 xpc1 xpc2 xsrc xpd xpn xpca xpcb} {
    set xc [expr {([left $name] + [right $name]) / 2}]
    vline m1 $xc [top $name] $yrail 0.5
}
box [at [expr {$pleft + 1}]] [at $yrail] [at [expr {$pleft + 1}]] [at $yrail]
label vdd s m1

# cc above rz: comp on its top plate, m on the metal4 contact of its bottom plate at the right
set ccx [expr {[right xrz] - 20}]
set ccy [expr {$yp + 1.5}]
lassign [cap xcc $ccx $ccy] cx1 cy1 cx2 cy2
set stripx [expr {$cx2 - 0.2}]
hline m4 [expr {($cy1 + $cy2) / 2}] $stripx [expr {$cx2 + 1.6}] 0.6
set mx [expr {$cx2 + 1.5}]
via3 $mx [expr {($cy1 + $cy2) / 2}]
via2 $mx [expr {($cy1 + $cy2) / 2}]
drop m $mx [expr {($cy1 + $cy2) / 2}]
set platex [expr {$cx1 + 0.5}]
vline m4 $platex [expr {$cy2 - 1}] [expr {$cy2 + 1.6}] 0.6
hline m4 [expr {$cy2 + 1.5}] [expr {$cx1 - 1.8}] [expr {$platex + 0.3}] 0.6
set compx [expr {$cx1 - 1.7}]
via3 $compx [expr {$cy2 + 1.5}]
via2 $compx [expr {$cy2 + 1.5}]
vline m2 $compx $rzy [expr {$cy2 + 1.5}]
hline m2 $rzy $compx $comp

# cf2 left of the rows, flipped so that its bottom plate contact faces r2's ends
set cfx 3.5
set cfy 9.0
lassign [cap xcf2 $cfx $cfy] fx1 fy1 fx2 fy2
sideways

# feedback: bar 1 to the bottom plate contact of cf2
set fbx 2.3
set fby [expr {($fy1 + $fy2) / 2}]
hline m4 $fby [expr {$fbx - 0.2}] [expr {$fx1 + 0.2}] 0.6
via3 $fbx $fby
via2 $fbx $fby
via1 $fbx [bar 1]
vline m2 $fbx [bar 1] $fby
label feedback s m2

# x: bar 6, cf2 top plate and the input gates
set xx 0.9
via1 $xx [bar 6]
vline m2 $xx [bar 6] $ytop
via2 $xx $ytop
hline m3 $ytop $xx [finger xpair 8] 0.38
set topx [expr {$fx2 - 1.0}]
vline m4 $topx [expr {$fy2 - 1}] $ytop 0.6
via3 $topx $ytop
box [at $xx] [at 12] [at $xx] [at 12]
label x s m2

# channel tracks
foreach net $tracks {
    set xs [lsort -real $span($net)]
    hline m3 $track($net) [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}] 0.38
}

# remaining port labels
hline m1 $ybase [expr {$headl + 3}] [expr {$headl + 5}] 0.23
label vss s m1
box [at $mx] [at $track(m)] [at $mx] [at $track(m)]
label m s m2
box [at [finger xnd 0]] [at $track(ib)] [at [finger xnd 0]] [at $track(ib)]
label ib s m2

select top cell
save multiplier
gds write multiplier.gds
quit -noprompt
