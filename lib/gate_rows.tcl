# Rows of static gates in the column frame. A gate is a list: its kind, then its nets
# (output first). Every gate becomes columns of one nmos and one pmos, either of which
# may be missing. A device's left terminal goes to its rail or, in a stack, to the right
# terminal of the same device in the column before it; only right terminals and gates
# reach the tracks, because a left terminal's strap would meet the gate tap of its own
# column.

namespace eval dorlay {
    variable series 0
}

proc dorlay::inner_net {} {
    variable series
    incr series
    return "_s$series"
}

# one device of a column: gate, left and right nets, width and length
proc dorlay::device {gate left right w l} {
    return [dict create gate $gate left $left right $right w $w l $l]
}

# the columns of one gate; sizes is a dict of wn wp l for logic, and leaves take theirs
# from the gate itself
proc dorlay::gate_columns {gate sizes} {
    dict with sizes {}
    set kind [lindex $gate 0]
    set nets [lrange $gate 1 end]
    switch -- $kind {
        inv {
            lassign $nets y a
            return [list [dict create n [device $a vss $y $wn $l] p [device $a vddl $y $wp $l]]]
        }
        nand2 - nand3 {
            set y [lindex $nets 0]
            set inputs [lrange $nets 1 end]
            set columns {}
            set left vss
            foreach a $inputs index [lsearch -all $inputs *] {
                set right [expr {$index == [llength $inputs] - 1 ? $y : [inner_net]}]
                lappend columns [dict create n [device $a $left $right $wn $l] p [device $a vddl $y $wp $l]]
                set left $right
            }
            return $columns
        }
        nor2 - nor3 {
            set y [lindex $nets 0]
            set inputs [lrange $nets 1 end]
            set columns {}
            set left vddl
            foreach a $inputs index [lsearch -all $inputs *] {
                set right [expr {$index == [llength $inputs] - 1 ? $y : [inner_net]}]
                lappend columns [dict create n [device $a vss $y $wn $l] p [device $a $left $right $wp $l]]
                set left $right
            }
            return $columns
        }
        leaf {
            # first-stage input: a nand of the tap, the mux's select and the input's
            # select onto a node of its own under the tap, held high while deselected
            lassign $nets node input g l
            dict with leaf {}
            set n1 [inner_net]
            set n2 [inner_net]
            return [list \
                [dict create n [device $input vss $n1 $in_wn $in_l] p [device $input vddl $node $in_wp $in_l]] \
                [dict create n [device $g $n1 $n2 $en_wn $en_l] p [device $g vddl $node $hold_w $en_l]] \
                [dict create n [device $l $n2 $node $en_wn $en_l] p [device $l vddl $node $hold_w $en_l]]]
        }
        drive {
            # the leaf's driver onto its mux's output: a deselected leaf holds its node
            # high, so only the nmos side is enabled and the pull-up is two pmos side by side
            lassign $nets node input l
            dict with leaf {}
            set n1 [inner_net]
            return [list \
                [dict create n [device $input vss $n1 $en_wn $en_l] p [device $input vddl $node $en_wp $en_l]] \
                [dict create n [device $l $n1 $node $en_wn $en_l] p [device $input vddl $node $en_wp $en_l]]]
        }
        leaf1 {
            # later stages' input, of its own size: one enable on each side
            lassign $nets node input l lb
            dict with leaf {}
            set n1 [inner_net]
            set p1 [inner_net]
            return [list \
                [dict create n [device $input vss $n1 $later_wn $in_l] p [device $input vddl $p1 $later_wp $in_l]] \
                [dict create n [device $l $n1 $node $en_wn $en_l] p [device $lb $p1 $node $en_wp $en_l]]]
        }
        input_dummy {
            # the input devices of a leaf with their drains on their own rails
            lassign $nets input
            dict with leaf {}
            return [list [dict create n [device $input vss vss $in_wn $in_l] p [device $input vddl vddl $in_wp $in_l]]]
        }
        hold {
            # holds a mux's node high while none of its inputs is enabled
            lassign $nets node gate
            return [list [dict create p [device $gate vddl $node $hold_w $l]]]
        }
        sized {
            # an inverter of its own size: output, input, wn, wp, l
            lassign $nets y a w_n w_p length
            return [list [dict create n [device $a vss $y $w_n $length] p [device $a vddl $y $w_p $length]]]
        }
        tie {
            lassign $nets net rail
            return [list [dict create tie $rail net $net]]
        }
        default {
            error "gate_columns: unknown gate kind '$kind'"
        }
    }
}

# the width a column takes: the kit's narrow column, grown by as much as its longest
# device's diffusion is wider than a minimum-length device's
proc dorlay::column_advance {column} {
    set pitch [frame column_narrow]
    set grow 0.0
    foreach side {n p} type {nfet pfet} {
        if {![dict exists $column $side]} {
            continue
        }
        set d [dict get $column $side]
        set info [fet_cell $type [dict get $d w] [dict get $d l] 1]
        set base [fet_cell $type [dict get $d w] [kitget lmin] 1]
        lassign [dict get $info diff] x1 - x2 -
        lassign [dict get $base diff] b1 - b2 -
        set grow [expr {max($grow, ($x2 - $x1) - ($b2 - $b1))}]
    }
    return [on_grid [expr {$pitch + $grow}]]
}

# x of a device's gate centre, its drain column's centre and its gate tap, for a
# column centred at x
proc dorlay::column_points {column x} {
    set points [dict create]
    foreach side {n p} type {nfet pfet} {
        if {![dict exists $column $side]} {
            continue
        }
        set d [dict get $column $side]
        set info [fet_cell $type [dict get $d w] [dict get $d l] 1]
        lassign [dict get $info gate] gx1 - gx2 -
        lassign [dict get $info drain] dx1 - dx2 -
        dict set points $side drain [expr {$x + ($dx1 + $dx2 - $gx1 - $gx2) / 2.0}]
    }
    dict set points tap [expr {$x + [route gate_tap]}]
    return $points
}

# place the gates of a row from left to right, each at the next free column or at its
# anchor; returns the columns, each with its x
proc dorlay::place_gates {gates sizes start} {
    set placed {}
    set x $start
    set previous 0.0
    foreach entry $gates {
        lassign $entry gate anchor
        set columns [gate_columns $gate $sizes]
        set first 1
        foreach column $columns {
            set advance [column_advance $column]
            set step [expr {0.5 * ($previous + $advance)}]
            if {$previous == 0.0} {
                set step [expr {0.5 * $advance}]
            }
            set x [on_grid [expr {$x + $step}]]
            if {$first && $anchor ne ""} {
                if {$anchor < $x - 1e-6} {
                    error "place_gates: gate '[lindex $gate 0] [lindex $gate 1]' anchored at $anchor um, left of the free column at $x um"
                }
                set x [on_grid $anchor]
            }
            set first 0
            dict set column x $x
            dict set column gatename [lindex $gate 1]
            lappend placed $column
            set previous $advance
        }
    }
    return [list $placed [expr {$x + 0.5 * $previous}]]
}

# the points at which each net of a row meets its track, and which nets must lie on a
# lower track than which: in a column whose nmos and pmos reach different nets on the
# same layer, the nmos's net must lie below
proc dorlay::row_points {columns} {
    set points [dict create]
    set below {}
    foreach column $columns {
        set x [dict get $column x]
        if {[dict exists $column tie]} {
            dict lappend points [dict get $column net] $x
            continue
        }
        set at [column_points $column $x]
        set gates {}
        set rights {}
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            set d [dict get $column $side]
            dict set gates $side [dict get $d gate]
            dict lappend points [dict get $d gate] [dict get $at tap]
            set right [dict get $d right]
            if {![string match _s* $right] && $right ni {vss vddl}} {
                dict set rights $side $right
                dict lappend points $right [dict get $at $side drain]
            }
        }
        foreach pair [list $gates $rights] {
            if {[dict size $pair] == 2 && [dict get $pair n] ne [dict get $pair p]} {
                lappend below [list [dict get $pair n] [dict get $pair p]]
            }
        }
    }
    dict for {net xs} $points {
        dict set points $net [lsort -unique -real $xs]
    }
    return [list $points $below]
}

# how many tracks apart two gate taps of one column must stand: one, unless the pads of
# the gate's via stack stand taller than a track pitch less the track space
proc dorlay::split_step {} {
    set tall 0.0
    foreach name [route gate_via] {
        set stack [kitget contact $name]
        set tall [expr {max($tall, [lindex [dict get $stack lower_pad] 1], [lindex [dict get $stack upper_pad] 1])}]
    }
    return [expr {[kitget frame pitch] - $tall >= [route track_space] - 1e-6 ? 1 : 2}]
}

# tracks for the nets of a row: each net on the lowest track at least split above every
# net that must lie below it, where its span meets no other; returns net -> track number
proc dorlay::assign_tracks {spans below {split 1}} {
    set order {}
    set pending [dict keys $spans]
    set placed [dict create]
    set tracks [dict create]
    while {[llength $pending]} {
        set ready {}
        foreach net $pending {
            set free 1
            foreach pair $below {
                if {[lindex $pair 1] eq $net && [lindex $pair 0] in $pending} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend ready $net
            }
        }
        if {![llength $ready]} {
            error "assign_tracks: the nets [join $pending {, }] must each lie below another"
        }
        set ready [lsort -command [list dorlay::span_order $spans] $ready]
        foreach net $ready {
            set floor 1
            foreach pair $below {
                if {[lindex $pair 1] eq $net} {
                    set floor [expr {max($floor, [dict get $placed [lindex $pair 0]] + $split)}]
                }
            }
            lassign [dict get $spans $net] lo hi
            set t $floor
            while {1} {
                set clash 0
                if {[dict exists $tracks $t]} {
                    foreach used [dict get $tracks $t] {
                        lassign $used ulo uhi
                        if {$lo < $uhi && $ulo < $hi} {
                            set clash 1
                            break
                        }
                    }
                }
                if {!$clash} {
                    break
                }
                incr t
            }
            dict lappend tracks $t [list $lo $hi]
            dict set placed $net $t
        }
        set pending [lmap net $pending {expr {[dict exists $placed $net] ? [continue] : $net}}]
    }
    return $placed
}

proc dorlay::span_order {spans a b} {
    set d [expr {[lindex [dict get $spans $a] 0] - [lindex [dict get $spans $b] 0]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}]
}

# the extent of a net's track, from its points, with the pads and the gap to the next
# net on the same track
proc dorlay::net_span {xs} {
    set pad [expr {[route track_end] / 2.0}]
    set lo [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs] + $pad, $lo + [route track_min])}]
    return [list $lo $hi [expr {$hi + [route track_space]}]]
}

# draw one row of placed columns on the current frame, with its tracks; tracks is
# net -> track number
proc dorlay::draw_columns {columns tracks width} {
    set rail [frame rail]
    set height [frame height]
    set contact [route contact]
    set grow [route column_over]
    set reach [route drain_m1_min]
    set end [route drain_end]
    set half_gate [expr {[route gate_w] / 2.0}]
    set half_drain [expr {[route drain_w] / 2.0}]
    set previous {}
    foreach column $columns {
        set x [dict get $column x]
        if {[dict exists $column tie]} {
            set t [dict get $tracks [dict get $column net]]
            set y [track_y $t]
            set yr [expr {[dict get $column tie] eq "vss" ? $rail / 2 : $height - $rail / 2}]
            rect [route drain] [expr {$x - $half_drain}] [expr {min($y, $yr)}] [expr {$x + $half_drain}] [expr {max($y, $yr)}]
            if {[route drain] ne [layer m1]} {
                contacts [route strap_via] $x $yr
            }
            drain_tap $x $t
            set previous {}
            continue
        }
        set placed [dict create]
        foreach side {n p} type {nfet pfet} {
            if {[dict exists $column $side]} {
                set d [dict get $column $side]
                set edge [expr {$side eq "n" ? [frame ndiff_top] : [frame pdiff_bottom]}]
                dict set placed $side [place_fet $type [dict get $d w] [dict get $d l] 1 $x $edge]
            }
        }

        # left terminals: the rail, or the stack link from the column before
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            set d [dict get $column $side]
            set f [dict get $placed $side]
            set source [lindex [dict get $f sources] 0]
            set left [dict get $d left]
            if {$left in {vss vddl}} {
                if {($left eq "vss") != ($side eq "n")} {
                    error "draw_columns: a $side device's left terminal on $left"
                }
                source_strap $source [expr {$side eq "n" ? $rail / 2 : $height - $rail / 2}]
                continue
            }
            if {![dict exists $previous $side] || [dict get $previous $side right] ne $left} {
                error "draw_columns: the $side device at $x um has its left terminal on '$left', which the column before does not reach"
            }
            stack_middle [dict get $previous $side drain] $source
        }

        # right terminals: a rail, the next column's stack link, or a track
        set both [expr {[dict exists $column n] && [dict exists $column p] &&
            [dict get $column n right] eq [dict get $column p right] && ![string match _s* [dict get $column n right]]}]
        foreach side {n p} {
            if {![dict exists $column $side]} {
                continue
            }
            set d [dict get $column $side]
            set right [dict get $d right]
            lassign [dict get $placed $side drain] x1 y1 x2 y2
            set xd [expr {($x1 + $x2) / 2.0}]
            if {$right in {vss vddl}} {
                source_strap [dict get $placed $side drain] [expr {$right eq "vss" ? $rail / 2 : $height - $rail / 2}] contact
                continue
            }
            if {[string match _s* $right]} {
                dict set d drain [dict get $placed $side drain]
                dict set column $side $d
                continue
            }
            set t [dict get $tracks $right]
            if {$side eq "n"} {
                rect $contact [expr {$x1 - $grow}] [expr {min($y1, $y2 - $reach)}] [expr {$x2 + $grow}] $y2
                set yend [expr {$y2 - $end}]
            } else {
                rect $contact [expr {$x1 - $grow}] $y1 [expr {$x2 + $grow}] [expr {max($y2, $y1 + $reach)}]
                set yend [expr {$y1 + $end}]
            }
            contacts [route drain_end_via] $xd $yend
            if {$both} {
                if {$side eq "n"} {
                    lassign [dict get $placed p drain] - py1 - -
                    set ytop [expr {$py1 + $end}]
                    rect [route drain] [expr {$xd - $half_drain}] $yend [expr {$xd + $half_drain}] $ytop
                    drain_tap $xd $t
                }
                continue
            }
            set ht [expr {[frame track_h] / 2.0}]
            set yt [track_y $t]
            if {$side eq "n"} {
                rect [route drain] [expr {$xd - $half_drain}] $yend [expr {$xd + $half_drain}] [expr {$yt + $ht}]
            } else {
                rect [route drain] [expr {$xd - $half_drain}] [expr {$yt - $ht}] [expr {$xd + $half_drain}] $yend
            }
            drain_tap $xd $t
        }

        # gates: one strap when both devices share the gate net
        set shared [expr {[dict exists $column n] && [dict exists $column p] &&
            [dict get $column n gate] eq [dict get $column p gate]}]
        if {$shared} {
            lassign [dict get $placed n gate] - ny1 - -
            lassign [dict get $placed p gate] - - - py2
            rect [route gate] [expr {$x - $half_gate}] $ny1 [expr {$x + $half_gate}] $py2
            set net [dict get $column n gate]
            gate_tap $x [dict get $tracks $net]
        } else {
            foreach side {n p} {
                if {![dict exists $column $side]} {
                    continue
                }
                set net [dict get $column $side gate]
                set t [dict get $tracks $net]
                set yt [track_y $t]
                if {$side eq "n"} {
                    lassign [dict get $placed n gate] - ny1 - -
                    rect [route gate] [expr {$x - $half_gate}] $ny1 [expr {$x + $half_gate}] [expr {$yt + $half_gate}]
                } else {
                    lassign [dict get $placed p gate] - - - py2
                    rect [route gate] [expr {$x - $half_gate}] [expr {$yt - $half_gate}] [expr {$x + $half_gate}] $py2
                }
                gate_tap $x $t
            }
        }
        set previous [dict create]
        foreach side {n p} {
            if {[dict exists $column $side]} {
                set d [dict get $column $side]
                dict set d drain [dict get $placed $side drain]
                dict set previous $side $d
            }
        }
    }
}
