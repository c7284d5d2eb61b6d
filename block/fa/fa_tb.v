// Full adder testbench

`timescale 1ns / 1ps
`default_nettype none

module fa_tb;

    parameter integer PHASE_STEPS = 50;
    parameter integer SINK_STEPS = 5;
    localparam integer OPERATIONS = 8;

    reg  [1:0] a, b, ci;
    reg        closed;
    reg        ack;
    reg        sink;
    wire       kia, kib;
    wire       s0, s1, co0, co1;

    integer operation;
    integer total;
    integer steps;

    fa dut (
        .a0(a[0]), .a1(a[1]),
        .b0(b[0]), .b1(b[1]),
        .ci0(ci[0]), .ci1(ci[1]),
        .kia(kia), .kib(kib),
        .s0(s0), .s1(s1), .co0(co0), .co1(co1)
    );

    // Detect completion with hysteresis
    always @(s0, s1, co0, co1)
        if ((s0 === 1'b1 || s1 === 1'b1) && (co0 === 1'b1 || co1 === 1'b1))
            ack = 1'b0;
        else if ({s0, s1, co0, co1} === 4'b0000)
            ack = 1'b1;

    // Drive the acknowledges once the loop is closed
    // kia follows the output register's completion at once. The sink drives kib
    // SINK_STEPS later, so that the output register must hold in between.
    assign kia = closed ? ack : 1'b0;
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

    task automatic await_ack(input level, input string phase);
        begin
            steps = 0;
            while (kia !== level && steps < PHASE_STEPS) begin
                #1;
                steps = steps + 1;
            end
            if (kia !== level)
                fail($sformatf("%s did not complete within %0d steps, kia %b, %s",
                               phase, PHASE_STEPS, kia, outputs()));
        end
    endtask

    // Step once and require the acknowledge to stay put
    task automatic hold_ack(input level, input string phase);
        begin
            #1;
            if (kia !== level)
                fail($sformatf("kia went to %b with %s, before every input had arrived, %s",
                               kia, phase, outputs()));
        end
    endtask

    // Step SINK_STEPS times with kib held and require the outputs to stay put
    task automatic hold_outputs(input string phase);
        reg [3:0] held;
        integer step;
        begin
            held = {s0, s1, co0, co1};
            for (step = 0; step < SINK_STEPS; step = step + 1) begin
                #1;
                if ({s0, s1, co0, co1} !== held)
                    fail($sformatf("operation %0d: the output register did not hold %s with kib %b, %s",
                                   operation + 1, phase, kib, outputs()));
            end
        end
    endtask

    function automatic [1:0] data(input integer value);
        return 2'b01 << value;
    endfunction

    task automatic check_pair(input string name, input [1:0] rails, input integer value);
        begin
            if (rails !== data(value))
                fail($sformatf("operation %0d: %s rails (1 0) read %b, expected DATA%0d, %s",
                               operation + 1, name, rails, value, outputs()));
        end
    endtask

    initial begin
        // Reset with the loop open
        // Both acknowledges stay low until every output reads 0. Closing the loop
        // earlier leaves each register at (0, x), and it stays x.
        closed = 1'b0;
        sink = 1'b0;
        a = 2'b00;
        b = 2'b00;
        ci = 2'b00;

        // Wait for the first NULL wave
        steps = 0;
        while ({s0, s1, co0, co1} !== 4'b0000 && steps < PHASE_STEPS) begin
            #1;
            steps = steps + 1;
        end
        if ({s0, s1, co0, co1} !== 4'b0000)
            fail($sformatf("first NULL wave did not complete within %0d steps, %s",
                           PHASE_STEPS, outputs()));
        $display("fa_tb: first NULL wave complete at step %0d, closing the loop", steps);
        closed = 1'b1;

        for (operation = 0; operation < OPERATIONS; operation = operation + 1) begin
            total = operation[2] + operation[1] + operation[0];
            await_ack(1'b1, "request for DATA");

            // Raise one input pair per step
            a = data(operation[2]);
            hold_ack(1'b1, "DATA on A alone");
            b = data(operation[1]);
            hold_ack(1'b1, "DATA on A and B only");
            ci = data(operation[0]);
            hold_outputs("NULL against a DATA wave");
            sink = 1'b1;
            await_ack(1'b0, $sformatf("operation %0d DATA wave", operation + 1));

            // Check sum and carry
            check_pair("sum", {s1, s0}, total % 2);
            check_pair("carry", {co1, co0}, total / 2);

            // Lower one input pair per step
            a = 2'b00;
            hold_ack(1'b0, "NULL on A alone");
            b = 2'b00;
            hold_ack(1'b0, "NULL on A and B only");
            ci = 2'b00;
            hold_outputs("DATA against a NULL wave");
            sink = 1'b0;
            await_ack(1'b1, $sformatf("operation %0d NULL wave", operation + 1));
            if ({s0, s1, co0, co1} !== 4'b0000)
                fail($sformatf("operation %0d: NULL acknowledged with %s", operation + 1, outputs()));

            $display("fa_tb: operation %0d of %0d: A=%0d B=%0d Ci=%0d gives S=%0d Co=%0d, ok",
                     operation + 1, OPERATIONS, operation[2], operation[1], operation[0],
                     total % 2, total / 2);
        end

        $display("fa_tb: PASS %0d of %0d operations", operation, OPERATIONS);
        $finish;
    end

endmodule

`default_nettype wire
