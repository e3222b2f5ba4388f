set root [file dirname [file dirname [file normalize [info script]]]]
set kitname $::env(DORLAY_KIT)
set cell $::env(DORLAY_CELL)
set out [file normalize $::env(DORLAY_GDS)]
set given [expr {[info exists ::env(DORLAY_PARAMS)] ? $::env(DORLAY_PARAMS) : {}}]

source $root/lib/kit/$kitname.tcl
source $root/lib/dorlay.tcl
foreach file [glob $root/lib/*.tcl] {
    if {[file tail $file] ni {dorlay.tcl build.tcl}} {
        source $file
    }
}

set scratch [file join [file dirname $out] .. mag $cell]
file mkdir $scratch
cd $scratch
if {[catch {dorlay::$cell $cell $given} message]} {
    puts stderr "build: $message"
    exit 1
}
dorlay::write_gds $cell $out
quit -noprompt
