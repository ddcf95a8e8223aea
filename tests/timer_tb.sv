`timescale 1ns / 1ps

module timer_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic long_hold = 1'b0;
    logic brown = 1'b0;
    logic unready = 1'b0;
    logic rst_n;

    int passed = 0;
    int failed = 0;
    bit armed = 1'b0;

    sentry_timer dut (
        .clk(clk),
        .long_hold(long_hold),
        .brown(brown),
        .unready(unready),
        .rst_n(rst_n)
    );

    always #(PERIOD / 2) clk = ~clk;

    // any unknown on rst_n after the first fault fails
    always @(rst_n) begin
        if (armed && $isunknown(rst_n)) begin
            failed++;
            $display("FAIL unknown rst_n at %0t", $time);
        end
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    // rising clock edges from now until rst_n is released
    task automatic count_release(output int edges);
        edges = 0;
        while (rst_n !== 1'b1 && edges < 1100) begin
            @(posedge clk);
            edges++;
            #1;
        end
    endtask

    task automatic to_time_in_cycle(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic release_check(input int cycles, input int minimum, input string name);
        int edges;
        count_release(edges);
        check(edges >= minimum && edges <= cycles + 2, name);
        if (edges < minimum || edges > cycles + 2)
            $display("  %s: %0d edges, expected %0d to %0d", name, edges, minimum, cycles + 2);
    endtask

    task automatic brown_pulse(input real width);
        brown = 1'b1;
        #(width);
        brown = 1'b0;
    endtask

    real widths [6] = '{0.001, 1.0, 20.0, 49.0, 99.9, 250.0};
    real offsets [4] = '{0.001, 30.0, 70.0, 99.999};

    initial begin
        int edges;

        // power-up, both faults asserted after the flops start unknown
        #1;
        brown = 1'b1;
        unready = 1'b1;
        armed = 1'b1;
        #1;
        check(rst_n === 1'b0, "reset at power-up");
        repeat (5) @(posedge clk);
        check(rst_n === 1'b0, "reset held by faults");

        // 64-cycle release
        to_time_in_cycle(30.0);
        brown = 1'b0;
        #200;
        unready = 1'b0;
        count_release(edges);
        check(edges == 66, "release after 64 cycles");
        if (edges != 66) $display("  %0d edges", edges);

        // asynchronous assertion, mid-cycle
        to_time_in_cycle(40.0);
        unready = 1'b1;
        #0.5;
        check(rst_n === 1'b0, "asynchronous assertion by unready");
        #300;
        unready = 1'b0;
        release_check(64, 66, "release after unready");

        to_time_in_cycle(65.0);
        brown = 1'b1;
        #0.5;
        check(rst_n === 1'b0, "asynchronous assertion by brown");
        #300;
        brown = 1'b0;
        release_check(64, 66, "release after brown");

        // restart on a fault during counting
        to_time_in_cycle(20.0);
        unready = 1'b1;
        #50;
        unready = 1'b0;
        repeat (40) @(posedge clk);
        #10;
        brown_pulse(150.0);
        check(rst_n === 1'b0, "held during restarted count");
        release_check(64, 66, "restart during counting");

        // short brown pulses while released and while counting
        foreach (widths[w]) begin
            foreach (offsets[o]) begin
                to_time_in_cycle(offsets[o]);
                brown_pulse(widths[w]);
                check(rst_n === 1'b0, $sformatf("pulse %.3f ns at %.3f ns asserts", widths[w], offsets[o]));
                release_check(64, 65, $sformatf("pulse %.3f ns at %.3f ns, released", widths[w], offsets[o]));

                to_time_in_cycle(offsets[o]);
                brown_pulse(200.0);
                repeat (20) @(posedge clk);
                #(offsets[o]);
                brown_pulse(widths[w]);
                release_check(64, 65, $sformatf("pulse %.3f ns at %.3f ns, counting", widths[w], offsets[o]));
            end
        end

        // pulse ending on a clock edge
        @(negedge clk);
        brown = 1'b1;
        @(posedge clk);
        brown = 1'b0;
        release_check(64, 65, "pulse ending on a clock edge");

        // 1024-cycle release
        long_hold = 1'b1;
        to_time_in_cycle(55.0);
        unready = 1'b1;
        #120;
        unready = 1'b0;
        count_release(edges);
        check(edges == 1026, "release after 1024 cycles");
        if (edges != 1026) $display("  %0d edges", edges);

        to_time_in_cycle(10.0);
        brown_pulse(5.0);
        release_check(1024, 1025, "short pulse, long hold");

        // fault held across many cycles keeps reset asserted
        unready = 1'b1;
        repeat (2000) begin
            @(posedge clk);
            if (rst_n !== 1'b0) begin
                failed++;
                $display("FAIL released under fault at %0t", $time);
                break;
            end
        end
        passed++;
        unready = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "timer testbench failed");
        $finish;
    end

endmodule
