`timescale 1ns / 1ps
`default_nettype none

module lock_fsm #(
    parameter N = 10,

    // search table, entry i in bits [10*i +: 10] and [4*i +: 4]; the last
    // trial has no wait entry because it waits CHECK_WAIT
    parameter TRIALS = (N == 8) ? 11 : (N == 9) ? 13 : 15,
    parameter [159:0] STEP_TABLE =
        (N == 8) ? {10'd0, 10'd0, 10'd0, 10'd0, 10'd0, 10'd1, 10'd1, 10'd2,
                    10'd3, 10'd4, 10'd6, 10'd9, 10'd14, 10'd21, 10'd32, 10'd48} :
        (N == 9) ? {10'd0, 10'd0, 10'd0, 10'd1, 10'd1, 10'd2, 10'd3, 10'd4,
                    10'd6, 10'd9, 10'd14, 10'd21, 10'd32, 10'd48, 10'd72, 10'd108} :
                   {10'd0, 10'd1, 10'd1, 10'd2, 10'd3, 10'd4, 10'd6, 10'd9,
                    10'd14, 10'd21, 10'd32, 10'd48, 10'd72, 10'd108, 10'd162, 10'd243},
    parameter [63:0] WAIT_TABLE =
        (N == 8) ? {4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd0, 4'd1, 4'd1,
                    4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd2} :
        (N == 9) ? {4'd0, 4'd0, 4'd0, 4'd0, 4'd1, 4'd1, 4'd1, 4'd1,
                    4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd2} :
                   {4'd0, 4'd0, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1,
                    4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1, 4'd1},

    // settled trials and relock
    parameter CHECK_WAIT = 6,
    parameter RELEASE_WAIT = (N == 8) ? 7 : (N == 9) ? 8 : 9,
    parameter [11:0] LOCAL_WAIT = {4'd1, 4'd1, 4'd2},

    // give-up limits of one attempt
    parameter WALK_LIMIT = 8,
    parameter UNCLEAN_LIMIT = 3,

    // samples a firm trial ends with, all equal
    parameter FIRM_RUN = 3,

    // trials in a row, the lock pair included, that must see slow low
    parameter QUIET_TRIALS = 11
) (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         pd,
    input  wire         early,
    input  wire         slow,
    input  wire         preload_en,
    input  wire [N-1:0] preload_code,
    output reg  [N-1:0] code,
    output reg          locked
);

    // the tables hold 16 entries of at most 10-bit steps
    generate
        if (N < 8 || N > 10 || TRIALS < 2 || TRIALS > 16) begin : unsupported
            lock_fsm_supports_n_8_to_10_and_2_to_16_trials missing ();
        end
    endgenerate

    localparam [2:0] SEARCH = 3'd0,
                     CHECK  = 3'd1,
                     RELOCK = 3'd2,
                     LOCAL  = 3'd3,
                     LOCKED = 3'd4,
                     PAUSE  = 3'd5;

    localparam [11:0] MID = 12'd1 << (N - 1);
    localparam [11:0] TOP = (12'd1 << N) - 12'd1;

    reg  [2:0]   mode;
    reg  [3:0]   index;
    reg  [5:0]   timer;
    reg  [3:0]   walk;
    reg  [3:0]   unclean;
    reg          kept;
    reg          local_up;
    reg          same_way;
    reg          agreed;
    reg          pd_meta;
    reg          pd_sync;

    // samples of the running trial
    reg          early_first;
    reg          early_second;
    reg          slow_first;
    reg          slow_second;
    reg  [1:0]   early_changes;
    reg  [1:0]   slow_changes;
    reg          fresh;
    reg  [2:0]   early_run;
    reg          slow_seen_high;
    reg  [3:0]   calm;
    reg          stepped;

    // the previous settled trial
    reg  [N-1:0] previous_code;
    reg          previous_up;
    reg          previous_slow;
    reg          previous_valid;
    reg          previous_firm;

    // the settled trial before that
    reg  [N-1:0] earlier_code;
    reg          earlier_up;
    reg          earlier_valid;
    reg          earlier_firm;

    // votes
    wire early_major = (early_first & early_second) | (early_second & early) | (early_first & early);
    wire slow_major  = (slow_first & slow_second) | (slow_second & slow) | (slow_first & slow);
    wire up = slow_major | ~early_major;
    wire unanimous = (early_first == early_second) && (early_second == early) &&
                     (slow_first == slow_second) && (slow_second == slow);

    // vddl settles without overshoot, so a detector output that changes twice
    // within the last eight samples of a trial is noise or metastability
    wire       early_step = !fresh && (early != early_second);
    wire       slow_step  = !fresh && (slow != slow_second);
    wire [1:0] early_seen = (early_changes == 2'd2) ? 2'd2 : early_changes + {1'b0, early_step};
    wire [1:0] slow_seen  = (slow_changes == 2'd2) ? 2'd2 : slow_changes + {1'b0, slow_step};
    wire       clean = (early_seen != 2'd2) && (slow_seen != 2'd2);
    wire [2:0] early_run_now = (fresh || early != early_second) ? 3'd1 :
                               (early_run == 3'd7) ? 3'd7 : early_run + 3'd1;

    // slow is low near the lock point, so a firm trial never saw it high and a
    // lock needs QUIET_TRIALS such trials in a row to reject a noisy detector
    wire       firm = clean && unanimous && !slow && !slow_seen_high &&
                      (early_run_now >= FIRM_RUN[2:0]);

    // table look-up
    wire [9:0] search_step = STEP_TABLE[10 * index +: 10];
    wire [3:0] next_wait   = (index + 4'd2 == TRIALS[3:0]) ? CHECK_WAIT[3:0] :
                             WAIT_TABLE[4 * (index + 4'd1) +: 4];
    wire [3:0] first_wait  = WAIT_TABLE[3:0];
    wire [3:0] local_next_wait = LOCAL_WAIT[4 * (index + 4'd1) +: 4];
    wire [9:0] local_step  = 10'd4 >> index;

    // code arithmetic, on 12 bits so that no move wraps
    wire [11:0] code_wide = {{(12 - N){1'b0}}, code};
    wire [11:0] previous_wide = {{(12 - N){1'b0}}, previous_code};

    function [N-1:0] moved;
        input [11:0] from;
        input [9:0]  step;
        input        towards_top;
        // target is clamped to TOP, so its bits above N are always zero
        /* verilator lint_off UNUSEDSIGNAL */
        reg   [11:0] target;
        /* verilator lint_on UNUSEDSIGNAL */
        begin
            if (towards_top)
                target = (from + {2'b00, step} > TOP) ? TOP : from + {2'b00, step};
            else
                target = (from < {2'b00, step}) ? 12'd0 : from - {2'b00, step};
            moved = target[N-1:0];
        end
    endfunction

    wire [N-1:0] search_next = moved(code_wide, search_step, up);
    wire [N-1:0] local_next  = moved(code_wide, local_step, up);
    wire [N-1:0] window_next = moved(previous_wide, 10'd8, previous_up);

    // lock pair
    wire adjacent = previous_up ? (code_wide == previous_wide + 12'd1)
                                : (code_wide + 12'd1 == previous_wide);
    wire pair = previous_valid && adjacent && (previous_up != up) &&
                previous_firm && firm;

    // a code whose settled vddl sits in the arbiter's metastable band is never
    // firm, so a turn across it between the firm codes either side locks at it
    wire [11:0] earlier_wide = {{(12 - N){1'b0}}, earlier_code};
    wire straddle = earlier_valid && earlier_firm && firm && !previous_firm &&
                    !previous_slow && (earlier_up == previous_up) && (earlier_up != up) &&
                    (earlier_up ? (code_wide == earlier_wide + 12'd2)
                                : (code_wide + 12'd2 == earlier_wide));

    // an end code in the metastable band has no code beyond it to straddle, so it
    // locks beside a firm neighbour that points at it, in either order
    wire at_end = (code_wide == 12'd0) || (code_wide == TOP);
    wire previous_at_end = (previous_wide == 12'd0) || (previous_wide == TOP);
    wire end_pair = previous_valid && adjacent &&
                    ((previous_firm && !firm && at_end && (timer == 6'd1) && !slow && !slow_seen_high) ||
                     (!previous_firm && firm && previous_at_end && (previous_up != up)));
    wire flip = (calm >= QUIET_TRIALS[3:0] - 4'd1) && (pair || straddle || end_pair);

    // the search repeats its trials at an end code that its steps cannot leave, and a
    // code in the metastable band there would give up the attempt on its own
    wire [3:0] unclean_next = (clean || (mode == SEARCH && at_end)) ? unclean : unclean + 4'd1;

    // the walk steps over a code that is not firm, towards the far side of it,
    // and turns back from an end code that is not firm
    wire walk_up = (at_end && !firm) ? (code_wide == 12'd0) :
                   (firm || !previous_valid) ? up : previous_up;
    wire [N-1:0] walk_next = moved(code_wide, 10'd1, walk_up);

    // a one-code step from a settled trial leaves vddl on the far side of the
    // new code's own level, so a decision against the step is already final
    // once three clean votes agree and the trial can end early
    wire turned = (mode == CHECK || mode == RELOCK) && stepped && (timer > 6'd1) && flip;

    // a settled decision that changed late is held until it is firm or noisy
    wire late = (mode == CHECK || mode == RELOCK) && clean && !slow && !slow_seen_high &&
                (early_run_now < FIRM_RUN[2:0]);

    wire deciding = (mode != LOCKED) && (mode != PAUSE) && (((timer == 6'd1) && !late) || turned);

    // two codes of a relock on the same side of the lock point
    wire agree = (mode == RELOCK) && previous_valid && (up == previous_up) && firm;

    // a code in the metastable band can look firm by chance, so an end code must
    // point out of the range firmly twice in a row before the attempt is given up
    wire at_range = (walk_up && code_wide == TOP) || (!walk_up && code_wide == 12'd0);
    wire repeated = previous_valid && previous_firm && firm && (previous_code == code) &&
                    (previous_up == up);
    wire at_limit = (at_range && repeated) || (walk == WALK_LIMIT[3:0]);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= MID[N-1:0];
            locked <= 1'b0;
            mode <= SEARCH;
            index <= 4'd0;
            timer <= {2'b00, first_wait} + 6'd2;
            walk <= 4'd0;
            unclean <= 4'd0;
            kept <= 1'b0;
            local_up <= 1'b0;
            same_way <= 1'b0;
            agreed <= 1'b0;
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
            early_first <= 1'b0;
            early_second <= 1'b0;
            slow_first <= 1'b0;
            slow_second <= 1'b0;
            early_changes <= 2'd0;
            slow_changes <= 2'd0;
            fresh <= 1'b1;
            early_run <= 3'd0;
            slow_seen_high <= 1'b0;
            calm <= 4'd0;
            stepped <= 1'b0;
            previous_code <= {N{1'b0}};
            previous_up <= 1'b0;
            previous_slow <= 1'b0;
            previous_valid <= 1'b0;
            previous_firm <= 1'b0;
            earlier_code <= {N{1'b0}};
            earlier_up <= 1'b0;
            earlier_valid <= 1'b0;
            earlier_firm <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;

            // sampling
            if (mode != LOCKED && mode != PAUSE && timer <= 6'd8) begin
                fresh <= 1'b0;
                early_changes <= early_seen;
                slow_changes <= slow_seen;
                early_first <= early_second;
                slow_first <= slow_second;
                early_second <= early;
                slow_second <= slow;
                early_run <= early_run_now;
                slow_seen_high <= slow_seen_high | slow;
            end
            if (deciding)
                calm <= (slow || slow_seen_high) ? 4'd0 : (calm == 4'd15) ? calm : calm + 4'd1;
            if (deciding || mode == PAUSE) begin
                early_changes <= 2'd0;
                slow_changes <= 2'd0;
                fresh <= 1'b1;
                early_run <= 3'd0;
                slow_seen_high <= 1'b0;
                stepped <= 1'b0;
            end

            if (preload_en) begin
                code <= preload_code;
                kept <= 1'b1;
                locked <= 1'b0;
                mode <= PAUSE;
            end else if (pd_sync) begin
                locked <= 1'b0;
                mode <= PAUSE;
            end else if (mode == PAUSE) begin
                calm <= kept ? QUIET_TRIALS[3:0] : 4'd0;
                previous_valid <= 1'b0;
                earlier_valid <= 1'b0;
                walk <= 4'd0;
                unclean <= 4'd0;
                agreed <= 1'b0;
                if (kept) begin
                    // this edge is the first of the wait
                    mode <= RELOCK;
                    timer <= RELEASE_WAIT[5:0] + 6'd1;
                end else begin
                    // this edge takes no sample, so the first trial gets the wait and
                    // three fresh votes it has after reset. With one cycle less, one vote
                    // would come from before pd, and the first step could go the wrong
                    // way at a vddl still low from pd, further than the later steps repair
                    mode <= SEARCH;
                    index <= 4'd0;
                    code <= MID[N-1:0];
                    timer <= {2'b00, first_wait} + 6'd2;
                end
            end else if (mode != LOCKED && !deciding) begin
                if (timer != 6'd1)
                    timer <= timer - 6'd1;
            end else if (deciding) begin
                unclean <= unclean_next;

                // restart: a noisy attempt, the end of the code range or a long walk
                if (unclean_next > UNCLEAN_LIMIT[3:0] ||
                    ((mode == CHECK || mode == RELOCK) && !flip && !agree && at_limit)) begin
                    mode <= SEARCH;
                    index <= 4'd0;
                    code <= MID[N-1:0];
                    timer <= {2'b00, first_wait} + 6'd2;
                    kept <= 1'b0;
                    previous_valid <= 1'b0;
                    earlier_valid <= 1'b0;
                    walk <= 4'd0;
                    unclean <= 4'd0;
                end else begin
                    case (mode)
                        SEARCH: begin
                            code <= search_next;
                            if (index == TRIALS[3:0] - 4'd1) begin
                                // the last trial waited as long as a check and counts as one
                                mode <= CHECK;
                                previous_code <= code;
                                previous_up <= up;
                                previous_slow <= slow_major;
                                previous_firm <= firm;
                                previous_valid <= 1'b1;
                                earlier_valid <= 1'b0;
                                stepped <= 1'b1;
                                walk <= 4'd0;
                                timer <= CHECK_WAIT[5:0] + 6'd2;
                            end else begin
                                index <= index + 4'd1;
                                timer <= {2'b00, next_wait} + 6'd2;
                            end
                        end

                        CHECK, RELOCK: begin
                            if (flip) begin
                                if (straddle || previous_up)
                                    code <= previous_code;
                                locked <= 1'b1;
                                kept <= 1'b1;
                                mode <= LOCKED;
                            end else if (agree && agreed) begin
                                // three codes agree, so look further out
                                mode <= LOCAL;
                                index <= 4'd0;
                                local_up <= previous_up;
                                same_way <= 1'b1;
                                code <= window_next;
                                timer <= {2'b00, LOCAL_WAIT[3:0]} + 6'd2;
                            end else begin
                                // walk on. A neighbour that agrees with the kept code may have
                                // decided before vddl settled, so the relock checks one more
                                // code before it starts the local search
                                mode <= (mode == RELOCK && (!previous_valid || agree)) ? RELOCK : CHECK;
                                agreed <= agreed || agree;
                                earlier_code <= previous_code;
                                earlier_up <= previous_up;
                                earlier_firm <= previous_firm;
                                earlier_valid <= previous_valid;
                                previous_code <= code;
                                previous_up <= walk_up;
                                previous_slow <= slow_major;
                                previous_firm <= firm;
                                previous_valid <= 1'b1;
                                code <= walk_next;
                                stepped <= 1'b1;
                                walk <= walk + 4'd1;
                                timer <= CHECK_WAIT[5:0] + 6'd2;
                            end
                        end

                        LOCAL: begin
                            code <= local_next;
                            if (index == 4'd2) begin
                                if (same_way && up == local_up) begin
                                    // lock point outside the window: full search
                                    mode <= SEARCH;
                                    index <= 4'd0;
                                    code <= MID[N-1:0];
                                    timer <= {2'b00, first_wait} + 6'd2;
                                    kept <= 1'b0;
                                    unclean <= 4'd0;
                                end else begin
                                    mode <= CHECK;
                                    previous_valid <= 1'b0;
                                    earlier_valid <= 1'b0;
                                    walk <= 4'd0;
                                    timer <= CHECK_WAIT[5:0] + 6'd2;
                                end
                            end else begin
                                same_way <= same_way && (up == local_up);
                                index <= index + 4'd1;
                                timer <= {2'b00, local_next_wait} + 6'd2;
                            end
                        end

                        default: begin
                        end
                    endcase
                end
            end
        end
    end

endmodule

`default_nettype wire
