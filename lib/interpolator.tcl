# The two resistors are mirrored about the point where the node drops to the first gate,
# so that both reach the node through the same wiring.
proc dorlay::interpolator {name {given {}}} {
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params interpolator $given [kitget interpolator] [dict create \
        length {0.5 20.0} rwidth {0.3 2.0} resistor_pitch {1.0 10.0} \
        input_wn [list $wmin $wmax] input_wp [list $wmin $wmax] \
        output_wn [list $wmin $wmax] output_wp [list $wmin $wmax] l [list $lmin 1.0] \
        guard_width {0.3 2.0} guard_space {0.5 5.0}]]
    dict with p {}

    set resistor [res_cell $rwidth $length]
    set body [expr {[dict get $resistor right] - [dict get $resistor left]}]
    if {$resistor_pitch < $body + [route res_gap] - 1e-6} {
        error "interpolator: parameter 'resistor_pitch' = $resistor_pitch leaves less than [route res_gap] um between resistors [format %.3f $body] um wide"
    }
    cell_frame interpolator [list [expr {max($input_wn, $output_wn)}] [expr {max($input_wp, $output_wp)}]] {0 0} 2

    new_cell $name
    set pitch [frame column_narrow]
    set height [frame height]
    set pad [expr {[route track_end] / 2.0}]

    # columns: the node lands at the left, then the input and output inverters
    set land [on_grid [expr {0.5 * $pitch}]]
    set first [expr {1.5 * $pitch}]
    set second [expr {2.5 * $pitch}]
    set width [expr {3.0 * $pitch}]
    set drain_first [inverter $first $input_wn $l $input_wp $l]
    set drain_second [inverter $second $output_wn $l $output_wp $l]
    rails $width

    # tracks: 1 the inner node, 2 the resistor node
    set tap_second [gate_tap $second 1]
    drain_tap $drain_first 1
    track 1 [expr {$drain_first - $pad}] [expr {max($tap_second + $pad, $drain_first - $pad + [route track_min])}]
    net_label x [route track] $drain_first [track_y 1]
    set tap_first [gate_tap $first 2]
    track 2 [expr {$land - $pad}] [expr {max($tap_first + $pad, $land - $pad + [route track_min])}]

    # resistors: the node bar joins their lower heads, gap above the vddl rail
    set node_y [expr {$height + [route res_gap]}]
    set centre [expr {$node_y - [dict get $resistor bottom]}]
    set input_y [expr {$centre + [dict get $resistor top]}]
    set offset [on_grid [expr {$resistor_pitch / 2.0}]]
    set xs {}
    foreach input {in_a in_b} side {-1 1} {
        set x [expr {$land + $side * $offset}]
        lappend xs $x
        place_centre [dict get $resistor name] $x $centre
        contacts [route term_via] $x $input_y
        contacts [route term_via] $x $node_y
    }
    bar [lindex $xs 0] [lindex $xs 1] $node_y
    net_label node [route track] $land $node_y
    drop $land $node_y [track_y 2]

    # pins
    set h [expr {[frame track_h] / 2.0}]
    set reach [expr {[route track_min] / 2.0}]
    foreach input {in_a in_b} x $xs {
        bar [expr {$x - $reach}] [expr {$x + $reach}] $input_y
        pin $input [route track] [expr {$x - $pad}] [expr {$input_y - $h}] [expr {$x + $pad}] [expr {$input_y + $h}]
    }
    set half [expr {[route drain_w] / 2.0}]
    set y [track_y 2]
    pin out [route drain] [expr {$drain_second - $half}] [expr {$y - $h}] [expr {$drain_second + $half}] [expr {$y + $h}]
    rail_pins $width

    # the p+ ring, guard_space from the drawing, with the vss rail run out onto its sides
    lassign [extent] ex1 ey1 ex2 ey2
    set bx1 [expr {$ex1 - $guard_space}]
    set by1 [expr {$ey1 - $guard_space}]
    set bx2 [expr {$ex2 + $guard_space}]
    set by2 [expr {$ey2 + $guard_space}]
    guard_ring ${name}_ring [dict create width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] \
        ring $guard_width tap p net vss]
    edit $name
    place ${name}_ring $bx1 $by1
    set ring_middle [expr {$guard_width / 2.0}]
    rect [layer m1] [expr {$bx1 - $ring_middle}] 0 [expr {$bx2 + $ring_middle}] [frame rail]

    dict set p width $width
    dict set p inputs $xs
    dict set p ring [list [expr {$bx1 - $guard_width}] [expr {$by1 - $guard_width}] \
        [expr {$bx2 + $guard_width}] [expr {$by2 + $guard_width}]]
    return $p
}

# a resistor from the kit's generator, with its heads' heights and its outline's sides
# about its centre
proc dorlay::res_cell {width length} {
    variable fets
    set key [list res $width $length]
    if {[dict exists $fets $key]} {
        return [dict get $fets $key]
    }
    lassign [kitget resistor] generator options
    set name [magic::gencell_makecell $generator {*}$options w $width l $length m 1 nx 1]
    writeall force $name
    set layers [read_mag $name.mag]
    set term [route term]
    if {![dict exists $layers $term]} {
        error "$name: no terminal metal on '$term'"
    }
    set ys {}
    foreach r [dict get $layers $term] {
        lassign [to_um $r] x1 y1 x2 y2
        lappend ys [expr {0.5 * ($y1 + $y2)}]
    }
    set all {}
    foreach layer [dict keys $layers] {
        if {$layer ne "checkpaint"} {
            lappend all {*}[dict get $layers $layer]
        }
    }
    lassign [to_um [bounds $all]] ax1 ay1 ax2 ay2
    set info [dict create name $name top [tcl::mathfunc::max {*}$ys] bottom [tcl::mathfunc::min {*}$ys] \
        left $ax1 right $ax2 height [expr {$ay2 - $ay1}]]
    dict set fets $key $info
    return $info
}

# a length in um on the kit's grid
proc dorlay::on_grid {x} {
    set units [kitget units_per_um]
    return [expr {round($x * $units) / double($units)}]
}

# place a use with its centre at x y
proc dorlay::place_centre {cell x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0
}

# a horizontal bar on the track layer
proc dorlay::bar {x1 x2 y} {
    set h [expr {[frame track_h] / 2.0}]
    set pad [expr {[route track_end] / 2.0}]
    rect [route track] [expr {$x1 - $pad}] [expr {$y - $h}] [expr {$x2 + $pad}] [expr {$y + $h}]
}
