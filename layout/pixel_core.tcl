# sizes from the schematic (W is the total over nf fingers)
set unit 1.17
set cf0 3.13
set c1_units 24
set size {
    mn1 {0.3 32 8}   mp1 {0.35 48 12}   mn2 {0.5 8 2}   mp2 {0.5 48 12}
    mn3 {0.15 2 1}   mp3 {0.15 1 1}     mn4 {0.15 0.42 1}   mp4 {0.15 0.42 1}
    mn5 {0.15 1 1}   mn6 {0.15 0.42 1}  mn7 {0.15 0.42 1}   mp5 {0.15 0.42 1}
    mp6 {0.15 1 1}   mn9 {0.15 4 1}     mp9 {0.15 4 1}      mn10 {0.15 2 1}
    mp10 {0.15 2 1}  switch {0.15 0.42 1}
}

# trim sites keep the pitch of a 1.33 um plate, which fixes the code lines and pins
set site 1.33
# gain unit, for an LSB near 4.5% of Cf0
set gain_unit 1.24
# each cell of the gain bit 0 pair, larger than the unit by the series node's own wiring
set gain_pair 1.31
# offset unit, for a step near 18 mV at the output
set offset_unit 1.19
# offset bit 0 pair, sized the same way
set offset_pair 1.26

load pixel_core -force
drc off

proc g {v} {format %.3f [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# a wire of width w along the centre line from (x1, y1) to (x2, y2), one axis at a time
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

proc via {level x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
    sky130::via${level}_draw
}

# a via1 whose metals both extend along y, for landings packed 0.45 apart
proc landing {x y} {
    box values [g [expr {$x - 0.13}]]um [g [expr {$y - 0.13}]]um [g [expr {$x + 0.13}]]um [g [expr {$y + 0.13}]]um
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    paint m2
}

proc stack {from to x y} {
    for {set level $from} {$level <= $to} {incr level} {via $level $x $y}
}

# transistors from the kit's generator, placed by the centre of their gates
proc mos {name model x y orient key args} {
    global size devices
    lassign [dict get $size $key] l w nf
    set wf [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        guard 0 w $wf l $l nf $nf {*}$args]
    load $cell
    select top cell
    box values {*}[select bbox]
    select area nfet,pfet,nfetlvt
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load pixel_core
    getcell $cell $orient child [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] parent [g $x]um [g $y]um
    identify $name
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l, 0.185) + 0.29}]
    set gtp [expr {[string match p* $model] ? 0.32 : 0.275}]
    dict set devices $name [list $x $y $orient $nf $pitch $wf $gtp]
}

proc place {name lx ly} {
    global devices
    lassign [dict get $devices $name] x y orient
    switch $orient {
        0 {list [expr {$x + $lx}] [expr {$y + $ly}]}
        90 {list [expr {$x + $ly}] [expr {$y - $lx}]}
        180 {list [expr {$x - $lx}] [expr {$y - $ly}]}
        270 {list [expr {$x - $ly}] [expr {$y + $lx}]}
    }
}

# source or drain column j, counted from the generator's left
proc sd {name j} {
    global devices
    lassign [dict get $devices $name] x y orient nf pitch
    place $name [expr {($j - $nf / 2.0) * $pitch}] 0
}

# gate contact of finger i, above (1) or below (-1) the diffusion
proc pad {name i {side 1}} {
    global devices
    lassign [dict get $devices $name] x y orient nf pitch wf gtp
    place $name [expr {($i - ($nf - 1) / 2.0) * $pitch}] [expr {$side * ($wf / 2 + $gtp)}]
}

proc pin {net layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}

proc ntap {x y} {
    rect nsd [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [g [expr {$x - 0.085}]]um [g [expr {$y - 0.085}]]um [g [expr {$x + 0.085}]]um [g [expr {$y + 0.085}]]um
    paint nsc
    box grow n 0.08um
    box grow s 0.08um
    paint li
    box grow n 0.04um
    box grow s 0.04um
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box values [g [expr {$x - 0.085}]]um [g [expr {$y - 0.085}]]um [g [expr {$x + 0.085}]]um [g [expr {$y + 0.085}]]um
    sky130::mcon_draw
}
proc ptap {x y} {
    rect psd [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [g [expr {$x - 0.085}]]um [g [expr {$y - 0.085}]]um [g [expr {$x + 0.085}]]um [g [expr {$y + 0.085}]]um
    sky130::subconn_draw
    sky130::mcon_draw
}

proc finger {key} {
    global size
    lassign [dict get $size $key] l w nf
    expr {double($w) / $nf}
}
proc finger_pitch {key} {
    global size
    lassign [dict get $size $key] l w nf
    expr {max($l, 0.185) + 0.29}
}
proc span {key} {
    global size
    lassign [dict get $size $key] l w nf
    expr {$nf * [finger_pitch $key] + 0.29}
}
proc columns {name parity} {
    global devices
    set nf [lindex [dict get $devices $name] 3]
    set l {}
    for {set j $parity} {$j <= $nf} {incr j 2} {lappend l $j}
    return $l
}
proc strap {name parity y} {
    set xs {}
    foreach j [columns $name $parity] {
        lassign [sd $name $j] x
        via 1 $x $y
        lappend xs $x
    }
    return $xs
}
proc bar {name side xend} {
    global devices
    set nf [lindex [dict get $devices $name] 3]
    set xs [list $xend]
    for {set i 0} {$i < $nf} {incr i} {
        lassign [pad $name $i $side] x y
        lappend xs $x
    }
    wire m1 0.23 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# integrator rows, with col down their right-hand end
set line(vbpix) 0.3
set line(vcp) 0.72
set line(vcn) 1.14
set line(vfb) 1.56
set xvdd 1.98
set c1x 0.55
set yq 13.4
set yn1 7.8
set yn2 8.1
set yr 6.4
set wn [finger mn1]
set wp [finger mp1]

set xmp1 [expr {$xvdd + 6 * [finger_pitch mp1]}]
set xmp2 [expr {$xmp1 + [span mp1] / 2 + 0.27 + [span mp2] / 2}]
set xcol [expr {$xmp2 + [span mp2] / 2 + 0.45}]
set xmn2 [expr {$xcol - 0.45 - [span mn2] / 2}]
set xmn1 [expr {$xmn2 - [span mn2] / 2 - 0.27 - [span mn1] / 2}]

# trim array
set px [expr {$site + 1.48}]
set py [expr {$site + 1.75}]
set split 0.73
set ax [expr {$xcol + 0.8}]
set ay 6.3

proc colx {c} {
    global ax px split
    expr {$ax + $c * $px + ($c >= 4 ? $split : 0)}
}
proc rowy {r} {
    global ay py
    expr {$ay + $r * $py}
}

# every site carries a bottom plate of the site's size and its capacitor is centred on it,
# so the offset block mirrors the gain block exactly
proc side {c r} {
    global gain_unit gain_pair offset_unit offset_pair
    set prefix [expr {$c < 4 ? "gain" : "offset"}]
    set column [expr {$c < 4 ? $c : 7 - $c}]
    if {$column == 2 && ($r == 1 || $r == 3)} {
        return [set ${prefix}_pair]
    }
    set ${prefix}_unit
}

# via2 slot k of a core unit's tab, mirrored in the offset block
proc slot {c k} {
    global site
    if {$c < 4} {
        expr {[colx $c] + 0.05 + 0.42 * $k}
    } else {
        expr {[colx $c] + $site - 0.05 - 0.42 * $k}
    }
}

proc mim {c r} {
    global site
    set x [colx $c]
    set y [rowy $r]
    set s [side $c $r]
    set d [expr {($site - $s) / 2}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.41}] [expr {$x + $site + 0.14}] [expr {$y + $site + 0.14}]
    set x [expr {$x + $d}]
    set y [expr {$y + $d}]
    rect mimcap $x $y [expr {$x + $s}] [expr {$y + $s}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.3}] [expr {$x + $s - 0.2}] [expr {$y + $s - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.295}] [expr {$x + $s - 0.195}] [expr {$y + $s - 0.195}]
}

# the via3 on a unit's tab, at the end away from the block's centre column
proc tabvia3 {c r} {
    global site
    set d [expr {($site - [side $c $r]) / 2}]
    set x [expr {$c < 4 ? [colx $c] + $site - $d - 0.36 : [colx $c] + $d + 0.36}]
    via 3 $x [expr {[rowy $r] - 0.24}]
    return $x
}

for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 5} {incr r} {
        mim $c $r
    }
}

# dummies: top plate tied to the bottom plate through the tab, plates joined in a ring
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 5} {incr r} {
        if {$c > 0 && $c < 7 && $r > 0 && $r < 4} continue
        set x [tabvia3 $c $r]
        wire m4 0.33 $x [expr {[rowy $r] - 0.405}] $x [expr {[rowy $r] + 0.5}]
    }
}
for {set c 0} {$c < 7} {incr c} {
    foreach r {0 4} {
        rect m3 [expr {[colx $c] + $site}] [expr {[rowy $r] + 0.2}] [colx [expr {$c + 1}]] [expr {[rowy $r] + 0.7}]
    }
}
for {set r 0} {$r < 4} {incr r} {
    foreach c {0 7} {
        rect m3 [expr {[colx $c] + 0.2}] [expr {[rowy $r] + $site}] [expr {[colx $c] + 0.7}] [rowy [expr {$r + 1}]]
    }
}

# the offset block is the gain block mirrored about the array's centre line
set xm [expr {([colx 3] + $site + [colx 4]) / 2}]
proc mx {side x} {
    global xm
    expr {$side ? 2 * $xm - $x : $x}
}

proc centre {c} {global site; expr {[colx $c] + $site / 2}}
proc padmid {r} {global site; expr {[rowy $r] + ($site + 0.1) / 2}}
proc gapx {c} {global site; expr {([colx $c] + $site + [colx [expr {$c + 1}]]) / 2}}
proc band {r} {global site; expr {[rowy $r] + $site + 0.74}}

# common centroid of each 3 x 3 block: b3 at the corners, b2 beside the centre, b1 in the
# centre, and the series pair of b0 above and below it. Every unit has its top plate on in
# except the upper cell of the pair, whose top plate is the series node.
set block {
    {1 3 p3 0} {2 3 p0 2} {3 3 p3 0}
    {1 2 p2 1} {2 2 p1 0} {3 2 p2 1}
    {1 1 p3 0} {2 1 mid 1} {3 1 p3 0}
}
foreach {prefix first} {gain 0 offset 1} {
    foreach unitspec $block {
        lassign $unitspec c r net k
        if {$first} {set c [expr {7 - $c}]}
        set x [slot $c $k]
        via 2 $x [expr {[rowy $r] - 0.24}]
        lappend drops($prefix,$net) [list $x [expr {[rowy $r] - 0.24}]]
    }
}

# top plates on metal4. Every unit on in rises by the same stub into the band above its row,
# and the bands meet trunks in the outer gaps and between the blocks, so that each unit
# carries the same wiring to its own plate node.
foreach side {0 1} {
    foreach unitspec $block {
        lassign $unitspec c r
        if {$c == 2 && $r == 3} continue
        set x [mx $side [centre $c]]
        wire m4 0.3 $x [padmid $r] $x [expr {[band $r] + 0.15}]
    }
    set x [mx $side [gapx 0]]
    wire m4 0.3 $x [expr {[band 1] - 0.15}] $x [expr {[band 3] + 0.15}]
    wire m4 0.3 $x [band 1] [mx $side [centre 1]] [band 1]
    wire m4 0.3 $x [band 2] [mx $side [centre 1]] [band 2]

    # series node: the upper cell's top plate runs down the gap beside the centre column, where
    # no band crosses, to the lower cell's bottom plate, which carries the node to its switch.
    # A metal3 landing of its own could not keep 1.34 um from every MIM (capm.11).
    set x [mx $side [gapx 1]]
    set ytab [expr {[rowy 1] - 0.24}]
    wire m4 0.3 [mx $side [centre 2]] [padmid 3] $x [padmid 3]
    wire m4 0.3 $x [expr {$ytab - 0.15}] $x [expr {[padmid 3] + 0.15}]
    wire m4 0.3 $x $ytab [mx $side [slot 2 0]] $ytab
    via 3 [mx $side [slot 2 0]] $ytab
}
wire m4 0.3 $xm [expr {[band 1] - 0.15}] $xm [expr {[band 3] + 0.15}]
wire m4 0.3 [centre 2] [band 1] [centre 5] [band 1]
wire m4 0.3 [centre 2] [band 2] [centre 5] [band 2]
wire m4 0.3 [gapx 0] [band 3] [gapx 6] [band 3]
set yspoke [band 2]

# switch rows below the array: A lvt to fb (gain) or to vaux (offset), B to vss, C pfets to fb
set ya [expr {$ay - 1.8}]
set yb [expr {$ya - 1.5}]
set yc [expr {$yb - 1.5}]
proc jog {k} {global ay; expr {$ay + 0.9 - 0.45 * $k}}

# code lines and bits: each gap holds the gate line, the plate node and the complement's line
set gaps {}
set hi [expr {[slot 1 0] - 0.38}]
lappend gaps [list [expr {$hi - 1.05}] $hi]
set lo [expr {[slot 1 1] + 0.38}]
lappend gaps [list $lo [expr {[slot 2 0] - 0.38}]]
set lo [expr {[slot 2 2] + 0.38}]
lappend gaps [list $lo [expr {[slot 3 0] - 0.38}]]
set lo [expr {[slot 3 1] + 0.38}]
lappend gaps [list $lo [expr {$lo + 1.05}]]

set bits {3 2 1 0}
set line(col) $xcol
set xfb [expr {[colx 0] + 1.05}]
set xjog [expr {$xcol + 0.75}]
foreach gap $gaps bit $bits {
    lassign $gap lo hi
    set mid [expr {($lo + $hi) / 2}]
    set line(g$bit) $lo
    set line(g_b$bit) $hi
    set line(dn$bit) [mx 1 $hi]
    set line(up$bit) [mx 1 $lo]
    set node(gain,p$bit) $mid
    set node(offset,p$bit) [mx 1 $mid]
}
set node(gain,mid) [slot 2 1]
set node(offset,mid) [mx 1 $node(gain,mid)]
set line(vaux) [expr {[colx 7] + 0.4}]
set xreset(gain) [expr {[colx 2] + 0.86}]
set xreset(offset) [mx 1 $xreset(gain)]

# plate drops: down from the tabs, across on metal1 at their own level, down to the switches.
# The centre unit crosses between rows 1 and 2 instead, so that its drop stays clear of the
# series node's plate below it.
foreach {net k} {p0 1 p2 2 p3 3 mid 4} {set across($net) [jog $k]}
set across(p1) [band 1]
foreach prefix {gain offset} {
    foreach net {p0 p1 p2 p3 mid} {
        set y $across($net)
        set xs [list $node($prefix,$net)]
        foreach drop $drops($prefix,$net) {
            lassign $drop x ytab
            wire m2 0.2 $x $ytab $x $y
            if {$net ne "mid"} {via 1 $x $y}
            lappend xs $x
        }
        if {$net eq "mid"} continue
        via 1 $node($prefix,$net) $y
        wire m1 0.26 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }
}

# one switch: gate under its line, one side to the plate node, the other down to its rail
proc trimswitch {name model x y xnode xgate rail} {
    mos $name $model $x $y 0 switch botc 0
    set toward [expr {$xnode > $x ? 1 : 0}]
    lassign [sd $name $toward] xs ys
    rect m1 $xs [expr {$ys - 0.13}] $xnode [expr {$ys + 0.13}]
    via 1 $xnode $ys
    lassign [sd $name [expr {1 - $toward}]] xr yr
    wire m1 0.23 $xr $yr $xr [expr {$rail - 0.5}]
    lassign [pad $name 0] xp yp
    via 1 $xgate $yp
}

foreach bit $bits {
    set xg $line(g$bit)
    set xb $line(g_b$bit)
    set xn $node(gain,p$bit)
    trimswitch xgain_mn[expr {2 * $bit + 1}] nfet_01v8_lvt $xg $ya $xn $xg $ya
    trimswitch xgain_mn[expr {2 * $bit + 2}] nfet_01v8 $xb $yb $xn $xb $yb
    trimswitch xgain_mp[expr {2 * $bit + 1}] pfet_01v8 $xb $yc $xn $xb $yc
    wire m2 0.2 $xn $across(p$bit) $xn $yc
    set xu $line(up$bit)
    set xd $line(dn$bit)
    set xq $node(offset,p$bit)
    trimswitch xoffset_mn[expr {2 * $bit}] nfet_01v8 $xu $ya $xq $xu $ya
    trimswitch xoffset_mn[expr {2 * $bit + 1}] nfet_01v8 $xd $yb $xq $xd $yb
    wire m2 0.2 $xq $across(p$bit) $xq $yb
}
trimswitch xgain_mn0 nfet_01v8 $xreset(gain) $yb $node(gain,mid) $xreset(gain) $yb
trimswitch xoffset_mn8 nfet_01v8 $xreset(offset) $yb $node(offset,mid) $xreset(offset) $yb
foreach prefix {gain offset} {
    wire m2 0.2 $node($prefix,mid) $across(mid) $node($prefix,mid) $yb
}

# rails
proc rail {y x1 x2} {rect m1 $x1 [expr {$y - 0.65}] $x2 [expr {$y - 0.35}]}
rail $ya [expr {$xjog - 0.115}] [expr {$line(g0) - 0.105}]
rail $ya [expr {$line(up0) + 0.105}] [expr {$line(vaux) + 0.2}]
rail $yb [expr {[colx 0] + 1.0}] [expr {[mx 1 [colx 0]] + 1.0}]
rail $yc [expr {$xfb - 0.13}] [expr {$line(g_b0) + 0.335}]
via 1 $line(vaux) [expr {$ya - 0.5}]
via 1 $xfb [expr {$ya - 0.5}]
via 1 $xfb [expr {$yc - 0.5}]

# cell outline, row lines on metal3 and column lines on metal2
set width [g [expr {[colx 7] + $site + 1.0}]]
set height [g [expr {[rowy 4] + $site + 0.4}]]
set band {vss 4.68 rst_row 4.04 rst_row_b 3.40 con 2.76 con_b 2.12 sel 1.48 sel_b 0.84 vdd 0.20}
foreach {net y} $band {
    set row($net) $y
    wire m3 0.34 0 $y $width $y
}
foreach net [array names line] {
    wire m2 0.2 $line($net) 0 $line($net) $height
}

# trim rows: resets, supplies and taps
foreach prefix {gain offset} {
    lassign [pad x${prefix}_mn[expr {$prefix eq "gain" ? 0 : 8}] 0] xp yp
    via 2 $xreset($prefix) $row(rst_row)
    wire m2 0.2 $xreset($prefix) $yp $xreset($prefix) $row(rst_row)
}
set xv [expr {[colx 7] + $site + 0.7}]
via 1 $xv [expr {$yb - 0.5}]
wire m2 0.2 $xv [expr {$yb - 0.5}] $xv $row(vss)
via 2 $xv $row(vss)
ptap [expr {$xv - 0.6}] [expr {$yb - 0.5}]
ptap [expr {[colx 0] + 1.0}] [expr {$yb - 0.5}]
rect nwell [expr {$line(g_b3) - 0.6}] [expr {$yc - 1.45}] [expr {$line(g_b0) + 0.9}] [expr {$yc + 0.9}]
foreach bit {3 0} {
    set x [expr {$line(g_b$bit) + 0.45}]
    ntap $x [expr {$yc - 0.95}]
    via 1 $x [expr {$yc - 0.95}]
    wire m2 0.2 $x [expr {$yc - 0.95}] $x $row(vdd)
    via 2 $x $row(vdd)
}
rect m3 [expr {[colx 0] + 0.2}] $row(vss) [expr {[colx 0] + 0.7}] [rowy 0]

# row of small switches, each terminal on its own metal2 column down to a track or a row line
set track {vfb 2.6 gp 2.2 gn 1.8 gpc 1.4 vbpix 1.0 vcn 0.6 vcp 0.2}
set smalls {
    tap - vdd - -
    mp5 pfet_01v8 vdd gpc sel
    mp4 pfet_01v8 vbpix gp rst_row_b
    mp6 pfet_01v8 vcn gn sel_b
    mn4 nfet_01v8_lvt vbpix gp rst_row
    mn5 nfet_01v8_lvt vcn gn sel
    tap - vss - -
    mn6 nfet_01v8 vss gn sel_b
    mn7 nfet_01v8 vcp gpc sel
}
proc drop {net x y} {
    global track row
    if {[dict exists $track $net]} {
        set yt [dict get $track $net]
        wire m2 0.2 $x $y $x $yt
        via 1 $x $yt
        lappend ::ends($net) $x
    } else {
        wire m2 0.2 $x $y $x $row($net)
        via 2 $x $row($net)
    }
}
set x $xvdd
set pfets {}
foreach {key model a b gate} $smalls {
    if {$key eq "tap"} {
        if {$a eq "vdd"} {
            ntap $x $yr
            lappend pfets $x
        } else {
            ptap $x $yr
        }
        landing $x $yr
        drop $a $x $yr
        set riser($a) $x
        set x [expr {$x + 0.45}]
        continue
    }
    set xc [expr {$x + 0.45}]
    set name xintegrator_[string toupper $key 0 1]
    mos $name $model $xc $yr 0 $key botc 0
    if {[string match p* $model]} {lappend pfets $xc}
    foreach j {0 1} net [list $a $b] xl [list $x [expr {$x + 0.9}]] {
        lassign [sd $name $j] xs ys
        rect m1 $xs [expr {$ys - 0.13}] $xl [expr {$ys + 0.13}]
        landing $xl $ys
        drop $net $xl $ys
        set riser($net) $xl
    }
    lassign [pad $name 0] xp yp
    via 1 $xp $yp
    drop $gate $xp $yp
    set x [expr {$x + 1.35}]
}
rect nwell [expr {[lindex $pfets 0] - 0.6}] [expr {$yr - 1.2}] [expr {[lindex $pfets end] + 0.6}] [expr {$yr + 1.2}]
foreach net {vbpix vcp vcn vfb} {lappend ends($net) $line($net); via 1 $line($net) [dict get $track $net]}
foreach {net y} $track {
    wire m1 0.26 [tcl::mathfunc::min {*}$ends($net)] $y [tcl::mathfunc::max {*}$ends($net)] $y
}

# input pair and cascodes
# metal1 covers each source and drain only where its strap lands, so facing col and xp
# columns couple through local interconnect alone
mos xintegrator_MN1 nfet_01v8_lvt $xmn1 $yn1 0 mn1 topc 0 viadrn -30 viasrc +30
mos xintegrator_MN2 nfet_01v8_lvt $xmn2 $yn2 0 mn2 botc 0 viadrn +30 viasrc -15
mos xintegrator_MP1 pfet_01v8 $xmp1 $yq 0 mp1 botc 0 viadrn -30 viasrc +30
mos xintegrator_MP2 pfet_01v8 $xmp2 $yq 0 mp2 topc 0 viadrn +30 viasrc -15

# straps at the foot (xn, xp) and at the head (vss, vdd, col)
set yxn [expr {$yn1 - 0.36 * $wn + 0.1}]
set yvss [expr {$yn1 + 0.36 * $wn}]
set ycolstrap [expr {$yn2 + 0.4 * $wn}]
set yxp [expr {$yq - 0.36 * $wp}]
set yhead [expr {$yq + 0.4 * $wp}]
set xs [concat [strap xintegrator_MN1 1 $yxn] [strap xintegrator_MN2 0 $yxn]]
wire m2 0.3 [lindex $xs 0] $yxn [lindex $xs end] $yxn
set xs [strap xintegrator_MN1 0 $yvss]
wire m2 0.3 [lindex $xs 0] $yvss [lindex $xs end] $yvss
set xvss [lindex $xs 0]
wire m2 0.2 $xvss $yvss $xvss $row(vss)
via 2 $xvss $row(vss)
set xs [strap xintegrator_MN2 1 $ycolstrap]
wire m2 0.2 [lindex $xs 0] $ycolstrap $xcol $ycolstrap
set xs [concat [strap xintegrator_MP1 1 $yxp] [strap xintegrator_MP2 0 $yxp]]
wire m2 0.3 [lindex $xs 0] $yxp [lindex $xs end] $yxp
set xs [strap xintegrator_MP1 0 $yhead]
wire m2 0.3 $xvdd $yhead [lindex $xs end] $yhead
set xs [strap xintegrator_MP2 1 $yhead]
wire m2 0.2 [lindex $xs 0] $yhead $xcol $yhead

# gate bars
set xinstack [expr {($riser(gpc) + $xvss) / 2}]
set xinriser [expr {$xcol - 1.7}]
set yin [bar xintegrator_MN1 -1 $xinstack]
wire m1 0.23 $xinstack $yin $xinriser $yin
set ygn [bar xintegrator_MN2 1 $riser(gn)]
via 1 $riser(gn) $ygn
wire m2 0.2 $riser(gn) $yr $riser(gn) $ygn
set ygpc [bar xintegrator_MP2 -1 $riser(gpc)]
via 1 $riser(gpc) $ygpc
wire m2 0.2 $riser(gpc) $yr $riser(gpc) $ygpc
set xgp [expr {$c1x + 3 * ($unit + 0.84) - 0.42}]
set ygp [bar xintegrator_MP1 1 $xgp]
stack 1 2 $xgp $ygp

# pfet row taps and well
set ytap [expr {$yq + $wp / 2 + 0.9}]
set xtaps {}
for {set xt [expr {$xvdd + 1.0}]} {$xt < $xcol - 1.0} {set xt [expr {$xt + 3.5}]} {
    ntap $xt $ytap
    lappend xtaps $xt
}
wire m1 0.23 $xvdd $ytap [lindex $xtaps end] $ytap
via 1 $xvdd $ytap
wire m2 0.2 $xvdd $yr $xvdd $ytap
rect nwell [expr {$xvdd - 0.35}] [expr {$yq - $wp / 2 - 0.6}] [expr {$xcol - 0.1}] [expr {$ytap + 0.4}]

# reset and connect gates, turned so that each col diffusion ends under the column line
set grouprow {n1 4.25 n2 3.25 p1 1.95 p2 0.95}
mos xintegrator_MN3 nfet_01v8_lvt [expr {$xcol - 0.9}] [dict get $grouprow n2] 90 mn3 topc 0 viadrn -15 viasrc +30
mos xgain_MN9 nfet_01v8_lvt [expr {$xcol - 1.9}] [dict get $grouprow n1] 90 mn9 topc 0 viasrc -15 viadrn +30
mos xgain_MN10 nfet_01v8_lvt [expr {$xcol - 4.5}] [dict get $grouprow n2] 90 mn10 topc 0
mos xintegrator_MP3 pfet_01v8 [expr {$xcol - 0.4}] [dict get $grouprow p2] 90 mp3 topc 0 viadrn -15 viasrc +30
mos xgain_MP9 pfet_01v8 [expr {$xcol - 1.9}] [dict get $grouprow p1] 90 mp9 topc 0 viadrn -15 viasrc +30
mos xgain_MP10 pfet_01v8 [expr {$xcol - 4.0}] [dict get $grouprow p2] 90 mp10 topc 0

# col on the column line
foreach {name j} {xgain_MN9 1 xintegrator_MN3 0 xgain_MP9 0 xintegrator_MP3 0} {
    lassign [sd $name $j] x y
    via 1 $xcol $y
}

# fb across the group, away from col, then under it to the rails
set join(fb) [expr {$xcol - 3.7}]
set yfb 5.05
set ys [list $yfb]
foreach name {xgain_MN9 xgain_MN10 xgain_MP9 xgain_MP10} j {0 1 1 0} {
    lassign [sd $name $j] x y
    via 1 $join(fb) $y
    lappend ys $y
}
via 1 $join(fb) $yfb
wire m2 0.2 $join(fb) [tcl::mathfunc::min {*}$ys] $join(fb) $yfb
wire m1 0.23 $join(fb) $yfb [expr {$xjog + 0.115}] $yfb
wire m1 0.23 $xjog $yfb $xjog [expr {$ya - 0.5}]

# vfb from its track in the band
set join(vfb) [expr {$xcol - 4.7}]
set yvfb [dict get $track vfb]
set ys [list $yvfb]
foreach name {xgain_MN10 xgain_MP10} j {0 1} {
    lassign [sd $name $j] x y
    via 1 $join(vfb) $y
    lappend ys $y
}
via 1 $join(vfb) $yvfb
wire m1 0.26 $line(vfb) $yvfb $join(vfb) $yvfb
wire m2 0.2 $join(vfb) [tcl::mathfunc::min {*}$ys] $join(vfb) [tcl::mathfunc::max {*}$ys]

# in from both reset gates up to the input gate bar
lassign [sd xintegrator_MN3 1] x y
via 1 $xinriser $y
lassign [sd xintegrator_MP3 1] x yp3
via 1 [expr {$xcol - 0.75}] $yp3
set yjog 0.4
wire m2 0.32 [expr {$xcol - 0.75}] [expr {$yjog - 0.1}] [expr {$xcol - 0.75}] $yp3
wire m2 0.2 [expr {$xcol - 0.75}] $yjog $xinriser $yjog
wire m2 0.2 $xinriser $yjog $xinriser $yin
via 1 $xinriser $yin

# gates of the group from the row lines
foreach {name net} {xgain_MN9 con xintegrator_MN3 rst_row xgain_MN10 rst_row
                    xgain_MP9 con_b xintegrator_MP3 rst_row_b xgain_MP10 rst_row_b} {
    lassign [pad $name 0 -1] xp yp
    if {[string match *MN* $name]} {
        # the nfet contact lies close to the diffusion, so its via sits a little further out
        set xp [expr {$xp - 0.06}]
    }
    landing $xp $yp
    wire m2 0.2 $xp $yp $xp $row($net)
    via 2 $xp $row($net)
}

# well and tap of the group
set xgrouptap [expr {$xcol - 5.75}]
ntap $xgrouptap 1.6
via 1 $xgrouptap 1.6
wire m2 0.2 $xgrouptap 1.6 $xgrouptap $row(vdd)
via 2 $xgrouptap $row(vdd)
rect nwell [expr {$xgrouptap - 0.5}] 0.4 [expr {$xcol + 0.35}] 2.54

# coupling capacitor C1 (gp under, in over) and Cf0 (fb under, in over)
proc mimarray {x y cols rows side} {
    set pitch [expr {$side + 0.84}]
    set x2 [expr {$x + ($cols - 1) * $pitch + $side}]
    set y2 [expr {$y + ($rows - 1) * $pitch + $side}]
    set h [expr {$side / 2}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    for {set c 0} {$c < $cols} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set xc [expr {$x + $c * $pitch}]
            set yc [expr {$y + $r * $pitch}]
            rect mimcap $xc $yc [expr {$xc + $side}] [expr {$yc + $side}]
            rect mimcc [expr {$xc + 0.2}] [expr {$yc + 0.2}] [expr {$xc + $side - 0.2}] [expr {$yc + $side - 0.2}]
            rect m4 [expr {$xc + 0.195}] [expr {$yc + 0.195}] [expr {$xc + $side - 0.195}] [expr {$yc + $side - 0.195}]
        }
    }
    wire m4 0.3 [expr {$x + $h}] [expr {$y + $h}] [expr {$x + $h}] [expr {$y2 - $h}]
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y + $r * $pitch + $h}]
        wire m4 0.3 [expr {$x + $h}] $yc [expr {$x2 - $h}] $yc
    }
    list $x2 $y2
}
set c1rows 6
set c1cols [expr {$c1_units / $c1rows}]
set c1y [expr {$height - 0.35 - ($c1rows - 1) * ($unit + 0.84) - $unit}]
lassign [mimarray $c1x $c1y $c1cols $c1rows $unit] c1x2 c1y2
set ygpvia [expr {$c1y + $unit + 0.42}]
via 2 $riser(gp) $ygpvia
wire m2 0.2 $riser(gp) $yr $riser(gp) $ygpvia

set cfx2 [expr {$xcol - 1.6}]
set cfx [expr {$cfx2 - 2 * $cf0 - 0.84}]
set cfy [expr {$height - 0.35 - $cf0}]
mimarray $cfx $cfy 2 1 $cf0

# fb up to Cf0, under col on metal1
set ycross [expr {$cfy + 0.16}]
set xcfstack [expr {$xcol - 1.0}]
wire m2 0.2 $xfb [expr {$yc - 0.5}] $xfb $ycross
via 1 $xfb $ycross
wire m1 0.23 $xcfstack $ycross $xfb $ycross
stack 1 2 $xcfstack $ycross
rect m3 [expr {$cfx2 + 0.1}] [expr {$ycross - 0.25}] [expr {$xcfstack + 0.15}] [expr {$ycross + 0.25}]

# in: the input gate, both top plates and the array on metal4
stack 1 3 $xinstack $yin
rect m3 [expr {$xinstack - 0.25}] [expr {$yin - 0.25}] [expr {$xinstack + 0.25}] [expr {$yin + 0.25}]
wire m4 0.3 $xinstack $yin $xinstack [expr {$cfy + $cf0 / 2}]
wire m4 0.3 [expr {$c1x2 - $unit / 2}] [expr {$c1y2 - $unit / 2}] [expr {$cfx + $cf0 / 2}] [expr {$c1y2 - $unit / 2}]
set xspoke [expr {$cfx2 - 0.4}]
wire m4 0.3 $xspoke $yspoke $xspoke [expr {$cfy + $cf0 / 2}]
wire m4 0.3 [expr {$xspoke - 0.15}] $yspoke [centre 1] $yspoke

# pins: row lines on the left edge, column lines on the top edge
foreach {net y} $band {pin $net m3 0.2 $y}
foreach net [array names line] {pin $net m2 $line($net) [expr {$height - 0.1}]}
set yc1 [expr {$c1y + $unit / 2}]
pin in m4 [expr {$c1x + $unit / 2}] $yc1

select top cell
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 40] {puts "   at [lmap v $b {expr {$v * 0.005}}]"}
    incr errors [llength $boxes]
}
puts "drc errors: $errors"
puts "cell: $width x $height"
file mkdir build/layout
cd build/layout
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
writeall force
gds write pixel_core.gds
quit -noprompt
