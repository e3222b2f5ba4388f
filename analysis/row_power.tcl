namespace eval row_power {
    # kit constants at tt and 27 C over a swing of the locked vddl, made with
    #   tclsh analysis/cap_constants.tcl sky130
    #   tclsh analysis/cap_constants.tcl sg13g2
    # cg and cj are in fF/um2 and cjsw in fF/um. Gates are swung as in an inverter, so cg
    # carries the Miller-doubled overlap. cj is fitted to the whole charge of a drain of
    # the row's sizes, overlap and gate-edge sidewall included. Length is the size of a
    # netlist unit in metres, because sky130 netlists give plain microns and sg13g2
    # netlists give suffixed SI values.
    variable kits {
        sky130 {
            length 1e-6
            n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
            cgn 9.31 cjn 2.35 cjswn 0.0367
            cgp 6.92 cjp 1.16 cjswp 0.0839
        }
        sg13g2 {
            length 1
            n sg13_lv_nmos p sg13_lv_pmos
            cgn 16.9 cjn 2.31 cjswn 0.0228
            cgp 13.8 cjp 2.14 cjswp 0.0303
        }
    }
    variable supplies {vddl vss 0}
    variable usage "usage: tclsh analysis/row_power.tcl NETLIST KIT VDD VDDL FREQ_HZ \[--interp N\] \[--csharp F\] \[--nets\]"
}

proc row_power::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        return -code error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc row_power::load_on {nets net} {
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    return 0.0
}

proc row_power::read_lines {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        return -code error "cannot read $path: $message"
    }

    # join continuations, keeping the number of the first physical line
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                return -code error "$path:$number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc row_power::net_capacitance {path kit} {
    variable kits
    variable supplies
    set constants [dict get $kits $kit]
    set length [dict get $constants length]
    set models [dict create [dict get $constants n] n [dict get $constants p] p]
    set nets [dict create]
    set devices 0
    set capacitors 0

    foreach entry [read_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower $line] {
            .subckt* - .ends* - .end {
                continue
            }
            x* {
                set positional {}
                set values [dict create m 1.0]
                foreach word $words {
                    if {[string first = $word] < 0} {
                        lappend positional $word
                        continue
                    }
                    lassign [split $word =] key value
                    set key [string tolower $key]
                    if {$key in {w l ad pd as ps m}} {
                        if {[catch {number $value} value]} {
                            return -code error "$where: $key $value"
                        }
                        dict set values $key $value
                    }
                }
                if {[llength $positional] != 6} {
                    return -code error "$where: a device needs drain, gate, source, bulk and model: $line"
                }
                set name [lindex $positional 0]
                lassign [string tolower [lrange $positional 1 end]] drain gate source bulk model
                if {![dict exists $models $model]} {
                    return -code error "$where: '$model' is no $kit transistor"
                }
                foreach key {w l ad pd as ps} {
                    if {![dict exists $values $key]} {
                        return -code error "$where: device $name has no $key"
                    }
                }
                set type [dict get $models $model]
                dict with values {}
                set micron [expr {$length / 1e-6}]
                foreach key {w l} {
                    set size [expr {[set $key] * $micron}]
                    if {$size < 0.01 || $size > 1000} {
                        return -code error "$where: device $name has $key = $size um, so the kit's units do not fit this netlist"
                    }
                }

                # gate and both diffusions, in fF
                set load [list $gate [expr {$w * $l * $micron ** 2 * [dict get $constants cg$type]}]]
                foreach {net area perimeter} [list $drain $ad $pd $source $as $ps] {
                    lappend load $net [expr {$area * $micron ** 2 * [dict get $constants cj$type] + $perimeter * $micron * [dict get $constants cjsw$type]}]
                }
                foreach {net capacitance} $load {
                    if {$net ni $supplies} {
                        dict set nets $net [expr {[load_on $nets $net] + $m * $capacitance}]
                    }
                }
                incr devices
            }
            c* {
                if {[llength $words] != 4} {
                    return -code error "$where: a capacitor needs two nets and a value: $line"
                }
                lassign $words name first second value
                set first [string tolower $first]
                set second [string tolower $second]
                if {[catch {number $value} value]} {
                    return -code error "$where: capacitor $name value $value"
                }
                if {$value < 0} {
                    return -code error "$where: capacitor $name is negative"
                }
                foreach net [list $first $second] {
                    if {$net ni $supplies} {
                        dict set nets $net [expr {[load_on $nets $net] + $value * 1e15}]
                    }
                }
                incr capacitors
            }
            default {
                return -code error "$where: neither a transistor nor a capacitor: $line"
            }
        }
    }

    if {$devices == 0} {
        return -code error "$path: no transistors"
    }
    if {$capacitors == 0} {
        return -code error "$path: no wiring capacitors"
    }
    return $nets
}

proc row_power::main {arguments} {
    variable kits
    variable usage

    set positional {}
    set interp ""
    set csharp ""
    set list_nets 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --interp - --csharp {
                if {[llength $arguments] == 0} {
                    return -code error "$word needs a value\n$usage"
                }
                set arguments [lassign $arguments [string range $word 2 end]]
            }
            --nets {
                set list_nets 1
            }
            default {
                if {[string match --* $word]} {
                    return -code error "unknown option $word\n$usage"
                }
                lappend positional $word
            }
        }
    }
    if {[llength $positional] != 5} {
        return -code error $usage
    }
    lassign $positional path kit vdd vddl frequency

    foreach {name label} {vdd VDD vddl VDDL frequency FREQ_HZ} {
        if {[catch {number [set $name]} value]} {
            return -code error "$label: $value"
        }
        if {$value <= 0} {
            return -code error "$label must be positive, not [set $name]"
        }
        set $name $value
    }

    # interpolator load
    # every tap output sees the even node's sharpener and half of each odd one
    set extra 0.0
    if {($interp eq "") != ($csharp eq "")} {
        return -code error "--interp and --csharp go together"
    }
    if {$interp ne ""} {
        if {![string is digit -strict $interp]} {
            return -code error "--interp wants a count of taps, not $interp"
        }
        if {[catch {number $csharp} sharpener] || $sharpener <= 0} {
            return -code error "--csharp wants a positive capacitance, not $csharp"
        }
        set extra [expr {$interp * 2 * $sharpener}]
    }

    if {![dict exists $kits $kit]} {
        return -code error "unknown kit '$kit' (known: [lsort [dict keys $kits]])"
    }

    set nets [net_capacitance $path $kit]
    set total 0.0
    foreach net [lsort [dict keys $nets]] {
        set capacitance [dict get $nets $net]
        if {$list_nets} {
            puts [format "%s %.6g" $net $capacitance]
        }
        set total [expr {$total + $capacitance}]
    }
    set power [expr {$frequency * $vdd * $vddl * ($total * 1e-15 + $extra) * 1e3}]
    puts [format "row_power_hand_mw = %.6g" $power]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {row_power::main $argv} message]} {
        puts stderr "row_power: $message"
        exit 1
    }
}
