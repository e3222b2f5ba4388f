`timescale 1ns / 1ps

module tb_cosim;

    parameter N = 10;
    localparam real PERIOD = 10.0;

    reg          clk = 1'b0;
    reg          rst_n = 1'b0;
    reg          pd = 1'b0;
    reg          preload_en = 1'b0;
    reg  [N-1:0] preload_code = {N{1'b0}};
    wire [N-1:0] code;
    wire         locked;
    wire         early;
    wire         slow;

    // the regulator is off in reset as in the deck
    wire row_off = pd | ~rst_n;

    always #(PERIOD / 2.0) clk = ~clk;

    lock_fsm #(.N(N)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .early(early), .slow(slow),
        .preload_en(preload_en), .preload_code(preload_code),
        .code(code), .locked(locked)
    );

    row_model #(.N(N), .PERIOD(PERIOD)) row (
        .clk(clk), .pd(row_off), .code(code), .early(early), .slow(slow)
    );

    integer cycles;
    integer preload;
    integer edge_index = 0;
    integer out;
    reg [8*256-1:0] path;
    real tau, slope, offset, latency, sample_delay;
    real lock1, lock2, move, at_rst;
    real pd1_on, pd1_off, pd2_on, pd2_off, pd3_on, pd3_off, pre_on, pre_off;

    task need;
        input [8*16-1:0] name;
        input            found;
        begin
            if (!found) begin
                $display("FAIL tb_cosim: +%0s missing", name);
                $finish;
            end
        end
    endtask

    // one line a rising edge: index, code after the edge, locked
    always @(posedge clk) begin
        #(PERIOD / 4.0);
        $fdisplay(out, "%0d %0d %0d", edge_index, code, locked);
        edge_index = edge_index + 1;
        if (edge_index >= cycles) begin
            $fclose(out);
            $display("DONE tb_cosim n%0d %0d cycles", N, cycles);
            $finish;
        end
    end

    initial begin
        need("out", $value$plusargs("out=%s", path));
        need("cycles", $value$plusargs("cycles=%d", cycles));
        need("tau", $value$plusargs("tau=%f", tau));
        need("slope", $value$plusargs("slope=%f", slope));
        need("offset", $value$plusargs("offset=%f", offset));
        need("latency", $value$plusargs("latency=%f", latency));
        need("sample_delay", $value$plusargs("sample_delay=%f", sample_delay));
        need("lock1", $value$plusargs("lock1=%f", lock1));
        need("lock2", $value$plusargs("lock2=%f", lock2));
        need("move", $value$plusargs("move=%f", move));
        need("rst", $value$plusargs("rst=%f", at_rst));
        need("pd1_on", $value$plusargs("pd1_on=%f", pd1_on));
        need("pd1_off", $value$plusargs("pd1_off=%f", pd1_off));
        need("pd2_on", $value$plusargs("pd2_on=%f", pd2_on));
        need("pd2_off", $value$plusargs("pd2_off=%f", pd2_off));
        need("pd3_on", $value$plusargs("pd3_on=%f", pd3_on));
        need("pd3_off", $value$plusargs("pd3_off=%f", pd3_off));
        need("pre_on", $value$plusargs("pre_on=%f", pre_on));
        need("pre_off", $value$plusargs("pre_off=%f", pre_off));
        need("preload", $value$plusargs("preload=%d", preload));

        out = $fopen(path, "w");
        if (out == 0) begin
            $display("FAIL tb_cosim: cannot write %0s", path);
            $finish;
        end

        // after the row's own initial values
        #0.001;
        row.tau = tau;
        row.slope = slope;
        row.offset = offset;
        row.latency = latency;
        row.sample_delay = sample_delay;

        // deterministic detector, as the deck's
        row.band = 0.0;
        row.guard_band = 0.0;
        row.guard_offset = 0.0;
        row.lock_point = lock1;
        row.restart_regulator(0.0);
        preload_code = preload;

        fork
            begin
                #(at_rst * PERIOD - $realtime) rst_n = 1'b1;
            end
            begin
                #(move * PERIOD - $realtime) row.lock_point = lock2;
            end
            begin
                #(pd1_on * PERIOD - $realtime) pd = 1'b1;
                #((pd1_off - pd1_on) * PERIOD) pd = 1'b0;
                #((pd2_on - pd1_off) * PERIOD) pd = 1'b1;
                #((pd2_off - pd2_on) * PERIOD) pd = 1'b0;
                #((pd3_on - pd2_off) * PERIOD) pd = 1'b1;
                #((pd3_off - pd3_on) * PERIOD) pd = 1'b0;
            end
            begin
                #(pre_on * PERIOD - $realtime) preload_en = 1'b1;
                #((pre_off - pre_on) * PERIOD) preload_en = 1'b0;
            end
        join
    end

endmodule
