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

# buffer inverters on one track; inputs is a list of input pin, column and output
# pin, and every input pin joins its columns on the track
proc dorlay::buffer_columns {p width columns} {
    dict with p {}
    set pad [expr {[route track_end] / 2.0}]
    set h [expr {[frame track_h] / 2.0}]
    set y [track_y 1]
    set half [expr {[route drain_w] / 2.0}]
    set taps {}
    foreach {input x output} $columns {
        set drain [inverter $x $wn $ln $wp $lp $nf]
        dict lappend taps $input [gate_tap $x 1]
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

# the tap buffer and the detector buffer of one cell, interleaved so that each rail's
# input joins two neighbouring columns: tap in_n, detector in_n, tap in_p, detector in_p
proc dorlay::buffer_pair {name {given {}}} {
    set p [buffer_params buffer_pair $given {width {1.0 40.0} first {0.1 10.0} pitch {0.5 5.0}}]
    dict with p {}
    if {$pitch < [frame column_narrow] - 1e-6} {
        error "buffer_pair: parameter 'pitch' = $pitch is below the kit's column of [frame column_narrow]"
    }
    set last [expr {$first + 3 * $pitch}]
    if {$first < $pitch / 2.0 - 1e-6 || $last > $width - $pitch / 2.0 + 1e-6} {
        error "buffer_pair: columns from $first to $last um do not fit a width of $width um"
    }
    new_cell $name
    set xs [lmap i {0 1 2 3} {expr {$first + $i * $pitch}}]
    lassign $xs c1 c2 c3 c4
    buffer_columns $p $width [list in_n $c1 b_p in_n $c2 d_p in_p $c3 b_n in_p $c4 d_n]
    return $p
}
