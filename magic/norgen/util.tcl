# norgen shared helpers: rule lookup, parameter checks, placement transform,
# painting in um, contact/via stacks, labels/ports and the netlist writer.

namespace eval norgen {
    # Current placement transform {a b c d e f}: x' = a*x+b*y+c, y' = d*x+e*y+f.
    # Generators draw in local coordinates; the block places primitives flat
    # by pushing a transform (no subcells, so extraction/LVS stay flat).
    variable xform {1 0 0 0 1 0}
    variable xstack {}
    # Labels are skipped while drawing a primitive inside a bigger cell.
    variable labels_on 1
}

proc norgen::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "norgen: no rule named '$name' in rules.tcl"
    }
    return [dict get $rules $name]
}

# Snap a value to the manufacturing grid (kills float noise like 0.30000004).
proc norgen::g {v} {
    set gr [rule grid]
    return [format %.3f [expr {round($v / $gr) * $gr}]]
}

# ---------------------------------------------------------------- checks ---

# Merge user parameters over defaults; unknown keys are an error.
proc norgen::merge_params {dev defaults params} {
    if {[catch {dict size $params}]} {
        error "norgen::$dev: parameters must be a Tcl dict, got '$params'"
    }
    dict for {k v} $params {
        if {![dict exists $defaults $k]} {
            error "norgen::$dev: unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $params]
}

proc norgen::check_number {dev name v} {
    if {![string is double -strict $v]} {
        error "norgen::$dev: parameter $name=$v is not a number"
    }
}

# Positive, on the 5 nm grid, within [min,max].
proc norgen::check_dim {dev name v {min ""} {max ""}} {
    check_number $dev $name $v
    if {$v <= 0} {
        error "norgen::$dev: parameter $name=$v must be positive"
    }
    set gr [rule grid]
    set n [expr {$v / $gr}]
    if {abs($n - round($n)) > 1e-6} {
        error "norgen::$dev: parameter $name=$v is off the $gr um grid"
    }
    if {$min ne "" && $v < $min - 1e-9} {
        error "norgen::$dev: parameter $name=$v is below the kit minimum $min"
    }
    if {$max ne "" && $v > $max + 1e-9} {
        error "norgen::$dev: parameter $name=$v is above the maximum $max"
    }
}

proc norgen::check_int {dev name v min {max ""}} {
    if {![string is integer -strict $v]} {
        error "norgen::$dev: parameter $name=$v is not an integer"
    }
    if {$v < $min || ($max ne "" && $v > $max)} {
        set r [expr {$max eq "" ? ">= $min" : "in $min..$max"}]
        error "norgen::$dev: parameter $name=$v must be $r"
    }
}

# Net names become SPICE node names and magic labels: keep them plain.
proc norgen::check_net {dev name v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
        error "norgen::$dev: parameter $name='$v' is not a valid net name (letter, then letters/digits/_)"
    }
}

# ------------------------------------------------------------- transform ---

proc norgen::push_xform {t} {
    variable xform
    variable xstack
    lappend xstack $xform
    # compose: new = current o t
    lassign $xform a b c d e f
    lassign $t A B C D E F
    set xform [list [expr {$a*$A + $b*$D}] [expr {$a*$B + $b*$E}] [expr {$a*$C + $b*$F + $c}] \
                    [expr {$d*$A + $e*$D}] [expr {$d*$B + $e*$E}] [expr {$d*$C + $e*$F + $f}]]
}

proc norgen::pop_xform {} {
    variable xform
    variable xstack
    set xform [lindex $xstack end]
    set xstack [lrange $xstack 0 end-1]
}

# Run cmd (a script, in the caller's scope) under transform xf with labels
# off: a block drawing a primitive inside it labels the nets itself.
proc norgen::quiet {xf cmd} {
    variable labels_on
    push_xform $xf
    set saved $labels_on
    set labels_on 0
    set r [uplevel 1 $cmd]
    set labels_on $saved
    pop_xform
    return $r
}

# Standard placements: orientation name + offset.
proc norgen::orient {o dx dy} {
    switch -- $o {
        N   { return [list 1 0 $dx 0 1 $dy] }
        S   { return [list -1 0 $dx 0 -1 $dy] }
        FN  { return [list -1 0 $dx 0 1 $dy] }
        FS  { return [list 1 0 $dx 0 -1 $dy] }
        E   { return [list 0 1 $dx -1 0 $dy] }
        W   { return [list 0 -1 $dx 1 0 $dy] }
        FE  { return [list 0 1 $dx 1 0 $dy] }
        FW  { return [list 0 -1 $dx -1 0 $dy] }
        default { error "norgen: unknown orientation $o" }
    }
}

proc norgen::xpt {x y} {
    variable xform
    lassign $xform a b c d e f
    return [list [expr {$a*$x + $b*$y + $c}] [expr {$d*$x + $e*$y + $f}]]
}

# Transform a rectangle, return normalised, grid-snapped {x0 y0 x1 y1}.
proc norgen::xrect {x0 y0 x1 y1} {
    lassign [xpt $x0 $y0] ax ay
    lassign [xpt $x1 $y1] bx by
    return [list [g [expr {min($ax,$bx)}]] [g [expr {min($ay,$by)}]] \
                 [g [expr {max($ax,$bx)}]] [g [expr {max($ay,$by)}]]]
}

# ---------------------------------------------------------------- paint ---

proc norgen::setbox {x0 y0 x1 y1} {
    lassign [xrect $x0 $y0 $x1 $y1] a b c d
    magic::box values ${a}um ${b}um ${c}um ${d}um
}

proc norgen::paint {layer x0 y0 x1 y1} {
    if {$x1 - $x0 < 1e-9 || $y1 - $y0 < 1e-9} {
        error "norgen: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    setbox $x0 $y0 $x1 $y1
    ::magic::paint $layer
}

# Rectangle grown by d on all sides.
proc norgen::grow {r d} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}

proc norgen::paintr {layer r} { paint $layer {*}$r }

# Pin label (+ port) on a wire, centred at (x,y).  The label gets a small
# area (not a point) so the GDS writer emits it on the pin purpose and a GDS
# read-back still sees a port.  Port index fixes the subckt pin order.
proc norgen::pin {net layer x y idx} {
    variable labels_on
    if {!$labels_on} return
    set h 0.05
    setbox [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    magic::label $net c $layer
    magic::port make $idx
}

# ------------------------------------------------------ contacts and vias ---

# Diffusion/tap/poly contact stack: contact region cr (already sized by
# the caller), li over it, mcon + metal1 on top when m1 is set.
# cont is the magic contact type (mvndc, mvpsc, pc ...).
# lidir: direction of the li.5 extension ("x" or "y").
proc norgen::licon_stack {cont cr lidir {m1 1}} {
    paintr $cont $cr
    set e [rule li_licon_ext]
    lassign $cr x0 y0 x1 y1
    if {$lidir eq "x"} {
        set lr [list [expr {$x0-$e}] $y0 [expr {$x1+$e}] $y1]
    } else {
        set lr [list $x0 [expr {$y0-$e}] $x1 [expr {$y1+$e}]]
    }
    paintr li $lr
    if {$m1} { mcon_stack $cr $lidir }
    return $lr
}

# mcon region on li plus metal1 enclosing it (met1.4/met1.5 in one call).
proc norgen::mcon_stack {r {dir y}} {
    paintr mcon $r
    set e [rule m1_mcon_enc]
    paintr m1 [grow $r $e]
    return [grow $r $e]
}

# Via between two metals over rectangle r (drawn, magic style cut+surround):
# name is via1/via2/via3/via4; metals grown by the rule enclosure.
proc norgen::via {name r} {
    switch -- $name {
        via1 { set lo m1; set hi m2; set e [rule via1_menc]; set e2 $e }
        via2 { set lo m2; set hi m3; set e [rule via2_menc]; set e2 $e }
        via3 { set lo m3; set hi m4; set e [rule via3_menc]; set e2 $e }
        via4 { set lo m4; set hi m5; set e [rule via4_m4enc]; set e2 [rule via4_m5enc] }
        default { error "norgen::via: unknown via $name" }
    }
    paintr $lo [grow $r $e]
    paintr $hi [grow $r $e2]
    paintr $name $r
}

# Square via stack centred at (x,y) from metal `from` (1..4) up to `to`.
# Intermediate metals get a square pad big enough for the min-area rule.
proc norgen::via_stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        set s [expr {[rule via$m] / 2.0}]
        via via$m [list [expr {$x-$s}] [expr {$y-$s}] [expr {$x+$s}] [expr {$y+$s}]]
        if {$m > $from} {
            set h [expr {[rule m${m}_pad] / 2.0}]
            paint m$m [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        }
    }
}

# Wire of width w from (x0,y0) to (x1,y1), axis-parallel.
proc norgen::wire {layer x0 y0 x1 y1 w} {
    set h [expr {$w / 2.0}]
    if {abs($y1 - $y0) < 1e-9} {
        paint $layer [expr {min($x0,$x1)-$h}] [expr {$y0-$h}] [expr {max($x0,$x1)+$h}] [expr {$y0+$h}]
    } elseif {abs($x1 - $x0) < 1e-9} {
        paint $layer [expr {$x0-$h}] [expr {min($y0,$y1)-$h}] [expr {$x0+$h}] [expr {max($y0,$y1)+$h}]
    } else {
        error "norgen::wire: $layer wire must be axis-parallel"
    }
}

# --------------------------------------------------------------- netlist ---

# A device line: name, nets, model, property dict.
proc norgen::devline {name nets model props} {
    set s "X$name [join $nets] $model"
    dict for {k v} $props { append s " $k=$v" }
    return $s
}

proc norgen::write_netlist {path cell pins lines} {
    set f [open $path w]
    puts $f "* $cell: generator netlist (norgen)"
    puts $f ".subckt $cell [join $pins]"
    foreach l $lines { puts $f $l }
    puts $f ".ends $cell"
    close $f
}

# Numbers printed the way netgen reads them back (no trailing zeros).
proc norgen::num {v} {
    set s [format %.3f $v]
    set s [string trimright [string trimright $s 0] .]
    return $s
}

# -------------------------------------------------------------- extraction ---

# C-extract the loaded top cell for simulation (not LVS form): every ground
# and coupling capacitor kept (cthresh 0), unscaled, into `outfile`
proc norgen::pex_extract {outfile} {
    magic::select top cell
    magic::extract do capacitance
    magic::extract do coupling
    magic::extract all
    magic::ext2spice lvs off
    magic::ext2spice scale off
    magic::ext2spice cthresh 0
    magic::ext2spice -o $outfile
}
