# rlg_core layout: Magic (IHP SG13G2), the kit's device generators wired by hand.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rlg_core.tcl
# Writes build/rlg_core.gds (and the cells' .mag under build/mag). Coordinates are in um.
# Layers: devices' source/drain strips on Metal1; Metal2 horizontal tracks; Metal3 vertical
# tracks between cells; Metal4 horizontal buses (bank bits); MIM caps on Metal5/TopMetal1.
# SG_TOP (environment) picks another top cell for a partial build (rlg_stg while drawing).

set root [pwd]
file mkdir $root/build/mag
cd $root/build/mag
set toplist [expr {[info exists env(SG_TOP)] ? $env(SG_TOP) : "rlg_core"}]
drc off
snap internal

# ---- helpers -------------------------------------------------------------------------
proc f {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
# paint a rectangle of LAYER (coordinates in um, any order)
proc R {layer x1 y1 x2 y2} {
    set xa [f [expr {min($x1,$x2)}]]; set xb [f [expr {max($x1,$x2)}]]
    set ya [f [expr {min($y1,$y2)}]]; set yb [f [expr {max($y1,$y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# wire of width WD from (x1,y1) to (x2,y2), horizontal or vertical
proc W {layer wd x1 y1 x2 y2} {
    set h [expr {$wd / 2.0}]
    if {$y1 == $y2} {
        R $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        R $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}
# vias: a 0.26 um cut area with both metals extended (directional enclosure)
array set vlo {via1 m1 via2 m2 via3 m3 via4 m4}
array set vhi {via1 m2 via2 m3 via3 m4 via4 m5}
proc V {via x y} {
    global vlo vhi
    # pads of 0.4 um above Metal2 (Metal3/4 minimum area 0.144 um2)
    set a [expr {$via eq "via1" ? 0.18 : 0.2}]
    set b [expr {$via eq "via1" ? 0.18 : 0.2}]
    if {$via eq "via2"} { set a 0.18 }
    R $vlo($via) [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    R $vhi($via) [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
    R $via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# stack from metal A to metal B (1..5) at x y
proc VS {a b x y} {
    for {set i $a} {$i < $b} {incr i} { V via$i $x $y }
}
# substrate tie (VSS) and n-well tie, Metal1 on top
proc ptap {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    R m1 $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
    R nsd $x1 $y1 $x2 $y2
    R nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    R m1 $x1 $y1 $x2 $y2
}
# a label on a metal, as a port of the current cell
set portn 0
proc P {name layer x1 y1 x2 y2} {
    global portn
    R $layer $x1 $y1 $x2 $y2
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name FreeSans 0.2 0 0 0 c $layer
    incr portn
    port $name make $portn
}

# ---- devices: the kit's generators, one cell per size, placed by their origin ----------
# MOS: w is the width of one finger; gates joined by a Metal1 bar, NMOS bar above the
# diffusion, PMOS bar below it (facing the channel between the rows); Metal1 strips only.
array set devcell {}
proc gen {key gname params} {
    global devcell
    if {![info exists devcell($key)]} {
        set here [cellname list self]
        box 0 0 0 0
        eval magic::gencell sg13g2::$gname tmpdev $params
        select cell tmpdev
        set devcell($key) [instance list celldef tmpdev]
        delete
    }
    return $devcell($key)
}
proc place {cell x y {orient ""}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    if {$orient eq ""} { getcell $cell child 0 0 } else { getcell $cell child 0 0 $orient }
}
# NMOS with its diffusion's top edge at ytop; returns the strips' x (left to right)
proc nmos {x ytop w l nf} {
    set c [gen "n$w/$l/$nf" sg13_lv_nmos "w $w l $l nf $nf m 1 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0"]
    place $c $x [expr {$ytop - $w / 2.0 + 0.095}]
    return [strips $x $l $nf]
}
# PMOS with its diffusion's bottom edge at ybot
proc pmos {x ybot w l nf} {
    set c [gen "p$w/$l/$nf" sg13_lv_pmos "w $w l $l nf $nf m 1 conn_gates 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0"]
    place $c $x [expr {$ybot + $w / 2.0 - 0.095}]
    return [strips $x $l $nf]
}
proc strips {x l nf} {
    set p [expr {$l + 0.38}]
    set r {}
    for {set k 0} {$k <= $nf} {incr k} { lappend r [expr {$x + ($k - $nf / 2.0) * $p}] }
    return $r
}
proc half {l nf} { return [expr {$nf * ($l + 0.38) / 2.0 + 0.35}] }
proc odd {lst} { set r {}; foreach {a b} $lst { if {$b ne ""} { lappend r $b } }; return $r }
proc even {lst} { set r {}; foreach {a b} $lst { lappend r $a }; return $r }

proc newcell {name} {
    load $name -silent
    select top cell
    erase *
    box 0 0 0 0
}

# ---- rlg_stg / rlg_stg4: one pseudo-differential stage ------------------------------------
# Columns left to right: MN1/MP1 (I -> O), MN3/MP3 (OB -> O), MN4/MP4 (O -> OB), MN2/MP2
# (IB -> OB): O and I on the left edge, OB and IB on the right, mirrored. NMOS row over the
# VSS rail (substrate ties), PMOS row under the S rail (n-well ties: the well is S). Drains
# are the odd strips, sources the even ones (Metal1 down to VSS, up to S). Metal2: O and OB
# tracks over each row, joined by a vertical; the latch's gates crossed in the channel.
# Widths: w of one finger (NMOS 3, PMOS 3.75, latch 2.5 um), L 0.26 um.
set SH 11.3
proc stage {name n1 p1 n3 p3} {
    global SH
    newcell $name
    set l 0.26
    set hA [expr {max([half $l $n1], [half $l $p1])}]
    set hB [expr {max([half $l $n3], [half $l $p3])}]
    set x1 [expr {0.9 + $hA}]
    set xo [expr {$x1 + $hA + 0.6}]
    set x2 [expr {$xo + 0.6 + $hB}]
    set x3 [expr {$x2 + 2 * $hB + 0.8}]
    set xob [expr {$x3 + $hB + 0.6}]
    set x4 [expr {$xob + 0.6 + $hA}]
    set wd [expr {$x4 + $hA + 0.9}]
    set yn 4.0; set yp 6.2
    set ynt 3.0; set ypt 7.2
    # rails
    ptap 0 0 $wd 0.5
    R nwell 0 5.85 $wd $SH
    ntap 0.3 10.5 [expr {$wd - 0.3}] 11.0
    # devices
    set sN1 [nmos $x1 $yn 3 $l $n1];   set sP1 [pmos $x1 $yp 3.75 $l $p1]
    set sN3 [nmos $x2 $yn 2.5 $l $n3]; set sP3 [pmos $x2 $yp 2.5 $l $p3]
    set sN4 [nmos $x3 $yn 2.5 $l $n3]; set sP4 [pmos $x3 $yp 2.5 $l $p3]
    set sN2 [nmos $x4 $yn 3 $l $n1];   set sP2 [pmos $x4 $yp 3.75 $l $p1]
    # sources to the rails
    foreach {s w} [list $sN1 3 $sN3 2.5 $sN4 2.5 $sN2 3] {
        foreach x [even $s] { R m1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] [expr {$yn - $w + 0.2}] }
    }
    foreach {s w} [list $sP1 3.75 $sP3 2.5 $sP4 2.5 $sP2 3.75] {
        foreach x [even $s] { R m1 [expr {$x - 0.13}] [expr {$yp + $w - 0.2}] [expr {$x + 0.13}] 10.75 }
    }
    # drains: O on the left half, OB on the right
    foreach {row y} [list n $ynt p $ypt] {
        if {$row eq "n"} { set dl [concat [odd $sN1] [odd $sN3]]; set dr [concat [odd $sN4] [odd $sN2]] } \
        else { set dl [concat [odd $sP1] [odd $sP3]]; set dr [concat [odd $sP4] [odd $sP2]] }
        foreach x [concat $dl $dr] { V via1 $x $y }
        W m2 0.26 [lindex $dl 0] $y $xo $y
        W m2 0.26 $xo $y [lindex $dl end] $y
        W m2 0.26 [lindex $dr 0] $y $xob $y
        W m2 0.26 $xob $y [lindex $dr end] $y
    }
    W m2 0.3 $xo $ynt $xo $ypt
    W m2 0.3 $xob $ynt $xob $ypt
    # gate columns (Metal1 from the NMOS bar to the PMOS bar)
    foreach x [list $x1 $x2 $x3 $x4] { R m1 [expr {$x - 0.15}] [expr {$yn + 0.14}] [expr {$x + 0.15}] [expr {$yp - 0.14}] }
    # latch gates crossed: O to column 3, OB to column 2
    V via1 $x3 4.9;  W m2 0.26 $xo 4.9 $x3 4.9
    V via1 $x2 5.45; W m2 0.26 $x2 5.45 $xob 5.45
    # inputs and outputs on Metal2 at the edges
    V via1 $x1 5.15; W m2 0.26 0.2 5.15 $x1 5.15
    V via1 $x4 5.15; W m2 0.26 $x4 5.15 [expr {$wd - 0.2}] 5.15
    W m2 0.26 0.2 $ynt [lindex [odd $sN1] 0] $ynt
    W m2 0.26 [lindex [odd $sN2] end] $ynt [expr {$wd - 0.2}] $ynt
    P I  m2 0 5.02 0.4 5.28
    P IB m2 [expr {$wd - 0.4}] 5.02 $wd 5.28
    P O  m2 0 2.87 0.4 3.13
    P OB m2 [expr {$wd - 0.4}] 2.87 $wd 3.13
    P S  m1 0 10.5 $wd 11.0
    P VSS m1 0 0 $wd 0.5
    return $wd
}

# ---- rlg_tap / rlg_tapr: two inverters, IN on the left edge, OUT on the right ----------------
# Same rows as a stage (VSS rail, NMOS, channel, PMOS, VDD rail; the well is VDD), L 0.13 um.
proc tap {name wn1 wp1 wn2 wp2} {
    global SH
    newcell $name
    set l 0.13
    # the output PMOS in fingers of at most 2 um
    set np2 [expr {int(ceil($wp2 / 2.0))}]
    set wp2 [expr {$wp2 / $np2}]
    set h [half $l 1]
    set hb [half $l $np2]
    set xa [expr {0.9 + $h}]
    set xm [expr {$xa + $h + 0.45}]
    set xb [expr {$xm + 0.45 + $hb}]
    set xo [expr {$xb + $hb + 0.45}]
    set wd [expr {$xo + 0.9}]
    set yn 4.0; set yp 6.2
    ptap 0 0 $wd 0.5
    R nwell 0 5.85 $wd $SH
    ntap 0.3 10.5 [expr {$wd - 0.3}] 11.0
    set sA [nmos $xa $yn $wn1 $l 1]; set sAp [pmos $xa $yp $wp1 $l 1]
    set sB [nmos $xb $yn $wn2 $l 1]; set sBp [pmos $xb $yp $wp2 $l $np2]
    foreach {s w} [list $sA $wn1 $sB $wn2] {
        foreach x [even $s] { R m1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] [expr {$yn - $w + 0.2}] }
    }
    foreach {s w} [list $sAp $wp1 $sBp $wp2] {
        foreach x [even $s] { R m1 [expr {$x - 0.13}] [expr {$yp + $w - 0.2}] [expr {$x + 0.13}] 10.75 }
    }
    foreach x [list $xa $xb] { R m1 [expr {$x - 0.15}] [expr {$yn + 0.14}] [expr {$x + 0.15}] [expr {$yp - 0.14}] }
    # drains: first inverter to m (a Metal2 vertical at xm, on to the second gate), second to OUT
    set ynt [expr {$yn - 0.25}]; set ypt [expr {$yp + 0.25}]
    foreach {s sp xv} [list $sA $sAp $xm $sB $sBp $xo] {
        set x [lindex $s 1]
        V via1 $x $ynt; W m2 0.26 $x $ynt $xv $ynt
        foreach x [odd $sp] { V via1 $x $ypt; W m2 0.26 $x $ypt $xv $ypt }
        W m2 0.3 $xv $ynt $xv $ypt
    }
    V via1 $xb 4.9; W m2 0.26 $xm 4.9 $xb 4.9
    V via1 $xa 5.15; W m2 0.26 0.2 5.15 $xa 5.15
    W m2 0.26 $xo 5.15 [expr {$wd - 0.2}] 5.15
    P IN  m2 0 5.02 0.4 5.28
    P OUT m2 [expr {$wd - 0.4}] 5.02 $wd 5.28
    P VDD m1 0 10.5 $wd 11.0
    P VSS m1 0 0 $wd 0.5
    return $wd
}

# ---- rlg_bank / rlg_bankj: five switched MIM caps on node N --------------------------------
# One row of caps (bit 4 first, next to N's stack at the left edge), each cap's switch under
# it. N: the caps' top plates joined by a TopMetal1 strap, down to Metal4 at the left edge.
# Bottom plate k: a Metal5 tab in the gap right of cap k (Via4 0.81 um from the MIM), a
# Metal3 drop to the switch's drain track on Metal2. B0..B4: Metal3 lines across the cell
# under cap 4 (the banks of a column abut), gates up on Metal1 and over on Metal2.
# Each cap is the generator's, of the schematic's w (x) and l (y); switch fingers <= 2.2 um.
set BH 11.8
proc bank {name caps sws} {
    global BH
    newcell $name
    set yc 5.7
    ptap 0 0 1 0.5
    # N's stack: TopMetal1 pad, TopVia1, Metal5 island, Via4, Metal4 port
    R m6 0.4 [expr {$yc - 0.9}] 2.2 [expr {$yc + 0.9}]
    R m5 0.75 [expr {$yc - 0.55}] 1.85 [expr {$yc + 0.55}]
    R via5 0.99 [expr {$yc - 0.31}] 1.61 [expr {$yc + 0.31}]
    V via4 1.3 $yc
    W m4 0.4 0 $yc 1.3 $yc
    P N m4 0 [expr {$yc - 0.2}] 0.4 [expr {$yc + 0.2}]
    set px 2.8
    set xB {}
    set k 4
    set capx {}
    foreach {cw cl} [lreverse_pairs $caps] {
        set pw [expr {$cw + 1.2}]; set ph [expr {$cl + 1.2}]
        set cx [expr {$px + $pw / 2.0}]
        set c [gen "c$cw/$cl" cap_cmim "w $cw l $cl"]
        place $c $cx $yc
        lappend capx [list $k $px $cx [expr {$px + $pw}] [expr {$yc - $ph / 2.0}]]
        set px [expr {$px + $pw + 1.15}]
        incr k -1
    }
    set wd [expr {$px - 0.4}]
    R m6 0.4 [expr {$yc - 0.9}] [expr {[lindex $capx end 2]}] [expr {$yc + 0.9}]
    R psd 0 0 $wd 0.5; R psc 0.1 0.1 [expr {$wd - 0.1}] 0.4; R m1 0 0 $wd 0.5
    # bit lines under cap 4
    set x4 [lindex $capx 0 1]
    for {set b 0} {$b < 5} {incr b} {
        set xb [expr {$x4 + 1.0 + 0.8 * $b}]
        lappend xB $xb
        W m3 0.3 $xb 0.15 $xb [expr {$BH - 0.15}]
        P B$b m3 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] 0.4
    }
    # switches
    foreach cap $capx {
        lassign $cap k pl cx pr pb
        set wt [lindex $sws $k]
        set nf [expr {int(ceil($wt / 2.2 - 1e-6))}]
        set wf [expr {$wt / $nf}]
        set s [nmos $cx [expr {0.9 + $wf}] $wf 0.13 $nf]
        foreach x [even $s] { R m1 [expr {$x - 0.13}] 0.25 [expr {$x + 0.13}] 1.1 }
        # drain track to the tab's drop
        set xs [expr {$pr + 0.36}]
        foreach x [odd $s] { V via1 $x 1.15 }
        W m2 0.26 [lindex [odd $s] 0] 1.15 $xs 1.15
        set yt [expr {$pb + 0.55}]
        V via2 $xs 1.15
        W m3 0.3 $xs 1.15 $xs $yt
        V via3 $xs $yt; V via4 $xs $yt
        R m5 [expr {$pr - 0.1}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
        # gate: up on Metal1, over on Metal2 to its bit line
        set yg [expr {4.2 + 0.6 * $k}]
        set ybar [expr {0.9 + $wf + 0.22}]
        R m1 [expr {$cx - 0.15}] [expr {$ybar - 0.08}] [expr {$cx + 0.15}] $yg
        V via1 $cx $yg
        W m2 0.26 $cx $yg [lindex $xB $k] $yg
        V via2 [lindex $xB $k] $yg
    }
    P VSS m1 0 0 $wd 0.5
    return $wd
}
# caps are given bit 0 first as {w l w l ...}; drawn bit 4 first
proc lreverse_pairs {l} { set r {}; foreach {a b} $l { set r [linsert $r 0 $a $b] }; return $r }
