* interpolator: in_a and in_b into the node through equal poly resistors, two inverters from the node to out
.subckt interpolator in_a in_b out vddl vss
xra in_a node vss sky130_fd_pr__res_xhigh_po_0p35 l=2.0
xrb in_b node vss sky130_fd_pr__res_xhigh_po_0p35 l=2.0
xmni x node vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
xmpi x node vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmno out x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpo out x vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
