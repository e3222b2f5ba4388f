namespace eval bench_cost {
    variable usage "usage: tclsh analysis/bench_cost.tcl RUN_FOLDER \[RUN_FOLDER ...\]"
}

# every run.log of a bench under a folder, as paths relative to it; signoff's own logs
# of a fault's run share the name but lie outside any spec folder
proc bench_cost::logs {folder {prefix {}}} {
    set found {}
    if {[file isfile [file join $folder run.log]] && "spec" in $prefix} {
        lappend found [file join {*}$prefix run.log]
    }
    foreach sub [lsort [glob -nocomplain -directory $folder -types d *]] {
        lappend found {*}[logs $sub [concat $prefix [list [file tail $sub]]]]
    }
    return $found
}

# the group of a run: its bench, or the fault and the bench that the fault ran again
# (faults/NAME/run/spec/BENCH/RUN/run.log)
proc bench_cost::group {relative} {
    set parts [file split $relative]
    set at [lindex [lsearch -exact -all $parts spec] end]
    if {$at + 3 != [llength $parts] - 1} {
        return -code error "$relative: not a run of a bench (spec/BENCH/RUN/run.log)"
    }
    set bench [lindex $parts [expr {$at + 1}]]
    if {$at == 0} {
        return $bench
    }
    if {[lindex $parts 0] eq "faults" && $at >= 2} {
        return "[lindex $parts 1]/$bench"
    }
    return -code error "$relative: a bench run outside spec/ and faults/"
}

proc bench_cost::seconds {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line {^cpu_time:.*$} $text]
    if {[llength $lines] == 0} {
        return -code error "$path: no cpu_time line, so the run did not reach its end"
    }
    if {[llength $lines] > 1} {
        return -code error "$path: [llength $lines] cpu_time lines"
    }
    set line [lindex $lines 0]
    if {![regexp {^cpu_time: ([0-9]+(?:\.[0-9]+)?) s$} $line -> value]} {
        return -code error "$path: cannot read '$line'"
    }
    return $value
}

# runs and core-minutes of each bench of one signoff output folder
proc bench_cost::table {folder} {
    if {![file isdirectory $folder]} {
        return -code error "$folder is not a folder"
    }
    set costs [dict create]
    foreach relative [logs $folder] {
        set name [group $relative]
        set value [seconds [file join $folder $relative]]
        dict update costs $name entry {
            if {![info exists entry]} {
                set entry {runs 0 seconds 0.0}
            }
            dict incr entry runs
            dict set entry seconds [expr {[dict get $entry seconds] + $value}]
        }
    }
    if {[dict size $costs] == 0} {
        return -code error "$folder holds no bench run"
    }
    return $costs
}

proc bench_cost::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        puts stderr $usage
        return 2
    }
    foreach folder $arguments {
        if {[catch {table $folder} costs]} {
            puts stderr "bench_cost: $costs"
            return 1
        }
        set total 0.0
        puts [format "%-40s %6s %12s" [file tail $folder] runs core-minutes]
        dict for {name entry} $costs {
            set minutes [expr {[dict get $entry seconds] / 60.0}]
            set total [expr {$total + $minutes}]
            puts [format "%-40s %6d %12.2f" $name [dict get $entry runs] $minutes]
        }
        puts [format "%-40s %6s %12.2f" total "" $total]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [bench_cost::main $argv]
}
