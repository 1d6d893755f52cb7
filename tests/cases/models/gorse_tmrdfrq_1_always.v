`timescale 1ns/1ps
module gorse_tmrdfrq_1 (D, CLK, RESET_B0, RESET_B1, RESET_B2, Q);
    input D, CLK, RESET_B0, RESET_B1, RESET_B2;
    output Q;
    reg copy0, copy1, copy2;
    wire agree01, agree12, agree20;
    reg notifier;

    always @(posedge CLK or negedge RESET_B0)
        if (!RESET_B0)
            copy0 <= 1'b0;
        else
            copy0 <= D;

    always @(posedge CLK or negedge RESET_B1)
        if (!RESET_B1)
            copy1 <= 1'b0;
        else
            copy1 <= D;

    always @(posedge CLK or negedge RESET_B2)
        if (!RESET_B2)
            copy2 <= 1'b0;
        else
            copy2 <= D;

    and (agree01, copy0, copy1);
    and (agree12, copy1, copy2);
    and (agree20, copy2, copy0);
    or (Q, agree01, agree12, agree20);
endmodule
