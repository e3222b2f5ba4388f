* leading dummy: a delay cell whose latch is half its switching pair
.subckt lead_cell in_p in_n out_p out_n vddl vss
xmna out_n in_p vss vss sg13_lv_nmos w=1.2u l=0.13u m=2
xmpa out_n in_p vddl vddl sg13_lv_pmos w=2.3u l=0.13u m=2
xmnb out_p in_n vss vss sg13_lv_nmos w=1.2u l=0.13u m=2
xmpb out_p in_n vddl vddl sg13_lv_pmos w=2.3u l=0.13u m=2
xmnc out_p out_n vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpc out_p out_n vddl vddl sg13_lv_pmos w=2.3u l=0.13u
xmnd out_n out_p vss vss sg13_lv_nmos w=1.2u l=0.13u
xmpd out_n out_p vddl vddl sg13_lv_pmos w=2.3u l=0.13u
xmt vss out_p vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
