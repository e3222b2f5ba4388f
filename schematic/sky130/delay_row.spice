* matched delay row: level converter, leading dummy, input cell, taps t0 to t16 and an end dummy,
* each cell output with one tap buffer; out_p of each cell drives in_p of the next
.subckt delay_row ref_p ref_n b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n
+ b8_p b8_n b9_p b9_n b10_p b10_n b11_p b11_n b12_p b12_n b13_p b13_n b14_p b14_n b15_p b15_n b16_p b16_n
+ bin_p bin_n bend_p bend_n vddl vss
xconv ref_p ref_n conv_p conv_n vddl vss level_converter
xlead conv_p conv_n lead_p lead_n vddl vss lead_cell
xin lead_p lead_n in_p in_n vddl vss delay_cell
xt0 in_p in_n t0_p t0_n vddl vss delay_cell
xt1 t0_p t0_n t1_p t1_n vddl vss delay_cell
xt2 t1_p t1_n t2_p t2_n vddl vss delay_cell
xt3 t2_p t2_n t3_p t3_n vddl vss delay_cell
xt4 t3_p t3_n t4_p t4_n vddl vss delay_cell
xt5 t4_p t4_n t5_p t5_n vddl vss delay_cell
xt6 t5_p t5_n t6_p t6_n vddl vss delay_cell
xt7 t6_p t6_n t7_p t7_n vddl vss delay_cell
xt8 t7_p t7_n t8_p t8_n vddl vss delay_cell
xt9 t8_p t8_n t9_p t9_n vddl vss delay_cell
xt10 t9_p t9_n t10_p t10_n vddl vss delay_cell
xt11 t10_p t10_n t11_p t11_n vddl vss delay_cell
xt12 t11_p t11_n t12_p t12_n vddl vss delay_cell
xt13 t12_p t12_n t13_p t13_n vddl vss delay_cell
xt14 t13_p t13_n t14_p t14_n vddl vss delay_cell
xt15 t14_p t14_n t15_p t15_n vddl vss delay_cell
xt16 t15_p t15_n t16_p t16_n vddl vss delay_cell
xend t16_p t16_n end_p end_n vddl vss delay_cell
xblead lead_p lead_n blead_p blead_n vddl vss tap_buffer
xbin in_p in_n bin_p bin_n vddl vss tap_buffer
xbt0 t0_p t0_n b0_p b0_n vddl vss tap_buffer
xbt1 t1_p t1_n b1_p b1_n vddl vss tap_buffer
xbt2 t2_p t2_n b2_p b2_n vddl vss tap_buffer
xbt3 t3_p t3_n b3_p b3_n vddl vss tap_buffer
xbt4 t4_p t4_n b4_p b4_n vddl vss tap_buffer
xbt5 t5_p t5_n b5_p b5_n vddl vss tap_buffer
xbt6 t6_p t6_n b6_p b6_n vddl vss tap_buffer
xbt7 t7_p t7_n b7_p b7_n vddl vss tap_buffer
xbt8 t8_p t8_n b8_p b8_n vddl vss tap_buffer
xbt9 t9_p t9_n b9_p b9_n vddl vss tap_buffer
xbt10 t10_p t10_n b10_p b10_n vddl vss tap_buffer
xbt11 t11_p t11_n b11_p b11_n vddl vss tap_buffer
xbt12 t12_p t12_n b12_p b12_n vddl vss tap_buffer
xbt13 t13_p t13_n b13_p b13_n vddl vss tap_buffer
xbt14 t14_p t14_n b14_p b14_n vddl vss tap_buffer
xbt15 t15_p t15_n b15_p b15_n vddl vss tap_buffer
xbt16 t16_p t16_n b16_p b16_n vddl vss tap_buffer
xbend end_p end_n bend_p bend_n vddl vss tap_buffer
.ends
