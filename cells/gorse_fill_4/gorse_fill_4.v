`timescale 1ns/1ps
`celldefine
module gorse_fill_4 ();
endmodule
`endcelldefine
