* a tap buffer output's load: two inputs of the trees' first stage and their wiring
.subckt tree_load tap vddl vss
x1 tap vddl vss tree_input
x2 tap vddl vss tree_input
cw tap vss {tree_wire}
.ends
