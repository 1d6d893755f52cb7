`timescale 1ns/1ps
`celldefine
module gorse_tap_1 ();
endmodule
`endcelldefine
