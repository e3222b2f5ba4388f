# The resistive interpolator of both rails. Tap k drives four equal resistors from its
# group of columns, one pitch wide: two into the even node 2k and one into each of the
# odd nodes 2k - 1 and 2k + 1, which it shares with its neighbours. The input cell's
# and the end dummy's buffers (bin, bend) feed the dummy nodes beside b0 and b16 and one
# dummy node each of their own, so every tap buffer sees the same neighbours. Every
# node drives a sharpener, and the dummy nodes' sharpeners are held disabled.
proc dorlay::interpolator {name {given {}}} {
    variable shape
    set p [params interpolator $given [kitget interpolator] [dict create \
        pitch {3.0 20.0} input_p {0.0 20.0} input_n {0.0 20.0} length {0.5 20.0} rwidth {0.3 2.0} \
        guard_width {0.3 2.0} guard_space {0.5 5.0} even_stub {0.0 1.5} \
        order {{centroid interleaved} {} choice}]]
    dict with p {}
    set spacing [expr {$pitch / 4.0}]
    foreach {key value} [list input_p $input_p input_n $input_n] {
        if {$value < 0.5 * $spacing || $value > 3.5 * $spacing} {
            error "interpolator: parameter '$key' = $value must lie on the tap bar, from [expr {0.5 * $spacing}] to [expr {3.5 * $spacing}]"
        }
    }
    if {abs($input_n - $input_p) < 1.0} {
        error "interpolator: parameters 'input_p' and 'input_n' must be at least 1 um apart"
    }

    # the resistor and the sharpener
    set resistor [res_cell $rwidth $length]
    set sharp [sharpener interpolator_sharpener [dict create width $pitch]]
    set sharp_shape $shape
    set in_y [lindex [dict get $sharp pins in] 1]
    set enb_y [lindex [dict get $sharp pins enb] 1]
    set out_x [lindex [dict get $sharp pins out] 0]
    set out_y [lindex [dict get $sharp pins out] 1]
    set rows_height [frame height]
    set rail [frame rail]

    new_cell $name
    set half_res [expr {0.5 * [dict get $resistor height]}]
    set top_y [dict get $resistor top]
    set bottom_y [dict get $resistor bottom]
    set gap [route res_gap]
    set land [lindex [dict get $sharp pins in] 0]

    # offsets within a group, in quarters of the pitch, put on the kit's grid so that
    # every group is drawn alike
    set at [dict create]
    foreach quarter {0.5 1.0 1.5 2.0 2.5 3.0 3.5} {
        dict set at $quarter [on_grid [expr {$quarter * $spacing}]]
    }

    # where each resistor of a group sits, in quarters of the pitch; the interleaved
    # order puts the even node's pair apart, so its bar takes a second track below
    set places [dict get {
        centroid {c 0.5 a 1.5 b 2.5 d 3.5}
        interleaved {a 0.5 c 1.5 b 2.5 d 3.5}
    } $order]
    set bar_step [expr {[frame track_h] + [route track_space]}]
    set term_half [expr {[frame track_h] / 2.0}]

    # groups -2 to 17; group k starts at x(k)
    set groups {}
    for {set k -2} {$k <= 17} {incr k} {
        dict set groups $k [expr {($k + 2) * $pitch}]
    }
    set width [expr {20 * $pitch}]

    set y 0.0
    set labels {}
    set rails {}
    foreach rail_name {p n} {
        set centre [expr {$y - $gap - $half_res}]
        set tap_bar [expr {$centre + $top_y}]
        set node_bar [expr {$centre + $bottom_y}]
        set even_bar [expr {$order eq "centroid" ? $node_bar : $node_bar - $bar_step}]

        # resistors across each group in the chosen order; bin and bend have c and d only
        for {set k -1} {$k <= 17} {incr k} {
            set x0 [dict get $groups $k]
            set kinds [expr {$k == -1 || $k == 17 ? {c d} : [dict keys $places]}]
            set xs {}
            foreach kind $kinds {
                set x [expr {$x0 + [dict get $at [dict get $places $kind]]}]
                lappend xs $x
                place_centre [dict get $resistor name] $x $centre
                contacts [route term_via] $x $tap_bar
                if {$kind in {a b} && $even_bar != $node_bar} {
                    rect [route term] [expr {$x - $term_half}] [expr {$even_bar - $term_half}] \
                        [expr {$x + $term_half}] [expr {$node_bar + $term_half}]
                    contacts [route term_via] $x $even_bar
                } else {
                    contacts [route term_via] $x $node_bar
                }
            }
            # the tap's input comes down from the interpolator's top edge onto the tap bar,
            # which reaches it in every group
            set name_k [expr {$k == -1 ? "bin" : ($k == 17 ? "bend" : "b$k")}]
            set x_in [expr {$x0 + [on_grid [expr {$rail_name eq "p" ? $input_p : $input_n}]]}]
            set xs [lsort -real [lappend xs $x_in]]
            bar [expr {[lindex $xs 0]}] [expr {[lindex $xs end]}] $tap_bar
            set layer [expr {$rail_name eq "p" ? "drop" : "long"}]
            riser $layer $x_in $tap_bar 0.0
            dict set labels ${name_k}_$rail_name [list [route $layer] $x_in $layer]

            # node bars: the even node's from a to b, in the centroid order drawn as long
            # as an odd node's bar, and the odd node's from d to the next group's c
            set c_at [dict get $at [dict get $places c]]
            set d_at [dict get $at [dict get $places d]]
            if {$k >= 0 && $k <= 16} {
                if {$order eq "centroid"} {
                    bar [expr {$x0 + [dict get $at 1.0]}] [expr {$x0 + [dict get $at 3.0]}] $node_bar
                } else {
                    set ends [lsort -real [list [dict get $at [dict get $places a]] [dict get $at [dict get $places b]]]]
                    bar [expr {$x0 + [lindex $ends 0]}] [expr {$x0 + [lindex $ends 1]}] $even_bar
                }
            }
            if {$k <= 16} {
                bar [expr {$x0 + $d_at}] [expr {$x0 + $pitch + $c_at}] $node_bar
            }
        }
        bar [expr {[dict get $groups -1] - [dict get $at 0.5]}] [expr {[dict get $groups -1] + $c_at}] $node_bar
        bar [expr {[dict get $groups 17] + $d_at}] [expr {[dict get $groups 17] + $pitch + [dict get $at 0.5]}] $node_bar

        # sharpener rows sharing vss: even nodes above, odd and dummy nodes mirrored below
        set vss_y [expr {min($node_bar, $even_bar) - $gap - $rows_height}]
        # an even node's line drops over its a resistor, clear of the n rail's input
        # line, which passes over the p block near the group's middle and would couple
        # into the p rail's even nodes
        set nodes {}
        for {set k 0} {$k <= 16} {incr k} {
            lappend nodes [expr {2 * $k}] even [expr {[dict get $groups $k] + [dict get $at [dict get $places a]]}]
        }
        for {set k -2} {$k <= 16} {incr k} {
            set node [expr {$k == -2 ? "in" : ($k == -1 ? "lo" : ($k == 16 ? "hi" : 2 * $k + 1))}]
            lappend nodes $node odd [expr {[dict get $groups $k] + $pitch}]
        }
        lappend nodes end odd [expr {[dict get $groups 17] + $pitch}]
        foreach {node row x} $nodes {
            set flip [expr {$row eq "odd"}]
            set sign [expr {$flip ? -1 : 1}]
            place interpolator_sharpener [expr {$x - $land}] $vss_y $flip
            drop $x [expr {$flip ? $node_bar : $even_bar}] [expr {$vss_y + $sign * $in_y}]

            # an even node's line runs on past its sharpener by even_stub of the odd
            # line's extra length, so that both nodes carry the same load and the odd
            # phases come out halfway
            if {!$flip && $even_stub > 0} {
                set w [expr {[route drop_w] / 2.0}]
                set stub_end [on_grid [expr {$vss_y + $in_y - 2.0 * $in_y * $even_stub}]]
                rect [route drop] [expr {$x - $w}] $stub_end [expr {$x + $w}] [expr {$vss_y + $in_y}]
            }
            set enb_at [expr {$vss_y + $sign * $enb_y}]
            if {[string is integer $node]} {
                net_label n${node}_$rail_name [route track] $x [expr {$flip ? $node_bar : $even_bar}]
                dict set labels enb${node}_$rail_name [list [route track] [expr {$x - $land}] enb $enb_at]
                dict set labels s${node}_$rail_name [list [route drain] [expr {$x - $land + $out_x}] out [expr {$vss_y + $sign * $out_y}]]
            } else {
                hold_off [expr {$x - $land}] $enb_at [expr {$vss_y + $sign * ($rows_height - $rail / 2)}]
            }
        }
        lappend rails vss $vss_y vddl [expr {$vss_y + $rows_height - $rail / 2}] vddl [expr {$vss_y - $rows_height + $rail / 2}]
        set y [expr {$vss_y - $rows_height}]
    }
    set bottom $y

    # supplies: every row's rails carried to the left edge and joined by one strap a net
    set straps [supply_straps $rails $rail $width]

    # the p+ ring around the whole interpolator, its inner edge guard_space from the
    # drawing and from the top edge where the inputs come in; the vss strap runs up
    # onto the ring's top side
    lassign [extent] ex1 ey1 ex2 ey2
    set ring_box [list [expr {$ex1 - $guard_space}] [expr {$ey1 - $guard_space}] \
        [expr {$ex2 + $guard_space}] [expr {max($ey2, 0.0) + $guard_space}]]
    lassign $ring_box bx1 by1 bx2 by2
    guard_ring ${name}_ring [dict create width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] \
        ring $guard_width tap p net vss]
    edit $name
    place ${name}_ring $bx1 $by1
    set x_vss [dict get $straps vss x]
    set y_ring [expr {$by2 + $guard_width / 2.0}]
    contacts [route strap_via] $x_vss $y_ring
    set w [expr {[route strap_w] / 2.0}]
    rect [route strap] [expr {$x_vss - $w}] [dict get $straps vss top] [expr {$x_vss + $w}] $y_ring

    # pins
    set h [expr {[frame track_h] / 2.0}]
    dict for {pin entry} $labels {
        lassign $entry layer x kind yy
        switch -- $kind {
            drop - long {
                set w [expr {[route ${kind}_w] / 2.0}]
                pin $pin $layer [expr {$x - $w}] -0.3 [expr {$x + $w}] 0.0
            }
            enb {
                pin $pin $layer $x [expr {$yy - $h}] [expr {$x + 0.3}] [expr {$yy + $h}]
            }
            out {
                set w [expr {[route drain_w] / 2.0}]
                pin $pin $layer [expr {$x - $w}] [expr {$yy - $h}] [expr {$x + $w}] [expr {$yy + $h}]
            }
        }
    }
    dict set p width $width
    dict set p height [expr {-$bottom}]
    dict set p groups $groups
    dict set p ring [list [expr {$bx1 - $guard_width}] [expr {$by1 - $guard_width}] \
        [expr {$bx2 + $guard_width}] [expr {$by2 + $guard_width}]]
    dict set p vddl_strap [list [dict get $straps vddl x] [dict get $straps vddl top]]
    return $p
}

# a resistor from the kit's generator, with its terminals' heights about its centre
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
    set body [to_um [bounds [dict get $layers [layer resbody]]]]
    lassign $body bx1 by1 bx2 by2
    set all {}
    foreach layer [dict keys $layers] {
        if {$layer ne "checkpaint"} {
            lappend all {*}[dict get $layers $layer]
        }
    }
    lassign [to_um [bounds $all]] ax1 ay1 ax2 ay2
    set info [dict create name $name top [tcl::mathfunc::max {*}$ys] bottom [tcl::mathfunc::min {*}$ys] \
        height [expr {$ay2 - $ay1}]]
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

# a vertical line from the interpolator's top edge down onto a bar, on the drop layer
# or, for lines that pass the other rail's block, on the long layer
proc dorlay::riser {layer x bottom top} {
    set w [expr {[route ${layer}_w] / 2.0}]
    contacts [route ${layer}_via] $x $bottom
    rect [route $layer] [expr {$x - $w}] $bottom [expr {$x + $w}] $top
}

# a disabled sharpener's enb strapped to its row's vddl rail
proc dorlay::hold_off {x y rail_y} {
    set pad [expr {[route track_end] / 2.0}]
    set w [expr {[route strap_w] / 2.0}]
    set xs [expr {$x + $pad}]
    contacts [route hold_via] $xs $rail_y
    contacts [route hold_end_via] $xs $y
    rect [route hold] [expr {$xs - $w}] [expr {min($y, $rail_y)}] [expr {$xs + $w}] [expr {max($y, $rail_y)}]
}

# the rails at the given heights drawn across the whole width and joined at x < 1.3
# by a strap a net; returns each strap's x and top
proc dorlay::supply_straps {rails rail width} {
    set m1 [layer m1]
    set w [expr {[route strap_w] / 2.0}]
    set h [expr {$rail / 2.0}]
    set xs [dict create vss 0.3 vddl 1.0]
    set ends {}
    foreach {net y} $rails {
        rect $m1 0 [expr {$y - $h}] $width [expr {$y + $h}]
        contacts [route strap_via] [dict get $xs $net] $y
        dict lappend ends $net $y
    }
    set straps {}
    dict for {net ys} $ends {
        set x [dict get $xs $net]
        set top [tcl::mathfunc::max {*}$ys]
        rect [route strap] [expr {$x - $w}] [tcl::mathfunc::min {*}$ys] [expr {$x + $w}] $top
        pin $net [route strap] [expr {$x - $w}] [expr {$top - 0.3}] [expr {$x + $w}] $top
        dict set straps $net [dict create x $x top $top]
    }
    return $straps
}
