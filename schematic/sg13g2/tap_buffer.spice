* tap buffer: one inverter a rail, on vddl
.subckt tap_buffer in_p in_n out_p out_n vddl vss
xmna out_n in_p vss vss sg13_lv_nmos w=0.45u l=0.13u
xmpa out_n in_p vddl vddl sg13_lv_pmos w=0.7u l=0.13u
xmnb out_p in_n vss vss sg13_lv_nmos w=0.45u l=0.13u
xmpb out_p in_n vddl vddl sg13_lv_pmos w=0.7u l=0.13u
.ends
