// Filler

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module otter_ncl__fill_1 ();

    // Module supplies
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

endmodule
`endcelldefine

`default_nettype wire
