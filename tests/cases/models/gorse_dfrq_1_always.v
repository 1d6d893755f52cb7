`timescale 1ns/1ps
module gorse_dfrq_1 (D, CLK, RESET_B, Q);
    input D, CLK, RESET_B;
    output Q;
    reg state;
    reg notifier;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= D;

    buf (Q, state);
endmodule
