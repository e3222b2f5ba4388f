// counts rising edges of clk, from the next one, until locked is high after one;
// cycles is -1 when limit edges pass first and -2 when locked is unknown
task count_to_lock;
    input  integer limit;
    output integer cycles;
    reg done;
    begin
        cycles = 0;
        done = 1'b0;
        while (!done) begin
            @(posedge clk);
            #1;
            cycles = cycles + 1;
            if (locked === 1'b1) begin
                done = 1'b1;
            end else if (locked !== 1'b0) begin
                cycles = -2;
                done = 1'b1;
            end else if (cycles >= limit) begin
                cycles = -1;
                done = 1'b1;
            end
        end
    end
endtask

function within;
    input integer cycles;
    input integer limit;
    begin
        within = (cycles >= 0) && (cycles <= limit);
    end
endfunction

// the larger of two counts; a missing count (negative) stays missing
function integer worse;
    input integer a;
    input integer b;
    begin
        if (a < 0 || b < 0)
            worse = -1;
        else
            worse = (a > b) ? a : b;
    end
endfunction
