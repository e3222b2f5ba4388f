* interpolator: in_a and in_b into the node through equal poly resistors, two inverters from the node to out
.subckt interpolator in_a in_b out vddl vss
xra in_a node vss rhigh w=0.5e-6 l=1.5e-6
xrb in_b node vss rhigh w=0.5e-6 l=1.5e-6
xmni x node vss vss sg13_lv_nmos w=2.0u l=0.13u
xmpi x node vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmno out x vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpo out x vddl vddl sg13_lv_pmos w=0.3u l=0.13u
.ends
