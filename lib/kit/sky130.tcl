namespace eval dorlay {
    variable kit
    set kit [dict create \
        name sky130 \
        magicrc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc} \
        units_per_um 200 \
        nfet {sky130::sky130_fd_pr__nfet_01v8 {guard 0 topc 1 botc 0 viagate 0 full_metal 1}} \
        pfet {sky130::sky130_fd_pr__pfet_01v8 {guard 0 topc 0 botc 1 viagate 0 full_metal 1}} \
        nfet_model sky130_fd_pr__nfet_01v8 \
        pfet_model sky130_fd_pr__pfet_01v8 \
        lmin 0.15 \
        wmin 0.42 \
        wmax 6.0 \
    ]

    # layer names
    dict set kit layer {
        well nwell
        ntap nsd ntapc nsc
        ptap psd ptapc psc
        li locali licon mcon
        m1 metal1 via1 via1
        m2 metal2 via2 via2
        m3 metal3
        ndiff {ndiff ndiffc nmos} pdiff {pdiff pdiffc pmos}
        ndc ndiffc pdc pdiffc gatec polycont
    }

    # geometry rules in um, for the painted wiring only
    dict set kit rule {
        li_w 0.17
        m1_w 0.14 m1_s 0.14
        m2_w 0.14 m2_s 0.14
        m3_w 0.30 m3_s 0.30
        licon 0.17 licon_pitch 0.58
        mcon 0.17 mcon_pad {0.32 0.32}
        via1 0.26 via1_pad {0.32 0.32}
        via2 0.28 via2_m2 {0.37 0.32} via2_m3 {0.33 0.33}
        tap_w 0.41
        well_over_tap 0.18
        well_over_pdiff 0.18
        well_to_ndiff 0.34
        diff_to_tap 0.27
    }

    # cell frame in um: rail height, track rows and device rows; tracks 1 and 2 carry
    # the p side, 3 and 4 the n side, and the gap between 2 and 3 keeps the outputs apart
    dict set kit frame {
        height 14.0
        rail 0.48
        track {4.55 5.01 6.01 6.47}
        track_h 0.32
        ndiff_bottom_min 0.88
        ndiff_top 3.88
        pdiff_bottom 7.20
        pdiff_top_max 13.2
        well_bottom 5.50
        column 1.2
        gate_tap -0.305
        drain_tap 0.22
    }

    # default sizes in um
    dict set kit delay_cell {wn 2.0 wp 4.0 ln 0.15 lp 0.15 wln 0.84 wlp 1.68 lln 0.15 llp 0.15 width 6.0}
    dict set kit tap_buffer {wn 0.42 wp 0.84 ln 0.15 lp 0.15 width 3.0}
    dict set kit delay_row {cells 21 guard_width 0.41 guard_space 1.0}
}
