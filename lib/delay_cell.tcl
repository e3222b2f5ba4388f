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
        width {5.8 20.0}]]
    dict with p {}
    if {$wn / $nf > [frame ndiff_top] - [frame ndiff_bottom_min] + 1e-6 || $wln / $nfl > [frame ndiff_top] - [frame ndiff_bottom_min] + 1e-6 || $wln > $wn} {
        error "delay_cell: parameter 'wn' = $wn or 'wln' = $wln does not fit the nmos row (wln <= wn, and each finger at most [expr {[frame ndiff_top] - [frame ndiff_bottom_min]}])"
    }
    if {$wp / $nf > [frame pdiff_top_max] - [frame pdiff_bottom] + 1e-6 || $wlp / $nfl > [frame pdiff_top_max] - [frame pdiff_bottom] + 1e-6 || $wlp > $wp} {
        error "delay_cell: parameter 'wp' = $wp or 'wlp' = $wlp does not fit the pmos row (wlp <= wp, and each finger at most [expr {[frame pdiff_top_max] - [frame pdiff_bottom]}])"
    }

    new_cell $name
    set pitch [frame column]
    set columns [lmap i {0 1 2 3} {expr {($i + 0.5) * $pitch}}]
    lassign $columns a b c d

    # switching pair, then the latch
    set drain_a [inverter $a $wn $ln $wp $lp $nf]
    set drain_b [inverter $b $wn $ln $wp $lp $nf]
    set drain_c [inverter $c $wln $lln $wlp $llp $nfl]
    set drain_d [inverter $d $wln $lln $wlp $llp $nfl]
    rails $width

    # tracks: 1 in_p then out_n, 2 out_p inside, 3 out_n inside, 4 in_n then out_p.
    # The outputs leave on the other side from their inputs, so abutted cells twist
    # the rails at every boundary and any p to n asymmetry of the drawing cancels in pairs.
    set pad [expr {[route track_end] / 2.0}]
    set in_p [gate_tap $a 1]
    set in_n [gate_tap $b 4]
    set na [drain_tap $drain_a 3]
    set nd [drain_tap $drain_d 3]
    set nc [gate_tap $c 3]
    set pb [drain_tap $drain_b 2]
    set pc [drain_tap $drain_c 2]
    set pd [gate_tap $d 2]

    set jog_n [expr {4 * $pitch + [route jog_first]}]
    set jog_p [expr {$jog_n + [route jog_pitch]}]
    jog $jog_n 1 3
    jog $jog_p 2 4

    track 1 0 [expr {max($in_p + $pad, [route track_min])}]
    track 4 0 [expr {max($in_n + $pad, [route track_min])}]
    track 3 [expr {$na - $pad}] [expr {$jog_n + $pad}]
    track 2 [expr {$pb - $pad}] [expr {$jog_p + $pad}]
    track 1 [expr {$jog_n - $pad}] $width
    track 4 [expr {$jog_p - $pad}] $width

    # pins
    set h [expr {[frame track_h] / 2.0}]
    foreach {pin t x1 x2} [list in_p 1 0 0.3 in_n 4 0 0.3 out_n 1 [expr {$width - 0.3}] $width out_p 4 [expr {$width - 0.3}] $width] {
        set y [track_y $t]
        pin $pin [route track] $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
    rail_pins $width
    return $p
}
