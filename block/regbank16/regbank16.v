// 16-bit TMR register bank with its voted write strobe and three reset trees
module regbank16 (
    input  clk,
    input  [15:0] d,
    input  strobe0,
    input  strobe1,
    input  strobe2,
    input  reset_b0,
    input  reset_b1,
    input  reset_b2,
    output strobe_n0_lo,
    output strobe_n0_hi,
    output strobe_n1_lo,
    output strobe_n1_hi,
    output strobe_n2_lo,
    output strobe_n2_hi,
    output bank_reset_b0,
    output bank_reset_b1,
    output bank_reset_b2,
    output strobe_pair,
    output written,
    output [15:0] q
);

    wire strobe0_n, strobe1_n, strobe2_n;
    wire strobe0_in, strobe1_in, strobe2_in;
    wire strobe_voted0, strobe_voted1, strobe_voted2;
    wire reset_n0, reset_n1, reset_n2;

    // Strobe inputs
    gorse_inv_1 strobe0_inv0 (.A(strobe0), .Y(strobe0_n));
    gorse_inv_1 strobe0_inv1 (.A(strobe0_n), .Y(strobe0_in));
    gorse_inv_1 strobe1_inv0 (.A(strobe1), .Y(strobe1_n));
    gorse_inv_1 strobe1_inv1 (.A(strobe1_n), .Y(strobe1_in));
    gorse_inv_1 strobe2_inv0 (.A(strobe2), .Y(strobe2_n));
    gorse_inv_1 strobe2_inv1 (.A(strobe2_n), .Y(strobe2_in));

    // One voter for each register copy
    gorse_maj3_1 voter0 (.A(strobe0_in), .B(strobe1_in), .C(strobe2_in), .X(strobe_voted0));
    gorse_maj3_1 voter1 (.A(strobe0_in), .B(strobe1_in), .C(strobe2_in), .X(strobe_voted1));
    gorse_maj3_1 voter2 (.A(strobe0_in), .B(strobe1_in), .C(strobe2_in), .X(strobe_voted2));

    // The first two strobe copies joined, so that a transient on one copy alone cannot move the pair
    gorse_cel2_1 strobe_join (.A(strobe0_in), .B(strobe1_in), .Q(strobe_pair));

    // Strobe fan-out, bits 7:0 and 15:8 of each copy
    gorse_inv_1 strobe0_lo (.A(strobe_voted0), .Y(strobe_n0_lo));
    gorse_inv_1 strobe0_hi (.A(strobe_voted0), .Y(strobe_n0_hi));
    gorse_inv_1 strobe1_lo (.A(strobe_voted1), .Y(strobe_n1_lo));
    gorse_inv_1 strobe1_hi (.A(strobe_voted1), .Y(strobe_n1_hi));
    gorse_inv_1 strobe2_lo (.A(strobe_voted2), .Y(strobe_n2_lo));
    gorse_inv_1 strobe2_hi (.A(strobe_voted2), .Y(strobe_n2_hi));

    // Voted strobe of copy 0 sampled at each clock edge, cleared by reset tree 0
    gorse_dfrq_1 written_reg (.D(strobe_voted0), .CLK(clk), .RESET_B(bank_reset_b0), .Q(written));

    // TMR bits, each core cleared by its own reset tree. D comes straight from the bus until the multiplexer
    // that holds a bit between writes exists.
    gorse_tmrdfrq_1 bit0  (.D(d[0]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[0]));
    gorse_tmrdfrq_1 bit1  (.D(d[1]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[1]));
    gorse_tmrdfrq_1 bit2  (.D(d[2]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[2]));
    gorse_tmrdfrq_1 bit3  (.D(d[3]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[3]));
    gorse_tmrdfrq_1 bit4  (.D(d[4]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[4]));
    gorse_tmrdfrq_1 bit5  (.D(d[5]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[5]));
    gorse_tmrdfrq_1 bit6  (.D(d[6]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[6]));
    gorse_tmrdfrq_1 bit7  (.D(d[7]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[7]));
    gorse_tmrdfrq_1 bit8  (.D(d[8]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[8]));
    gorse_tmrdfrq_1 bit9  (.D(d[9]),  .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[9]));
    gorse_tmrdfrq_1 bit10 (.D(d[10]), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[10]));
    gorse_tmrdfrq_1 bit11 (.D(d[11]), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[11]));
    gorse_tmrdfrq_1 bit12 (.D(d[12]), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[12]));
    gorse_tmrdfrq_1 bit13 (.D(d[13]), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[13]));
    gorse_tmrdfrq_1 bit14 (.D(d[14]), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[14]));
    gorse_tmrdfrq_1 bit15 (.D(d[15]), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1), .RESET_B2(bank_reset_b2), .Q(q[15]));

    // Reset trees
    gorse_inv_1 reset0_inv0 (.A(reset_b0), .Y(reset_n0));
    gorse_inv_1 reset0_inv1 (.A(reset_n0), .Y(bank_reset_b0));
    gorse_inv_1 reset1_inv0 (.A(reset_b1), .Y(reset_n1));
    gorse_inv_1 reset1_inv1 (.A(reset_n1), .Y(bank_reset_b1));
    gorse_inv_1 reset2_inv0 (.A(reset_b2), .Y(reset_n2));
    gorse_inv_1 reset2_inv1 (.A(reset_n2), .Y(bank_reset_b2));

endmodule
