# rlg_core layout: Magic (IHP SG13G2), the kit's device generators wired by hand.
# Run from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rlg_core.tcl
# Writes build/rlg_core.gds (and the cells' .mag under build/mag). Coordinates are in um.
# Layers: devices' source/drain strips on Metal1; Metal2 horizontal tracks; Metal3 vertical
# tracks between cells; Metal4 horizontal buses (bank bits); MIM caps on Metal5/TopMetal1.
# SG_TOP (environment) picks another top cell for a partial build (rlg_stg while drawing).

set root [pwd]
file delete -force $root/build/mag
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
    set b 0.2
    R $vlo($via) [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    R $vhi($via) [expr {$x - $b}] [expr {$y - $b}] [expr {$x + $b}] [expr {$y + $b}]
    R $via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# a row of vias from x1 to x2 at y (pitch 0.5 um), the metals joined
proc VA {via x1 x2 y} {
    global vlo vhi
    R $vlo($via) [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    R $vhi($via) [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    for {set x $x1} {$x <= $x2 + 0.001} {set x [expr {$x + 0.5}]} {
        R $via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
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
    if {[info exists ::env(SG_DEBUG)]} { puts "PLACE $cell $x $y $orient in [cellname list self]" }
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
# Widths: w of one finger (NMOS 3, PMOS 3.75, latch 2.5 um), L 0.26 um. TIERS lists the
# fingers {MN1 MP1 MN3 MP3} of each tier; rlg_stg4 is two tiers (11.8 um apart, the same
# columns) that the top cell joins at their edges, so it is no wider than a ring stage.
set SH 11.3
set BH 11.8
proc stage {name tiers} {
    global SH BH
    newcell $name
    set l 0.26
    set hA 0; set hB 0
    foreach t $tiers { lassign $t n1 p1 n3 p3
        set hA [expr {max($hA, [half $l $n1], [half $l $p1])}]
        set hB [expr {max($hB, [half $l $n3], [half $l $p3])}] }
    set x1 [expr {0.9 + $hA}]
    set xo [expr {$x1 + $hA + 0.6}]
    set x2 [expr {$xo + 0.6 + $hB}]
    set x3 [expr {$x2 + 2 * $hB + 0.8}]
    set xob [expr {$x3 + $hB + 0.6}]
    set x4 [expr {$xob + 0.6 + $hA}]
    set wd [expr {$x4 + $hA + 0.9}]
    set yo 0
    foreach t $tiers { lassign $t n1 p1 n3 p3
    set yn [expr {$yo + 4.0}]; set yp [expr {$yo + 6.2}]
    set ynt [expr {$yo + 3.0}]; set ypt [expr {$yo + 7.2}]
    # rails
    ptap 0 $yo $wd [expr {$yo + 0.5}]
    R nwell 0 [expr {$yo + 5.85}] $wd [expr {$yo + $SH}]
    ntap 0.3 [expr {$yo + 10.5}] [expr {$wd - 0.3}] [expr {$yo + 11.0}]
    # devices
    set sN1 [nmos $x1 $yn 3 $l $n1];   set sP1 [pmos $x1 $yp 3.75 $l $p1]
    set sN3 [nmos $x2 $yn 2.5 $l $n3]; set sP3 [pmos $x2 $yp 2.5 $l $p3]
    set sN4 [nmos $x3 $yn 2.5 $l $n3]; set sP4 [pmos $x3 $yp 2.5 $l $p3]
    set sN2 [nmos $x4 $yn 3 $l $n1];   set sP2 [pmos $x4 $yp 3.75 $l $p1]
    # sources to the rails
    foreach {s w} [list $sN1 3 $sN3 2.5 $sN4 2.5 $sN2 3] {
        foreach x [even $s] { R m1 [expr {$x - 0.13}] [expr {$yo + 0.25}] [expr {$x + 0.13}] [expr {$yn - $w + 0.2}] }
    }
    foreach {s w} [list $sP1 3.75 $sP3 2.5 $sP4 2.5 $sP2 3.75] {
        foreach x [even $s] { R m1 [expr {$x - 0.13}] [expr {$yp + $w - 0.2}] [expr {$x + 0.13}] [expr {$yo + 10.75}] }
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
    V via1 $x3 [expr {$yo + 4.9}];  W m2 0.26 $xo [expr {$yo + 4.9}] $x3 [expr {$yo + 4.9}]
    V via1 $x2 [expr {$yo + 5.45}]; W m2 0.26 $x2 [expr {$yo + 5.45}] $xob [expr {$yo + 5.45}]
    # inputs and outputs on Metal2 at the edges
    V via1 $x1 [expr {$yo + 5.15}]; W m2 0.26 0.2 [expr {$yo + 5.15}] $x1 [expr {$yo + 5.15}]
    V via1 $x4 [expr {$yo + 5.15}]; W m2 0.26 $x4 [expr {$yo + 5.15}] [expr {$wd - 0.2}] [expr {$yo + 5.15}]
    W m2 0.26 0.2 $ynt [lindex [odd $sN1] 0] $ynt
    W m2 0.26 [lindex [odd $sN2] end] $ynt [expr {$wd - 0.2}] $ynt
    set yo [expr {$yo + $BH}]
    }
    P I  m2 0 5.02 0.4 5.28
    P IB m2 [expr {$wd - 0.4}] 5.02 $wd 5.28
    P O  m2 0 2.87 0.4 3.13
    P OB m2 [expr {$wd - 0.4}] 2.87 $wd 3.13
    P S  m1 0 10.5 $wd 11.0
    P VSS m1 0 0 $wd 0.5
    return $wd
}

# ---- rlg_tap / rlg_tapr: two inverters, IN on the left edge (y 5.7), OUT on the right (y 5.15) -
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
    V via1 $xa 5.7; W m2 0.26 0.2 5.7 $xa 5.7
    R m1 [expr {$xa - 0.18}] 5.5 [expr {$xa + 0.18}] [expr {$yp - 0.14}]
    W m2 0.26 $xo 5.15 [expr {$wd - 0.2}] 5.15
    P IN  m2 0 5.57 0.4 5.83
    P OUT m2 [expr {$wd - 0.4}] 5.02 $wd 5.28
    P VDD m1 0 10.5 $wd 11.0
    P VSS m1 0 0 $wd 0.5
    return $wd
}

# ---- rlg_bank / rlg_bankj: five switched MIM caps on node N --------------------------------
# Rows of caps (rlg_bank one row, bit 4 first; rlg_bankj two, bits 4 3 and 2 1 0), the first
# next to N's stack at the left edge, each cap's switch under it. N: the caps' top plates
# joined by TopMetal1, down to Metal4 at the left edge. Bottom plate k: a Metal5 tab in the
# gap right of cap k (Via4 0.81 um from the MIM), a Metal3 drop to the switch's drain track
# on Metal2. B0..B4: Metal3 lines across the cell under the first cap of each row (the banks
# of a column abut), gates up on Metal1 and over on Metal2. Each cap is the generator's, of
# the schematic's w (x) and l (y); switch fingers at most 2.2 um.
set BH 11.8
proc bank {name caps sws rows} {
    global BH
    newcell $name
    set yc 5.7
    set nr [llength $rows]
    # N's stack: TopMetal1 pad, TopVia1, Metal5 island, Via4, Metal4 port
    R m6 0.2 [expr {$yc - 0.9}] 1.95 [expr {($nr - 1) * $BH + $yc + 0.9}]
    R m5 0.75 [expr {$yc - 0.55}] 1.85 [expr {$yc + 0.55}]
    R via5 0.99 [expr {$yc - 0.31}] 1.61 [expr {$yc + 0.31}]
    V via4 1.3 $yc
    W m4 0.4 0 $yc 1.3 $yc
    P N m4 0 [expr {$yc - 0.2}] 0.4 [expr {$yc + 0.2}]
    set capx {}
    set wd 0
    set i 0
    foreach bits $rows {
        set yb [expr {$i * $BH}]
        set px 2.8
        foreach k $bits {
            set cw [lindex $caps [expr {2 * $k}]]; set cl [lindex $caps [expr {2 * $k + 1}]]
            set pw [expr {$cw + 1.2}]; set ph [expr {$cl + 1.2}]
            set cx [expr {$px + $pw / 2.0}]
            set c [gen "c$cw/$cl" cap_cmim "w $cw l $cl"]
            place $c $cx [expr {$yb + $yc}]
            lappend capx [list $k $px $cx [expr {$px + $pw}] [expr {$yb + $yc - $ph / 2.0}] $yb]
            set px [expr {$px + $pw + 1.15}]
        }
        R m6 0.2 [expr {$yb + $yc - 0.9}] [expr {[lindex $capx end 2]}] [expr {$yb + $yc + 0.9}]
        set wd [expr {max($wd, $px - 0.4)}]
        incr i
    }
    for {set i 0} {$i < $nr} {incr i} {
        set yb [expr {$i * $BH}]
        R psd 0 $yb $wd [expr {$yb + 0.5}]; R psc 0.1 [expr {$yb + 0.1}] [expr {$wd - 0.1}] [expr {$yb + 0.4}]; R m1 0 $yb $wd [expr {$yb + 0.5}]
    }
    # bit lines under the first cap of each row
    set xB {}
    for {set b 0} {$b < 5} {incr b} {
        set xb [expr {3.8 + 0.8 * $b}]
        lappend xB $xb
        W m3 0.3 $xb 0.15 $xb [expr {$nr * $BH - 0.15}]
        P B$b m3 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] 0.4
    }
    # switches
    foreach cap $capx {
        lassign $cap k pl cx pr pb yb
        set wt [lindex $sws $k]
        set nf [expr {int(ceil($wt / 2.2 - 1e-6))}]
        set wf [expr {$wt / $nf}]
        set s [nmos $cx [expr {$yb + 0.9 + $wf}] $wf 0.13 $nf]
        foreach x [even $s] { R m1 [expr {$x - 0.13}] [expr {$yb + 0.25}] [expr {$x + 0.13}] [expr {$yb + 1.1}] }
        # drain track to the tab's drop
        set xs [expr {$pr + 0.36}]
        set yd [expr {$yb + 1.15}]
        foreach x [odd $s] { V via1 $x $yd }
        W m2 0.26 [lindex [odd $s] 0] $yd $xs $yd
        set yt [expr {$pb + 0.55}]
        V via2 $xs $yd
        W m3 0.3 $xs $yd $xs $yt
        V via3 $xs $yt; V via4 $xs $yt
        R m5 [expr {$pr - 0.1}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
        # gate: up on Metal1, over on Metal2 to its bit line
        set yg [expr {$yb + 4.2 + 0.6 * $k}]
        set ybar [expr {$yb + 0.9 + $wf + 0.22}]
        R m1 [expr {$cx - 0.15}] [expr {$ybar - 0.08}] [expr {$cx + 0.15}] $yg
        V via1 $cx $yg
        W m2 0.26 $cx $yg [lindex $xB $k] $yg
        V via2 [lindex $xB $k] $yg
    }
    P VSS m1 0 0 $wd 0.5
    return $wd
}

# ---- a row of loose devices in the top cell (switches, refbuf, vti, follower, power-down) ---
# Bottom to top: VSS rail (substrate ties), the NMOS sources' and drains' channel, the NMOS,
# the gate channel (NMOS gates' tracks, then PMOS gates'), the PMOS, their channel, and the
# well's rail (n-well ties; the well is WELL). Each device is {w l nf D G S}: w of one finger,
# drains the odd strips, sources the even ones. A strip or gate reaches its net's Metal2
# track in its channel on Metal1; each track runs to its net's Metal3 line at the row's left
# end, or to the x that SPINES gives for that net. Returns {height width {net x ...}}.
proc drow {x0 y0 ndevs pdevs well {spines {}} {wide {}}} {
    set nets {}
    foreach d [concat $ndevs $pdevs] { foreach n [lrange $d 3 5] { if {$n ni [list VSS $well] && $n ni $nets} { lappend nets $n } } }
    set sp [dict create]
    set xs [expr {$x0 + 0.5}]
    foreach n $nets {
        if {[dict exists $spines $n]} { dict set sp $n [dict get $spines $n] } else { dict set sp $n $xs; set xs [expr {$xs + 0.8}] }
    }
    # channels: nets in order of appearance
    set chn {}; set chg {}; set chgp {}; set chp {}
    foreach d $ndevs { lassign $d w l nf D G S
        foreach n [list $D $S] { if {$n ne "VSS" && $n ni $chn} { lappend chn $n } }
        if {$G ni $chg} { lappend chg $G } }
    foreach d $pdevs { lassign $d w l nf D G S
        foreach n [list $D $S] { if {$n ne $well && $n ni $chp} { lappend chp $n } }
        if {$G ni $chgp} { lappend chgp $G } }
    set wn 0; foreach d $ndevs { set wn [expr {max($wn, [lindex $d 0])}] }
    set wp 0; foreach d $pdevs { set wp [expr {max($wp, [lindex $d 0])}] }
    set y [expr {$y0 + 1.0}]
    set tr [dict create]
    foreach n $chn { dict set tr n,$n $y; set y [expr {$y + 0.6}] }
    set ybn [expr {$y + 0.3}]
    set y [expr {$ybn + $wn + 0.75}]
    foreach n $chg { dict set tr g,$n $y; set y [expr {$y + 0.6}] }
    foreach n $chgp { dict set tr q,$n $y; set y [expr {$y + 0.6}] }
    set ybp [expr {$y + 0.45}]
    set y [expr {$ybp + $wp + 0.5}]
    if {[llength $pdevs] == 0} { set ybp $y; set y [expr {$y - 0.5}] }
    foreach n $chp { dict set tr p,$n $y; set y [expr {$y + 0.6}] }
    set ytop [expr {$y + 0.6}]
    # track extents, from the spine
    set ext [dict create]
    foreach k [dict keys $tr] { set n [lindex [split $k ,] 1]; dict set ext $k [list [dict get $sp $n] [dict get $sp $n]] }
    proc _reach {extv k x} { upvar $extv e; lassign [dict get $e $k] a b; dict set e $k [list [expr {min($a,$x)}] [expr {max($b,$x)}]] }
    set xd [expr {$xs + 0.5}]
    set xn $xd
    foreach d $ndevs { lassign $d w l nf D G S
        set h [half $l $nf]; set cx [expr {$xn + $h}]
        set st [nmos $cx [expr {$ybn + $w}] $w $l $nf]
        foreach x [even $st] {
            if {$S eq "VSS"} { R m1 [expr {$x - 0.13}] [expr {$y0 + 0.25}] [expr {$x + 0.13}] [expr {$ybn + 0.2}] } \
            else { set t [dict get $tr n,$S]; R m1 [expr {$x - 0.13}] $t [expr {$x + 0.13}] [expr {$ybn + 0.2}]; V via1 $x $t; _reach ext n,$S $x }
        }
        foreach x [odd $st] {
            if {$D eq "VSS"} { R m1 [expr {$x - 0.13}] [expr {$y0 + 0.25}] [expr {$x + 0.13}] [expr {$ybn + 0.2}] } \
            else { set t [dict get $tr n,$D]; R m1 [expr {$x - 0.13}] $t [expr {$x + 0.13}] [expr {$ybn + 0.2}]; V via1 $x $t; _reach ext n,$D $x }
        }
        set t [dict get $tr g,$G]
        R m1 [expr {$cx - 0.15}] [expr {$ybn + $w + 0.14}] [expr {$cx + 0.15}] $t; V via1 $cx $t; _reach ext g,$G $cx
        set xn [expr {$xn + 2 * $h + 0.3}]
    }
    set xp $xd
    foreach d $pdevs { lassign $d w l nf D G S
        set h [half $l $nf]; set cx [expr {$xp + $h}]
        set st [pmos $cx $ybp $w $l $nf]
        foreach x [even $st] {
            if {$S eq $well} { R m1 [expr {$x - 0.13}] [expr {$ybp + $w - 0.2}] [expr {$x + 0.13}] [expr {$ytop - 0.25}] } \
            else { set t [dict get $tr p,$S]; R m1 [expr {$x - 0.13}] [expr {$ybp + $w - 0.2}] [expr {$x + 0.13}] $t; V via1 $x $t; _reach ext p,$S $x }
        }
        foreach x [odd $st] {
            set t [dict get $tr p,$D]; R m1 [expr {$x - 0.13}] [expr {$ybp + $w - 0.2}] [expr {$x + 0.13}] $t; V via1 $x $t; _reach ext p,$D $x
        }
        set t [dict get $tr q,$G]
        R m1 [expr {$cx - 0.15}] $t [expr {$cx + 0.15}] [expr {$ybp - 0.14}]; V via1 $cx $t; _reach ext q,$G $cx
        set xp [expr {$xp + 2 * $h + 0.3}]
    }
    set x1 [expr {max($xn, $xp) + 0.4}]
    # tracks and their vias onto the Metal3 lines
    dict for {k e} $ext {
        lassign $e a b; set n [lindex [split $k ,] 1]; set t [dict get $tr $k]
        W m2 [expr {[dict exists $wide $n] ? [dict get $wide $n] : 0.26}] $a $t $b $t
        V via2 [dict get $sp $n] $t
    }
    foreach n $nets { if {![dict exists $spines $n]} { set x [dict get $sp $n]; W m3 0.3 $x [expr {$y0 + 0.3}] $x [expr {$ytop - 0.3}] } }
    # rails
    R m1 $x0 $y0 $x1 [expr {$y0 + 0.5}]
    R psd [expr {$xd - 0.3}] $y0 $x1 [expr {$y0 + 0.5}]; R psc [expr {$xd - 0.2}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y0 + 0.4}]
    if {[llength $pdevs]} {
        R nwell [expr {$xd - 0.5}] [expr {$ybp - 0.6}] [expr {$x1 + 0.3}] [expr {$ytop + 0.3}]
        R m1 $x0 [expr {$ytop - 0.5}] $x1 $ytop
        R nsd [expr {$xd - 0.2}] [expr {$ytop - 0.5}] $x1 $ytop; R nsc [expr {$xd - 0.1}] [expr {$ytop - 0.4}] [expr {$x1 - 0.1}] [expr {$ytop - 0.1}]
    }
    return [list [expr {$ytop - $y0}] [expr {$x1 - $x0}] $sp]
}

# ---- C000: a fixed cap on a replica node (top plate up to Metal4 at its right edge) --------
proc fixcap {name cw} {
    global BH
    newcell $name
    set yc 5.7
    R m6 0.4 [expr {$yc - 0.9}] 2.2 [expr {$yc + 0.9}]
    R m5 0.75 [expr {$yc - 0.55}] 1.85 [expr {$yc + 0.55}]
    R via5 0.99 [expr {$yc - 0.31}] 1.61 [expr {$yc + 0.31}]
    V via4 1.3 $yc
    W m4 0.4 0 $yc 1.3 $yc
    P N m4 0 [expr {$yc - 0.2}] 0.4 [expr {$yc + 0.2}]
    set pw [expr {$cw + 1.2}]
    set px 2.8
    set c [gen "c$cw/$cw" cap_cmim "w $cw l $cw"]
    place $c [expr {$px + $pw / 2.0}] $yc
    R m6 0.4 [expr {$yc - 0.9}] [expr {$px + $pw / 2.0}] [expr {$yc + 0.9}]
    # bottom plate (VSS): a tab right of the cap, down to the Metal1 rail
    set xs [expr {$px + $pw + 0.36}]
    set yt [expr {$yc - $pw / 2.0 + 0.55}]
    R m5 [expr {$px + $pw - 0.1}] [expr {$yt - 0.2}] [expr {$xs + 0.2}] [expr {$yt + 0.2}]
    V via4 $xs $yt; V via3 $xs $yt
    W m3 0.3 $xs $yt $xs 0.9
    V via2 $xs 0.9; V via1 $xs 0.9
    W m1 0.3 $xs 0.9 $xs 0.25
    set wd [expr {$xs + 0.6}]
    R psd 0 0 $wd 0.5; R psc 0.1 0.1 [expr {$wd - 0.1}] 0.4
    P VSS m1 0 0 $wd 0.5
    return $wd
}

# =============================================================================================
# Cells
set Ws  [stage rlg_stg {{2 4 1 2}}];               save rlg_stg
set W4  [stage rlg_stg4 {{3 5 1 2} {2 5 1 2}}];   save rlg_stg4
set Wt  [tap rlg_tap 1 0.5 1 2];    save rlg_tap
set Wtr [tap rlg_tapr 2 0.5 1 4];   save rlg_tapr
# caps {w l} and switch widths bit 0 first
set Wb  [bank rlg_bank {2.22 2.22 2.22 4.44 4.44 4.44 4.44 8.88 8.88 8.88} {0.55 1.1 2.2 4.4 8.8} {{4 3 2 1 0}}]; save rlg_bank
set Wbj [bank rlg_bankj {4.44 2.22 4.44 4.44 8.88 4.44 8.88 8.88 17.76 8.88} {1.1 2.2 4.4 8.8 17.6} {{4 3} {2 1 0}}]; save rlg_bankj
set Wc  [fixcap rlg_c000 10];       save rlg_c000

# =============================================================================================
# rlg_core. The ring column: rows bottom to top S1 S2 S3 S4 (ring, supply vr), the switch row
# (rlgsw, reset), J (injector), R1 R0 R00 R000 (replica and refbuf stages, supply vrr), the
# refbuf inverters. Each row: [bank] [tap] gap [stage] gap [tap] [bank], a-nodes on the left,
# their complements mirrored on the right. In each gap four Metal3 lines (A nearest the stage,
# then B, C, D) carry the nodes between rows; crossed pairs cross on Metal4 over the stage,
# drawn mirror-equal.
newcell rlg_core
set H $BH
set E [expr {max($Ws, $W4) / 2.0}]
array set TX [list A [expr {$E + 0.7}] B [expr {$E + 1.5}] C [expr {$E + 2.3}] D [expr {$E + 3.1}]]
set TE [expr {$E + 3.8}]
set TW 6.1
set BE [expr {$TE + $TW + 0.4}]
set XL [expr {-($BE + max($Wb, $Wbj) + 1.0)}]
set XR [expr {$BE + max($Wb, $Wbj) + 1.0}]
array set pin {}
proc tx {s t} { global TX; return [expr {$s * $TX($t)}] }
# Metal3 line of track T on side S from y1 to y2
proc line {s t y1 y2} { W m3 0.3 [tx $s $t] $y1 [tx $s $t] $y2 }
# a stage port (Metal2 at the stage's edge, x = S * half width) to track T
proc tostage {s t hw y} { W m2 0.26 [expr {$s * $hw}] $y [tx $s $t] $y; V via2 [tx $s $t] $y }

# row bases
set rowy {}
for {set r 0} {$r < 4} {incr r} { lappend rowy [expr {$r * $H}] }
set y4 [expr {4 * $H}]
# the switch row first (its height sets the rows above)
set sw [drow [expr {-$E}] $y4 \
    [list {2 0.13 2 na1 RST VSS} {2 0.13 2 na4 RST VSS} {2 0.13 4 ji WIN na1} {1 0.13 1 winb WIN VSS} {2 0.13 4 jib WIN na1b}] \
    [list {2 0.13 8 ji winb na1} {2 0.13 1 winb WIN VDD} {2 0.13 8 jib winb na1b}] VDD \
    [dict create na1 [tx -1 D] na4 [tx -1 B] ji [tx -1 C] jib [tx 1 C] na1b [tx 1 D]]]
set h4 [lindex $sw 0]
lappend rowy $y4
set y5 [expr {$y4 + $h4 + 0.6}]
# J is two rows high (rlg_bankj in two rows of caps)
for {set r 5} {$r < 10} {incr r} { lappend rowy [expr {$y5 + ($r - 5 + ($r > 5)) * $H}] }
proc ry {r} { global rowy; return [lindex $rowy $r] }

# stages, taps, banks
set rows {
    0 rlg_stg vr  rlg_tap rlg_bank
    1 rlg_stg vr  rlg_tap rlg_bank
    2 rlg_stg vr  rlg_tap rlg_bank
    3 rlg_stg vr  rlg_tap rlg_bank
    5 rlg_stg4 vrr rlg_tapr rlg_bankj
    6 rlg_stg vrr rlg_tap rlg_bank
    7 rlg_stg vrr rlg_tap rlg_bank
    8 rlg_stg vrr - rlg_bank
    9 rlg_stg vrr - rlg_c000
}
foreach {r cell sup tp bk} $rows {
    set y [ry $r]
    set hw [expr {$cell eq "rlg_stg4" ? $E : $Ws / 2.0}]
    place $cell [expr {-$hw}] $y
    if {$tp ne "-"} { place $tp [expr {-$TE}] $y h; place $tp $TE $y }
    place $bk [expr {-$BE}] $y h; place $bk $BE $y
    # VSS rail across the row (and across J's upper half, where rlg_bankj's second row sits)
    R m1 $XL $y $XR [expr {$y + 0.5}]
    if {$cell eq "rlg_stg4"} {
        R m1 $XL [expr {$y + $H}] $XR [expr {$y + $H + 0.5}]
        VA via1 -0.75 0.75 [expr {$y + $H + 10.75}]; VA via2 -0.75 0.75 [expr {$y + $H + 10.75}]
    }
    # supply strap vias on the stage's S rail
    VA via1 -0.75 0.75 [expr {$y + 10.75}]; VA via2 -0.75 0.75 [expr {$y + 10.75}]
    # VDD strap vias on the taps' rails
    if {$tp ne "-"} { foreach s {-1 1} { set x [expr {$s * ($TE + $TW / 2.0)}]; VA via1 [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$y + 10.75}]; VA via2 [expr {$x - 0.25}] [expr {$x + 0.25}] [expr {$y + 10.75}] } }
}
# node hookup in row R on side S: the stage's output (Metal2, y 3.0) onto track T, with the
# tap's input (Metal2, y 5.7) and the bank's node (Metal4, y 5.7)
proc hook {r s t hw {tap 1}} {
    global TE BE
    set y [ry $r]
    tostage $s $t $hw [expr {$y + 3.0}]
    if {$tap} { W m2 0.26 [expr {$s * $TE}] [expr {$y + 5.7}] [tx $s $t] [expr {$y + 5.7}]; V via2 [tx $s $t] [expr {$y + 5.7}] }
    W m4 0.4 [expr {$s * $BE}] [expr {$y + 5.7}] [tx $s $t] [expr {$y + 5.7}]
    V via3 [tx $s $t] [expr {$y + 5.7}]
}
set hs [expr {$Ws / 2.0}]
foreach s {-1 1} {
    # S1 (row 0) -> a2 on B, S2 -> a3 on A, S3 -> a4 on B, S4 -> a1 on D
    hook 0 $s B $hs; tostage $s B $hs [expr {[ry 1] + 5.15}]; line $s B [expr {[ry 0] + 3.0}] [expr {[ry 1] + 5.15}]
    hook 1 $s A $hs; tostage $s A $hs [expr {[ry 2] + 5.15}]; line $s A [expr {[ry 1] + 3.0}] [expr {[ry 2] + 5.15}]
    hook 2 $s B $hs
    hook 3 $s D $hs; tostage $s D $hs [expr {[ry 0] + 5.15}]
    line $s D [expr {[ry 0] + 5.15}] [expr {$y4 + $h4 - 0.5}]
    # J (row 5) -> ji on C, down into the switch row
    hook 5 $s C $E; line $s C [expr {[ry 5] + $H + 3.0}] [expr {$y4 + 0.8}]
    # J's second tier: its output onto C, its input from A
    tostage $s C $E [expr {[ry 5] + $H + 3.0}]; tostage $s A $E [expr {[ry 5] + $H + 5.15}]
    # R1 (row 6) -> r1 on A, into J's input
    hook 6 $s A $hs; tostage $s A $E [expr {[ry 5] + 5.15}]; line $s A [expr {[ry 6] + 5.7}] [expr {[ry 5] + 5.15}]
    # R0 (row 7) -> r0 on B, into R1's input
    hook 7 $s B $hs; tostage $s B $hs [expr {[ry 6] + 5.15}]; line $s B [expr {[ry 7] + 5.7}] [expr {[ry 6] + 5.15}]
    # R00 (row 8) -> r00 on B (crossed into R0), R000 (row 9) -> r000 on B (crossed into R00)
    hook 8 $s B $hs 0
    hook 9 $s B $hs 0
}
# r1 and r1b's own load (XCR1, XCR1B): a MIM over row 6's tap on each side, its plate clear of the
# vrr decap over the column (|x| < 14.73) and of the bank's node stack, its top plate on TopMetal1
# to the bank's node pad, its bottom plate by a Metal5 tab to the VDD strap (Metal3) beside it,
# below r1's Metal4 hook line, mirror-equal
set CRW 2.2; set CRL 4.4
set cr1 [gen "c$CRW/$CRL" cap_cmim "w $CRW l $CRL"]
foreach s {-1 1} {
    set y [ry 6]
    set xc [expr {$s * ($BE - 1.43)}]
    place $cr1 $xc [expr {$y + 5.7}]
    R m6 $xc [expr {$y + 4.8}] [expr {$s * ($BE + 1.0)}] [expr {$y + 6.6}]
    set xv [expr {$s * ($TE + $TW / 2.0)}]
    set yv [expr {$y + 3.9}]
    R m5 $xv [expr {$yv - 0.2}] [expr {$xc - $s * 1.0}] [expr {$yv + 0.2}]
    V via4 $xv $yv; V via3 $xv $yv
}
# a4 runs on up into the switch row (reset XMRD)
line -1 B [expr {[ry 2] + 3.0}] [expr {$y4 + $h4 - 0.5}]
# crossings: the left B line to the right A line at yc, the right B line to the left A line
# at yc + 1; each node's two Metal3 pieces add to the same length
proc cross {rfrom rto yc} {
    global hs
    foreach {s dy} {-1 0 1 1.0} {
        set y [expr {$yc + $dy}]
        set yo [expr {[ry $rfrom] + 3.0}]
        if {$rfrom > $rto} { set yo [expr {[ry $rfrom] + 5.7}] }
        if {$rfrom < $rto} { line $s B $yo $y }
        if {$rfrom > $rto} { line $s B [expr {[ry $rfrom] + 5.7}] $y }
        V via3 [tx $s B] $y
        W m4 0.4 [tx $s B] $y [tx [expr {-$s}] A] $y
        V via3 [tx [expr {-$s}] A] $y
        line [expr {-$s}] A $y [expr {[ry $rto] + 5.15}]
        tostage [expr {-$s}] A $hs [expr {[ry $rto] + 5.15}]
    }
}
cross 2 3 [expr {[ry 2] + 8.0}]
cross 8 7 [expr {[ry 7] + 8.0}]
cross 9 8 [expr {[ry 8] + 8.0}]
# the refbuf inverters on top: REF -> rn -> rp -> rn2; rn2 into R000's I (left A), rp into IB;
# CLKR's own inverter on rn (the controller's clock, review F11)
set y10 [expr {[ry 9] + $H}]
set rb [drow [expr {-$E}] $y10 \
    [list {1 0.13 1 rn REF VSS} {2 0.13 1 rp rn VSS} {2 0.13 1 rn2 rp VSS} {1 0.13 1 CLKR rn VSS}] \
    [list {2 0.13 1 rn REF VDD} {2 0.13 2 rp rn VDD} {2 0.13 2 rn2 rp VDD} {2 0.13 1 CLKR rn VDD}] VDD \
    [dict create rn2 [tx -1 A] rp [tx 1 A]]]
set h10 [lindex $rb 0]
foreach s {-1 1} {
    line $s A [expr {[ry 9] + 5.15}] [expr {$y10 + $h10 - 0.5}]
    tostage $s A $hs [expr {[ry 9] + 5.15}]
}
set ytop [expr {$y10 + $h10}]
# rails of the two device rows across the column; VDD rails out to the VDD straps
foreach {y h} [list $y4 $h4 $y10 $h10] {
    R m1 $XL $y $XR [expr {$y + 0.5}]
    foreach s {-1 1} {
        set xv [expr {$s * ($TE + $TW / 2.0)}]
        R m1 [expr {$s > 0 ? -$E + 1.0 : $xv - 0.5}] [expr {$y + $h - 0.5}] [expr {$s > 0 ? $xv + 0.5 : -$E + 1.0}] [expr {$y + $h}]
        VA via1 [expr {$xv - 0.25}] [expr {$xv + 0.25}] [expr {$y + $h - 0.25}]; VA via2 [expr {$xv - 0.25}] [expr {$xv + 0.25}] [expr {$y + $h - 0.25}]
    }
}
# VSS straps: Metal1 at both outer edges of the column, joining every row's rail
R m1 [expr {$XR - 0.8}] 0 [expr {$XR + 0.5}] [expr {$y10 + 0.5}]
R m1 [expr {$XL - 0.5}] 0 [expr {$XL + 0.8}] [expr {$y10 + 0.5}]
# VDD straps (Metal3 over the tap columns), vr and vrr straps (Metal3 over the stages)
foreach s {-1 1} { W m3 1.0 [expr {$s * ($TE + $TW / 2.0)}] 0.5 [expr {$s * ($TE + $TW / 2.0)}] [expr {$ytop - 0.25}] }
W m3 2.0 0 [expr {[ry 0] + 10.75}] 0 [expr {[ry 3] + 10.75}]
W m3 2.0 0 [expr {[ry 5] + 10.75}] 0 [expr {[ry 9] + 10.75}]
# bank bits: Metal3 lines through the switch row, down to Metal4 buses under row 0
set yb0 -0.9
for {set b 0} {$b < 5} {incr b} {
    set yb [expr {$yb0 - 0.8 * $b}]
    foreach s {-1 1} {
        set x [expr {$s * ($BE + 3.8 + 0.8 * $b)}]
        W m3 0.3 $x [expr {[ry 3] + $H - 0.2}] $x [expr {[ry 5] + 0.2}]
        W m3 0.3 $x $yb $x 0.2
        V via3 $x $yb
    }
    W m4 0.4 [expr {-($BE + 3.8 + 0.8 * $b)}] $yb [expr {$BE + 3.8 + 0.8 * $b}] $yb
    set pin(B$b) [list m4 -0.2 [expr {$yb - 0.2}] 0.2 [expr {$yb + 0.2}]]
}
# tap outputs that are pins (Metal2 at the tap's outer edge, y 5.15)
foreach {r s name wt} [list 3 -1 A1 $Wt 3 1 A1B $Wt 0 -1 A2 $Wt 0 1 A2B $Wt 1 1 A3B $Wt 2 -1 A4 $Wt 7 -1 REFD $Wt 5 -1 REFI $Wtr] {
    set xo [expr {$s * ($TE + $wt)}]
    set pin($name) [list m2 [expr {min($xo, $xo - $s * 0.4)}] [expr {[ry $r] + 5.02}] [expr {max($xo, $xo - $s * 0.4)}] [expr {[ry $r] + 5.28}]]
}
set pin(WIN) [list m3 [expr {[dict get [lindex $sw 2] WIN] - 0.15}] [expr {$y4 + 1.0}] [expr {[dict get [lindex $sw 2] WIN] + 0.15}] [expr {$y4 + 1.4}]]
set pin(RST) [list m3 [expr {[dict get [lindex $sw 2] RST] - 0.15}] [expr {$y4 + 1.0}] [expr {[dict get [lindex $sw 2] RST] + 0.15}] [expr {$y4 + 1.4}]]
set pin(REF) [list m3 [expr {[dict get [lindex $rb 2] REF] - 0.15}] [expr {$y10 + 1.0}] [expr {[dict get [lindex $rb 2] REF] + 0.15}] [expr {$y10 + 1.4}]]
set pin(CLKR) [list m3 [expr {[dict get [lindex $rb 2] CLKR] - 0.15}] [expr {$y10 + 1.0}] [expr {[dict get [lindex $rb 2] CLKR] + 0.15}] [expr {$y10 + 1.4}]]

# =============================================================================================
# vti, the vrr follower, power-down: three device rows right of the column (under XCRR).
# Every net of the part has a Metal3 line at the part's left end, across all three rows.
set xb0 [expr {$XR + 1.0}]
set bnets {IB VCTRL PD pdb pb cd cg sv svs qn fs fk fx sk g2 vr vrr}
set bsp [dict create]
set i 0
foreach n $bnets { dict set bsp $n [expr {$xb0 + 0.5 + 0.8 * $i}]; incr i }
set xbd [expr {$xb0 + 0.8 * [llength $bnets]}]
set ba [drow $xbd 0 \
    [list {2 2 1 IB IB VSS} {2.4 2 1 pb IB VSS} {5 1 2 cd cg VSS} {4 0.5 1 pb cd cg} {5 1 2 pb VCTRL sv} \
          {2 2 1 qn qn VSS} {2 2 1 fs qn VSS} {4 2 10 fk qn VSS} {4 0.13 2 fx pdb fk} {5 2 4 sk qn VSS} \
          {3 0.13 2 vrr pdb sk} {0.3 0.13 1 pdb PD VSS} {0.5 0.13 1 IB PD VSS} {2 0.13 2 svs pdb VSS} \
          {0.5 0.13 1 qn PD VSS} {0.5 0.13 1 cd PD VSS}] \
    [list {1.6 0.5 1 cd pb VDD} {4 0.5 4 pb pb VDD} {4 0.5 1 qn pb VDD} {4 0.5 4 g2 pb VDD} \
          {5 0.13 8 vrr g2 VDD} {0.6 0.13 1 pdb PD VDD} {1 0.13 1 pb pdb VDD} {1 0.13 1 fx pdb VDD}] VDD $bsp]
# the ring's source XMPO in a row of its own (VDD rail joined to the row below on Metal2)
set ybp [expr {[lindex $ba 0] + 0.8}]
set bp [drow $xbd $ybp {} [list {5 0.5 64 vr pb VDD}] VDD $bsp [dict create vr 1.6]]
# the ring's current (up to 2 mA) leaves XMPO on wide metal: vr on its 1.6 um Metal2 track with
# Metal3 and Metal4 bands over it (via rows), VDD on a 2 um Metal2/Metal3 band above its rail,
# where the VDD pin is
set ytp [expr {$ybp + [lindex $bp 0]}]
set xp0 [expr {$xbd + 3.0}]; set xp1 [expr {$xbd + [lindex $bp 1] - 1.0}]
set yvt [expr {$ytp - 1.2}]
R m3 $xp0 [expr {$yvt - 0.8}] $xp1 [expr {$yvt + 0.8}]; R m4 [expr {$xbd + 0.3}] [expr {$yvt - 0.8}] $xp1 [expr {$yvt + 0.8}]
foreach dy {-0.4 0.4} { VA via2 [expr {$xp0 + 0.3}] [expr {$xp1 - 0.3}] [expr {$yvt + $dy}]; VA via3 [expr {$xp0 + 0.3}] [expr {$xp1 - 0.3}] [expr {$yvt + $dy}] }
R m1 $xbd [expr {$ytp - 0.5}] [expr {$xbd + [lindex $bp 1]}] [expr {$ytp + 1.0}]
R m2 $xp0 [expr {$ytp + 0.3}] $xp1 [expr {$ytp + 2.3}]; R m3 $xp0 [expr {$ytp + 0.3}] $xp1 [expr {$ytp + 2.3}]
VA via1 [expr {$xp0 + 0.3}] [expr {$xp1 - 0.3}] [expr {$ytp + 0.5}]
foreach dy {0.8 1.8} { VA via2 [expr {$xp0 + 0.3}] [expr {$xp1 - 0.3}] [expr {$ytp + $dy}] }
set xj [expr {$xbd + max([lindex $ba 1], [lindex $bp 1]) + 0.5}]
foreach {y w} [list [expr {[lindex $ba 0] - 0.25}] [lindex $ba 1] [expr {$ybp + [lindex $bp 0] - 0.25}] [lindex $bp 1]] { R m1 [expr {$xbd + $w - 1.0}] [expr {$y - 0.25}] [expr {$xj + 0.2}] [expr {$y + 0.25}]; V via1 $xj $y }
W m2 0.4 $xj [expr {[lindex $ba 0] - 0.25}] $xj [expr {$ybp + [lindex $bp 0] - 0.25}]
R m1 $XR $ybp $xbd [expr {$ybp + 0.5}]
set yb1 [expr {$ybp + [lindex $bp 0] + 3.0}]
set bl [drow $xbd $yb1 {} [list {1.9 0.26 1 fs fs vr}] vr $bsp]
set yb2 [expr {$yb1 + [lindex $bl 0] + 1.0}]
set bf [drow $xbd $yb2 {} [list {4 0.26 8 fx fs vrr}] vrr $bsp]
set ybt [expr {$yb2 + [lindex $bf 0]}]
foreach n $bnets { set x [dict get $bsp $n]; W m3 0.3 $x 0.3 $x [expr {$ybt - 0.3}] }
set xbr [expr {max($xj + 0.5, $xbd + max([lindex $ba 1], [lindex $bl 1], [lindex $bf 1]))}]
puts "BIAS rows: [lindex $ba 0] [lindex $bl 0] [lindex $bf 0], width [expr {$xbr - $xb0}]"
# VSS: the column's row-0 rail on to the part's rail; the follower rows' rails to vr and vrr
R m1 $XR 0 $xbd 0.5
foreach {y n} [list [expr {$yb1 + [lindex $bl 0] - 0.25}] vr [expr {$yb2 + [lindex $bf 0] - 0.25}] vrr] {
    set x [dict get $bsp $n]
    R m1 [expr {$x - 0.2}] [expr {$y - 0.25}] $xbd [expr {$y + 0.25}]
    V via1 $x $y; V via2 $x $y
}
# the follower rows' VSS rails (substrate ties only) join the main VSS by Metal1 at the left
foreach y [list $yb1 $yb2] { R m1 $XR $y $xbd [expr {$y + 0.5}]; R m1 $XR 0 [expr {$XR + 0.5}] [expr {$y + 0.5}] }
# resistors (rppd, bar 0), upright right of the rows; each end up to Metal4 and over to its line
set xr0 [expr {$xbr + 1.0}]
R m1 $xbd 0 [expr {$xr0 + 6.0}] 0.5
set ri 0
foreach {l yb nlo nhi} {70 2.0 sv svs 21 3.0 VSS cg 10 4.0 fx g2} {
    set xr [expr {$xr0 + 2.0 * $ri}]
    set c [gen "r$l" rppd "w 0.5 l $l bar 0 guard 0"]
    place $c $xr [expr {$yb + $l / 2.0 + 0.28}]
    foreach {n y} [list $nlo $yb $nhi [expr {$yb + $l + 0.56}]] {
        if {$n eq "VSS"} { W m1 0.36 $xr $y $xr 0.25; R m2 [expr {$xr - 0.2}] [expr {$y - 0.2}] [expr {$xr + 0.2}] [expr {$y + 0.2}]; continue }
        V via2 $xr $y; V via3 $xr $y
        set xs [dict get $bsp $n]
        W m4 0.4 $xs $y $xr $y
        V via3 $xs $y
        if {$y > $ybt - 0.5} { W m3 0.3 $xs [expr {$ybt - 0.5}] $xs $y }
    }
    incr ri
}
set xbr [expr {$xr0 + 6.0}]
# guard ring round the bias part (vti, the follower, power-down, the resistors): substrate ties
# on VSS, its left side and bottom on the Metal1 that joins the part's VSS rails
set gx0 $XR; set gx1 [expr {$xbr + 1.0}]; set gy1 [expr {max($ybt, 72.6) + 1.4}]
foreach {x1 y1 x2 y2} [list $gx0 0 $gx1 0.5  $gx0 [expr {$gy1 - 0.5}] $gx1 $gy1  $gx0 0 [expr {$gx0 + 0.5}] $gy1  [expr {$gx1 - 0.5}] 0 $gx1 $gy1] {
    R psd $x1 $y1 $x2 $y2; R m1 $x1 $y1 $x2 $y2
    R psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
# supplies into the part: VDD (Metal4 from the column's right VDD strap), vr (Metal4 from
# the vr strap), vrr (Metal4 from the vrr strap, via the XCRR top-plate island)
set xvd [expr {$TE + $TW / 2.0}]
set yvd [expr {[lindex $ba 0] - 0.25}]
VS 1 4 [expr {$xbd + 0.3}] $yvd
W m4 0.4 $xvd $yvd [expr {$xbd + 0.3}] $yvd
V via3 $xvd $yvd
set yvr [expr {[ry 3] + 10.0}]
foreach dy {-0.4 0.4} { VA via3 -0.75 0.75 [expr {$yvr + $dy}] }
W m4 2.4 0 $yvr [expr {$xbd + 1.5}] $yvr
W m4 2.4 [expr {$xbd + 1.5}] $yvr [expr {$xbd + 1.5}] $yvt
V via3 [dict get $bsp vr] $yvr

# ---- XCRR: 16 caps of 28.25 um, 15 (3 x 5) over the part and one over the column's middle;
# bottom plates (VSS) joined on Metal5, top plates (vrr) on TopMetal1; vrr's island in a
# wider gap between the first two columns
set cw 28.25; set pw [expr {$cw + 1.2}]
set g 1.15; set gi 2.6
set xc0 $xb0
set cxs {}
for {set i 0} {$i < 3} {incr i} { lappend cxs [expr {$xc0 + $pw / 2.0 + $i * ($pw + $g) + ($i > 0 ? $gi - $g : 0)}] }
set cys {}
for {set j 0} {$j < 5} {incr j} { lappend cys [expr {-4.3 + $pw / 2.0 + $j * ($pw + $g)}] }
set c [gen "c$cw/$cw" cap_cmim "w $cw l $cw"]
foreach x $cxs { foreach y $cys { place $c $x $y } }
set xl [lindex $cxs 0]; set xh [lindex $cxs end]; set yl [lindex $cys 0]; set yh [lindex $cys end]
foreach y $cys { R m5 $xl [expr {$y - 10.5}] $xh [expr {$y - 5.5}]; R m6 $xl [expr {$y - 2.5}] $xh [expr {$y + 2.5}] }
foreach x $cxs { R m5 [expr {$x - 2.5}] $yl [expr {$x + 2.5}] $yh; R m6 [expr {$x - 2.5}] $yl [expr {$x + 2.5}] $yh }
set yrr [expr {[ry 9] + 10.0}]
set xi [expr {$xc0 + $pw + $gi / 2.0}]
set ok 0; foreach y $cys { if {abs($yrr - $y) < $pw / 2.0 - 2.0 && ($yrr > $y - 4.5 || $yrr < $y - 11.5)} { set ok 1 } }
if {!$ok} { error "vrr's island at $yrr is off the XCRR caps' rows" }
R m6 [expr {$xi - 0.85}] [expr {$yrr - 0.85}] [expr {$xi + 0.85}] [expr {$yrr + 0.85}]
R m6 [lindex $cxs 0] [expr {$yrr - 0.85}] [lindex $cxs 1] [expr {$yrr + 0.85}]
R m5 [expr {$xi - 0.55}] [expr {$yrr - 0.55}] [expr {$xi + 0.55}] [expr {$yrr + 0.55}]
R via5 [expr {$xi - 0.31}] [expr {$yrr - 0.31}] [expr {$xi + 0.31}] [expr {$yrr + 0.31}]
V via4 $xi $yrr
W m4 0.6 0 $yrr $xi $yrr
V via3 0 $yrr
W m3 2.0 0 [expr {[ry 9] + 10.75}] 0 $yrr
set xsv [dict get $bsp vrr]
V via3 $xsv $yrr; W m3 0.3 $xsv [expr {$ybt - 0.5}] $xsv $yrr
# bottom plates to VSS: a Metal5 tab left of the first cap, down to the Metal1 rail
R m5 [expr {$xc0 - 0.9}] 0.05 [expr {$xc0 + 0.2}] 0.45
VS 1 5 [expr {$xc0 - 0.5}] 0.25
set ymax [expr {$yh + $pw / 2.0}]

# ---- XCVR (vr, 3 caps of 20.78 um) and XCS (g2 over fx, 18 um) over the column's middle ------
set cw 20.78; set pw [expr {$cw + 1.2}]
set c [gen "c$cw/$cw" cap_cmim "w $cw l $cw"]
set vys {}
for {set j 0} {$j < 3} {incr j} { lappend vys [expr {0.5 + $pw / 2.0 + $j * ($pw + 1.15)}]; place $c 0 [lindex $vys end] }
R m5 -2.5 [lindex $vys 0] 2.5 [lindex $vys end]; R m6 -2.5 [lindex $vys 0] 2.5 [lindex $vys end]
set yi [lindex $vys 0]
set xi [expr {$pw / 2.0 + 1.3}]
R m6 [expr {$pw / 2.0 - 1.0}] [expr {$yi - 0.85}] [expr {$xi + 0.85}] [expr {$yi + 0.85}]
R m5 [expr {$xi - 0.55}] [expr {$yi - 0.55}] [expr {$xi + 0.55}] [expr {$yi + 0.55}]
R via5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.31}]
V via4 $xi $yi
W m4 0.6 0 $yi $xi $yi
V via3 0 $yi
# bottom plates (VSS): tabs down to the rows' VSS rails on both sides (not on row 1's right,
# where vr's island is), so the plates also carry the ring stages' return current
foreach {r sides} {1 -1  2 {-1 1}  3 {-1 1}  4 {-1 1}  5 {-1 1}} {
    set yt [expr {[ry $r] + 0.25}]
    foreach s $sides {
        R m5 [expr {$s * ($pw / 2.0 - 0.1)}] [expr {$yt - 0.2}] [expr {$s * ($pw / 2.0 + 1.4)}] [expr {$yt + 0.2}]
        VS 1 5 [expr {$s * ($pw / 2.0 + 1.2)}] $yt
    }
}
# XCS
set cw 18.0; set pw [expr {$cw + 1.2}]
set c [gen "c$cw/$cw" cap_cmim "w $cw l $cw"]
set ycs [expr {[lindex $vys end] + 11.0 + 1.5 + $pw / 2.0}]
place $c 0 $ycs
# its top plate (g2) and bottom plate (fx) to the part's lines on Metal4
set xi [expr {$pw / 2.0 + 1.3}]
set yi [expr {$ycs + 3.0}]
R m6 [expr {$pw / 2.0 - 1.0}] [expr {$yi - 0.85}] [expr {$xi + 0.85}] [expr {$yi + 0.85}]
R m5 [expr {$xi - 0.55}] [expr {$yi - 0.55}] [expr {$xi + 0.55}] [expr {$yi + 0.55}]
R via5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.31}]
V via4 $xi $yi
# over the banks on Metal4 only in a row's free band (6.4 to 11.6 um above its base)
set xg [dict get $bsp g2]
set yb [expr {[ry 7] + 6.6}]
V via3 $xi $yi; W m3 0.3 $xi $yi $xi $yb; V via3 $xi $yb
W m4 0.4 $xi $yb $xg $yb; V via3 $xg $yb; W m3 0.3 $xg [expr {$ybt - 0.5}] $xg $yb
set yf [expr {$ycs - 3.0}]
R m5 [expr {$pw / 2.0 - 0.1}] [expr {$yf - 0.2}] [expr {$pw / 2.0 + 0.56}] [expr {$yf + 0.2}]
V via4 [expr {$pw / 2.0 + 0.36}] $yf
set xf [dict get $bsp fx]
set xt [expr {$pw / 2.0 + 0.36}]
set yb [expr {[ry 5] + 7.0}]
V via3 $xt $yf; W m3 0.3 $xt $yf $xt $yb; V via3 $xt $yb
W m4 0.4 $xt $yb $xf $yb; V via3 $xf $yb; W m3 0.3 $xf [expr {$ybt - 0.5}] $xf $yb

# XCRR's sixteenth cap: top plate to the vrr strap on Metal4, bottom plate to a row's VSS rail
set cw 28.25; set pw [expr {$cw + 1.2}]
set c [gen "c$cw/$cw" cap_cmim "w $cw l $cw"]
set y16 [expr {$ycs + 9.6 + 1.5 + $pw / 2.0}]
place $c 0 $y16
set xi [expr {$pw / 2.0 + 1.3}]
set yi [expr {[ry 8] + 3.0}]
if {abs($yi - $y16) > $pw / 2.0 - 2.0} { error "the sixteenth cap's island is off the cap" }
R m6 [expr {$pw / 2.0 - 1.0}] [expr {$yi - 0.85}] [expr {$xi + 0.85}] [expr {$yi + 0.85}]
R m5 [expr {$xi - 0.55}] [expr {$yi - 0.55}] [expr {$xi + 0.55}] [expr {$yi + 0.55}]
R via5 [expr {$xi - 0.31}] [expr {$yi - 0.31}] [expr {$xi + 0.31}] [expr {$yi + 0.31}]
V via4 $xi $yi
W m4 0.6 0 $yi $xi $yi
V via3 0 $yi
# bottom plate: tabs to the VSS rails of the rows under it, both sides, 2 um out (clear of the
# VDD straps over the tap columns)
foreach r {7 8} {
    set yt [expr {[ry $r] + 0.25}]
    if {abs($yt - $y16) > $pw / 2.0 - 1.0} { continue }
    foreach s {-1 1} {
        R m5 [expr {$s * ($pw / 2.0 + 2.2)}] [expr {$yt - 0.2}] [expr {$s * ($pw / 2.0 - 0.1)}] [expr {$yt + 0.2}]
        VS 1 5 [expr {$s * ($pw / 2.0 + 2.0)}] $yt
    }
}

# ---- pins, in the schematic's port order ---------------------------------------------------
foreach n {VCTRL IB PD} { set x [dict get $bsp $n]; set pin($n) [list m3 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] 1.4] }
set pin(VDD) [list m3 $xp0 [expr {$ytp + 0.3}] [expr {$xp0 + 4.0}] [expr {$ytp + 2.3}]]
set pin(VSS) [list m1 [expr {$XR - 0.8}] 0 [expr {$XR + 0.5}] 4.0]
set portn 0
foreach n {REF VCTRL WIN B4 B3 B2 B1 B0 IB RST PD A1 A1B A2 A2B A3B A4 REFD REFI CLKR VDD VSS} { P $n {*}$pin($n) }
select top cell
puts "rlg_core bbox (um): [box values]"
puts "ROWS $rowy ycs $ycs yrr $yrr"
save rlg_core
# GDS (rppd's EXTBlock is added afterwards: see the Makefile)
cd $root
if {![info exists env(SG_NOGDS)]} {
    gds write [expr {[info exists env(SG_GDS)] ? $env(SG_GDS) : "build/rlg_core.gds"}]
    quit -noprompt
}
