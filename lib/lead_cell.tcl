# a leading dummy: a delay cell whose latch is a larger share of its switching pair,
# so that it pulls the two rails from the converter together before the input cell
proc dorlay::lead_cell {name {given {}}} {
    set p [params lead_cell $given [kitget lead_cell] [dict create latch {0.1 1.0} \
        frame_n [list 0 [kitget wmax]] frame_p [list 0 [kitget wmax]]]]
    set cell [kitget delay_cell]
    set sizes [dict create frame_n [dict get $p frame_n] frame_p [dict get $p frame_p] nfl 1]
    foreach {switch latch} {wn wln wp wlp} {
        dict set sizes $latch [expr {[dict get $p latch] * [dict get $cell $switch]}]
    }
    return [dict merge $p [delay_cell $name $sizes]]
}
