proc dorlay::tap_buffer {name {given {}}} {
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params tap_buffer $given [kitget tap_buffer] [dict create \
        wn [list $wmin $wmax] wp [list $wmin $wmax] \
        ln [list $lmin 1.0] lp [list $lmin 1.0] \
        nf [list 1 [kitget fingers_max] int] \
        width {2.9 20.0}]]
    dict with p {}
    if {$wn / $nf > [frame ndiff_top] - [frame ndiff_bottom_min] + 1e-6} {
        error "tap_buffer: parameter 'wn' = $wn does not fit the nmos row"
    }
    if {$wp / $nf > [frame pdiff_top_max] - [frame pdiff_bottom] + 1e-6} {
        error "tap_buffer: parameter 'wp' = $wp does not fit the pmos row"
    }

    new_cell $name
    set pitch [frame column]
    set a [expr {0.5 * $pitch}]
    set b [expr {1.5 * $pitch}]
    set drain_a [inverter $a $wn $ln $wp $lp $nf]
    set drain_b [inverter $b $wn $ln $wp $lp $nf]
    rails $width

    # inputs run the whole cell so the row can land on them anywhere; tracks 1 and 2
    # carry the p side, 3 and 4 the n side
    set pad [expr {[route track_end] / 2.0}]
    set in_p [gate_tap $a 1]
    set in_n [gate_tap $b 4]
    set out_n [drain_tap $drain_a 3]
    set out_p [drain_tap $drain_b 2]
    set start [expr {$in_p - $pad}]
    set end [expr {$width - $start}]
    track 1 $start $end
    track 4 $start $end
    track 3 [expr {$out_n - $pad}] $end
    track 2 [expr {$out_p - $pad}] $end

    set h [expr {[frame track_h] / 2.0}]
    foreach {pin t x1 x2} [list in_p 1 $start [expr {$start + 0.3}] in_n 4 $start [expr {$start + 0.3}] \
            out_n 3 [expr {$end - 0.3}] $end out_p 2 [expr {$end - 0.3}] $end] {
        set y [track_y $t]
        pin $pin [route track] $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    }
    rail_pins $width
    return $p
}
