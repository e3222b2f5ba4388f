proc dorlay::delay_row {name {given {}}} {
    variable shape
    set p [params delay_row $given [kitget delay_row] [dict create \
        leads {0 3 int} guard_width {0.3 2.0} guard_space {0.5 5.0}]]
    dict with p {}

    # converter, leading dummies and cells share one frame, fitted to the tallest fingers
    set cell [kitget delay_cell]
    set converter [kitget level_converter]
    set latch [dict get [kitget lead_cell] latch]
    set nfinger [expr {max([dict get $cell wn] / [dict get $cell nf], [dict get $cell wln] / [dict get $cell nfl],
        [dict get $converter wn] / [dict get $cell nf], [dict get $converter latch] * [dict get $converter wn],
        $latch * [dict get $cell wn])}]
    set pfinger [expr {max([dict get $cell wp] / [dict get $cell nf], [dict get $cell wlp] / [dict get $cell nfl],
        [dict get $converter wp] / [dict get $cell nf], [dict get $converter latch] * [dict get $converter wp],
        $latch * [dict get $cell wp])}]
    set held [dict create frame_n $nfinger frame_p $pfinger]
    set cellsize [delay_cell delay_cell $held]
    set pitch [dict get $cellsize width]
    set start [dict get [level_converter level_converter $held] width]
    if {$leads > 0} {
        lead_cell lead_cell $held
    }
    set cellshape $shape

    # the tap buffer under each cell, each gate tap straight under the cell output that
    # drives it
    lassign [dict get $cellsize drops] - x_n t_n - x_p t_p
    set first [expr {$x_n - [route gate_tap]}]
    set spacing [expr {$x_p - $x_n}]
    row_buffer row_buffer [dict create width $pitch first $first pitch $spacing]
    set y_buffer [expr {-[track_y 1]}]
    set buffer_height [frame height]
    set shape $cellshape

    # the p+ ring around the whole row, its inner edge guard_space from the rails' ends
    set height [frame height]
    set cells [concat [lrepeat $leads lead_cell] [lrepeat 19 delay_cell]]
    set width [expr {$start + [llength $cells] * $pitch}]
    set ring_box [list [expr {-$guard_space}] [expr {-$buffer_height - $guard_space}] \
        [expr {$width + $guard_space}] [expr {$height + $guard_space}]]
    lassign $ring_box bx1 by1 bx2 by2
    guard_ring ${name}_ring [dict create width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] \
        ring $guard_width tap p net vss]

    new_cell $name
    set rail [frame rail]
    set m1 [layer m1]

    # level converter, leading dummies, input cell, taps 0 to 16, end dummy
    set names [list level_converter]
    place level_converter 0 0
    set x $start
    foreach cellname $cells {
        lappend names $cellname
        place $cellname $x 0
        place row_buffer $x 0 1
        foreach {ydrop xdrop} [list [track_y $t_n] $x_n [track_y $t_p] $x_p] {
            drop [expr {$x + $xdrop}] $ydrop $y_buffer
        }
        set x [expr {$x + $pitch}]
    }
    set width $x

    # rails: vss joined across, both vddl rails strapped at the ends
    set ring_x [expr {$guard_space + 0.5 * $guard_width}]
    set bottom [expr {-$buffer_height}]
    rect $m1 [expr {-$ring_x}] [expr {-$rail}] [expr {$width + $ring_x}] $rail
    rect $m1 $start $bottom [expr {$width + 0.8}] [expr {$bottom + $rail}]
    rect $m1 -0.8 [expr {$height - $rail}] 0 $height
    rect $m1 -0.8 $bottom $start [expr {$bottom + $rail}]
    rect $m1 $width [expr {$height - $rail}] [expr {$width + 0.8}] $height
    set strap [route strap]
    set w [expr {[route strap_w] / 2.0}]
    foreach x [list -0.5 [expr {$width + 0.5}]] {
        set y [expr {$height - $rail / 2}]
        set yb [expr {$bottom + $rail / 2}]
        contacts [route strap_via] $x $y
        contacts [route strap_via] $x $yb
        rect $strap [expr {$x - $w}] $yb [expr {$x + $w}] $y
    }
    place ${name}_ring $bx1 $by1

    # pins: the reference on the converter's inputs, the buffers' outputs of the input
    # cell (bin), t0 to t16 and the end dummy (bend)
    set h [expr {[frame track_h] / 2.0}]
    foreach {pin t} {ref_p 3 ref_n 2} {
        set y [track_y $t]
        pin $pin [route track] 0 [expr {$y - $h}] 0.3 [expr {$y + $h}]
    }
    set half [expr {[route drain_w] / 2.0}]
    set y [expr {$y_buffer}]
    for {set tap -1} {$tap <= 17} {incr tap} {
        set x [expr {$start + ($leads + 1 + $tap) * $pitch + $first}]
        set b [expr {$tap < 0 ? "bin" : $tap > 16 ? "bend" : "b$tap"}]
        foreach {pin xc} [list ${b}_p $x ${b}_n [expr {$x + $spacing}]] {
            set xd [drain_x $xc]
            pin $pin [route drain] [expr {$xd - $half}] [expr {$y - $h}] [expr {$xd + $half}] [expr {$y + $h}]
        }
    }
    pin vddl $m1 -0.8 [expr {$height - $rail}] 0 $height
    pin vss $m1 [expr {-$ring_x}] [expr {-$rail}] 0 $rail

    # what a block that holds the row needs: the cell pitch, where the input cell
    # starts, the tap buffers' drains within a cell, the ring and the vddl straps
    dict set p pitch $pitch
    dict set p first_cell [expr {$start + $leads * $pitch}]
    dict set p tap_p [drain_x $first]
    dict set p tap_n [drain_x [expr {$first + $spacing}]]
    dict set p tap_y $y_buffer
    dict set p ring [list [expr {$bx1 - $guard_width}] [expr {$by1 - $guard_width}] \
        [expr {$bx2 + $guard_width}] [expr {$by2 + $guard_width}]]
    dict set p vddl_strap [list -0.5 [expr {$bottom + $rail / 2}]]
    dict set p width $width
    return $p
}
