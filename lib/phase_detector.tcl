# Two equal arbiters, b_p against b_n for early and a_p against a_n for the guard's slow.
# The mutex and the latch run on vdd, because on vddl the mutex's metastable point sat
# barely above threshold and it resolved slowly on SG13G2. The mutex and the latch's
# stacks take separate inverters (y and z) of each input, because a stack's gate load
# follows the latch's state and pulled the threshold towards the last decision.
proc dorlay::phase_detector {name {given {}}} {
    variable shape
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set width_range [list $wmin $wmax]
    set p [params phase_detector $given [kitget phase_detector] [dict create \
        input_wn $width_range input_wp $width_range input_l [list $lmin 1.0] \
        second_wn $width_range second_wp $width_range \
        mutex_wn $width_range mutex_wp $width_range \
        grant_wn $width_range grant_wp $width_range \
        stack_wn $width_range latch_wn $width_range latch_wp $width_range \
        out_wn $width_range out_wp $width_range \
        guard_width {0.3 2.0} guard_space {0.5 5.0}]]
    dict with p {}

    # the vdd row first, in its own frame
    set high_n [expr {max($mutex_wn, $grant_wn, $stack_wn, $latch_wn, $out_wn)}]
    set high_p [expr {max($mutex_wp, $grant_wp, $latch_wp, $out_wp)}]
    fit_frame $high_n $high_p 6
    set pitch [frame column_narrow]
    set span [expr {14 * $pitch}]
    set width [expr {2 * $span}]
    set high [detector_high ${name}_vdd $p $width $span]
    set high_shape $shape

    # then the vddl row of the cell itself
    fit_frame [expr {max($input_wn, $second_wn)}] [expr {max($input_wp, $second_wp)}] 4
    set low_height [frame height]
    set high_height [dict get $high_shape height]
    set rail [frame rail]

    # the p+ ring around both rows, its inner edge guard_space from the rows
    set ring_box [list [expr {-$guard_space}] [expr {-$high_height - $guard_space}] \
        [expr {$width + $guard_space}] [expr {$low_height + $guard_space}]]
    lassign $ring_box bx1 by1 bx2 by2
    guard_ring ${name}_ring [dict create width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] \
        ring $guard_width tap p net vss]

    new_cell $name
    place ${name}_vdd 0 0 1
    set taps {}
    foreach {arbiter first second} {e b_p b_n g a_p a_n} offset [list 0 $span] {
        lappend taps {*}[detector_low $p $arbiter $first $second $offset [dict get $high drops $arbiter]]
    }
    rails $width

    # rails: vss across to the ring, vddl and vdd as pins of their rows
    set m1 [layer m1]
    set ring_x [expr {$guard_space + 0.5 * $guard_width}]
    rect $m1 [expr {-$ring_x}] [expr {-$rail}] [expr {$width + $ring_x}] $rail
    pin vss $m1 [expr {-$ring_x}] [expr {-$rail}] 0 $rail
    pin vddl $m1 0 [expr {$low_height - $rail}] $width $low_height
    pin vdd $m1 0 [expr {-$high_height}] $width [expr {-$high_height + $rail}]
    place ${name}_ring $bx1 $by1

    # the inputs on their gate taps, the outputs on the vdd row's drains
    set pad [expr {[route track_end] / 2.0}]
    set h [expr {[frame track_h] / 2.0}]
    set y [track_y 1]
    foreach {input x} $taps {
        pin $input [route track] [expr {$x - $pad}] [expr {$y - $h}] [expr {$x + $pad}] [expr {$y + $h}]
    }
    set half [expr {[route drain_w] / 2.0}]
    dict for {output at} [dict get $high outputs] {
        lassign $at x y
        pin $output [route drain] [expr {$x - $half}] [expr {-$y - $h}] [expr {$x + $half}] [expr {-$y + $h}]
    }

    dict set p width $width
    dict set p height [expr {$low_height + $high_height}]
    dict set p ring [list [expr {$bx1 - $guard_width}] [expr {$by1 - $guard_width}] \
        [expr {$bx2 + $guard_width}] [expr {$by2 + $guard_width}]]
    return $p
}

# One arbiter's vddl columns at offset: y1 x1 z1 in columns 0, 2 and 4 and y2 x2 z2
# five columns on, each y and z above the vdd row column that it drives, so that no net
# of one input's three columns shares a track with the other's and both inputs are
# wired alike. Tracks: 1 the input taps, 2 x, 3 y, 4 z. drops gives the x and y of each
# net's landing in the vdd row below; returns the input pins' names and x.
proc dorlay::detector_low {p arbiter first second offset drops} {
    dict with p {}
    set pitch [frame column_narrow]
    set pad [expr {[route track_end] / 2.0}]
    set ln [kitget lmin]
    set taps {}
    foreach side {1 2} input [list $first $second] {
        set base [expr {$offset + ($side - 1) * 5 * $pitch}]
        lassign [lmap i {0 2 4} {expr {$base + ($i + 0.5) * $pitch}}] yi xi zi
        set drain_x [inverter $xi $input_wn $input_l $input_wp $input_l]
        set drain_y [inverter $yi $second_wn $ln $second_wp $ln]
        set drain_z [inverter $zi $second_wn $ln $second_wp $ln]
        set tap [gate_tap $xi 1]
        lappend taps $input $tap
        detector_stub $tap

        # x into the y and z gates
        set tap_y [gate_tap $yi 2]
        set tap_z [gate_tap $zi 2]
        drain_tap $drain_x 2
        track 2 [expr {$tap_y - $pad}] [expr {$tap_z + $pad}]

        # y and z to their drops
        foreach {net drain t} [list y$side $drain_y 3 z$side $drain_z 4] {
            lassign [dict get $drops $net] x bottom
            drain_tap $drain $t
            track $t [expr {min($x, $drain) - $pad}] [expr {max($x, $drain) + $pad}]
            drop $x [track_y $t] $bottom
            net_label ${arbiter}_$net [route track] $drain [track_y $t]
        }
        net_label ${arbiter}_x$side [route track] $drain_x [track_y 2]
    }
    return $taps
}

# The vdd row of both arbiters, each span wide: columns h1a h1b g1 ra rb, the same five
# for the second input (h2a h2b g2 sa sb), then k1 k2 out and a dummy of out's input on
# the latch's other node. h1a and h1b form the nand of y1 and h2, h2a and h2b that of y2
# and h1; ra under rb pulls o low on g2 and z1, sa under sb pulls ob low on g1 and z2.
# Tracks from the nmos side: 1 the stubs that the drops land on, 2 h1 and ob, 3 h2, 4 g1,
# 5 g2, 6 o. Returns where each drop lands and each output sits, in the coordinates of
# the row mirrored below y = 0.
proc dorlay::detector_high {name p width span} {
    dict with p {}
    set l [kitget lmin]
    set pitch [frame column_narrow]
    set pad [expr {[route track_end] / 2.0}]
    new_cell $name
    set drops {}
    set outputs {}
    foreach arbiter {e g} offset [list 0 $span] output {early slow} {
        set c [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {expr {$offset + ($i + 0.5) * $pitch}}]
        lassign $c h1a h1b g1 ra rb h2a h2b g2 sa sb k1 k2 out dummy

        # mutex and grants
        set out_h1 [nand_columns $h1a $h1b $mutex_wn $mutex_wp $l 2]
        set out_h2 [nand_columns $h2a $h2b $mutex_wn $mutex_wp $l 3]
        set drain_g1 [inverter $g1 $grant_wn $l $grant_wp $l]
        set drain_g2 [inverter $g2 $grant_wn $l $grant_wp $l]

        # stacks and latch
        set drain_o [stack_columns $ra $rb $stack_wn $l {5 1} 6]
        set drain_ob [stack_columns $sa $sb $stack_wn $l {4 1} 2]
        set drain_k1 [inverter $k1 $latch_wn $l $latch_wp $l]
        set drain_k2 [inverter $k2 $latch_wn $l $latch_wp $l]
        set drain_out [inverter $out $out_wn $l $out_wp $l]
        dummy_column $dummy $out_wn $l $out_wp $l

        # h1 to h2b and g1, h2 to h1b and g2
        detector_track 2 [list {*}$out_h1 [gate_tap $g1 2] [gate_tap $h2b 2]]
        detector_track 3 [list [gate_tap $h1b 3] {*}$out_h2 [gate_tap $g2 3]]

        # grants into the stacks
        detector_track 4 [list [drain_tap $drain_g1 4] [gate_tap $sa 4]]
        detector_track 5 [list [gate_tap $ra 5] [drain_tap $drain_g2 5]]

        # latch: ob on track 2, o on track 6
        set ob [list $drain_ob [drain_tap $drain_k1 2] [gate_tap $k2 2]]
        set o [list $drain_o [gate_tap $k1 6] [drain_tap $drain_k2 6]]
        if {$arbiter eq "e"} {
            lappend ob [gate_tap $out 2]
            lappend o [gate_tap $dummy 6]
        } else {
            lappend o [gate_tap $out 6]
            lappend ob [gate_tap $dummy 2]
        }
        detector_track 2 $ob
        detector_track 6 $o
        dict set outputs $output [list $drain_out [track_y 1]]

        # stubs that the drops land on
        foreach {net column} [list y1 $h1a z1 $rb y2 $h2a z2 $sb] {
            set x [gate_tap $column 1]
            detector_stub $x
            dict set drops $arbiter $net [list $x [expr {-[track_y 1]}]]
            pin ${arbiter}_$net [route track] [expr {$x - $pad}] [expr {[track_y 1] - [frame track_h] / 2.0}] \
                [expr {$x + $pad}] [expr {[track_y 1] + [frame track_h] / 2.0}]
        }
        foreach {net x t} [list h1 [lindex $out_h1 end] 2 h2 [lindex $out_h2 end] 3 ob $drain_ob 2 o $drain_o 6] {
            net_label ${arbiter}_$net [route track] $x [track_y $t]
        }
    }
    rails $width
    set half [expr {[route drain_w] / 2.0}]
    set h [expr {[frame track_h] / 2.0}]
    dict for {output at} $outputs {
        lassign $at x y
        pin $output [route drain] [expr {$x - $half}] [expr {$y - $h}] [expr {$x + $half}] [expr {$y + $h}]
    }
    set rail [frame rail]
    set height [frame height]
    pin vss [layer m1] 0 0 $width $rail
    pin vdd [layer m1] 0 [expr {$height - $rail}] $width $height
    return [dict create drops $drops outputs $outputs]
}

# a stub of track 1 around a contact at x, no shorter than the kit's least track
proc dorlay::detector_stub {x} {
    set half [expr {max([route track_end], [route track_min]) / 2.0}]
    track 1 [expr {$x - $half}] [expr {$x + $half}]
}

# a track through the given x positions, with room for the contacts at its ends
proc dorlay::detector_track {t xs} {
    set pad [expr {[route track_end] / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
    track $t $x1 [expr {max($x2, $x1 + [route track_min])}]
}

# A two-input nand in columns a and b: a's nmos sits on vss and b's nmos above it, so
# the stack's middle joins a's nmos drain to b's nmos source on the contact layer; both
# pmos sit on the rail. The output joins b's drain strap and a's pmos drain, which is
# strapped down to track t alone. Returns the output's x on the track, a's then b's.
proc dorlay::nand_columns {a b wn wp l t} {
    variable placed
    set na [place_fet nfet $wn $l 1 $a [frame ndiff_top]]
    set pa [place_fet pfet $wp $l 1 $a [frame pdiff_bottom]]
    set rail [frame rail]
    set height [frame height]
    foreach column [dict get $na sources] {
        source_strap $column [expr {$rail / 2}]
    }
    foreach column [dict get $pa sources] {
        source_strap $column [expr {$height - $rail / 2}]
    }
    column_gate $na $pa $a
    set out_a [drain_fall $pa $t]

    set out_b [inverter $b $wn $l $wp $l 1 none rail]
    set nb [dict get $placed n]
    stack_middle [dict get $na drain] [lindex [dict get $nb sources] 0]
    drain_tap $out_b $t
    return [list $out_a $out_b]
}

# An nmos stack in columns a and b without pmos: a's nmos on vss, b's above it, their
# gates up to the tracks in gates, b's drain strapped up to track t alone; returns that
# drain's x.
proc dorlay::stack_columns {a b wn l gates t} {
    set rail [frame rail]
    set na [place_fet nfet $wn $l 1 $a [frame ndiff_top]]
    set nb [place_fet nfet $wn $l 1 $b [frame ndiff_top]]
    foreach column [dict get $na sources] {
        source_strap $column [expr {$rail / 2}]
    }
    set half [expr {[route gate_w] / 2.0}]
    foreach device [list $na $nb] x [list $a $b] gate $gates {
        lassign [dict get $device gate] x1 y1 x2 y2
        rect [route gate] [expr {$x - $half}] $y1 [expr {$x + $half}] [track_y $gate]
    }
    stack_middle [dict get $na drain] [lindex [dict get $nb sources] 0]
    return [drain_rise $nb $t]
}

# a pmos drain strapped down from its contact to track t alone; returns its x
proc dorlay::drain_fall {device t} {
    set contact [route contact]
    set grow [route column_over]
    set reach [route drain_m1_min]
    lassign [dict get $device drain] x1 y1 x2 y2
    rect $contact [expr {$x1 - $grow}] $y1 [expr {$x2 + $grow}] [expr {max($y2, $y1 + $reach)}]
    set xd [expr {($x1 + $x2) / 2.0}]
    set ytop [expr {$y1 + [route drain_end]}]
    contacts [route drain_end_via] $xd $ytop
    set half [expr {[route drain_w] / 2.0}]
    set bottom [expr {[track_y $t] - [frame track_h] / 2.0}]
    rect [route drain] [expr {$xd - $half}] $bottom [expr {$xd + $half}] $ytop
    drain_tap $xd $t
    return $xd
}
