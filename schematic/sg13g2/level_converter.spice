* level converter from the VDD-swing reference to vddl: each input nmos sits on an nmos
* whose gate is held at vddl, then a latch of a share of the switching pair
.subckt level_converter in_p in_n out_p out_n vddl vss
xmha stack_a vddl vss vss sg13_lv_nmos w=1.2u l=0.13u m=2
xmna out_n in_p stack_a vss sg13_lv_nmos w=1.2u l=0.13u m=2
xmpa out_n in_p vddl vddl sg13_lv_pmos w=1.85u l=0.13u m=2
xmhb stack_b vddl vss vss sg13_lv_nmos w=1.2u l=0.13u m=2
xmnb out_p in_n stack_b vss sg13_lv_nmos w=1.2u l=0.13u m=2
xmpb out_p in_n vddl vddl sg13_lv_pmos w=1.85u l=0.13u m=2
xmnc out_p out_n vss vss sg13_lv_nmos w=0.72u l=0.13u
xmpc out_p out_n vddl vddl sg13_lv_pmos w=1.11u l=0.13u
xmnd out_n out_p vss vss sg13_lv_nmos w=0.72u l=0.13u
xmpd out_n out_p vddl vddl sg13_lv_pmos w=1.11u l=0.13u
.ends
