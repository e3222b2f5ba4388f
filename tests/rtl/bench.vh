localparam real PERIOD = 10.0;
localparam integer TOP = (1 << N) - 1;
localparam integer MID = 1 << (N - 1);

reg          clk = 1'b0;
reg          rst_n = 1'b0;
reg          pd = 1'b0;
reg          preload_en = 1'b0;
reg  [N-1:0] preload_code = {N{1'b0}};
wire [N-1:0] code;
wire         locked;
wire         early;
wire         slow;

integer failures = 0;
integer edges = 0;

always #(PERIOD / 2.0) clk = ~clk;

lock_fsm #(.N(N)) dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .early(early), .slow(slow),
    .preload_en(preload_en), .preload_code(preload_code),
    .code(code), .locked(locked)
);

row_model #(.N(N), .PERIOD(PERIOD)) row (
    .clk(clk), .pd(pd), .code(code), .early(early), .slow(slow)
);

`include "meter.vh"

// watchdog by edges, so a stuck bench ends with a failure
always @(posedge clk) begin
    edges = edges + 1;
    if (edges > WATCHDOG) begin
        $display("FAIL %0s watchdog after %0d cycles", BENCH, WATCHDOG);
        $finish;
    end
end

task report;
    input [8*64-1:0] name;
    input ok;
    input [8*160-1:0] detail;
    begin
        if (ok)
            $display("PASS n%0d_%0s %0s", N, name, detail);
        else begin
            $display("FAIL n%0d_%0s %0s", N, name, detail);
            failures = failures + 1;
        end
    end
endtask

task row_defaults;
    begin
        row.slope = 0.0047;
        row.tau = 1.5;
        row.latency = 0.0;
        row.offset = 0.0;
        row.band = 0.0001;
        row.guard_offset = 0.0;
        row.guard_band = 0.0001;
        row.mode = 0;
    end
endtask

// reset with vddl at zero, released between edges
task cold_start;
    input  integer limit;
    output integer cycles;
    begin
        @(negedge clk);
        rst_n = 1'b0;
        pd = 1'b0;
        preload_en = 1'b0;
        #1;
        row.restart_regulator(0.0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        count_to_lock(limit, cycles);
    end
endtask

task power_down;
    input integer periods;
    begin
        @(negedge clk);
        pd = 1'b1;
        repeat (periods) @(posedge clk);
    end
endtask

task release_pd;
    input  integer limit;
    output integer cycles;
    begin
        @(negedge clk);
        pd = 1'b0;
        count_to_lock(limit, cycles);
    end
endtask

// the code is within one code of the settled answer
function near_answer;
    input integer answer;
    integer value;
    begin
        value = code;
        near_answer = (value >= answer - 1) && (value <= answer + 1);
    end
endfunction

// one line a cycle with +trace
always @(posedge clk)
    if ($test$plusargs("trace"))
        $display("trace %0d rst %b pd %b mode %0d idx %0d timer %0d code %0d early %b slow %b vddl %0.3f locked %b",
                 edges, rst_n, pd, dut.mode, dut.index, dut.timer, code, early, slow,
                 row.vddl($realtime), locked);
