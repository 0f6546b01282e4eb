# adb: the autozeroed mismatch-free delay block of xschem/adb.sch (the OTA,
# two rotating hold branches per side, 14 nMOS switches and 2 neutralisers with half-size
# dummies, the clock lines), laid out flat from norgen primitives and wires.
#
# Sizes are read from the schematic (parameter sch: the folder with adb.sch),
# never retyped: the switches' W/L (all equal, dummies W/2), the hold
# capacitors' unit W/L and count, the dummy MiM count (CD).
#
# Floorplan (y up):
#   OTA        ota_draw, right; its outputs leave on its right columns (pins)
#   hold a/b   two mimratio arrays with own tops, left of the OTA, a above b:
#              bottoms (l*) on metal2 buses below each array, tops (r*) on
#              metal4 buses (rp above the array, rn below it); grid {4 2}
#              by default, 26 um narrower than {2 4}, fits over the switch row
#   channel    metal3 spines between the arrays and the OTA, one per net
#              that joins the arrays, the OTA and the switches
#   band       metal2 tracks, one per switched net, over the switch row
#   switches   one row under the arrays, in one p+ ring on vss: the switches'
#              own li rings abut (pitch = ring width - tap) and the outer
#              ring's metal1 runs round the row; every terminal leaves on a
#              via stack, so nothing crosses the ring on metal1. P half left
#              (SVPa SAZP SOPa SIPa SIPb SOPb SNP SVPb), N half its mirror image
#   clock bus  clkbus on metal3 along the bottom edge under the switches and
#              the channel, shield lines between; it ends short of the OTA,
#              which stands on the bottom edge beside it (the bus under the
#              OTA too would add its 26 um to the block's height); each gate
#              drops on metal4 to its line (via3), the OTA's ph1/ph2 columns
#              reach their lines' end taps on metal4
# The OTA's inp/inn (xp/xn) columns are stretched down into a window where
# its outer left columns are absent and turn left on metal3 to their spines;
# its outp/outn columns climb to metal4 and cross the OTA (no metal4 in its
# MOS groups) to theirs.

namespace eval norgen {
    variable adb_sch_dir [file normalize [file join [file dirname [info script]] .. .. xschem]]
}

proc norgen::adb_defaults {} {
    return {sch {} grid {4 2}}
}

# the switches: name -> {a b g}, a drawn on the left (P half; the N half
# mirrored); the dummies' gate is g's complement, vss for the autozero
# switches' neutralisers SNP/SNN (never on: the autozero switch's own
# output-to-virtual-ground coupling, mirrored from the opposite output,
# xschem/adb.sch). The terminals face each other along the row so that no
# top plate or virtual ground neighbours an output or an input, and no top
# plate the other branch's plates: rp_a|x x|out out|lp_a lp_a|in in|lp_b
# lp_b|out out|outn x|x rp_b (the centre rp_b|rn_b: one branch)
proc norgen::adb_switches {} {
    return {
        SVPa {rpa xn va}   SAZP {xn outp az}  SOPa {outp lpa ha} SIPa {lpa inp sa}
        SIPb {inp lpb sb}  SOPb {lpb outp hb} SNP {outn xn vss}  SVPb {xn rpb vb}
        SVNa {rna xp va}   SAZN {xp outn az}  SONa {outn lna ha} SINa {lna inn sa}
        SINb {inn lnb sb}  SONb {lnb outn hb} SNN {outp xp vss}  SVNb {xp rnb vb}
    }
}

# the dummies' gate net of a switch whose gate is gc
proc norgen::adb_gb {gc} {
    return [expr {$gc eq "vss" ? "vss" : "${gc}b"}]
}

proc norgen::adb_check {params} {
    set p [merge_params adb [adb_defaults] $params]
    variable adb_sch_dir
    set dir [expr {[dict get $p sch] eq "" ? $adb_sch_dir : [dict get $p sch]}]
    # a relative folder is the repository's (make_cell draws from the output folder)
    if {[file pathtype $dir] eq "relative"} { set dir [file join [file dirname $adb_sch_dir] $dir] }
    set file [file join $dir adb.sch]
    if {![file readable $file]} { error "norgen::adb: schematic $file not found (parameter sch)" }
    set dev [sch_devices $file]
    set sw [adb_switches]
    set ref SIPa
    foreach n [concat [dict keys $sw] {CPa CNa CPb CNb CD}] {
        if {![dict exists $dev $n]} { error "norgen::adb: the schematic has no device $n (the floorplan places it)" }
    }
    dict for {n t} $sw {
        foreach k {W L} {
            if {[dict get $dev $n $k] != [dict get $dev $ref $k]} {
                error "norgen::adb: switch $n $k=[dict get $dev $n $k] differs from $ref $k=[dict get $dev $ref $k]; the switch row draws one size"
            }
        }
        foreach d {DA DB} {
            if {![dict exists $dev $n$d]} { error "norgen::adb: the schematic has no dummy $n$d (nswitch draws two per switch)" }
            if {[dict get $dev $n$d W] * 2 != [dict get $dev $n W] || [dict get $dev $n$d L] != [dict get $dev $n L]} {
                error "norgen::adb: dummy $n$d [dict get $dev $n$d W]/[dict get $dev $n$d L] is not half of $n [dict get $dev $n W]/[dict get $dev $n L] (nswitch draws W/2 dummies)"
            }
        }
    }
    foreach n {CNa CPb CNb} {
        foreach k {W L m} {
            if {[dict get $dev $n $k] != [dict get $dev CPa $k]} {
                error "norgen::adb: hold capacitor $n $k=[dict get $dev $n $k] differs from CPa $k=[dict get $dev CPa $k]; the arrays hold equal units"
            }
        }
    }
    if {[catch {nswitch_check [list w [dict get $dev $ref W] l [dict get $dev $ref L]]} m]} {
        error "norgen::adb: the schematic's switch size: $m"
    }
    set grid [dict get $p grid]
    if {[llength $grid] != 2} { error "norgen::adb: parameter grid='$grid' must be {rows columns}" }
    foreach g $grid { check_int adb grid $g 1 64 }
    set m [dict get $dev CPa m]
    if {[lindex $grid 0] * [lindex $grid 1] != 2 * $m} {
        error "norgen::adb: parameter grid={$grid} holds [expr {[lindex $grid 0] * [lindex $grid 1]}] units, a hold array has 2 x $m (own tops need a full grid)"
    }
    dict set p dev $dev
    dict set p sch $dir
    return $p
}

# the hold array of branch br (a | b)
proc norgen::adb_array_params {p br} {
    set dev [dict get $p dev]
    return [list w [dict get $dev CPa W] l [dict get $dev CPa L] caps [list lp$br [dict get $dev CPa m] ln$br [dict get $dev CPa m]] \
        tops [list lp$br rp$br ln$br rn$br] grid [dict get $p grid] dummy vss prefix CH$br]
}

proc norgen::adb_draw {params} {
    set p [adb_check $params]
    set dev [dict get $p dev]
    set swl [adb_switches]
    set sw [dict get $dev SIPa W]; set sl [dict get $dev SIPa L]
    set swp [list w $sw l $sl]
    set top [magic::cellname list self]

    # the OTA first, at the block's origin (the rest is placed around it):
    # its internal nets labelled with their schematic names, so extraction
    # names them (pex with schematic device names), its pins not (this block
    # labels those nets with its own names)
    set ota [ota_draw {ports 0}]
    # dry run: extents of an array and a switch at the origin
    magic::load _adb_scratch -silent
    set arr0 [quiet {1 0 0 0 1 0} {mimratio_draw [adb_array_params $p a]}]
    set sw0 [quiet {1 0 0 0 1 0} {nswitch_draw $swp}]
    magic::load $top -silent
    magic::cellname delete _adb_scratch

    set t [rule tap_w]
    set gx [rule gr_m1_ext]
    set gap [rule adb_gap]
    set ww [rule adb_wire]
    set hw [expr {$ww / 2.0}]
    lassign [dict get $sw0 bbox] sx0 sy0 sx1 sy1
    set sww [expr {$sx1 - $sx0}]
    set spitch [expr {$sww - $t}]
    set nsw [dict size $swl]
    lassign [dict get $arr0 bbox] ax0 ay0 ax1 ay1
    lassign [dict get $ota bbox] ox0 oy0 ox1 oy1

    # the clock bus: lines bottom to top
    # (vss: the neutralisers' gates, tied to the OTA's vss column like ph1/ph2)
    set clocks {vss ph1 ph2 az azb sa sab va vab ha hab sb sbb vb vbb hb hbb}
    set cb [dict create n [llength $clocks] layer m3 between 1 w [rule adb_clk_w] pitch [rule adb_clk_pitch] prefix ck shield dvdd]
    clkbus_check $cb
    set ex [rule clk_exit]
    set sp3 [rule m3_sp]
    set shw [clkbus_shield_w m3]
    set cylo [expr {-[rule adb_clk_w]/2.0 - $sp3 - $shw}]
    set cyhi [expr {([llength $clocks] - 1) * [rule adb_clk_pitch] + [rule adb_clk_w]/2.0 + $sp3 + $shw}]
    set cylo [expr {min($cylo, -[rule adb_clk_w]/2.0 - [rule clk_shield_ovh])}]
    set cbdy [g [expr {-$cylo}]]
    set ybase [g [expr {$cbdy + $cyhi + [rule adb_bus_gap]}]]

    # x: switch row from the left edge (its ring's metal1 at x = 0), the
    # vss column on the ring's left side, the arrays right of it, the
    # channel, the OTA
    set rx0 $gx
    set rx1 [expr {$rx0 + ($nsw - 1) * $spitch + $sww}]
    set xvss [expr {$rx0 + $t / 2.0}]
    set adx [g [expr {$xvss + $hw + $gap - $ax0}]]
    set xarr1 [expr {$ax1 + $adx}]
    # spine order: the outputs farthest from the virtual grounds (xp/xn next
    # to the OTA, whose input columns they join on metal3). An output beside
    # its own side's virtual ground is a capacitor shorted by the autozero
    # switch while the branch samples and across the hold capacitor while it
    # holds: a gain error of -Cc/C (outn beside xp, 4.9 fF, was -2500 ppm on
    # the C-extracted block)
    set spines {outp outn lpb lnb lpa lna rpa rna xp xn rpb rnb}
    set cp [rule ota_col_pitch]
    set xs0 [expr {max($xarr1, $rx1 + $gx) + [rule ota_chan] + $hw}]
    set sx [dict create]
    set i 0
    foreach n $spines { dict set sx $n [g [expr {$xs0 + $i * $cp}]]; incr i }
    set odx [g [expr {$xs0 + ([llength $spines] - 1) * $cp + $hw + [rule ota_chan] - $ox0}]]
    # the OTA stands on the block's bottom edge beside the bus, which ends
    # short of it
    set ody [g [expr {-$oy0}]]
    set xright [expr {$ox1 + $odx}]
    set xbus [expr {$ox0 + $odx - [rule adb_gap]}]

    # y: switch ring (metal1 bottom at ybase), track band, array b, array a
    set sdy [g [expr {$ybase + $gx - $sy0}]]
    set ringtop [expr {$sdy + $sy1 + $gx}]
    # tracks bottom to top: the outputs lowest, so the autozero switch's
    # output stub stops short and its virtual-ground stub does not run
    # beside it up the band; the top plates beside the bottoms, not the outputs
    set tracks {outp outn inp inn lpb lnb lpa lna rpa rna xp xn rpb rnb}
    set tp [rule adb_trk_pitch]
    set tw [rule adb_trk_w]
    set ty [dict create]
    set i 0
    foreach n $tracks { dict set ty $n [g [expr {$ringtop + $gap + $tw/2.0 + $i * $tp}]]; incr i }
    set bandtop [expr {[dict get $ty xn] + $tw/2.0}]
    set bdy [g [expr {$bandtop + $gap - $ay0}]]
    set ady [g [expr {$bdy + $ay1 + $gap - $ay0}]]

    # ---- draw: the OTA's columns and lines in the block's frame
    set lines {}
    set cols [dict create]
    dict for {k v} [dict get $ota cols] {
        lassign $v x w y0 y1
        dict set cols $k [list [expr {$x + $odx}] $w [expr {$y0 + $ody}] [expr {$y1 + $ody}]]
    }
    foreach l [dict get $ota lines] {
        if {[string index $l 0] eq "*"} { lappend lines $l; continue }
        set toks [split $l " "]
        set nt [list [lindex $toks 0]]
        foreach tk [lrange $toks 1 end] {
            lappend nt [expr {$tk eq "inp" ? "xp" : ($tk eq "inn" ? "xn" : $tk)}]
        }
        lappend lines [join $nt " "]
    }
    push_xform [list 1 0 [expr {-$odx}] 0 1 [expr {-$ody}]]
    set arr [dict create]
    foreach br {a b} dy [list $ady $bdy] {
        set r [quiet [list 1 0 $adx 0 1 $dy] {mimratio_draw [adb_array_params $p $br]}]
        # its buses back in the block's frame (the result is placed)
        foreach k {buses topbuses} {
            dict for {n v} [dict get $r $k] {
                lassign $v y x0 x1
                dict set r $k $n [list [expr {$y + $ody}] [expr {$x0 + $odx}] [expr {$x1 + $odx}]]
            }
        }
        dict set arr $br $r
        lappend lines {*}[dict get $r lines]
    }
    # the schematic names the arrays' dummy units (CD, both plates on vss)
    set nd 0
    foreach l $lines { if {[regexp {^XCH[ab]D_\S+ vss vss } $l]} { incr nd } }
    if {$nd != [dict get $dev CD m]} {
        error "norgen::adb: the schematic's CD m=[dict get $dev CD m] differs from the layout's $nd dummy MiM units"
    }

    # switches: slot j, P half in N orientation, N half mirrored (FN)
    # the N half the mirror image of the P half (adb_switches says why)
    set order {SVPa SAZP SOPa SIPa SIPb SOPb SNP SVPb SVNb SNN SONb SINb SINa SONa SAZN SVNa}
    set clk_y [dict create]
    set i 0
    foreach c $clocks { dict set clk_y $c [expr {$cbdy + $i * [rule adb_clk_pitch]}]; incr i }
    set stubs [dict create]
    set drops {}
    set j 0
    foreach name $order {
        lassign [dict get $swl $name] a b gc
        set slot [expr {$rx0 + $j * $spitch}]
        if {$j < $nsw / 2} { set xf [list 1 0 [g [expr {$slot - $sx0}]] 0 1 $sdy] } else { set xf [list -1 0 [g [expr {$slot + $sx1}]] 0 1 $sdy] }
        set r [quiet $xf {nswitch_draw [list w $sw l $sl a $a b $b g $gc gb [adb_gb $gc] vss vss prefix $name]}]
        lappend lines {*}[dict get $r lines]
        # terminals, local: centres of ta tb tg tgb (the dry run's, at the origin)
        foreach k {ta tb tg tgb} {
            lassign [dict get $sw0 $k] x0 y0 x1 y1
            set tc($k) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
        push_xform $xf
        foreach k {ta tb} net [list $a $b] {
            lassign $tc($k) x y
            via_stack $x $y 1 3
            dict lappend stubs $net [adb_pt $xf $x $y]
        }
        # gates: via stack to metal4; g jogs aside so both drop past the switch
        lassign $tc(tg) x y
        via_stack $x $y 1 4
        set xj [expr {$x + [rule adb_gjog]}]
        wire m4 $x $y $xj $y $ww
        lappend drops [concat [adb_pt $xf $xj $y] $gc]
        lassign $tc(tgb) x y
        via_stack $x $y 1 4
        lappend drops [concat [adb_pt $xf $x $y] [adb_gb $gc]]
        pop_xform
        incr j
    }
    # the outer p+ ring: round the row, on the switch rings' outer sides
    set rin [list [expr {$rx0 + $t}] [expr {$sdy + $sy0 + $t}] [expr {$rx1 - $t}] [expr {$sdy + $sy1 - $t}]]
    ring_paint $rin 1 1

    # the OTA's vss, ph1 and ph2 columns reach their lines' end taps (metal4) at
    # the line's height, over the OTA's outer columns
    set pad [clkbus_pad m3]
    foreach c {vss ph1 ph2} {
        lassign [dict get $cols $c,L] x w y0 y1
        set yl [dict get $clk_y $c]
        if {$yl < $y0 + $pad/2.0 || $yl > $y1 - $pad/2.0} { error "norgen::adb: the OTA's $c column does not reach its clock line" }
        via_stack $x $yl 3 4
        wire m4 [expr {$xbus - $pad/2.0}] $yl $x $yl $ww
    }
    # metal4 drops onto the clock lines
    set v3 [expr {[rule via3] / 2.0}]
    foreach d $drops {
        lassign $d x y c
        set yl [dict get $clk_y $c]
        wire m4 $x $y $x $yl $ww
        via via3 [list [expr {$x - $v3}] [expr {$yl - $v3}] [expr {$x + $v3}] [expr {$yl + $v3}]]
    }
    set xlen [g [expr {$xbus - 2*$ex}]]
    quiet [list 1 0 $ex 0 1 $cbdy] {clkbus_draw [dict merge $cb [list len $xlen]]}

    # ---- the band: a metal3 stub from each terminal up to its track, the
    # tracks (metal2) from the leftmost stub to the spine (or the left edge)
    set v2 [expr {[rule via2] / 2.0}]
    set xend [dict create]
    dict for {net pts} $stubs {
        set yt [dict get $ty $net]
        foreach pt $pts {
            lassign $pt x y
            wire m3 $x $y $x $yt $ww
            via via2 [list [expr {$x - $v2}] [expr {$yt - $v2}] [expr {$x + $v2}] [expr {$yt + $v2}]]
            lappend xs($net) $x
        }
    }
    foreach net $tracks {
        set yt [dict get $ty $net]
        set xa [tcl::mathfunc::min {*}$xs($net)]
        set xb [tcl::mathfunc::max {*}$xs($net)]
        if {$net in {inp inn}} { set xa [expr {$tw / 2.0}] } else { set xb [dict get $sx $net] }
        wire m2 $xa $yt $xb $yt $tw
    }
    # ---- spines: from the track up to the net's source
    set v3 [expr {[rule via3] / 2.0}]
    set p1 [expr {[rule via1] + 2*[rule via1_menc]}]
    set p2 [expr {[rule via2] + 2*[rule via2_menc]}]
    set ytop [dict create]
    foreach br {a b} {
        set r [dict get $arr $br]
        foreach n [list lp$br ln$br] {
            # bottom bus (metal2) out to the spine; the via's pad flush with
            # the bus's lower edge (the next bus below passes under it)
            lassign [dict get $r buses $n] yb bx0 bx1
            set xsn [dict get $sx $n]
            paint m2 $bx1 [expr {$yb - $p1/2.0}] [expr {$xsn + $hw}] [expr {$yb + $p1/2.0}]
            set yv [expr {$yb - $p1/2.0 + $p2/2.0}]
            via via2 [list [expr {$xsn - $v2}] [expr {$yv - $v2}] [expr {$xsn + $v2}] [expr {$yv + $v2}]]
            dict set ytop $n $yv
        }
        foreach n [list rp$br rn$br] {
            lassign [dict get $r topbuses $n] yb bx0 bx1
            set xsn [dict get $sx $n]
            set mw [rule mim_bus_w]
            paint m4 $bx1 [expr {$yb - $mw/2.0}] [expr {$xsn + $hw}] [expr {$yb + $mw/2.0}]
            via via3 [list [expr {$xsn - $v3}] [expr {$yb - $v3}] [expr {$xsn + $v3}] [expr {$yb + $v3}]]
            dict set ytop $n $yb
        }
        # the dummy bus (vss) out to the vss column on the left
        lassign [dict get $r buses vss] yb bx0 bx1
        paint m2 [expr {$xvss - $hw}] [expr {$yb - $p1/2.0}] $bx0 [expr {$yb + $p1/2.0}]
        via via2 [list [expr {$xvss - $v2}] [expr {$yb - $v2}] [expr {$xvss + $v2}] [expr {$yb + $v2}]]
        lappend yvss $yb
    }
    # vss column: the arrays' dummy buses down to the ring's top-left corner
    set yrt [expr {$sdy + $sy1 - $t/2.0}]
    via_stack $xvss $yrt 1 3
    wire m3 $xvss $yrt $xvss [tcl::mathfunc::max {*}$yvss] $ww
    # the ring to the OTA's vss,L column: metal1 at the ring's mid height
    lassign [dict get $cols vss,L] xv wv vy0 vy1
    set ym [expr {$sdy + ($sy0 + $sy1) / 2.0}]
    wire m1 [expr {$rx1 - $t/2.0}] $ym $xv $ym [rule sb_bwire]
    via_stack $xv $ym 1 3

    # xp/xn: the OTA's inp/inn columns stretched down into the window where
    # the columns outside them are absent, then left on metal3
    set outer {}
    foreach k {vcm,L ph1,L ph2,L vss,L vdd,L} { lappend outer [dict get $cols $k] }
    set mg [expr {$hw + $sp3}]
    set whi [lindex [dict get $cols vdd,L] 2]
    set yxp [g [expr {$whi - $mg - [rule adb_gap]}]]
    set yxn [g [expr {$yxp - [rule adb_xsep]}]]
    foreach {n c y} [list xp inp,L $yxp xn inn,L $yxn] {
        foreach o $outer {
            lassign $o - - qy0 qy1
            if {$y > $qy0 - $mg && $y < $qy1 + $mg} { error "norgen::adb: the OTA's columns leave no window for $n at y=$y" }
        }
        lassign [dict get $cols $c] x w cy0 cy1
        paint m3 [expr {$x - $w/2.0}] [expr {$y - $hw}] [expr {$x + $w/2.0}] [expr {$cy0 + $hw}]
        wire m3 [dict get $sx $n] $y $x $y $ww
        dict set ytop $n $y
    }
    # outp/outn: up to metal4 on their columns, across the OTA to the spines
    lassign [dict get $cols outp,R] - - py0 py1
    lassign [dict get $cols outn,R] - - ny0 ny1
    set yo [g [expr {(max($py0, $ny0) + min($py1, $ny1)) / 2.0}]]
    foreach {n c y} [list outp outp,R $yo outn outn,R [expr {$yo + [rule adb_xsep]}]] {
        lassign [dict get $cols $c] x w cy0 cy1
        via via3 [list [expr {$x - $v3}] [expr {$y - $v3}] [expr {$x + $v3}] [expr {$y + $v3}]]
        set xsn [dict get $sx $n]
        wire m4 $xsn $y $x $y $ww
        via via3 [list [expr {$xsn - $v3}] [expr {$y - $v3}] [expr {$xsn + $v3}] [expr {$y + $v3}]]
        dict set ytop $n $y
    }
    foreach n $spines {
        set x [dict get $sx $n]
        set yt [dict get $ty $n]
        via via2 [list [expr {$x - $v2}] [expr {$yt - $v2}] [expr {$x + $v2}] [expr {$yt + $v2}]]
        wire m3 $x $yt $x [dict get $ytop $n] $ww
    }

    # ---- pins (symbol order), dvdd last
    set pins {inp inn outp outn vdd iref vcm vss az azb sa sab va vab ha hab sb sbb vb vbb hb hbb ph1 ph2 dvdd}
    # labels half a pad in from a column's end, on plain metal
    set li [expr {[rule m3_pad] / 2.0}]
    set idx 1
    foreach n $pins {
        switch -- $n {
            inp - inn { pin $n m2 $tw [dict get $ty $n] $idx }
            outp - outn {
                lassign [dict get $cols $n,R] x w y0 y1
                pin $n m3 $x [expr {($y0 + $y1) / 2.0}] $idx
            }
            vdd { lassign [dict get $cols vdd,L] x w y0 y1; pin $n m3 $x [expr {$y1 - $li}] $idx }
            iref { lassign [dict get $cols iref,L] x w y0 y1; pin $n m3 $x [expr {($y0 + $y1) / 2.0}] $idx }
            vcm { lassign [dict get $cols vcm,L] x w y0 y1; pin $n m3 $x [expr {$y0 + $li}] $idx }
            vss { lassign [dict get $cols vss,R] x w y0 y1; pin $n m3 $x [expr {$y0 + $li}] $idx }
            dvdd {
                # on the bottom shield line, half a via pitch past clkbus's
                # first shield via (1 um in from the sheet's end)
                pin $n m3 [expr {$ex + 1.0 + [rule clk_via_pitch]/2.0}] [expr {$cbdy - [rule adb_clk_w]/2.0 - $sp3 - $shw/2.0}] $idx
            }
            default { pin $n m3 [expr {($rx1 + $xbus) / 2.0}] [dict get $clk_y $n] $idx }
        }
        incr idx
    }
    # the OTA's routed nets named as in the OTA (the ring check finds its
    # tail ring by the label; extraction keeps the schematic's names)
    dict for {k v} $cols {
        lassign [split $k ,] n side
        # the OTA's inputs are this block's virtual grounds xp/xn
        set bn [expr {$n eq "inp" ? "xp" : ($n eq "inn" ? "xn" : $n)}]
        if {$bn in $pins || ($side eq "R" && [dict exists $cols $n,L])} continue
        lassign $v x w y0 y1
        ota_label $bn m3 $x [expr {($y0 + $y1) / 2.0}]
    }
    # the hold capacitors' plates named on their buses (bottoms on metal2,
    # tops on metal4), so extraction names every net as the schematic does
    dict for {br r} $arr {
        foreach k {buses topbuses} lay {m2 m4} {
            dict for {n v} [dict get $r $k] {
                if {$n in $pins} continue
                lassign $v y x0 x1
                ota_label $n $lay [expr {$x0 + 0.3}] $y
            }
        }
    }
    set bb [list 0.0 0.0 $xright [expr {max($oy1 + $ody, $ay1 + $ady)}]]
    if {[info exists ::env(NORGEN_DEBUG)]} {
        puts "adb: bbox $bb area [format %.0f [expr {[lindex $bb 2] * [lindex $bb 3]}]] um2"
    }
    set bbx [xrect {*}$bb]
    pop_xform
    return [dict create pins $pins lines $lines bbox $bbx]
}

# a point of a switch's local frame in the block's (xf: {a 0 c 0 1 f})
proc norgen::adb_pt {xf x y} {
    lassign $xf a - c - - f
    return [list [expr {$a * $x + $c}] [expr {$y + $f}]]
}
