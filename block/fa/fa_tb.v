// Full adder testbench

`timescale 1ns / 1ps
`default_nettype none

module fa_tb;

    parameter integer PHASE_STEPS = 50;
    parameter integer SINK_STEPS = 5;
    localparam integer OPERATIONS = 8;

    reg  [1:0] a, b, ci;
    reg        closed;
    reg        done_out, done_in;
    reg        sink;
    wire       kia, kib;
    wire       s0, s1, co0, co1;

    integer checked;

    fa dut (
        .a0(a[0]), .a1(a[1]),
        .b0(b[0]), .b1(b[1]),
        .ci0(ci[0]), .ci1(ci[1]),
        .kia(kia), .kib(kib),
        .s0(s0), .s1(s1), .co0(co0), .co1(co1)
    );

    // Input register rails, read by name from the netlist
    wire [5:0] held = {dut.ra0, dut.ra1, dut.rb0, dut.rb1, dut.rci0, dut.rci1};

    // Detect completion with hysteresis, low for DATA and high for NULL
    always @(s0, s1, co0, co1)
        if ((s0 === 1'b1 || s1 === 1'b1) && (co0 === 1'b1 || co1 === 1'b1))
            done_out = 1'b0;
        else if ({s0, s1, co0, co1} === 4'b0000)
            done_out = 1'b1;

    always @(held)
        if ((held[5] === 1'b1 || held[4] === 1'b1) && (held[3] === 1'b1 || held[2] === 1'b1)
                && (held[1] === 1'b1 || held[0] === 1'b1))
            done_in = 1'b0;
        else if (held === 6'b000000)
            done_in = 1'b1;

    // Drive the acknowledges once the loop is closed
    // kia follows the output register's completion a quarter step later, so that
    // no wave passes both registers within one sample. The sink drives kib
    // SINK_STEPS after it has read the outputs, so the output register must hold
    // in between.
    assign #0.25 kia = closed ? done_out : 1'b0;
    assign kib = closed ? sink : 1'b0;

    task automatic fail(input string reason);
        begin
            $display("fa_tb: FAIL %s", reason);
            $fatal(1, "fa_tb stopped on the failure above");
        end
    endtask

    function automatic string outputs();
        return $sformatf("s1 s0 %b%b, co1 co0 %b%b", s1, s0, co1, co0);
    endfunction

    // Watch the outputs once the loop is closed
    always @(s0, s1, co0, co1, closed)
        if (closed === 1'b1) begin
            if (^{s0, s1, co0, co1} === 1'bx)
                fail($sformatf("unknown output, %s", outputs()));
            else if (s0 && s1)
                fail($sformatf("sum pair has both rails high, %s", outputs()));
            else if (co0 && co1)
                fail($sformatf("carry pair has both rails high, %s", outputs()));
        end

    // Check each register rail against TH22 of its input and acknowledge
    // Sample twice in each 1 ns step: once after the source and sink have acted,
    // and once after kia has followed, so that no sample spans two waves.
    wire [9:0] rail_in = {a[0], a[1], b[0], b[1], ci[0], ci[1],
                          dut.sum0, dut.sum1, dut.carry0, dut.carry1};
    wire [9:0] rail_ack = {{6{kia}}, {4{kib}}};
    wire [9:0] rail_out = {held, s0, s1, co0, co1};
    reg  [9:0] rail_last;
    reg  [9:0] rail_expected;

    task automatic check_rails;
        integer k;
        begin
            if (closed === 1'b1) begin
                for (k = 0; k < 10; k = k + 1)
                    rail_expected[k] = (rail_in[k] === 1'b1 && rail_ack[k] === 1'b1) ? 1'b1
                                     : (rail_in[k] === 1'b0 && rail_ack[k] === 1'b0) ? 1'b0
                                     : rail_last[k];
                if (rail_out !== rail_expected)
                    fail($sformatf("register rails %b, expected %b from inputs %b and acknowledges %b",
                                   rail_out, rail_expected, rail_in, rail_ack));
            end
            rail_last = rail_out;
        end
    endtask

    initial begin : registers
        #0.1;
        forever begin
            check_rails;
            #0.4;
            check_rails;
            #0.6;
        end
    end

    function automatic [1:0] data(input integer value);
        return 2'b01 << value;
    endfunction

    // Source: the operands, paced by the input register's completion
    task automatic await_input(input level, input integer operation, input string phase);
        integer steps;
        begin
            steps = 0;
            while (done_in !== level && steps < PHASE_STEPS) begin
                #1;
                steps = steps + 1;
            end
            if (done_in !== level)
                fail($sformatf("operation %0d: the input register did not take %s within %0d steps, kia %b, %s",
                               operation + 1, phase, PHASE_STEPS, kia, outputs()));
        end
    endtask

    task automatic source;
        integer operation;
        begin
            for (operation = 0; operation < OPERATIONS; operation = operation + 1) begin
                // Raise one input pair per step
                await_input(1'b1, operation, "NULL");
                a = data(operation[2]);
                #1 b = data(operation[1]);
                #1 ci = data(operation[0]);

                // Lower one input pair per step
                await_input(1'b0, operation, "DATA");
                a = 2'b00;
                #1 b = 2'b00;
                #1 ci = 2'b00;
            end
        end
    endtask

    // Sink: read each result and acknowledge it SINK_STEPS later
    task automatic await_outputs(input level, input integer operation, input string phase);
        integer steps;
        begin
            steps = 0;
            while (done_out !== level && steps < PHASE_STEPS) begin
                #1;
                steps = steps + 1;
            end
            if (done_out !== level)
                fail($sformatf("operation %0d: %s did not reach the outputs within %0d steps, %s",
                               operation + 1, phase, PHASE_STEPS, outputs()));
        end
    endtask

    task automatic hold_outputs(input integer operation, input string phase);
        reg [3:0] kept;
        integer step;
        begin
            kept = {s0, s1, co0, co1};
            for (step = 0; step < SINK_STEPS; step = step + 1) begin
                #1;
                if ({s0, s1, co0, co1} !== kept)
                    fail($sformatf("operation %0d: the output register did not hold %s with kib %b, %s",
                                   operation + 1, phase, kib, outputs()));
            end
        end
    endtask

    task automatic check_pair(input integer operation, input string name, input [1:0] rails, input integer value);
        begin
            if (rails !== data(value))
                fail($sformatf("operation %0d: %s rails (1 0) read %b, expected DATA%0d, %s",
                               operation + 1, name, rails, value, outputs()));
        end
    endtask

    task automatic sink_side;
        integer operation;
        integer total;
        begin
            for (operation = 0; operation < OPERATIONS; operation = operation + 1) begin
                total = operation[2] + operation[1] + operation[0];

                // Hold NULL, then ask for DATA
                hold_outputs(operation, "NULL against a DATA wave");
                sink = 1'b1;
                await_outputs(1'b0, operation, "DATA");

                // Check sum and carry
                check_pair(operation, "sum", {s1, s0}, total % 2);
                check_pair(operation, "carry", {co1, co0}, total / 2);

                // Hold DATA, then ask for NULL
                hold_outputs(operation, "DATA against a NULL wave");
                sink = 1'b0;
                await_outputs(1'b1, operation, "NULL");

                checked = checked + 1;
                $display("fa_tb: operation %0d of %0d: A=%0d B=%0d Ci=%0d gives S=%0d Co=%0d, ok",
                         operation + 1, OPERATIONS, operation[2], operation[1], operation[0],
                         total % 2, total / 2);
            end
        end
    endtask

    initial begin
        integer steps;

        // Reset with the loop open
        // Both acknowledges stay low until every output reads 0. Closing the loop
        // earlier leaves each register at (0, x), and it stays x.
        closed = 1'b0;
        sink = 1'b0;
        checked = 0;
        a = 2'b00;
        b = 2'b00;
        ci = 2'b00;

        // Wait for the first NULL wave
        steps = 0;
        while ({s0, s1, co0, co1, held} !== 10'b0 && steps < PHASE_STEPS) begin
            #1;
            steps = steps + 1;
        end
        if ({s0, s1, co0, co1, held} !== 10'b0)
            fail($sformatf("first NULL wave did not complete within %0d steps, input register %b, %s",
                           PHASE_STEPS, held, outputs()));
        $display("fa_tb: first NULL wave complete at step %0d, closing the loop", steps);
        closed = 1'b1;

        // Run the source and the sink side by side
        fork
            source;
            sink_side;
        join

        $display("fa_tb: PASS %0d of %0d operations", checked, OPERATIONS);
        $finish;
    end

endmodule

`default_nettype wire
