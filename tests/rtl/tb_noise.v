`timescale 1ns / 1ps

// usage: vvp tb_noise.vvp +cycles=1000000, with MODE 4 (random every cycle) or 5 (runs of 1 to 3)
module tb_noise;

    parameter N = 10;
    parameter MODE = 4;
    localparam integer WATCHDOG = 2000000000;
    localparam [8*16-1:0] BENCH = "tb_noise";

    `include "bench.vh"

    integer cycles;
    integer count;
    integer locks = 0;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 1000000;
        row_defaults;
        row.mode = MODE;
        row.seed = 3;
        #23 rst_n = 1'b1;
        for (count = 0; count < cycles; count = count + 1) begin
            @(posedge clk);
            #1;
            if (locked === 1'b1) begin
                locks = locks + 1;
                @(negedge clk);
                rst_n = 1'b0;
                @(negedge clk);
                rst_n = 1'b1;
            end
        end
        $display("stat noise n%0d mode %0d locks %0d in %0d cycles", N, MODE, locks, cycles);
        $display("DONE tb_noise");
        $finish;
    end

endmodule
