* sharpener: the node into x through a pmos stack (node pmos at the rail, enb pmos at x) and an nmos, then an inverter to out; enb high cuts the stack, holds x low and out high
.subckt sharpener in enb out vddl vss
xmpi stack in vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmpe x enb stack vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmni x in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmne x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmno out x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpo out x vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
