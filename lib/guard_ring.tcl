# A closed ring of taps around a box from 0 0 to width height: substrate taps (p) on a
# ring of p+ diffusion, or well taps (n) on n+ diffusion in an n-well ring, each with
# its contacts at the kit's pitch, metal1 over the whole ring and the net's label.
proc dorlay::guard_ring {name {given {}}} {
    set p [params guard_ring $given [kitget guard_ring] [dict create \
        width {1.0 2000.0} height {1.0 2000.0} ring [list [rule tap_w] 5.0] \
        pitch [list [rule tap_pitch] 5.0] tap {{p n} {} choice} net {{} {} name}]]
    dict with p {}
    new_cell $name
    ring_paint 0 0 $width $height $ring $pitch $tap
    pin $net [layer m1] [expr {-$ring}] [expr {-$ring}] 0 0
    dict set p outline [list [expr {-$ring}] [expr {-$ring}] [expr {$width + $ring}] [expr {$height + $ring}]]
    return $p
}

# the ring's four sides on one layer, a band of width w centred on the ring's middle line
proc dorlay::ring_band {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

proc dorlay::ring_paint {x1 y1 x2 y2 ring pitch tap} {
    set half [expr {$ring / 2.0}]
    set xa [expr {$x1 - $half}]
    set xb [expr {$x2 + $half}]
    set ya [expr {$y1 - $half}]
    set yb [expr {$y2 + $half}]
    ring_band [layer ${tap}tap] $xa $ya $xb $yb [rule tap_w]
    ring_band [layer m1] $xa $ya $xb $yb $ring
    set strip [rule tap_strip]
    if {$strip ne ""} {
        lassign $strip layer w
        ring_band $layer $xa $ya $xb $yb $w
    }
    if {$tap eq "n"} {
        ring_band [layer well] $xa $ya $xb $yb [expr {max([rule tap_w] + 2 * [rule well_over_tap], [rule well_w])}]
    }

    # contacts at the pitch along each side; the corners are left out, because the
    # tap strip's outer edges meet there and cannot enclose a contact
    set points {}
    set nx [expr {max(2, int(($xb - $xa) / $pitch))}]
    set ny [expr {max(2, int(($yb - $ya) / $pitch))}]
    for {set i 1} {$i < $nx} {incr i} {
        set x [expr {$xa + $i * ($xb - $xa) / $nx}]
        lappend points $x $ya $x $yb
    }
    for {set i 1} {$i < $ny} {incr i} {
        set y [expr {$ya + $i * ($yb - $ya) / $ny}]
        lappend points $xa $y $xb $y
    }
    foreach {x y} $points {
        square [layer ${tap}tapc] $x $y [rule tap_contact]
        foreach name [rule tap_via] {
            contact $name $x $y
        }
    }
}
