// Voted write strobe, reset trees and the first TMR bit of the 16-bit register bank
module regbank16 (
    input  clk,
    input  d0,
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
    output q0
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

    // First TMR bit, each core cleared by its own reset tree
    gorse_tmrdfrq_1 bit0 (.D(d0), .CLK(clk), .RESET_B0(bank_reset_b0), .RESET_B1(bank_reset_b1),
                          .RESET_B2(bank_reset_b2), .Q(q0));

    // Reset trees
    gorse_inv_1 reset0_inv0 (.A(reset_b0), .Y(reset_n0));
    gorse_inv_1 reset0_inv1 (.A(reset_n0), .Y(bank_reset_b0));
    gorse_inv_1 reset1_inv0 (.A(reset_b1), .Y(reset_n1));
    gorse_inv_1 reset1_inv1 (.A(reset_n1), .Y(bank_reset_b1));
    gorse_inv_1 reset2_inv0 (.A(reset_b2), .Y(reset_n2));
    gorse_inv_1 reset2_inv1 (.A(reset_n2), .Y(bank_reset_b2));

endmodule
