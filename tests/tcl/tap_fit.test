package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set tap_fit_script $root/analysis/tap_fit.tcl
source $tap_fit_script
set tap_fit_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tap_fit_test_[pid]]

# the log text of one sample: tap edges from its own t0 given as lists for both rails
proc tap_fit_log {p n {buffer_p 4.0} {buffer_n 4.0}} {
    set lines {}
    foreach rail {p n} edges [list $p $n] {
        set k 0
        foreach edge $edges {
            lappend lines "rp                  =  1.0e-09" "tap_$rail$k = $edge"
            incr k
        }
    }
    lappend lines "tap_buffer_p = $buffer_p" "tap_buffer_n = $buffer_n" "cpu_time: 3.9 s"
    return [join $lines \n]
}

proc tap_fit_folder {name logs} {
    set folder [file join $::tap_fit_scratch $name]
    file delete -force $folder
    set index 1
    foreach text $logs {
        set run [file join $folder spec row_mismatch tt_sample_$index]
        file mkdir $run
        set channel [open [file join $run run.log] w]
        puts $channel $text
        close $channel
        incr index
    }
    return $folder
}

proc tap_fit_run {args} {
    set status [catch {exec [info nameofexecutable] $::tap_fit_script {*}$args 2>@1} output options]
    if {$status == 0} {
        return $output
    }
    set output [string map [list "\nchild process exited abnormally" ""] $output]
    return -code error $output
}

# three samples at +d, -d and 0 about a mean of 2k LSB give a sample variance of d^2, so
# with d^2 = k a + c at tap k the fit must return sqrt(a) and sqrt(c / 2) exactly
proc tap_fit_exact {cell buffer direct} {
    set a [expr {$cell ** 2}]
    set c [expr {2 * $buffer ** 2}]
    set logs {}
    foreach sign {1 -1 0} {
        set edges [list 0.0]
        for {set k 1} {$k < 17} {incr k} {
            lappend edges [expr {2.0 * $k + $sign * sqrt($k * $a + $c)}]
        }
        lappend logs [tap_fit_log $edges $edges [expr {4.0 + $sign * $direct}] [expr {4.0 + $sign * $direct}]]
    }
    return $logs
}

proc tap_fit_figure {output name} {
    foreach line [split $output \n] {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return -code error "no $name in:\n$output"
}

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-6 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}}}

test tap_fit-exact "the fit returns the sigmas of a table built with them" -body {
    set output [tap_fit_run [tap_fit_folder exact [tap_fit_exact 0.1 0.25 0.3]]]
    list [tap_fit_figure $output cell_sigma_fit] [tap_fit_figure $output tap_buffer_sigma_fit] \
        [tap_fit_figure $output tap_buffer_sigma_direct]
} -match near -result {0.1 0.25 0.3}

test tap_fit-buffer-only "buffers alone give no cell sigma and the whole spread to the buffer" -body {
    set output [tap_fit_run [tap_fit_folder buffer [tap_fit_exact 0.0 0.3 0.3]]]
    list [tap_fit_figure $output cell_sigma_fit] [tap_fit_figure $output tap_buffer_sigma_fit]
} -match near -result {0.0 0.3}

test tap_fit-cell-only "cells alone give no buffer sigma and the whole walk to the cell" -body {
    set output [tap_fit_run [tap_fit_folder cell [tap_fit_exact 0.2 0.0 0.0]]]
    list [tap_fit_figure $output cell_sigma_fit] [tap_fit_figure $output tap_buffer_sigma_fit]
} -match near -result {0.2 0.0}

# a Monte Carlo row with known sigmas: cells add along each rail and every tap has its own
# buffer; 600 samples put the fit within a few percent
test tap_fit-random "a random row of known sigmas is fitted within 8 %" -body {
    expr {srand(20261221)}
    proc gauss {} {
        expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}
    }
    set runs {}
    for {set sample 0} {$sample < 600} {incr sample} {
        set run [dict create tap_buffer_p [expr {4 + 0.3 * [gauss]}] tap_buffer_n [expr {4 + 0.3 * [gauss]}]]
        foreach rail {p n} {
            set walk 0.0
            for {set k 0} {$k < 17} {incr k} {
                if {$k > 0} {
                    set walk [expr {$walk + 2.0 + 0.12 * [gauss]}]
                }
                dict set run tap_$rail$k [expr {$walk + 0.3 * [gauss]}]
            }
        }
        lappend runs $run
    }
    set result [tap_fit::fit $runs]
    list [expr {abs([dict get $result cell] / 0.12 - 1) < 0.08}] [expr {abs([dict get $result buffer] / 0.3 - 1) < 0.08}] \
        [expr {abs([dict get $result direct] / 0.3 - 1) < 0.08}]
} -result {1 1 1}

# inputs that must fail
test tap_fit-two-samples "two samples are too few" -body {
    tap_fit_run [tap_fit_folder two [lrange [tap_fit_exact 0.1 0.25 0.3] 0 1]]
} -returnCodes error -result "tap_fit: 2 samples, and the fit needs at least 3"

test tap_fit-missing-tap "a sample without one tap fails" -body {
    set logs [tap_fit_exact 0.1 0.25 0.3]
    lset logs 1 [regsub -line {^tap_n7 = .*$} [lindex $logs 1] ""]
    tap_fit_run [tap_fit_folder missing $logs]
} -returnCodes error -match glob -result "tap_fit: */tt_sample_2/run.log: no tap_n7"

test tap_fit-garbled "a tap that is no number fails" -body {
    set logs [tap_fit_exact 0.1 0.25 0.3]
    lset logs 0 [regsub -line {^tap_p3 = .*$} [lindex $logs 0] "tap_p3 = 6.1x"]
    tap_fit_run [tap_fit_folder garbled $logs]
} -returnCodes error -match glob -result "tap_fit: */tt_sample_1/run.log: tap_p3 is '6.1x', not a number"

test tap_fit-twice "a tap printed twice fails" -body {
    set logs [tap_fit_exact 0.1 0.25 0.3]
    lset logs 2 "[lindex $logs 2]\ntap_p3 = 6.0"
    tap_fit_run [tap_fit_folder twice $logs]
} -returnCodes error -match glob -result "tap_fit: */tt_sample_3/run.log: tap_p3 is printed twice"

test tap_fit-no-buffer "a sample without the direct buffer delay fails" -body {
    set logs [tap_fit_exact 0.1 0.25 0.3]
    lset logs 0 [regsub -line {^tap_buffer_n = .*$} [lindex $logs 0] ""]
    tap_fit_run [tap_fit_folder no_buffer $logs]
} -returnCodes error -match glob -result "tap_fit: */tt_sample_1/run.log: no tap_buffer_n"

test tap_fit-falling "a variance that falls along the row fails" -body {
    set logs {}
    foreach sign {1 -1 0} {
        set edges [list 0.0]
        for {set k 1} {$k < 17} {incr k} {
            lappend edges [expr {2.0 * $k + $sign * sqrt(0.5 - 0.02 * $k)}]
        }
        lappend logs [tap_fit_log $edges $edges]
    }
    tap_fit_run [tap_fit_folder falling $logs]
} -returnCodes error -match glob -result "tap_fit: the tap variance falls along the row*"

test tap_fit-below-zero "a variance line below zero at t0 fails" -body {
    set logs {}
    foreach sign {1 -1 0} {
        set edges [list 0.0]
        for {set k 1} {$k < 17} {incr k} {
            lappend edges [expr {2.0 * $k + $sign * sqrt(0.04 * $k - 0.02)}]
        }
        lappend logs [tap_fit_log $edges $edges]
    }
    tap_fit_run [tap_fit_folder below $logs]
} -returnCodes error -match glob -result "tap_fit: the tap variance extrapolates below zero at t0*"

test tap_fit-no-runs "a folder without row_mismatch runs fails" -body {
    set folder [file join $tap_fit_scratch empty]
    file mkdir $folder
    tap_fit_run $folder
} -returnCodes error -match glob -result "tap_fit: */empty: no row_mismatch runs (spec/row_mismatch)"

test tap_fit-usage "no folder prints the usage" -body {
    tap_fit_run
} -returnCodes error -result "tap_fit: usage: tclsh analysis/tap_fit.tcl RUN_FOLDER"

file delete -force $tap_fit_scratch
cleanupTests
