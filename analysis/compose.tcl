namespace eval compose {
    variable usage "usage: tclsh analysis/compose.tcl \[LOG\], or with SIGNOFF_DIR set and no argument"
    variable runs {first last}
    variable taps 17
    variable codes 32
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # a scale of the row further than this from 1 means that the sample's lock VDDL lies
    # far from the runs' VDDL, where the cells' delays no longer scale alike
    variable reach 0.2

    # an edge from another period is 64 LSB off, while mismatch can put a code a few LSB
    # ahead of the one before it
    variable reversal 8.0
}

# period, trees and edges of one sample's log: lines "period T", "tree NAME LIST" and
# "edge RUN NODE TIME"; other lines are the simulator's
proc compose::read_log {path} {
    variable runs
    variable number
    if {![file isfile $path]} {
        return -code error "$path: no such log"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set log [dict create trees {} edges {}]
    set count 0
    foreach line [split $text \n] {
        incr count
        set where "$path:$count"
        if {[regexp {^period\s+(\S+)\s*$} $line -> value]} {
            if {![regexp $number $value] || $value <= 0} {
                return -code error "$where: period '$value' is not a positive number"
            }
            dict set log period $value
        } elseif {[regexp {^tree\s+([ab])\s+(.+)$} $line -> name structure]} {
            if {[catch {llength $structure}]} {
                return -code error "$where: tree $name is no list"
            }
            dict set log trees $name $structure
        } elseif {[regexp {^edge\s} $line]} {
            if {![regexp {^edge\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> run node value]} {
                return -code error "$where: cannot read '$line'"
            }
            if {$run ni $runs} {
                return -code error "$where: run '$run' is none of [join $runs {, }]"
            }
            if {![regexp $number $value]} {
                return -code error "$where: edge $run $node '$value' is not a number"
            }
            if {[dict exists $log edges $run $node]} {
                return -code error "$where: edge $run $node is given twice"
            }
            dict set log edges $run $node $value
        }
    }
    if {![dict exists $log period]} {
        return -code error "$path: no period line"
    }
    foreach name {a b} {
        if {![dict exists $log trees $name]} {
            return -code error "$path: no tree $name line"
        }
    }
    return $log
}

proc compose::edge {log run node} {
    if {![dict exists $log edges $run $node]} {
        return -code error "no edge $run $node"
    }
    return [dict get $log edges $run $node]
}

# child indices from the root of a tree to the leaf of tap k
proc compose::path {tree k} {
    if {[llength $tree] == 1} {
        return [expr {$tree eq "b$k" ? [list {}] : {}}]
    }
    set found {}
    set index 0
    foreach child $tree {
        foreach rest [path $child $k] {
            lappend found [concat [list $index] $rest]
        }
        incr index
    }
    return $found
}

# the node that child index of a subtree drives: its own name, or the tap at a leaf
proc compose::child_node {node subtree index rail} {
    set child [lindex $subtree $index]
    if {[llength $child] == 1} {
        return [expr {$child eq "-" ? "" : "${child}_$rail"}]
    }
    return $node.$index
}

# delay of each stage on the path of tap k of one rail's tree, outermost first; a stage
# is timed in the run in which it carried that input (its first input in run first, its
# last in run last), and an inner input takes the mean of the stage's delays in both runs
proc compose::stages {log rail name k} {
    set tree [dict get $log trees $name]
    set paths [path $tree $k]
    if {[llength $paths] != 1} {
        return -code error "tree $name holds b$k [llength $paths] times"
    }
    set delays {}
    set node $rail$name
    set subtree $tree
    foreach index [lindex $paths 0] {
        set last [expr {[llength $subtree] - 1}]
        set measured {}
        foreach run {first last} carried [list 0 $last] {
            if {$index == $carried || ($index > 0 && $index < $last)} {
                set child [child_node $node $subtree $carried $rail]
                if {$child eq ""} {
                    return -code error "$node carries a tied input in run $run, so its stage is not timed"
                }
                lappend measured [expr {[edge $log $run $node] - [edge $log $run $child]}]
            }
        }
        lappend delays [expr {[tcl::mathop::+ {*}$measured] / double([llength $measured])}]
        set node [child_node $node $subtree $index $rail]
        set subtree [lindex $subtree $index]
    }
    return $delays
}

proc compose::analyse {log} {
    variable taps
    variable codes
    variable reach
    variable reversal
    set period [dict get $log period]
    set lsb [expr {$period / 64.0}]

    # tap delays from each rail's reference edge, the mean of both runs
    foreach rail {p n} {
        set reference($rail) [edge $log first ref_$rail]
        for {set k 0} {$k < $taps} {incr k} {
            set delay 0.0
            foreach run {first last} {
                set delay [expr {$delay + ([edge $log $run b${k}_$rail] - [edge $log $run ref_$rail]) / 2.0}]
            }
            set tap($rail,$k) $delay
        }
    }

    # the lock mode: rail p's tree B from b16 to its last-but-one stage meets rail n's from b0
    set p16 [tcl::mathop::+ 0.0 {*}[lrange [stages $log p b 16] 1 end]]
    set n0 [tcl::mathop::+ 0.0 {*}[lrange [stages $log n b 0] 1 end]]
    set span [expr {$tap(p,16) - $tap(n,0)}]
    if {$span <= 0} {
        return -code error "b16_p is no later than b0_n from their reference edges, so no scale of the row meets the lock"
    }
    set scale [expr {($reference(n) - $reference(p) + $n0 - $p16) / $span}]
    if {abs($scale - 1) > $reach} {
        return -code error [format "the lock needs the row scaled by %.4f, more than %g from the runs' VDDL" $scale $reach]
    }

    # interpolator and sharpener of each rail, even codes from run first and odd from last
    foreach rail {p n} {
        foreach run {first last} parity {0 1} {
            set trees [expr {([edge $log $run ${rail}a] + [edge $log $run ${rail}b]) / 2.0}]
            set output($rail,$parity) [expr {[edge $log $run out_$rail] - $trees}]
        }
    }

    # code times: rail p gives codes 0 to 31 and rail n, half a period later, 32 to 63
    set times {}
    foreach rail {p n} {
        for {set j 0} {$j < $codes} {incr j} {
            set sum 0.0
            foreach name {a b} k [list [expr {$j / 2}] [expr {($j + 1) / 2}]] {
                set sum [expr {$sum + $scale * $tap($rail,$k) + [tcl::mathop::+ 0.0 {*}[stages $log $rail $name $k]]}]
            }
            lappend times [expr {$reference($rail) - $reference(p) + $sum / 2.0 + $output($rail,[expr {$j % 2}])}]
        }
    }

    set count [llength $times]
    for {set c 1} {$c < $count} {incr c} {
        if {[lindex $times $c] < [lindex $times [expr {$c - 1}]] - $reversal * $lsb} {
            return -code error [format "code %d comes %.2f LSB before code %d" $c \
                [expr {([lindex $times [expr {$c - 1}]] - [lindex $times $c]) / $lsb}] [expr {$c - 1}]]
        }
    }
    set c 0
    set offsets {}
    foreach time $times {
        lappend offsets [expr {$time - $c * $lsb}]
        incr c
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double($count)}]
    set inl 0.0
    set worst 0
    set c 0
    foreach offset $offsets {
        set value [expr {($offset - $mean) / $lsb}]
        if {abs($value) > abs($inl)} {
            set inl $value
            set worst $c
        }
        incr c
    }
    set dnl 0.0
    for {set c 0} {$c < $count} {incr c} {
        set next [expr {$c + 1 < $count ? [lindex $times [expr {$c + 1}]] : [lindex $times 0] + $period}]
        set value [expr {($next - [lindex $times $c]) / $lsb - 1}]
        if {abs($value) > abs($dnl)} {
            set dnl $value
        }
    }
    return [dict create inl [expr {abs($inl)}] worst $worst dnl [expr {abs($dnl)}] scale $scale times $times]
}

proc compose::main {arguments} {
    variable usage
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        return -code error $usage
    }
    set log [read_log $path]
    if {[catch {analyse $log} result]} {
        return -code error "$path: $result"
    }
    puts [format "inl_max_lsb = %.6g" [dict get $result inl]]
    puts [format "inl_worst_code = %d" [dict get $result worst]]
    puts [format "dnl_max_lsb = %.6g" [dict get $result dnl]]
    puts [format "lock_scale = %.6f" [dict get $result scale]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compose::main $argv} message]} {
        puts stderr "compose: $message"
        exit 1
    }
}
