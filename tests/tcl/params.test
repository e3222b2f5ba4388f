package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc load_library {kit} {
    namespace delete ::dorlay
    source $::root/lib/kit/$kit.tcl
    source $::root/lib/dorlay.tcl
    foreach file {delay_cell tap_buffer level_converter lead_cell guard_ring delay_row interpolator phase_detector gate_rows tap_mux} {
        source $::root/lib/$file.tcl
    }

    # Magic is not loaded here, so a cell whose checks all pass stops where its
    # drawing would begin, with a message the tests can expect
    proc ::dorlay::new_cell {name} {
        error "drawing $name"
    }
}
namespace eval ::dorlay {}

# numbers and nested lists of numbers, equal to 1e-9 um
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[llength $e] > 1 || [llength $a] > 1} {
            if {![near $e $a]} {
                return 0
            }
        } elseif {abs($e - $a) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc frame_values {shape} {
    lmap key {ndiff_bottom_min ndiff_top track pdiff_bottom pdiff_top_max height well_bottom} {
        dict get $shape $key
    }
}

# each numeric parameter with its range as the proc prints it
set ranges {
    sky130 {
        delay_cell {
            wn 0.42 6.0 wp 0.42 6.0 ln 0.15 1.0 lp 0.15 1.0 wln 0.42 6.0 wlp 0.42 6.0
            lln 0.15 2.0 llp 0.15 2.0 nf 1 1 nfl 1 1 wtrim 0 6.0 frame_n 0 6.0 frame_p 0 6.0
        }
        tap_buffer {wn 0.42 6.0 wp 0.42 6.0 ln 0.15 1.0 lp 0.15 1.0 nf 1 1}
        row_buffer {
            wn 0.42 6.0 wp 0.42 6.0 ln 0.15 1.0 lp 0.15 1.0 nf 1 1
            width 1.0 40.0 first 0.1 10.0 pitch 0.5 10.0
        }
        level_converter {wn 0.42 6.0 wp 0.42 6.0 latch 0.1 1.0 frame_n 0 6.0 frame_p 0 6.0}
        lead_cell {latch 0.1 1.0 frame_n 0 6.0 frame_p 0 6.0}
        delay_row {leads 0 3 guard_width 0.3 2.0 guard_space 0.5 5.0}
        interpolator {
            length 0.5 20.0 rwidth 0.3 2.0 resistor_pitch 1.0 10.0 input_wn 0.42 6.0 input_wp 0.42 6.0
            output_wn 0.42 6.0 output_wp 0.42 6.0 l 0.15 1.0 guard_width 0.3 2.0 guard_space 0.5 5.0
        }
        phase_detector {
            input_wn 0.42 6.0 input_wp 0.42 6.0 input_l 0.15 1.0 second_wn 0.42 6.0 second_wp 0.42 6.0
            mutex_wn 0.42 6.0 mutex_wp 0.42 6.0 grant_wn 0.42 6.0 grant_wp 0.42 6.0 stack_wn 0.42 6.0
            latch_wn 0.42 6.0 latch_wp 0.42 6.0 out_wn 0.42 6.0 out_wp 0.42 6.0
            guard_width 0.3 2.0 guard_space 0.5 5.0
        }
        tap_mux {
            pitch 3.0 20.0 tap_x 0.0 20.0 in_wn 0.42 6.0 in_wp 0.42 6.0 in_l 0.15 1.0
            en_wn 0.42 6.0 en_wp 0.42 6.0 en_l 0.15 1.0 wn 0.42 6.0 wp 0.42 6.0 l 0.15 1.0
            hold_w 0.42 6.0 later_wn 0.42 6.0 later_wp 0.42 6.0 inv_wn 0.42 6.0 inv_wp 0.42 6.0
            out_wn 0.42 6.0 out_wp 0.42 6.0 out_l 0.15 4.0 out_la 0.15 4.0 guard_width 0.3 2.0 guard_space 0.5 5.0
        }
    }
    sg13g2 {
        delay_cell {
            wn 0.15 8.0 wp 0.15 8.0 ln 0.13 1.0 lp 0.13 1.0 wln 0.15 8.0 wlp 0.15 8.0
            lln 0.13 2.0 llp 0.13 2.0 nf 1 2 nfl 1 2 wtrim 0 8.0 frame_n 0 8.0 frame_p 0 8.0
        }
        tap_buffer {wn 0.15 8.0 wp 0.15 8.0 ln 0.13 1.0 lp 0.13 1.0 nf 1 2}
        row_buffer {
            wn 0.15 8.0 wp 0.15 8.0 ln 0.13 1.0 lp 0.13 1.0 nf 1 2
            width 1.0 40.0 first 0.1 10.0 pitch 0.5 10.0
        }
        level_converter {wn 0.15 8.0 wp 0.15 8.0 latch 0.1 1.0 frame_n 0 8.0 frame_p 0 8.0}
        lead_cell {latch 0.1 1.0 frame_n 0 8.0 frame_p 0 8.0}
        delay_row {leads 0 3 guard_width 0.3 2.0 guard_space 0.5 5.0}
        interpolator {
            length 0.5 20.0 rwidth 0.3 2.0 resistor_pitch 1.0 10.0 input_wn 0.15 8.0 input_wp 0.15 8.0
            output_wn 0.15 8.0 output_wp 0.15 8.0 l 0.13 1.0 guard_width 0.3 2.0 guard_space 0.5 5.0
        }
        phase_detector {
            input_wn 0.15 8.0 input_wp 0.15 8.0 input_l 0.13 1.0 second_wn 0.15 8.0 second_wp 0.15 8.0
            mutex_wn 0.15 8.0 mutex_wp 0.15 8.0 grant_wn 0.15 8.0 grant_wp 0.15 8.0 stack_wn 0.15 8.0
            latch_wn 0.15 8.0 latch_wp 0.15 8.0 out_wn 0.15 8.0 out_wp 0.15 8.0
            guard_width 0.3 2.0 guard_space 0.5 5.0
        }
        tap_mux {
            pitch 3.0 20.0 tap_x 0.0 20.0 in_wn 0.15 8.0 in_wp 0.15 8.0 in_l 0.13 1.0
            en_wn 0.15 8.0 en_wp 0.15 8.0 en_l 0.13 1.0 wn 0.15 8.0 wp 0.15 8.0 l 0.13 1.0
            hold_w 0.15 8.0 later_wn 0.15 8.0 later_wp 0.15 8.0 inv_wn 0.15 8.0 inv_wp 0.15 8.0
            out_wn 0.15 8.0 out_wp 0.15 8.0 out_l 0.13 4.0 out_la 0.13 4.0 guard_width 0.3 2.0 guard_space 0.5 5.0
        }
    }
}
set integers {nf nfl leads}

# parameters that name a choice rather than a number, tested apart
set choices {tap_mux rail}

# row_buffer takes its devices from the kit's tap buffer, and its place in the
# row from the caller alone
set placement {width 10 first 2 pitch 2}

# kit figures that the cross-checks print: the minimum width, the narrow column, and
# the tallest nmos and pmos fingers of the default delay cell and level converter
set figures {
    sky130 {wmin 0.42 wmax 6.0 half_wmin 0.21 column_narrow 1.2 narrow_pitch 1.15 cell_n 1.2 cell_p 2.4 converter_n 1.2 converter_p 2.4}
    sg13g2 {wmin 0.15 wmax 8.0 half_wmin 0.075 column_narrow 1.35 narrow_pitch 1.3 cell_n 1.2 cell_p 2.3 converter_n 1.2 converter_p 1.85}
}

foreach kit {sky130 sg13g2} {
    load_library $kit

    # ranges, numbers and keys
    dict for {cell table} [dict get $ranges $kit] {
        set base [expr {$cell eq "row_buffer" ? $placement : {}}]
        foreach {key low high} $table {
            set step [expr {$key in $integers ? 1 : 0.01}]
            foreach {end value} [list low [format %.4g [expr {$low - $step}]] high [format %.4g [expr {$high + $step}]]] {
                test $kit-$cell-$key-$end "$cell stops on $key = $value" -body {
                    dorlay::$cell test_cell [dict merge $base [list $key $value]]
                } -returnCodes error -result "$cell: parameter '$key' = $value is outside $low to $high"
            }
            set kind [expr {$key in $integers ? "an integer" : "a number"}]
            test $kit-$cell-$key-text "$cell stops on a $key that is no number" -body {
                dorlay::$cell test_cell [dict merge $base [list $key wide]]
            } -returnCodes error -result "$cell: parameter '$key' = 'wide' is not $kind"
            if {$key in $integers} {
                test $kit-$cell-$key-fraction "$cell stops on a fractional $key" -body {
                    dorlay::$cell test_cell [dict merge $base [list $key 1.5]]
                } -returnCodes error -result "$cell: parameter '$key' = '1.5' is not an integer"
            }
        }

        set keys [lmap {key low high} $table {set key}]
        set known [lsort [concat $keys [expr {[dict exists $choices $cell] ? [dict get $choices $cell] : {}}]]]
        test $kit-$cell-unknown "$cell stops on an unknown key" -body {
            dorlay::$cell test_cell [dict merge $base {fingers 2}]
        } -returnCodes error -result "$cell: unknown parameter 'fingers' (known: $known)"

        test $kit-$cell-odd "$cell stops on a list that is no dict" -body {
            dorlay::$cell test_cell {wn}
        } -returnCodes error -result "$cell: parameters must be a dict of key and value pairs"

        if {$cell ne "row_buffer"} {
            foreach key $keys {
                test $kit-$cell-$key-missing "$cell stops on $key with no kit default" -setup {
                    dict unset ::dorlay::kit $cell $key
                } -body {
                    dorlay::$cell test_cell {}
                } -cleanup {
                    load_library $kit
                } -returnCodes error -result "$cell: parameter '$key' is missing and the kit gives no default"
            }
        }
    }

    foreach key {width first pitch} {
        test $kit-row_buffer-$key-missing "row_buffer stops when $key is not given" -body {
            dorlay::row_buffer test_cell [dict remove $placement $key]
        } -returnCodes error -result "row_buffer: parameter '$key' is missing and the kit gives no default"
    }

    test $kit-delay_row-table "a kit with no delay_row table names the entry" -setup {
        dict unset ::dorlay::kit delay_row
    } -body {
        dorlay::delay_row test_cell {}
    } -cleanup {
        load_library $kit
    } -returnCodes error -result "kit $kit has no entry 'delay_row'"

    dict with figures $kit {}

    # delay cell cross-checks
    test $kit-delay_cell-wln "the nmos latch may not be wider than the switching nmos" -body {
        dorlay::delay_cell test_cell {wn 1.0 wln 1.2}
    } -returnCodes error -result "delay_cell: parameter 'wln' = 1.2 is wider than the switching nmos (1.0)"

    test $kit-delay_cell-wlp "the pmos latch may not be wider than the switching pmos" -body {
        dorlay::delay_cell test_cell {wp 1.0 wlp 1.2}
    } -returnCodes error -result "delay_cell: parameter 'wlp' = 1.2 is wider than the switching pmos (1.0)"

    test $kit-delay_cell-latch-equal "a latch as wide as the switching pair passes" -body {
        dorlay::delay_cell test_cell {wn 1.0 wln 1.0 wp 1.0 wlp 1.0}
    } -returnCodes error -result "drawing test_cell"

    test $kit-delay_cell-wtrim "a trim nmos narrower than the kit allows stops" -body {
        dorlay::delay_cell test_cell [list wtrim $half_wmin]
    } -returnCodes error -result "delay_cell: parameter 'wtrim' = $half_wmin is neither 0 nor at least $wmin"

    foreach wtrim [list 0 $wmin] {
        test $kit-delay_cell-wtrim-$wtrim "a trim nmos of $wtrim um passes" -body {
            dorlay::delay_cell test_cell [list wtrim $wtrim]
        } -returnCodes error -result "drawing test_cell"
    }

    test $kit-delay_cell-frame_n "an nmos finger taller than frame_n stops" -body {
        dorlay::delay_cell test_cell {frame_n 1.0}
    } -returnCodes error -result "delay_cell: an nmos finger of $cell_n um does not fit the frame's 1.0 um (frame_n)"

    test $kit-delay_cell-frame_p "a pmos finger taller than frame_p stops" -body {
        dorlay::delay_cell test_cell {frame_p 2.0}
    } -returnCodes error -result "delay_cell: a pmos finger of $cell_p um does not fit the frame's 2.0 um (frame_p)"

    test $kit-delay_cell-frame-equal "fingers exactly as tall as the frame pass" -body {
        dorlay::delay_cell test_cell [list frame_n $cell_n frame_p $cell_p]
    } -returnCodes error -result "drawing test_cell"

    # level converter cross-checks
    test $kit-level_converter-latch-n "a converter latch below the kit's width on the nmos side stops" -body {
        dorlay::level_converter test_cell [list wn [expr {5 * $wmin}] latch 0.1]
    } -returnCodes error -result "level_converter: parameter 'latch' = 0.1 gives a latch below the kit's $wmin um"

    test $kit-level_converter-latch-p "a converter latch below the kit's width on the pmos side stops" -body {
        dorlay::level_converter test_cell [list wn $wmax wp [expr {5 * $wmin}] latch 0.1]
    } -returnCodes error -result "level_converter: parameter 'latch' = 0.1 gives a latch below the kit's $wmin um"

    test $kit-level_converter-latch-equal "a converter latch of exactly the kit's width passes" -body {
        dorlay::level_converter test_cell [list wn [expr {2 * $wmin}] latch 0.5]
    } -returnCodes error -result "drawing test_cell"

    test $kit-level_converter-frame_n "a converter nmos finger taller than frame_n stops" -body {
        dorlay::level_converter test_cell {frame_n 1.0}
    } -returnCodes error -result "level_converter: an nmos finger of $converter_n um does not fit the frame's 1.0 um (frame_n)"

    test $kit-level_converter-frame_p "a converter pmos finger taller than frame_p stops" -body {
        dorlay::level_converter test_cell {frame_p 1.5}
    } -returnCodes error -result "level_converter: a pmos finger of $converter_p um does not fit the frame's 1.5 um (frame_p)"

    # the leading dummy's frame is checked by the delay cell it draws
    test $kit-lead_cell-frame_n "a leading dummy taller than frame_n stops" -body {
        dorlay::lead_cell test_cell {frame_n 1.0}
    } -returnCodes error -result "delay_cell: an nmos finger of $cell_n um does not fit the frame's 1.0 um (frame_n)"

    # interpolator cross-checks, on a resistor 0.8 um wide in place of the kit's generator,
    # which needs Magic
    set gap [dict get $::dorlay::kit route res_gap]
    set fits [format %.4g [expr {0.8 + $gap}]]
    set close [format %.4g [expr {$fits - 0.01}]]
    test $kit-interpolator-resistor_pitch "resistors closer than the kit's gap stop" -setup {
        proc ::dorlay::res_cell {width length} {
            dict create name resistor top 1.0 bottom -1.0 left -0.4 right 0.4 height 2.0
        }
    } -body {
        dorlay::interpolator test_cell [list resistor_pitch $close]
    } -cleanup {
        load_library $kit
    } -returnCodes error -result "interpolator: parameter 'resistor_pitch' = $close leaves less than $gap um between resistors 0.800 um wide"

    test $kit-interpolator-resistor_pitch-equal "resistors exactly the kit's gap apart pass" -setup {
        proc ::dorlay::res_cell {width length} {
            dict create name resistor top 1.0 bottom -1.0 left -0.4 right 0.4 height 2.0
        }
    } -body {
        dorlay::interpolator test_cell [list resistor_pitch $fits]
    } -cleanup {
        load_library $kit
    } -returnCodes error -result "drawing test_cell"

    test $kit-tap_mux-rail "a rail that is neither p nor n stops" -body {
        dorlay::tap_mux test_cell {rail q}
    } -returnCodes error -result "tap_mux: parameter 'rail' = 'q' is none of p, n"

    set least [format %.4g [expr {5 * $column_narrow}]]
    set short [format %.4g [expr {$least - 0.01}]]
    test $kit-tap_mux-pitch "taps closer than a leaf and its driver stop" -body {
        dorlay::tap_mux test_cell [list pitch $short]
    } -returnCodes error -result "tap_mux: parameter 'pitch' = $short leaves no room for a tap's leaf and its driver ($least um)"

    # row buffer cross-checks
    test $kit-row_buffer-pitch "buffer columns closer than the kit's narrow column stop" -body {
        dorlay::row_buffer test_cell [dict merge $placement [list pitch $narrow_pitch]]
    } -returnCodes error -result "row_buffer: parameter 'pitch' = $narrow_pitch is below the kit's column of $column_narrow"

    test $kit-row_buffer-pitch-equal "buffer columns at the narrow column pass" -body {
        dorlay::row_buffer test_cell [dict merge $placement [list pitch $column_narrow]]
    } -returnCodes error -result "drawing test_cell"

    test $kit-row_buffer-right "buffer columns past the right edge stop" -body {
        dorlay::row_buffer test_cell {width 5 first 2.0 pitch 2.5}
    } -returnCodes error -result "row_buffer: columns from 2.0 to 4.5 um do not fit a width of 5 um"

    test $kit-row_buffer-left "a first buffer column within half a column of the left edge stops" -body {
        dorlay::row_buffer test_cell {width 10 first 0.5 pitch 1.5}
    } -returnCodes error -result "row_buffer: columns from 0.5 to 2.0 um do not fit a width of 10 um"

    test $kit-row_buffer-fit "buffer columns half a column from both edges pass" -body {
        dorlay::row_buffer test_cell [list width [expr {3 * $column_narrow}] first [expr {$column_narrow / 2.0}] \
            pitch [expr {2 * $column_narrow}]]
    } -returnCodes error -result "drawing test_cell"

    # cell frames
    test $kit-cell_frame-own "a frame of 0 fits the cell's own fingers" -body {
        frame_values [dorlay::cell_frame test_cell {1.2 2.0} {0 0} 3]
    } -match near -result [frame_values [dorlay::fit_frame 1.2 2.0 3]]

    test $kit-cell_frame-held "a cell in a taller frame takes the frame's height" -body {
        frame_values [dorlay::cell_frame test_cell {0.8 1.6} {1.2 2.0} 3]
    } -match near -result [frame_values [dorlay::fit_frame 1.2 2.0 3]]

    test $kit-no-kit "a library with no kit loaded names the missing kit" -setup {
        namespace delete ::dorlay
        source $root/lib/dorlay.tcl
        source $root/lib/delay_cell.tcl
    } -body {
        dorlay::delay_cell test_cell {}
    } -cleanup {
        load_library $kit
    } -returnCodes error -result "no kit loaded: source lib/kit/KIT.tcl first"
}

# fit_frame on sky130: rail 0.48, nbottom 0.88, gap_n 0.67, pitch 0.46, gap_p 0.73,
# ptop 0.80, well_space 0.34, no well_min and no drain stretch (drain_m1_min 0)
load_library sky130

# nmos 0.88 to 2.08, tracks from 2.08 + 0.67, pmos from 3.67 + 0.73 to 4.40 + 2.4,
# top at 6.80 + 0.80, well midway between 2.08 and 4.40
test sky130-fit_frame-cell "the delay cell's frame" -body {
    frame_values [dorlay::fit_frame 1.2 2.4 3]
} -match near -result {0.88 2.08 {2.75 3.21 3.67} 4.40 6.80 7.60 3.24}

# 0.48 + m1_space 0.14 + 0.1 is 0.72, below nbottom and ptop for every finger
test sky130-fit_frame-short "short fingers keep nbottom and ptop" -body {
    frame_values [dorlay::fit_frame 0.42 0.42 1]
} -match near -result {0.88 1.30 1.97 2.70 3.12 3.92 2.00}

# fit_frame on sg13g2: rail 0.48, nbottom 0.85, gap_n 0.70, pitch 0.55, gap_p 0.70,
# ptop 0.75, well_space 0.31, well_min 2.4, well_over_tap 0.24, m1_space 0.18 and
# drain metal stretched 0.5 from the gates
load_library sg13g2

# well midway between 2.05 and 4.55, since its top at 7.60 + 0.24 leaves room for 2.4
test sg13g2-fit_frame-cell "the delay cell's frame" -body {
    frame_values [dorlay::fit_frame 1.2 2.3 3]
} -match near -result {0.85 2.05 {2.75 3.30 3.85} 4.55 6.85 7.60 3.30}

# 0.48 + 0.18 + 0.5 + 0.1 puts a finger's top 1.26 above the cell's bottom, so nbottom
# is 1.26 - 0.15 and the pmos finger ends 1.11 below the top; the well reaches down
# from 3.92 + 0.24 by 2.4 rather than to the midpoint 1.96
test sg13g2-fit_frame-short "short fingers raise nbottom and ptop" -body {
    frame_values [dorlay::fit_frame 0.15 0.15 1]
} -match near -result {1.11 1.26 1.96 2.66 2.81 3.92 1.76}

test sg13g2-fit_frame-clear "stretched drain metal of a short finger stays 0.28 um off each rail" -body {
    set shape [dorlay::fit_frame 0.15 0.15 1]
    set rail [dict get $shape rail]
    list [expr {[dict get $shape ndiff_top] - 0.5 - $rail}] \
        [expr {[dict get $shape height] - $rail - ([dict get $shape pdiff_bottom] + 0.5)}]
} -match near -result {0.28 0.28}

test sg13g2-fit_frame-threshold "a finger of 0.41 um or more keeps nbottom" -body {
    list [dict get [dorlay::fit_frame 0.41 1.0 1] ndiff_bottom_min] \
        [dict get [dorlay::fit_frame 0.3 1.0 1] ndiff_bottom_min]
} -match near -result {0.85 0.96}

test sg13g2-fit_frame-well "the well is at least 2.4 um tall and 0.31 um above the nmos" -body {
    set short {}
    foreach nfinger {0.15 0.5 1.2 3.0} {
        foreach pfinger {0.15 0.5 2.3 4.0} {
            foreach tracks {1 3} {
                set shape [dorlay::fit_frame $nfinger $pfinger $tracks]
                set well [dict get $shape well_bottom]
                if {[dict get $shape height] + 0.24 - $well < 2.4 - 1e-9
                        || $well < [dict get $shape ndiff_top] + 0.31 - 1e-9} {
                    lappend short [list $nfinger $pfinger $tracks]
                }
            }
        }
    }
    set short
} -result {}

# the phase detector draws its vdd row first, so a passing set stops there
foreach kit {sky130 sg13g2} {
    load_library $kit
    set wmin [dorlay::kitget wmin]
    set lmin [dorlay::kitget lmin]

    test $kit-phase_detector-defaults "the kit's phase detector sizes reach the drawing" -body {
        dorlay::phase_detector test_cell {}
    } -returnCodes error -result "drawing test_cell_vdd"

    test $kit-phase_detector-least "inverters of the kit's least size pass" -body {
        dorlay::phase_detector test_cell [list input_wn $wmin input_wp $wmin input_l $lmin second_wn $wmin second_wp $wmin]
    } -returnCodes error -result "drawing test_cell_vdd"
}

# the trees' structure
load_library sky130
set pins_a [lmap k [lsearch -all [lrepeat 16 x] x] {expr {"b$k"}}]
test tree_check-depth "a tree whose inputs lie at different depths stops" -body {
    dorlay::tree_check a [list {b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 {b15 -}}] $pins_a
} -returnCodes error -result "tap_mux: tree a's paths do not pass the same number of stages: b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 after 2 stages; b15 after 3 stages"

test tree_check-depth-order "the depths are named whichever comes first" -body {
    dorlay::tree_check a [list {{b0 -} b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 b15}] $pins_a
} -returnCodes error -result "tap_mux: tree a's paths do not pass the same number of stages: b0 after 3 stages; b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 after 2 stages"

test tree_check-missing "a tree without one of its pins stops" -body {
    dorlay::tree_check a [list {b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 -}] $pins_a
} -returnCodes error -result "tap_mux: tree a's inputs differ from b0 to b15: missing b15"

test tree_check-twice "a tree with a pin on two inputs stops" -body {
    dorlay::tree_check a [list {b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 b14}] $pins_a
} -returnCodes error -result "tap_mux: tree a's inputs differ from b0 to b15: missing b15, more than once b14"

test tree_check-unknown "a tree with a pin it should not hold stops" -body {
    dorlay::tree_check a [list {b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 b16}] $pins_a
} -returnCodes error -result "tap_mux: tree a's inputs differ from b0 to b15: missing b15, unknown b16"

test tree_check-trees "the drawn trees pass, tree a after two stages and tree b after three" -body {
    set trees [dorlay::tap_trees]
    list [dorlay::tree_check a [dict get $trees a] $pins_a] [dorlay::tree_check b [dict get $trees b] [concat $pins_a b16]]
} -result {2 3}

# the decoding, evaluated gate by gate: the inputs that each stage enables for every
# code, in the lock mode and under both test settings
proc decode_levels {gates inputs} {
    set level $inputs
    dict set level vss 0
    dict set level vddl 1
    for {set pass 0} {$pass < [llength $gates]} {incr pass} {
        set changed 0
        foreach gate $gates {
            set kind [lindex $gate 0]
            set out [lindex $gate 1]
            set ins [lrange $gate 2 end]
            if {[lsearch -exact -not [lmap net $ins {dict exists $level $net}] 1] >= 0} {
                continue
            }
            set values [lmap net $ins {dict get $level $net}]
            switch -- $kind {
                inv { set v [expr {![lindex $values 0]}] }
                nand2 - nand3 { set v [expr {[lsearch $values 0] >= 0}] }
                nor2 - nor3 { set v [expr {[lsearch $values 1] < 0}] }
            }
            if {![dict exists $level $out] || [dict get $level $out] != $v} {
                dict set level $out $v
                set changed 1
            }
        }
        if {!$changed} {
            return $level
        }
    }
    error "decode_levels: the gates do not settle"
}

# taps reached by tree a and tree b, and the count of enabled first-stage inputs of each
proc decode_paths {rail code locked first last} {
    set lock_a [expr {$rail eq "p" ? 9 : 0}]
    set lock_b [expr {$rail eq "p" ? 31 : 0}]
    set gates [concat [dorlay::tap_decode $lock_a $lock_b] {{inv s0 s} {inv s0b s0}}]
    set inputs [dict create locked $locked test_first $first test_last $last]
    for {set i 0} {$i <= 4} {incr i} {
        dict set inputs c$i [expr {($code >> $i) & 1}]
    }
    set v [decode_levels $gates $inputs]
    set a {}
    set b {}
    set count_a 0
    set count_b 0
    for {set j 0} {$j < 4} {incr j} {
        for {set i 0} {$i < 4} {incr i} {
            if {[dict get $v ga$j] && [dict get $v la$i]} {
                incr count_a
                if {[dict get $v ha$j]} { lappend a [expr {4 * $j + $i}] }
            }
            if {[dict get $v gb$j] && [dict get $v lb$i]} {
                incr count_b
                if {[dict get $v hb$j] && [dict get $v s0]} { lappend b [expr {4 * $j + $i}] }
            }
        }
    }
    if {[dict get $v g4] && [dict get $v s]} {
        incr count_b
        if {[dict get $v s]} { lappend b 16 }
    }
    if {[dict get $v g4] && [dict get $v test_first]} {
        incr count_b
    }
    return [list $a $b $count_a $count_b]
}

foreach rail {p n} {
    test decode-$rail-codes "rail $rail: every code selects b(c/2) and b((c+1)/2) and enables no other first-stage input" -body {
        set wrong {}
        for {set c 0} {$c < 32} {incr c} {
            set got [decode_paths $rail $c 1 0 0]
            set want [list [expr {$c / 2}] [expr {($c + 1) / 2}] 1 1]
            if {$got ne $want} {
                lappend wrong "code $c: $got"
            }
        }
        set wrong
    } -result {}

    test decode-$rail-lock "rail $rail: the lock mode overrides every code" -body {
        lsort -unique [lmap c [lsearch -all [lrepeat 32 x] x] {decode_paths $rail $c 0 0 0}]
    } -result [expr {$rail eq "p" ? {{9 16 1 1}} : {{0 0 1 1}}}]

    test decode-$rail-first "rail $rail: test_first puts every mux on its first input, in the lock mode too" -body {
        lsort -unique [concat [lmap c {0 13 31} {decode_paths $rail $c 1 1 0}] [list [decode_paths $rail 7 0 1 0]]]
    } -result {{0 0 4 5}}

    test decode-$rail-last "rail $rail: test_last puts every mux on its last input, b16 on tree b" -body {
        lsort -unique [concat [lmap c {0 13 31} {decode_paths $rail $c 1 0 1}] [list [decode_paths $rail 7 0 0 1]]]
    } -result {{15 16 4 5}}
}

cleanupTests
