package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc load_library {kit} {
    namespace delete ::dorlay
    source $::root/lib/kit/$kit.tcl
    source $::root/lib/dorlay.tcl
    foreach file {delay_cell tap_buffer level_converter delay_row} {
        source $::root/lib/$file.tcl
    }
}
namespace eval ::dorlay {}

# every range limit of each kit, a step past it on each side
set limits {
    sky130 {
        delay_cell {wn 0.42 6.0 wp 0.42 6.0 ln 0.15 1.0 lp 0.15 1.0 wln 0.42 6.0 wlp 0.42 6.0 lln 0.15 2.0 llp 0.15 2.0 nf 1 1 nfl 1 1 width 5.8 20.0}
        tap_buffer {wn 0.42 6.0 wp 0.42 6.0 ln 0.15 1.0 lp 0.15 1.0 nf 1 1 width 2.9 20.0}
        level_converter {wn 0.42 6.0 latch 0.2 1.0}
        delay_row {cells 21 21 guard_width 0.3 2.0 guard_space 0.5 5.0}
    }
    sg13g2 {
        delay_cell {wn 0.15 8.0 wp 0.15 8.0 ln 0.13 1.0 lp 0.13 1.0 wln 0.15 8.0 wlp 0.15 8.0 lln 0.13 2.0 llp 0.13 2.0 nf 1 2 nfl 1 2 width 5.8 20.0}
        tap_buffer {wn 0.15 8.0 wp 0.15 8.0 ln 0.13 1.0 lp 0.13 1.0 nf 1 2 width 2.9 20.0}
        level_converter {wn 0.15 8.0 latch 0.2 1.0}
        delay_row {cells 21 21 guard_width 0.3 2.0 guard_space 0.5 5.0}
    }
}

foreach kit {sky130 sg13g2} {
    load_library $kit
    dict for {cell table} [dict get $limits $kit] {
        foreach {key low high} $table {
            set step [expr {$key in {cells nf nfl} ? 1 : 0.01}]
            test $kit-$cell-$key-low "$cell stops on $key below $low" -body {
                dorlay::$cell test_cell [list $key [expr {$low - $step}]]
            } -returnCodes error -match glob -result "$cell: parameter '$key' = * is outside*"
            test $kit-$cell-$key-high "$cell stops on $key above $high" -body {
                dorlay::$cell test_cell [list $key [expr {$high + $step}]]
            } -returnCodes error -match glob -result "$cell: parameter '$key' = * is outside*"
            test $kit-$cell-$key-text "$cell stops on a $key that is no number" -body {
                dorlay::$cell test_cell [list $key wide]
            } -returnCodes error -match glob -result "$cell: parameter '$key' = 'wide' is not *"
        }

        test $kit-$cell-unknown "$cell stops on an unknown key" -body {
            dorlay::$cell test_cell {fingers 2}
        } -returnCodes error -match glob -result "$cell: unknown parameter 'fingers'*"

        test $kit-$cell-odd "$cell stops on a list that is no dict" -body {
            dorlay::$cell test_cell {wn}
        } -returnCodes error -match glob -result "$cell: parameters must be a dict*"

        set first [lindex $table 0]
        test $kit-$cell-missing "$cell stops on a key the kit gives no default for" -setup {
            dict unset ::dorlay::kit $cell $first
        } -body {
            dorlay::$cell test_cell {}
        } -cleanup {
            load_library $kit
        } -returnCodes error -match glob -result "$cell: parameter '$first' is missing*"
    }

    test $kit-delay_cell-latch "the latch may not be wider than the switching pair" -body {
        dorlay::delay_cell test_cell {wn 1.0 wln 1.2}
    } -returnCodes error -match glob -result "*'wln' = 1.2*"

    test $kit-delay_cell-row "a switching nmos finger taller than the nmos row stops" -body {
        dorlay::delay_cell test_cell {wn 3.9 nf 1}
    } -returnCodes error -match glob -result "*'wn' = 3.9*does not fit*"

    test $kit-delay_row-lead "a leading dummy that is no dict stops" -body {
        dorlay::delay_row test_cell {lead_cell {wn}}
    } -returnCodes error -match glob -result "delay_row: parameter 'lead_cell' must be a dict*"

    test $kit-no-kit "a library with no kit loaded names the missing kit" -setup {
        namespace delete ::dorlay
        source $root/lib/dorlay.tcl
        source $root/lib/delay_cell.tcl
    } -body {
        dorlay::delay_cell test_cell {}
    } -cleanup {
        load_library $kit
    } -returnCodes error -match glob -result "no kit loaded*"
}

cleanupTests
