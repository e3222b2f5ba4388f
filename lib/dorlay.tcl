namespace eval dorlay {
    variable kit
    variable fets {}
    variable libdir [file dirname [file normalize [info script]]]
}

# parameters

proc dorlay::params {cell given defaults ranges} {
    if {[llength $given] % 2} {
        error "$cell: parameters must be a dict of key and value pairs"
    }
    dict for {key value} $given {
        if {![dict exists $ranges $key]} {
            error "$cell: unknown parameter '$key' (known: [lsort [dict keys $ranges]])"
        }
    }
    set merged [dict merge $defaults $given]
    dict for {key range} $ranges {
        if {![dict exists $merged $key]} {
            error "$cell: parameter '$key' is missing and the kit gives no default"
        }
        lassign $range low high kind
        set value [dict get $merged $key]
        if {$kind eq "int"} {
            if {![string is integer -strict $value]} {
                error "$cell: parameter '$key' = '$value' is not an integer"
            }
        } elseif {![string is double -strict $value]} {
            error "$cell: parameter '$key' = '$value' is not a number"
        }
        if {$value < $low || $value > $high} {
            error "$cell: parameter '$key' = $value is outside $low to $high"
        }
    }
    return $merged
}

proc dorlay::kitget {args} {
    variable kit
    if {![info exists kit]} {
        error "no kit loaded: source lib/kit/KIT.tcl first"
    }
    if {![dict exists $kit {*}$args]} {
        error "kit [dict get $kit name] has no entry '[join $args .]'"
    }
    return [dict get $kit {*}$args]
}

proc dorlay::layer {name} {
    return [kitget layer $name]
}

proc dorlay::rule {name} {
    return [kitget rule $name]
}

proc dorlay::frame {name} {
    return [kitget frame $name]
}

# painting, coordinates in um

proc dorlay::u {um} {
    return [expr {int(round($um * [kitget units_per_um]))}]
}

proc dorlay::rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc dorlay::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc dorlay::pad {layer x y size} {
    lassign $size width height
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc dorlay::mcon {x y} {
    square [layer li] $x $y [rule licon]
    square [layer licon] $x $y [rule mcon]
    pad [layer m1] $x $y [rule mcon_pad]
}

proc dorlay::via1 {x y} {
    pad [layer m1] $x $y [rule via1_pad]
    pad [layer m2] $x $y [rule via1_pad]
    square [layer via1] $x $y [rule via1]
}

proc dorlay::via2 {x y} {
    pad [layer m2] $x $y [rule via2_m2]
    pad [layer m3] $x $y [rule via2_m3]
    square [layer via2] $x $y [rule via2]
}

proc dorlay::track {name x1 x2} {
    set y [lindex [frame track] [expr {$name - 1}]]
    set h [expr {[frame track_h] / 2.0}]
    rect [layer m2] $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc dorlay::track_y {name} {
    return [lindex [frame track] [expr {$name - 1}]]
}

proc dorlay::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# devices from the kit's generators

proc dorlay::read_mag {file} {
    set handle [open $file]
    set layers {}
    set current ""
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $current [list $x1 $y1 $x2 $y2]
        }
    }
    close $handle
    return $layers
}

proc dorlay::bounds {rects} {
    set box {}
    foreach r $rects {
        if {$box eq {}} {
            set box $r
            continue
        }
        lassign $box a b c d
        lassign $r x1 y1 x2 y2
        set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    return $box
}

proc dorlay::to_um {values} {
    set scale [kitget units_per_um]
    return [lmap v $values {expr {double($v) / $scale}}]
}

# generated device cell for one size, with its terminals in um about its origin
proc dorlay::fet_cell {type w l} {
    variable fets
    set key [list $type $w $l]
    if {[dict exists $fets $key]} {
        return [dict get $fets $key]
    }
    lassign [kitget $type] generator options
    set name [magic::gencell_makecell $generator {*}$options w $w l $l nf 1 m 1]
    writeall force $name
    set layers [read_mag $name.mag]
    set diffrects {}
    foreach kind [layer [string index $type 0]diff] {
        if {[dict exists $layers $kind]} {
            lappend diffrects {*}[dict get $layers $kind]
        }
    }
    set contact [layer [string index $type 0]dc]
    if {![dict exists $layers $contact] || [llength [dict get $layers $contact]] != 2} {
        error "$name: expected two diffusion contact columns on '$contact'"
    }
    set columns [lsort -integer -index 0 [dict get $layers $contact]]
    set gates [dict get $layers [layer gatec]]
    if {[llength $gates] != 1} {
        error "$name: expected one gate contact"
    }
    set info [dict create name $name \
        diff [to_um [bounds $diffrects]] \
        left [to_um [lindex $columns 0]] \
        right [to_um [lindex $columns 1]] \
        gate [to_um [lindex $gates 0]]]
    dict set fets $key $info
    return $info
}

# place a device with its gate centred on x and its diffusion edge on y, the
# lower edge for a pmos and the upper edge for an nmos, so the gates face the tracks
proc dorlay::place_fet {type w l x y} {
    set info [fet_cell $type $w $l]
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    lassign [dict get $info diff] dx1 dy1 dx2 dy2
    set ox [expr {$x - ($gx1 + $gx2) / 2.0}]
    set oy [expr {$type eq "nfet" ? $y - $dy2 : $y - $dy1}]
    box values [u $ox] [u $oy] [u $ox] [u $oy]
    getcell [dict get $info name] child 0 0
    set placed [dict create]
    foreach part {diff left right gate} {
        lassign [dict get $info $part] x1 y1 x2 y2
        dict set placed $part [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    }
    return $placed
}

# an inverter column: nmos below, pmos above, gate joined in li, drains in metal1
proc dorlay::inverter {x wn ln wp lp} {
    set n [place_fet nfet $wn $ln $x [frame ndiff_top]]
    set p [place_fet pfet $wp $lp $x [frame pdiff_bottom]]
    set rail [frame rail]
    set height [frame height]
    set m1 [layer m1]

    # sources to the rails
    lassign [dict get $n left] x1 y1 x2 y2
    rect $m1 [expr {$x1 - 0.03}] [expr {$rail / 2}] [expr {$x2 + 0.03}] [expr {$y2}]
    lassign [dict get $p left] x1 y1 x2 y2
    rect $m1 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] [expr {$height - $rail / 2}]

    # drains
    lassign [dict get $n right] x1 ny1 x2 ny2
    lassign [dict get $p right] px1 py1 px2 py2
    rect $m1 [expr {$x1 - 0.03}] $ny1 [expr {$x2 + 0.03}] $py2

    # gates
    lassign [dict get $n gate] x1 ny1 x2 ny2
    lassign [dict get $p gate] x1 py1 x2 py2
    set half [expr {[rule li_w] / 2.0}]
    rect [layer li] [expr {$x - $half}] $ny1 [expr {$x + $half}] $py2
    return [list $n $p]
}

# the gate of column x reaches track t through li, mcon and via1
proc dorlay::gate_tap {x t} {
    set y [track_y $t]
    set tap [expr {$x + [frame gate_tap]}]
    set half [expr {[rule li_w] / 2.0}]
    rect [layer li] [expr {$tap - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    mcon $tap $y
    via1 $tap $y
    return $tap
}

proc dorlay::drain_tap {x t} {
    set tap [expr {$x + [frame drain_tap]}]
    via1 $tap [track_y $t]
    return $tap
}

# substrate and well ties along the rails of a cell of width w
proc dorlay::rails {width} {
    set rail [frame rail]
    set height [frame height]
    set tap [rule tap_w]
    set pitch [rule licon_pitch]
    set count [expr {int(round($width / $pitch))}]
    set half [expr {[rule li_w] / 2.0}]

    set yb [expr {$rail / 2}]
    set yt [expr {$height - $rail / 2}]
    rect [layer ptap] 0 0 $width [expr {$yb + $tap / 2}]
    rect [layer ntap] 0 [expr {$yt - $tap / 2}] $width $height
    rect [layer li] 0 [expr {$yb - $half}] $width [expr {$yb + $half}]
    rect [layer li] 0 [expr {$yt - $half}] $width [expr {$yt + $half}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i + 0.5) * $width / $count}]
        square [layer ptapc] $x $yb [rule licon]
        square [layer ntapc] $x $yt [rule licon]
        square [layer licon] $x $yb [rule mcon]
        square [layer licon] $x $yt [rule mcon]
    }
    rect [layer m1] 0 0 $width $rail
    rect [layer m1] 0 [expr {$height - $rail}] $width $height
    set over [rule well_over_tap]
    rect [layer well] [expr {-$over}] [frame well_bottom] [expr {$width + $over}] [expr {$height + $over}]
}

proc dorlay::rail_pins {width} {
    set rail [frame rail]
    set height [frame height]
    pin vss [layer m1] 0 0 $width $rail
    pin vddl [layer m1] 0 [expr {$height - $rail}] $width $height
}

# magic session helpers

proc dorlay::new_cell {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    load $name
    snap internal
    box values 0 0 0 0
}

proc dorlay::write_gds {name file} {
    load $name
    select top cell
    gds write $file
}

# closed p+ ring on metal1 around an inner box
proc dorlay::ptap_ring {x1 y1 x2 y2 width} {
    set tap [rule tap_w]
    set pitch [rule licon_pitch]
    set half [expr {$width / 2.0}]
    set li [expr {[rule li_w] / 2.0}]
    set xa [expr {$x1 - $half}]
    set xb [expr {$x2 + $half}]
    set ya [expr {$y1 - $half}]
    set yb [expr {$y2 + $half}]
    foreach {layer w} [list [layer ptap] $tap [layer li] [rule li_w] [layer m1] $width] {
        set h [expr {$w / 2.0}]
        rect $layer [expr {$xa - $h}] [expr {$ya - $h}] [expr {$xb + $h}] [expr {$ya + $h}]
        rect $layer [expr {$xa - $h}] [expr {$yb - $h}] [expr {$xb + $h}] [expr {$yb + $h}]
        rect $layer [expr {$xa - $h}] [expr {$ya - $h}] [expr {$xa + $h}] [expr {$yb + $h}]
        rect $layer [expr {$xb - $h}] [expr {$ya - $h}] [expr {$xb + $h}] [expr {$yb + $h}]
    }
    set nx [expr {int(($xb - $xa) / $pitch)}]
    set ny [expr {int(($yb - $ya) / $pitch)}]
    for {set i 1} {$i < $nx} {incr i} {
        set x [expr {$xa + $i * ($xb - $xa) / $nx}]
        foreach y [list $ya $yb] {
            square [layer ptapc] $x $y [rule licon]
            square [layer licon] $x $y [rule mcon]
        }
    }
    for {set i 1} {$i < $ny} {incr i} {
        set y [expr {$ya + $i * ($yb - $ya) / $ny}]
        foreach x [list $xa $xb] {
            square [layer ptapc] $x $y [rule licon]
            square [layer licon] $x $y [rule mcon]
        }
    }
    return [list [expr {$xa - $half}] [expr {$ya - $half}] [expr {$xb + $half}] [expr {$yb + $half}]]
}

# place a use with its origin at x y, mirrored about y = 0 when flip is set
proc dorlay::place {cell x y {flip 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}
