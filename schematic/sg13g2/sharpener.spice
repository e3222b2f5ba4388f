* sharpener: the node into x through a pmos stack (node pmos at the rail, enb pmos at x) and an nmos, then an inverter to out; enb high cuts the stack, holds x low and out high
.subckt sharpener in enb out vddl vss
xmpi stack in vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpe x enb stack vddl sg13_lv_pmos w=0.3u l=0.13u
xmni x in vss vss sg13_lv_nmos w=0.15u l=0.13u
xmne x enb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmno out x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpo out x vddl vddl sg13_lv_pmos w=0.3u l=0.13u
.ends
