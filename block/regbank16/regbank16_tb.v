// Gate-level run of the bank in the cells' Verilog models. Every tree is reset, one word is written and
// checked, and then 100 clocks follow with the bus toggling and every strobe copy low. Each bit must hold
// the word on the bus at every edge, since D still comes straight from the bus; the run that shows Q
// unchanged with the strobe low needs the multiplexer.
`timescale 1ns/1ps
module regbank16_tb;
    localparam PERIOD = 50;
    localparam CLOCKS = 100;
    localparam [15:0] WORD = 16'hA5C3;

    reg clk = 1'b0;
    reg [15:0] d = 16'h0000;
    reg strobe0 = 1'b0, strobe1 = 1'b0, strobe2 = 1'b0;
    reg reset_b0 = 1'b0, reset_b1 = 1'b0, reset_b2 = 1'b0;
    wire [15:0] q;
    wire strobe_n0_lo, strobe_n0_hi, strobe_n1_lo, strobe_n1_hi, strobe_n2_lo, strobe_n2_hi;
    wire bank_reset_b0, bank_reset_b1, bank_reset_b2, strobe_pair, written;
    integer cycle, errors = 0;

    regbank16 bank (
        .clk(clk), .d(d), .strobe0(strobe0), .strobe1(strobe1), .strobe2(strobe2),
        .reset_b0(reset_b0), .reset_b1(reset_b1), .reset_b2(reset_b2),
        .strobe_n0_lo(strobe_n0_lo), .strobe_n0_hi(strobe_n0_hi), .strobe_n1_lo(strobe_n1_lo),
        .strobe_n1_hi(strobe_n1_hi), .strobe_n2_lo(strobe_n2_lo), .strobe_n2_hi(strobe_n2_hi),
        .bank_reset_b0(bank_reset_b0), .bank_reset_b1(bank_reset_b1), .bank_reset_b2(bank_reset_b2),
        .strobe_pair(strobe_pair), .written(written), .q(q)
    );

    always #(PERIOD / 2) clk = ~clk;

    task check(input [15:0] expected, input [255:0] what);
        if (q !== expected) begin
            $display("FAIL %0s: q = %h, expected %h", what, q, expected);
            errors = errors + 1;
        end
    endtask

    initial begin
        // Reset, then release all three trees together while the clock is low
        @(negedge clk);
        check(16'h0000, "after reset");
        reset_b0 = 1'b1; reset_b1 = 1'b1; reset_b2 = 1'b1;

        // One write with all strobe copies high
        d = WORD;
        strobe0 = 1'b1; strobe1 = 1'b1; strobe2 = 1'b1;
        @(negedge clk);
        check(WORD, "the written word");
        if (written !== 1'b1 || strobe_pair !== 1'b1) begin
            $display("FAIL written = %b and strobe_pair = %b after the write", written, strobe_pair);
            errors = errors + 1;
        end

        // Strobe low, bus toggling
        strobe0 = 1'b0; strobe1 = 1'b0; strobe2 = 1'b0;
        for (cycle = 0; cycle < CLOCKS; cycle = cycle + 1) begin
            d = ~d ^ cycle[15:0];
            @(negedge clk);
            check(d, "a word on the bus");
        end
        if (written !== 1'b0) begin
            $display("FAIL written = %b after %0d clocks with the strobe low", written, CLOCKS);
            errors = errors + 1;
        end

        if (errors == 0)
            $display("PASS %0d clocks, every bit captured the word on the bus at each edge", CLOCKS + 1);
        else
            $display("FAIL with %0d errors", errors);
        $finish;
    end
endmodule
