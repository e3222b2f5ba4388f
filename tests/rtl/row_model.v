`timescale 1ns / 1ps

module row_model #(
    parameter N = 10,
    parameter real PERIOD = 10.0
) (
    input  wire         clk,
    input  wire         pd,
    input  wire [N-1:0] code,
    output reg          early,
    output reg          slow
);

    // row: delay in periods, falling linearly with vddl (in codes)
    real lock_point;
    real slope;

    // regulator: first order, code latency in periods
    real tau;
    real latency;
    real sample_delay;
    real v_start;
    real t_start;
    real target;

    // arbiter and guard, offsets and metastable bands in periods
    real offset;
    real band;
    real guard_offset;
    real guard_band;
    integer seed;

    // 0 live, 1 both held, 2 early held, 3 slow held, 4 random every cycle, 5 random runs
    integer mode;
    reg early_held;
    reg slow_held;
    integer run_left;

    reg [N-1:0] code_late;

    initial begin
        lock_point = 0.5 * (1 << N);
        slope = 0.0047;
        tau = 1.5;
        latency = 0.0;
        sample_delay = 0.0;
        v_start = 0.0;
        t_start = 0.0;
        target = 0.0;
        offset = 0.0;
        band = 0.0;
        guard_offset = 0.0;
        guard_band = 0.0;
        seed = 1;
        mode = 0;
        early_held = 1'b0;
        slow_held = 1'b0;
        run_left = 0;
        early = 1'b0;
        slow = 1'b0;
        code_late = code;
    end

    function real vddl;
        input real now;
        begin
            vddl = target + (v_start - target) * $exp(-(now - t_start) / (tau * PERIOD));
        end
    endfunction

    function real row_delay;
        input real v;
        real d;
        begin
            d = 0.5 * (1.0 + slope * (lock_point - v));
            row_delay = (d < 0.02) ? 0.02 : d;
        end
    endfunction

    // distance of x from the nearest multiple of a half
    function real from_edge;
        input real x;
        real phase;
        begin
            phase = x - $floor(x);
            if (phase >= 0.5)
                phase = phase - 0.5;
            from_edge = (phase < 0.25) ? phase : 0.5 - phase;
        end
    endfunction

    task restart_regulator;
        input real v;
        begin
            v_start = v;
            t_start = $realtime;
            target = pd ? 0.0 : code_late;
        end
    endtask

    // dac latency
    always @(code) code_late <= #(latency * PERIOD) code;

    always @(code_late or pd) restart_regulator(vddl($realtime));

    // the arbiter decides near the falling reference edge
    always @(negedge clk) begin : detector
        real d;
        real x;
        real y;
        reg  arbiter;
        reg  guard;
        if (sample_delay > 0.0)
            #(sample_delay * PERIOD);
        d = row_delay(vddl($realtime));

        x = d - 0.5 - offset;
        arbiter = (x - $floor(x)) > 0.5;
        if (from_edge(x) < 0.5 * band)
            arbiter = $random(seed) & 1;

        y = 0.5 - 9.0 * d / 16.0 - guard_offset;
        guard = (y - $floor(y)) >= 0.5;
        if (from_edge(y) < 0.5 * guard_band)
            guard = $random(seed) & 1;

        case (mode)
            0: begin
                early <= arbiter;
                slow <= guard;
            end
            1: begin
                early <= early_held;
                slow <= slow_held;
            end
            2: begin
                early <= early_held;
                slow <= guard;
            end
            3: begin
                early <= arbiter;
                slow <= slow_held;
            end
            4: begin
                early <= $random(seed) & 1;
                slow <= $random(seed) & 1;
            end
            default: begin
                if (run_left <= 0) begin
                    early <= $random(seed) & 1;
                    slow <= $random(seed) & 1;
                    run_left = 1 + ({$random(seed)} % 3);
                end
                run_left = run_left - 1;
            end
        endcase
    end

    // settled answer: the last code at which a settled arbiter says the row is slow
    function integer settled_answer;
        input integer dummy;
        real v_flip;
        begin
            v_flip = lock_point - 2.0 * offset / slope;
            settled_answer = $rtoi($ceil(v_flip)) - 1;
        end
    endfunction

endmodule
