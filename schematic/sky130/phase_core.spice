* phase core: the delay row and the interpolator on its tap buffers
.subckt phase_core ref_p ref_n b0_p b0_n b9_p b9_n b16_p b16_n s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p
+ s9_p s10_p s11_p s12_p s13_p s14_p s15_p s16_p s17_p s18_p s19_p s20_p s21_p s22_p s23_p s24_p s25_p s26_p
+ s27_p s28_p s29_p s30_p s31_p s32_p s0_n s1_n s2_n s3_n s4_n s5_n s6_n s7_n s8_n s9_n s10_n s11_n s12_n
+ s13_n s14_n s15_n s16_n s17_n s18_n s19_n s20_n s21_n s22_n s23_n s24_n s25_n s26_n s27_n s28_n s29_n s30_n
+ s31_n s32_n enb0_p enb1_p enb2_p enb3_p enb4_p enb5_p enb6_p enb7_p enb8_p enb9_p enb10_p enb11_p enb12_p
+ enb13_p enb14_p enb15_p enb16_p enb17_p enb18_p enb19_p enb20_p enb21_p enb22_p enb23_p enb24_p enb25_p
+ enb26_p enb27_p enb28_p enb29_p enb30_p enb31_p enb32_p enb0_n enb1_n enb2_n enb3_n enb4_n enb5_n enb6_n
+ enb7_n enb8_n enb9_n enb10_n enb11_n enb12_n enb13_n enb14_n enb15_n enb16_n enb17_n enb18_n enb19_n enb20_n
+ enb21_n enb22_n enb23_n enb24_n enb25_n enb26_n enb27_n enb28_n enb29_n enb30_n enb31_n enb32_n vddl vss
xrow ref_p ref_n b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n b8_p b8_n
+ b9_p b9_n b10_p b10_n b11_p b11_n b12_p b12_n b13_p b13_n b14_p b14_n b15_p b15_n b16_p b16_n
+ bin_p bin_n bend_p bend_n vddl vss delay_row
xint bin_p b0_p b1_p b2_p b3_p b4_p b5_p b6_p b7_p b8_p b9_p b10_p b11_p b12_p b13_p b14_p b15_p b16_p bend_p
+ bin_n b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n b12_n b13_n b14_n b15_n b16_n bend_n
+ s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p s9_p s10_p s11_p s12_p s13_p s14_p s15_p s16_p s17_p s18_p
+ s19_p s20_p s21_p s22_p s23_p s24_p s25_p s26_p s27_p s28_p s29_p s30_p s31_p s32_p s0_n s1_n s2_n s3_n s4_n
+ s5_n s6_n s7_n s8_n s9_n s10_n s11_n s12_n s13_n s14_n s15_n s16_n s17_n s18_n s19_n s20_n s21_n s22_n s23_n
+ s24_n s25_n s26_n s27_n s28_n s29_n s30_n s31_n s32_n enb0_p enb1_p enb2_p enb3_p enb4_p enb5_p enb6_p
+ enb7_p enb8_p enb9_p enb10_p enb11_p enb12_p enb13_p enb14_p enb15_p enb16_p enb17_p enb18_p enb19_p enb20_p
+ enb21_p enb22_p enb23_p enb24_p enb25_p enb26_p enb27_p enb28_p enb29_p enb30_p enb31_p enb32_p enb0_n
+ enb1_n enb2_n enb3_n enb4_n enb5_n enb6_n enb7_n enb8_n enb9_n enb10_n enb11_n enb12_n enb13_n enb14_n
+ enb15_n enb16_n enb17_n enb18_n enb19_n enb20_n enb21_n enb22_n enb23_n enb24_n enb25_n enb26_n enb27_n
+ enb28_n enb29_n enb30_n enb31_n enb32_n vddl vss interpolator
.ends
