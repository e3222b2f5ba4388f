namespace eval dorlay {
    variable kit
    set kit [dict create \
        name sky130 \
        units_per_um 200 \
        nfet {sky130::sky130_fd_pr__nfet_01v8 {guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 100 full_metal 1}} \
        pfet {sky130::sky130_fd_pr__pfet_01v8 {guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 100 full_metal 1}} \
        lmin 0.15 \
        wmin 0.42 \
        wmax 6.0 \
        fingers_max 1 \
        resistor {sky130::sky130_fd_pr__res_xhigh_po_0p35 {guard 0 full_metal 1 vias 1}} \
    ]

    # layer names
    dict set kit layer {
        well nwell
        ntap nsd ntapc nsc
        ptap psd ptapc psc
        m1 metal1
        resbody xpolyres
        ndiff {ndiff ndiffc nmos} pdiff {pdiff pdiffc pmos}
        ndc ndiffc pdc pdiffc gatec polycont
    }

    # contacts with their pads, in um
    dict set kit contact {
        mcon {cut mcon size 0.17 lower locali lower_pad {0.17 0.17} upper metal1 upper_pad {0.32 0.32}}
        via1 {cut via1 size 0.26 lower metal1 lower_pad {0.32 0.32} upper metal2 upper_pad {0.32 0.32}}
        via2 {cut via2 size 0.28 lower metal2 lower_pad {0.37 0.32} upper metal3 upper_pad {0.33 0.33}}
        via3 {cut via3 size 0.32 lower metal3 lower_pad {0.38 0.66} upper metal4 upper_pad {0.38 0.38}}
    }

    # ties along the rails and in rings, in um
    dict set kit rule {
        tap_w 0.41
        tap_pitch 0.58
        tap_contact 0.17
        tap_strip {locali 0.17}
        tap_via {mcon}
        m1_space 0.14
        well_w 0.84
        well_over_tap 0.18
    }

    # wiring of the column frame: gates joined in li, drains in metal1, tracks in metal2
    dict set kit route {
        gate locali gate_w 0.17 gate_tap -0.305 gate_via {mcon via1}
        contact locali source metal1
        drain metal1 drain_w 0.23 drain_via {via1} drain_end_via {mcon} drain_end 0.085
        drain_m1_min 0.0
        column_over 0.03
        track metal2 track_end 0.32 track_min 0.0 track_space 0.14
        jog metal1 jog_w 0.32 jog_via {via1} jog_first 0.1 jog_pitch 0.55
        drop metal3 drop_w 0.33 drop_via {via2}
        strap metal2 strap_w 0.32 strap_via {via1}
        bar metal2 bar_w 0.32 bar_via {mcon via1}
        term metal1 term_via {via1} res_gap 0.6
        long metal4 long_w 0.33 long_via {via2 via3}
        tap_drop_via {via1 via2} tap_long_via {via1 via2 via3}
        hold metal3 hold_via {via1 via2} hold_end_via {via2}
    }

    # cell frame rules in um: rail height, the vss rail to the nmos fingers, the nmos
    # fingers to the first track, the track pitch, the last track to the pmos fingers
    # and the pmos fingers to the top; fit_frame builds each row's frame from them
    dict set kit frame {
        rail 0.48
        nbottom 0.88
        gap_n 0.67
        pitch 0.46
        gap_p 0.73
        ptop 0.80
        track_h 0.32
        column 1.2
        inset 0.1
        well_space 0.34
        well_min 0.0
        column_narrow 1.2
    }

    # default sizes in um
    dict set kit delay_cell {wn 1.2 wp 2.4 ln 0.15 lp 0.15 wln 0.42 wlp 0.42 lln 0.15 llp 0.15 nf 1 nfl 1 wtrim 0.42 frame_n 0 frame_p 0}
    dict set kit tap_buffer {wn 0.42 wp 0.42 ln 0.15 lp 0.15 nf 1}
    dict set kit level_converter {wn 1.2 wp 2.4 latch 0.5 frame_n 0 frame_p 0}
    dict set kit lead_cell {latch 0.5 frame_n 0 frame_p 0}
    dict set kit interpolator {length 2.0 rwidth 0.35 resistor_pitch 1.66 input_wn 2.0 input_wp 0.84 output_wn 0.42 output_wp 0.84 l 0.15 guard_width 0.41 guard_space 1.0}
    dict set kit phase_detector {input_wn 0.84 input_wp 0.84 input_l 0.3 second_wn 0.42 second_wp 0.84 mutex_wn 0.84 mutex_wp 0.42 grant_wn 0.42 grant_wp 0.84 stack_wn 2.1 latch_wn 0.42 latch_wp 0.42 out_wn 0.42 out_wp 0.84 guard_width 0.41 guard_space 1.0}
    dict set kit tap_mux {rail p pitch 6.65 tap_x 1.2 in_wn 0.42 in_wp 0.42 in_l 0.15 en_wn 0.84 en_wp 1.26 en_l 0.15 wn 0.84 wp 1.26 l 0.15 hold_w 0.42 later_wn 0.84 later_wp 1.26 inv_wn 0.42 inv_wp 0.84 out_wn 0.42 out_wp 0.42 out_l 0.15 out_la 0.15 guard_width 0.41 guard_space 1.0}
    dict set kit guard_ring {width 10.0 height 10.0 ring 0.41 pitch 0.58 tap p net vss}
    dict set kit delay_row {leads 1 guard_width 0.41 guard_space 1.0}
}
