`timescale 1ns / 1ps

module tb_sweep;

    parameter N = 10;
    localparam integer WATCHDOG = 4000000;
    localparam [8*16-1:0] BENCH = "tb_sweep";
    localparam integer SPACING = 1 << (N - 3);

    // budgets and the limit, in cycles: the review's (60, 20, 80) and the
    // lock table's (95, 40, 135)
    localparam integer COLD_BUDGET = 60;
    localparam integer RELOCK_BUDGET = 20;
    localparam integer FALLBACK_BUDGET = 80;
    localparam integer COLD_TABLE = 95;
    localparam integer RELOCK_TABLE = 40;
    localparam integer FALLBACK_TABLE = 135;
    localparam integer LIMIT = 200;

    // groups of lock points; NEAR holds both near-code groups
    localparam integer SWEEP = 0;
    localparam integer NEAR_DETECTOR = 1;
    localparam integer NEAR_IDEAL = 2;
    localparam integer NEAR = 3;

    `include "bench.vh"

    integer centre;
    integer shift;
    integer side;
    integer hundredths;
    integer ideal;
    integer answer;
    integer cold;
    integer relock;
    integer fallback;
    integer points [0:3];
    integer skipped [0:3];
    integer off_answer [0:3];
    integer over_limit [0:3];
    integer cold_over [0:3];
    integer relock_over [0:3];
    integer fallback_over [0:3];
    integer cold_over_table [0:3];
    integer relock_over_table [0:3];
    integer fallback_over_table [0:3];
    integer cold_worst [0:3];
    integer relock_worst [0:3];
    integer fallback_worst [0:3];
    real    cold_sum [0:3];
    real    relock_sum [0:3];
    real    fallback_sum [0:3];
    real    point;
    real    threshold;
    integer first_answer;
    real    jump;
    reg [8*96-1:0] text;

    task point_fails;
        input [8*32-1:0] what;
        begin
            $display("point n%0d lock_point %0.3f threshold %0.3f offset %0.4f band %0.4f answer %0d code %0d cold %0d relock %0d fallback %0d: %0s",
                     N, point, point - 2.0 * row.offset / row.slope, row.offset, row.band, first_answer, code,
                     cold, relock, fallback, what);
        end
    endtask

    task clear_group;
        input integer group;
        begin
            points[group] = 0;
            skipped[group] = 0;
            off_answer[group] = 0;
            over_limit[group] = 0;
            cold_over[group] = 0;
            relock_over[group] = 0;
            fallback_over[group] = 0;
            cold_over_table[group] = 0;
            relock_over_table[group] = 0;
            fallback_over_table[group] = 0;
            cold_worst[group] = 0;
            relock_worst[group] = 0;
            fallback_worst[group] = 0;
            cold_sum[group] = 0.0;
            relock_sum[group] = 0.0;
            fallback_sum[group] = 0.0;
        end
    endtask

    // cold lock, relock after 30 cycles of pd, and a relock after the lock point has
    // moved by the whole codes in jump, beyond the window of the local search
    task run_point;
        input integer group;
        begin
            row.lock_point = point;
            answer = row.settled_answer(0);
            first_answer = answer;
            if (answer < 0 || answer > TOP - 1) begin
                skipped[group] = skipped[group] + 1;
            end else begin
                points[group] = points[group] + 1;

                cold_start(400, cold);
                if (!near_answer(answer)) begin
                    off_answer[group] = off_answer[group] + 1;
                    point_fails("cold lock off the answer");
                end

                power_down(30);
                release_pd(400, relock);
                if (!near_answer(answer)) begin
                    off_answer[group] = off_answer[group] + 1;
                    point_fails("relock off the answer");
                end

                power_down(30);
                row.lock_point = point + jump;
                answer = row.settled_answer(0);
                release_pd(400, fallback);
                if (!near_answer(answer)) begin
                    off_answer[group] = off_answer[group] + 1;
                    point_fails("fallback off the answer");
                end

                if (!within(cold, LIMIT) || !within(relock, LIMIT) || !within(fallback, LIMIT)) begin
                    over_limit[group] = over_limit[group] + 1;
                    point_fails("over the limit");
                end
                if (!within(cold, COLD_BUDGET))
                    cold_over[group] = cold_over[group] + 1;
                if (!within(relock, RELOCK_BUDGET))
                    relock_over[group] = relock_over[group] + 1;
                if (!within(fallback, FALLBACK_BUDGET))
                    fallback_over[group] = fallback_over[group] + 1;
                if (!within(cold, COLD_TABLE)) begin
                    cold_over_table[group] = cold_over_table[group] + 1;
                    point_fails("cold lock over the table");
                end
                if (!within(relock, RELOCK_TABLE)) begin
                    relock_over_table[group] = relock_over_table[group] + 1;
                    point_fails("relock over the table");
                end
                if (!within(fallback, FALLBACK_TABLE)) begin
                    fallback_over_table[group] = fallback_over_table[group] + 1;
                    point_fails("fallback over the table");
                end

                cold_worst[group] = worse(cold_worst[group], cold);
                relock_worst[group] = worse(relock_worst[group], relock);
                fallback_worst[group] = worse(fallback_worst[group], fallback);
                cold_sum[group] = cold_sum[group] + cold;
                relock_sum[group] = relock_sum[group] + relock;
                fallback_sum[group] = fallback_sum[group] + fallback;
            end
        end
    endtask

    // with the sweep's detector and with an ideal one
    task near_points;
        input integer base;
        begin
            for (ideal = 0; ideal < 2; ideal = ideal + 1) begin
                for (side = -1; side <= 1; side = side + 2) begin
                    for (hundredths = 1; hundredths <= 6; hundredths = hundredths + 1) begin
                        row_defaults;
                        threshold = base + side * 0.01 * hundredths;
                        row.slope = (2.4 / (threshold + 1.0) < 0.0047) ? 2.4 / (threshold + 1.0) : 0.0047;
                        if (ideal) begin
                            row.offset = 0.0;
                            row.band = 0.0;
                        end else begin
                            row.offset = (hundredths % 2) ? 0.0016 : -0.0016;
                        end
                        point = threshold + 2.0 * row.offset / row.slope;
                        jump = (threshold < MID) ? 20 + base % 7 + hundredths : -20 - base % 7 - hundredths;
                        run_point(ideal ? NEAR_IDEAL : NEAR_DETECTOR);
                    end
                end
            end
        end
    endtask

    task merge_groups;
        input integer first;
        input integer second;
        input integer into;
        begin
            points[into] = points[first] + points[second];
            skipped[into] = skipped[first] + skipped[second];
            off_answer[into] = off_answer[first] + off_answer[second];
            over_limit[into] = over_limit[first] + over_limit[second];
            cold_over[into] = cold_over[first] + cold_over[second];
            relock_over[into] = relock_over[first] + relock_over[second];
            fallback_over[into] = fallback_over[first] + fallback_over[second];
            cold_over_table[into] = cold_over_table[first] + cold_over_table[second];
            relock_over_table[into] = relock_over_table[first] + relock_over_table[second];
            fallback_over_table[into] = fallback_over_table[first] + fallback_over_table[second];
            cold_worst[into] = worse(cold_worst[first], cold_worst[second]);
            relock_worst[into] = worse(relock_worst[first], relock_worst[second]);
            fallback_worst[into] = worse(fallback_worst[first], fallback_worst[second]);
            cold_sum[into] = cold_sum[first] + cold_sum[second];
            relock_sum[into] = relock_sum[first] + relock_sum[second];
            fallback_sum[into] = fallback_sum[first] + fallback_sum[second];
        end
    endtask

    task group_stat;
        input integer group;
        input [8*16-1:0] what;
        begin
            $display("stat n%0d %0s points %0d skipped %0d cold worst %0d mean %0.1f relock worst %0d mean %0.1f fallback worst %0d mean %0.1f",
                     N, what, points[group], skipped[group], cold_worst[group], cold_sum[group] / points[group],
                     relock_worst[group], relock_sum[group] / points[group],
                     fallback_worst[group], fallback_sum[group] / points[group]);
            $display("stat n%0d %0s over cold %0d %0d relock %0d %0d fallback %0d %0d (review's and table's budgets)",
                     N, what, cold_over[group], cold_over_table[group], relock_over[group],
                     relock_over_table[group], fallback_over[group], fallback_over_table[group]);
        end
    endtask

    initial begin
        clear_group(SWEEP);
        clear_group(NEAR_DETECTOR);
        clear_group(NEAR_IDEAL);

        // fraction and detector offset vary from point to point
        row.seed = 11;
        for (centre = 0; centre <= (1 << N); centre = centre + SPACING) begin
            for (shift = -50; shift <= 50; shift = shift + 1) begin
                row_defaults;
                point = centre + shift + 0.1 + 0.2 * ((shift + 50) % 5);
                row.slope = (2.4 / (point + 1.0) < 0.0047) ? 2.4 / (point + 1.0) : 0.0047;
                row.offset = (shift % 2) ? 0.0016 : -0.0016;
                jump = (point < MID) ? 20.0 + (shift + 50) % 7 : -20.0 - (shift + 50) % 7;
                run_point(SWEEP);
            end
        end

        // settled threshold 0.01 to 0.06 code above or below a code, where a decision
        // turns late; the grid holds code 0 but not the top code
        row.seed = 13;
        for (centre = 0; centre <= (1 << N); centre = centre + SPACING)
            for (shift = -49; shift <= 49; shift = shift + 7)
                near_points(centre + shift);
        near_points(TOP);

        merge_groups(NEAR_DETECTOR, NEAR_IDEAL, NEAR);
        group_stat(SWEEP, "sweep");
        group_stat(NEAR_DETECTOR, "near");
        group_stat(NEAR_IDEAL, "near ideal");

        $sformat(text, "%0d points, %0d off by more than one code", points[SWEEP], off_answer[SWEEP]);
        report("sweep_final_code", points[SWEEP] > 0 && off_answer[SWEEP] == 0, text);
        $sformat(text, "%0d points over %0d cycles", over_limit[SWEEP], LIMIT);
        report("sweep_limit_200", points[SWEEP] > 0 && over_limit[SWEEP] == 0 && within(cold_worst[SWEEP], LIMIT) &&
               within(relock_worst[SWEEP], LIMIT) && within(fallback_worst[SWEEP], LIMIT), text);
        $sformat(text, "worst %0d, %0d points over %0d", cold_worst[SWEEP], cold_over[SWEEP], COLD_BUDGET);
        report("sweep_cold_budget", points[SWEEP] > 0 && cold_over[SWEEP] == 0, text);
        $sformat(text, "worst %0d, %0d points over %0d", relock_worst[SWEEP], relock_over[SWEEP], RELOCK_BUDGET);
        report("sweep_relock_budget", points[SWEEP] > 0 && relock_over[SWEEP] == 0, text);
        $sformat(text, "worst %0d, %0d points over %0d", fallback_worst[SWEEP], fallback_over[SWEEP], FALLBACK_BUDGET);
        report("sweep_fallback_budget", points[SWEEP] > 0 && fallback_over[SWEEP] == 0, text);
        $sformat(text, "worst %0d against %0d", cold_worst[SWEEP], COLD_TABLE);
        report("sweep_cold_table_95", points[SWEEP] > 0 && within(cold_worst[SWEEP], COLD_TABLE), text);
        $sformat(text, "worst %0d against %0d", relock_worst[SWEEP], RELOCK_TABLE);
        report("sweep_relock_table_40", points[SWEEP] > 0 && within(relock_worst[SWEEP], RELOCK_TABLE), text);
        $sformat(text, "worst %0d against %0d", fallback_worst[SWEEP], FALLBACK_TABLE);
        report("sweep_fallback_table_135", points[SWEEP] > 0 && within(fallback_worst[SWEEP], FALLBACK_TABLE), text);

        $sformat(text, "%0d points, %0d off by more than one code", points[NEAR], off_answer[NEAR]);
        report("near_final_code", points[NEAR] > 0 && off_answer[NEAR] == 0, text);
        $sformat(text, "%0d points over %0d cycles", over_limit[NEAR], LIMIT);
        report("near_limit_200", points[NEAR] > 0 && over_limit[NEAR] == 0 && within(cold_worst[NEAR], LIMIT) &&
               within(relock_worst[NEAR], LIMIT) && within(fallback_worst[NEAR], LIMIT), text);
        $sformat(text, "worst %0d, %0d of %0d points over %0d", cold_worst[NEAR], cold_over_table[NEAR], points[NEAR], COLD_TABLE);
        report("near_cold_table_95", points[NEAR] > 0 && cold_over_table[NEAR] == 0, text);
        $sformat(text, "worst %0d, %0d of %0d points over %0d", relock_worst[NEAR], relock_over_table[NEAR], points[NEAR], RELOCK_TABLE);
        report("near_relock_table_40", points[NEAR] > 0 && relock_over_table[NEAR] == 0, text);
        $sformat(text, "worst %0d, %0d of %0d points over %0d", fallback_worst[NEAR], fallback_over_table[NEAR], points[NEAR], FALLBACK_TABLE);
        report("near_fallback_table_135", points[NEAR] > 0 && fallback_over_table[NEAR] == 0, text);

        $display("DONE tb_sweep n%0d failures %0d", N, failures);
        $finish;
    end

endmodule
