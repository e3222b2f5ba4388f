if {$argc < 1 || $argc > 2} {
    puts stderr "usage: tclsh analysis/cap_constants.tcl KIT \[DECK\]"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "cap_constants: PDK_ROOT is not set"
    exit 1
}
set kit [lindex $argv 0]
set pdk $env(PDK_ROOT)

# kits
# the sizes {w ad pd} are those of the extracted delay_row, with each half of a shared
# diffusion as its own entry, as Magic writes it
set sky130 $pdk/sky130A/libs.tech/combined
set kits [dict create \
    sky130 [dict create \
        models [list \
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1" \
            ".include $sky130/continuous/parameters_fet_tt.spice" \
            ".include $sky130/continuous/parameters_res_nom.spice" \
            ".include $sky130/continuous/parameters_cap_nom.spice" \
            ".include $sky130/continuous/models_global.spice" \
            ".include $sky130/continuous/models_fet.spice" \
            ".include $sky130/corners/tt.spice" \
            ".include $sky130/corners/tt/specialized_cells.spice"] \
        n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 \
        length_unit "" area_unit "" l 0.15 vddl 1.25 \
        sizes_n {{0.42 0.1218 1.42} {0.6 0.174 1.78} {1.2 0.348 2.98}} \
        sizes_p {{0.84 0.2436 2.26} {1.2 0.348 2.98} {2.4 0.696 5.38}}] \
    sg13g2 [dict create \
        models [list ".lib $pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"] \
        spiceinit $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit \
        n sg13_lv_nmos p sg13_lv_pmos \
        length_unit u area_unit p l 0.13 vddl 0.93 \
        sizes_n {{0.15 0.1005 1.34} {0.24 0.1068 1.34} {0.72 0.2448 2.12} {1.2 0.408 3.08} {1.2 0.228 1.58}} \
        sizes_p {{0.3 0.102 1.28} {0.36 0.1224 1.4} {0.84 0.2856 2.36} {1.8 0.612 4.28} {1.8 0.342 2.18}}]]

if {![dict exists $kits $kit]} {
    puts stderr "cap_constants: unknown kit '$kit' (known: [lsort [dict keys $kits]])"
    exit 1
}
dict with kits $kit {}

proc device {name drain gate source bulk model size} {
    global l length_unit area_unit
    lassign $size width area perimeter
    set line "$name $drain $gate $source $bulk $model w=$width$length_unit l=$l$length_unit"
    append line " ad=$area$area_unit pd=$perimeter$length_unit as=$area$area_unit ps=$perimeter$length_unit"
    return $line
}

# deck
# every gate is swung as in an inverter, with its drain swinging the other way, and
# every drain with its device held off. cjsw comes from a step in the first size's
# perimeter, and cj is then fitted to the whole drain charge of every size, so it also
# carries the overlap and the gate-edge sidewall, which the two-term formula has no
# place for.
set rise "pwl(0 0 0.1n 0 1.1n $vddl)"
set fall "pwl(0 $vddl 0.1n $vddl 1.1n 0)"
set perimeter_step 2.0
set lines [list "* gate and drain charge, $kit tt 27 C, swing $vddl V" {*}$models ".temp 27" ""]
lappend lines "vsup sup 0 $vddl" "vdn dn 0 $fall" "vdp dp 0 $rise"
set sources {}
foreach type {n p} {
    set model [set $type]
    set rail [expr {$type eq "n" ? 0 : "sup"}]
    set wave [expr {$type eq "n" ? $rise : $fall}]
    lappend lines "" "* $model"
    set index 0
    foreach size [set sizes_$type] {
        incr index
        lappend lines "vg$type$index g$type$index 0 $wave"
        lappend lines [device xg$type$index d$type g$type$index $rail $rail $model $size]
        lappend lines "vj$type$index j$type$index 0 $wave"
        lappend lines [device xj$type$index j$type$index $rail $rail $rail $model $size]
        lappend sources vg$type$index vj$type$index
    }
    lassign [lindex [set sizes_$type] 0] width area perimeter
    lappend lines "vs$type s$type 0 $wave"
    lappend lines [device xs$type s$type $rail $rail $rail $model [list $width $area [expr {$perimeter + $perimeter_step}]]]
    lappend sources vs$type
}
lappend lines "" ".control" "tran 1p 1.5n"
foreach source $sources {
    lappend lines "meas tran q$source integ i($source) from=0 to=1.5n"
    lappend lines "echo \"charge $source \$&q$source\""
}
lappend lines ".endc" ".end"

# run
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cap_constants_[pid]]
file mkdir $work
set deck [file join $work cap_constants.sp]
set channel [open $deck w]
puts $channel [join $lines \n]
close $channel
if {[info exists spiceinit]} {
    file copy -force $spiceinit [file join $work .spiceinit]
    set env(PDK) ihp-sg13g2
}
if {$argc == 2} {
    file copy -force $deck [lindex $argv 1]
}

set here [pwd]
set status [catch {
    cd $work
    exec ngspice -b cap_constants.sp 2>@1
} log]
cd $here
file delete -force $work
if {$status} {
    puts stderr "cap_constants: ngspice failed\n$log"
    exit 1
}

set charge [dict create]
foreach line [split $log \n] {
    if {[regexp {^charge (\S+) (\S+)$} $line -> source value] && [string is double -strict $value]} {
        dict set charge $source [expr {abs($value) * 1e15}]
    }
}
foreach source $sources {
    if {![dict exists $charge $source]} {
        puts stderr "cap_constants: no charge for $source in the ngspice log\n$log"
        exit 1
    }
}

# constants in fF/um2 (cg, cj) and fF/um (cjsw), as row_power.tcl keeps them
set row [dict create]
foreach type {n p} {
    set gate_sum 0.0
    set index 0
    foreach size [set sizes_$type] {
        incr index
        lassign $size width
        set gate_sum [expr {$gate_sum + [dict get $charge vg$type$index] / ($vddl * $width * $l)}]
    }
    set cg [expr {$gate_sum / $index}]
    set cjsw [expr {([dict get $charge vs$type] - [dict get $charge vj${type}1]) / ($vddl * $perimeter_step)}]

    # fit weighs every size by its own charge, so the narrow devices count as much as
    # the wide ones
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach size [set sizes_$type] {
        incr index
        lassign $size width area perimeter
        set drain [expr {[dict get $charge vj$type$index] / $vddl}]
        set numerator [expr {$numerator + $area / $drain * (1 - $perimeter * $cjsw / $drain)}]
        set denominator [expr {$denominator + ($area / $drain) ** 2}]
    }
    set cj [expr {$numerator / $denominator}]

    set index 0
    foreach size [set sizes_$type] {
        incr index
        lassign $size width area perimeter
        set gate [expr {[dict get $charge vg$type$index] / $vddl}]
        set drain [expr {[dict get $charge vj$type$index] / $vddl}]
        puts [format "%s w=%s: gate %.3f fF, table %+.1f %%; drain %.3f fF, table %+.1f %%" [set $type] $width \
            $gate [expr {100 * ($cg * $width * $l / $gate - 1)}] \
            $drain [expr {100 * (($cj * $area + $cjsw * $perimeter) / $drain - 1)}]]
    }
    dict set row cg$type [format %.3g $cg]
    dict set row cj$type [format %.3g $cj]
    dict set row cjsw$type [format %.3g $cjsw]
}
puts "$kit {$row}"
