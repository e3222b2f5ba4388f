proc dorlay::delay_cell {name {given {}}} {
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params delay_cell $given [kitget delay_cell] [dict create \
        wn [list $wmin $wmax] wp [list $wmin $wmax] \
        ln [list $lmin 1.0] lp [list $lmin 1.0] \
        wln [list $wmin $wmax] wlp [list $wmin $wmax] \
        lln [list $lmin 2.0] llp [list $lmin 2.0] \
        nf [list 1 [kitget fingers_max] int] nfl [list 1 [kitget fingers_max] int] \
        wtrim [list 0 $wmax] frame_n [list 0 $wmax] frame_p [list 0 $wmax]]]
    dict with p {}
    if {$wtrim > 0 && $wtrim < $wmin} {
        error "delay_cell: parameter 'wtrim' = $wtrim is neither 0 nor at least $wmin"
    }
    if {$wln > $wn} {
        error "delay_cell: parameter 'wln' = $wln is wider than the switching nmos ($wn)"
    }
    if {$wlp > $wp} {
        error "delay_cell: parameter 'wlp' = $wlp is wider than the switching pmos ($wp)"
    }
    set fingers [list [expr {max($wn / $nf, $wln / $nfl, $wtrim)}] [expr {max($wp / $nf, $wlp / $nfl)}]]
    cell_frame delay_cell $fingers [list $frame_n $frame_p] 3

    new_cell $name
    set columns [cell_columns]
    lassign $columns a b c d
    set drain_a [inverter $a $wn $ln $wp $lp $nf]
    set drain_b [inverter $b $wn $ln $wp $lp $nf]
    set drain_c [inverter $c $wln $lln $wlp $llp $nfl]
    set drain_d [inverter $d $wln $lln $wlp $llp $nfl]
    set last $d
    if {$wtrim > 0} {
        set last [expr {$d + [frame column_narrow]}]
        trim_nmos $last $wtrim $ln
    }
    set width [cell_width $last]
    rails $width
    cell_tracks $width $columns [list $drain_a $drain_b $drain_c $drain_d] [gate_tap $a 3] [gate_tap $b 2]
    cell_pins $width
    dict set p width $width
    dict set p drops [cell_drops $columns]
    return $p
}

# columns of the switching pair (a: in_p to out_n, b: in_n to out_p) and the latch
# (c: out_n to out_p, d: out_p to out_n)
proc dorlay::cell_columns {{first 0}} {
    set a [expr {$first + [frame column] / 2.0}]
    set b [expr {$a + [frame column]}]
    set c [expr {$b + [frame column_narrow]}]
    set d [expr {$c + [frame column_narrow]}]
    return [list $a $b $c $d]
}

proc dorlay::cell_width {last} {
    set jog [expr {$last + [frame column_narrow] / 2.0 + [route jog_first]}]
    return [expr {$jog + [route jog_pitch]}]
}

# Tracks from the nmos side: 1 carries out_n inside the cell, 2 carries in_n, then
# out_n, 3 carries in_p, then out_p. out_p of a cell is in_p of the next, so each
# physical chain passes the two halves of the cells in turn. out_n needs a jog and a
# longer track than out_p, so out_p drops from the far track and its track starts
# as far left as in_p allows, which keeps the two outputs' wiring alike.
proc dorlay::cell_tracks {width columns drains in_p in_n} {
    lassign $columns a b c d
    lassign $drains drain_a drain_b drain_c drain_d
    set pad [expr {[route track_end] / 2.0}]
    set out_n [drain_tap $drain_a 1]
    drain_tap $drain_d 1
    gate_tap $c 1
    drain_tap $drain_b 3
    drain_tap $drain_c 3
    gate_tap $d 3
    set jog [expr {$width - [route jog_pitch]}]
    jog $jog 1 2
    set in_p_end [expr {max($in_p + $pad, [route track_min])}]
    track 3 0 $in_p_end
    track 2 0 [expr {max($in_n + $pad, [route track_min])}]
    track 3 [expr {$in_p_end + [route track_space]}] $width
    track 1 [expr {$out_n - $pad}] [expr {$jog + $pad}]
    track 2 [expr {$jog - $pad}] $width
}

proc dorlay::cell_pins {width} {
    set h [expr {[frame track_h] / 2.0}]
    foreach {pin t x1 x2} [list in_p 3 0 0.3 in_n 2 0 0.3 out_p 3 [expr {$width - 0.3}] $width out_n 2 [expr {$width - 0.3}] $width] {
        set y [track_y $t]
        pin $pin [route track] $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
    rail_pins $width
}

# where the row drops each output to its buffers: out_n from track 1 between the
# switching columns, out_p from track 3 between the latch columns
proc dorlay::cell_drops {columns} {
    lassign $columns a b c d
    return [list out_n [expr {($a + $b) / 2.0}] 1 out_p [expr {($c + $d) / 2.0}] 3]
}

# out_n carries a jog and two more columns of track than out_p, and a rail whose
# load differs from the other's turns each cell's rise and fall difference into a
# row duty error, so out_p gets the gate of a small nmos whose diffusions sit on vss
proc dorlay::trim_nmos {x w l} {
    set n [place_fet nfet $w $l 1 $x [frame ndiff_top]]
    set rail [frame rail]
    source_strap [dict get $n drain] [expr {$rail / 2}] contact
    foreach column [dict get $n sources] {
        source_strap $column [expr {$rail / 2}]
    }
    lassign [dict get $n gate] x1 y1 x2 y2
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$x - $half}] $y1 [expr {$x + $half}] [track_y 3]
    gate_tap $x 3
}
