# The sharpener of one interpolator node: a gated inverter from the node into x, then an
# inverter to out. The node's pmos sits at the rail and the enb pmos between it and x, so
# a disabled sharpener (enb high) cuts the crowbar path while the node's two devices keep
# the biases they have when enabled; the enb nmos then holds x low and out high. Gating
# at the rail instead (a NOR) left the node's pmos without a channel when disabled and
# moved the node's delay by about 4 ps on SKY130.
proc dorlay::sharpener {name {given {}}} {
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params sharpener $given [kitget sharpener] [dict create \
        wn [list $wmin $wmax] wp [list $wmin $wmax] l [list $lmin 1.0] width {0 40.0}]]
    dict with p {}
    cell_frame sharpener [list $wn $wp] {0 0} 3

    # columns: in, enb, then the output inverter
    set pitch [frame column_narrow]
    set i [expr {$pitch / 2.0}]
    set e [expr {$i + $pitch}]
    set o [expr {$e + $pitch}]
    set natural [expr {$o + $pitch / 2.0}]
    if {$width == 0} {
        set width $natural
    }
    if {$width < $natural - 1e-6} {
        error "sharpener: parameter 'width' = $width is below the $natural um its columns take"
    }

    new_cell $name
    set rail [frame rail]
    set height [frame height]

    # in column: its pmos is the stack's half at the rail, its nmos pulls x low
    set ni [place_fet nfet $wn $l 1 $i [frame ndiff_top]]
    set pi [place_fet pfet $wp $l 1 $i [frame pdiff_bottom]]
    foreach column [dict get $ni sources] {
        source_strap $column [expr {$rail / 2}]
    }
    foreach column [dict get $pi sources] {
        source_strap $column [expr {$height - $rail / 2}]
    }
    column_gate $ni $pi $i

    # enb column: an inverter whose pmos source is the stack's middle, so that its
    # pmos passes the stack to x and its nmos holds x low
    set x_enb [inverter $e $wn $l $wp $l 1 rail none]
    variable placed
    set pe [dict get $placed p]

    # the stack's middle joins the in pmos drain to the enb pmos source
    set contact [route contact]
    set grow [route column_over]
    lassign [dict get $pi drain] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $pe sources] 0] bx1 by1 bx2 by2
    set ym [expr {0.5 * ($ay1 + $ay2)}]
    set h [expr {[rule tap_contact] / 2.0}]
    rect $contact [expr {$ax1 - $grow}] [expr {$ym - $h}] [expr {$bx2 + $grow}] [expr {$ym + $h}]
    rect $contact [expr {$ax1 - $grow}] $ay1 [expr {$ax2 + $grow}] $ay2
    rect $contact [expr {$bx1 - $grow}] $by1 [expr {$bx2 + $grow}] $by2

    # the in nmos drain reaches x on track 1
    set x_in [drain_rise $ni 1]
    set x_out [inverter $o $wn $l $wp $l 1]
    rails $width

    # tracks: 1 x, 2 enb, 3 in
    set pad [expr {[route track_end] / 2.0}]
    set tap_x [gate_tap $o 1]
    drain_tap $x_enb 1
    track 1 [expr {$x_in - $pad}] [expr {$tap_x + $pad}]
    set tap_in [gate_tap $i 3]
    set tap_enb [gate_tap $e 2]

    # the in track runs on past its gate tap to where a line from above may land,
    # between the in and enb columns
    set land [on_grid [expr {0.8 * $pitch}]]
    track 3 0 [expr {max($tap_in + $pad, $land + $pad, [route track_min])}]
    track 2 0 [expr {max($tap_enb + $pad, [route track_min])}]

    set ht [expr {[frame track_h] / 2.0}]
    foreach {pin t} {in 3 enb 2} {
        set y [track_y $t]
        pin $pin [route track] 0 [expr {$y - $ht}] 0.3 [expr {$y + $ht}]
    }
    set half [expr {[route drain_w] / 2.0}]
    set y [track_y 2]
    pin out [route drain] [expr {$x_out - $half}] [expr {$y - $ht}] [expr {$x_out + $half}] [expr {$y + $ht}]
    rail_pins $width
    dict set p width $width
    dict set p pins [dict create in [list $land [track_y 3]] enb [list 0 [track_y 2]] out [list $x_out [track_y 2]]]
    return $p
}

# the gate strap of a column whose nmos and pmos share their gate but not their drains
proc dorlay::column_gate {n p x} {
    lassign [dict get $n gate] x1 ny1 x2 ny2
    lassign [dict get $p gate] x1 py1 x2 py2
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$x - $half}] $ny1 [expr {$x + $half}] $py2
}

# an nmos drain strapped up from its contact to track t alone; returns its x
proc dorlay::drain_rise {n t} {
    set contact [route contact]
    set grow [route column_over]
    set reach [route drain_m1_min]
    lassign [dict get $n drain] x1 y1 x2 y2
    rect $contact [expr {$x1 - $grow}] [expr {min($y1, $y2 - $reach)}] [expr {$x2 + $grow}] $y2
    set xd [expr {($x1 + $x2) / 2.0}]
    set ybottom [expr {$y2 - [route drain_end]}]
    contacts [route drain_end_via] $xd $ybottom
    set half [expr {[route drain_w] / 2.0}]
    set top [expr {[track_y $t] + [frame track_h] / 2.0}]
    rect [route drain] [expr {$xd - $half}] $ybottom [expr {$xd + $half}] $top
    drain_tap $xd $t
    return $xd
}
