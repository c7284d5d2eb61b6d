// TH22 model without hysteresis, planted for the NULL-DATA-NULL bench: X is A AND B, so X falls as soon as
// one input falls instead of holding until both are low

`timescale 1ns / 1ps
`default_nettype none

module otter_ncl__th22_1 (
    X,
    A,
    B
);

    output X;
    input  A;
    input  B;

    and and0 (X, A, B);

endmodule

`default_nettype wire
