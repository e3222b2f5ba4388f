namespace eval dorlay {
    variable kit
    set kit [dict create \
        name sg13g2 \
        units_per_um 200 \
        nfet {sg13g2::sg13_lv_nmos {guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 full_metal 1 conn_gates 1}} \
        pfet {sg13g2::sg13_lv_pmos {guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 full_metal 1 conn_gates 1}} \
        lmin 0.13 \
        wmin 0.15 \
        wmax 8.0 \
        fingers_max 2 \
        resistor {sg13g2::rhigh {guard 0 full_metal 1 vias 1 bar 0}} \
    ]

    # layer names
    dict set kit layer {
        well nwell
        ntap ntap ntapc ntapc
        ptap ptap ptapc ptapc
        m1 metal1
        resbody xpolyres
        ndiff {ndiff ndiffc nmos} pdiff {pdiff pdiffc pmos}
        ndc ndiffc pdc pdiffc gatec polycont
    }

    # contacts with their pads, in um; via2s lands on a drain strap of minimum width
    dict set kit contact {
        via1 {cut via1 size 0.2 lower metal1 lower_pad {0.3 0.3} upper metal2 upper_pad {0.3 0.48}}
        via2 {cut via2 size 0.2 lower metal2 lower_pad {0.3 0.48} upper metal3 upper_pad {0.3 0.3}}
        via2s {cut via2 size 0.2 lower metal2 lower_pad {0.2 0.3} upper metal3 upper_pad {0.3 0.3}}
        via3 {cut via3 size 0.2 lower metal3 lower_pad {0.3 0.3} upper metal4 upper_pad {0.3 0.48}}
        via2h {cut via2 size 0.2 lower metal2 lower_pad {0.3 0.6} upper metal3 upper_pad {0.3 0.6}}
        via3h {cut via3 size 0.2 lower metal3 lower_pad {0.3 0.6} upper metal4 upper_pad {0.3 0.48}}
        via4 {cut via4 size 0.2 lower metal4 lower_pad {0.3 0.48} upper metal5 upper_pad {0.3 0.48}}
    }

    # ties along the rails and in rings, in um
    dict set kit rule {
        tap_w 0.3
        tap_pitch 0.4
        tap_contact 0.16
        tap_strip {}
        tap_via {}
        m1_space 0.18
        well_w 0.62
        well_over_tap 0.24
    }

    # wiring of the column frame: gates joined in metal1 over the generator's gate bars,
    # drains in metal2, tracks in metal3, drops to the buffer row in metal4
    dict set kit route {
        gate metal1 gate_w 0.16 gate_tap -0.5 gate_via {via1 via2}
        contact metal1 source metal1
        drain metal2 drain_w 0.2 drain_via {via2s} drain_end_via {via1} drain_end 0.2
        drain_m1_min 0.5
        column_over 0.05
        track metal3 track_end 0.3 track_min 0.5 track_space 0.21
        jog metal2 jog_w 0.3 jog_via {via2} jog_first 0.1 jog_pitch 0.55
        drop metal4 drop_w 0.3 drop_via {via3}
        strap metal2 strap_w 0.3 strap_via {via1}
        bar metal3 bar_w 0.3 bar_via {via1 via2}
        term metal2 term_via {via2} res_gap 0.6
        long metal5 long_w 0.3 long_via {via3 via4}
        tap_drop_via {via2h via3h} tap_long_via {via2h via3h via4}
        hold metal4 hold_via {via1 via2h via3h} hold_end_via {via3}
    }

    # cell frame rules in um, as on sky130
    dict set kit frame {
        rail 0.48
        nbottom 0.85
        gap_n 0.70
        pitch 0.55
        gap_p 0.70
        ptop 0.75
        track_h 0.3
        column 1.6
        inset 0.1
        well_space 0.31
        well_min 2.4
        column_narrow 1.35
    }

    # default sizes in um; w is the total over all fingers
    dict set kit delay_cell {wn 2.4 wp 4.6 ln 0.13 lp 0.13 wln 0.24 wlp 0.24 lln 0.13 llp 0.13 nf 2 nfl 1 wtrim 0.15 frame_n 0 frame_p 0}
    # tap buffers wider than the minimum for their mismatch: a sigma of 0.08 LSB against
    # 0.38 with 0.15/0.15 um, on the node load that the detector buffers left
    dict set kit tap_buffer {wn 0.45 wp 0.7 ln 0.13 lp 0.13 nf 1}
    dict set kit level_converter {wn 2.4 wp 3.7 latch 0.3 frame_n 0 frame_p 0}
    dict set kit lead_cell {latch 0.5 frame_n 0 frame_p 0}
    dict set kit interpolator {length 1.5 rwidth 0.5 resistor_pitch 1.94 input_wn 2.0 input_wp 0.3 output_wn 0.15 output_wp 0.3 l 0.13 guard_width 0.41 guard_space 1.0}
    dict set kit phase_detector {input_wn 0.6 input_wp 0.3 input_l 0.26 second_wn 0.3 second_wp 0.6 mutex_wn 2.0 mutex_wp 0.6 grant_wn 0.3 grant_wp 0.6 stack_wn 2.0 latch_wn 0.15 latch_wp 0.3 out_wn 0.6 out_wp 1.2 guard_width 0.41 guard_space 1.0}
    dict set kit tap_mux {rail p pitch 7.775 tap_x 1.6 in_wn 0.3 in_wp 0.3 in_l 0.13 en_wn 0.9 en_wp 0.9 en_l 0.13 wn 0.6 wp 0.9 l 0.13 hold_w 0.15 later_wn 0.6 later_wp 0.9 inv_wn 0.3 inv_wp 0.6 out_wn 0.3 out_wp 0.6 out_l 0.13 out_la 0.13 guard_width 0.41 guard_space 1.0}
    dict set kit guard_ring {width 10.0 height 10.0 ring 0.41 pitch 0.4 tap p net vss}
    dict set kit delay_row {leads 1 guard_width 0.41 guard_space 1.0}
}
