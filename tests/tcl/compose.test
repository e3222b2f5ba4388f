package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set compose_script $root/analysis/compose.tcl
source $compose_script
set compose_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] compose_test_[pid]]
file mkdir $compose_scratch

# the drawn trees: tree a of two 4:1 stages, tree b of 4:1, 4:1 and 2:1 with b16 on its
# last leaf
set compose_trees [dict create \
    a {{b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 b15}} \
    b {{{b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 b15}} {- - - {- - - b16}}}]

# a sample's log with an ideal row (taps T/32 apart from a first tap 1 ns after each
# rail's reference edge), every stage 40 ps and each rail's interpolator and sharpener
# 150 ps; slow gives extra delay by node or by node and run, output extra delay by rail
proc compose_log {{slow {}} {output {}} {period 4e-9}} {
    set lines [list "period $period"]
    dict for {name tree} $::compose_trees {
        lappend lines "tree $name $tree"
    }
    foreach run {first last} {
        foreach rail {p n} reference [list 1e-9 [expr {1e-9 + $period / 2}]] {
            lappend lines [format "edge %s ref_%s %.15g" $run $rail $reference]
            set taps [dict create]
            for {set k 0} {$k < 17} {incr k} {
                set time [expr {$reference + 1e-9 + $k * $period / 32}]
                dict set taps b$k $time
                lappend lines [format "edge %s b%d_%s %.15g" $run $k $rail $time]
            }
            set edges {}
            foreach name {a b} {
                set time [compose_node $run $rail$name [dict get $::compose_trees $name] $taps $slow]
                dict set edges $name $time
                lappend lines {*}[compose_lines $run $rail$name [dict get $::compose_trees $name] $taps $slow]
            }
            set extra [expr {[dict exists $output $rail] ? [dict get $output $rail] : 0}]
            set out [expr {([dict get $edges a] + [dict get $edges b]) / 2 + 150e-12 + $extra}]
            lappend lines [format "edge %s out_%s %.15g" $run $rail $out]
        }
    }
    return [join $lines \n]
}

# the edge of a node in a run, or "" where its selected input is tied low
proc compose_node {run node tree taps slow} {
    if {[llength $tree] == 1} {
        return [expr {$tree eq "-" ? "" : [dict get $taps $tree]}]
    }
    set index [expr {$run eq "first" ? 0 : [llength $tree] - 1}]
    set child [compose_node $run $node.$index [lindex $tree $index] $taps $slow]
    if {$child eq ""} {
        return ""
    }
    set delay 40e-12
    foreach key [list $node [list $node $run]] {
        if {[dict exists $slow $key]} {
            set delay [expr {$delay + [dict get $slow $key]}]
        }
    }
    return [expr {$child + $delay}]
}

proc compose_lines {run node tree taps slow} {
    if {[llength $tree] == 1} {
        return {}
    }
    set lines {}
    set time [compose_node $run $node $tree $taps $slow]
    if {$time ne ""} {
        lappend lines [format "edge %s %s %.15g" $run $node $time]
    }
    set index 0
    foreach child $tree {
        lappend lines {*}[compose_lines $run $node.$index $child $taps $slow]
        incr index
    }
    return $lines
}

proc compose_file {name text} {
    set path [file join $::compose_scratch $name.log]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc compose_run {name text} {
    set path [compose_file $name $text]
    set status [catch {exec [info nameofexecutable] $::compose_script $path 2>@1} output]
    if {$status} {
        set output [string map [list "\nchild process exited abnormally" "" $path LOG] $output]
        return -code error $output
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            lappend figures $key $value
        }
    }
    return $figures
}

customMatch near {apply {{expected actual} {
    foreach {key value} $expected {
        if {![dict exists $actual $key] || abs($value - [dict get $actual $key]) > 1e-4} {
            return 0
        }
    }
    return 1
}}}

set lsb [expr {4e-9 / 64}]

test compose-ideal "an ideal row and equal stages give no INL or DNL at a scale of 1" -body {
    compose_run ideal [compose_log]
} -match near -result {inl_max_lsb 0 dnl_max_lsb 0 lock_scale 1}

# a rail step d moves codes 32 to 63 by d: INL d/2 and DNL d at 31 to 32
test compose-rail-step "rail n's output chain 0.4 LSB late gives 0.2 LSB of INL and 0.4 of DNL" -body {
    compose_run step [compose_log {} [list n [expr {0.4 * $lsb}]]]
} -match near -result {inl_max_lsb 0.2 dnl_max_lsb 0.4 lock_scale 1}

# a slow gate of tree a's first stage (b4 to b7) moves codes 8 to 15 by half its extra
# delay s: INL (s/2)(1 - 8/64) = 7s/16 and DNL s/2
test compose-slow-stage "a first-stage gate of tree a 0.8 LSB slow gives 0.35 LSB of INL and 0.4 of DNL" -body {
    compose_run slow [compose_log [list pa.1 [expr {0.8 * $lsb}]]]
} -match near -result {inl_max_lsb 0.35 dnl_max_lsb 0.4 lock_scale 1}

# a gate of tree a (b0 to b3) slow by s in run last alone: b0 is timed in run first and
# keeps its delay, b1 and b2 take s/2, b3 takes s, so codes 2 to 5 move by s/4 and codes
# 6 and 7 by s/2 about a mean of s/32: INL s/2 - s/32 and DNL s/2 at 7 to 8
test compose-inner-input "each input of a stage is timed in the run that carried it, an inner one in both" -body {
    compose_run inner [compose_log [list [list pa.0 last] [expr {0.8 * $lsb}]]]
} -match near -result {inl_max_lsb 0.375 dnl_max_lsb 0.4}

# the worst INL of unequal errors of both signs, in both orders: codes 8 to 15 at s1/2,
# codes 16 to 23 at -s2/2, mean (s1 - s2)/16
test compose-worst-late "a late group larger than an early one is the worst" -body {
    set figures [compose_run late [compose_log [list pa.1 [expr {2.0 * $lsb}] pa.2 [expr {-1.0 * $lsb}]]]]
    list [format %.4f [dict get $figures inl_max_lsb]] [expr {[dict get $figures inl_worst_code] in {8 9 10 11 12 13 14 15}}]
} -result {0.9375 1}

test compose-worst-early "an early group larger than a late one is the worst" -body {
    set figures [compose_run early [compose_log [list pa.1 [expr {1.0 * $lsb}] pa.2 [expr {-2.0 * $lsb}]]]]
    list [format %.4f [dict get $figures inl_max_lsb]] [expr {[dict get $figures inl_worst_code] in {16 17 18 19 20 21 22 23}}]
} -result {0.9375 1}

# the lock mode: rail p's tree b last-but-one path from b16 u slower scales the row by
# 1 - u / (T/2)
test compose-lock-scale "a slow lock path of rail p scales the row down" -body {
    compose_run lock [compose_log [list [list pb.1 last] [expr {2.0 * $lsb}]]]
} -match near -result [list lock_scale [expr {1 - 2.0 / 32}]]

test compose-lock-root "the trees' last stage is outside the lock" -body {
    compose_run root [compose_log [list [list pb last] [expr {2.0 * $lsb}]]]
} -match near -result {lock_scale 1}

# limits of the script itself
test compose-scale-inside "a scale of 0.81 is taken" -body {
    compose_run inside [compose_log [list [list pb.1 last] [expr {0.19 * 2e-9}]]]
} -match near -result {lock_scale 0.81}

test compose-scale-outside "a scale of 0.79 fails" -body {
    compose_run outside [compose_log [list [list pb.1 last] [expr {0.21 * 2e-9}]]]
} -returnCodes error -result "compose: LOG: the lock needs the row scaled by 0.7900, more than 0.2 from the runs' VDDL"

# a gate of tree a fast by x moves codes 8 to 15 by -x/2, so code 8 comes x/2 - 1 LSB
# before code 7
test compose-reversal-inside "a code 7.9 LSB before the one below it is taken" -body {
    dict exists [compose_run back_in [compose_log [list pa.1 [expr {-2 * 8.9 * $lsb}]]]] inl_max_lsb
} -result 1

test compose-reversal-outside "a code 8.1 LSB before the one below it fails" -body {
    compose_run back_out [compose_log [list pa.1 [expr {-2 * 9.1 * $lsb}]]]
} -returnCodes error -result "compose: LOG: code 8 comes 8.10 LSB before code 7"

# inputs that must fail
test compose-missing-edge "a missing stage edge fails" -body {
    compose_run missing [regsub -line {^edge last pb\.1 .*$} [compose_log] ""]
} -returnCodes error -result "compose: LOG: no edge last pb.1"

test compose-missing-tap "a missing tap fails" -body {
    compose_run no_tap [regsub -line {^edge first b7_n .*$} [compose_log] ""]
} -returnCodes error -result "compose: LOG: no edge first b7_n"

test compose-garbled "an edge that is no number fails" -body {
    compose_run garbled [regsub -line {^(edge first pa\.2) .*$} [compose_log] {\1 1.2e-9x}]
} -returnCodes error -match glob -result "compose: *: edge first pa.2 '1.2e-9x' is not a number"

test compose-twice "an edge given twice fails" -body {
    compose_run twice "[compose_log]\nedge first b3_p 2.0e-9"
} -returnCodes error -match glob -result "compose: *: edge first b3_p is given twice"

test compose-run-name "an unknown run fails" -body {
    compose_run run "[compose_log]\nedge middle b3_p 2.0e-9"
} -returnCodes error -match glob -result "compose: *: run 'middle' is none of first, last"

test compose-short-line "an edge line without its time fails" -body {
    compose_run short "[compose_log]\nedge first b3_p"
} -returnCodes error -match glob -result "compose: *: cannot read 'edge first b3_p'"

test compose-no-period "a log without its period fails" -body {
    compose_run no_period [regsub -line {^period .*$} [compose_log] ""]
} -returnCodes error -match glob -result "compose: *: no period line"

test compose-no-tree "a log without tree b fails" -body {
    compose_run no_tree [regsub -line {^tree b .*$} [compose_log] ""]
} -returnCodes error -match glob -result "compose: *: no tree b line"

test compose-tree-twice "a tree that holds a tap twice fails" -body {
    compose_run dup_tree [regsub -line {^tree a .*$} [compose_log] {tree a {b0 b1 b2 b3} {b4 b5 b6 b7} {b8 b9 b10 b11} {b12 b13 b14 b4}}]
} -returnCodes error -result "compose: LOG: tree a holds b4 2 times"

test compose-no-lock "b16_p no later than b0_n fails" -body {
    set text [compose_log]
    foreach run {first last} {
        set text [regsub -line "^edge $run b16_p .*$" $text "edge $run b16_p 1.9e-9"]
    }
    compose_run no_lock $text
} -returnCodes error -result "compose: LOG: b16_p is no later than b0_n from their reference edges, so no scale of the row meets the lock"

test compose-no-file "a missing log fails" -body {
    exec [info nameofexecutable] $compose_script [file join $compose_scratch absent.log] 2>@1
} -returnCodes error -match glob -result "compose: */absent.log: no such log*"

test compose-usage "two logs print the usage" -body {
    exec [info nameofexecutable] $compose_script one two 2>@1
} -returnCodes error -match glob -result "compose: usage: *"

file delete -force $compose_scratch
cleanupTests
