* phase detector: two equal arbiters, b_p against b_n for early and a_p against a_n for
* the guard's slow; a nand mutex on vdd grants the input whose y rose first, and a latch
* on vdd is set or reset through an nmos stack once one input holds the grant while the
* other is high as well, so it keeps the decision until the next rising edges
.subckt phase_detector b_p b_n a_p a_n early slow vddl vdd vss
* e: input inverters and the y and z inverters behind them, on vddl
xmnex1 e_x1 b_p vss vss sg13_lv_nmos w=0.6u l=0.26u
xmpex1 e_x1 b_p vddl vddl sg13_lv_pmos w=0.3u l=0.26u
xmney1 e_y1 e_x1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpey1 e_y1 e_x1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmnez1 e_z1 e_x1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpez1 e_z1 e_x1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmneh1a eh1_m e_y1 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmneh1b e_h1 e_h2 eh1_m vss sg13_lv_nmos w=2.0u l=0.13u
xmpeh1a e_h1 e_y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpeh1b e_h1 e_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmneh2a eh2_m e_y2 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmneh2b e_h2 e_h1 eh2_m vss sg13_lv_nmos w=2.0u l=0.13u
xmpeh2a e_h2 e_y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpeh2b e_h2 e_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmneg1 e_g1 e_h1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpeg1 e_g1 e_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmneg2 e_g2 e_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpeg2 e_g2 e_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmnez2 e_z2 e_x2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpez2 e_z2 e_x2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmney2 e_y2 e_x2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpey2 e_y2 e_x2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmnex2 e_x2 b_n vss vss sg13_lv_nmos w=0.6u l=0.26u
xmpex2 e_x2 b_n vddl vddl sg13_lv_pmos w=0.3u l=0.26u
* e: mutex, grants, stacks, latch, output and a dummy of the output's input, on vdd
xmnesa e_sm e_g1 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmnesb e_ob e_z2 e_sm vss sg13_lv_nmos w=2.0u l=0.13u
xmnera e_rm e_g2 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmnerb e_o e_z1 e_rm vss sg13_lv_nmos w=2.0u l=0.13u
xmnek1 e_ob e_o vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpek1 e_ob e_o vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmnek2 e_o e_ob vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpek2 e_o e_ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmneout early e_ob vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpeout early e_ob vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmnedummy vss e_o vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpedummy vdd e_o vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* g: input inverters and the y and z inverters behind them, on vddl
xmngx1 g_x1 a_p vss vss sg13_lv_nmos w=0.6u l=0.26u
xmpgx1 g_x1 a_p vddl vddl sg13_lv_pmos w=0.3u l=0.26u
xmngy1 g_y1 g_x1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpgy1 g_y1 g_x1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmngz1 g_z1 g_x1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpgz1 g_z1 g_x1 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmngh1a gh1_m g_y1 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmngh1b g_h1 g_h2 gh1_m vss sg13_lv_nmos w=2.0u l=0.13u
xmpgh1a g_h1 g_y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpgh1b g_h1 g_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmngh2a gh2_m g_y2 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmngh2b g_h2 g_h1 gh2_m vss sg13_lv_nmos w=2.0u l=0.13u
xmpgh2a g_h2 g_y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpgh2b g_h2 g_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmngg1 g_g1 g_h1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpgg1 g_g1 g_h1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmngg2 g_g2 g_h2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpgg2 g_g2 g_h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmngz2 g_z2 g_x2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpgz2 g_z2 g_x2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmngy2 g_y2 g_x2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpgy2 g_y2 g_x2 vddl vddl sg13_lv_pmos w=0.6u l=0.13u
xmngx2 g_x2 a_n vss vss sg13_lv_nmos w=0.6u l=0.26u
xmpgx2 g_x2 a_n vddl vddl sg13_lv_pmos w=0.3u l=0.26u
* g: mutex, grants, stacks, latch, output and a dummy of the output's input, on vdd
xmngsa g_sm g_g1 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmngsb g_ob g_z2 g_sm vss sg13_lv_nmos w=2.0u l=0.13u
xmngra g_rm g_g2 vss vss sg13_lv_nmos w=2.0u l=0.13u
xmngrb g_o g_z1 g_rm vss sg13_lv_nmos w=2.0u l=0.13u
xmngk1 g_ob g_o vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpgk1 g_ob g_o vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmngk2 g_o g_ob vss vss sg13_lv_nmos w=0.15u l=0.13u
xmpgk2 g_o g_ob vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmngout slow g_o vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpgout slow g_o vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmngdummy vss g_ob vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpgdummy vdd g_ob vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends
