# guardring: contacted p+ substrate ring around an inner box.
# Thick-oxide flavour (mvpsd/mvpsc) by default so it may sit next to
# g5v0d10v5 devices; li everywhere, metal1 ring optional (m1=0 is used by
# nswitch for its local body tie so its pins can cross on metal1).
# The metal1 ring is drawn wider than the tap on the outside so metal1 is the
# outermost shape of the cell on every side.

proc norgen::guardring_defaults {} {
    return {w 10.0 h 6.0 mv 1 m1 1 net vss}
}

proc norgen::guardring_check {params} {
    set p [merge_params guardring [guardring_defaults] $params]
    dict with p {
        check_dim guardring w $w 1.0
        check_dim guardring h $h 1.0
        check_int guardring mv $mv 0 1
        check_int guardring m1 $m1 0 1
        check_net guardring net $net
    }
    return $p
}

# Paint a ring around inner box {x0 y0 x1 y1}; returns the outer box of
# everything painted.
proc norgen::ring_paint {inner mv m1} {
    lassign $inner x0 y0 x1 y1
    set t  [rule tap_w]
    set c  [rule licon]
    set tap  [expr {$mv ? "mvpsd" : "psd"}]
    set cont [expr {$mv ? "mvpsc" : "psc"}]
    set o [grow $inner $t]
    lassign $o ox0 oy0 ox1 oy1
    # four tap sides (overlapping corners), li on top
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1]   [list $x1 $y0 $ox1 $y1]]
    foreach s $sides { paintr $tap $s; paintr li $s }
    # contact strips on the ring centre line
    set m [expr {($t - $c) / 2.0}]
    set ci [grow $inner [expr {$t - $m}]]
    lassign $ci cx0 cy0 cx1 cy1
    set strips [list \
        [list $cx0 $cy0 $cx1 [expr {$cy0+$c}]] [list $cx0 [expr {$cy1-$c}] $cx1 $cy1] \
        [list $cx0 $cy0 [expr {$cx0+$c}] $cy1] [list [expr {$cx1-$c}] $cy0 $cx1 $cy1]]
    foreach s $strips { paintr $cont $s }
    if {$m1} {
        foreach s $strips { paintr mcon $s }
        set e [rule gr_m1_ext]
        set mo [grow $o $e]
        lassign $mo mx0 my0 mx1 my1
        foreach s [list \
            [list $mx0 $my0 $mx1 $y0] [list $mx0 $y1 $mx1 $my1] \
            [list $mx0 $y0 $x0 $y1]   [list $x1 $y0 $mx1 $y1]] { paintr m1 $s }
        return $mo
    }
    return $o
}

proc norgen::guardring_draw {params} {
    set p [guardring_check $params]
    dict with p {
        set outer [ring_paint [list 0 0 $w $h] $mv $m1]
        # label on the middle of the left side, on the outermost conductor
        set t [rule tap_w]
        # (plain metal, off the contact cuts, so GDS keeps it as a pin)
        if {$m1} {
            pin $net m1 [expr {-$t - [rule gr_m1_ext]/2.0}] [expr {$h/2.0}] 1
        } else {
            pin $net li [expr {-($t - [rule licon])/4.0}] [expr {$h/2.0}] 1
        }
    }
    return [dict create pins [list [dict get $p net]] lines {} bbox $outer]
}
