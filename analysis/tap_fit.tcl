namespace eval tap_fit {
    variable usage "usage: tclsh analysis/tap_fit.tcl RUN_FOLDER"
    variable taps 17
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# the figures of one run of row_mismatch: name -> value, every tap of both rails and the
# middle tap buffers' delays
proc tap_fit::read_run {path} {
    variable taps
    variable number
    if {![file isfile $path]} {
        return -code error "$path: no such run log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set wanted {}
    foreach rail {p n} {
        for {set k 0} {$k < $taps} {incr k} {
            lappend wanted tap_$rail$k
        }
        lappend wanted tap_buffer_$rail
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(tap_[a-z_]*[0-9]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {![regexp $number [string trim $value]]} {
            return -code error "$path: $name is '$value', not a number"
        }
        if {[dict exists $figures $name]} {
            return -code error "$path: $name is printed twice"
        }
        dict set figures $name [string trim $value]
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            return -code error "$path: no $name"
        }
    }
    return $figures
}

proc tap_fit::variance {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / ($count - 1)}]
}

# every sample's tap edges from its own t0 give, over the samples, a variance of
# k * cell^2 + 2 * buffer^2 at tap k, because the cells' delays add along the row and a
# buffer's does not; both rails are pooled, and the line is fitted by least squares
proc tap_fit::fit {runs} {
    variable taps
    if {[llength $runs] < 3} {
        return -code error "[llength $runs] samples, and the fit needs at least 3"
    }
    set xs {}
    set ys {}
    for {set k 1} {$k < $taps} {incr k} {
        set pooled {}
        foreach rail {p n} {
            set values [lmap run $runs {expr {[dict get $run tap_$rail$k] - [dict get $run tap_${rail}0]}}]
            lappend pooled [variance $values]
        }
        lappend xs $k
        lappend ys [expr {([lindex $pooled 0] + [lindex $pooled 1]) / 2.0}]
    }
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    # rounding alone may leave a term a hair below zero
    set noise [expr {1e-9 * max(1.0, abs($mean_y))}]
    if {$slope < -$noise} {
        return -code error "the tap variance falls along the row (slope [format %.4g $slope] LSB^2 a cell), so no cell sigma can be fitted"
    }
    if {$intercept < -$noise} {
        return -code error "the tap variance extrapolates below zero at t0 ([format %.4g $intercept] LSB^2), so no buffer sigma can be fitted"
    }

    # the buffers' delays measured directly, for comparison
    set direct {}
    foreach rail {p n} {
        lappend direct [variance [lmap run $runs {dict get $run tap_buffer_$rail}]]
    }
    return [dict create cell [expr {sqrt(max($slope, 0.0))}] buffer [expr {sqrt(max($intercept, 0.0) / 2.0)}] \
        direct [expr {sqrt(([lindex $direct 0] + [lindex $direct 1]) / 2.0)}] samples [llength $runs]]
}

proc tap_fit::runs {folder} {
    set bench [file join $folder spec row_mismatch]
    if {![file isdirectory $bench]} {
        return -code error "$folder: no row_mismatch runs (spec/row_mismatch)"
    }
    set runs {}
    foreach sample [lsort -dictionary [glob -nocomplain -directory $bench -types d *_sample_*]] {
        lappend runs [read_run [file join $sample run.log]]
    }
    return $runs
}

proc tap_fit::main {arguments} {
    variable usage
    if {[llength $arguments] != 1} {
        return -code error $usage
    }
    set result [fit [runs [lindex $arguments 0]]]
    puts [format "tap_fit: %d samples" [dict get $result samples]]
    puts [format "cell_sigma_fit = %.4f" [dict get $result cell]]
    puts [format "tap_buffer_sigma_fit = %.4f" [dict get $result buffer]]
    puts [format "tap_buffer_sigma_direct = %.4f" [dict get $result direct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tap_fit::main $argv} message]} {
        puts stderr "tap_fit: $message"
        exit 1
    }
}
