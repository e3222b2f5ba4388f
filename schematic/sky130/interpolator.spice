* 2x resistive interpolator with a gated sharpener on each node; the dummy nodes load bin and bend
* as the inner taps are loaded, and their sharpeners are disabled
.subckt interpolator bin_p b0_p b1_p b2_p b3_p b4_p b5_p b6_p b7_p b8_p b9_p b10_p b11_p b12_p b13_p b14_p
+ b15_p b16_p bend_p bin_n b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n b12_n b13_n b14_n
+ b15_n b16_n bend_n s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p s9_p s10_p s11_p s12_p s13_p s14_p s15_p
+ s16_p s17_p s18_p s19_p s20_p s21_p s22_p s23_p s24_p s25_p s26_p s27_p s28_p s29_p s30_p s31_p s32_p s0_n
+ s1_n s2_n s3_n s4_n s5_n s6_n s7_n s8_n s9_n s10_n s11_n s12_n s13_n s14_n s15_n s16_n s17_n s18_n s19_n
+ s20_n s21_n s22_n s23_n s24_n s25_n s26_n s27_n s28_n s29_n s30_n s31_n s32_n enb0_p enb1_p enb2_p enb3_p
+ enb4_p enb5_p enb6_p enb7_p enb8_p enb9_p enb10_p enb11_p enb12_p enb13_p enb14_p enb15_p enb16_p enb17_p
+ enb18_p enb19_p enb20_p enb21_p enb22_p enb23_p enb24_p enb25_p enb26_p enb27_p enb28_p enb29_p enb30_p
+ enb31_p enb32_p enb0_n enb1_n enb2_n enb3_n enb4_n enb5_n enb6_n enb7_n enb8_n enb9_n enb10_n enb11_n
+ enb12_n enb13_n enb14_n enb15_n enb16_n enb17_n enb18_n enb19_n enb20_n enb21_n enb22_n enb23_n enb24_n
+ enb25_n enb26_n enb27_n enb28_n enb29_n enb30_n enb31_n enb32_n vddl vss

* p rail resistors
xr0a_p b0_p n0_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr0b_p b0_p n0_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr1a_p b0_p n1_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr1b_p b1_p n1_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr2a_p b1_p n2_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr2b_p b1_p n2_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr3a_p b1_p n3_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr3b_p b2_p n3_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr4a_p b2_p n4_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr4b_p b2_p n4_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr5a_p b2_p n5_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr5b_p b3_p n5_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr6a_p b3_p n6_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr6b_p b3_p n6_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr7a_p b3_p n7_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr7b_p b4_p n7_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr8a_p b4_p n8_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr8b_p b4_p n8_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr9a_p b4_p n9_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr9b_p b5_p n9_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr10a_p b5_p n10_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr10b_p b5_p n10_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr11a_p b5_p n11_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr11b_p b6_p n11_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr12a_p b6_p n12_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr12b_p b6_p n12_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr13a_p b6_p n13_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr13b_p b7_p n13_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr14a_p b7_p n14_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr14b_p b7_p n14_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr15a_p b7_p n15_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr15b_p b8_p n15_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr16a_p b8_p n16_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr16b_p b8_p n16_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr17a_p b8_p n17_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr17b_p b9_p n17_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr18a_p b9_p n18_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr18b_p b9_p n18_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr19a_p b9_p n19_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr19b_p b10_p n19_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr20a_p b10_p n20_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr20b_p b10_p n20_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr21a_p b10_p n21_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr21b_p b11_p n21_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr22a_p b11_p n22_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr22b_p b11_p n22_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr23a_p b11_p n23_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr23b_p b12_p n23_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr24a_p b12_p n24_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr24b_p b12_p n24_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr25a_p b12_p n25_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr25b_p b13_p n25_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr26a_p b13_p n26_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr26b_p b13_p n26_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr27a_p b13_p n27_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr27b_p b14_p n27_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr28a_p b14_p n28_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr28b_p b14_p n28_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr29a_p b14_p n29_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr29b_p b15_p n29_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr30a_p b15_p n30_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr30b_p b15_p n30_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr31a_p b15_p n31_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr31b_p b16_p n31_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr32a_p b16_p n32_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr32b_p b16_p n32_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrloa_p bin_p nlo_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrlob_p b0_p nlo_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrin_p bin_p nin_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrhia_p b16_p nhi_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrhib_p bend_p nhi_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrend_p bend_p nend_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43

* p rail sharpeners
xs0_p n0_p enb0_p s0_p vddl vss sharpener
xs1_p n1_p enb1_p s1_p vddl vss sharpener
xs2_p n2_p enb2_p s2_p vddl vss sharpener
xs3_p n3_p enb3_p s3_p vddl vss sharpener
xs4_p n4_p enb4_p s4_p vddl vss sharpener
xs5_p n5_p enb5_p s5_p vddl vss sharpener
xs6_p n6_p enb6_p s6_p vddl vss sharpener
xs7_p n7_p enb7_p s7_p vddl vss sharpener
xs8_p n8_p enb8_p s8_p vddl vss sharpener
xs9_p n9_p enb9_p s9_p vddl vss sharpener
xs10_p n10_p enb10_p s10_p vddl vss sharpener
xs11_p n11_p enb11_p s11_p vddl vss sharpener
xs12_p n12_p enb12_p s12_p vddl vss sharpener
xs13_p n13_p enb13_p s13_p vddl vss sharpener
xs14_p n14_p enb14_p s14_p vddl vss sharpener
xs15_p n15_p enb15_p s15_p vddl vss sharpener
xs16_p n16_p enb16_p s16_p vddl vss sharpener
xs17_p n17_p enb17_p s17_p vddl vss sharpener
xs18_p n18_p enb18_p s18_p vddl vss sharpener
xs19_p n19_p enb19_p s19_p vddl vss sharpener
xs20_p n20_p enb20_p s20_p vddl vss sharpener
xs21_p n21_p enb21_p s21_p vddl vss sharpener
xs22_p n22_p enb22_p s22_p vddl vss sharpener
xs23_p n23_p enb23_p s23_p vddl vss sharpener
xs24_p n24_p enb24_p s24_p vddl vss sharpener
xs25_p n25_p enb25_p s25_p vddl vss sharpener
xs26_p n26_p enb26_p s26_p vddl vss sharpener
xs27_p n27_p enb27_p s27_p vddl vss sharpener
xs28_p n28_p enb28_p s28_p vddl vss sharpener
xs29_p n29_p enb29_p s29_p vddl vss sharpener
xs30_p n30_p enb30_p s30_p vddl vss sharpener
xs31_p n31_p enb31_p s31_p vddl vss sharpener
xs32_p n32_p enb32_p s32_p vddl vss sharpener
xslo_p nlo_p vddl slo_p vddl vss sharpener
xsin_p nin_p vddl sin_p vddl vss sharpener
xshi_p nhi_p vddl shi_p vddl vss sharpener
xsend_p nend_p vddl send_p vddl vss sharpener

* n rail resistors
xr0a_n b0_n n0_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr0b_n b0_n n0_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr1a_n b0_n n1_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr1b_n b1_n n1_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr2a_n b1_n n2_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr2b_n b1_n n2_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr3a_n b1_n n3_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr3b_n b2_n n3_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr4a_n b2_n n4_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr4b_n b2_n n4_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr5a_n b2_n n5_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr5b_n b3_n n5_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr6a_n b3_n n6_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr6b_n b3_n n6_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr7a_n b3_n n7_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr7b_n b4_n n7_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr8a_n b4_n n8_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr8b_n b4_n n8_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr9a_n b4_n n9_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr9b_n b5_n n9_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr10a_n b5_n n10_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr10b_n b5_n n10_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr11a_n b5_n n11_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr11b_n b6_n n11_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr12a_n b6_n n12_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr12b_n b6_n n12_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr13a_n b6_n n13_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr13b_n b7_n n13_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr14a_n b7_n n14_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr14b_n b7_n n14_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr15a_n b7_n n15_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr15b_n b8_n n15_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr16a_n b8_n n16_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr16b_n b8_n n16_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr17a_n b8_n n17_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr17b_n b9_n n17_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr18a_n b9_n n18_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr18b_n b9_n n18_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr19a_n b9_n n19_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr19b_n b10_n n19_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr20a_n b10_n n20_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr20b_n b10_n n20_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr21a_n b10_n n21_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr21b_n b11_n n21_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr22a_n b11_n n22_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr22b_n b11_n n22_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr23a_n b11_n n23_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr23b_n b12_n n23_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr24a_n b12_n n24_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr24b_n b12_n n24_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr25a_n b12_n n25_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr25b_n b13_n n25_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr26a_n b13_n n26_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr26b_n b13_n n26_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr27a_n b13_n n27_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr27b_n b14_n n27_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr28a_n b14_n n28_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr28b_n b14_n n28_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr29a_n b14_n n29_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr29b_n b15_n n29_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr30a_n b15_n n30_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr30b_n b15_n n30_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr31a_n b15_n n31_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr31b_n b16_n n31_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr32a_n b16_n n32_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xr32b_n b16_n n32_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrloa_n bin_n nlo_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrlob_n b0_n nlo_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrin_n bin_n nin_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrhia_n b16_n nhi_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrhib_n bend_n nhi_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43
xrend_n bend_n nend_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3.43

* n rail sharpeners
xs0_n n0_n enb0_n s0_n vddl vss sharpener
xs1_n n1_n enb1_n s1_n vddl vss sharpener
xs2_n n2_n enb2_n s2_n vddl vss sharpener
xs3_n n3_n enb3_n s3_n vddl vss sharpener
xs4_n n4_n enb4_n s4_n vddl vss sharpener
xs5_n n5_n enb5_n s5_n vddl vss sharpener
xs6_n n6_n enb6_n s6_n vddl vss sharpener
xs7_n n7_n enb7_n s7_n vddl vss sharpener
xs8_n n8_n enb8_n s8_n vddl vss sharpener
xs9_n n9_n enb9_n s9_n vddl vss sharpener
xs10_n n10_n enb10_n s10_n vddl vss sharpener
xs11_n n11_n enb11_n s11_n vddl vss sharpener
xs12_n n12_n enb12_n s12_n vddl vss sharpener
xs13_n n13_n enb13_n s13_n vddl vss sharpener
xs14_n n14_n enb14_n s14_n vddl vss sharpener
xs15_n n15_n enb15_n s15_n vddl vss sharpener
xs16_n n16_n enb16_n s16_n vddl vss sharpener
xs17_n n17_n enb17_n s17_n vddl vss sharpener
xs18_n n18_n enb18_n s18_n vddl vss sharpener
xs19_n n19_n enb19_n s19_n vddl vss sharpener
xs20_n n20_n enb20_n s20_n vddl vss sharpener
xs21_n n21_n enb21_n s21_n vddl vss sharpener
xs22_n n22_n enb22_n s22_n vddl vss sharpener
xs23_n n23_n enb23_n s23_n vddl vss sharpener
xs24_n n24_n enb24_n s24_n vddl vss sharpener
xs25_n n25_n enb25_n s25_n vddl vss sharpener
xs26_n n26_n enb26_n s26_n vddl vss sharpener
xs27_n n27_n enb27_n s27_n vddl vss sharpener
xs28_n n28_n enb28_n s28_n vddl vss sharpener
xs29_n n29_n enb29_n s29_n vddl vss sharpener
xs30_n n30_n enb30_n s30_n vddl vss sharpener
xs31_n n31_n enb31_n s31_n vddl vss sharpener
xs32_n n32_n enb32_n s32_n vddl vss sharpener
xslo_n nlo_n vddl slo_n vddl vss sharpener
xsin_n nin_n vddl sin_n vddl vss sharpener
xshi_n nhi_n vddl shi_n vddl vss sharpener
xsend_n nend_n vddl send_n vddl vss sharpener
.ends
