# The phase core: the delay row above the interpolator, each tap group of the
# interpolator straight under the cell that drives it. Every tap buffer's drain is taken
# out over the middle of its pmos finger, clear of the buffer's input track and of the
# lines that drop onto it, and carried down to the interpolator: the p rail's taps on the drop layer, the n rail's on the long
# layer that passes over the p block. The line stands where the interpolator's input is,
# on the kit's grid, within 5 nm of the drain's middle. Each block keeps its own ring; a third ring
# encloses both.
proc dorlay::phase_core {name {given {}}} {
    set p [params phase_core $given [kitget phase_core] [dict create \
        gap {1.0 10.0} guard_width {0.3 2.0} guard_space {0.5 5.0}]]
    dict with p {}

    set row [delay_row delay_row]
    set pitch [dict get $row pitch]
    set interp [interpolator interpolator [dict create pitch $pitch \
        input_p [dict get $row tap_p] input_n [dict get $row tap_n]]]

    # the interpolator's group -1 under the input cell, its ring gap below the row's
    set xi [expr {[dict get $row first_cell] - [dict get $interp groups -1]}]
    lassign [dict get $row ring] rx1 ry1 rx2 ry2
    lassign [dict get $interp ring] ix1 iy1 ix2 iy2
    set yi [expr {$ry1 - $gap - $iy2}]

    # the outer ring
    set ox1 [expr {min($rx1, $xi + $ix1) - $guard_space}]
    set ox2 [expr {max($rx2, $xi + $ix2) + $guard_space}]
    set oy1 [expr {$yi + $iy1 - $guard_space}]
    set oy2 [expr {$ry2 + $guard_space}]
    guard_ring ${name}_ring [dict create width [expr {$ox2 - $ox1}] height [expr {$oy2 - $oy1}] \
        ring $guard_width tap p net vss]

    new_cell $name
    place delay_row 0 0
    place interpolator $xi $yi
    place ${name}_ring $ox1 $oy1

    # taps: drain on the drain layer down one track pitch, the via stack, the line down
    set row_pins [pins_of delay_row]
    set interp_pins [pins_of interpolator]
    set y_tap [dict get $row tap_y]
    set buffer [kitget tap_buffer]
    set y_out [expr {$y_tap - [kitget frame gap_p] - 0.5 * [dict get $buffer wp] / [dict get $buffer nf]}]
    set half [expr {[route drain_w] / 2.0}]
    set taps 0
    dict for {pin entry} $row_pins {
        if {![regexp {^(bin|b[0-9]+|bend)_(p|n)$} $pin - - rail]} {
            continue
        }
        lassign $entry - x1 - x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        if {![dict exists $interp_pins $pin]} {
            error "$name: the interpolator has no input $pin"
        }
        lassign [dict get $interp_pins $pin] - ix1 - ix2 -
        set x_in [expr {$xi + ($ix1 + $ix2) / 2.0}]
        if {abs($x_in - $x) > 0.005} {
            error "$name: the interpolator's input $pin is at x = $x_in um, its tap buffer's drain at $x um"
        }
        set x [on_grid $x_in]
        set kind [expr {$rail eq "p" ? "drop" : "long"}]
        rect [route drain] [expr {$x - $half}] $y_out [expr {$x + $half}] $y_tap
        contacts [route tap_${kind}_via] $x $y_out
        set w [expr {[route ${kind}_w] / 2.0}]
        rect [route $kind] [expr {$x - $w}] $yi [expr {$x + $w}] $y_out
        incr taps
    }
    if {$taps != 38} {
        error "$name: $taps tap buffers found in the row, not 38"
    }

    # vss: the row's ring and the interpolator's joined across the gap, at both ends;
    # the outer ring joined to the row's ring across its top
    set m1 [layer m1]
    set bar [expr {[route strap_w] / 2.0}]
    set x_left [expr {max($rx1, $xi + $ix1) + 2.0}]
    set x_right [expr {min($rx2, $xi + $ix2) - 2.0}]
    foreach x [list $x_left $x_right] {
        rect $m1 [expr {$x - $bar}] [expr {$yi + $iy2 - $guard_width}] [expr {$x + $bar}] [expr {$ry1 + $guard_width}]
        rect $m1 [expr {$x - $bar}] [expr {$ry2 - $guard_width}] [expr {$x + $bar}] [expr {$oy2 + $guard_width}]
    }

    # vddl: the row's left strap carried down into the gap and across to the
    # interpolator's strap, which comes up through its ring
    lassign [dict get $row vddl_strap] sx sy
    lassign [dict get $interp vddl_strap] tx ty
    set tx [expr {$xi + $tx}]
    set ty [expr {$yi + $ty}]
    set y_link [expr {$ry1 - $gap / 2.0}]
    set strap [route strap]
    rect $strap [expr {$sx - $bar}] [expr {$y_link - $bar}] [expr {$sx + $bar}] $sy
    rect $strap [expr {$sx - $bar}] [expr {$y_link - $bar}] [expr {$tx + $bar}] [expr {$y_link + $bar}]
    rect $strap [expr {$tx - $bar}] $ty [expr {$tx + $bar}] [expr {$y_link + $bar}]

    # pins: the row's reference, the taps that the benches lock on (b0, b9, b16), the interpolator's outputs and enables
    dict for {pin entry} $row_pins {
        if {[regexp {^(ref_[pn]|b(0|9|16)_[pn])$} $pin]} {
            lassign $entry layer x1 y1 x2 y2
            pin $pin $layer $x1 $y1 $x2 $y2
        }
    }
    dict for {pin entry} $interp_pins {
        if {[regexp {^(s|enb)[0-9]+_[pn]$} $pin]} {
            lassign $entry layer x1 y1 x2 y2
            pin $pin $layer [expr {$xi + $x1}] [expr {$yi + $y1}] [expr {$xi + $x2}] [expr {$yi + $y2}]
        }
    }
    pin vddl $strap [expr {$sx - $bar}] [expr {$y_link - $bar}] [expr {$sx + $bar}] [expr {$y_link + $bar}]
    pin vss $m1 [expr {$x_left - $bar}] [expr {$ry2 - $guard_width}] [expr {$x_left + $bar}] $ry2

    dict set p width [expr {$ox2 - $ox1 + 2 * $guard_width}]
    dict set p height [expr {$oy2 - $oy1 + 2 * $guard_width}]
    return $p
}
