* phase detector: two equal arbiters, b_p against b_n for early and a_p against a_n for
* the guard's slow; a nand mutex on vdd grants the input whose y rose first, and a latch
* on vdd is set or reset through an nmos stack once one input holds the grant while the
* other is high as well, so it keeps the decision until the next rising edges
.subckt phase_detector b_p b_n a_p a_n early slow vddl vdd vss
* e: input inverters and the y and z inverters behind them, on vddl
xmnex1 e_x1 b_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
xmpex1 e_x1 b_p vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
xmney1 e_y1 e_x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpey1 e_y1 e_x1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnez1 e_z1 e_x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpez1 e_z1 e_x1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmneh1a eh1_m e_y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmneh1b e_h1 e_h2 eh1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmpeh1a e_h1 e_y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmpeh1b e_h1 e_h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmneh2a eh2_m e_y2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmneh2b e_h2 e_h1 eh2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmpeh2a e_h2 e_y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmpeh2b e_h2 e_h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmneg1 e_g1 e_h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpeg1 e_g1 e_h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmneg2 e_g2 e_h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpeg2 e_g2 e_h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnez2 e_z2 e_x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpez2 e_z2 e_x2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmney2 e_y2 e_x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpey2 e_y2 e_x2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnex2 e_x2 b_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
xmpex2 e_x2 b_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
* e: mutex, grants, stacks, latch, output and a dummy of the output's input, on vdd
xmnesa e_sm e_g1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmnesb e_ob e_z2 e_sm vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmnera e_rm e_g2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmnerb e_o e_z1 e_rm vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmnek1 e_ob e_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpek1 e_ob e_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmnek2 e_o e_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpek2 e_o e_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmneout early e_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpeout early e_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmnedummy vss e_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpedummy vdd e_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* g: input inverters and the y and z inverters behind them, on vddl
xmngx1 g_x1 a_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
xmpgx1 g_x1 a_p vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
xmngy1 g_y1 g_x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgy1 g_y1 g_x1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngz1 g_z1 g_x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgz1 g_z1 g_x1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngh1a gh1_m g_y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmngh1b g_h1 g_h2 gh1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmpgh1a g_h1 g_y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmpgh1b g_h1 g_h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmngh2a gh2_m g_y2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmngh2b g_h2 g_h1 gh2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmpgh2a g_h2 g_y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmpgh2b g_h2 g_h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmngg1 g_g1 g_h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgg1 g_g1 g_h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngg2 g_g2 g_h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgg2 g_g2 g_h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngz2 g_z2 g_x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgz2 g_z2 g_x2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngy2 g_y2 g_x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgy2 g_y2 g_x2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngx2 g_x2 a_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3
xmpgx2 g_x2 a_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.3
* g: mutex, grants, stacks, latch, output and a dummy of the output's input, on vdd
xmngsa g_sm g_g1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmngsb g_ob g_z2 g_sm vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmngra g_rm g_g2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmngrb g_o g_z1 g_rm vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
xmngk1 g_ob g_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgk1 g_ob g_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmngk2 g_o g_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgk2 g_o g_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xmngout slow g_o vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgout slow g_o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xmngdummy vss g_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmpgdummy vdd g_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
