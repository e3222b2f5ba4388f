`timescale 1ns / 1ps

module tb_interrupt;

    parameter N = 10;
    localparam integer WATCHDOG = 2000000;
    localparam [8*16-1:0] BENCH = "tb_interrupt";

    // budgets of the lock table: the cold one also holds for a release without a kept
    // code, the relock one for a release with a kept code
    localparam integer COLD_TABLE = 95;
    localparam integer RELOCK_TABLE = 40;
    localparam integer POINTS = 6;
    localparam integer NEAR_POINTS = 8;
    localparam integer LENGTHS = 4;
    localparam integer FALLBACK_PD = 5;

    `include "bench.vh"

    integer group;
    integer point_index;
    integer length_index;
    integer length;
    integer cold;
    integer at;
    integer partial;
    integer waited;
    integer cycles;
    integer answer;
    integer runs;
    integer off_answer;
    integer over;
    integer not_middle;
    integer relocks;
    integer relock_over;
    integer relock_worst;
    integer worst;
    real    sum;
    real    point;
    real    threshold;
    reg     last;
    reg     lock_seen;
    reg     middle;
    reg     kept;
    reg [8*64-1:0] name;
    reg [8*160-1:0] text;

    // lock points: both ends of the sweep's range, a quarter and three quarters of the
    // range, beside the middle code and on it
    function real lock_point;
        input integer index;
        begin
            case (index)
                0: lock_point = 4.3;
                1: lock_point = 0.25 * (1 << N) + 0.2;
                2: lock_point = MID - 2.3;
                3: lock_point = MID + 0.5;
                4: lock_point = 0.75 * (1 << N) + 0.5;
                default: lock_point = TOP - 4.4;
            endcase
        end
    endfunction

    // settled threshold 0.01 to 0.06 code from a code, with the sweep's detector for
    // the first four and an ideal one for the rest
    function real near_threshold;
        input integer index;
        real base;
        begin
            case (index % 4)
                0: base = 0.25 * (1 << N);
                1: base = MID - 3;
                2: base = MID + 2;
                default: base = 0.75 * (1 << N);
            endcase
            case (index)
                0: near_threshold = base + 0.01;
                1: near_threshold = base - 0.02;
                2: near_threshold = base + 0.03;
                3: near_threshold = base - 0.06;
                4: near_threshold = base - 0.01;
                5: near_threshold = base + 0.02;
                6: near_threshold = base - 0.04;
                default: near_threshold = base + 0.05;
            endcase
        end
    endfunction

    // power-down lengths in cycles: 1, 2, a middle value and one beyond RELEASE_WAIT
    function integer pd_length;
        input integer index;
        begin
            case (index)
                0: pd_length = 1;
                1: pd_length = 2;
                2: pd_length = 5;
                default: pd_length = 12;
            endcase
        end
    endfunction

    // a lock since reset, or since the full search started (cleared by the bench)
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            lock_seen <= 1'b0;
        else if (locked === 1'b1)
            lock_seen <= 1'b1;

    // counted as the meter counts, from the first rising edge after pd falls. pd reaches
    // the state machine on the third rising edge after it rises, after the release when
    // pd is shorter than three cycles, and a lock up to that edge is the one pd cuts off,
    // so the count goes on to the next lock. Without a lock before pd took effect, the
    // code must be the middle code on the third rising edge after the release.
    task release_counted;
        integer reached;
        integer more;
        begin
            reached = 3 - length;
            middle = 1'b1;
            fork
                begin
                    release_pd(400, cycles);
                    if (cycles > 0 && cycles <= reached) begin
                        count_to_lock(400 - cycles, more);
                        cycles = (more < 0) ? more : cycles + more;
                    end
                end
                begin
                    @(negedge pd);
                    kept = dut.kept;
                    repeat (3) @(posedge clk);
                    #1;
                    if (!lock_seen)
                        middle = (code == MID);
                end
            join
        end
    endtask

    task set_point;
        input integer index;
        begin
            row_defaults;
            if (group == 0) begin
                point = lock_point(index);
                row.slope = (2.4 / (point + 1.0) < 0.0047) ? 2.4 / (point + 1.0) : 0.0047;
                row.offset = (index % 2) ? 0.0016 : -0.0016;
            end else begin
                threshold = near_threshold(index);
                row.slope = (2.4 / (threshold + 1.0) < 0.0047) ? 2.4 / (threshold + 1.0) : 0.0047;
                if (index < 4) begin
                    row.offset = (index % 2) ? 0.0016 : -0.0016;
                end else begin
                    row.offset = 0.0;
                    row.band = 0.0;
                end
                point = threshold + 2.0 * row.offset / row.slope;
            end
            row.lock_point = point;
            answer = row.settled_answer(0);
        end
    endtask

    function integer points_of;
        input integer which;
        begin
            points_of = (which == 0) ? POINTS : NEAR_POINTS;
        end
    endfunction

    task clear_tally;
        begin
            runs = 0;
            off_answer = 0;
            over = 0;
            not_middle = 0;
            relocks = 0;
            relock_over = 0;
            relock_worst = 0;
            worst = 0;
            sum = 0.0;
        end
    endtask

    task tally;
        begin
            runs = runs + 1;
            if (!near_answer(answer))
                off_answer = off_answer + 1;
            if (!middle)
                not_middle = not_middle + 1;
            if (!within(cycles, COLD_TABLE) || !near_answer(answer) || !middle)
                $display("run n%0d lock_point %0.3f answer %0d pd %0d at %0d code %0d cycles %0d middle %b",
                         N, point, answer, length, at, code, cycles, middle);
            if (!within(cycles, COLD_TABLE))
                over = over + 1;
            if (kept) begin
                relocks = relocks + 1;
                relock_worst = worse(relock_worst, cycles);
                if (!within(cycles, RELOCK_TABLE)) begin
                    relock_over = relock_over + 1;
                    $display("run n%0d lock_point %0.3f answer %0d pd %0d at %0d code %0d cycles %0d relock over %0d",
                             N, point, answer, length, at, code, cycles, RELOCK_TABLE);
                end
            end
            worst = worse(worst, cycles);
            sum = sum + cycles;
        end
    endtask

    task close_case;
        input [8*24-1:0] what;
        begin
            $display("stat n%0d interrupted %0s pd %0d runs %0d worst %0d mean %0.1f relocks %0d worst %0d",
                     N, what, length, runs, worst, sum / runs, relocks, relock_worst);
            $sformat(text, "worst %0d against %0d, %0d of %0d over, %0d of %0d relocks over %0d, %0d off the answer, %0d not from the middle",
                     worst, COLD_TABLE, over, runs, relock_over, relocks, RELOCK_TABLE, off_answer, not_middle);
            report(name, runs > 0 && over == 0 && relock_over == 0 && off_answer == 0 && not_middle == 0 &&
                   within(worst, COLD_TABLE), text);
        end
    endtask

    initial begin
        row.seed = 17;
        for (group = 0; group < 2; group = group + 1) begin
            // pd at every cycle of the cold search from reset; cycles count from the release
            for (length_index = 0; length_index < LENGTHS; length_index = length_index + 1) begin
                length = pd_length(length_index);
                clear_tally;
                for (point_index = 0; point_index < points_of(group); point_index = point_index + 1) begin
                    set_point(point_index);

                    // pd rises at the falling edge after rising edge 'at', up to the lock edge
                    cold_start(400, cold);
                    if (cold < 0) begin
                        at = 0;
                        cycles = cold;
                        middle = 1'b1;
                        tally;
                    end
                    for (at = 1; at <= cold; at = at + 1) begin
                        cold_start(at, partial);
                        power_down(length);
                        release_counted;
                        tally;
                    end
                end
                if (group)
                    $sformat(name, "interrupted_near_search_pd%0d", length);
                else
                    $sformat(name, "interrupted_search_pd%0d", length);
                close_case(group ? "near search" : "search");
            end

            // pd at every cycle of the full search that follows a fallback
            length = FALLBACK_PD;
            clear_tally;
            for (point_index = 0; point_index < points_of(group); point_index = point_index + 1) begin
                last = 1'b0;
                for (at = 1; !last && at <= 400; at = at + 1) begin
                    set_point(point_index);
                    cold_start(400, cold);

                    // the lock point leaves the window, towards the middle of the range
                    power_down(30);
                    row.lock_point = (point < MID) ? point + 23.0 : point - 23.0;
                    answer = row.settled_answer(0);
                    @(negedge clk);
                    pd = 1'b0;
                    waited = 0;
                    while (dut.mode != dut.SEARCH && waited < 400) begin
                        @(posedge clk);
                        #1;
                        waited = waited + 1;
                    end

                    if (waited >= 400) begin
                        last = 1'b1;
                        cycles = -1;
                        middle = 1'b1;
                        tally;
                    end else begin
                        // the run whose lock comes at or before its pd edge is the last
                        lock_seen = 1'b0;
                        count_to_lock(at, partial);
                        last = (partial >= 0);
                        power_down(length);
                        release_counted;
                        tally;
                    end
                end
            end
            if (group)
                $sformat(name, "interrupted_near_fallback_search_pd%0d", length);
            else
                $sformat(name, "interrupted_fallback_search_pd%0d", length);
            close_case(group ? "near fallback search" : "fallback search");
        end

        $display("DONE tb_interrupt n%0d failures %0d", N, failures);
        $finish;
    end

endmodule
