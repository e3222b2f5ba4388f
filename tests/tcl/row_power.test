package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set row_power_script $root/analysis/row_power.tcl
set row_power_cases $root/tests/cases/row_power
set row_power_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] row_power_test_[pid]]
file mkdir $row_power_scratch

# the kit table only, for the hand calculations
source $row_power_script

proc row_power_run {args} {
    set status [catch {exec [info nameofexecutable] $::row_power_script {*}$args 2>@1} output options]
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

proc row_power_write {name lines} {
    set path [file join $::row_power_scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc row_power_hand {kit expression} {
    dict with ::row_power::kits $kit {}
    expr $expression
}

proc row_power_mw {frequency vdd vddl femtofarads} {
    format "row_power_hand_mw = %.6g" [expr {$frequency * $vdd * $vddl * $femtofarads * 1e-15 * 1e3}]
}

# hand calculation of the two inverters, in fF
set sky130_end_n [row_power_hand sky130 {0.42 * 0.15 * $cgn + 0.84 * 0.15 * $cgp + 1.18488}]
set sky130_end_p [row_power_hand sky130 {0.1218 * $cjn + 1.42 * $cjswn + 0.2436 * $cjp + 2.26 * $cjswp + 1.18488 + 1.70835}]
set sg13g2_end_n [row_power_hand sg13g2 {0.24 * 0.13 * $cgn + 0.36 * 0.13 * $cgp + 1.28648 + 1.46094}]
set sg13g2_end_p [row_power_hand sg13g2 {0.1068 * $cjn + 1.34 * $cjswn + 0.1224 * $cjp + 1.4 * $cjswp + 1.28648}]

test row_power-sky130-inverter "an inverter with a grounded and a coupling capacitor" -body {
    row_power_run $row_power_cases/inverter_sky130.spice sky130 1.8 1.25 250e6
} -result [row_power_mw 250e6 1.8 1.25 [expr {$sky130_end_n + $sky130_end_p}]]

test row_power-sg13g2-inverter "sg13g2 sizes and areas with their SI suffixes" -body {
    row_power_run $row_power_cases/inverter_sg13g2.spice sg13g2 1.2 0.93 500e6
} -result [row_power_mw 500e6 1.2 0.93 [expr {$sg13g2_end_n + $sg13g2_end_p}]]

test row_power-coupling "the coupling capacitor counts on both of its nets" -body {
    row_power_run $row_power_cases/inverter_sky130.spice sky130 1.8 1.25 250e6 --nets
} -result [join [list \
    [format "end_n %.6g" $sky130_end_n] \
    [format "end_p %.6g" $sky130_end_p] \
    [row_power_mw 250e6 1.8 1.25 [expr {$sky130_end_n + $sky130_end_p}]]] \n]

set row_power_lines {
    {X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15}
    {Cw0 a vss 3f}
    {Cw1 b vss 0.5f}
}
set row_power_a [row_power_hand sky130 {0.1218 * $cjn + 1.42 * $cjswn + 3.0}]
set row_power_b [row_power_hand sky130 {0.42 * 0.15 * $cgn + 0.5}]
set row_power_two [join [list \
    [format "a %.6g" $row_power_a] \
    [format "b %.6g" $row_power_b] \
    [row_power_mw 250e6 1.8 1.25 [expr {$row_power_a + $row_power_b}]]] \n]

test row_power-order-forward "two unequal nets, the larger first" -body {
    row_power_run [row_power_write forward.spice $row_power_lines] sky130 1.8 1.25 250e6 --nets
} -result $row_power_two

test row_power-order-reverse "two unequal nets, the smaller first" -body {
    row_power_run [row_power_write reverse.spice [lreverse $row_power_lines]] sky130 1.8 1.25 250e6 --nets
} -result $row_power_two

test row_power-interp "every interpolated tap adds twice the sharpener input" -body {
    row_power_run $row_power_cases/inverter_sky130.spice sky130 1.8 1.25 250e6 --interp 34 --csharp 2e-15
} -result [row_power_mw 250e6 1.8 1.25 [expr {$sky130_end_n + $sky130_end_p + 34 * 2 * 2.0}]]

# failures
set row_power_device {X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15}
set row_power_failures [list \
    missing {} [file join $row_power_scratch absent.spice] sky130 \
        "*cannot read*absent.spice*" \
    unreadable {} $row_power_scratch sky130 \
        "*cannot read*" \
    kit {} $row_power_cases/inverter_sky130.spice nokit \
        "*unknown kit 'nokit'*" \
    no-devices {{Cw0 a vss 1f}} {} sky130 \
        "*no transistors*" \
    no-capacitors [list $row_power_device] {} sky130 \
        "*no wiring capacitors*" \
    no-width [list [string map {" w=0.42" ""} $row_power_device] {Cw0 a vss 1f}] {} sky130 \
        "*device X0 has no w" \
    no-length [list [string map {" l=0.15" ""} $row_power_device] {Cw0 a vss 1f}] {} sky130 \
        "*device X0 has no l" \
    text-value [list $row_power_device {Cw0 a vss large}] {} sky130 \
        "*capacitor Cw0 value 'large' is not a number" \
    other-element [list $row_power_device {Cw0 a vss 1f} {R0 a b 100}] {} sky130 \
        "*neither a transistor nor a capacitor*" \
    wrong-units [list [string map {w=0.42 w=0.42u} $row_power_device] {Cw0 a vss 1f}] {} sky130 \
        "*units do not fit*"]

foreach {name lines path kit message} $row_power_failures {
    if {$path eq ""} {
        set path [row_power_write $name.spice $lines]
    }
    test row_power-fail-$name "a bad netlist or kit stops with a message ($name)" -body {
        row_power_run $path $kit 1.8 1.25 250e6
    } -returnCodes error -match glob -result "exit 1: row_power: $message"
}

set row_power_arguments {
    vdd {0 1.25 250e6} "*VDD must be positive*"
    vdd-text {high 1.25 250e6} "*VDD: 'high' is not a number*"
    vddl {1.8 -1.25 250e6} "*VDDL must be positive*"
    frequency {1.8 1.25 0} "*FREQ_HZ must be positive*"
}
foreach {name values message} $row_power_arguments {
    test row_power-fail-$name "a supply or frequency that is not positive stops ($name)" -body {
        row_power_run $row_power_cases/inverter_sky130.spice sky130 {*}$values
    } -returnCodes error -match glob -result "exit 1: row_power: $message"
}

test row_power-fail-interp "--interp without --csharp stops" -body {
    row_power_run $row_power_cases/inverter_sky130.spice sky130 1.8 1.25 250e6 --interp 34
} -returnCodes error -match glob -result "exit 1: row_power: *go together*"

test row_power-fail-usage "too few arguments print the usage" -body {
    row_power_run $row_power_cases/inverter_sky130.spice sky130 1.8 1.25
} -returnCodes error -match glob -result "exit 1: row_power: usage:*"

file delete -force $row_power_scratch
namespace delete ::row_power
cleanupTests
