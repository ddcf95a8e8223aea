`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 100.0;
    localparam int UNITS = 4;

    // per timer: long_hold, first fault on unready rather than brown, and first fault after a dozen
    // clock edges rather than before the first one
    localparam bit [UNITS-1:0] HOLD = 4'b1100;
    localparam bit [UNITS-1:0] FIRST_UNREADY = 4'b0110;
    localparam bit [UNITS-1:0] FIRST_LATE = 4'b1010;

    logic             clk = 1'b0;
    logic [UNITS-1:0] long_hold = '0;
    logic [UNITS-1:0] brown = '0;
    logic [UNITS-1:0] unready = '0;
    wire  [UNITS-1:0] rst_n;
    wire  [UNITS-1:0] state_known;
    bit   [UNITS-1:0] armed = '0;
    bit   [UNITS-1:0] done = '0;

    for (genvar unit = 0; unit < UNITS; unit++) begin : timer
        sentry_timer dut (
            .clk(clk),
            .long_hold(long_hold[unit]),
            .brown(brown[unit]),
            .unready(unready[unit]),
            .rst_n(rst_n[unit])
        );

        assign state_known[unit] = !$isunknown({dut.count, dut.sync_first, dut.sync_ok, dut.rst_n});

        initial begin
            run(unit);
            done[unit] = 1'b1;
        end
    end

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input int unit, input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 50) $display("FAIL timer %0d: %s at %0.3f ns", unit, name, $realtime);
        end
    endtask

    // unknown output after the first fault, on a change or at a clock edge
    always @(rst_n) begin
        for (int unit = 0; unit < UNITS; unit++)
            if (armed[unit] && $isunknown(rst_n[unit])) check(unit, 1'b0, "unknown rst_n");
    end

    always @(posedge clk) begin
        #1;
        for (int unit = 0; unit < UNITS; unit++)
            if (armed[unit] && $isunknown(rst_n[unit])) check(unit, 1'b0, "unknown rst_n at a clock edge");
    end

    task automatic set_fault(input int unit, input bit on_unready, input logic level);
        if (on_unready) unready[unit] = level;
        else brown[unit] = level;
    endtask

    task automatic to_phase(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    // rising clock edges from now until rst_n is released
    task automatic expect_release(input int unit, input string name);
        int edges = 0;
        int expected = (long_hold[unit] ? 1024 : 64) + 2;
        while (rst_n[unit] !== 1'b1 && edges < 1100) begin
            @(posedge clk);
            edges++;
            #1;
        end
        check(unit, edges == expected, $sformatf("%s after %0d clock edges, expected %0d", name, edges, expected));
    endtask

    task automatic expect_asserted(input int unit, input string name);
        #0.01;
        check(unit, rst_n[unit] === 1'b0, name);
    endtask

    task automatic run(input int unit);
        bit first = FIRST_UNREADY[unit];
        bit stays = 1'b1;

        // power-up, flops unknown, clock running
        long_hold[unit] = HOLD[unit];
        #(FIRST_LATE[unit] ? 1230.0 : 20.0);
        check(unit, $isunknown(rst_n[unit]), "rst_n unknown before the first fault");

        set_fault(unit, first, 1'b1);
        armed[unit] = 1'b1;
        expect_asserted(unit, "first fault asserts reset");
        check(unit, state_known[unit], "first fault leaves every flop known");
        repeat (5) begin
            @(posedge clk);
            #1;
            if (rst_n[unit] !== 1'b0) stays = 1'b0;
        end
        check(unit, stays, "held by the first fault");

        to_phase(30.0);
        set_fault(unit, first, 1'b0);
        expect_release(unit, "first release");

        // clock edges and long_hold both ways while released
        repeat (50) @(posedge clk);
        long_hold[unit] = !HOLD[unit];
        repeat (20) @(posedge clk);
        long_hold[unit] = HOLD[unit];
        repeat (20) @(posedge clk);
        #1;
        check(unit, rst_n[unit] === 1'b1, "stays released");

        // second fault on the other input, with the other hold length
        to_phase(70.0);
        set_fault(unit, !first, 1'b1);
        expect_asserted(unit, "second fault asserts reset");
        repeat (3) @(posedge clk);
        long_hold[unit] = !HOLD[unit];
        to_phase(45.0);
        set_fault(unit, !first, 1'b0);
        expect_release(unit, "second release");

        // runt in the middle of a count
        to_phase(10.0);
        set_fault(unit, first, 1'b1);
        #300;
        set_fault(unit, first, 1'b0);
        repeat (30) @(posedge clk);
        #10;
        set_fault(unit, !first, 1'b1);
        #0.5;
        set_fault(unit, !first, 1'b0);
        check(unit, rst_n[unit] === 1'b0, "runt holds reset");
        expect_release(unit, "release after a runt");

        // both faults, the later one ending the hold
        long_hold[unit] = HOLD[unit];
        to_phase(60.0);
        brown[unit] = 1'b1;
        unready[unit] = 1'b1;
        expect_asserted(unit, "both faults assert reset");
        #250;
        set_fault(unit, first, 1'b0);
        #200;
        set_fault(unit, !first, 1'b0);
        expect_release(unit, "release after both faults");
        check(unit, state_known[unit], "every flop known at the end");
    endtask

    initial begin
        #5_000_000;
        failed++;
        $display("FAIL reset test timed out");
        $display("reset_checks = %0d", passed + failed);
        $display("reset_failures = %0d", failed);
        $finish(0);
    end

    initial begin
        wait (&done);
        $display("reset_checks = %0d", passed + failed);
        $display("reset_failures = %0d", failed);
        $finish(0);
    end

endmodule
