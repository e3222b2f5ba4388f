`timescale 1ns / 1ps

module tb_lock;

    parameter N = 10;
    localparam integer WATCHDOG = 200000;
    localparam [8*16-1:0] BENCH = "tb_lock";

    `include "bench.vh"

    integer cycles;
    integer answer;
    integer held;
    integer step;
    reg     ok;
    reg [8*96-1:0] text;

    // locked never asserted over a number of cycles
    task never_locks;
        input  integer periods;
        output reg     clean;
        integer count;
        begin
            clean = 1'b1;
            for (count = 0; count < periods; count = count + 1) begin
                @(posedge clk);
                #1;
                if (locked !== 1'b0)
                    clean = 1'b0;
            end
        end
    endtask

    // the code and locked stay as they are
    task stays_frozen;
        input  integer periods;
        output reg     frozen;
        integer count;
        integer first;
        begin
            frozen = (locked === 1'b1);
            first = code;
            for (count = 0; count < periods; count = count + 1) begin
                @(posedge clk);
                #1;
                if (locked !== 1'b1 || code !== first)
                    frozen = 1'b0;
            end
        end
    endtask

    task lock_case;
        input [8*64-1:0] name;
        input integer    limit;
        begin
            answer = row.settled_answer(0);
            cold_start(400, cycles);
            ok = within(cycles, limit) && near_answer(answer);
            $sformat(text, "cycles %0d code %0d answer %0d", cycles, code, answer);
            report(name, ok, text);
        end
    endtask

    task dead_case;
        input [8*64-1:0] name;
        input integer    row_mode;
        input            early_value;
        input            slow_value;
        begin
            row_defaults;
            row.lock_point = 0.41 * (1 << N) + 0.5;
            row.mode = row_mode;
            row.early_held = early_value;
            row.slow_held = slow_value;
            cold_start(1, cycles);
            never_locks(3000, ok);
            report(name, ok, "3000 cycles");
            row.mode = 0;
        end
    endtask

    initial begin
        row.seed = 5;

        // normal lock
        row_defaults;
        row.lock_point = 0.6 * (1 << N) + 0.5;
        lock_case("cold_lock", 200);

        stays_frozen(100, ok);
        row.lock_point = row.lock_point + 3.0;
        stays_frozen(100, held);
        report("frozen_after_lock", ok && held, "200 cycles, lock point moved by 3 codes after 100");
        row.lock_point = row.lock_point - 3.0;

        // residual of a whole step
        held = (37 * (1 << N)) / 100;
        row.lock_point = held + 0.95;
        lock_case("threshold_0p95", 200);
        $sformat(text, "code %0d held %0d", code, held);
        report("threshold_0p95_code_held", locked === 1'b1 && code == held, text);

        row.lock_point = held + 0.05;
        lock_case("threshold_0p05", 200);
        $sformat(text, "code %0d held %0d", code, held);
        report("threshold_0p05_code_held", locked === 1'b1 && code == held, text);

        // relock with the kept code valid
        row.lock_point = 0.3 * (1 << N) + 0.45;
        lock_case("relock_cold", 200);
        held = code;
        power_down(40);
        report("pd_clears_locked", locked === 1'b0 && code == held, "after 40 cycles of pd");
        release_pd(400, cycles);
        $sformat(text, "cycles %0d code %0d kept %0d", cycles, code, held);
        report("relock_kept", within(cycles, 20) && code == held, text);

        // lock point moved inside the window
        power_down(40);
        row.lock_point = row.lock_point + 6.3;
        answer = row.settled_answer(0);
        release_pd(400, cycles);
        $sformat(text, "cycles %0d code %0d answer %0d", cycles, code, answer);
        report("relock_window", within(cycles, 200) && near_answer(answer), text);

        // lock point moved beyond the window, both ways
        for (step = 40; step >= -40; step = step - 80) begin
            power_down(40);
            row.lock_point = row.lock_point + step;
            answer = row.settled_answer(0);
            release_pd(400, cycles);
            $sformat(text, "cycles %0d code %0d answer %0d", cycles, code, answer);
            report(step > 0 ? "fallback_up" : "fallback_down",
                   within(cycles, 80) && near_answer(answer), text);
        end

        // row longer than T at reset, about T at the middle code
        row_defaults;
        row.slope = (N == 8) ? 0.01 : 0.0028;
        row.lock_point = MID + 1.0 / row.slope + 0.5;
        $sformat(text, "row delay %0.2f T at vddl zero", row.row_delay(0.0));
        report("slow_at_reset_row_over_t", row.row_delay(0.0) > 1.0 && row.row_delay(0.0) < 16.0 / 9.0, text);
        lock_case("slow_at_reset", 200);

        // arbiter and guard offsets of both signs around D = T
        for (step = 0; step < 4; step = step + 1) begin
            row_defaults;
            row.slope = (N == 8) ? 0.01 : 0.0028;
            row.lock_point = MID + ((step % 2) ? 0.97 : 1.03) / row.slope + 0.5;
            row.offset = (step < 2) ? 0.02 : -0.02;
            row.guard_offset = (step < 2) ? -0.02 : 0.02;
            row.band = 0.0002;
            row.guard_band = 0.0002;
            case (step)
                0: lock_case("offset_plus_row_above_t", 200);
                1: lock_case("offset_plus_row_below_t", 200);
                2: lock_case("offset_minus_row_above_t", 200);
                default: lock_case("offset_minus_row_below_t", 200);
            endcase
        end

        // slow regulator and a wide metastable band
        row_defaults;
        row.lock_point = 0.45 * (1 << N) + 0.5;
        row.tau = 3.0;
        lock_case("regulator_tau_3", 200);

        row_defaults;
        row.lock_point = 0.55 * (1 << N) + 0.2;
        row.band = 0.3 * 0.5 * row.slope;
        lock_case("metastable_band_0p3_code", 200);

        // no lock from a dead row, a stuck detector or noise
        dead_case("dead_row_early0_slow0", 1, 1'b0, 1'b0);
        dead_case("dead_row_early0_slow1", 1, 1'b0, 1'b1);
        dead_case("dead_row_early1_slow0", 1, 1'b1, 1'b0);
        dead_case("dead_row_early1_slow1", 1, 1'b1, 1'b1);
        dead_case("stuck_early_low", 2, 1'b0, 1'b0);
        dead_case("stuck_early_high", 2, 1'b1, 1'b0);
        dead_case("stuck_slow_high", 3, 1'b0, 1'b1);
        dead_case("random_every_cycle", 4, 1'b0, 1'b0);
        dead_case("random_runs_1_to_3", 5, 1'b0, 1'b0);

        // power-down in the middle of the search
        row_defaults;
        row.lock_point = 0.7 * (1 << N) + 0.5;
        answer = row.settled_answer(0);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        row.restart_regulator(0.0);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        power_down(3);
        held = code;
        never_locks(30, ok);
        ok = ok && (code == held);
        release_pd(400, cycles);
        $sformat(text, "cycles %0d code %0d answer %0d", cycles, code, answer);
        report("pd_mid_search", ok && within(cycles, 200) && near_answer(answer), text);

        // reset while pd is high
        power_down(10);
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        never_locks(30, ok);
        ok = ok && (code == MID);
        release_pd(400, cycles);
        $sformat(text, "cycles %0d code %0d answer %0d", cycles, code, answer);
        report("reset_during_pd", ok && within(cycles, 200) && near_answer(answer), text);

        // preload during pd, at the answer and beyond the window
        for (step = 0; step <= 60; step = step + 60) begin
            power_down(10);
            @(negedge clk);
            preload_code = answer + step;
            preload_en = 1'b1;
            repeat (2) @(negedge clk);
            preload_en = 1'b0;
            never_locks(30, ok);
            ok = ok && (code == answer + step);
            release_pd(400, cycles);
            $sformat(text, "cycles %0d code %0d answer %0d", cycles, code, answer);
            if (step == 0)
                report("preload_in_pd", ok && within(cycles, 20) && code == answer, text);
            else
                report("preload_in_pd_beyond_window", ok && within(cycles, 80) && near_answer(answer), text);
        end

        $display("DONE tb_lock n%0d failures %0d", N, failures);
        $finish;
    end

endmodule
