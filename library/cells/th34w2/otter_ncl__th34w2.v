// TH34w2 threshold gate

`timescale 1ns / 1ps
`default_nettype none

// Weighted threshold gate with hysteresis (THmnWw) as defined in "Design of a
// Logic Element for Implementing an Asynchronous FPGA", section 2.2, with A weighing 2.
primitive otter_ncl__udp_th34w2 (
    output reg X,
    input      A,
    input      B,
    input      C,
    input      D
);

    table
    //  A  B  C  D  :  X  :  X+

        // Set
        1  1  ?  ?  :  ?  :  1 ;
        1  ?  1  ?  :  ?  :  1 ;
        1  ?  ?  1  :  ?  :  1 ;
        ?  1  1  1  :  ?  :  1 ;

        // Reset
        0  0  0  0  :  ?  :  0 ;

        // Hold
        0  0  0  1  :  ?  :  - ;
        0  0  1  0  :  ?  :  - ;
        0  0  1  1  :  ?  :  - ;
        0  1  0  0  :  ?  :  - ;
        0  1  0  1  :  ?  :  - ;
        0  1  1  0  :  ?  :  - ;
        1  0  0  0  :  ?  :  - ;

        // An x input keeps X only where every value it could take gives the same
        // result. Any other x input leaves no matching row, so X goes to x.

        // Keep X low
        0  0  ?  x  :  0  :  0 ;
        0  0  x  ?  :  0  :  0 ;
        0  ?  0  x  :  0  :  0 ;
        0  ?  x  0  :  0  :  0 ;
        0  x  0  ?  :  0  :  0 ;
        0  x  ?  0  :  0  :  0 ;
        x  0  0  0  :  0  :  0 ;

        // Keep X high
        0  1  ?  x  :  1  :  1 ;
        0  1  x  ?  :  1  :  1 ;
        0  ?  1  x  :  1  :  1 ;
        0  ?  x  1  :  1  :  1 ;
        0  x  1  ?  :  1  :  1 ;
        0  x  ?  1  :  1  :  1 ;
        1  0  0  x  :  1  :  1 ;
        1  0  x  0  :  1  :  1 ;
        1  0  x  x  :  1  :  1 ;
        1  x  0  0  :  1  :  1 ;
        1  x  0  x  :  1  :  1 ;
        1  x  x  0  :  1  :  1 ;
        1  x  x  x  :  1  :  1 ;
        x  0  ?  1  :  1  :  1 ;
        x  1  0  ?  :  1  :  1 ;
        x  1  x  ?  :  1  :  1 ;
        x  ?  1  0  :  1  :  1 ;
        x  ?  1  x  :  1  :  1 ;
        x  x  ?  1  :  1  :  1 ;
    endtable

endprimitive

`celldefine
module otter_ncl__th34w2_1 (
    X,
    A,
    B,
    C,
    D
);

    // Module ports
    output X;
    input  A;
    input  B;
    input  C;
    input  D;

    // Module supplies
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;

    otter_ncl__udp_th34w2 hysteresis0 (X, A, B, C, D);

endmodule
`endcelldefine

`default_nettype wire
