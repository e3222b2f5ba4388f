proc dorlay::lead_cell {name {given {}}} {
    return [level_converter $name [dict merge [kitget delay_row lead_cell] $given]]
}
