# The reference swings to VDD while the cell runs on VDDL, so an input nmos would be
# overdriven by VDD - VDDL and pull down faster than the pmos pulls up, by an amount
# that changes from corner to corner. Each pull-down is therefore a stack: the input
# nmos over a second nmos whose gate is held at VDDL, which limits the pull-down to
# a cell's own drive at every corner.
proc dorlay::level_converter {name {given {}}} {
    set cell [kitget delay_cell]
    set wmin [kitget wmin]
    set wmax [kitget wmax]
    set p [params level_converter $given [kitget level_converter] [dict create \
        wn [list $wmin $wmax] wp [list $wmin $wmax] latch {0.1 1.0} \
        frame_n [list 0 $wmax] frame_p [list 0 $wmax]]]
    dict with p {}
    set nf [dict get $cell nf]
    set ln [dict get $cell ln]
    set lp [dict get $cell lp]
    set wln [expr {$latch * $wn}]
    set wlp [expr {$latch * $wp}]
    if {$wln < $wmin - 1e-6 || $wlp < $wmin - 1e-6} {
        error "level_converter: parameter 'latch' = $latch gives a latch below the kit's $wmin um"
    }
    set fingers [list [expr {max($wn / $nf, $wln)}] [expr {max($wp / $nf, $wlp)}]]
    cell_frame level_converter $fingers [list $frame_n $frame_p] 3

    new_cell $name
    set column [frame column]
    set narrow [frame column_narrow]
    set held_a [expr {$column / 2.0}]
    set a [expr {$held_a + $column}]
    set held_b [expr {$a + $column}]
    set b [expr {$held_b + $column}]
    set c [expr {$b + $narrow}]
    set d [expr {$c + $narrow}]

    # each input column is an inverter whose nmos sources meet the held nmos beside it
    set drains {}
    foreach {held x} [list $held_a $a $held_b $b] {
        set bottom [held_nmos $held $wn $ln $nf]
        lappend drains [inverter $x $wn $ln $wp $lp $nf none]
        variable placed
        stack_bar $bottom [dict get $placed n sources]
    }
    lappend drains [inverter $c $wln $ln $wlp $lp 1]
    lappend drains [inverter $d $wln $ln $wlp $lp 1]
    set width [cell_width $d]
    rails $width
    set columns [list $a $b $c $d]
    cell_tracks $width $columns $drains [gate_tap $a 3] [gate_tap $b 2]
    cell_pins $width
    dict set p width $width
    return $p
}

# an nmos whose gate is held at vddl: sources on the vss rail, the gate strapped up
# through the empty pmos row into the vddl rail; returns its drain columns
proc dorlay::held_nmos {x w l fingers} {
    set n [place_fet nfet $w $l $fingers $x [frame ndiff_top]]
    set rail [frame rail]
    foreach column [dict get $n sources] {
        source_strap $column [expr {$rail / 2}]
    }
    lassign [dict get $n gate] x1 y1 x2 y2
    set half [expr {[route gate_w] / 2.0}]
    rect [route gate] [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {[frame height] - $rail / 2}]
    return [list [dict get $n drain]]
}

# the node between a held nmos and the input nmos above it, on the bar layer across
# the middle of the nmos row
proc dorlay::stack_bar {drains sources} {
    set y [expr {[frame ndiff_top] - 0.5 * ([frame ndiff_top] - [frame ndiff_bottom_min])}]
    set xs {}
    foreach column [concat $drains $sources] {
        lassign $column x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        lappend xs $x
        contacts [route bar_via] $x $y
    }
    set h [expr {[route bar_w] / 2.0}]
    rect [route bar] [expr {min([tcl::mathfunc::min {*}$xs]) - $h}] [expr {$y - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $h}] [expr {$y + $h}]
}
