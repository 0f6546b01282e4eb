# nswitch: thick-oxide nMOS sampling switch (sky130_fd_pr__nfet_g5v0d10v5)
# with two half-size dummies for charge-injection cancellation.
#
# Local floorplan (x along one shared diffusion, gates vertical):
#
#   |a| dummyA(gb) |a|  main(g)  |b| dummyB(gb) |b|
#
# Dummy A has both diffusions on terminal a, dummy B both on b.  The dummies
# are W/2 wide, bottom-aligned with the main device, so the diffusion steps
# in the two shared columns; the step is kept poly_diff_sp from the dummy
# gate and >= poly.7 from the main gate.  Main gate contact on top (g),
# dummy gate contacts at the bottom joined on li+metal1 (gb).  A li-only
# mv p+ ring gives the body tie (vss) so metal1 pins can leave over it.

proc norgen::nswitch_defaults {} {
    return {w 2.0 l 0.5 nf 1 a a b b g g gb gb vss vss prefix M}
}

proc norgen::nswitch_check {params} {
    set p [merge_params nswitch [nswitch_defaults] $params]
    dict with p {
        check_dim nswitch w $w [rule mv_wmin] [rule mv_wmax]
        check_dim nswitch l $l [rule mv_lmin] [rule mv_lmax]
        check_int nswitch nf $nf 1
        if {$nf != 1} { error "norgen::nswitch: parameter nf=$nf is not supported (only nf=1: one main finger between the two dummies)" }
        # dummies are w/2: they must be on grid and legal too
        set wd [expr {$w / 2.0}]
        if {[catch {check_dim nswitch w/2 $wd [rule mv_wmin]} msg]} {
            error "$msg (dummy width is w/2, so w must be >= [expr {2*[rule mv_wmin]}] on a [expr {2*[rule grid]}] um step)"
        }
        foreach n {a b g gb vss} { check_net nswitch $n [set $n] }
        # a switch: five distinct nets; a never-on device (a neutraliser's
        # coupling copy) has both gates on the body: g = gb = vss
        set off [expr {$g eq $vss && $gb eq $vss}]
        if {[llength [lsort -unique [list $a $b $g $gb $vss]]] != ($off ? 3 : 5)} {
            error "norgen::nswitch: nets a b g gb vss must be distinct (or g = gb = vss: never on), got '$a $b $g $gb $vss'"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $prefix]} {
            error "norgen::nswitch: parameter prefix='$prefix' is not a valid instance name"
        }
    }
    return $p
}

# Local geometry (pure arithmetic, no painting) shared by the draw proc and
# by the block, which needs terminal positions before it places a switch.
proc norgen::nswitch_geom {p} {
    dict with p {}
    set W $w
    set L $l
    set wd [expr {$W / 2.0}]
    set c  [rule licon]
    set e  [rule diff_licon_enc]
    set gs [rule licon_gate_sp]
    set pd [rule poly_diff_sp]
    set pe [rule poly_licon_enc]
    set ec [rule poly_endcap]
    set pcs [rule pc_diff_sp]

    # x positions of the three gates
    set sd_end [expr {$e + $c + $gs}]
    set sd_mid [expr {$pd + $e + $c + $gs}]
    set gA0 $sd_end;                  set gA1 [expr {$gA0 + $L}]
    set gM0 [expr {$gA1 + $sd_mid}];  set gM1 [expr {$gM0 + $L}]
    set gB0 [expr {$gM1 + $sd_mid}];  set gB1 [expr {$gB0 + $L}]
    set xe  [expr {$gB1 + $sd_end}]
    set stl [expr {$gA1 + $pd}]
    set str [expr {$gB0 - $pd}]

    set pcT0 [expr {$W + $pcs}];    set pcT1 [expr {$pcT0 + $c}]
    set pcB1 [expr {-$pcs}];        set pcB0 [expr {$pcB1 - $c}]
    # body tie ring (li only), clear of diffusion, poly and li
    set ts [rule mvdiff_tap_sp]
    set lis [rule li_sp]
    set x0 [expr {-$ts}]
    set x1 [expr {$xe + $ts}]
    set pts [rule pc_ptap_sp]
    set y0 [expr {min(-$ts, $pcB0 - $pe - [rule poly_tap_sp], $pcB0 - max($lis, $pts))}]
    set y1 [expr {max($W + $ts, $pcT1 + $pe + [rule poly_tap_sp], $pcT1 + max($lis, $pts))}]
    set inner [list $x0 $y0 $x1 $y1]
    set outer [grow $inner [rule tap_w]]
    set r [dict create]
    foreach v {W L wd c e gs pd pe ec pcs sd_end sd_mid gA0 gA1 gM0 gM1 gB0 gB1 xe stl str
               pcT0 pcT1 pcB0 pcB1 inner outer} {
        dict set r $v [set $v]
    }
    return $r
}

proc norgen::nswitch_draw {params} {
    set p [nswitch_check $params]
    dict with p {}
    set geo [nswitch_geom $p]
    dict with geo {}
    # diffusion: narrow dummy ends, full-width middle
    paint mvndiff 0 0 $stl $wd
    paint mvndiff $stl 0 $str $W
    paint mvndiff $str 0 $xe $wd

    # gates: main poly runs up to its contact, dummy polys down to theirs
    paint poly $gM0 [expr {-$ec}] $gM1 [expr {$pcT1 + $pe}]
    paint poly $gA0 [expr {$pcB0 - $pe}] $gA1 [expr {$wd + $ec}]
    paint poly $gB0 [expr {$pcB0 - $pe}] $gB1 [expr {$wd + $ec}]

    # source/drain contact columns
    set cA0 [list $e $e [expr {$e+$c}] [expr {$wd-$e}]]
    set cA1 [list [expr {$gM0-$gs-$c}] $e [expr {$gM0-$gs}] [expr {$W-$e}]]
    set cB1 [list [expr {$gM1+$gs}] $e [expr {$gM1+$gs+$c}] [expr {$W-$e}]]
    set cB0 [list [expr {$xe-$e-$c}] $e [expr {$xe-$e}] [expr {$wd-$e}]]
    foreach cr [list $cA0 $cA1 $cB1 $cB0] { licon_stack mvndc $cr y }
    # metal1 joins each dummy's outer column to the shared column
    set em [rule m1_mcon_enc]
    set mA [list [expr {$e-$em}] [expr {$e-$em}] [expr {$gM0-$gs+$em}] [expr {$wd-$e+$em}]]
    set mB [list [expr {$gM1+$gs-$em}] [expr {$e-$em}] [expr {$xe-$e+$em}] [expr {$wd-$e+$em}]]
    paintr m1 $mA
    paintr m1 $mB

    # gate contacts
    set pg [list [expr {$gM0+$pe}] $pcT0 [expr {$gM1-$pe}] $pcT1]
    licon_stack pc $pg x
    set mG [grow $pg $em]
    set pa [list [expr {$gA0+$pe}] $pcB0 [expr {$gA1-$pe}] $pcB1]
    set pb [list [expr {$gB0+$pe}] $pcB0 [expr {$gB1-$pe}] $pcB1]
    licon_stack pc $pa x
    licon_stack pc $pb x
    paint li $gA0 $pcB0 $gB1 $pcB1
    set mGB [list [expr {$gA0+$pe-$em}] [expr {$pcB0-$em}] [expr {$gB1-$pe+$em}] [expr {$pcB1+$em}]]
    paintr m1 $mGB

    # body tie ring (li only)
    lassign $inner x0 y0 x1 y1
    set outer [ring_paint $inner 1 0]

    # pins: labels on the terminal metal
    set tw [rule tap_w]
    # (labels sit on plain metal, off the contact cuts, so GDS keeps them
    # as pins)
    pin $a   m1 [expr {($gA0+$gA1)/2.0}] [expr {$wd/2.0}] 1
    pin $b   m1 [expr {($gB0+$gB1)/2.0}] [expr {$wd/2.0}] 2
    pin $g   m1 [expr {($gM0+$gM1)/2.0}] [expr {$pcT1 + $em/2.0}] 3
    pin $gb  m1 [expr {($gM0+$gM1)/2.0}] [expr {($pcB0+$pcB1)/2.0}] 4
    pin $vss li [expr {$x0 - ($tw - $c)/4.0}] [expr {($y0+$y1)/2.0}] 5

    set model sky130_fd_pr__nfet_g5v0d10v5
    set lines [list \
        [devline $prefix     [list $a $g  $b $vss] $model [list L [num $L] W [num $W]  nf 1 m 1]] \
        [devline ${prefix}DA [list $a $gb $a $vss] $model [list L [num $L] W [num $wd] nf 1 m 1]] \
        [devline ${prefix}DB [list $b $gb $b $vss] $model [list L [num $L] W [num $wd] nf 1 m 1]]]
    # terminal metal1 rectangles in placed coordinates, for block routing
    return [dict create pins [list $a $b $g $gb $vss] lines $lines \
        bbox [xrect {*}$outer] \
        ta [xrect {*}$mA] tb [xrect {*}$mB] tg [xrect {*}$mG] tgb [xrect {*}$mGB] \
        tshared_a [xrect {*}[grow $cA1 $em]] tshared_b [xrect {*}[grow $cB1 $em]]]
}
