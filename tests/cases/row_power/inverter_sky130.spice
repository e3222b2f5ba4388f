* the inverter from end_n to end_p in build/signoff/dorlay_sky130/netlists/delay_row.spice
.subckt inverter end_n end_p vddl vss
X0 end_p end_n vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X21 end_p end_n vddl vddl sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
+ w=0.84 l=0.15
Cw323 end_n end_p 1.18488e-15
Cw336 end_p vss 1.70835e-15
.ends inverter
