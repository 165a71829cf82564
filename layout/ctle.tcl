# CTLE layout: kit PCells in two rows about one routing channel

set out build/gds/ctle.gds
file mkdir [file dirname $out]

drc off
units microns
snap internal
cellname rename (UNNAMED) ctle
load ctle

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

proc cut {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Channel tracks, bottom to top, as net or {net width}, in the order met left of the axis.
# Right of the axis every _p track trades places with its _n mate, so the two halves of the
# channel are mirror images and both nets of a pair see the same wiring. Each stage's pairs
# nest about a centre slot, which puts every source track between its own gate and its own
# degeneration node. Those move with the source and load it far less than ground would.
set tracks {
    {vss 2.0} gate_n src1_n cb1_n sh1_n inn sh1_p cb1_p src1_p gate_p vcm
    vbn vref srcr1 srcr2 ota1_s ota2_s sense1 sense2 div1_a div1_b bias div2_a div2_b
    cal cal_b long long_b bias_d ctl1 ctl2 rep1 rep2 ota1_d ota2_d {top1 1.2}
    {outn 2.0} mid_p {src2_p 2.0} cb2_p sh2_n {top2 2.0} sh2_p cb2_n {src2_n 2.0} mid_n {outp 2.0}
    topr1 topr1_a topr2 topr2_a {vdd 2.0}
}
set pitch 1.0
set y 1.0
foreach entry $tracks {
    set net [lindex $entry 0]
    set width [expr {[llength $entry] > 1 ? [lindex $entry 1] : 0.4}]
    set y [expr {$y + $width / 2.0}]
    set slot_y($net) $y
    set track_w($net) $width
    set y [expr {$y + $width / 2.0 + $pitch - 0.4}]
}
set channel_top [expr {$y + 1.0}]

# Pairs cross over at the axis, each in its own column clear of the capacitors' risers
array set column {gate 4.5 src1 -1.5 cb1 1.5 sh1 -4.5 mid -6 cb2 -3 src2 0 sh2 3 out 6}

proc mate {net} {
    switch -regexp -- $net {
        {_p$} - {^(in|out)p$} { return [string replace $net end end n] }
        {_n$} - {^(in|out)n$} { return [string replace $net end end p] }
    }
    return $net
}

# A net listed on one side only takes its mate's slot
proc slot {net} {
    global slot_y
    if {[info exists slot_y($net)]} { return $slot_y($net) }
    return $slot_y([mate $net])
}

proc track_y {net x} {
    if {$x < 0} { return [slot $net] }
    return [slot [mate $net]]
}

proc track_w {net} {
    global track_w
    if {[info exists track_w($net)]} { return $track_w($net) }
    return $track_w([mate $net])
}

# Nets that carry a stage's tail or load current get wider risers and several cuts in each via.
# The kit allows 0.48 mA a via2 or via3 cut, and stage 2 takes 1.6 mA a side.
set wide_nets {vss vdd outp outn src2_p src2_n top2 top1}

# Every terminal leaves its device on a metal3 riser to its net's metal4 track in the channel.
# Lower-row risers sit on odd microns and upper-row risers on even ones, so that risers coming
# from the two rows never touch inside the channel.
proc lane {row x dir} {
    set parity [expr {$row eq "bottom" ? 1 : 0}]
    set n [expr {$dir eq "left" ? int(floor($x)) : int(ceil($x))}]
    while {($n % 2 + 2) % 2 != $parity} { set n [expr {$dir eq "left" ? $n - 1 : $n + 1}] }
    return $n
}

# Riser from a point on a strap (metal2) or plate (metal3) to the net's track
proc riser {row net x y {from m2}} {
    global wide_nets taps
    set wide [expr {[lsearch $wide_nets $net] >= 0}]
    set width [expr {$wide ? 0.6 : 0.42}]
    if {$from eq "m2"} {
        set pad [expr {$wide ? 1.3 : $width + 0.1}]
        cut m2 $x $y $pad [expr {$wide ? 1.3 : 0.48}]
        cut m3 $x $y $pad [expr {$wide ? 1.3 : 0.48}]
        cut via2 $x $y [expr {$pad - 0.2}] [expr {$wide ? 1.1 : 0.28}]
    }
    set yt [track_y $net $x]
    set tw [track_w $net]
    rect m3 [expr {$x - $width / 2.0}] [expr {min($y, $yt) - 0.24}] [expr {$x + $width / 2.0}] [expr {max($y, $yt) + 0.24}]
    cut m3 $x $yt $width [expr {max(0.48, $tw - 0.3)}]
    cut via3 $x $yt [expr {$width - 0.1}] [expr {max(0.32, $tw - 0.4)}]
    lappend taps($net) $x
}

# Place a PCell beside the row's cursor on one side of the axis, its edge 3 um from the channel.
# The centre side puts the cell on the axis itself. A cell on the left starts no nearer the
# axis than the right side has reached, and a cell on the right no nearer than its partner on
# the left, so that the two halves of each stage land at mirror positions.
foreach row {bottom top} { foreach side {left right} { set cursor($row,$side) 0.0 } }

proc partner {name} {
    if {[regsub {_b$} $name _a name] || [regsub {N$} $name P name]} { return $name }
    return [string map {MH MC RD RS} $name]
}

proc place {row side name gencell args} {
    global cursor channel_top placed_at
    if {$side eq "left"} {
        set cursor($row,left) [expr {min($cursor($row,left), -$cursor($row,right))}]
        set placed_at($name) $cursor($row,left)
    }
    if {$side eq "right" && [info exists placed_at([partner $name])]} {
        set cursor($row,right) [expr {max($cursor($row,right), -$placed_at([partner $name]))}]
    }
    box values 0 -1000 0 -1000
    magic::gencell sky130::$gencell $name {*}$args
    lassign [box values] x1 y1 x2 y2
    switch $side {
        left { set dx [expr {$cursor($row,left) - $x2}] }
        right { set dx [expr {$cursor($row,right) - $x1}] }
        centre { set dx [expr {-($x1 + $x2) / 2.0}] }
    }
    if {$row eq "bottom"} { set dy [expr {-3.0 - $y2}] } else { set dy [expr {$channel_top + 3.0 - $y1}] }
    if {$dx >= 0} { move e [q $dx] } else { move w [q [expr {-$dx}]] }
    if {$dy >= 0} { move n [q $dy] } else { move s [q [expr {-$dy}]] }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc advance {row side lanes} {
    global cursor
    set lanes [lsort -real $lanes]
    if {$side ne "right"} { set cursor($row,left) [expr {[lindex $lanes 0] - 6.0}] }
    if {$side ne "left"} { set cursor($row,right) [expr {[lindex $lanes end] + 6.0}] }
}

# MOS: even diffusion columns on the bottom strap, odd ones on the top strap.
# With tie set the source takes the top strap and the guard ring is strapped to it (wells and taps).
# Source and gate leave on the side away from the axis, the drain towards it.
proc mos {row side name model w l nf drain gate source {tie 0}} {
    set ring [expr {$tie ? "viagt 100" : ""}]
    lassign [place $row $side $name sky130_fd_pr__$model w $w l $l nf $nf {*}$ring] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {($nf > 1 && $l < 0.26) ? 0.48 : $l + 0.29}]
    set half [expr {$w / 2.0}]
    set hv [expr {min(1.2, max(0.26, $half - 0.3))}]
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set last [expr {$cx + $nf / 2.0 * $pitch}]
    if {$side eq "right"} {
        set lane_s [lane $row [expr {$x2 + 0.7}] right]
        set lane_g [expr {$lane_s + 2}]
        set lane_d [lane $row [expr {$x1 - 0.7}] left]
        set gate_end [expr {$first + $pitch / 2.0}]
    } else {
        set lane_s [lane $row [expr {$x1 - 0.7}] left]
        set lane_g [expr {$lane_s - 2}]
        set lane_d [lane $row [expr {$x2 + 0.7}] right]
        set gate_end [expr {$last - $pitch / 2.0}]
    }
    set top_net [expr {$tie ? $source : $drain}]
    set bottom_net [expr {$tie ? $drain : $source}]
    set top_lane [expr {$tie ? $lane_s : $lane_d}]
    set bottom_lane [expr {$tie ? $lane_d : $lane_s}]

    # diffusion columns to straps
    set ytop [expr {$cy + $half - 0.05 - $hv / 2.0}]
    set ybot [expr {$cy - $half + 0.05 + $hv / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        set yk [expr {$k % 2 ? $ytop : $ybot}]
        cut m1 $x $yk 0.26 [expr {$hv + 0.12}]
        cut via1 $x $yk 0.26 $hv
    }
    rect m2 [expr {min($first, $top_lane) - 0.2}] [expr {$ytop - $hv / 2.0}] [expr {max($last, $top_lane) + 0.2}] [expr {$ytop + $hv / 2.0}]
    rect m2 [expr {min($first, $bottom_lane) - 0.2}] [expr {$ybot - $hv / 2.0}] [expr {max($last, $bottom_lane) + 0.2}] [expr {$ybot + $hv / 2.0}]

    # guard ring to the source strap
    if {$tie} {
        set yr [expr {$cy + $half + 0.83}]
        rect m1 [expr {$first - 0.1}] [expr {$yr - 0.13}] [expr {$last + 0.1}] [expr {$yr + 0.13}]
        cut via1 $cx $yr [expr {$last - $first}] 0.26
        rect m2 [expr {$first - 0.2}] [expr {$ytop - $hv / 2.0}] [expr {$last + 0.2}] [expr {$yr + 0.18}]
    }

    # gate contacts, top and bottom, joined on the gate lane
    set yg [expr {$half + 0.3}]
    foreach sign {1 -1} {
        rect m1 $gate_end [expr {$cy + $sign * $yg - 0.09}] [expr {$lane_g + ($side eq "right" ? 0.15 : -0.15)}] [expr {$cy + $sign * $yg + 0.09}]
    }
    rect m1 [expr {$lane_g - 0.15}] [expr {$cy - $yg - 0.09}] [expr {$lane_g + 0.15}] [expr {$cy + $yg + 0.09}]
    set yv [expr {$row eq "bottom" ? $cy + $yg : $cy - $yg}]
    cut m1 $lane_g $yv 0.32 0.46
    cut via1 $lane_g $yv 0.26 0.26

    riser $row $top_net $top_lane $ytop
    riser $row $bottom_net $bottom_lane $ybot
    riser $row $gate $lane_g $yv
    advance $row $side [list $lane_s $lane_g $lane_d]
}

# Poly resistor units side by side, all tops on one strap and all bottoms on the other
proc res {row side name model w l nx top bottom} {
    lassign [place $row $side $name sky130_fd_pr__$model w $w l $l nx $nx] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set step [expr {$w + 0.48}]
    set left [lane $row [expr {$x1 - 0.7}] left]
    set right [lane $row [expr {$x2 + 0.7}] right]
    if {$side eq "right"} { set lane_t $left; set lane_b $right } else { set lane_t $right; set lane_b $left }
    set yt [expr {$cy + $l / 2.0 + 1.0}]
    set yb [expr {$cy - $l / 2.0 - 1.0}]
    set first [expr {$cx - ($nx - 1) / 2.0 * $step}]
    set last [expr {$cx + ($nx - 1) / 2.0 * $step}]
    for {set j 0} {$j < $nx} {incr j} {
        set x [expr {$first + $j * $step}]
        cut via1 $x $yt 0.26 0.4
        cut via1 $x $yb 0.26 0.4
    }
    rect m2 [expr {min($first, $lane_t) - 0.2}] [expr {$yt - 0.5}] [expr {max($last, $lane_t) + 0.2}] [expr {$yt + 0.5}]
    rect m2 [expr {min($first, $lane_b) - 0.2}] [expr {$yb - 0.5}] [expr {max($last, $lane_b) + 0.2}] [expr {$yb + 0.5}]
    riser $row $top $lane_t $yt
    riser $row $bottom $lane_b $yb
    advance $row $side [list $left $right]
}

# MIM: the top plate leaves on metal4 and the bottom plate on metal3, at opposite sides.
# The top plate's contact is kept to a fifth of the plate, since metal4 over the bottom plate
# extracts as extra capacitance across the device. The top plate's metal3 lane keeps the
# MIM spacing to unrelated metal3.
proc mim {row side name size top bottom} {
    lassign [place $row $side $name sky130_fd_pr__cap_mim_m3_1 w $size l $size ccov +20] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set left [lane $row [expr {$x1 - 1.8}] left]
    set right [lane $row [expr {$x2 + 1.8}] right]
    if {$side eq "right"} {
        sideways
        set lane_t $right; set lane_b $left
        set plate_t [expr {$x2 - 1.0}]; set plate_b [expr {$x1 + 0.3}]
    } else {
        set lane_t $left; set lane_b $right
        set plate_t [expr {$x1 + 1.0}]; set plate_b [expr {$x2 - 0.3}]
    }
    rect m4 $lane_t [expr {$cy - 0.5}] $plate_t [expr {$cy + 0.5}]
    rect m4 [expr {$lane_t - 0.25}] [expr {$cy - 0.5}] [expr {$lane_t + 0.25}] [expr {$cy + 0.5}]
    cut via3 $lane_t $cy 0.32 0.32
    cut m3 $lane_t $cy 0.42 0.48
    riser $row $top $lane_t $cy m3
    rect m3 $plate_b [expr {$cy - 0.5}] $lane_b [expr {$cy + 0.5}]
    cut m3 $lane_b $cy 0.6 1.0
    riser $row $bottom $lane_b $cy m3
    advance $row $side [list $left $right]
}

# Lower row: stage 1 about the axis, the input switches outside it, then bias and servo NMOS on the right
mim bottom centre CS1 5.54 src1_p src1_n
mos bottom left MC1 nfet_01v8 5 0.15 4 cb1_p long cb1_n
mos bottom right MH1 nfet_01v8 5 0.15 2 sh1_p long_b sh1_n
res bottom left RS1 res_high_po_1p41 1.41 6.0 1 src1_n src1_p
res bottom right RD1 res_high_po_1p41 1.41 12.67 2 mid_p mid_n
mos bottom left M1N_a nfet_01v8_lvt 5 0.15 4 mid_p gate_n src1_n
mos bottom right M1N_b nfet_01v8_lvt 5 0.15 4 mid_p gate_n src1_n
mos bottom left M1P_a nfet_01v8_lvt 5 0.15 4 mid_n gate_p src1_p
mos bottom right M1P_b nfet_01v8_lvt 5 0.15 4 mid_n gate_p src1_p
# The loads sit outside the tails and capacitors to keep the source tracks short, because
# capacitance on the sources raises the short setting's peaking.
foreach {side half} {left P right N} {
    set h [string tolower $half]
    res bottom $side RH1$half res_high_po_1p41 1.41 5.52 1 sh1_$h src1_$h
    mos bottom $side MT1$half nfet_01v8 4 1 8 src1_$h bias vss 1
    mim bottom $side CB1$half 16.84 src1_$h cb1_$h
    res bottom $side R1$half res_high_po_1p41 1.41 12.67 4 mid_$h top1
    mos bottom $side MI$half nfet_03v3_nvt 6 0.5 8 gate_$h cal_b in$h
    mos bottom $side MT$half nfet_03v3_nvt 6 0.5 1 gate_$h cal vcm
}
mos bottom right MB1 nfet_01v8 4 1 2 bias_d vbn vss 1
mos bottom right MB4 nfet_01v8 4 1 2 bias bias vss 1
mos bottom right MLN nfet_01v8 1 0.15 1 long_b long vss 1
mos bottom right MCN nfet_01v8 1 0.15 1 cal_b cal vss 1
mos bottom right MR1 nfet_01v8_lvt 5 0.15 2 rep1 vcm srcr1
mos bottom right MR2 nfet_01v8_lvt 5 0.15 1 rep2 rep1 srcr2
foreach stage {1 2} {
    mos bottom right MTR$stage nfet_01v8 4 1 2 srcr$stage bias vss 1
    mos bottom right MOA$stage nfet_01v8 2 2 1 ota${stage}_d sense$stage ota${stage}_s
    mos bottom right MOB$stage nfet_01v8 2 2 1 ctl$stage vref ota${stage}_s
    mos bottom right MOT$stage nfet_01v8 2 1 1 ota${stage}_s bias vss 1
    mim bottom right CC$stage 18.56 vdd ctl$stage
}

# Upper row: stage 2 about the same axis, loads and bleeds to the left, bias and servo PMOS to the right
mim top centre CS2 8.27 src2_p src2_n
mos top left MC2 nfet_01v8 5 0.15 4 cb2_p long cb2_n
mos top right MH2 nfet_01v8 5 0.15 2 sh2_p long_b sh2_n
res top left RS2 res_high_po_2p85 2.85 5.67 1 src2_n src2_p
mos top left M2N_a nfet_01v8_lvt 5 0.15 4 outp mid_n src2_n
mos top right M2N_b nfet_01v8_lvt 5 0.15 4 outp mid_n src2_n
mos top left M2P_a nfet_01v8_lvt 5 0.15 4 outn mid_p src2_p
mos top right M2P_b nfet_01v8_lvt 5 0.15 4 outn mid_p src2_p
foreach {side half} {left P right N} {
    set h [string tolower $half]
    res top $side R2$half res_high_po_1p41 1.41 12.67 8 out$h top2
    res top $side RH2$half res_high_po_2p85 2.85 4.36 1 sh2_$h src2_$h
    mos top $side MT2$half nfet_01v8 4 1 16 src2_$h bias vss 1
    mim top $side CB2$half 24.21 src2_$h cb2_$h
}
# Keep the load supply cells 10 um clear of stage 2, because their top2 risers otherwise
# couple to the left half alone
set cursor(top,left) [expr {$cursor(top,left) - 10.0}]
set cursor(top,right) [expr {$cursor(top,right) + 10.0}]
res top left RT2 res_high_po_1p41 1.41 12.67 8 top2 vdd
mos top left MP2 pfet_01v8_lvt 17.5 0.35 16 top2 ctl2 vdd 1
res top left RT1 res_high_po_1p41 1.41 12.67 4 top1 vdd
mos top left MP1 pfet_01v8_lvt 17.5 0.35 8 top1 ctl1 vdd 1
mos top right MB2 pfet_01v8_lvt 16 1 1 bias_d bias_d vdd 1
mos top right MB3 pfet_01v8_lvt 16 1 1 bias bias_d vdd 1
mos top right MLP pfet_01v8 2 0.15 1 long_b long vdd 1
mos top right MCP pfet_01v8 2 0.15 1 cal_b cal vdd 1
foreach stage {1 2} {
    mos top right MPR$stage pfet_01v8_lvt 4.375 0.35 4 topr$stage ctl$stage vdd 1
    res top right RTR${stage}A res_high_po_1p41 1.41 12.67 1 topr${stage}_a vdd
    res top right RTR${stage}B res_high_po_1p41 1.41 12.67 1 topr$stage topr${stage}_a
    res top right RR$stage res_high_po_1p41 1.41 12.67 1 rep$stage topr$stage
    mos top right MOC$stage pfet_01v8_lvt 4 2 1 ota${stage}_d ota${stage}_d vdd 1
    mos top right MOD$stage pfet_01v8_lvt 4 2 1 ctl$stage ota${stage}_d vdd 1
}

# Servo dividers hang below the lower row
foreach stage {1 2} {
    res bottom right RDA$stage res_xhigh_po_0p69 0.69 127 4 sense$stage rep$stage
    res bottom right RDB$stage res_xhigh_po_0p69 0.69 127 1 div${stage}_a sense$stage
    res bottom right RDC$stage res_xhigh_po_0p69 0.69 127 1 div${stage}_b div${stage}_a
    res bottom right RDD$stage res_xhigh_po_0p69 0.69 127 1 vss div${stage}_b
}

# Tracks, each labelled with its net so that the extraction keeps the name
proc track {net y x1 x2} {
    set h [expr {[track_w $net] / 2.0}]
    rect m4 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc via3 {net x y} {
    set tw [track_w $net]
    cut m3 $x $y 0.42 [expr {max(0.48, $tw - 0.3)}]
    cut via3 $x $y 0.32 [expr {max(0.32, $tw - 0.4)}]
}

proc via2 {x y} {
    cut m2 $x $y 0.52 0.48
    cut m3 $x $y 0.52 0.48
    cut via2 $x $y 0.32 0.28
}

# Crossover at the pair's column. The net that climbs goes straight up on metal3, and its mate
# steps down on metal3 a micron to either side and passes under on metal2 at the centre slot.
proc crossover {net y_left y_right} {
    global column
    set x $column([regsub {_?[pn]$} $net ""])
    set ym [expr {($y_left + $y_right) / 2.0}]
    if {$y_left < $y_right} {
        rect m3 [expr {$x - 0.21}] [expr {$y_left - 0.24}] [expr {$x + 0.21}] [expr {$y_right + 0.24}]
        via3 $net $x $y_left
        via3 $net $x $y_right
        return [list [expr {$x + 0.25}] [expr {$x - 0.25}]]
    }
    foreach {xv y} [list [expr {$x - 1.0}] $y_left [expr {$x + 1.0}] $y_right] {
        rect m3 [expr {$xv - 0.21}] [expr {min($y, $ym) - 0.24}] [expr {$xv + 0.21}] [expr {max($y, $ym) + 0.24}]
        via3 $net $xv $y
        via2 $xv $ym
    }
    rect m2 [expr {$x - 1.0}] [expr {$ym - 0.15}] [expr {$x + 1.0}] [expr {$ym + 0.15}]
    return [list [expr {$x - 0.75}] [expr {$x + 0.75}]]
}

# A pair's two tracks span the same lengths, so a net whose own taps stop short of its mate's
# mirror image runs on as a stub. Other tracks that reach the stages are drawn symmetric over
# the stages' width, so that the risers of both halves cross the same tracks.
set reach 0
foreach net [array names taps] {
    if {[mate $net] eq $net} continue
    foreach x $taps($net) { set reach [expr {max($reach, abs($x))}] }
}
set ports {inp inn vcm outp outn long cal vbn vref vdd vss}
foreach net [array names taps] {
    set mirror {}
    if {[mate $net] ne $net && [info exists taps([mate $net])]} {
        set mirror [lmap x $taps([mate $net]) {expr {-$x}}]
    }
    set xs [lsort -real [concat $taps($net) $mirror]]
    if {$mirror eq "" && [lindex $xs 0] < $reach} {
        lappend xs [expr {-max([lindex $xs 0], -$reach)}] [expr {-min([lindex $xs end], $reach)}]
        set xs [lsort -real $xs]
    }
    set left [expr {[lsearch -real -bisect $xs 0] + 1}]
    set right [expr {[llength $xs] - $left}]
    set y_left [track_y $net -1]
    set y_right [track_y $net 1]
    set start [expr {[lindex $xs 0] - 0.4}]
    set end [expr {[lindex $xs end] + 0.4}]
    if {$y_left == $y_right || $left == 0 || $right == 0} {
        set y [expr {$left ? $y_left : $y_right}]
        track $net $y $start $end
    } else {
        lassign [crossover $net $y_left $y_right] left_end right_start
        track $net $y_left $start $left_end
        track $net $y_right $right_start $end
        set y $y_left
    }
    set h [expr {[track_w $net] / 2.0}]
    box values [q $start] [q [expr {$y - $h}]] [q [expr {$start + 0.4}]] [q [expr {$y + $h}]]
    label $net c metal4
    if {[lsearch $ports $net] >= 0} { port make }
}
foreach net $ports {
    if {![info exists taps($net)]} { error "port $net has no track" }
}

select top cell
box values 0 0 0 0
gds write $out
quit -noprompt
