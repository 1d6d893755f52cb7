`timescale 1ns/1ps
`celldefine
module gorse_wellbreak_9 ();
endmodule
`endcelldefine
