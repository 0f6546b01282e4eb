# mirror: cascode current mirror of thick-oxide MOS (nMOS or pMOS), drawn by
# the mosarray drawer: a row of mirror devices (gate g, shared source s,
# drains x<i>) under a row of cascode devices (gate gc, source x<i>, drain
# d<i>), inside one body ring.
#
# Branch i has ratios[i] x nu fingers in both rows; branch 0 is the
# reference. Fingers are ordered as a palindrome about the row centre
# (common centroid across branches) with the branches interleaved, unless
# `order` gives the branch of every finger. The gates of the mirror (g) and
# of the cascodes (gc) are pins of their own, so the block decides the bias:
# a simple cascode ties g to d0 and gc to a diode, the wide-swing cascode of
# book Ch.6 §3.4 ties g to d0 and biases gc from its own branch.
# Pins: s g gc d0 .. d<n-1> b (names are parameters: dprefix, xprefix).

proc norgen::mirror_defaults {} {
    return {type n w 2.0 l 2.0 wc {} lc {} ratios {1 1} nu 2 order {} orderc {} cascode 1 nd 1
            s s g g gc gc dprefix d xprefix x b b dummy {} prefix M}
}

proc norgen::mirror_check {params} {
    set p [merge_params mirror [mirror_defaults] $params]
    dict with p {
        check_mos_group mirror $type $w $l
        if {$wc ne ""} { check_dim mirror wc $wc [rule mv_wmin] [rule mv_wmax] }
        if {$lc ne ""} { check_dim mirror lc $lc [rule mv_lmin] [rule mv_lmax] }
        if {[catch {llength $ratios} nb] || $nb < 2} {
            error "norgen::mirror: parameter ratios='$ratios' must list two or more branch ratios (reference first)"
        }
        foreach r $ratios { check_int mirror ratios $r 1 64 }
        check_int mirror nu $nu 1 16
        check_int mirror nd $nd 0 4
        foreach n {s g gc b} { check_net mirror $n [set $n] }
        check_net mirror dprefix $dprefix
        check_net mirror xprefix $xprefix
        if {$dummy ne ""} { check_net mirror dummy $dummy }
        # the source may be the body (the usual tie); every other net is its own
        set nets [list $s $g $gc]
        if {$b ne $s} { lappend nets $b }
        for {set i 0} {$i < $nb} {incr i} { lappend nets $dprefix$i $xprefix$i }
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "norgen::mirror: nets s g gc b and the branch nets must be distinct (b may equal s), got '$nets'"
        }
        set odd 0
        foreach r $ratios { if {($r * $nu) % 2} { incr odd } }
        if {$order eq "" && $odd > 1} {
            error "norgen::mirror: parameter ratios='$ratios' with nu=$nu gives $odd branches with an odd finger count; a common-centroid row allows one (raise nu to 2)"
        }
        check_int mirror cascode $cascode 0 1
        if {$orderc ne "" && !$cascode} {
            error "norgen::mirror: parameter orderc is for the cascode row; cascode=0 has none"
        }
        foreach {key o_} [list order $order orderc $orderc] {
            if {$o_ eq ""} continue
            set cnt [lrepeat $nb 0]
            foreach o $o_ {
                if {![string is integer -strict $o] || $o < 0 || $o >= $nb} {
                    error "norgen::mirror: parameter $key names branch '$o'; branches are 0..[expr {$nb-1}]"
                }
                lset cnt $o [expr {[lindex $cnt $o] + 1}]
            }
            if {0 in $cnt} {
                error "norgen::mirror: parameter $key leaves branch [lsearch $cnt 0] without a finger"
            }
            # an explicit order may break the ratio only on purpose: say so in the netlist, not silently
            dict set p ${key}_counts $cnt
        }
        if {![regexp {^[A-Za-z0-9_]+$} $prefix]} {
            error "norgen::mirror: parameter prefix='$prefix' is not a valid instance name"
        }
    }
    return $p
}

# palindromic finger order: each branch's fingers split evenly between the
# halves, branches interleaved by remaining count, one odd branch in the centre
proc norgen::mirror_order {ratios nu} {
    set nb [llength $ratios]
    set left {}
    set rem {}
    set mid {}
    for {set i 0} {$i < $nb} {incr i} {
        set n [expr {[lindex $ratios $i] * $nu}]
        lappend rem [expr {$n / 2}]
        if {$n % 2} { set mid $i }
    }
    while {[tcl::mathop::+ {*}$rem] > 0} {
        # the branch with most fingers left goes next (lowest index on ties)
        set best -1
        for {set i 0} {$i < $nb} {incr i} {
            if {[lindex $rem $i] > 0 && ($best < 0 || [lindex $rem $i] > [lindex $rem $best])} { set best $i }
        }
        lappend left $best
        lset rem $best [expr {[lindex $rem $best] - 1}]
    }
    set order $left
    if {$mid ne ""} { lappend order $mid }
    return [concat $order [lreverse $left]]
}

# Fingers of one row in branch order `order`: finger {gate left right} with
# the branch's drain net (drains) and its source net (srcs; the same net for
# every branch shares the source column across branches). A finger takes its
# left column from its neighbour when they can share it (same branch, or the
# shared source); otherwise it turns its drain toward a same-branch neighbour
# on the right and its source toward a different one.
proc norgen::mirror_fingers {order gate drains srcs} {
    set fingers {}
    set n [llength $order]
    for {set k 0} {$k < $n} {incr k} {
        set br [lindex $order $k]
        set dr [lindex $drains $br]
        set sr [lindex $srcs $br]
        set next [expr {$k < $n-1 ? [lindex $order [expr {$k+1}]] : ""}]
        set left ""
        if {$k > 0} {
            set pr [lindex $fingers end 2]
            if {[lindex $order [expr {$k-1}]] eq $br || $pr eq $sr} { set left $pr }
        }
        if {$left eq ""} { set left [expr {$next eq $br ? $sr : $dr}] }
        set right [expr {$left eq $sr ? $dr : $sr}]
        lappend fingers [list $gate $left $right]
    }
    return $fingers
}

proc norgen::mirror_draw {params} {
    set p [mirror_check $params]
    dict with p {}
    set nb [llength $ratios]
    set wc [expr {$wc eq "" ? $w : $wc}]
    set lc [expr {$lc eq "" ? $l : $lc}]
    set dnet [expr {$dummy eq "" ? $b : $dummy}]
    set ord [expr {$order eq "" ? [mirror_order $ratios $nu] : $order}]
    set ordc [expr {$orderc eq "" ? $ord : $orderc}]
    set dn {}; set xn {}
    for {set i 0} {$i < $nb} {incr i} { lappend dn $dprefix$i; lappend xn $xprefix$i }
    set rows {}
    # mirror row: drains x<i>, shared source s; cascode row: source x<i>,
    # drains d<i>; without the cascode the mirror row drains d<i>
    set plan [list $g $xn [lrepeat $nb $s] $w $l M $ord $gc $dn $xn $wc $lc C $ordc]
    if {!$cascode} { set plan [list $g $dn [lrepeat $nb $s] $w $l M $ord] }
    foreach {gate drains srcs wr lr tag rord} $plan {
        set fingers [mirror_fingers $rord $gate $drains $srcs]
        set names {}
        foreach br $rord { lappend names $tag$br }
        set l0 [lindex $fingers 0 1]
        set r0 [lindex $fingers end 2]
        for {set i 0} {$i < $nd} {incr i} {
            set fingers [linsert $fingers 0 [list $dnet $l0 $l0]]
            set names [linsert $names 0 D$tag]
            lappend fingers [list $dnet $r0 $r0]
            lappend names D$tag
        }
        set gside [dict create $gate top $dnet bottom]
        set sside [dict create]
        if {$tag eq "M"} {
            dict set sside $s bottom
            foreach x $drains { dict set sside $x top }
        } else {
            foreach x $xn { dict set sside $x bottom }
            foreach d $dn { dict set sside $d top }
        }
        lappend rows [dict create w $wr l $lr fingers $fingers names $names gate_side $gside sd_side $sside]
    }
    set res [mos_group $type $rows $b $prefix]
    set pins [concat [list $s $g] [expr {$cascode ? [list $gc] : {}}] $dn]
    set i 1
    foreach n $pins {
        pin $n m2 [expr {[dict get $res xleft] + 0.2}] [lindex [dict get $res tracks $n] 0] $i
        incr i
    }
    if {$b ne $s} {
        mos_body_pin $res $b $i
        lappend pins $b
    }
    dict set res pins $pins
    dict set res order $ord
    return $res
}
