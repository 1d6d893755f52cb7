`timescale 1ns/1ps
`celldefine
module gorse_fill_2 ();
endmodule
`endcelldefine
