`timescale 1ns / 1ps

module tb_sweep;

    parameter N = 10;
    localparam integer WATCHDOG = 2000000;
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

    `include "bench.vh"

    integer centre;
    integer shift;
    integer answer;
    integer cold;
    integer relock;
    integer fallback;
    integer points = 0;
    integer skipped = 0;
    integer off_answer = 0;
    integer over_limit = 0;
    integer cold_over = 0;
    integer relock_over = 0;
    integer fallback_over = 0;
    integer cold_worst = 0;
    integer relock_worst = 0;
    integer fallback_worst = 0;
    real    cold_sum = 0.0;
    real    relock_sum = 0.0;
    real    fallback_sum = 0.0;
    real    point;
    real    jump;
    reg [8*96-1:0] text;

    task point_fails;
        input [8*32-1:0] what;
        begin
            $display("point n%0d lock_point %0.3f answer %0d code %0d cold %0d relock %0d fallback %0d: %0s",
                     N, point, answer, code, cold, relock, fallback, what);
        end
    endtask

    initial begin
        row.seed = 11;
        for (centre = 0; centre <= (1 << N); centre = centre + SPACING) begin
            for (shift = -50; shift <= 50; shift = shift + 1) begin
                row_defaults;

                // fraction and detector offset vary from point to point
                point = centre + shift + 0.1 + 0.2 * ((shift + 50) % 5);
                row.slope = (2.4 / (point + 1.0) < 0.0047) ? 2.4 / (point + 1.0) : 0.0047;
                row.offset = (shift % 2) ? 0.0016 : -0.0016;
                row.lock_point = point;
                answer = row.settled_answer(0);

                if (answer < 0 || answer > TOP - 1) begin
                    skipped = skipped + 1;
                end else begin
                    points = points + 1;

                    cold_start(400, cold);
                    if (!near_answer(answer)) begin
                        off_answer = off_answer + 1;
                        point_fails("cold lock off the answer");
                    end

                    power_down(30);
                    release_pd(400, relock);
                    if (!near_answer(answer)) begin
                        off_answer = off_answer + 1;
                        point_fails("relock off the answer");
                    end

                    // beyond the window, towards the middle of the range
                    power_down(30);
                    jump = (point < MID) ? 20.0 + (shift + 50) % 7 : -20.0 - (shift + 50) % 7;
                    row.lock_point = point + jump;
                    answer = row.settled_answer(0);
                    release_pd(400, fallback);
                    if (!near_answer(answer)) begin
                        off_answer = off_answer + 1;
                        point_fails("fallback off the answer");
                    end

                    if (!within(cold, LIMIT) || !within(relock, LIMIT) || !within(fallback, LIMIT)) begin
                        over_limit = over_limit + 1;
                        point_fails("over the limit");
                    end
                    if (!within(cold, COLD_BUDGET)) begin
                        cold_over = cold_over + 1;
                        point_fails("cold lock over budget");
                    end
                    if (!within(relock, RELOCK_BUDGET)) begin
                        relock_over = relock_over + 1;
                        point_fails("relock over budget");
                    end
                    if (!within(fallback, FALLBACK_BUDGET)) begin
                        fallback_over = fallback_over + 1;
                        point_fails("fallback over budget");
                    end

                    cold_worst = worse(cold_worst, cold);
                    relock_worst = worse(relock_worst, relock);
                    fallback_worst = worse(fallback_worst, fallback);
                    cold_sum = cold_sum + cold;
                    relock_sum = relock_sum + relock;
                    fallback_sum = fallback_sum + fallback;
                end
            end
        end

        $display("stat n%0d points %0d skipped %0d cold worst %0d mean %0.1f relock worst %0d mean %0.1f fallback worst %0d mean %0.1f",
                 N, points, skipped, cold_worst, cold_sum / points, relock_worst, relock_sum / points,
                 fallback_worst, fallback_sum / points);

        $sformat(text, "%0d points, %0d off by more than one code", points, off_answer);
        report("sweep_final_code", points > 0 && off_answer == 0, text);
        $sformat(text, "%0d points over %0d cycles", over_limit, LIMIT);
        report("sweep_limit_200", points > 0 && over_limit == 0 && within(cold_worst, LIMIT) &&
               within(relock_worst, LIMIT) && within(fallback_worst, LIMIT), text);
        $sformat(text, "worst %0d, %0d points over %0d", cold_worst, cold_over, COLD_BUDGET);
        report("sweep_cold_budget", points > 0 && cold_over == 0, text);
        $sformat(text, "worst %0d, %0d points over %0d", relock_worst, relock_over, RELOCK_BUDGET);
        report("sweep_relock_budget", points > 0 && relock_over == 0, text);
        $sformat(text, "worst %0d, %0d points over %0d", fallback_worst, fallback_over, FALLBACK_BUDGET);
        report("sweep_fallback_budget", points > 0 && fallback_over == 0, text);
        $sformat(text, "worst %0d against %0d", cold_worst, COLD_TABLE);
        report("sweep_cold_table_95", points > 0 && within(cold_worst, COLD_TABLE), text);
        $sformat(text, "worst %0d against %0d", relock_worst, RELOCK_TABLE);
        report("sweep_relock_table_40", points > 0 && within(relock_worst, RELOCK_TABLE), text);
        $sformat(text, "worst %0d against %0d", fallback_worst, FALLBACK_TABLE);
        report("sweep_fallback_table_135", points > 0 && within(fallback_worst, FALLBACK_TABLE), text);

        $display("DONE tb_sweep n%0d failures %0d", N, failures);
        $finish;
    end

endmodule
