package require tcltest
namespace import ::tcltest::*
configure {*}$argv
set passed 0
set failed 0
set broken {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# a file that stops while loading has run none of its tests, so it counts as a failure
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file]: $message"
        lappend broken [file tail $file]
    }
}
puts "$passed passed, $failed failed, [llength $broken] files broken"
if {$failed > 0 || $passed == 0 || [llength $broken] > 0} {
    exit 1
}
