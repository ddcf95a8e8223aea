`timescale 1ns / 1ps

module model_trip_tb #(
    parameter PARAMETERS = ""
);

    real  vrail = 1.2;
    real  vdda = 0.0;
    real  temp_c = 27.0;
    real  vref;
    real  supply;
    logic range_l = 1'b0;
    logic pd = 1'b0;
    logic [4:0] trim = 5'b00000;
    logic clk = 1'b0;
    logic long_hold = 1'b0;
    logic brown;
    logic unready;
    logic rst_n;

    sentry_model #(.PARAMETERS(PARAMETERS)) dut (.*);

    always #50 clk = ~clk;

    // rail moved in 10 ns steps of the given size until the comparator decides
    task automatic sweep(input real stop, input real step, output real trip);
        logic start_ok;
        start_ok = dut.rail_ok;
        trip = -1.0;
        while ((step < 0.0 ? vrail > stop : vrail < stop) && trip < 0.0) begin
            #10 vrail = vrail + step;
            #0.001;
            if (dut.decided_at >= 0.0 || dut.rail_ok != start_ok) trip = vrail;
        end
        if (trip < 0.0) $fatal(1, "no decision between the start and %f V", stop);
        wait (dut.rail_ok != start_ok);
        #2000;
    endtask

    // 100 ns step of the rail, delay from the crossing of the trip to brown
    task automatic step_delay(input real from, input real to, input real trip, output real delay);
        real crossed;
        vrail = from;
        #20000;
        if (brown !== 1'b0) $fatal(1, "brown is not low before the step from %f V", from);
        for (int index = 1; index <= 10; index++) begin
            #10 vrail = from + (to - from) * index / 10.0;
        end
        crossed = $realtime - 100.0 + 100.0 * (from - trip) / (from - to);
        fork
            wait (brown === 1'b1);
            #10000 $fatal(1, "brown not asserted within 10 us of the step to %f V", to);
        join_any
        disable fork;
        delay = ($realtime - crossed) * 1e-3;
    endtask

    real fall_h, rise_h, fall_l, rise_l, delay_h, delay_l, ready_us, trim_p15, trim_m16;

    initial begin
        if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "no +temp");
        if (!$value$plusargs("vdda=%f", supply)) $fatal(1, "no +vdda");

        // vdda ramp to the corner's supply in 10 us
        for (int index = 1; index <= 100; index++) #100 vdda = supply * index / 100.0;
        fork
            wait (unready === 1'b0 && brown === 1'b0);
            #100000 $fatal(1, "not ready 100 us after the ramp");
        join_any
        disable fork;
        ready_us = $realtime * 1e-3;
        #5000;

        // range H at 1 uV a step
        sweep(1.0, -1e-6, fall_h);
        sweep(1.2, 1e-6, rise_h);
        vrail = 1.2;
        #5000;

        // range L
        range_l = 1'b1;
        vrail = 0.9;
        #5000;
        sweep(0.7, -1e-6, fall_l);
        sweep(0.9, 1e-6, rise_l);

        // assertion delays
        range_l = 1'b0;
        step_delay(1.2, 0.95, fall_h, delay_h);
        range_l = 1'b1;
        step_delay(0.9, 0.70, fall_l, delay_l);

        // range H at both ends of the trim, each code loaded with the rail good
        range_l = 1'b0;
        vrail = 1.2;
        #5000;
        trim = 5'b01111;
        #5000;
        sweep(1.0, -1e-6, trim_p15);
        vrail = 1.2;
        #5000;
        trim = 5'b10000;
        #5000;
        sweep(0.9, -1e-6, trim_m16);

        $display("fall_h_v = %.6f", fall_h);
        $display("rise_h_v = %.6f", rise_h);
        $display("fall_l_v = %.6f", fall_l);
        $display("rise_l_v = %.6f", rise_l);
        $display("delay_h_us = %.4f", delay_h);
        $display("delay_l_us = %.4f", delay_l);
        $display("ready_us = %.3f", ready_us);
        $display("trim_p15_fall_h_v = %.6f", trim_p15);
        $display("trim_m16_fall_h_v = %.6f", trim_m16);
        $finish;
    end

endmodule
