# mimratio: ratioed common-centroid MiM array for SC coefficients.
#
# Capacitors with integer unit counts share one top plate (the summing node
# of an SC accumulator, on the capm side, where the parasitic to the
# substrate is least) and have bottom plates of their own (the switched
# side, metal3). Units sit on a grid with a ring of dummy units around it:
#
#   placement  cells in point-symmetric pairs about the array centre, dealt
#              to the capacitors from the centre outward, interleaved so each
#              spreads over every radius; a capacitor with an odd count puts
#              its extra unit in the centre cell or next to it. A capacitor
#              whose centroid would sit more than half a pitch off the centre
#              is refused, with the reason. Free cells are dummies.
#   top plate  mimcc under a metal4 bar along each column, a metal5 bar over
#              the top row joining the columns (it crosses each channel once)
#   bottoms    each unit's metal3 plate has a tab into the channel on its
#              left; via2 -> metal2 stub -> via1 onto its capacitor's metal1
#              track; every channel carries one track per net, and the
#              tracks meet their net's metal2 bus below the array
#   dummies    the ring units' metal3 merged into one ring (net `dummy`),
#              their top plates tied down to it by via3
#   tops       (optional) a top-plate net of its own for each capacitor (dict
#              capacitor -> net): independent capacitors, both plates switched
#              (the delay block's hold capacitors); each unit's top then has a
#              metal4 strip in its capacitor's slot with a via4 up to a metal5
#              track over its column, the tracks ending on a metal4 bus per
#              top net, alternately above and below the array (mimarray's
#              scheme); every cell of the grid must hold a unit (no free
#              cell: give `grid`)
#   grid       (optional) {R C}: the active grid's rows and columns
# Pins: the capacitors' bottom nets (bus), the top net (metal5) or the top
# nets (metal4 buses), the dummy net.
# The netlist also lists the placement (`* unit ROW COL CAP` comments).

proc norgen::mimratio_defaults {} {
    return {w 4.0 l 4.0 caps {a 1 b 32} top top tops {} grid {} dummy vss prefix C}
}

proc norgen::mimratio_check {params} {
    set p [merge_params mimratio [mimratio_defaults] $params]
    dict with p {
        check_dim mimratio w $w [rule capm_wmin] [rule capm_wmax]
        check_dim mimratio l $l [rule capm_wmin] [rule capm_wmax]
        if {[catch {dict size $caps} nc] || $nc < 1} {
            error "norgen::mimratio: parameter caps='$caps' must be a dict of capacitor names and unit counts"
        }
        dict for {c n} $caps {
            check_net mimratio caps $c
            check_int mimratio "caps $c" $n 1 4096
            if {$c in [list $top $dummy]} { error "norgen::mimratio: capacitor name '$c' is the top or dummy net" }
        }
        check_net mimratio top $top
        check_net mimratio dummy $dummy
        if {$top eq $dummy} { error "norgen::mimratio: nets top and dummy must differ" }
        if {$grid ne ""} {
            if {[llength $grid] != 2} { error "norgen::mimratio: parameter grid='$grid' must be {rows columns}" }
            foreach g $grid { check_int mimratio grid $g 1 64 }
        }
        if {$tops ne ""} {
            if {[catch {dict size $tops}]} { error "norgen::mimratio: parameter tops must be a dict capacitor -> top net" }
            dict for {c n} $caps {
                if {![dict exists $tops $c]} { error "norgen::mimratio: parameter tops has no top net for capacitor '$c'" }
            }
            dict for {c n} $tops {
                if {![dict exists $caps $c]} { error "norgen::mimratio: parameter tops names unknown capacitor '$c'" }
                check_net mimratio "tops $c" $n
                if {$n eq $dummy || [dict exists $caps $n]} { error "norgen::mimratio: top net '$n' of '$c' is a bottom or the dummy net" }
            }
            # one metal5 track slot per top net in every unit (mimarray's rule)
            set K [dict size $tops]
            set need [expr {$K*[rule m5_w] + ($K-1)*[rule m5_sp] + 2*[rule mimcc_inset]}]
            if {$w < $need - 1e-9} {
                error "norgen::mimratio: parameter w=$w too narrow for $K top-plate tracks (needs >= [g $need] um)"
            }
        }
        # room for the column bar and the bottom-plate tab
        set need [expr {[rule mimr_bar_w] + 2*[rule mimcc_inset]}]
        if {$w < $need - 1e-9} { error "norgen::mimratio: parameter w=$w too narrow for the top-plate bar (needs >= [g $need] um)" }
        if {![regexp {^[A-Za-z0-9_]+$} $prefix]} {
            error "norgen::mimratio: parameter prefix='$prefix' is not a valid instance name"
        }
        dict set p place [mimratio_place $caps {*}$grid]
        if {$tops ne ""} {
            foreach cl [dict get $p place cells] {
                if {[lindex $cl 2] eq ""} {
                    error "norgen::mimratio: parameter tops: cell [lrange $cl 0 1] of the grid is free; independent tops need a full grid (parameter grid)"
                }
            }
        }
    }
    return $p
}

# Placement: dict with R C cells {r c cap} (cap "" = dummy) and centroid
# offsets in pitches; refuses (error) a capacitor whose centroid is more
# than half a pitch off the centre
proc norgen::mimratio_place {caps {R0 ""} {C0 ""}} {
    set total 0
    dict for {c n} $caps { incr total $n }
    set nodd 0
    dict for {c n} $caps { if {$n % 2} { incr nodd } }
    set C [expr {int(ceil(sqrt($total)))}]
    set R [expr {int(ceil(double($total) / $C))}]
    if {$R0 ne ""} {
        # the grid given: it must hold every unit
        set R $R0; set C $C0
        if {$R * $C < $total} { error "norgen::mimratio: parameter grid {$R $C} holds [expr {$R*$C}] units, the capacitors need $total" }
    } elseif {$nodd % 2} {
        # an odd number of odd counts needs the centre cell: odd x odd grid
        if {$C % 2 == 0} { incr C }
        set R [expr {int(ceil(double($total) / $C))}]
        if {$R % 2 == 0} { incr R }
    }
    set cx [expr {($C - 1) / 2.0}]
    set cy [expr {($R - 1) / 2.0}]
    # cells by distance from the centre (then by angle, for a fixed order)
    set cells {}
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set d [expr {hypot($c - $cx, $r - $cy)}]
            set a [expr {atan2($r - $cy, $c - $cx)}]
            lappend cells [list [format %.6f $d] [format %.6f $a] $r $c]
        }
    }
    set cells [lsort -real -index 1 $cells]
    set cells [lsort -real -index 0 $cells]
    set owner [dict create]
    # singles: the extra unit of each odd count, nearest the centre; the
    # smallest capacitor (whose centroid moves most) takes the centre cell,
    # the others go in point-symmetric pairs of cells, two singles a pair
    set singles {}
    dict for {c n} $caps { if {$n % 2} { lappend singles $c } }
    set singles [lsort -command [list mimratio_by_count $caps] $singles]
    if {$R % 2 && $C % 2 && [llength $singles] % 2} {
        dict set owner "[expr {($R - 1)/2}],[expr {($C - 1)/2}]" [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }
    while {[llength $singles]} {
        foreach cl $cells {
            lassign $cl - - r c
            set pr [expr {$R - 1 - $r}]
            set pc [expr {$C - 1 - $c}]
            if {[dict exists $owner "$r,$c"] || [dict exists $owner "$pr,$pc"] || ($pr == $r && $pc == $c)} continue
            dict set owner "$r,$c" [lindex $singles 0]
            if {[llength $singles] > 1} {
                dict set owner "$pr,$pc" [lindex $singles 1]
            } else {
                dict set owner "$pr,$pc" ""
            }
            break
        }
        set singles [lrange $singles 2 end]
    }
    # pairs: each free cell with its point-symmetric partner, nearest first
    set pairs {}
    foreach cl $cells {
        lassign $cl - - r c
        set pr [expr {$R - 1 - $r}]
        set pc [expr {$C - 1 - $c}]
        if {[dict exists $owner "$r,$c"] || [dict exists $owner "$pr,$pc"] || ($pr == $r && $pc == $c)} continue
        dict set owner "$r,$c" ""
        dict set owner "$pr,$pc" ""
        lappend pairs [list $r $c $pr $pc]
    }
    # deal the pairs: the capacitor furthest behind its share goes next
    set need [dict create]
    set got [dict create]
    dict for {c n} $caps { dict set need $c [expr {$n / 2}]; dict set got $c 0 }
    foreach pp $pairs {
        lassign $pp r c pr pc
        set best ""
        set bestf 2.0
        dict for {cp n} $need {
            if {$n == 0 || [dict get $got $cp] >= $n} continue
            set f [expr {double([dict get $got $cp]) / $n}]
            if {$f < $bestf - 1e-12} { set bestf $f; set best $cp }
        }
        if {$best eq ""} continue
        dict set owner "$r,$c" $best
        dict set owner "$pr,$pc" $best
        dict incr got $best
    }
    # cells and centroids
    set out {}
    set sums [dict create]
    dict for {c n} $caps { dict set sums $c {0.0 0.0 0} }
    for {set r 0} {$r < $R} {incr r} {
        for {set c 0} {$c < $C} {incr c} {
            set cap [expr {[dict exists $owner "$r,$c"] ? [dict get $owner "$r,$c"] : ""}]
            lappend out [list $r $c $cap]
            if {$cap ne ""} {
                lassign [dict get $sums $cap] sx sy k
                dict set sums $cap [list [expr {$sx + $c}] [expr {$sy + $r}] [expr {$k + 1}]]
            }
        }
    }
    set offs [dict create]
    dict for {cap s} $sums {
        lassign $s sx sy k
        if {$k != [dict get $caps $cap]} {
            error "norgen::mimratio: parameter caps: '$cap' needs [dict get $caps $cap] units, the grid placed $k"
        }
        set off [expr {hypot($sx / $k - $cx, $sy / $k - $cy)}]
        dict set offs $cap $off
        if {$off > 0.5 + 1e-9} {
            error "norgen::mimratio: parameter caps: '$cap' ([dict get $caps $cap] units) cannot be placed common-centroid: its odd unit sits [format %.2f [expr {$off * $k}]] pitches from the centre, [format %.2f $off] pitches of centroid offset (limit 0.5); only one odd count fits the centre"
        }
    }
    return [dict create R $R C $C cells $out offsets $offs]
}
proc norgen::mimratio_by_count {caps a b} {
    expr {[dict get $caps $a] - [dict get $caps $b]}
}

proc norgen::mimratio_draw {params} {
    set p [mimratio_check $params]
    dict with p {}
    set R [dict get $place R]
    set C [dict get $place C]
    # the dummy net's track sits first in every channel, next to the left
    # column's top plates: it takes their edge coupling, which would
    # otherwise fall on the nearest capacitor's track (an absolute error,
    # large in a small capacitor's ratio)
    set nets [concat [list $dummy] [dict keys $caps]]
    set K [llength $nets]
    set enc [rule capm_m3_enc]
    set bsp [rule mim_bot_sp]
    set ins [rule mimcc_inset]
    set cce [rule mimcc_m4_enc]
    set bw [rule mimr_bar_w]
    set v1 [rule via1]; set v2 [rule via2]
    set p1 [expr {$v1 + 2*[rule via1_menc]}]
    set p2 [expr {$v2 + 2*[rule via2_menc]}]
    set tp [expr {$p1 + [rule m1_sp]}]
    # bus pitch: room for a via2 landing on any bus (a block takes a bus up
    # to metal3 where it meets its routing)
    set tpb [expr {max($p1, $p2) + [rule m2_sp]}]
    set tab [expr {$p2 + [rule mimr_tab_ext]}]
    # channel left of every column: the tab plus the bottom-plate spacing,
    # or the tracks plus the via2 landing, whichever is wider
    set chan [expr {max($tab + $bsp, [rule m1_sp] + $K*$tp + $p2 + [rule m2_sp])}]
    set px [expr {$w + 2*$enc + $chan}]
    set py [expr {$l + 2*$enc + $bsp}]
    # cell (r, c) of the active grid at column c+1, row r+1 of the full grid
    # (the dummy ring is column 0 / C+1, row 0 / R+1); row 0 is the top
    proc ::norgen::_mr_xy {r c px py R} {
        return [list [expr {$c * $px}] [expr {($R + 1 - $r) * $py}]]
    }
    set lines {}
    set comments {}
    set unitc [list W [num $w] L [num $l] m 1]
    # own tops: the top nets in order, a track slot each in every unit
    set topnets {}
    set slots {}
    set topext [dict create]
    if {$tops ne ""} {
        dict for {c n} $tops { if {$n ni $topnets} { lappend topnets $n } }
        set KT [llength $topnets]
        set spitch [expr {[rule m5_w] + [rule m5_sp]}]
        for {set k 0} {$k < $KT} {incr k} {
            set sxc [expr {$w/2.0 + ($k - ($KT-1)/2.0) * $spitch}]
            lappend slots [list [expr {$sxc - [rule m5_w]/2.0}] [expr {$sxc + [rule m5_w]/2.0}]]
        }
    }
    # units
    set colbar {}
    set trk [dict create]
    foreach cl [dict get $place cells] {
        lassign $cl r c cap
        lassign [_mr_xy [expr {$r + 1}] [expr {$c + 1}] $px $py $R] x0 y0
        paint mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
        paint m3 [expr {$x0 - $enc}] [expr {$y0 - $enc}] [expr {$x0 + $w + $enc}] [expr {$y0 + $l + $enc}]
        set net [expr {$cap eq "" ? $dummy : $cap}]
        set tnet $top
        set xc [expr {$x0 + $w / 2.0}]
        set mx0 [expr {$xc - $bw/2.0 + $cce}]
        set mx1 [expr {$xc + $bw/2.0 - $cce}]
        if {$tops ne ""} {
            # own top net: a metal4 strip in the capacitor's slot, via4 up to
            # its metal5 track over the column (mim_unit_top, as in mimarray)
            set tnet [dict get $tops $cap]
            # the slots turn round from column to column, so each top net's
            # tracks sit left and right of the units' centres alike (the
            # bottom plates' tabs are all on the left)
            set kt [lsearch -exact $topnets $tnet]
            if {$c % 2} { set kt [expr {[llength $topnets] - 1 - $kt}] }
            lassign [lindex $slots $kt] sx0 sx1
            set strip [mim_unit_top $x0 $y0 $l $sx0 $sx1]
            dict lappend topext "$tnet,$c" [list [expr {$x0 + $sx0}] [expr {$x0 + $sx1}] [lindex $strip 3]]
        } elseif {$r == 0} {
            # top plate: mimcc under the column bar; in the top row it leaves a
            # window at the unit's centre for the via4 up to the metal5 bar
            # (magic does not stack via4 on mimcc)
            set ym [expr {$y0 + $l/2.0}]
            set sep [expr {[rule via4]/2.0 + [rule via3_sp] + [rule mim_v4_cc_sp]}]
            paint mimcc $mx0 [expr {$y0 + $ins}] $mx1 [expr {$ym - $sep}]
            paint mimcc $mx0 [expr {$ym + $sep}] $mx1 [expr {$y0 + $l - $ins}]
        } else {
            paint mimcc $mx0 [expr {$y0 + $ins}] $mx1 [expr {$y0 + $l - $ins}]
        }
        if {$tops eq ""} { dict lappend colbar $c [list $y0 [expr {$y0 + $l}] $xc] }
        # bottom plate: tab left into the channel, via2, m2 stub, via1 on the net's track
        set k [lsearch -exact $nets $net]
        set ty [expr {$y0 + $ins + $p2/2.0}]
        set tx1 [expr {$x0 - $enc}]
        set tx0 [expr {$tx1 - $tab}]
        paint m3 $tx0 [expr {$ty - $p2/2.0}] $tx1 [expr {$ty + $p2/2.0}]
        set xv2 [expr {$tx0 + $p2/2.0}]
        via via2 [list [expr {$xv2 - $v2/2.0}] [expr {$ty - $v2/2.0}] [expr {$xv2 + $v2/2.0}] [expr {$ty + $v2/2.0}]]
        set chan0 [expr {$x0 - $enc - $chan}]
        set xt [expr {$chan0 + [rule m1_sp] + $tp/2.0 + $k*$tp}]
        paint m2 [expr {$xt - $p1/2.0}] [expr {$ty - $p1/2.0}] [expr {$xv2 + $p2/2.0}] [expr {$ty + $p1/2.0}]
        via via1 [list [expr {$xt - $v1/2.0}] [expr {$ty - $v1/2.0}] [expr {$xt + $v1/2.0}] [expr {$ty + $v1/2.0}]]
        # the track of this net in this channel runs up to its highest unit
        set key "[expr {$c + 1}],$k"
        if {![dict exists $trk $key] || [dict get $trk $key] < $ty} { dict set trk $key $ty }
        lappend lines [devline "${prefix}_${r}_${c}" [list $tnet $net] sky130_fd_pr__cap_mim_m3_1 $unitc]
        lappend comments "* unit $r $c [expr {$cap eq {} ? {-} : $cap}]"
    }
    # column bars (metal4) and the metal5 bar over the top row joining them
    # (shared top only)
    set ytop [expr {[lindex [_mr_xy 1 1 $px $py $R] 1] + $l - $ins}]
    set hv4 [expr {[rule via4] / 2.0}]
    set ym5 [expr {[lindex [_mr_xy 1 1 $px $py $R] 1] + $l/2.0}]
    dict for {c segs} $colbar {
        set ys [lmap s $segs {lindex $s 0}]
        set xc [lindex $segs 0 2]
        paint m4 [expr {$xc - $bw/2.0}] [expr {[tcl::mathfunc::min {*}$ys] + $ins}] \
                 [expr {$xc + $bw/2.0}] $ytop
        via via4 [list [expr {$xc - $hv4}] [expr {$ym5 - $hv4}] [expr {$xc + $hv4}] [expr {$ym5 + $hv4}]]
    }
    lassign [_mr_xy 1 1 $px $py $R] xa -
    lassign [_mr_xy 1 $C $px $py $R] xb -
    set hm5 [expr {[rule m5_w] / 2.0}]
    if {$tops eq ""} {
        paint m5 [expr {$xa + $w/2.0 - $hm5}] [expr {$ym5 - $hm5}] [expr {$xb + $w/2.0 + $hm5}] [expr {$ym5 + $hm5}]
    }
    # dummy ring: units around the grid, metal3 merged, tops tied down by via3
    set mar [rule mim_m3_margin]
    lassign [_mr_xy 0 0 $px $py $R] rx0 ry1
    lassign [_mr_xy [expr {$R + 1}] [expr {$C + 1}] $px $py $R] rx1 ry0
    set ry1 [expr {$ry1 + $l}]
    set rx1 [expr {$rx1 + $w}]
    set ring_out [list [expr {$rx0 - $mar}] [expr {$ry0 - $mar}] [expr {$rx1 + $mar}] [expr {$ry1 + $mar}]]
    set ring_in [list [expr {$rx0 + $w + $enc}] [expr {$ry0 + $l + $enc}] [expr {$rx1 - $w - $enc}] [expr {$ry1 - $l - $enc}]]
    lassign $ring_out ox0 oy0 ox1 oy1
    lassign $ring_in ix0 iy0 ix1 iy1
    foreach rr [list [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]] {
        paintr m3 $rr
    }
    set v3 [rule via3]
    set sw [rule m5_w]
    set toff [rule mim_tie_off]
    for {set r 0} {$r <= $R + 1} {incr r} {
        for {set c 0} {$c <= $C + 1} {incr c} {
            if {$r > 0 && $r <= $R && $c > 0 && $c <= $C} continue
            lassign [_mr_xy $r $c $px $py $R] x0 y0
            paint mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
            set xc [expr {$x0 + $w/2.0}]
            set yc [expr {$y0 + $l/2.0}]
            set hs [expr {$bw/2.0}]
            # strip across the unit toward the outside, via3 on the ring margin
            if {$r == 0 || $r == $R + 1} {
                set strip [list [expr {$xc - $hs}] [expr {$y0 + $ins}] [expr {$xc + $hs}] [expr {$y0 + $l - $ins}]]
                paintr mimcc [grow $strip -$cce]
                if {$r == 0} {
                    set vr [list [expr {$xc - $v3/2.0}] [expr {$y0 + $l + $toff}] [expr {$xc + $v3/2.0}] [expr {$y0 + $l + $toff + $v3}]]
                    lset strip 3 [lindex $vr 3]
                } else {
                    set vr [list [expr {$xc - $v3/2.0}] [expr {$y0 - $toff - $v3}] [expr {$xc + $v3/2.0}] [expr {$y0 - $toff}]]
                    lset strip 1 [lindex $vr 1]
                }
            } else {
                set strip [list [expr {$x0 + $ins}] [expr {$yc - $hs}] [expr {$x0 + $w - $ins}] [expr {$yc + $hs}]]
                paintr mimcc [grow $strip -$cce]
                if {$c == 0} {
                    set vr [list [expr {$x0 - $toff - $v3}] [expr {$yc - $v3/2.0}] [expr {$x0 - $toff}] [expr {$yc + $v3/2.0}]]
                    lset strip 0 [lindex $vr 0]
                } else {
                    set vr [list [expr {$x0 + $w + $toff}] [expr {$yc - $v3/2.0}] [expr {$x0 + $w + $toff + $v3}] [expr {$yc + $v3/2.0}]]
                    lset strip 2 [lindex $vr 2]
                }
            }
            paintr m4 $strip
            via via3 $vr
            lappend lines [devline "${prefix}D_${r}_${c}" [list $dummy $dummy] sky130_fd_pr__cap_mim_m3_1 $unitc]
        }
    }
    # tracks: in each channel, each net that has units in the column right of
    # it, from its highest unit down to the net's bus below the ring (a
    # track only as long as its units need: the coupling of a track to the
    # top plates grows with its length, and would weigh on small capacitors)
    set ybus0 [expr {$oy0 - [rule m2_sp] - $p1/2.0}]
    for {set c 1} {$c <= $C} {incr c} {
        lassign [_mr_xy 1 $c $px $py $R] x0 -
        set chan0 [expr {$x0 - $enc - $chan}]
        for {set k 0} {$k < $K} {incr k} {
            if {![dict exists $trk "$c,$k"]} continue
            set xt [expr {$chan0 + [rule m1_sp] + $tp/2.0 + $k*$tp}]
            set yb [expr {$ybus0 - $k*$tpb}]
            paint m1 [expr {$xt - $p1/2.0}] [expr {$yb - $p1/2.0}] [expr {$xt + $p1/2.0}] [expr {[dict get $trk "$c,$k"] + $p1/2.0}]
            via via1 [list [expr {$xt - $v1/2.0}] [expr {$yb - $v1/2.0}] [expr {$xt + $v1/2.0}] [expr {$yb + $v1/2.0}]]
        }
    }
    lassign [_mr_xy 1 1 $px $py $R] xf -
    lassign [_mr_xy 1 $C $px $py $R] xl -
    set bx0 [expr {$xf - $enc - $chan}]
    set bx1 [expr {$xl - $enc}]
    for {set k 0} {$k < $K} {incr k} {
        set yb [expr {$ybus0 - $k*$tpb}]
        paint m2 $bx0 [expr {$yb - $p1/2.0}] $bx1 [expr {$yb + $p1/2.0}]
        pin [lindex $nets $k] m2 [expr {$bx0 + 0.3}] $yb [expr {$k + 1}]
    }
    # the dummy ring's metal3 down to the dummy net's bus, left of the other
    # buses: via stack in the ring's outer margin, metal1 down
    set xj [expr {$bx0 - 1.0}]
    set ybd [expr {$ybus0 - [lsearch -exact $nets $dummy]*$tpb}]
    set yr [expr {$oy0 + [rule m3_pad]/2.0}]
    paint m2 [expr {$xj - $p1/2.0}] [expr {$ybd - $p1/2.0}] $bx0 [expr {$ybd + $p1/2.0}]
    via via1 [list [expr {$xj - $v1/2.0}] [expr {$ybd - $v1/2.0}] [expr {$xj + $v1/2.0}] [expr {$ybd + $v1/2.0}]]
    paint m1 [expr {$xj - $p1/2.0}] [expr {$ybd - $p1/2.0}] [expr {$xj + $p1/2.0}] [expr {$yr + $p1/2.0}]
    via_stack $xj $yr 1 3
    set ytopx $oy1
    set topbuses [dict create]
    if {$tops eq ""} {
        pin $top m5 [expr {$xa + $w/2.0}] $ym5 [expr {$K + 1}]
    } else {
        # own tops: a metal4 bus per top net, the even ones above the ring and
        # the odd ones below (over the bottom plates' metal2 buses), stacked
        # outward, as mimarray does: two capacitors of a pair then see
        # mirrored surroundings (both buses above left 2% between the top
        # plates' parasitics); each column's metal5 track of a net runs from
        # its units to its bus
        set mbw [rule mim_bus_w]
        set mbp [expr {$mbw + [rule mim_bus_sp]}]
        set tbx0 [expr {$xa + [lindex $slots 0 0] - [rule mim_bus_ovh]}]
        set tbx1 [expr {$xb + [lindex $slots end 1] + [rule mim_bus_ovh]}]
        set k 0
        set ybotx $oy0
        foreach tn $topnets {
            set n2 [expr {$k / 2}]
            if {$k % 2 == 0} {
                set by0 [expr {$oy1 + [rule mim_bus_gap] + $n2*$mbp}]
            } else {
                set by0 [expr {$oy0 - [rule mim_bus_gap] - $n2*$mbp - $mbw}]
            }
            set by1 [expr {$by0 + $mbw}]
            paint m4 $tbx0 $by0 $tbx1 $by1
            dict for {key segs} $topext {
                lassign [split $key ,] n c
                if {$n ne $tn} continue
                lassign [lindex $segs 0] sx0 sx1
                if {$k % 2 == 0} {
                    # from the lowest unit's strip (its via4 window is below its top) up
                    set ylo [tcl::mathfunc::min {*}[lmap sg $segs {expr {[lindex $sg 2] - $l + 2*$ins}}]]
                    paint m5 $sx0 $ylo $sx1 $by1
                } else {
                    set yhi [tcl::mathfunc::max {*}[lmap sg $segs {lindex $sg 2}]]
                    paint m5 $sx0 $by0 $sx1 $yhi
                }
                via via4 [grow [list $sx0 $by0 $sx1 $by1] -[rule via4_m4enc]]
            }
            pin $tn m4 [expr {$tbx0 + 0.5}] [expr {($by0 + $by1) / 2.0}] [expr {$K + 1 + $k}]
            lassign [xrect $tbx0 $by0 $tbx1 $by1] a b c d
            dict set topbuses $tn [list [expr {($b + $d) / 2.0}] $a $c]
            set ytopx [expr {max($ytopx, $by1)}]
            set ybotx [expr {min($ybotx, $by0)}]
            incr k
        }
    }
    set ybot [expr {$ybus0 - ($K - 1)*$tpb - $p1/2.0}]
    set offs [dict get $place offsets]
    # where a block connects: each net's bus (y, x ends) and the top plate's
    # metal5 bar (y, the array's outer x edges, the bar's x ends), placed
    set buses [dict create]
    for {set k 0} {$k < $K} {incr k} {
        lassign [xrect $bx0 [expr {$ybus0 - $k*$tpb}] $bx1 [expr {$ybus0 - $k*$tpb}]] a yy b -
        dict set buses [lindex $nets $k] [list $yy $a $b]
    }
    lassign [xrect $ox0 $ym5 $ox1 $ym5] a yy b -
    lassign [xrect [expr {$xa + $w/2.0 - $hm5}] $ym5 [expr {$xb + $w/2.0 + $hm5}] $ym5] c - d -
    set tpins [expr {$tops eq "" ? [list $top] : $topnets}]
    if {$tops ne ""} { set ybot [expr {min($ybot, $ybotx)}] }
    return [dict create pins [concat $nets $tpins] lines [concat $comments $lines] \
        bbox [xrect $ox0 $ybot $ox1 $ytopx] place $place buses $buses topbar [list $yy $a $b $c $d] topnet $top \
        topbuses $topbuses]
}
