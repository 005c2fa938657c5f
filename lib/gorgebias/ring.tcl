namespace eval gorgebias {
    # n-well past its ntap ring, as around thick-oxide devices
    variable well_past_tap 0.62
}

# closed ptap ring to VSS outside the box x1 y1 x2 y2
proc gorgebias::ring_sub {x1 y1 x2 y2 {width 0.78} {net VSS}} {
    foreach {what value} [list x1 $x1 y1 $y1 x2 $x2 y2 $y2] {
        check_number "ring_sub: $what" $value
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ring_sub: the inner box $x1 $y1 $x2 $y2 is empty"
    }
    check_least "ring_sub: width" $width 0.78
    if {$net ne "VSS"} {
        error "ring_sub: the substrate is tied only to VSS, not to '$net'"
    }

    lassign [ring_frame $x1 $y1 $x2 $y2 $width psd psc] a1 b1 a2 b2
    pin $net m1 $a1 $b1 $a2 $y1
    return [list $a1 $b1 $a2 $b2]
}

# closed ntap ring tied to $net outside the box x1 y1 x2 y2, in an n-well
# that covers the box and reaches past the ring.  The box must hold the
# well's devices with their own well margin.
proc gorgebias::ring_nwell {x1 y1 x2 y2 {width 0.78} {net VDD}} {
    variable well_past_tap
    foreach {what value} [list x1 $x1 y1 $y1 x2 $x2 y2 $y2] {
        check_number "ring_nwell: $what" $value
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "ring_nwell: the inner box $x1 $y1 $x2 $y2 is empty"
    }
    check_least "ring_nwell: width" $width 0.78
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "ring_nwell: '$net' is no net name"
    }
    lassign [ring_frame $x1 $y1 $x2 $y2 $width nsd nsc] a1 b1 a2 b2
    set c1 [expr {$a1 - $well_past_tap}]
    set d1 [expr {$b1 - $well_past_tap}]
    set c2 [expr {$a2 + $well_past_tap}]
    set d2 [expr {$b2 + $well_past_tap}]
    rect nwell $c1 $d1 $c2 $d2
    pin $net m1 $a1 $b1 $a2 $y1
    return [list $c1 $d1 $c2 $d2]
}

# the four sides of a contacted ring of $width outside the box.  The
# contact area is kept 0.14 um inside the diffusion, because Magic places
# its cuts on a fixed 0.34 um lattice up to the contact area's edge.  A
# contact area under 0.5 um can miss the lattice, which leaves the metal off
# the diffusion, so no ring is narrower than 0.78 um.
proc gorgebias::ring_frame {x1 y1 x2 y2 width diffusion contact} {
    set a1 [expr {$x1 - $width}]
    set b1 [expr {$y1 - $width}]
    set a2 [expr {$x2 + $width}]
    set b2 [expr {$y2 + $width}]
    foreach {type inset} [list $diffusion 0 m1 0 $contact 0.14] {
        set c1 [expr {$a1 + $inset}]
        set d1 [expr {$b1 + $inset}]
        set c2 [expr {$a2 - $inset}]
        set d2 [expr {$b2 - $inset}]
        set e1 [expr {$x1 - $inset}]
        set f1 [expr {$y1 - $inset}]
        set e2 [expr {$x2 + $inset}]
        set f2 [expr {$y2 + $inset}]
        rect $type $c1 $d1 $c2 $f1
        rect $type $c1 $f2 $c2 $d2
        rect $type $c1 $d1 $e1 $d2
        rect $type $e2 $d1 $c2 $d2
    }
    return [list $a1 $b1 $a2 $b2]
}
