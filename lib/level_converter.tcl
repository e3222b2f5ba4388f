proc dorlay::level_converter {name {given {}}} {
    set cell [kitget delay_cell]
    set p [params level_converter $given [kitget level_converter] \
        [dict create wn [list [kitget wmin] [kitget wmax]] latch {0.2 1.0}]]
    set sizes [dict create wn [dict get $p wn] wp [dict get $cell wp]]
    foreach {switch latch} {wn wln wp wlp} {
        dict set sizes $latch [expr {[dict get $p latch] * [dict get $sizes $switch]}]
    }
    dict set sizes lln [dict get $cell ln]
    dict set sizes llp [dict get $cell lp]
    dict set sizes nfl [dict get $cell nf]
    return [delay_cell $name $sizes]
}
