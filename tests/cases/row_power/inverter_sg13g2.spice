* the inverter from end_n to end_p in build/signoff/dorlay_sg13g2/netlists/delay_row.spice
.subckt inverter end_n end_p vddl vss
X0 end_p end_n vss vss sg13_lv_nmos ad=0.1068p pd=1.34u as=0.1068p ps=1.34u w=0.24u l=0.13u pre_layout=0
X151 end_p end_n vddl vddl sg13_lv_pmos ad=0.1224p pd=1.4u as=0.1224p ps=1.4u w=0.36u l=0.13u pre_layout=0
Cw340 end_n end_p 1.28648e-15
Cw347 end_n vss 1.46094e-15
.ends inverter
