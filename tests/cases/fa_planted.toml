# Planted faults of the full adder testbench
#
# Deliberate test cases for block-sim, each kept to fail. Each case is block/fa/fa.v
# with the lines of `old` replaced by those of `new`; tests/test_block_sim.py writes
# the netlist and requires every `old` line to occur in fa.v exactly once. `fails`
# is the start of the FAIL line that the testbench must print.

[fa_swapped_sum]
says = "sum rails crossed at the output register"
old = ["otter_ncl__th22_1 reg_s0  (.A(sum0),   .B(kib), .X(s0));", "otter_ncl__th22_1 reg_s1  (.A(sum1),   .B(kib), .X(s1));"]
new = ["otter_ncl__th22_1 reg_s0  (.A(sum1),   .B(kib), .X(s0));", "otter_ncl__th22_1 reg_s1  (.A(sum0),   .B(kib), .X(s1));"]
fails = "fa_tb: FAIL register rails"

[fa_swapped_sum_gate]
says = "outputs of the two TH34w2 gates crossed"
old = ["otter_ncl__th34w2_1 sum_0 (.A(carry1), .B(ra0), .C(rb0), .D(rci0), .X(sum0));", "otter_ncl__th34w2_1 sum_1 (.A(carry0), .B(ra1), .C(rb1), .D(rci1), .X(sum1));"]
new = ["otter_ncl__th34w2_1 sum_0 (.A(carry1), .B(ra0), .C(rb0), .D(rci0), .X(sum1));", "otter_ncl__th34w2_1 sum_1 (.A(carry0), .B(ra1), .C(rb1), .D(rci1), .X(sum0));"]
fails = "fa_tb: FAIL operation 1: sum rails (1 0) read 10, expected DATA0"

[fa_gate_left_out]
says = "TH23 carry_1 left out, so carry1 has no driver"
old = ["otter_ncl__th23_1 carry_1 (.A(ra1), .B(rb1), .C(rci1), .X(carry1));"]
new = [""]
fails = "fa_tb: FAIL first NULL wave did not complete within 50 steps"

[fa_ack_swapped]
says = "output register gate reg_co1 on kia instead of kib"
old = ["otter_ncl__th22_1 reg_co1 (.A(carry1), .B(kib), .X(co1));"]
new = ["otter_ncl__th22_1 reg_co1 (.A(carry1), .B(kia), .X(co1));"]
fails = "fa_tb: FAIL register rails"

[fa_output_register_bypassed]
says = "reg_s0 replaced by a wire, so s0 follows sum0 whatever kib asks"
old = ["otter_ncl__th22_1 reg_s0  (.A(sum0),   .B(kib), .X(s0));"]
new = ["assign s0 = sum0;"]
fails = "fa_tb: FAIL register rails"

[fa_input_register_bypassed]
says = "reg_b1 replaced by a wire, so rb1 follows b1 whatever kia asks"
old = ["otter_ncl__th22_1 reg_b1  (.A(b1),  .B(kia), .X(rb1));"]
new = ["assign rb1 = b1;"]
fails = "fa_tb: FAIL register rails"

[fa_input_ack_swapped]
says = "input register gate reg_a0 on kib instead of kia"
old = ["otter_ncl__th22_1 reg_a0  (.A(a0),  .B(kia), .X(ra0));"]
new = ["otter_ncl__th22_1 reg_a0  (.A(a0),  .B(kib), .X(ra0));"]
fails = "fa_tb: FAIL register rails"
