`timescale 1ns / 1ps

module tb_meter;

    reg clk = 1'b0;
    reg locked = 1'b0;
    integer failures = 0;
    integer cycles;

    always #5 clk = ~clk;

    `include "meter.vh"

    task report;
        input [8*48-1:0] name;
        input ok;
        begin
            if (ok)
                $display("PASS %0s", name);
            else begin
                $display("FAIL %0s", name);
                failures = failures + 1;
            end
        end
    endtask

    // locked rises after exactly edges rising edges, counted from the next one
    task fake_lock;
        input integer edges;
        begin
            @(negedge clk);
            locked = 1'b0;
            fork
                begin
                    repeat (edges) @(posedge clk);
                    locked <= 1'b1;
                end
                count_to_lock(1000, cycles);
            join
        end
    endtask

    initial begin
        fake_lock(60);
        report("meter_count_60", cycles == 60);
        report("meter_budget_60_at_60", within(cycles, 60));
        fake_lock(61);
        report("meter_count_61", cycles == 61);
        report("meter_budget_60_at_61", !within(cycles, 60));
        fake_lock(200);
        report("meter_limit_200_at_200", cycles == 200 && within(cycles, 200));
        fake_lock(201);
        report("meter_limit_200_at_201", cycles == 201 && !within(cycles, 200));
        fake_lock(1);
        report("meter_count_1", cycles == 1);

        // missing lock: the count stops at its limit
        @(negedge clk);
        locked = 1'b0;
        count_to_lock(50, cycles);
        report("meter_no_lock", cycles == -1 && !within(cycles, 200));

        // garbled lock
        @(negedge clk);
        locked = 1'bx;
        count_to_lock(50, cycles);
        report("meter_unknown_lock", cycles == -2 && !within(cycles, 200));
        locked = 1'b0;

        // worst in both orders, and a missing sample
        report("meter_worse_ascending", worse(30, 45) == 45);
        report("meter_worse_descending", worse(45, 30) == 45);
        report("meter_worse_missing_first", worse(-1, 30) < 0);
        report("meter_worse_missing_second", worse(30, -1) < 0);

        $display("DONE tb_meter failures %0d", failures);
        $finish;
    end

endmodule
