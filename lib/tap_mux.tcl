# One rail's two multiplexer trees with their decoding. Tree A selects b(c/2) from b0 to
# b15 through two 4:1 stages, tree B selects b((c+1)/2) from b0 to b16 through 4:1, 4:1
# and 2:1 stages, with b16 on its last leaf. A first-stage input is a nand of its tap and
# its two selects under the tap, followed by a driver onto its mux's output, enabled by
# the input's select. The later stages are tristate inputs on a shared node and an
# inverter, drawn together under the middle of the row.

# the trees as nested lists of their inputs; "-" is an input tied low
proc dorlay::tap_trees {} {
    set a {}
    set b {}
    for {set j 0} {$j < 4} {incr j} {
        set group [lmap i {0 1 2 3} {expr {"b[expr {4 * $j + $i}]"}}]
        lappend a $group
        lappend b $group
    }
    return [dict create a $a b [list $b {- - - {- - - b16}}]]
}

# refuse a tree whose tapped inputs lie at different depths, or whose inputs are not
# exactly the expected pins
proc dorlay::tree_check {name tree pins} {
    set depths [dict create]
    set found {}
    set walk [list apply {{walk node depth} {
        upvar depths depths found found
        if {[llength $node] == 1} {
            if {$node ne "-"} {
                dict lappend depths $depth $node
                lappend found $node
            }
            return
        }
        foreach child $node {
            {*}$walk $walk $child [expr {$depth + 1}]
        }
    }}]
    {*}$walk $walk $tree 0
    if {[dict size $depths] != 1} {
        set levels [lmap {depth inputs} $depths {expr {"[join $inputs { }] after $depth stages"}}]
        error "tap_mux: tree $name's paths do not pass the same number of stages: [join $levels {; }]"
    }
    set missing [lmap pin $pins {expr {$pin in $found ? [continue] : $pin}}]
    set extra [lmap pin $found {expr {$pin in $pins ? [continue] : $pin}}]
    set twice [lmap pin [lsort -unique $found] {expr {[llength [lsearch -all $found $pin]] > 1 ? $pin : [continue]}}]
    if {[llength $missing] || [llength $extra] || [llength $twice]} {
        set parts {}
        if {[llength $missing]} { lappend parts "missing [join $missing { }]" }
        if {[llength $extra]} { lappend parts "unknown [join $extra { }]" }
        if {[llength $twice]} { lappend parts "more than once [join $twice { }]" }
        error "tap_mux: tree $name's inputs differ from [lindex $pins 0] to [lindex $pins end]: [join $parts {, }]"
    }
    return [lindex [dict keys $depths] 0]
}

# a code bit forced in the lock mode to value, to 0 by test_first and to 1 by test_last
proc dorlay::forced_bit {out in value} {
    if {$value} {
        return [list \
            [list nand2 ${out}_v ${in}b locked] \
            [list nand2 ${out}_w tfb ${out}_v] \
            [list nand2 $out tlb ${out}_w] \
            [list inv ${out}b $out]]
    }
    return [list \
        [list nand2 ${out}_t e $in] \
        [list nand2 $out tlb ${out}_t] \
        [list inv ${out}b $out]]
}

# one-hot lines of two address bits: line i is high when hi lo equals i, and its
# complement comes with it; an inverter drives each line, because a nor's pmos stack
# could not pull a line across the row up within the period at the lock vddl
proc dorlay::one_hot {out hi lo} {
    set gates {}
    foreach i {0 1 2 3} a [list ${hi}b ${hi}b $hi $hi] b [list ${lo}b $lo ${lo}b $lo] {
        lappend gates [list nand2 ${out}${i}b $a $b] [list inv ${out}$i ${out}${i}b]
    }
    return $gates
}

# the decoding gates of one rail, in the order they are drawn
proc dorlay::tap_decode {lock_a lock_b} {
    set gates {}

    # test and lock controls
    lappend gates {inv tfb test_first} {inv tlb test_last} {nor2 testb test_first test_last}
    lappend gates {nand2 eb locked tfb} {inv e eb}
    for {set i 0} {$i <= 4} {incr i} {
        lappend gates [list inv c${i}b c$i]
    }

    # tree a address from c4 to c1
    for {set i 0} {$i < 4} {incr i} {
        lappend gates {*}[forced_bit a$i c[expr {$i + 1}] [expr {($lock_a >> $i) & 1}]]
    }

    # tree b code, bit 0 cleared by test_last so that it selects b15 there
    if {$lock_b & 1} {
        lappend gates {nand2 bkv0 c0b locked} {nand3 bk0b tlb tfb bkv0} {inv bk0 bk0b}
    } else {
        lappend gates {nand3 bk0b tlb e c0} {inv bk0 bk0b}
    }
    for {set i 1} {$i <= 4} {incr i} {
        lappend gates {*}[forced_bit bk$i c$i [expr {($lock_b >> $i) & 1}]]
    }

    # tree a selects
    lappend gates {*}[one_hot la a1 a0] {*}[one_hot ha a3 a2]
    for {set i 0} {$i < 4} {incr i} {
        lappend gates [list nand2 ga$i ha${i}b testb]
    }

    # tree b selects: the low lines turned by one when bit 0 carries, the high lines by
    # one when bits 0 to 2 carry
    lappend gates {*}[one_hot lq bk2 bk1] {*}[one_hot hq bk4 bk3]
    lappend gates {nand3 cyb bk0 bk1 bk2} {inv cy cyb}
    for {set i 0} {$i < 4} {incr i} {
        set before [expr {($i + 3) % 4}]
        lappend gates [list nand2 lu$i lq$i bk0b] [list nand2 lw$i lq$before bk0] \
            [list nand2 lb$i lu$i lw$i]
    }
    lappend gates {nand2 hb0b hq0 cyb} {inv hb0 hb0b}
    for {set i 1} {$i < 4} {incr i} {
        lappend gates [list nand2 hu$i hq$i cyb] [list nand2 hw$i hq[expr {$i - 1}] cy] \
            [list nand2 hb$i hu$i hw$i] [list inv hb${i}b hb$i]
    }
    lappend gates {nand2 sb hq3 cy} {nand2 s sb tlb} {inv sn s}
    for {set i 0} {$i < 4} {incr i} {
        lappend gates [list nand2 gb$i hb${i}b testb]
    }
    lappend gates {nand2 g4 sn tfb} {nand2 gm0 s testb}
    return $gates
}

proc dorlay::tap_mux {name {given {}}} {
    variable shape
    set lmin [kitget lmin]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params tap_mux $given [kitget tap_mux] [dict create \
        rail {{p n} {} choice} pitch {3.0 20.0} tap_x {0.0 20.0} \
        in_wn [list $wmin $wmax] in_wp [list $wmin $wmax] in_l [list $lmin 1.0] \
        en_wn [list $wmin $wmax] en_wp [list $wmin $wmax] en_l [list $lmin 1.0] \
        wn [list $wmin $wmax] wp [list $wmin $wmax] l [list $lmin 1.0] hold_w [list $wmin $wmax] \
        later_wn [list $wmin $wmax] later_wp [list $wmin $wmax] inv_wn [list $wmin $wmax] inv_wp [list $wmin $wmax] \
        out_wn [list $wmin $wmax] out_wp [list $wmin $wmax] out_l [list $lmin 4.0] out_la [list $lmin 4.0] \
        guard_width {0.3 2.0} guard_space {0.5 5.0}]]
    dict with p {}
    set detector [kitget phase_detector]
    set det_wn [dict get $detector input_wn]
    set det_wp [dict get $detector input_wp]
    set det_l [dict get $detector input_l]

    # the trees and their inputs
    set trees [tap_trees]
    set pins_a {}
    set pins_b {}
    for {set k 0} {$k <= 16} {incr k} {
        if {$k < 16} {
            lappend pins_a b$k
        }
        lappend pins_b b$k
    }
    tree_check a [dict get $trees a] $pins_a
    tree_check b [dict get $trees b] $pins_b
    if {[lindex [concat {*}[concat {*}[dict get $trees b]]] end] ne "b16"} {
        error "tap_mux: b16 must be tree b's last input"
    }

    # lock mode: rail p's tree a on b9 (code 18) and tree b on b16 (code 31), rail n's on b0
    set lock_a [expr {$rail eq "p" ? 9 : 0}]
    set lock_b [expr {$rail eq "p" ? 31 : 0}]
    set read_a [expr {$rail eq "p" ? 2 : 0}]
    set read_b [expr {$rail eq "p" ? 1 : 0}]
    set sizes [dict create wn $wn wp $wp l $l hold_w $hold_w \
        leaf [dict create in_wn $in_wn in_wp $in_wp in_l $in_l en_wn $en_wn en_wp $en_wp en_l $en_l \
            later_wn $later_wn later_wp $later_wp]]

    # rows from the top: tree a's first stage, tree b's first stage, the later stages,
    # then the decoding
    set start 2.0
    set x_tap [lmap k [lsort -integer [lmap pin $pins_b {string range $pin 1 end}]] {on_grid [expr {$start + $tap_x + $k * $pitch}]}]
    set row_a {}
    set row_b {}
    for {set j 0} {$j < 4} {incr j} {
        for {set i 0} {$i < 4} {incr i} {
            set k [expr {4 * $j + $i}]
            lappend row_a [list [list leaf xa$k b$k ga$j la$i] [lindex $x_tap $k]] \
                [list [list drive a1_$j xa$k la$i] {}]
            lappend row_b [list [list leaf xb$k b$k gb$j lb$i] [lindex $x_tap $k]] \
                [list [list drive b1_$j xb$k lb$i] {}]
        }
    }
    lappend row_a [list [list input_dummy b16] [lindex $x_tap 16]]

    # the mux of b16: its other places hold b1_4 low while s is low, or stay off
    lappend row_b [list {leaf xb16 b16 g4 s} [lindex $x_tap 16]] {{drive b1_4 xb16 s} {}} \
        {{tie vss vss} {}} {{tie vddl vddl} {}} {{drive b1_4 vddl sn} {}} \
        {{drive b1_4 vddl vss} {}} {{drive b1_4 vddl vss} {}}

    # the later stages together under the middle of the row, tree a's first
    set row_c {}
    lappend row_c [list [list leaf1 na2 a1_0 ha0 ha0b] [lindex $x_tap 5]]
    for {set j 1} {$j < 4} {incr j} {
        lappend row_c [list [list leaf1 na2 a1_$j ha$j ha${j}b] {}]
    }
    lappend row_c [list [list sized out_a na2 $out_wn $out_wp $out_la] {}]
    for {set j 0} {$j < 4} {incr j} {
        if {$j != $read_a} {
            lappend row_c [list [list sized da1_$j a1_$j $det_wn $det_wp $det_l] {}]
        }
    }
    for {set j 0} {$j < 4} {incr j} {
        lappend row_c [list [list leaf1 nb2_0 b1_$j hb$j hb${j}b] {}]
    }
    lappend row_c {{hold nb2_0 gm0} {}} [list [list sized b2_0 nb2_0 $inv_wn $inv_wp $l] {}]
    if {$read_b != 0} {
        lappend row_c [list [list sized db2_0 b2_0 $det_wn $det_wp $det_l] {}]
    }
    lappend row_c {{tie vss vss} {}} {{tie vddl vddl} {}} {{leaf1 nb2_1 vss test_first tfb} {}} \
        {{leaf1 nb2_1 vss vss vddl} {}} {{leaf1 nb2_1 vss vss vddl} {}} {{leaf1 nb2_1 b1_4 s sn} {}} \
        {{hold nb2_1 g4} {}} [list [list sized b2_1 nb2_1 $inv_wn $inv_wp $l] {}]
    if {$read_b != 1} {
        lappend row_c [list [list sized db2_1 b2_1 $det_wn $det_wp $det_l] {}]
    }

    # the 2:1 stage's first input takes its enables from copies of s and sn, because its
    # enable nmos would otherwise take the net that the second input's enable pmos takes
    lappend row_c {{leaf1 nb3 b2_1 s sn} {}} {{leaf1 nb3 b2_0 s0 s0b} {}} \
        [list [list sized out_b nb3 $out_wn $out_wp $out_l] {}]

    # pins: taps, outputs and the detector's inputs at the top, the controls at the bottom
    set pins_top [concat $pins_b [list out_a out_b a1_$read_a b2_$read_b]]
    set pins_bottom [list c0 c1 c2 c3 c4 locked test_first test_last]
    set names [dict create a1_$read_a det_a b2_$read_b det_b]

    # the frame's column, then every row placed; the decoding fills rows of the trees'
    # width below them
    set frame_n [expr {max($in_wn, $en_wn, $wn, $inv_wn, $out_wn, $det_wn, $later_wn)}]
    set frame_p [expr {max($hold_w, $in_wp, $en_wp, $wp, $inv_wp, $out_wp, $det_wp, $later_wp)}]
    fit_frame $frame_n $frame_p 1
    set least [expr {5 * [frame column_narrow]}]
    if {$pitch < $least - 1e-6} {
        error "tap_mux: parameter 'pitch' = $pitch leaves no room for a tap's leaf and its driver ([format %.4g $least] um)"
    }
    set rows {}
    set width 0.0
    foreach row [list $row_a $row_b $row_c] {
        lassign [place_gates $row $sizes $start] columns right
        lappend rows $columns
        set width [expr {max($width, $right)}]
    }
    set decode [tap_decode $lock_a $lock_b]
    lappend decode {inv s0 s} {inv s0b s0}
    while {[llength $decode]} {
        set row {}
        set fitted 0
        foreach gate $decode {
            lassign [place_gates [concat $row [list [list $gate {}]]] $sizes $start] columns right
            if {$right > $width && [llength $row]} {
                break
            }
            lappend row [list $gate {}]
            incr fitted
        }
        lassign [place_gates $row $sizes $start] columns right
        lappend rows $columns
        set decode [lrange $decode $fitted end]
    }
    set width [on_grid [expr {$width + 1.0}]]

    # rows listed from the bottom
    set rows [lreverse $rows]
    set count [llength $rows]
    lassign [tap_mux_route $rows $pins_top $pins_bottom $x_tap $width] row_points row_tracks drops most

    # each row on a frame of its own tracks; odd rows are mirrored onto the rail below
    set shapes {}
    set bases {}
    set y 0.0
    foreach plan $row_tracks {
        set most_row [tcl::mathfunc::max 1 {*}[dict values [lindex $plan 0]]]
        lappend shapes [fit_frame $frame_n $frame_p $most_row]
        lappend bases $y
        set y [expr {$y + [frame height]}]
    }
    set top $y

    # one cell a row
    foreach columns $rows plan $row_tracks index [lsearch -all $rows *] {
        lassign $plan tracks spans
        set shape [lindex $shapes $index]
        new_cell ${name}_row$index
        draw_columns $columns $tracks $width
        dict for {net t} $tracks {
            lassign [dict get $spans $net] lo
            set xs [dict get [lindex $row_points $index] $net]
            if {[dict exists $drops $net]} {
                lassign [dict get $drops $net] x low high
                if {$index >= $low && $index <= $high} {
                    lappend xs $x
                }
            }
            lassign [net_span $xs] lo hi
            track $t $lo $hi
        }
        rails $width
    }

    new_cell $name
    foreach base $bases form $shapes index [lsearch -all $rows *] {
        if {$index % 2} {
            place ${name}_row$index 0 [expr {$base + [dict get $form height]}] 1
        } else {
            place ${name}_row$index 0 $base
        }
    }

    # drops with a via at every row's track that they serve
    set w [expr {[route drop_w] / 2.0}]
    set edge 0.6
    dict for {net entry} $drops {
        lassign $entry x low high
        set levels {}
        for {set r [expr {max($low, 0)}]} {$r <= min($high, $count - 1)} {incr r} {
            set tracks [lindex $row_tracks $r 0]
            if {[dict exists $tracks $net]} {
                set form [lindex $shapes $r]
                set yt [lindex [dict get $form track] [expr {[dict get $tracks $net] - 1}]]
                set base [lindex $bases $r]
                lappend levels [expr {$r % 2 ? $base + [dict get $form height] - $yt : $base + $yt}]
            }
        }
        set y1 [tcl::mathfunc::min {*}$levels]
        set y2 [tcl::mathfunc::max {*}$levels]
        if {$low < 0} {
            set y1 [expr {-$edge}]
        }
        if {$high >= $count} {
            set y2 [expr {$top + $edge}]
        }
        foreach y $levels {
            contacts [route drop_via] $x $y
        }
        rect [route drop] [expr {$x - $w}] $y1 [expr {$x + $w}] $y2
        set label [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
        if {$low < 0} {
            pin $label [route drop] [expr {$x - $w}] [expr {-$edge}] [expr {$x + $w}] [expr {0.3 - $edge}]
        } elseif {$high >= $count} {
            pin $label [route drop] [expr {$x - $w}] [expr {$top + $edge - 0.3}] [expr {$x + $w}] [expr {$top + $edge}]
        }
    }

    # supplies joined at the left edge
    set rail [frame rail]
    set rails {}
    for {set r 0} {$r <= $count} {incr r} {
        set y [expr {$r == 0 ? $rail / 2.0 : ($r == $count ? $top - $rail / 2.0 : [lindex $bases $r])}]
        lappend rails [expr {$r % 2 ? "vddl" : "vss"}] $y
    }
    set straps [supply_straps $rails $rail $width]

    # the ring, its inner edge guard_space from the drawing, with the vss strap carried
    # down onto its lower side
    lassign [extent] ex1 ey1 ex2 ey2
    set ring_box [list [expr {$ex1 - $guard_space}] [expr {$ey1 - $guard_space}] \
        [expr {$ex2 + $guard_space}] [expr {$ey2 + $guard_space}]]
    lassign $ring_box bx1 by1 bx2 by2
    guard_ring ${name}_ring [dict create width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] \
        ring $guard_width tap p net vss]
    edit $name
    place ${name}_ring $bx1 $by1
    set x_vss [dict get $straps vss x]
    set y_ring [expr {$by1 - $guard_width / 2.0}]
    contacts [route strap_via] $x_vss $y_ring
    set w [expr {[route strap_w] / 2.0}]
    rect [route strap] [expr {$x_vss - $w}] $y_ring [expr {$x_vss + $w}] [expr {$rail / 2.0}]

    dict set p width $width
    dict set p height $top
    dict set p tracks $most
    dict set p taps $x_tap
    dict set p ring [list [expr {$bx1 - $guard_width}] [expr {$by1 - $guard_width}] \
        [expr {$bx2 + $guard_width}] [expr {$by2 + $guard_width}]]
    return $p
}

# tracks, drops and pins of the placed rows, listed from the bottom; every row above
# the first is mirrored onto its neighbour's rail
proc dorlay::tap_mux_route {rows pins_top pins_bottom x_tap width} {
    set count [llength $rows]
    set row_points {}
    set row_below {}
    foreach columns $rows {
        lassign [row_points $columns] points below
        lappend row_points $points
        lappend row_below $below
    }

    # drops: a net that more than one row takes, or a pin, runs on the drop layer; two
    # drops stand apart where their rows overlap
    set rows_of [dict create]
    foreach points $row_points index [lsearch -all $row_points *] {
        foreach net [dict keys $points] {
            if {$net ni {vss vddl}} {
                dict lappend rows_of $net $index
            }
        }
    }
    set step [expr {[route drop_w] + 0.35}]
    set drops [dict create]
    set taken {}
    foreach net [lrange $pins_top 0 [llength $x_tap]-1] x $x_tap {
        set low [tcl::mathfunc::min {*}[dict get $rows_of $net]]
        dict set drops $net [list $x $low $count]
        lappend taken [list $x $low $count]
    }
    set ordered [lsort [dict keys $rows_of]]
    foreach net $ordered {
        if {[dict exists $drops $net]} {
            continue
        }
        set in [dict get $rows_of $net]
        set low [tcl::mathfunc::min {*}$in]
        set high [tcl::mathfunc::max {*}$in]
        if {$net in $pins_bottom} {
            set low -1
        } elseif {$net in $pins_top} {
            set high $count
        } elseif {$low == $high} {
            continue
        }
        set xs {}
        foreach r $in {
            lappend xs {*}[dict get [lindex $row_points $r] $net]
        }
        set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set found ""
        for {set k 0} {$k < 2000 && $found eq ""} {incr k} {
            foreach sign {1 -1} {
                set x [on_grid [expr {$want + $sign * $k * 0.05}]]
                if {$x < 2.0 || $x > $width - 1.0} {
                    continue
                }
                set clash 0
                foreach used $taken {
                    lassign $used ux ulow uhigh
                    if {abs($ux - $x) < $step && $low <= $uhigh && $ulow <= $high} {
                        set clash 1
                        break
                    }
                }
                if {!$clash} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq ""} {
            error "tap_mux: no room for the drop of net $net"
        }
        dict set drops $net [list $found $low $high]
        lappend taken [list $found $low $high]
    }
    foreach net [concat $pins_top $pins_bottom] {
        if {![dict exists $drops $net]} {
            error "tap_mux: pin $net is on no row"
        }
    }

    # tracks of every row, with the drops in their spans
    set row_tracks {}
    set most 1
    foreach points $row_points below $row_below index [lsearch -all $row_points *] {
        set spans [dict create]
        dict for {net xs} $points {
            if {[dict exists $drops $net]} {
                lassign [dict get $drops $net] x low high
                if {$index >= $low && $index <= $high} {
                    lappend xs $x
                }
            }
            # a drop's via pad stands wider than the track's end
            lassign [net_span $xs] lo - hi
            dict set spans $net [list [expr {$lo - 0.05}] [expr {$hi + 0.05}]]
        }
        set tracks [assign_tracks $spans $below [split_step]]
        lappend row_tracks [list $tracks $spans]
        set most [expr {max($most, [tcl::mathfunc::max {*}[dict values $tracks]])}]
    }
    return [list $row_points $row_tracks $drops $most]
}
