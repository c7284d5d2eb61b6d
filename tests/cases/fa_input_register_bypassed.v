// NCL full adder with one input register gate bypassed

// Deliberate test case for block-sim, kept to fail: fa.v with reg_b1 replaced
// by a wire, so rb1 follows b1 whatever kia asks.

`timescale 1ns / 1ps
`default_nettype none

// Dual-rail full adder between two TH22 registers. Rail 0 of each pair is
// asserted for DATA0 and rail 1 for DATA1; both low is NULL. kia is the input
// register's acknowledge and kib the output register's, each high for
// request-for-DATA and low for request-for-NULL.
module fa (
    input  wire a0,
    input  wire a1,
    input  wire b0,
    input  wire b1,
    input  wire ci0,
    input  wire ci1,
    input  wire kia,
    input  wire kib,
    output wire s0,
    output wire s1,
    output wire co0,
    output wire co1
);

    wire ra0, ra1, rb0, rb1, rci0, rci1;
    wire sum0, sum1, carry0, carry1;

    // Input register
    otter_ncl__th22_1 reg_a0  (.A(a0),  .B(kia), .X(ra0));
    otter_ncl__th22_1 reg_a1  (.A(a1),  .B(kia), .X(ra1));
    otter_ncl__th22_1 reg_b0  (.A(b0),  .B(kia), .X(rb0));
    assign rb1 = b1;
    otter_ncl__th22_1 reg_ci0 (.A(ci0), .B(kia), .X(rci0));
    otter_ncl__th22_1 reg_ci1 (.A(ci1), .B(kia), .X(rci1));

    // Carry rails: two of three
    otter_ncl__th23_1 carry_0 (.A(ra0), .B(rb0), .C(rci0), .X(carry0));
    otter_ncl__th23_1 carry_1 (.A(ra1), .B(rb1), .C(rci1), .X(carry1));

    // Sum rails, with the other rail's carry as the weighted input
    otter_ncl__th34w2_1 sum_0 (.A(carry1), .B(ra0), .C(rb0), .D(rci0), .X(sum0));
    otter_ncl__th34w2_1 sum_1 (.A(carry0), .B(ra1), .C(rb1), .D(rci1), .X(sum1));

    // Output register
    otter_ncl__th22_1 reg_s0  (.A(sum0),   .B(kib), .X(s0));
    otter_ncl__th22_1 reg_s1  (.A(sum1),   .B(kib), .X(s1));
    otter_ncl__th22_1 reg_co0 (.A(carry0), .B(kib), .X(co0));
    otter_ncl__th22_1 reg_co1 (.A(carry1), .B(kib), .X(co1));

endmodule

`default_nettype wire
