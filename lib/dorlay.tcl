namespace eval dorlay {
    variable kit
    variable shape
    variable placed
    variable fets {}
    variable current {}
    variable pins {}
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
        if {$kind eq "dict"} {
            if {[llength $value] % 2} {
                error "$cell: parameter '$key' must be a dict of key and value pairs"
            }
            continue
        }
        if {$kind eq "choice"} {
            if {$value ni $low} {
                error "$cell: parameter '$key' = '$value' is none of [join $low {, }]"
            }
            continue
        }
        if {$kind eq "name"} {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                error "$cell: parameter '$key' = '$value' is no net name (lower case letters, digits and _)"
            }
            continue
        }
        if {$kind eq "int"} {
            if {![string is integer -strict $value]} {
                error "$cell: parameter '$key' = '$value' is not an integer"
            }
        } elseif {![string is double -strict $value] || [catch {expr {$value * 1.0}}]} {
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
    variable shape
    if {![info exists shape]} {
        error "no frame fitted: call fit_frame before drawing"
    }
    return [dict get $shape $name]
}

# the frame of one row of columns: the nmos fingers hang from ndiff_top, the tracks
# follow at the kit's pitch, and the pmos fingers stand above them, so the straps
# that cross the tracks are no longer than the devices and tracks need
proc dorlay::fit_frame {nfinger pfinger tracks} {
    variable shape
    set rules [kitget frame]

    # a drain's contact metal is stretched by drain_m1_min away from the gates, from a
    # contact that sits inset within the finger, so a short finger stands further from
    # its rail
    set clear [expr {[dict get $rules rail] + [rule m1_space] + [route drain_m1_min] + [dict get $rules inset]}]
    dict set rules nbottom [expr {max([dict get $rules nbottom], $clear - $nfinger)}]
    dict set rules ptop [expr {max([dict get $rules ptop], $clear - $pfinger)}]
    set ntop [expr {[dict get $rules nbottom] + $nfinger}]
    set first [expr {$ntop + [dict get $rules gap_n]}]
    set ys {}
    for {set i 0} {$i < $tracks} {incr i} {
        lappend ys [expr {$first + $i * [dict get $rules pitch]}]
    }
    set pbottom [expr {[lindex $ys end] + [dict get $rules gap_p]}]
    set ptop [expr {$pbottom + $pfinger}]
    set height [expr {$ptop + [dict get $rules ptop]}]

    # the well sits midway between the rows, but no lower than its space from the
    # nmos allows; the cell grows taller if the well is still shorter than well_min
    set low [expr {$ntop + [dict get $rules well_space]}]
    set top [expr {$height + [rule well_over_tap]}]
    set well [expr {max($low, min(0.5 * ($ntop + $pbottom), $top - [dict get $rules well_min]))}]
    set height [expr {$height + max(0.0, $well + [dict get $rules well_min] - $top)}]
    set shape [dict create \
        rail [dict get $rules rail] \
        height $height \
        track $ys \
        track_h [dict get $rules track_h] \
        ndiff_bottom_min [dict get $rules nbottom] \
        ndiff_top $ntop \
        pdiff_bottom $pbottom \
        pdiff_top_max $ptop \
        well_bottom $well \
        column [dict get $rules column] \
        column_narrow [dict get $rules column_narrow]]
    return $shape
}

# fit the frame to a cell's own fingers, or to the taller ones that its row holds
proc dorlay::cell_frame {cell fingers held tracks} {
    lassign $fingers nfinger pfinger
    lassign $held nframe pframe
    if {$nframe == 0} {
        set nframe $nfinger
    }
    if {$pframe == 0} {
        set pframe $pfinger
    }
    if {$nfinger > $nframe + 1e-6} {
        error "$cell: an nmos finger of $nfinger um does not fit the frame's $nframe um (frame_n)"
    }
    if {$pfinger > $pframe + 1e-6} {
        error "$cell: a pmos finger of $pfinger um does not fit the frame's $pframe um (frame_p)"
    }
    return [fit_frame $nframe $pframe $tracks]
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

# a contact with its pads, from the kit's stack table
proc dorlay::contact {name x y} {
    set stack [kitget contact $name]
    dict with stack {
        pad $lower $x $y $lower_pad
        pad $upper $x $y $upper_pad
        square $cut $x $y $size
    }
}

proc dorlay::contacts {names x y} {
    foreach name $names {
        contact $name $x $y
    }
}

proc dorlay::route {name} {
    return [kitget route $name]
}

proc dorlay::track {name x1 x2} {
    set y [track_y $name]
    set h [expr {[frame track_h] / 2.0}]
    rect [route track] $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc dorlay::track_y {name} {
    return [lindex [frame track] [expr {$name - 1}]]
}

# vertical link between two tracks at x
proc dorlay::jog {x from to} {
    set w [expr {[route jog_w] / 2.0}]
    contacts [route jog_via] $x [track_y $from]
    contacts [route jog_via] $x [track_y $to]
    rect [route jog] [expr {$x - $w}] [track_y $from] [expr {$x + $w}] [track_y $to]
}

# vertical link from a track of the cell row down to a track of the mirrored row below
proc dorlay::drop {x top bottom} {
    set w [expr {[route drop_w] / 2.0}]
    contacts [route drop_via] $x $top
    contacts [route drop_via] $x $bottom
    rect [route drop] [expr {$x - $w}] $bottom [expr {$x + $w}] $top
}

# the drain of a column of the kit's tap buffer, from its gate centre
proc dorlay::drain_x {x} {
    set buffer [kitget tap_buffer]
    set info [fet_cell nfet [dict get $buffer wn] [dict get $buffer ln] [dict get $buffer nf]]
    lassign [dict get $info gate] gx1 - gx2 -
    lassign [dict get $info drain] dx1 - dx2 -
    return [expr {$x + ($dx1 + $dx2 - $gx1 - $gx2) / 2.0}]
}

proc dorlay::pin {name layer x1 y1 x2 y2} {
    variable current
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    dict set pins $current $name [list $layer $x1 $y1 $x2 $y2]
}

# a name on an inner net, at a point of its drawing on layer, so that benches and the
# extracted netlist find the net by the schematic's name
proc dorlay::net_label {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

# the pins drawn in a cell built in this session: name -> layer x1 y1 x2 y2, in um
proc dorlay::pins_of {cell} {
    variable pins
    if {![dict exists $pins $cell]} {
        error "$cell: no pins drawn in this session"
    }
    return [dict get $pins $cell]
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

proc dorlay::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc dorlay::to_um {values} {
    set scale [kitget units_per_um]
    return [lmap v $values {expr {double($v) / $scale}}]
}

# generated device cell for one size, with its terminals in um about its origin
proc dorlay::fet_cell {type w l fingers} {
    variable fets
    set key [list $type $w $l $fingers]
    if {[dict exists $fets $key]} {
        return [dict get $fets $key]
    }
    lassign [kitget $type] generator options
    set finger [expr {$w / double($fingers)}]
    set name [magic::gencell_makecell $generator {*}$options w $finger l $l nf $fingers m 1]
    writeall force $name
    set layers [read_mag $name.mag]
    set diffrects {}
    foreach kind [layer [string index $type 0]diff] {
        if {[dict exists $layers $kind]} {
            lappend diffrects {*}[dict get $layers $kind]
        }
    }
    set contact [layer [string index $type 0]dc]
    if {![dict exists $layers $contact] || [llength [dict get $layers $contact]] != $fingers + 1} {
        error "$name: expected [expr {$fingers + 1}] diffusion contact columns on '$contact'"
    }
    set columns [lmap column [lsort -integer -index 0 [dict get $layers $contact]] {to_um $column}]
    if {![dict exists $layers [layer gatec]]} {
        error "$name: no gate contact on '[layer gatec]'"
    }
    set gates [dict get $layers [layer gatec]]
    if {[llength $gates] != $fingers} {
        error "$name: expected $fingers gate contacts"
    }

    # the drain is the second column, shared between two fingers
    set info [dict create name $name \
        diff [to_um [bounds $diffrects]] \
        drain [lindex $columns 1] \
        sources [lreplace $columns 1 1] \
        gate [to_um [bounds $gates]]]
    dict set fets $key $info
    return $info
}

# place a device with its gate centred on x and its diffusion edge on y, the
# lower edge for a pmos and the upper edge for an nmos, so the gates face the tracks
proc dorlay::place_fet {type w l fingers x y} {
    set info [fet_cell $type $w $l $fingers]
    lassign [dict get $info gate] gx1 gy1 gx2 gy2
    lassign [dict get $info diff] dx1 dy1 dx2 dy2
    set ox [expr {$x - ($gx1 + $gx2) / 2.0}]
    set oy [expr {$type eq "nfet" ? $y - $dy2 : $y - $dy1}]
    box values [u $ox] [u $oy] [u $ox] [u $oy]
    getcell [dict get $info name] child 0 0
    set placed [dict create]
    foreach part {diff drain gate} {
        dict set placed $part [shift [dict get $info $part] $ox $oy]
    }
    dict set placed sources [lmap column [dict get $info sources] {shift $column $ox $oy}]
    return $placed
}

# an inverter column: nmos below, pmos above, gates and drains joined across the tracks
proc dorlay::inverter {x wn ln wp lp {fingers 1} {nsources rail} {psources rail}} {
    variable placed
    set n [place_fet nfet $wn $ln $fingers $x [frame ndiff_top]]
    set p [place_fet pfet $wp $lp $fingers $x [frame pdiff_bottom]]
    set placed [dict create n $n p $p]
    set rail [frame rail]
    set height [frame height]

    # sources to the rails
    if {$nsources eq "rail"} {
        foreach column [dict get $n sources] {
            source_strap $column [expr {$rail / 2}]
        }
    }
    if {$psources eq "rail"} {
        foreach column [dict get $p sources] {
            source_strap $column [expr {$height - $rail / 2}]
        }
    }

    # drains: contact metal along the fingers, stretched away from the gates where
    # the kit's minimum area asks for it, and one strap across the tracks
    set contact [route contact]
    set grow [route column_over]
    set reach [route drain_m1_min]
    lassign [dict get $n drain] x1 ny1 x2 ny2
    rect $contact [expr {$x1 - $grow}] [expr {min($ny1, $ny2 - $reach)}] [expr {$x2 + $grow}] $ny2
    lassign [dict get $p drain] px1 py1 px2 py2
    rect $contact [expr {$px1 - $grow}] $py1 [expr {$px2 + $grow}] [expr {max($py2, $py1 + $reach)}]
    set half [expr {[route drain_w] / 2.0}]
    set xd [expr {($x1 + $x2) / 2.0}]
    set end [route drain_end]
    set ybottom [expr {$ny2 - $end}]
    set ytop [expr {$py1 + $end}]
    contacts [route drain_end_via] $xd $ybottom
    contacts [route drain_end_via] $xd $ytop
    rect [route drain] [expr {$xd - $half}] $ybottom [expr {$xd + $half}] $ytop

    # gates
    lassign [dict get $n gate] x1 ny1 x2 ny2
    lassign [dict get $p gate] x1 py1 x2 py2
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$x - $half}] $ny1 [expr {$x + $half}] $py2
    return $xd
}

# a source column joined to the rail at y
proc dorlay::source_strap {column y {layer source}} {
    lassign $column x1 y1 x2 y2
    set grow [route column_over]
    rect [route $layer] [expr {$x1 - $grow}] [expr {min($y, $y1)}] [expr {$x2 + $grow}] [expr {max($y, $y2)}]
}

# the gate of column x reaches track t beside the column
proc dorlay::gate_tap {x t} {
    set y [track_y $t]
    set tap [expr {$x + [route gate_tap]}]
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$tap - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    contacts [route gate_via] $tap $y
    return $tap
}

proc dorlay::drain_tap {x t} {
    contacts [route drain_via] $x [track_y $t]
    return $x
}

# substrate and well ties along the rails of a cell of width w
proc dorlay::rails {width} {
    set rail [frame rail]
    set height [frame height]
    set tap [rule tap_w]
    set pitch [rule tap_pitch]
    set count [expr {int(round($width / $pitch))}]
    set yb [expr {$rail / 2}]
    set yt [expr {$height - $rail / 2}]
    rect [layer ptap] 0 0 $width [expr {$yb + $tap / 2}]
    rect [layer ntap] 0 [expr {$yt - $tap / 2}] $width $height
    set strip [rule tap_strip]
    if {$strip ne ""} {
        lassign $strip layer w
        rect $layer 0 [expr {$yb - $w / 2}] $width [expr {$yb + $w / 2}]
        rect $layer 0 [expr {$yt - $w / 2}] $width [expr {$yt + $w / 2}]
    }
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i + 0.5) * $width / $count}]
        square [layer ptapc] $x $yb [rule tap_contact]
        square [layer ntapc] $x $yt [rule tap_contact]
        foreach name [rule tap_via] {
            contact $name $x $yb
            contact $name $x $yt
        }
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
    variable pins
    if {[lsearch [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    dict unset pins $name
    edit $name
}

# go on drawing in a cell
proc dorlay::edit {name} {
    variable current
    load $name
    units internal
    snap internal
    box values 0 0 0 0
    set current $name
}

# the bounding box of the cell being drawn, in um
proc dorlay::extent {} {
    select top cell
    set values [box values]
    select clear
    box values 0 0 0 0
    return [to_um $values]
}

proc dorlay::write_gds {name file} {
    load $name
    select top cell
    gds write $file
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

# the gate strap of a column whose nmos and pmos share their gate but not their drains
proc dorlay::column_gate {n p x} {
    lassign [dict get $n gate] x1 ny1 x2 ny2
    lassign [dict get $p gate] x1 py1 x2 py2
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$x - $half}] $ny1 [expr {$x + $half}] $py2
}

# an nmos drain strapped up from its contact to track t alone; returns its x
proc dorlay::drain_rise {n t} {
    set contact [route contact]
    set grow [route column_over]
    set reach [route drain_m1_min]
    lassign [dict get $n drain] x1 y1 x2 y2
    rect $contact [expr {$x1 - $grow}] [expr {min($y1, $y2 - $reach)}] [expr {$x2 + $grow}] $y2
    set xd [expr {($x1 + $x2) / 2.0}]
    set ybottom [expr {$y2 - [route drain_end]}]
    contacts [route drain_end_via] $xd $ybottom
    set half [expr {[route drain_w] / 2.0}]
    set top [expr {[track_y $t] + [frame track_h] / 2.0}]
    rect [route drain] [expr {$xd - $half}] $ybottom [expr {$xd + $half}] $top
    drain_tap $xd $t
    return $xd
}

# the rails at the given heights drawn across the whole width and joined at x < 1.3
# by a strap a net; returns each strap's x and top
proc dorlay::supply_straps {rails rail width} {
    set m1 [layer m1]
    set w [expr {[route strap_w] / 2.0}]
    set h [expr {$rail / 2.0}]
    set xs [dict create vss 0.3 vddl 1.0]
    set ends {}
    foreach {net y} $rails {
        rect $m1 0 [expr {$y - $h}] $width [expr {$y + $h}]
        contacts [route strap_via] [dict get $xs $net] $y
        dict lappend ends $net $y
    }
    set straps {}
    dict for {net ys} $ends {
        set x [dict get $xs $net]
        set top [tcl::mathfunc::max {*}$ys]
        rect [route strap] [expr {$x - $w}] [tcl::mathfunc::min {*}$ys] [expr {$x + $w}] $top
        pin $net [route strap] [expr {$x - $w}] [expr {$top - 0.3}] [expr {$x + $w}] $top
        dict set straps $net [dict create x $x top $top]
    }
    return $straps
}

# the middle of a stack, from the lower device's drain column to the upper's source
# column, across the middle of their fingers on the contact layer
proc dorlay::stack_middle {drain source} {
    set contact [route contact]
    set grow [route column_over]
    lassign $drain ax1 ay1 ax2 ay2
    lassign $source bx1 by1 bx2 by2
    set ym [expr {0.5 * ($ay1 + $ay2)}]
    set h [expr {[rule tap_contact] / 2.0}]
    rect $contact [expr {$ax1 - $grow}] [expr {$ym - $h}] [expr {$bx2 + $grow}] [expr {$ym + $h}]
    rect $contact [expr {$ax1 - $grow}] $ay1 [expr {$ax2 + $grow}] $ay2
    rect $contact [expr {$bx1 - $grow}] $by1 [expr {$bx2 + $grow}] $by2
}
