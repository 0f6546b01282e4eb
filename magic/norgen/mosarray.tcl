# mosarray: the shared drawer of the MOS group primitives (diffpair, mirror).
#
# A group is one or more rows of thick-oxide fingers (nfet_g5v0d10v5 or
# pfet_g5v0d10v5, all of one type, W and L per row), stacked bottom to top,
# inside one guard ring that is also the body tie (p+ ring for nMOS, n+ ring
# in the n-well for pMOS). Per row:
#
#   m2 tracks of the row's top nets            (one per net, full width)
#   li gate strips of the top gate nets        (poly contacts above the diffusion)
#   | g | g | g |  fingers on one diffusion:   S/D columns on metal1, up or
#   li gate strips of the bottom gate nets       down to their net's track
#   m2 tracks of the row's bottom nets
#
# A finger is {gate left right}: its gate net and the nets of the S/D
# columns on its left and right. Neighbouring fingers share a column when
# their facing nets agree; otherwise the diffusion is broken between them.
# Gate strips leave the row at its left end (li -> metal1 -> via1) to the
# gate net's track. A net with more than one track (both sides, several rows)
# is joined by a metal3 strap right of the rows. Tracks run across the ring
# on both sides, so a block can reach every net on metal2 from left or right.
# The body net's track takes a via1 onto the ring's metal1 on the left side.
#
# Returns a dict: pins (net order), lines (netlist), bbox, tracks {net {y..}}.

namespace eval norgen {}

# nets in the order `order` gives, then the others as they came
# the checks every MOS group shares: device type and the finger W and L
# against the rule table (`cell` names the primitive in the message)
proc norgen::check_mos_group {cell type w l} {
    if {$type ni {n p}} { error "norgen::$cell: parameter type=$type must be n or p" }
    check_dim $cell w $w [rule mv_wmin] [rule mv_wmax]
    check_dim $cell l $l [rule mv_lmin] [rule mv_lmax]
}

proc norgen::net_order {nets order} {
    set out {}
    foreach n $order { if {$n in $nets} { lappend out $n } }
    foreach n $nets { if {$n ni $out} { lappend out $n } }
    return $out
}

# the fixed dimensions of a finger row, from the rule table
proc norgen::mos_dims {} {
    set c  [rule licon]
    set gs [rule licon_gate_sp]
    set e  [rule diff_licon_enc]
    set em [rule m1_mcon_enc]
    set d [dict create c $c gs $gs e $e em $em \
        col_mid [expr {2*$gs + $c}] col_end [expr {$e + $c + $gs}] \
        diff_break [rule mvdiff_sp] pcs [rule pc_diff_sp] pe [rule poly_licon_enc] \
        ec [rule poly_endcap] lis [rule li_sp] m1w [expr {$c + 2*$em}] \
        vpad [expr {[rule via1] + 2*[rule via1_menc]}] \
        tpitch [expr {max([rule via1] + 2*[rule via1_menc], [rule via2] + 2*[rule via2_menc]) + [rule m2_sp]}] \
        m1sp [rule m1_sp]]
    return $d
}

# x layout of one row: columns {xc net x0 x1} (licon column centre, the
# diffusion segment it belongs to) and gates {x0 x1 net}; diffusion segments
proc norgen::mos_row_x {fingers l} {
    set d [mos_dims]
    dict with d {}
    set x 0.0
    set cols {}
    set gates {}
    set segs {}
    set seg0 0.0
    set n [llength $fingers]
    for {set k 0} {$k < $n} {incr k} {
        lassign [lindex $fingers $k] g left right
        if {$k == 0} {
            lappend cols [list [expr {$e + $c/2.0}] $left]
            set x [expr {$col_end}]
        }
        lappend gates [list $x [expr {$x + $l}] $g]
        set x [expr {$x + $l}]
        if {$k == $n - 1} {
            lappend cols [list [expr {$x + $gs + $c/2.0}] $right]
            set x [expr {$x + $col_end}]
            lappend segs [list $seg0 $x]
        } elseif {[lindex $fingers [expr {$k+1}] 1] eq $right} {
            lappend cols [list [expr {$x + $gs + $c/2.0}] $right]
            set x [expr {$x + $col_mid}]
        } else {
            # diffusion break: end columns on both sides of a gap
            lappend cols [list [expr {$x + $gs + $c/2.0}] $right]
            set x [expr {$x + $col_end}]
            lappend segs [list $seg0 $x]
            set x [expr {$x + $diff_break}]
            set seg0 $x
            lappend cols [list [expr {$x + $e + $c/2.0}] [lindex $fingers [expr {$k+1}] 1]]
            set x [expr {$x + $col_end}]
        }
    }
    return [dict create cols $cols gates $gates segs $segs width $x]
}

# Draw the group. type n|p; strap_order: see the straps below; rows: list of dicts {w l fingers gate_side sd_side}
# (gate_side: dict gate net -> top|bottom; sd_side: dict S/D net -> top|bottom);
# body: body net; model prefix: instance name prefix; names: dict finger key ->
# device name (for the netlist), given as a list parallel to fingers per row.
proc norgen::mos_group {type rows body prefix {strap_order {}}} {
    set d [mos_dims]
    dict with d {}
    set diff [expr {$type eq "n" ? "mvndiff" : "mvpdiff"}]
    set dc   [expr {$type eq "n" ? "mvndc" : "mvpdc"}]
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
    set via1 [rule via1]
    set hv [expr {$via1 / 2.0}]
    set lines {}
    set tracks [dict create]     ;# net -> list of track y centres
    set rowx {}
    set ybase 0.0
    set xmax 0.0
    set xmin 0.0
    # left end: one metal1 riser per gate net of the row, left of column 0
    set rix 0
    foreach row $rows {
        set fingers [dict get $row fingers]
        set w [dict get $row w]
        set l [dict get $row l]
        set gside [dict get $row gate_side]
        set sside [dict get $row sd_side]
        set rx [mos_row_x $fingers $l]
        set names [dict get $row names]
        # the nets of each side: gate nets (their strips lie nearest the
        # diffusion) then S/D nets, each group in the row's `order` (nets not
        # listed follow in order of appearance). A gate net on side "both" is
        # contacted above and below; with sd_both every S/D column runs to
        # both sides and every S/D net has a track on each (symmetric
        # crossings of the gate strips, for matched gates)
        set order [expr {[dict exists $row order] ? [dict get $row order] : {}}]
        set sdboth [expr {[dict exists $row sd_both] && [dict get $row sd_both]}]
        set gtop {}; set gbot {}
        foreach gt [dict get $rx gates] {
            set g [lindex $gt 2]
            set sd [dict get $gside $g]
            if {$sd in {top both} && $g ni $gtop} { lappend gtop $g }
            if {$sd in {bottom both} && $g ni $gbot} { lappend gbot $g }
        }
        set stop {}; set sbot {}
        foreach cl [dict get $rx cols] {
            set n [lindex $cl 1]
            set sd [expr {$sdboth ? "both" : [dict get $sside $n]}]
            if {$sd in {top both} && $n ni $stop} { lappend stop $n }
            if {$sd in {bottom both} && $n ni $sbot} { lappend sbot $n }
        }
        # order_bot: another order below the row (a row whose two drains
        # take turns nearest the diffusion, top and bottom)
        set obot [expr {[dict exists $row order_bot] ? [dict get $row order_bot] : $order}]
        foreach v {gtop stop} { set $v [net_order [set $v] $order] }
        foreach v {gbot sbot} { set $v [net_order [set $v] $obot] }
        # vertical plan of the row (relative to the diffusion bottom)
        set strip_pitch [expr {$c + $lis}]
        set ybot_strips [expr {-$pcs - $c}]
        set ytop_strip0 [expr {$w + $pcs}]
        set nbot_g [llength $gbot]
        set ntop_g [llength $gtop]
        # poly reaches the farthest strip of its side, plus the contact enclosure
        set ytop_poly [expr {$ytop_strip0 + max(0, $ntop_g - 1)*$strip_pitch + $c + $pe}]
        set ybot_poly [expr {$ybot_strips - max(0, $nbot_g - 1)*$strip_pitch - $pe}]
        if {$ntop_g == 0} { set ytop_poly [expr {$w + $ec}] }
        if {$nbot_g == 0} { set ybot_poly [expr {-$ec}] }
        # tracks: gate nets and S/D nets of each side, beyond the poly
        set topnets [concat $gtop $stop]
        set botnets [concat $gbot $sbot]
        set yt0 [expr {$ytop_poly + $m1sp + $vpad/2.0}]
        set yb0 [expr {$ybot_poly - $m1sp - $vpad/2.0}]
        set nb [llength $botnets]
        # shift the row so its lowest track sits a pitch above the previous row's highest
        set off [expr {$ybase - ($yb0 - ($nb - 1)*$tpitch) + $vpad/2.0}]
        push_xform [list 1 0 0 0 1 $off]
        # diffusion
        foreach sg [dict get $rx segs] {
            lassign $sg x0 x1
            paint $diff $x0 0 $x1 $w
        }
        # gates and their contacts (one per side the net is on)
        set gi 0
        foreach gt [dict get $rx gates] {
            lassign $gt x0 x1 g
            set sd [dict get $gside $g]
            set ylo [expr {-$ec}]
            set yhi [expr {$w + $ec}]
            if {$sd in {top both}} {
                set yc [expr {$ytop_strip0 + [lsearch -exact $gtop $g]*$strip_pitch}]
                set yhi [expr {$yc + $c + $pe}]
                licon_stack pc [list [expr {$x0+$pe}] $yc [expr {$x1-$pe}] [expr {$yc+$c}]] x 0
            }
            if {$sd in {bottom both}} {
                set yc [expr {$ybot_strips - [lsearch -exact $gbot $g]*$strip_pitch}]
                set ylo [expr {$yc - $pe}]
                licon_stack pc [list [expr {$x0+$pe}] $yc [expr {$x1-$pe}] [expr {$yc+$c}]] x 0
            }
            paint poly $x0 $ylo $x1 $yhi
            # netlist: the finger's S/D nets from its neighbouring columns
            lassign [lindex $fingers $gi] - left right
            lappend lines [devline "${prefix}[lindex $names $gi]_[llength $lines]" \
                [list $left $g $right $body] $model [list L [num $l] W [num $w] nf 1 m 1]]
            incr gi
        }
        # gate strips: li from the row's left end over every contact of the
        # net; the risers of each side step left from column 0 (top and
        # bottom risers lie in different y ranges, so they share x positions)
        set xl_strip [expr {-($c + $em + $m1sp + $m1w)}]
        set gl {}
        foreach side {top bot} {
            set nets [expr {$side eq "top" ? $gtop : $gbot}]
            set k 0
            foreach g $nets {
                set yc [expr {$side eq "top" ? $ytop_strip0 + $k*$strip_pitch : $ybot_strips - $k*$strip_pitch}]
                # every strip runs the row's full width: equal strips for every
                # gate net whatever its fingers' positions (matched gates)
                set xr [expr {[lindex [dict get $rx gates] end 1] - $pe + [rule li_licon_ext]}]
                set xm [expr {$xl_strip - $k*($vpad + $m1sp)}]
                paint li [expr {$xm - $c/2.0 - [rule li_licon_ext]}] $yc $xr [expr {$yc + $c}]
                mcon_stack [list [expr {$xm - $c/2.0}] $yc [expr {$xm + $c/2.0}] [expr {$yc + $c}]]
                lappend gl [list $g $xm [expr {$yc + $c/2.0}] $side]
                set xmin [expr {min($xmin, $xm - $vpad/2.0)}]
                incr k
            }
        }
        # track y of every net of the row
        set rtracks [dict create]
        set k 0
        foreach n $topnets { dict lappend rtracks $n [expr {$yt0 + $k*$tpitch}]; incr k }
        set k 0
        foreach n $botnets { dict lappend rtracks $n [expr {$yb0 - $k*$tpitch}]; incr k }
        # S/D columns: contacts over the diffusion, metal1 to the net's
        # track(s); with sd_both the column spans both sides
        foreach cl [dict get $rx cols] {
            lassign $cl xc n
            set cr [list [expr {$xc - $c/2.0}] $e [expr {$xc + $c/2.0}] [expr {$w - $e}]]
            licon_stack $dc $cr y 1
            set ya [expr {$e}]
            set yb [expr {$w - $e}]
            foreach yt [dict get $rtracks $n] {
                set ya [expr {min($ya, $yt - $vpad/2.0)}]
                set yb [expr {max($yb, $yt + $vpad/2.0)}]
                via via1 [list [expr {$xc - $hv}] [expr {$yt - $hv}] [expr {$xc + $hv}] [expr {$yt + $hv}]]
            }
            if {$sdboth} {
                set ya [expr {min($ya, $yb0 - ($nb - 1)*$tpitch - $vpad/2.0)}]
                set yb [expr {max($yb, $yt0 + ([llength $topnets] - 1)*$tpitch + $vpad/2.0)}]
            }
            paint m1 [expr {$xc - $m1w/2.0}] $ya [expr {$xc + $m1w/2.0}] $yb
        }
        # gate risers: metal1 from the strip to the gate net's track
        foreach r $gl {
            lassign $r g xm ys side
            # the gate net's track on the strip's side
            set yt [lindex [lsort -real [dict get $rtracks $g]] [expr {$side eq "top" ? "end" : 0}]]
            paint m1 [expr {$xm - $m1w/2.0}] [expr {min($ys, $yt) - $vpad/2.0}] \
                     [expr {$xm + $m1w/2.0}] [expr {max($ys, $yt) + $vpad/2.0}]
            via via1 [list [expr {$xm - $hv}] [expr {$yt - $hv}] [expr {$xm + $hv}] [expr {$yt + $hv}]]
        }
        # remember tracks in the group's own coordinates (the row offset
        # added); they are turned into placed coordinates on return
        dict for {n ys} $rtracks {
            foreach y $ys { dict lappend tracks $n [expr {$y + $off}] }
        }
        set xmax [expr {max($xmax, [dict get $rx width])}]
        set ytopmost [expr {$yt0 + ([llength $topnets] - 1)*$tpitch + $off}]
        set ybase [expr {$ytopmost + $tpitch}]
        lappend rowx [list $off [dict get $rx width] $w]
        pop_xform
    }
    # metal3 straps join the tracks of a net that has several, right of the rows
    set v2 [rule via2]
    set hv2 [expr {$v2 / 2.0}]
    set m3p [expr {[rule m3_pad] + [rule m3_sp]}]
    set xs [expr {$xmax + $m1sp + [rule m3_pad]/2.0}]
    set straps {}
    # every strap spans all tracks, so each crosses the same others (matched nets)
    set ally {}
    dict for {n ys} $tracks { foreach y $ys { lappend ally $y } }
    set y0 [tcl::mathfunc::min {*}$ally]
    set y1 [tcl::mathfunc::max {*}$ally]
    # strap_order: the straps' order left to right (a pair puts each gate
    # strap between mirrored neighbours); nets not named follow as they came
    foreach n [net_order [dict keys $tracks] $strap_order] {
        set ys [dict get $tracks $n]
        if {[llength $ys] < 2} continue
        set hw [expr {[rule m3_pad] / 2.0}]
        paint m3 [expr {$xs - $hw}] [expr {$y0 - $hw}] [expr {$xs + $hw}] [expr {$y1 + $hw}]
        foreach y $ys {
            via via2 [list [expr {$xs - $hv2}] [expr {$y - $hv2}] [expr {$xs + $hv2}] [expr {$y + $hv2}]]
        }
        lappend straps $n $xs
        set xs [expr {$xs + $m3p}]
    }
    set xright [expr {$xs - $m3p + [rule m3_pad]/2.0 + $m1sp}]
    if {[llength $straps] == 0} { set xright [expr {$xmax + $m1sp}] }
    # guard ring around everything; tracks cross it on both sides
    set ally {}
    dict for {n ys} $tracks { foreach y $ys { lappend ally $y } }
    set gc [rule gr_clear]
    set inner [list [expr {$xmin - $gc}] [expr {[tcl::mathfunc::min {*}$ally] - $vpad/2.0 - $gc}] \
                    [expr {$xright + $gc}] [expr {[tcl::mathfunc::max {*}$ally] + $vpad/2.0 + $gc}]]
    set outer [ring_paint $inner 1 1 [expr {$type eq "n" ? "p" : "n"}]]
    lassign $outer ox0 oy0 ox1 oy1
    set ext [rule gr_m2_ext]
    set tw [expr {$vpad}]
    dict for {n ys} $tracks {
        foreach y $ys {
            paint m2 [expr {$ox0 - $ext}] [expr {$y - $tw/2.0}] [expr {$ox1 + $ext}] [expr {$y + $tw/2.0}]
        }
    }
    # body: via1 from the body track onto the ring's left metal1
    if {[dict exists $tracks $body]} {
        set xb [expr {([lindex $inner 0] + $ox0) / 2.0}]
        foreach y [dict get $tracks $body] {
            via via1 [list [expr {$xb - $hv}] [expr {$y - $hv}] [expr {$xb + $hv}] [expr {$y + $hv}]]
        }
    }
    if {$type eq "p"} {
        # n-well over the ring's n+ tap with the MV enclosure
        paintr nwell [grow [list $ox0 $oy0 $ox1 $oy1] [expr {[rule nwell_mvtap_enc] - [rule gr_m1_ext]}]]
    }
    # placed coordinates for the caller (groups are translated or flipped, not turned)
    set ptracks [dict create]
    dict for {n ys} $tracks {
        foreach y $ys { dict lappend ptracks $n [lindex [xpt 0 $y] 1] }
    }
    set xa [lindex [xpt [expr {$ox0 - $ext}] 0] 0]
    set xb [lindex [xpt [expr {$ox1 + $ext}] 0] 0]
    return [dict create lines $lines tracks $ptracks bbox [xrect {*}$outer] \
                ring_inner [xrect {*}$inner] xleft [expr {min($xa, $xb)}] xright [expr {max($xa, $xb)}]]
}
