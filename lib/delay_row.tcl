proc dorlay::delay_row {name {given {}}} {
    set p [params delay_row $given [kitget delay_row] [dict create \
        cells {21 21 int} guard_width {0.3 2.0} guard_space {0.5 5.0} lead_cell {0 0 dict}]]
    dict with p {}

    # the leaf cells at their kit sizes, a converter with a strong latch and an nmos
    # sized for the VDD-swing reference, and on kits with a weak latch a leading
    # dummy with a strong one, so that both rails reach the input cell together
    set cellsize [delay_cell delay_cell]
    set buffersize [tap_buffer tap_buffer]
    level_converter level_converter
    set lead delay_cell
    if {[dict size $lead_cell]} {
        set lead lead_cell
        level_converter $lead $lead_cell
    }
    set pitch [dict get $cellsize width]
    set half [dict get $buffersize width]
    if {abs(2 * $half - $pitch) > 1e-9} {
        error "delay_row: two tap buffers ($half um each) must fill the cell pitch of $pitch um"
    }

    new_cell $name
    set height [frame height]
    set rail [frame rail]
    set m1 [layer m1]
    set track [route track]

    # level converter, leading dummy, input cell, taps 0 to 16, end dummy
    place level_converter 0 0
    place $lead $pitch 0
    for {set k 2} {$k < $cells} {incr k} {
        place delay_cell [expr {$k * $pitch}] 0
    }

    # a tap buffer and a detector buffer under every cell but the converter
    set h [expr {[frame track_h] / 2.0}]
    set end [expr {$half - [frame column] / 2.0 - [route gate_tap] + [route track_end] / 2.0}]
    for {set k 1} {$k < $cells} {incr k} {
        set x [expr {$k * $pitch}]
        place tap_buffer $x 0 1
        place tap_buffer [expr {$x + $half}] 0 1

        # outputs of the cell down to the buffer inputs
        foreach {t offset} [list 1 [route drop_n] 4 [route drop_p]] {
            set y [track_y $t]
            drop [expr {$x + $pitch - $offset}] $t
            rect $track [expr {$x + $half - $end}] [expr {-$y - $h}] [expr {$x + $half + $end}] [expr {-$y + $h}]
        }
    }
    set width [expr {$cells * $pitch}]

    # rails: vss joined across, both vddl rails strapped at the ends
    set ring_x [expr {$guard_space + 0.2}]
    rect $m1 [expr {-$ring_x}] [expr {-$rail}] [expr {$width + $ring_x}] $rail
    rect $m1 -0.8 [expr {-$height}] $pitch [expr {-$height + $rail}]
    rect $m1 -0.8 [expr {$height - $rail}] 0 $height
    rect $m1 $width [expr {-$height}] [expr {$width + 0.8}] [expr {-$height + $rail}]
    rect $m1 $width [expr {$height - $rail}] [expr {$width + 0.8}] $height
    set strap [route strap]
    set w [expr {[route strap_w] / 2.0}]
    foreach x [list -0.5 [expr {$width + 0.5}]] {
        set y [expr {$height - $rail / 2}]
        contacts [route strap_via] $x $y
        contacts [route strap_via] $x [expr {-$y}]
        rect $strap [expr {$x - $w}] [expr {-$y}] [expr {$x + $w}] $y
    }
    ptap_ring [expr {-$ring_x}] [expr {-$height - $guard_space}] \
        [expr {$width + $ring_x}] [expr {$height + $guard_space}] $guard_width

    # pins
    foreach {pin t} {ref_p 1 ref_n 4} {
        set y [track_y $t]
        pin $pin $track 0 [expr {$y - $h}] 0.3 [expr {$y + $h}]
    }
    for {set tap 0} {$tap <= 16} {incr tap} {
        set x [expr {($tap + 3) * $pitch}]
        set outputs [list b$tap $x]
        if {$tap % 8 == 0} {
            lappend outputs d$tap [expr {$x + $half}]
        }
        # the rails twist at every cell, so the rising side alternates between tracks 2 and 3
        set twist [expr {($tap + 3) % 2 ? {p 2 n 3} : {p 3 n 2}}]
        foreach {pin x} $outputs {
            foreach {side t} $twist {
                set y [expr {-[track_y $t]}]
                pin ${pin}_$side $track [expr {$x + $end - 0.3}] [expr {$y - $h}] [expr {$x + $end}] [expr {$y + $h}]
            }
        }
    }
    pin vddl $m1 -0.8 [expr {$height - $rail}] 0 $height
    pin vss $m1 [expr {-$ring_x}] [expr {-$rail}] 0 $rail
    return $p
}
