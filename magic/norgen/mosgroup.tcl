# mosgroup: rows of explicitly placed thick-oxide MOS fingers in one body
# ring, drawn by the mosarray drawer: the group for what is neither a
# differential pair nor a mirror (bias diodes, cascode pairs with their own
# sources, switch chains).
#
#   rows   list of rows, bottom to top; a row is a dict
#            w l       finger width and length (um)
#            fingers   list of {gate left right name}: the finger's gate net,
#                      the nets of the S/D columns on its left and right, and
#                      the device it belongs to (netlist name); neighbours
#                      share a column when their facing nets agree
#            gates_bottom (optional) gate nets contacted below the row
#                      (default: every gate above)
#            sd_top    (optional) S/D nets whose track lies above the row
#                      (default: every S/D net below)
#            order     (optional) the tracks' order on each side, nearest
#                      the row first (default: gates, then S/D nets, in order
#                      of appearance)
#   body   the ring's net (p+ ring for n, n+ ring in the n-well for p)
# Pins: every net of the group (gates, then S/D nets, in order of
# appearance), then the body.

proc norgen::mosgroup_defaults {} {
    return {type n body vss prefix M
            rows {{w 2.0 l 1.0 fingers {{g s d A} {g d s A}}}}}
}

proc norgen::mosgroup_check {params} {
    set p [merge_params mosgroup [mosgroup_defaults] $params]
    dict with p {
        if {$type ni {n p}} { error "norgen::mosgroup: parameter type=$type must be n or p" }
        check_net mosgroup body $body
        if {![regexp {^[A-Za-z0-9_]+$} $prefix]} {
            error "norgen::mosgroup: parameter prefix='$prefix' is not a valid instance name"
        }
        if {[catch {llength $rows} nr] || $nr < 1} {
            error "norgen::mosgroup: parameter rows must list one or more rows"
        }
        set r 0
        foreach row $rows {
            if {[catch {dict size $row}]} { error "norgen::mosgroup: row $r is not a dict" }
            foreach k [dict keys $row] {
                if {$k ni {w l fingers gates_bottom sd_top order}} {
                    error "norgen::mosgroup: row $r: unknown key '$k' (w l fingers gates_bottom sd_top order)"
                }
            }
            foreach k {w l fingers} {
                if {![dict exists $row $k]} { error "norgen::mosgroup: row $r has no '$k'" }
            }
            check_mos_group mosgroup $type [dict get $row w] [dict get $row l]
            if {[llength [dict get $row fingers]] < 1} { error "norgen::mosgroup: row $r has no fingers" }
            foreach f [dict get $row fingers] {
                if {[llength $f] != 4} {
                    error "norgen::mosgroup: row $r: finger '$f' must be {gate left right name}"
                }
                lassign $f g a b nm
                foreach n [list $g $a $b] { check_net mosgroup "finger net" $n }
                if {![regexp {^[A-Za-z0-9_]+$} $nm]} {
                    error "norgen::mosgroup: row $r: device name '$nm' is not a valid instance name"
                }
                if {$g eq $body} {
                    error "norgen::mosgroup: row $r: a gate on the body net $body is a dummy; draw it in the pair or mirror it belongs to"
                }
            }
            incr r
        }
    }
    return $p
}

# the nets of a row: gates and S/D nets, in order of appearance
proc norgen::mosgroup_nets {row} {
    set g {}; set sd {}
    foreach f [dict get $row fingers] {
        lassign $f gn a b
        if {$gn ni $g} { lappend g $gn }
        foreach n [list $a $b] { if {$n ni $sd} { lappend sd $n } }
    }
    return [list $g $sd]
}

proc norgen::mosgroup_draw {params} {
    set p [mosgroup_check $params]
    dict with p {}
    set mrows {}
    set pins {}
    foreach row $rows {
        lassign [mosgroup_nets $row] gn sdn
        set gb [expr {[dict exists $row gates_bottom] ? [dict get $row gates_bottom] : {}}]
        set st [expr {[dict exists $row sd_top] ? [dict get $row sd_top] : {}}]
        set gside [dict create]
        foreach n $gn { dict set gside $n [expr {$n in $gb ? "bottom" : "top"}] }
        set sside [dict create]
        foreach n $sdn { dict set sside $n [expr {$n in $st ? "top" : "bottom"}] }
        set fingers {}; set names {}
        foreach f [dict get $row fingers] {
            lappend fingers [lrange $f 0 2]
            lappend names [lindex $f 3]
        }
        set ord [expr {[dict exists $row order] ? [dict get $row order] : [concat $gn $sdn]}]
        lappend mrows [dict create w [dict get $row w] l [dict get $row l] fingers $fingers \
            names $names gate_side $gside sd_side $sside order $ord]
        foreach n [concat $gn $sdn] { if {$n ni $pins && $n ne $body} { lappend pins $n } }
    }
    set res [mos_group $type $mrows $body $prefix]
    set i 1
    foreach n $pins {
        pin $n m2 [expr {[dict get $res xleft] + 0.2}] [lindex [dict get $res tracks $n] 0] $i
        incr i
    }
    mos_body_pin $res $body $i
    dict set res pins [concat $pins [list $body]]
    return $res
}
