`timescale 1ns/1ps
module gorse_dfrq_1_tb;
    localparam SETTLE = 2;

    // First levels set in the declarations, so that the reset is low from time 0 without an edge
    reg D = 1'b1, CLK = 1'b0, RESET_B = 1'b0;
    wire Q;
    integer checks = 0, errors = 0;

    gorse_dfrq_1 dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));

    task check(input actual, input expected, input [8*40-1:0] what);
        begin
            checks = checks + 1;
            if (actual !== expected) begin
                $display("FAIL %0s: %b, expected %b", what, actual, expected);
                errors = errors + 1;
            end
        end
    endtask

    task load(input level);
        begin
            D = level;
            #SETTLE CLK = 1'b1;
            #SETTLE CLK = 1'b0;
        end
    endtask

    task clear;
        begin
            RESET_B = 1'b0;
            #SETTLE RESET_B = 1'b1;
        end
    endtask

    initial begin
        #SETTLE check(Q, 1'b0, "reset held low from time 0");

        // Known levels
        RESET_B = 1'b1;
        load(1'b1);
        #SETTLE check(Q, 1'b1, "capture of 1");
        load(1'b0);
        #SETTLE check(Q, 1'b0, "capture of 0");
        load(1'b1);
        RESET_B = 1'b0;
        #SETTLE check(Q, 1'b0, "reset low clears at once");
        RESET_B = 1'b1;

        // The specify block's clock-to-Q delay, which shows that the run took -gspecify
        D = 1'b1;
        #SETTLE CLK = 1'b1;
        #0.1 check(Q, 1'b0, "Q within the clock-to-Q delay");
        #SETTLE check(Q, 1'b1, "Q after the clock-to-Q delay");
        CLK = 1'b0;
        clear;

        // Unknown reset, with D unlike Q so that a load shows
        D = 1'b1;
        RESET_B = 1'bx;
        #SETTLE check(Q, 1'b0, "unknown reset while Q is 0");
        RESET_B = 1'b1;
        load(1'b1);
        D = 1'b0;
        RESET_B = 1'bx;
        #SETTLE check(Q, 1'bx, "unknown reset while Q is 1");
        RESET_B = 1'b0;
        #SETTLE check(Q, 1'b0, "reset low clears an unknown Q");
        RESET_B = 1'b1;

        // Unknown clock
        D = 1'b1;
        #SETTLE CLK = 1'bx;
        #SETTLE check(Q, 1'bx, "unknown clock with D unlike Q");
        CLK = 1'b0;
        clear;
        D = 1'b0;
        #SETTLE CLK = 1'bx;
        #SETTLE check(Q, 1'b0, "unknown clock with D like Q");
        CLK = 1'b0;

        // Failed timing checks, set by hand since Icarus runs no timing check
        load(1'b1);
        dut.notifier = 1'b1;
        #SETTLE check(Q, 1'bx, "first failed timing check");
        clear;
        load(1'b1);
        dut.notifier = ~dut.notifier;
        #SETTLE check(Q, 1'bx, "second failed timing check");

        if (errors == 0)
            $display("PASS %0d checks", checks);
        else
            $display("FAIL %0d of %0d checks", errors, checks);
        $finish;
    end
endmodule
