package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set bench_cost_script $root/analysis/bench_cost.tcl
set bench_cost_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_cost_test_[pid]]

proc bench_cost_run {args} {
    set status [catch {exec [info nameofexecutable] $::bench_cost_script {*}$args 2>@1} output options]
    if {$status == 0} {
        return $output
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -code error "did not run: $output"
    }
    set output [string map [list "\nchild process exited abnormally" ""] $output]
    return -code error "exit [lindex $code 2]: $output"
}

# a signoff output folder with one run.log for each pair of relative folder and log text
proc bench_cost_folder {name runs} {
    set folder [file join $::bench_cost_scratch $name]
    file delete -force $folder
    foreach {relative text} $runs {
        file mkdir [file join $folder $relative]
        set channel [open [file join $folder $relative run.log] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

proc bench_cost_row {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end]
        }
    }
    return -code error "no row $name in:\n$output"
}

set ordinary [list \
    spec/delay_row/tt "trim: vddl = 1.35\nrow_power_mw = 0.7\ncpu_time: 30.0 s" \
    spec/delay_row/ss_hot "cpu_time: 90.0 s" \
    spec/mismatch/tt_sample_1 "edge lo p0 1e-9\ncpu_time: 45.5 s" \
    spec/mismatch/tt_sample_2 "cpu_time: 14.5 s"]

test bench_cost-sums "runs of a bench add up, in core-minutes" -body {
    set output [bench_cost_run [bench_cost_folder ordinary $ordinary]]
    list [bench_cost_row $output delay_row] [bench_cost_row $output mismatch] [bench_cost_row $output total]
} -result {{2 2.00} {2 1.00} 3.00}

test bench_cost-fault-runs "a fault's runs are a group of their own" -body {
    set folder [bench_cost_folder faults [concat $ordinary [list \
        faults/interpolator_resistor_open/run/spec/interpolator/tt "cpu_time: 120 s" \
        faults/interpolator_resistor_open "signoff's own log of the fault, not a bench run"]]]
    set output [bench_cost_run $folder]
    list [bench_cost_row $output interpolator_resistor_open/interpolator] [bench_cost_row $output total]
} -result {{1 2.00} 5.00}

test bench_cost-missing-line "a run that did not reach its end fails" -body {
    bench_cost_run [bench_cost_folder unfinished [concat $ordinary [list spec/delay_row/ff_cold "trim: vddl = 1.4"]]]
} -returnCodes error -match glob -result {exit 1: *ff_cold/run.log: no cpu_time line*}

test bench_cost-garbled-line "a cpu_time line without a number fails" -body {
    bench_cost_run [bench_cost_folder garbled [concat $ordinary [list spec/delay_row/ff_cold "cpu_time: fast s"]]]
} -returnCodes error -match glob -result {exit 1: *cannot read 'cpu_time: fast s'*}

test bench_cost-two-lines "a run with two cpu_time lines fails" -body {
    bench_cost_run [bench_cost_folder twice [list spec/delay_row/tt "cpu_time: 3 s\ncpu_time: 4 s"]]
} -returnCodes error -match glob -result {exit 1: *2 cpu_time lines*}

test bench_cost-stray-log "a run.log in a spec folder but not in spec/BENCH/RUN fails" -body {
    bench_cost_run [bench_cost_folder stray [concat $ordinary [list spec/delay_row "cpu_time: 3 s"]]]
} -returnCodes error -match glob -result {exit 1: *not a run of a bench*}

test bench_cost-other-folder "a bench run outside spec/ and faults/ fails" -body {
    bench_cost_run [bench_cost_folder other [concat $ordinary [list study/spec/delay_row/tt "cpu_time: 3 s"]]]
} -returnCodes error -match glob -result {exit 1: *outside spec/ and faults/*}

test bench_cost-no-folder "a missing folder fails" -body {
    bench_cost_run [file join $bench_cost_scratch none]
} -returnCodes error -match glob -result {exit 1: *is not a folder*}

test bench_cost-empty-folder "a folder without runs fails" -body {
    set folder [file join $bench_cost_scratch empty]
    file mkdir $folder
    bench_cost_run $folder
} -returnCodes error -match glob -result {exit 1: *holds no bench run*}

test bench_cost-no-arguments "no folder is a usage error" -body {
    bench_cost_run
} -returnCodes error -match glob -result {exit 2: usage:*}

# the printed cpu time of a single-threaded ngspice run against the wall time of the same run
test bench_cost-cpu-time "benches/cpu_time.sh against the run's wall time" -body {
    file mkdir $bench_cost_scratch
    set deck [file join $bench_cost_scratch busy.sp]
    set channel [open $deck w]
    puts $channel "busy: an rc that takes a few seconds\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)"
    puts $channel ".control\ntran 1p 1200n\nshell sh $root/benches/cpu_time.sh\n.endc\n.end"
    close $channel
    set start [clock milliseconds]
    set output [exec ngspice -b $deck 2>@1]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp -line {^cpu_time: ([0-9.]+) s$} $output -> cpu]} {
        error "no cpu_time line in:\n$output"
    }
    expr {$cpu > 0.5 && $cpu >= 0.6 * $wall && $cpu <= 1.05 * $wall + 0.1 ? "agrees" : "cpu $cpu s against wall $wall s"}
} -result agrees

file delete -force $bench_cost_scratch
cleanupTests
