# diffpair: differential pair of thick-oxide MOS devices A and B with a
# shared source, drawn by the mosarray drawer inside its body ring.
#
#   pattern ABBA  one row, A and B in mirrored pairs (A B B A A B B A ...)
#   pattern ABAB  one row, alternating (the diffusion breaks between pairs)
#   pattern cc    common centroid on two rows: ABBA... over BAAB...
#   pattern "A B B A" (explicit, one row) or {{A B} {B A}} (explicit rows)
#
# Fingers pair around their device's drain and share the source column with
# the other device, so rows begin and end on the source; nd dummy fingers
# (gate on `dummy`, default the body) sit at both ends of every row. A gates
# contact above the row and B gates below (swapped on the second row of cc);
# every S/D column reaches the tracks on both sides, so both gate strips are
# crossed alike. nn > 0 adds two rows of cross-coupled neutralisation
# devices above the pair (book Ch.6: the input pair's Cgd cancelled by
# devices of the same kind, gate on one input, source and drain both on the
# other side's drain), nn/2 per device on each, the gate sides swapped
# between them as on the pair's rows: on a row, fingers of ga on db and of gb
# on da, ABBA... on the left half and its mirror with A and B swapped on the
# right (as many da as db columns); on both rows the da track nearest the row
# above it and db below (a single row, all A left
# and all B right with da nearest on both sides, left 2.6% between the
# drains' capacitances).
# Pins: ga gb da db s b (names are parameters).

proc norgen::diffpair_defaults {} {
    return {type n w 4.0 l 1.0 nf 4 pattern ABBA nd 1 nn 0 ga ga gb gb da da db db s s b b dummy {} prefix M}
}

# The rows of a pattern, as lists of A/B fingers. Fingers come in pairs
# around a shared drain, so every row starts and ends on the source column
# and both devices have the same number of drain columns:
#   ABBA: pairs A B B A ... (nf a multiple of 4: two pairs per device at least)
#   ABAB: pairs A B A B ...
#   cc:   two rows; row 0 pairs A B ..., row 1 B A ... (nf/2 per device per
#         row; single fingers A B / B A when nf = 2)
proc norgen::diffpair_rows {pattern nf} {
    switch -- $pattern {
        ABBA { return [list [dp_pairs [dp_seq ABBA $nf]]] }
        ABAB { return [list [dp_pairs [dp_seq AB $nf]]] }
        cc {
            if {$nf == 2} { return [list {A B} {B A}] }
            set r [dp_pairs [dp_seq AB [expr {$nf / 2}]]]
            return [list $r [string map {A B B A} $r]]
        }
        default {
            if {[llength [lindex $pattern 0]] > 1} { return $pattern }
            return [list $pattern]
        }
    }
}
# n pair labels following the unit string (ABBA, AB)
proc norgen::dp_seq {unit n} {
    set s {}
    for {set i 0} {$i < $n} {incr i} {
        lappend s [string index $unit [expr {$i % [string length $unit]}]]
    }
    return $s
}
# pair labels -> fingers (each pair label twice)
proc norgen::dp_pairs {labels} {
    set f {}
    foreach x $labels { lappend f $x $x }
    return $f
}

proc norgen::diffpair_check {params} {
    set p [merge_params diffpair [diffpair_defaults] $params]
    dict with p {
        check_mos_group diffpair $type $w $l
        check_int diffpair nf $nf 1 64
        check_int diffpair nd $nd 0 4
        check_int diffpair nn $nn 0 32
        if {$nn % 2} { error "norgen::diffpair: parameter nn=$nn must be even (two neutralisation rows, gate sides swapped)" }
        foreach n {ga gb da db s b} { check_net diffpair $n [set $n] }
        if {$dummy ne ""} { check_net diffpair dummy $dummy }
        if {[llength [lsort -unique [list $ga $gb $da $db $s $b]]] != 6} {
            error "norgen::diffpair: nets ga gb da db s b must be distinct, got '$ga $gb $da $db $s $b'"
        }
        if {$pattern eq "ABBA" && $nf % 4} {
            error "norgen::diffpair: parameter nf=$nf must be a multiple of 4 for pattern ABBA (fingers pair around each drain, pairs go A B B A)"
        }
        if {$pattern in {ABAB cc} && $nf % 2} {
            error "norgen::diffpair: parameter nf=$nf must be even for pattern $pattern (fingers pair around each drain)"
        }
        if {$pattern eq "cc" && $nf != 2 && $nf % 4} {
            error "norgen::diffpair: parameter nf=$nf must be 2 or a multiple of 4 for pattern cc (whole pairs on each row)"
        }
        if {$pattern ni {ABBA ABAB cc}} {
            foreach row [diffpair_rows $pattern $nf] {
                foreach f $row {
                    if {$f ni {A B}} { error "norgen::diffpair: parameter pattern names '$f'; only A and B" }
                }
            }
        }
        if {![regexp {^[A-Za-z0-9_]+$} $prefix]} {
            error "norgen::diffpair: parameter prefix='$prefix' is not a valid instance name"
        }
    }
    return $p
}

proc norgen::diffpair_draw {params} {
    set p [diffpair_check $params]
    dict with p {}
    set dnet [expr {$dummy eq "" ? $b : $dummy}]
    set rows {}
    set r 0
    foreach seq [diffpair_rows $pattern $nf] {
        set drains {}
        foreach x $seq { lappend drains [expr {$x eq "A" ? $da : $db}] }
        set order {}
        foreach x $seq { lappend order [expr {$x eq "A" ? 0 : 1}] }
        set fingers [mirror_fingers $order {} [list $da $db] [list $s $s]]
        set names {}
        set k 0
        foreach x $seq {
            lset fingers $k 0 [expr {$x eq "A" ? $ga : $gb}]
            lappend names $x
            incr k
        }
        # dummies: shorted, on the end column's net
        set l0 [lindex $fingers 0 1]
        set r0 [lindex $fingers end 2]
        for {set i 0} {$i < $nd} {incr i} {
            set fingers [linsert $fingers 0 [list $dnet $l0 $l0]]
            set names [linsert $names 0 D]
            lappend fingers [list $dnet $r0 $r0]
            lappend names D
        }
        # A gates above and B gates below on even rows, swapped on odd rows,
        # so each gate sees both environments once in the common-centroid
        # form; every S/D column reaches both sides (equal gate-strip
        # crossings); the dummy gates contact on both sides
        set up [expr {$r % 2 ? $gb : $ga}]
        set dn [expr {$r % 2 ? $ga : $gb}]
        set gside [dict create $up top $dn bottom $dnet both]
        lappend rows [dict create w $w l $l fingers $fingers names $names gate_side $gside \
            sd_side {} sd_both 1 order [list $ga $gb $dnet $da $db $s]]
        incr r
    }
    if {$nn > 0} {
        # two rows of nn/2 per device (the gate sides swapped on the second,
        # as on the pair's rows, so each gate net has as many tracks on each
        # side); on a row ABBA... on the left half and its mirror with A and
        # B swapped on the right
        set half [dp_seq ABBA [expr {$nn / 2}]]
        set seq [concat $half [string map {A B B A} [lreverse $half]]]
        foreach {up dn ou ob} [list $ga $gb [list $ga $gb $da $db] [list $ga $gb $db $da] \
                                    $gb $ga [list $gb $ga $da $db] [list $gb $ga $db $da]] {
            set fingers {}; set names {}
            foreach x $seq {
                lappend fingers [expr {$x eq "A" ? [list $ga $db $db] : [list $gb $da $da]}]
                lappend names N$x
            }
            lappend rows [dict create w $w l $l fingers $fingers names $names \
                gate_side [dict create $up top $dn bottom] sd_side {} sd_both 1 order $ou order_bot $ob]
        }
    }
    # straps in the order dnet ga da db gb s: each gate and each drain strap
    # between two others, mirrored (A <-> B), the ends (rows, ring) on the
    # dummy gates and the source, so the two sides see the same couplings
    # (another order leaves up to 5% between the gates' or the drains' C)
    set res [mos_group $type $rows $b $prefix [list $dnet $ga $da $db $gb $s]]
    # pins on the left end of each net's first track
    set i 1
    foreach n [list $ga $gb $da $db $s] {
        set y [lindex [dict get $res tracks $n] 0]
        pin $n m2 [expr {[dict get $res xleft] + 0.2}] $y $i
        incr i
    }
    mos_body_pin $res $b $i
    dict set res pins [list $ga $gb $da $db $s $b]
    return $res
}

# body pin on the ring's left metal1 (the ring is the body conductor)
proc norgen::mos_body_pin {res b idx} {
    lassign [dict get $res bbox] x0 y0 x1 y1
    lassign [dict get $res ring_inner] ix0 iy0 ix1 iy1
    pin $b m1 [expr {($x0 + $ix0) / 2.0}] [expr {($iy0 + $iy1) / 2.0 + 0.3}] $idx
}
