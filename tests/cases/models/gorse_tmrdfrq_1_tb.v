`timescale 1ns/1ps
module gorse_tmrdfrq_1_tb;
    localparam SETTLE = 2;

    // First levels set in the declarations, so that the resets are low from time 0 without an edge
    reg D = 1'b1, CLK = 1'b0, RESET_B0 = 1'b0, RESET_B1 = 1'b0, RESET_B2 = 1'b0;
    wire Q;
    integer checks = 0, errors = 0;

    gorse_tmrdfrq_1 dut (.D(D), .CLK(CLK), .RESET_B0(RESET_B0), .RESET_B1(RESET_B1), .RESET_B2(RESET_B2), .Q(Q));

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

    task resets(input level);
        begin
            RESET_B0 = level;
            RESET_B1 = level;
            RESET_B2 = level;
        end
    endtask

    task clear;
        begin
            resets(1'b0);
            #SETTLE resets(1'b1);
        end
    endtask

    initial begin
        #SETTLE check(Q, 1'b0, "resets held low from time 0");

        // Known levels
        resets(1'b1);
        load(1'b1);
        #SETTLE check(Q, 1'b1, "capture of 1");
        load(1'b0);
        #SETTLE check(Q, 1'b0, "capture of 0");
        load(1'b1);
        resets(1'b0);
        #SETTLE check(Q, 1'b0, "resets low clear at once");
        resets(1'b1);

        // The specify block's clock-to-Q delay, which shows that the run took -gspecify
        D = 1'b1;
        #SETTLE CLK = 1'b1;
        #0.1 check(Q, 1'b0, "Q within the clock-to-Q delay");
        #SETTLE check(Q, 1'b1, "Q after the clock-to-Q delay");
        CLK = 1'b0;
        clear;

        // One unknown copy, with D unlike Q so that a load shows
        load(1'b1);
        D = 1'b0;
        RESET_B0 = 1'bx;
        #SETTLE check(dut.copy0, 1'bx, "copy 0 under an unknown reset");
        check(Q, 1'b1, "one unknown copy outvoted");
        RESET_B0 = 1'b0;
        #SETTLE check(Q, 1'b1, "one copy cleared outvoted");
        RESET_B0 = 1'b1;
        load(1'b0);

        // Unknown resets
        D = 1'b1;
        resets(1'bx);
        #SETTLE check(Q, 1'b0, "unknown resets while Q is 0");
        resets(1'b1);
        load(1'b1);
        D = 1'b0;
        resets(1'bx);
        #SETTLE check(Q, 1'bx, "unknown resets while Q is 1");
        resets(1'b0);
        #SETTLE check(Q, 1'b0, "resets low clear an unknown Q");
        resets(1'b1);

        // Unknown shared clock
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
