// TH23 model with threshold 3, planted for the NULL-DATA-NULL bench: X is asserted only when A, B and C are
// all high, where the gate asserts it at any two

`timescale 1ns / 1ps
`default_nettype none

primitive otter_ncl__udp_th23_threshold3 (
    output reg X,
    input      A,
    input      B,
    input      C
);

    table
    //  A  B  C  :  X  :  X+

        // Set
        1  1  1  :  ?  :  1 ;

        // Reset
        0  0  0  :  ?  :  0 ;

        // Hold
        0  0  1  :  ?  :  - ;
        0  1  0  :  ?  :  - ;
        0  1  1  :  ?  :  - ;
        1  0  0  :  ?  :  - ;
        1  0  1  :  ?  :  - ;
        1  1  0  :  ?  :  - ;
    endtable

endprimitive

module otter_ncl__th23_1 (
    X,
    A,
    B,
    C
);

    output X;
    input  A;
    input  B;
    input  C;

    otter_ncl__udp_th23_threshold3 hysteresis0 (X, A, B, C);

endmodule

`default_nettype wire
