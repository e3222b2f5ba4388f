proc dorlay::buffer_params {cell given extra} {
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params $cell $given [kitget tap_buffer] [dict merge [dict create \
        wn [list $wmin $wmax] wp [list $wmin $wmax] \
        ln [list $lmin 1.0] lp [list $lmin 1.0] \
        nf [list 1 [kitget fingers_max] int]] $extra]]
    cell_frame $cell [list [expr {[dict get $p wn] / [dict get $p nf]}] [expr {[dict get $p wp] / [dict get $p nf]}]] {0 0} 1
    return $p
}

# a column of input devices whose drains sit on their own rails, so that the gate loads
# its input as an inverter's does while nothing switches
proc dorlay::dummy_column {x wn ln wp lp {fingers 1}} {
    set n [place_fet nfet $wn $ln $fingers $x [frame ndiff_top]]
    set p [place_fet pfet $wp $lp $fingers $x [frame pdiff_bottom]]
    set rail [frame rail]
    set height [frame height]
    foreach {device y} [list $n [expr {$rail / 2}] $p [expr {$height - $rail / 2}]] {
        foreach column [dict get $device sources] {
            source_strap $column $y
        }

        # the generator leaves the drain column on the contact layer alone
        source_strap [dict get $device drain] $y contact
    }
    lassign [dict get $n gate] x1 ny1 x2 ny2
    lassign [dict get $p gate] x1 py1 x2 py2
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$x - $half}] $ny1 [expr {$x + $half}] $py2
}

# buffer inverters on one track; columns is a list of input pin, column and output pin,
# and every input pin joins its columns on the track
proc dorlay::buffer_columns {p width columns} {
    dict with p {}
    set pad [expr {[route track_end] / 2.0}]
    set h [expr {[frame track_h] / 2.0}]
    set y [track_y 1]
    set half [expr {[route drain_w] / 2.0}]
    set taps {}
    foreach {input x output} $columns {
        dict lappend taps $input [gate_tap $x 1]
        set drain [inverter $x $wn $ln $wp $lp $nf]
        pin $output [route drain] [expr {$drain - $half}] [expr {$y - $h}] [expr {$drain + $half}] [expr {$y + $h}]
    }
    rails $width
    dict for {input xs} $taps {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        track 1 $x1 [expr {max($x2, $x1 + [route track_min])}]
        pin $input [route track] $x1 [expr {$y - $h}] [expr {$x1 + 2 * $pad}] [expr {$y + $h}]
    }
    rail_pins $width
    return $taps
}

proc dorlay::tap_buffer {name {given {}}} {
    set p [buffer_params tap_buffer $given {}]
    set pitch [frame column_narrow]
    set a [expr {$pitch / 2.0}]
    set b [expr {$a + $pitch}]
    set width [expr {$b + $pitch / 2.0}]
    new_cell $name
    buffer_columns $p $width [list in_n $a out_p in_p $b out_n]
    dict set p width $width
    return $p
}

# the tap buffer of one cell as the row places it: the in_n column at first and the in_p
# column pitch to its right, so that each cell output drops straight onto its own gate
proc dorlay::row_buffer {name {given {}}} {
    set p [buffer_params row_buffer $given {width {1.0 40.0} first {0.1 10.0} pitch {0.5 10.0}}]
    dict with p {}
    if {$pitch < [frame column_narrow] - 1e-6} {
        error "row_buffer: parameter 'pitch' = $pitch is below the kit's column of [frame column_narrow]"
    }
    set last [expr {$first + $pitch}]
    set margin [expr {[frame column_narrow] / 2.0}]
    if {$first < $margin - 1e-6 || $last > $width - $margin + 1e-6} {
        error "row_buffer: columns from $first to $last um do not fit a width of $width um"
    }
    new_cell $name
    buffer_columns $p $width [list in_n $first b_p in_p $last b_n]
    return $p
}
