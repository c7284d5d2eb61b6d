// TH22 threshold gate

`timescale 1ns / 1ps
`default_nettype none

// Threshold gate with hysteresis (THmn) as defined in "Design of a Logic
// Element for Implementing an Asynchronous FPGA", section 2.2.
primitive otter_ncl__udp_th22 (
    output reg X,
    input      A,
    input      B
);

    table
    //  A  B  :  X  :  X+

        // Set
        1  1  :  ?  :  1 ;

        // Reset
        0  0  :  ?  :  0 ;

        // Hold
        0  1  :  ?  :  - ;
        1  0  :  ?  :  - ;

        // An x input keeps X only where every value it could take gives the same
        // result. Any other x input leaves no matching row, so X goes to x.

        // Keep X low
        0  x  :  0  :  0 ;
        x  0  :  0  :  0 ;

        // Keep X high
        1  x  :  1  :  1 ;
        x  1  :  1  :  1 ;
    endtable

endprimitive

`celldefine
module otter_ncl__th22_1 (
    X,
    A,
    B
);

    // Module ports
    output X;
    input  A;
    input  B;

    // Module supplies
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    otter_ncl__udp_th22 hysteresis0 (X, A, B);

endmodule
`endcelldefine

`default_nettype wire
