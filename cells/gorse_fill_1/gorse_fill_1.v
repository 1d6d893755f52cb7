`timescale 1ns/1ps
`celldefine
module gorse_fill_1 ();
endmodule
`endcelldefine
