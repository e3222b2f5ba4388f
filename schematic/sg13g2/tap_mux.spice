* tap multiplexer trees of one rail (rail p): tree a takes b(c/2) through two 4:1 stages, tree b
* takes b((c+1)/2) through 4:1, 4:1 and 2:1 stages; locked low puts tree a on b9 and tree b on b16,
* test_first and test_last put every stage on its first or its last input
.subckt tap_mux b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 c0 c1 c2 c3 c4 locked
+ test_first test_last out_a out_b det_a det_b vddl vss

* controls
xtfb tfb test_first vddl vss tm_inv
xtlb tlb test_last vddl vss tm_inv
xtestb testb test_first test_last vddl vss tm_nor2
xeb eb locked tfb vddl vss tm_nand2
xe e eb vddl vss tm_inv
xc0b c0b c0 vddl vss tm_inv
xc1b c1b c1 vddl vss tm_inv
xc2b c2b c2 vddl vss tm_inv
xc3b c3b c3 vddl vss tm_inv
xc4b c4b c4 vddl vss tm_inv

* tree a address, forced to 9 while locked is low
xa0v a0_v c1b locked vddl vss tm_nand2
xa0w a0_w tfb a0_v vddl vss tm_nand2
xa0 a0 tlb a0_w vddl vss tm_nand2
xa0b a0b a0 vddl vss tm_inv
xa1t a1_t e c2 vddl vss tm_nand2
xa1 a1 tlb a1_t vddl vss tm_nand2
xa1b a1b a1 vddl vss tm_inv
xa2t a2_t e c3 vddl vss tm_nand2
xa2 a2 tlb a2_t vddl vss tm_nand2
xa2b a2b a2 vddl vss tm_inv
xa3v a3_v c4b locked vddl vss tm_nand2
xa3w a3_w tfb a3_v vddl vss tm_nand2
xa3 a3 tlb a3_w vddl vss tm_nand2
xa3b a3b a3 vddl vss tm_inv

* tree b code, forced to 31 while locked is low, to 30 by test_last
xbkv0 bkv0 c0b locked vddl vss tm_nand2
xb0b bk0b tlb tfb bkv0 vddl vss tm_nand3
xb0 bk0 bk0b vddl vss tm_inv
xb1v bk1_v c1b locked vddl vss tm_nand2
xb1w bk1_w tfb bk1_v vddl vss tm_nand2
xb1 bk1 tlb bk1_w vddl vss tm_nand2
xb1b bk1b bk1 vddl vss tm_inv
xb2v bk2_v c2b locked vddl vss tm_nand2
xb2w bk2_w tfb bk2_v vddl vss tm_nand2
xb2 bk2 tlb bk2_w vddl vss tm_nand2
xb2b bk2b bk2 vddl vss tm_inv
xb3v bk3_v c3b locked vddl vss tm_nand2
xb3w bk3_w tfb bk3_v vddl vss tm_nand2
xb3 bk3 tlb bk3_w vddl vss tm_nand2
xb3b bk3b bk3 vddl vss tm_inv
xb4v bk4_v c4b locked vddl vss tm_nand2
xb4w bk4_w tfb bk4_v vddl vss tm_nand2
xb4 bk4 tlb bk4_w vddl vss tm_nand2
xb4b bk4b bk4 vddl vss tm_inv

* tree a selects, each line driven by an inverter
xsel_la0b la0b a1b a0b vddl vss tm_nand2
xsel_la0 la0 la0b vddl vss tm_inv
xsel_la1b la1b a1b a0 vddl vss tm_nand2
xsel_la1 la1 la1b vddl vss tm_inv
xsel_la2b la2b a1 a0b vddl vss tm_nand2
xsel_la2 la2 la2b vddl vss tm_inv
xsel_la3b la3b a1 a0 vddl vss tm_nand2
xsel_la3 la3 la3b vddl vss tm_inv
xsel_ha0b ha0b a3b a2b vddl vss tm_nand2
xsel_ha0 ha0 ha0b vddl vss tm_inv
xsel_ha1b ha1b a3b a2 vddl vss tm_nand2
xsel_ha1 ha1 ha1b vddl vss tm_inv
xsel_ha2b ha2b a3 a2b vddl vss tm_nand2
xsel_ha2 ha2 ha2b vddl vss tm_inv
xsel_ha3b ha3b a3 a2 vddl vss tm_nand2
xsel_ha3 ha3 ha3b vddl vss tm_inv
xga0 ga0 ha0b testb vddl vss tm_nand2
xga1 ga1 ha1b testb vddl vss tm_nand2
xga2 ga2 ha2b testb vddl vss tm_nand2
xga3 ga3 ha3b testb vddl vss tm_nand2

* tree b selects: the low lines move on by one when bk0 is set, the high lines when bk0 to bk2 carry
xsel_lq0b lq0b bk2b bk1b vddl vss tm_nand2
xsel_lq0 lq0 lq0b vddl vss tm_inv
xsel_lq1b lq1b bk2b bk1 vddl vss tm_nand2
xsel_lq1 lq1 lq1b vddl vss tm_inv
xsel_lq2b lq2b bk2 bk1b vddl vss tm_nand2
xsel_lq2 lq2 lq2b vddl vss tm_inv
xsel_lq3b lq3b bk2 bk1 vddl vss tm_nand2
xsel_lq3 lq3 lq3b vddl vss tm_inv
xsel_hq0b hq0b bk4b bk3b vddl vss tm_nand2
xsel_hq0 hq0 hq0b vddl vss tm_inv
xsel_hq1b hq1b bk4b bk3 vddl vss tm_nand2
xsel_hq1 hq1 hq1b vddl vss tm_inv
xsel_hq2b hq2b bk4 bk3b vddl vss tm_nand2
xsel_hq2 hq2 hq2b vddl vss tm_inv
xsel_hq3b hq3b bk4 bk3 vddl vss tm_nand2
xsel_hq3 hq3 hq3b vddl vss tm_inv
xcyb cyb bk0 bk1 bk2 vddl vss tm_nand3
xcy cy cyb vddl vss tm_inv
xlu0 lu0 lq0 bk0b vddl vss tm_nand2
xlw0 lw0 lq3 bk0 vddl vss tm_nand2
xlb0 lb0 lu0 lw0 vddl vss tm_nand2
xlu1 lu1 lq1 bk0b vddl vss tm_nand2
xlw1 lw1 lq0 bk0 vddl vss tm_nand2
xlb1 lb1 lu1 lw1 vddl vss tm_nand2
xlu2 lu2 lq2 bk0b vddl vss tm_nand2
xlw2 lw2 lq1 bk0 vddl vss tm_nand2
xlb2 lb2 lu2 lw2 vddl vss tm_nand2
xlu3 lu3 lq3 bk0b vddl vss tm_nand2
xlw3 lw3 lq2 bk0 vddl vss tm_nand2
xlb3 lb3 lu3 lw3 vddl vss tm_nand2
xhb0b hb0b hq0 cyb vddl vss tm_nand2
xhb0 hb0 hb0b vddl vss tm_inv
xhu1 hu1 hq1 cyb vddl vss tm_nand2
xhw1 hw1 hq0 cy vddl vss tm_nand2
xhb1 hb1 hu1 hw1 vddl vss tm_nand2
xhb1b hb1b hb1 vddl vss tm_inv
xhu2 hu2 hq2 cyb vddl vss tm_nand2
xhw2 hw2 hq1 cy vddl vss tm_nand2
xhb2 hb2 hu2 hw2 vddl vss tm_nand2
xhb2b hb2b hb2 vddl vss tm_inv
xhu3 hu3 hq3 cyb vddl vss tm_nand2
xhw3 hw3 hq2 cy vddl vss tm_nand2
xhb3 hb3 hu3 hw3 vddl vss tm_nand2
xhb3b hb3b hb3 vddl vss tm_inv
xsb sb hq3 cy vddl vss tm_nand2
xs s sb tlb vddl vss tm_nand2
xsn sn s vddl vss tm_inv
xgb0 gb0 hb0b testb vddl vss tm_nand2
xgb1 gb1 hb1b testb vddl vss tm_nand2
xgb2 gb2 hb2b testb vddl vss tm_nand2
xgb3 gb3 hb3b testb vddl vss tm_nand2
xg4 g4 sn tfb vddl vss tm_nand2
xgm0 gm0 s testb vddl vss tm_nand2
xs0 s0 s vddl vss tm_inv
xs0b s0b s0 vddl vss tm_inv

* tree a, first stage
xla0 xa0 b0 ga0 la0 vddl vss tm_leaf
xda0 a1_0 xa0 la0 vddl vss tm_drive
xla1 xa1 b1 ga0 la1 vddl vss tm_leaf
xda1 a1_0 xa1 la1 vddl vss tm_drive
xla2 xa2 b2 ga0 la2 vddl vss tm_leaf
xda2 a1_0 xa2 la2 vddl vss tm_drive
xla3 xa3 b3 ga0 la3 vddl vss tm_leaf
xda3 a1_0 xa3 la3 vddl vss tm_drive
xdet_a0 da1_0 a1_0 vddl vss tm_detector
xla4 xa4 b4 ga1 la0 vddl vss tm_leaf
xda4 a1_1 xa4 la0 vddl vss tm_drive
xla5 xa5 b5 ga1 la1 vddl vss tm_leaf
xda5 a1_1 xa5 la1 vddl vss tm_drive
xla6 xa6 b6 ga1 la2 vddl vss tm_leaf
xda6 a1_1 xa6 la2 vddl vss tm_drive
xla7 xa7 b7 ga1 la3 vddl vss tm_leaf
xda7 a1_1 xa7 la3 vddl vss tm_drive
xdet_a1 da1_1 a1_1 vddl vss tm_detector
xla8 xa8 b8 ga2 la0 vddl vss tm_leaf
xda8 det_a xa8 la0 vddl vss tm_drive
xla9 xa9 b9 ga2 la1 vddl vss tm_leaf
xda9 det_a xa9 la1 vddl vss tm_drive
xla10 xa10 b10 ga2 la2 vddl vss tm_leaf
xda10 det_a xa10 la2 vddl vss tm_drive
xla11 xa11 b11 ga2 la3 vddl vss tm_leaf
xda11 det_a xa11 la3 vddl vss tm_drive
xla12 xa12 b12 ga3 la0 vddl vss tm_leaf
xda12 a1_3 xa12 la0 vddl vss tm_drive
xla13 xa13 b13 ga3 la1 vddl vss tm_leaf
xda13 a1_3 xa13 la1 vddl vss tm_drive
xla14 xa14 b14 ga3 la2 vddl vss tm_leaf
xda14 a1_3 xa14 la2 vddl vss tm_drive
xla15 xa15 b15 ga3 la3 vddl vss tm_leaf
xda15 a1_3 xa15 la3 vddl vss tm_drive
xdet_a3 da1_3 a1_3 vddl vss tm_detector
xla16 b16 vddl vss tm_input

* tree b, first stage; the other places of the mux of b16 hold b1_4 low while s is low, or stay off
xlb0 xb0 b0 gb0 lb0 vddl vss tm_leaf
xdb0 b1_0 xb0 lb0 vddl vss tm_drive
xlb1 xb1 b1 gb0 lb1 vddl vss tm_leaf
xdb1 b1_0 xb1 lb1 vddl vss tm_drive
xlb2 xb2 b2 gb0 lb2 vddl vss tm_leaf
xdb2 b1_0 xb2 lb2 vddl vss tm_drive
xlb3 xb3 b3 gb0 lb3 vddl vss tm_leaf
xdb3 b1_0 xb3 lb3 vddl vss tm_drive
xlb4 xb4 b4 gb1 lb0 vddl vss tm_leaf
xdb4 b1_1 xb4 lb0 vddl vss tm_drive
xlb5 xb5 b5 gb1 lb1 vddl vss tm_leaf
xdb5 b1_1 xb5 lb1 vddl vss tm_drive
xlb6 xb6 b6 gb1 lb2 vddl vss tm_leaf
xdb6 b1_1 xb6 lb2 vddl vss tm_drive
xlb7 xb7 b7 gb1 lb3 vddl vss tm_leaf
xdb7 b1_1 xb7 lb3 vddl vss tm_drive
xlb8 xb8 b8 gb2 lb0 vddl vss tm_leaf
xdb8 b1_2 xb8 lb0 vddl vss tm_drive
xlb9 xb9 b9 gb2 lb1 vddl vss tm_leaf
xdb9 b1_2 xb9 lb1 vddl vss tm_drive
xlb10 xb10 b10 gb2 lb2 vddl vss tm_leaf
xdb10 b1_2 xb10 lb2 vddl vss tm_drive
xlb11 xb11 b11 gb2 lb3 vddl vss tm_leaf
xdb11 b1_2 xb11 lb3 vddl vss tm_drive
xlb12 xb12 b12 gb3 lb0 vddl vss tm_leaf
xdb12 b1_3 xb12 lb0 vddl vss tm_drive
xlb13 xb13 b13 gb3 lb1 vddl vss tm_leaf
xdb13 b1_3 xb13 lb1 vddl vss tm_drive
xlb14 xb14 b14 gb3 lb2 vddl vss tm_leaf
xdb14 b1_3 xb14 lb2 vddl vss tm_drive
xlb15 xb15 b15 gb3 lb3 vddl vss tm_leaf
xdb15 b1_3 xb15 lb3 vddl vss tm_drive
xlb16 xb16 b16 g4 s vddl vss tm_leaf
xdb16 b1_4 xb16 s vddl vss tm_drive
xdb17 b1_4 vddl sn vddl vss tm_drive
xdb18 b1_4 vddl vss vddl vss tm_drive
xdb19 b1_4 vddl vss vddl vss tm_drive

* tree a, last stage
xma0 na2 a1_0 ha0 ha0b vddl vss tm_leaf1
xma1 na2 a1_1 ha1 ha1b vddl vss tm_leaf1
xma2 na2 det_a ha2 ha2b vddl vss tm_leaf1
xma3 na2 a1_3 ha3 ha3b vddl vss tm_leaf1
xout_a out_a na2 vddl vss tm_out_a

* tree b, second and last stages
xmb0 nb2_0 b1_0 hb0 hb0b vddl vss tm_leaf1
xmb1 nb2_0 b1_1 hb1 hb1b vddl vss tm_leaf1
xmb2 nb2_0 b1_2 hb2 hb2b vddl vss tm_leaf1
xmb3 nb2_0 b1_3 hb3 hb3b vddl vss tm_leaf1
xhold_m0 nb2_0 gm0 vddl tm_hold
xinv_m0 b2_0 nb2_0 vddl vss tm_stage
xdet_m0 db2_0 b2_0 vddl vss tm_detector
xmb4 nb2_1 vss test_first tfb vddl vss tm_leaf1
xmb5 nb2_1 vss vss vddl vddl vss tm_leaf1
xmb6 nb2_1 vss vss vddl vddl vss tm_leaf1
xmb7 nb2_1 b1_4 s sn vddl vss tm_leaf1
xhold_m1 nb2_1 g4 vddl tm_hold
xinv_m1 det_b nb2_1 vddl vss tm_stage
xmc0 nb3 b2_0 s0 s0b vddl vss tm_leaf1
xmc1 nb3 det_b s sn vddl vss tm_leaf1
xout_b out_b nb3 vddl vss tm_out_b
.ends

.subckt tm_inv y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp y a vddl vddl sg13_lv_pmos w=0.9u l=0.13u
.ends

.subckt tm_nand2 y a b vddl vss
xmna m a vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnb y b m vss sg13_lv_nmos w=0.6u l=0.13u
xmpa y a vddl vddl sg13_lv_pmos w=0.9u l=0.13u
xmpb y b vddl vddl sg13_lv_pmos w=0.9u l=0.13u
.ends

.subckt tm_nand3 y a b c vddl vss
xmna m1 a vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnb m2 b m1 vss sg13_lv_nmos w=0.6u l=0.13u
xmnc y c m2 vss sg13_lv_nmos w=0.6u l=0.13u
xmpa y a vddl vddl sg13_lv_pmos w=0.9u l=0.13u
xmpb y b vddl vddl sg13_lv_pmos w=0.9u l=0.13u
xmpc y c vddl vddl sg13_lv_pmos w=0.9u l=0.13u
.ends

.subckt tm_nor2 y a b vddl vss
xmna y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpa m a vddl vddl sg13_lv_pmos w=0.9u l=0.13u
xmpb y b m vddl sg13_lv_pmos w=0.9u l=0.13u
.ends

* first-stage input: a nand of the tap and both selects, the tap's devices at the rails
.subckt tm_leaf x in g l vddl vss
xmni n1 in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmng n2 g n1 vss sg13_lv_nmos w=0.9u l=0.13u
xmnl x l n2 vss sg13_lv_nmos w=0.9u l=0.13u
xmpi x in vddl vddl sg13_lv_pmos w=0.3u l=0.13u
xmpg x g vddl vddl sg13_lv_pmos w=0.15u l=0.13u
xmpl x l vddl vddl sg13_lv_pmos w=0.15u l=0.13u
.ends

* the leaf's driver onto its mux's output; a deselected leaf holds its input high, so only the
* nmos side is enabled and two pmos pull up side by side
.subckt tm_drive node in l vddl vss
xmni n1 in vss vss sg13_lv_nmos w=0.9u l=0.13u
xmnl node l n1 vss sg13_lv_nmos w=0.9u l=0.13u
xmpa node in vddl vddl sg13_lv_pmos w=0.9u l=0.13u
xmpb node in vddl vddl sg13_lv_pmos w=0.9u l=0.13u
.ends

* later stages' input, wider than the first stage's: one enable on each side
.subckt tm_leaf1 node in l lb vddl vss
xmni n1 in vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnl node l n1 vss sg13_lv_nmos w=0.9u l=0.13u
xmpi p1 in vddl vddl sg13_lv_pmos w=0.9u l=0.13u
xmpl node lb p1 vddl sg13_lv_pmos w=0.9u l=0.13u
.ends

* b16's place in tree a: the input devices with their drains on their own rails
.subckt tm_input in vddl vss
xmn vss in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp vddl in vddl vddl sg13_lv_pmos w=0.3u l=0.13u
.ends

* a later stage's node held high while none of its inputs is enabled
.subckt tm_hold node g vddl
xmp node g vddl vddl sg13_lv_pmos w=0.15u l=0.13u
.ends

.subckt tm_stage y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp y a vddl vddl sg13_lv_pmos w=0.6u l=0.13u
.ends

* the phase detector's input inverter, live, on every last-but-one output that it does not read
.subckt tm_detector y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.6u l=0.26u
xmp y a vddl vddl sg13_lv_pmos w=0.3u l=0.26u
.ends

* last stages: minimal drivers, whose outputs ramp over about 2.5 tap spacings into their wiring
.subckt tm_out_a y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp y a vddl vddl sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt tm_out_b y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp y a vddl vddl sg13_lv_pmos w=0.6u l=0.13u
.ends
