# ota: the fully differential telescopic OTA of xschem/ota.sch (ota_core +
# ota_cmfb), laid out flat from norgen primitives and wires.
#
# Device sizes are read from the schematic (parameter sch: the folder with
# ota_core.sch and ota_cmfb.sch), never retyped: W, L and the multiplier of
# every device become the finger width, length and count of its group.
#
# Floorplan: the groups stacked top to bottom, each centred on the vertical
# centre line and each in its own ring (book Ch.6 §4.1: the whole OTA is
# mirrored about that line, the pair and the current sources common centroid):
#   tail     mirror (p, well vdd): the tail M9 about its diode MB2 in the
#            middle, the bias legs MB3 and MB9 at the row ends
#   pair     diffpair (p, well vdd): M1/M2 common centroid on two rows with
#            end dummies (MDP), the neutralisation devices MN1/MN2 above
#   pcas     mosgroup (p, well on the tail): cascodes M3/M4 in ABBA pairs of
#            fingers, their bias diode MB7
#   nload    mirror (n): loads M7/M8 (gate vcmfb) under the cascodes M5/M6
#   bias     mosgroup (n): MB0/MB1/MB8 common centroid, diodes MB4 and MB10
#   sw       mosgroup (n): the CMFB switches as two chains (P half left,
#            N half right: outp-S5-c2pt-S1-vcm-S2-c2nt-S6-outn and
#            vcmfb-S7-c2pb-S3-vbn-S4-c2nb-S8-vcmfb)
#   caps     mimratio arrays: C2N and C2P on the left (C2P under C2N), C1
#            (top plate vcmfb, bottoms outp/outn) on the right
# Every group brings its nets out on metal2 tracks across its ring; a net
# used by two groups (or a pin) gets a metal3 column in the left or right
# channel and each of its tracks a via2 there. Inputs and bias come in on
# the left, outputs leave on the right, vdd is the outer left column, vss
# the outer right one (and a left one for the capacitor arrays' dummies),
# clocks and vcm leave at the bottom edge where the clock bus will run.

namespace eval norgen {
    variable ota_sch_dir [file normalize [file join [file dirname [info script]] .. .. xschem]]
}

# ports 0: the pins' port labels left out (a block drawing the OTA inside it
# labels those nets with its own names), the internal nets still labelled
proc norgen::ota_defaults {} {
    return {sch {} pattern cc ports 1}
}

# devices of an xschem schematic: name -> {model W L m}
proc norgen::sch_devices {file} {
    if {![file readable $file]} { error "norgen::ota: schematic $file not found (parameter sch)" }
    set f [open $file]; set txt [read $f]; close $f
    set out [dict create]
    foreach {- model attrs} [regexp -all -inline {C \{sky130_fd_pr/([a-z0-9_]+)\.sym\} [-0-9. ]+\{([^\}]*)\}} $txt] {
        if {![regexp {name=(\S+)} $attrs - name]} continue
        set d [dict create model $model]
        foreach k {W L} {
            if {![regexp "(?:^|\\s)$k=(\[0-9.\]+)" $attrs - v]} { error "norgen::ota: $file: $name has no $k" }
            dict set d $k $v
        }
        set m 1
        if {[regexp {(?:^|\s)mult=([0-9]+)} $attrs - v]} { set m $v }
        if {[regexp {(?:^|\s)MF=([0-9]+)} $attrs - v]} { set m $v }
        dict set d m $m
        dict set out $name $d
    }
    return $out
}

proc norgen::ota_check {params} {
    set p [merge_params ota [ota_defaults] $params]
    check_int ota ports [dict get $p ports] 0 1
    variable ota_sch_dir
    set dir [expr {[dict get $p sch] eq "" ? $ota_sch_dir : [dict get $p sch]}]
    set dev [dict merge [sch_devices [file join $dir ota_core.sch]] [sch_devices [file join $dir ota_cmfb.sch]]]
    set need {M1 M2 MN1 MN2 MDP M3 M4 M5 M6 M7 M8 M9 MB0 MB1 MB2 MB3 MB4 MB7 MB8 MB9 MB10
              C1P C1N C2P C2N CD S1 S2 S3 S4 S5 S6 S7 S8}
    foreach n $need {
        if {![dict exists $dev $n]} { error "norgen::ota: the schematic has no device $n (the floorplan places it)" }
        dict with dev $n {
            check_dim ota "$n W" $W
            check_dim ota "$n L" $L
        }
    }
    # devices drawn in one row or as one pair must agree
    foreach grp {{M1 M2 MN1 MN2 MDP} {M3 M4} {M5 M6} {M7 M8} {M9 MB2 MB3 MB9} {MB0 MB1 MB8}
                 {C1P C1N C2P C2N CD} {S1 S2 S3 S4 S5 S6 S7 S8}} {
        set a [lindex $grp 0]
        foreach b [lrange $grp 1 end] {
            foreach k {W L} {
                if {[dict get $dev $a $k] != [dict get $dev $b $k]} {
                    error "norgen::ota: $b $k=[dict get $dev $b $k] differs from $a $k=[dict get $dev $a $k]; they share a row"
                }
            }
        }
    }
    foreach {a b} {M1 M2 MN1 MN2 M3 M4 M5 M6 M7 M8 C1P C1N C2P C2N} {
        if {[dict get $dev $a m] != [dict get $dev $b m]} {
            error "norgen::ota: $a m=[dict get $dev $a m] and $b m=[dict get $dev $b m] must be equal (the halves mirror)"
        }
    }
    foreach n {M9 M3 M5} {
        if {[dict get $dev $n m] % 2} { error "norgen::ota: $n m=[dict get $dev $n m] must be even (split about the centre, or pairs of fingers)" }
    }
    set pat [dict get $p pattern]
    set prows [diffpair_rows $pat [dict get $dev M1 m]]
    set rows [llength $prows]
    if {$pat ne "cc"} {
        # an explicit pattern must place every finger of M1 (A) and M2 (B)
        set all [concat {*}$prows]
        set na [llength [lsearch -all -exact $all A]]
        set nb [llength [lsearch -all -exact $all B]]
        if {$na != [dict get $dev M1 m] || $nb != [dict get $dev M2 m]} {
            error "norgen::ota: parameter pattern gives $na A and $nb B fingers; the schematic's M1/M2 have m=[dict get $dev M1 m]/[dict get $dev M2 m]"
        }
    }
    if {[dict get $dev MDP m] % (2 * $rows)} {
        error "norgen::ota: MDP m=[dict get $dev MDP m] must be two dummies per pair row ($rows rows)"
    }
    dict set p dev $dev
    dict set p sch $dir
    dict set p pair_rows $rows
    return $p
}

# Two equal branches of n fingers on one row, as centred as the counts
# allow. Fingers on a shared source (pairs 1): ABBA by finger; for an odd n
# (ABBA)^k AB (BAAB)^k (ABBAAB in the middle for n = 4k+3), centroids 1/n of a finger pitch apart, symmetric
# about the row centre. Fingers with sources of their own (pairs 2): ABBA
# by pairs of fingers around a drain, so a diffusion break falls every
# fourth finger only (n even).
proc norgen::ota_two_branch {n {pairs 1}} {
    if {$pairs == 2} {
        return [lmap x [dp_pairs [dp_seq ABBA [expr {$n}]]] {expr {$x eq "A" ? 0 : 1}}]
    }
    if {$n % 2 == 0} { return [lmap x [dp_seq ABBA [expr {2*$n}]] {expr {$x eq "A" ? 0 : 1}}] }
    # k ABBA blocks each side of a middle AB (n = 4k+1) or ABBAAB (n = 4k+3)
    set k [expr {($n - 1) / 4}]
    set s {}
    for {set i 0} {$i < $k} {incr i} { lappend s 0 1 1 0 }
    lappend s {*}[expr {($n - 1) % 4 ? {0 1 1 0 0 1} : {0 1}}]
    for {set i 0} {$i < $k} {incr i} { lappend s 1 0 0 1 }
    return $s
}

# a schematic size: device n, key W | L | m
proc norgen::_v {dev n k} { return [dict get $dev $n $k] }

# the group plans: name -> {kind params map}; map renames the primitive's
# local nets to the OTA's
proc norgen::ota_groups {p} {
    set dev [dict get $p dev]
    set g [dict create]
    # tail mirror: MB3 | M9/2 | MB2 | M9/2 | MB9
    set m9 [_v $dev M9 m]
    set ord [concat [lrepeat [_v $dev MB3 m] 2] [lrepeat [expr {$m9/2}] 1] [lrepeat [_v $dev MB2 m] 0] \
                    [lrepeat [expr {$m9/2}] 1] [lrepeat [_v $dev MB9 m] 3]]
    dict set g tail [list mirror [list type p w [_v $dev M9 W] l [_v $dev M9 L] \
        ratios [list [_v $dev MB2 m] $m9 [_v $dev MB3 m] [_v $dev MB9 m]] cascode 0 nd 0 order $ord \
        s vdd g vbpt b vdd dprefix td prefix T] {td0 vbpt td1 tail td2 vbnc td3 vbn}]
    # input pair with its dummies and neutralisation row
    set rows [dict get $p pair_rows]
    dict set g pair [list diffpair [list type p w [_v $dev M1 W] l [_v $dev M1 L] nf [_v $dev M1 m] \
        pattern [dict get $p pattern] nd [expr {[_v $dev MDP m] / (2*$rows)}] nn [_v $dev MN1 m] \
        ga inp gb inn da n1 db n2 s tail b vdd prefix P] {}]
    # p cascodes in ABBA pairs of fingers (a pair shares its drain), MB7 above
    set f {}
    foreach x [dp_seq ABBA [_v $dev M3 m]] {
        if {$x eq "A"} { lappend f {vbpc n1 outn M3} {vbpc outn n1 M3} } else { lappend f {vbpc n2 outp M4} {vbpc outp n2 M4} }
    }
    set f7 {}
    for {set i 0} {$i < [_v $dev MB7 m]} {incr i} {
        lappend f7 [expr {$i % 2 ? {vbpc vbpc tail MB7} : {vbpc tail vbpc MB7}}]
    }
    dict set g pcas [list mosgroup [list type p body tail prefix C rows [list \
        [dict create w [_v $dev M3 W] l [_v $dev M3 L] fingers $f sd_top {n1 n2}] \
        [dict create w [_v $dev MB7 W] l [_v $dev MB7 L] fingers $f7]]] {}]
    # n loads under the n cascodes
    dict set g nload [list mirror [list type n w [_v $dev M7 W] l [_v $dev M7 L] wc [_v $dev M5 W] lc [_v $dev M5 L] \
        ratios {1 1} order [ota_two_branch [_v $dev M7 m]] orderc [ota_two_branch [_v $dev M5 m] 2] nd 0 \
        s vss g vcmfb gc vbnc b vss dprefix nd xprefix nx prefix L] {nd0 outn nd1 outp nx0 n3 nx1 n4}]
    # bias: MB0/MB1/MB8 common centroid, the diodes MB4 and MB10 above
    set bo [mirror_order [list [_v $dev MB0 m] [_v $dev MB1 m] [_v $dev MB8 m]] 1]
    set bf [mirror_fingers $bo iref {iref vbpt vbpc} {vss vss vss}]
    set names {MB0 MB1 MB8}
    set fb {}
    foreach fi $bf br $bo { lappend fb [concat $fi [lindex $names $br]] }
    set rowsb [list [dict create w [_v $dev MB0 W] l [_v $dev MB0 L] fingers $fb]]
    foreach {n gnet} {MB4 vbnc MB10 vbn} {
        set ff {}
        for {set i 0} {$i < [_v $dev $n m]} {incr i} {
            lappend ff [expr {$i % 2 ? [list $gnet $gnet vss $n] : [list $gnet vss $gnet $n]}]
        }
        lappend rowsb [dict create w [_v $dev $n W] l [_v $dev $n L] fingers $ff]
    }
    dict set g bias [list mosgroup [list type n body vss prefix B rows $rowsb] {}]
    # CMFB switches: two chains, the P half left of the centre, N right; the
    # clocks' strips and tracks between the rows, the switched nets' tracks
    # outside, the DC node (vbn, vcm) of each row nearest: a clock track
    # beside one side's track put 2 fF on it and 0.2 fF on the other's
    # (charge injection into C2: 20 mV more output CM error)
    set sw [_v $dev S1 W]; set sl [_v $dev S1 L]
    dict set g sw [list mosgroup [list type n body vss prefix S rows [list \
        [dict create w $sw l $sl fingers {{ph2 vcmfb c2pb S7} {ph1 c2pb vbn S3} {ph1 vbn c2nb S4} {ph2 c2nb vcmfb S8}} \
            order {ph1 ph2 vbn c2pb c2nb vcmfb}] \
        [dict create w $sw l $sl fingers {{ph2 outp c2pt S5} {ph1 c2pt vcm S1} {ph1 vcm c2nt S2} {ph2 c2nt outn S6}} \
            gates_bottom {ph1 ph2} sd_top {outp c2pt vcm c2nt outn} order {ph1 ph2 vcm c2pt c2nt outp outn}]]] {}]
    # capacitors: C1 shares its top plate (vcmfb); each C2 is a capacitor of its own
    set cw [_v $dev C1P W]
    dict set g c1 [list mimratio [list w $cw l [_v $dev C1P L] caps [list outp [_v $dev C1P m] outn [_v $dev C1N m]] \
        top vcmfb dummy vss prefix C1] {}]
    dict set g c2n [list mimratio [list w $cw l [_v $dev C2N L] caps [list c2nb [_v $dev C2N m]] top c2nt dummy vss prefix C2N] {}]
    dict set g c2p [list mimratio [list w $cw l [_v $dev C2P L] caps [list c2pb [_v $dev C2P m]] top c2pt dummy vss prefix C2P] {}]
    return $g
}

# Draw one group at translation (dx, dy), labels off; returns its result
# dict with the map applied to tracks and netlist lines
proc norgen::ota_draw_group {plan dx dy} {
    lassign $plan kind params map
    set res [quiet [list 1 0 $dx 0 1 $dy] [list ${kind}_draw $params]]
    if {[dict exists $res tracks]} {
        set t [dict create]
        dict for {n ys} [dict get $res tracks] {
            set nn [expr {[dict exists $map $n] ? [dict get $map $n] : $n}]
            foreach y $ys { dict lappend t $nn $y }
        }
        dict set res tracks $t
    }
    set lines {}
    foreach l [dict get $res lines] {
        if {[string index $l 0] eq "*"} { lappend lines $l; continue }
        set toks [split $l " "]
        set nt [lindex $toks 0]
        foreach tk [lrange $toks 1 end] {
            lappend nt [expr {[dict exists $map $tk] ? [dict get $map $tk] : $tk}]
        }
        lappend lines [join $nt " "]
    }
    dict set res lines $lines
    return $res
}

# the extent a group takes in the floorplan: its bbox, the n-well of a pMOS
# ring, its tracks' ends and (MiM) the top plate's stack on `topside`
proc norgen::ota_extent {kind params res topside} {
    lassign [dict get $res bbox] x0 y0 x1 y1
    if {[dict exists $res xleft]} {
        set x0 [expr {min($x0, [dict get $res xleft])}]
        set x1 [expr {max($x1, [dict get $res xright])}]
    }
    if {$kind in {mirror diffpair mosgroup} && [dict get $params type] eq "p"} {
        set e [expr {[rule nwell_mvtap_enc] - [rule gr_m1_ext]}]
        set x0 [expr {$x0 - $e}]; set y0 [expr {$y0 - $e}]; set x1 [expr {$x1 + $e}]; set y1 [expr {$y1 + $e}]
    }
    if {$kind eq "mimratio"} {
        set o [expr {[rule ota_top_off] + [rule m3_pad]}]
        if {$topside eq "L"} { set x0 [expr {$x0 - $o}] } else { set x1 [expr {$x1 + $o}] }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc norgen::ota_draw {params} {
    variable labels_on
    set p [ota_check $params]
    set groups [ota_groups $p]
    set top [magic::cellname list self]
    # dry run of every group in a scratch cell: its extent at the origin, in
    # the OTA's own coordinates (the caller's placement set aside, so the
    # plan below composes with it when the groups are drawn)
    variable xform
    set caller_xform $xform
    set xform {1 0 0 0 1 0}
    set ext [dict create]
    magic::load _ota_scratch -silent
    set mimside {c1 R c2n L c2p L}
    dict for {name plan} $groups {
        set res [ota_draw_group $plan 0 0]
        set side [expr {[dict exists $mimside $name] ? [dict get $mimside $name] : ""}]
        dict set ext $name [ota_extent [lindex $plan 0] [lindex $plan 1] $res $side]
    }
    magic::load $top -silent
    magic::cellname delete _ota_scratch
    set xform $caller_xform

    # placement: the MOS groups stacked, centred on x = 0; under them C2N
    # left and C1 right, C2P under C2N
    set gap [rule ota_gap]
    set place [dict create]
    set ycur 0.0
    foreach name {tail pair pcas nload bias sw} {
        lassign [dict get $ext $name] x0 y0 x1 y1
        set dx [g [expr {-round(($x0 + $x1) / 2.0 / 0.01) * 0.01}]]
        set dy [g [expr {$ycur - $y1}]]
        dict set place $name [list $dx $dy]
        set ycur [expr {$dy + $y0 - $gap}]
    }
    lassign [dict get $ext c2n] ax0 ay0 ax1 ay1
    lassign [dict get $ext c1] bx0 by0 bx1 by1
    set dxa [g [expr {-$gap/2.0 - $ax1}]]
    set dxb [g [expr {$gap/2.0 - $bx0}]]
    dict set place c2n [list $dxa [g [expr {$ycur - $ay1}]]]
    dict set place c1 [list $dxb [g [expr {$ycur - $by1}]]]
    set ycap [expr {$ycur - $ay1 + $ay0 - $gap}]
    lassign [dict get $ext c2p] cx0 cy0 cx1 cy1
    dict set place c2p [list [g [expr {-$gap/2.0 - $cx1}]] [g [expr {$ycap - $cy1}]]]

    if {[info exists ::env(NORGEN_DEBUG)]} { dict for {k v} $place { puts "ota: $k at $v extent [dict get $ext $k]" } }
    # draw for real
    set res [dict create]
    set lines {}
    set xl 1e9; set xr -1e9; set ylo 1e9; set yhi -1e9
    dict for {name plan} $groups {
        lassign [dict get $place $name] dx dy
        # the group's result back in the OTA's own coordinates (the wiring
        # below is drawn in them, under the caller's placement)
        set r [ota_local [ota_draw_group $plan $dx $dy] $caller_xform]
        dict set res $name $r
        lappend lines {*}[dict get $r lines]
        lassign [dict get $ext $name] x0 y0 x1 y1
        set xl [expr {min($xl, $x0 + $dx)}]; set xr [expr {max($xr, $x1 + $dx)}]
        set ylo [expr {min($ylo, $y0 + $dy)}]; set yhi [expr {max($yhi, $y1 + $dy)}]
    }

    # the schematic names the arrays' dummy units (CD, both plates on vss)
    set nd 0
    foreach l $lines { if {[regexp {^X\S+ vss vss sky130_fd_pr__cap_mim_m3_1 } $l]} { incr nd } }
    set dev [dict get $p dev]
    if {$nd != [dict get $dev CD m]} {
        error "norgen::ota: the schematic's CD m=[dict get $dev CD m] differs from the layout's $nd dummy MiM units"
    }

    # connection points of every net: {kind y xleft xright [extra]}
    #   track  metal2 track, ends at xleft/xright
    #   ring   a body ring's metal1 (bottom side), outer edges xleft/xright
    #   bus    a MiM array's metal2 bus (ends xleft/xright)
    #   mtop   a MiM array's metal5 top bar (ends xleft/xright)
    set conn [dict create]
    set body {tail vdd pair vdd pcas tail nload vss bias vss sw vss}
    dict for {name r} $res {
        set kind [lindex [dict get $groups $name] 0]
        if {$kind ne "mimratio"} {
            dict for {n ys} [dict get $r tracks] {
                foreach y $ys { dict lappend conn $n [list track $y [dict get $r xleft] [dict get $r xright] $name] }
            }
            lassign [dict get $r bbox] bx0 by0 bx1 by1
            lassign [dict get $r ring_inner] ix0 iy0 ix1 iy1
            dict lappend conn [dict get $body $name] [list ring [expr {($by0 + $iy0) / 2.0}] $bx0 $bx1 $name]
        } else {
            dict for {n yb} [dict get $r buses] {
                lassign $yb y bx0 bx1
                dict lappend conn $n [list bus $y $bx0 $bx1 $name]
            }
            lassign [dict get $r topbar] y tx0 tx1 bar0 bar1
            dict lappend conn [dict get $r topnet] [list mtop $y $tx0 $tx1 $name $bar0 $bar1]
        }
    }

    # columns: side and order (nearest the groups first); vdd and vss outermost
    # the differential nets mirror or pair up between like neighbours, never
    # beside a supply column: n1 and n2 innermost on either side (the bias
    # nets vbpt and vbpc beside them), inn and inp between iref and vcm, the
    # clocks away from the CMFB's switched nets (a femtofarad of difference from the inputs to a rail is -60 dB of
    # supply rejection over the ~1 pF hold capacitor), outn and outp either
    # side of vcmfb (C1 is 103 fF: 5 fF more from one output than from the
    # other put 27 mV on the output CM), vbpc and the tail, which vbpc
    # follows, outside them
    set left  {n1 vbpt vbnc vbn c2pt c2nt c2pb c2nb iref inn inp vcm ph1 ph2 vss vdd}
    set right {n2 vbpc outn vcmfb outp tail vss}
    set pins {inp 1 inn 2 outp 3 outn 4 vdd 5 iref 6 vcm 7 ph1 8 ph2 9 vss 10}
    # a net used by one group only (and not a pin) stays inside it
    set routed {}
    dict for {n cs} $conn {
        set grps [lsort -unique [lmap c $cs {lindex $c 4}]]
        if {[llength $grps] > 1 || [dict exists $pins $n]} { lappend routed $n }
    }
    foreach n $routed {
        if {$n ni $left && $n ni $right} { error "norgen::ota: net $n has no routing column (add it to the left or right list)" }
    }
    set pitch [rule ota_col_pitch]
    set cw [rule ota_col_w]
    set rw [rule ota_rail_w]
    set col [dict create]
    foreach side {L R} nets [list $left $right] {
        set x [expr {$side eq "L" ? $xl - [rule ota_chan] : $xr + [rule ota_chan]}]
        set sg [expr {$side eq "L" ? -1 : 1}]
        foreach n $nets {
            if {$n ni $routed} continue
            set w [expr {$n in {vdd vss} ? $rw : $cw}]
            set xc [expr {$x + $sg * $w / 2.0}]
            dict set col $n,$side [list $xc $w]
            set x [expr {$x + $sg * ($w + $pitch - $cw)}]
        }
    }
    set xmin [expr {$xl - [rule ota_chan]}]; set xmax [expr {$xr + [rule ota_chan]}]
    dict for {k v} $col {
        lassign $v xc w
        set xmin [expr {min($xmin, $xc - $w/2.0)}]; set xmax [expr {max($xmax, $xc + $w/2.0)}]
    }
    set ybot [expr {$ylo - 1.0}]
    set ytop [expr {$yhi + 1.0}]

    # wire every connection point of a routed net to its column(s)
    set v2 [expr {[rule via2] / 2.0}]
    set tw [expr {[rule via1] + 2*[rule via1_menc]}]
    set span [dict create]
    foreach n $routed {
        foreach c [dict get $conn $n] {
            lassign $c kind y cx0 cx1 grp bar0 bar1
            foreach side {L R} {
                if {![dict exists $col $n,$side]} continue
                # a MiM array reaches only the channel on its own side
                if {$kind in {bus mtop} && [dict get $mimside $grp] ne $side} continue
                lassign [dict get $col $n,$side] xc w
                set xe [expr {$side eq "L" ? $cx0 : $cx1}]
                switch -- $kind {
                    track - bus {
                        paint m2 [expr {min($xc, $xe)}] [expr {$y - $tw/2.0}] [expr {max($xc, $xe)}] [expr {$y + $tw/2.0}]
                        via via2 [list [expr {$xc - $v2}] [expr {$y - $v2}] [expr {$xc + $v2}] [expr {$y + $v2}]]
                    }
                    ring {
                        wire m1 $xe $y $xc $y [rule sb_bwire]
                        via_stack $xc $y 1 3
                    }
                    mtop {
                        # metal5 bar out of the array, stack down to metal2, metal2 to the column
                        set sg [expr {$side eq "L" ? -1 : 1}]
                        set xs [expr {$xe + $sg * ([rule ota_top_off] + [rule m4_pad] / 2.0)}]
                        set xb [expr {$side eq "L" ? $bar0 : $bar1}]
                        set hm5 [expr {[rule m5_w] / 2.0}]
                        paint m5 [expr {min($xb, $xs) - $hm5}] [expr {$y - $hm5}] [expr {max($xb, $xs) + $hm5}] [expr {$y + $hm5}]
                        set h4 [expr {[rule via4] / 2.0}]
                        via via4 [list [expr {$xs - $h4}] [expr {$y - $h4}] [expr {$xs + $h4}] [expr {$y + $h4}]]
                        via_stack $xs $y 2 4
                        paint m2 [expr {min($xc, $xs)}] [expr {$y - $tw/2.0}] [expr {max($xc, $xs)}] [expr {$y + $tw/2.0}]
                        via via2 [list [expr {$xc - $v2}] [expr {$y - $v2}] [expr {$xc + $v2}] [expr {$y + $v2}]]
                    }
                }
                dict lappend span $n,$side $y
            }
        }
    }
    # the columns: from their lowest to their highest connection; pins at
    # the bottom edge (clocks, vcm, vss) and the top edge (vdd) run there
    set bottom {ph1 ph2 vcm vss}
    foreach n $routed {
        foreach side {L R} {
            if {![dict exists $col $n,$side]} continue
            if {![dict exists $span $n,$side]} { error "norgen::ota: column $n ($side) connects nothing" }
            if {[info exists ::env(NORGEN_DEBUG)]} { puts "ota: column $n $side [dict get $col $n,$side] ys [dict get $span $n,$side]" }
            lassign [dict get $col $n,$side] xc w
            set ys [dict get $span $n,$side]
            set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
            set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
            if {$n in $bottom} { set y0 $ybot }
            if {$n eq "vdd"} { set y1 $ytop }
            paint m3 [expr {$xc - $w/2.0}] $y0 [expr {$xc + $w/2.0}] $y1
            dict set col $n,$side [list $xc $w $y0 $y1]
        }
    }
    # pins on their column (at the edge for the edge pins); every other
    # routed net gets a label too, and the nets inside one group on their
    # first track, so extraction names every net as the schematic does
    dict for {n idx} $pins {
        set side [expr {[dict exists $col $n,L] ? "L" : "R"}]
        if {$n eq "vss"} { set side R }
        lassign [dict get $col $n,$side] xc w y0 y1
        set y [expr {$n in $bottom ? $y0 + 0.3 : ($n eq "vdd" ? $y1 - 0.3 : ($y0 + $y1) / 2.0)}]
        if {[dict get $p ports]} { pin $n m3 $xc $y $idx }
    }
    foreach n $routed {
        if {[dict exists $pins $n]} continue
        set side [expr {[dict exists $col $n,L] ? "L" : "R"}]
        lassign [dict get $col $n,$side] xc w y0 y1
        ota_label $n m3 $xc [expr {($y0 + $y1) / 2.0}]
    }
    dict for {n cs} $conn {
        if {$n in $routed} continue
        set c [lindex $cs 0]
        if {[lindex $c 0] ne "track"} continue
        ota_label $n m2 [expr {[lindex $c 2] + 0.2}] [lindex $c 1]
    }
    set pinorder [lsort -command [list apply {{d a b} {expr {[dict get $d $a] - [dict get $d $b]}}} $pins] [dict keys $pins]]
    # cols: every routing column (net,side -> x, width, y0, y1), placed, so a
    # block that draws the OTA inside it can land on the OTA's pins
    set pcols [dict create]
    dict for {k v} $col {
        lassign $v xc w y0 y1
        lassign [xpt $xc $y0] pxc py0
        lassign [xpt $xc $y1] - py1
        dict set pcols $k [list $pxc $w [expr {min($py0, $py1)}] [expr {max($py0, $py1)}]]
    }
    return [dict create pins $pinorder lines $lines bbox [xrect $xmin $ybot $xmax $ytop] place $place cols $pcols]
}

# A group's result (placed coordinates: the caller's placement of the OTA
# composed with the group's) in the OTA's own coordinates: the caller's
# axis-parallel placement t = {a 0 c 0 e f} undone on every coordinate the
# wiring reads (tracks, track ends, ring boxes, MiM buses and bars)
proc norgen::ota_local {r t} {
    lassign $t a - c - e f
    set ux [list apply {{a c x} { expr {($x - $c) / double($a)} }} $a $c]
    set uy [list apply {{e f y} { expr {($y - $f) / double($e)} }} $e $f]
    set box [list apply {{ux uy b} {
        lassign $b x0 y0 x1 y1
        set p [{*}$ux $x0]; set q [{*}$ux $x1]; set u [{*}$uy $y0]; set v [{*}$uy $y1]
        list [expr {min($p, $q)}] [expr {min($u, $v)}] [expr {max($p, $q)}] [expr {max($u, $v)}]
    }} $ux $uy]
    if {[dict exists $r tracks]} {
        set tr [dict create]
        dict for {n ys} [dict get $r tracks] { dict set tr $n [lmap y $ys { {*}$uy $y }] }
        dict set r tracks $tr
        set xa [{*}$ux [dict get $r xleft]]; set xb [{*}$ux [dict get $r xright]]
        dict set r xleft [expr {min($xa, $xb)}]; dict set r xright [expr {max($xa, $xb)}]
        dict set r ring_inner [{*}$box [dict get $r ring_inner]]
    }
    dict set r bbox [{*}$box [dict get $r bbox]]
    if {[dict exists $r buses]} {
        set bu [dict create]
        dict for {n v} [dict get $r buses] {
            lassign $v y x0 x1
            set p [{*}$ux $x0]; set q [{*}$ux $x1]
            dict set bu $n [list [{*}$uy $y] [expr {min($p, $q)}] [expr {max($p, $q)}]]
        }
        dict set r buses $bu
        lassign [dict get $r topbar] y x0 x1 b0 b1
        set xs [lmap x [list $x0 $x1 $b0 $b1] { {*}$ux $x }]
        dict set r topbar [list [{*}$uy $y] [expr {min([lindex $xs 0], [lindex $xs 1])}] \
            [expr {max([lindex $xs 0], [lindex $xs 1])}] [expr {min([lindex $xs 2], [lindex $xs 3])}] \
            [expr {max([lindex $xs 2], [lindex $xs 3])}]]
    }
    return $r
}

# a net label that is not a port (names an internal net for extraction)
proc norgen::ota_label {net layer x y} {
    variable labels_on
    if {!$labels_on} return
    set h 0.05
    setbox [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    magic::label $net c $layer
}
