`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 100.0;
    localparam longint FIRST_EDGE_PS = 50_000;
    localparam longint PERIOD_PS = 100_000;

    // rail levels, every one at least 50 mV from a trip of its range
    localparam real RAIL_H = 1.2;
    localparam real LOW_H = 0.95;
    localparam real RAIL_L = 0.9;
    localparam real LOW_L = 0.7;
    localparam real VDDA = 3.3;
    localparam real VDDA_SAG = 2.0;
    localparam real VDDA_DROOP = 2.7;

    real  vrail = 0.0;
    real  vdda = 0.0;
    real  temp_c = 27.0;
    real  vref;
    logic range_l = 1'b0;
    logic pd = 1'b0;
    logic [4:0] trim = 5'b00000;
    logic clk = 1'b0;
    logic long_hold = 1'b0;
    logic brown;
    logic unready;
    logic rst_n;

    sentry_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int    passed = 0;
    int    failed = 0;
    string case_name = "power-up";

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 50) $display("FAIL %s: %s at %0.3f ns", case_name, name, $realtime);
        end
    endtask

    // timer inputs, which the runt cases force
    wire fault = dut.timer.brown | dut.timer.unready;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic longint edges_until(input longint moment);
        return moment < FIRST_EDGE_PS ? 0 : (moment - FIRST_EDGE_PS) / PERIOD_PS + 1;
    endfunction

    function automatic int hold_edges();
        return (long_hold ? 1024 : 64) + 2;
    endfunction

    // release counted from the end of the last fault
    longint cleared_ps = 0;
    int     drops = 0;
    int     brown_rises = 0;
    int     unready_rises = 0;

    always @(fault) if (fault === 1'b0) cleared_ps = now_ps();

    always @(posedge brown) brown_rises++;
    always @(posedge unready) unready_rises++;

    always @(posedge fault) begin
        #0.001;
        check(rst_n === 1'b0, "reset asserted with the fault");
    end

    always @(posedge rst_n) begin
        longint edges;
        bit on_edge;
        edges = edges_until(now_ps()) - edges_until(cleared_ps);
        on_edge = cleared_ps >= FIRST_EDGE_PS && (cleared_ps - FIRST_EDGE_PS) % PERIOD_PS == 0;
        check(fault === 1'b0, "released while a fault is present");
        // a fault ending on a clock edge may or may not be seen at that edge
        check(edges == hold_edges() || (on_edge && edges == hold_edges() - 1),
              $sformatf("released after %0d clock edges, expected %0d", edges, hold_edges()));
    end

    always @(negedge rst_n) begin
        drops++;
        if (fault !== 1'b1) check(1'b0, "reset asserted without a fault");
    end

    always @(rst_n) if ($isunknown(rst_n)) check(1'b0, "unknown rst_n");

    // stimulus
    task automatic rail_to(input real target);
        real start = vrail;
        for (int step = 1; step <= 5; step++) #2 vrail = start + (target - start) * step / 5.0;
    endtask

    task automatic rail_ramp(input real target, input real ramp);
        real start = vrail;
        for (int step = 1; step <= 50; step++) #(ramp / 50.0) vrail = start + (target - start) * step / 50.0;
    endtask

    task automatic vdda_ramp(input real target, input real ramp);
        real start = vdda;
        for (int step = 1; step <= 50; step++) #(ramp / 50.0) vdda = start + (target - start) * step / 50.0;
    endtask

    task automatic to_phase(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic rail_dip(input real low, input real width);
        real high = vrail;
        rail_to(low);
        #(width - 10.0);
        rail_to(high);
    endtask

    // the runts are forced on the timer's input nets, because Icarus rejects a force from a task
    // on the model's outputs, which are variables under a continuous assignment
    task automatic runt(input bit on_unready, input real width);
        if (on_unready) force dut.timer.unready = 1'b1;
        else force dut.timer.brown = 1'b1;
        #(width);
        if (on_unready) release dut.timer.unready;
        else release dut.timer.brown;
    endtask

    // waits for the fault to end and for the release that follows
    task automatic expect_release(input real limit);
        bit released = 1'b0;
        fork
            begin
                wait (fault === 1'b0);
                wait (rst_n === 1'b1);
                released = 1'b1;
            end
            #(limit);
        join_any
        disable fork;
        check(released, "released");
        #1;
    endtask

    task automatic expect_held(input int edges);
        bit held = 1'b1;
        repeat (edges) begin
            @(posedge clk);
            #1;
            if (rst_n !== 1'b0) held = 1'b0;
        end
        check(held, $sformatf("held for %0d clock edges", edges));
    endtask

    task automatic expect_undisturbed(input int drops_before);
        check(drops == drops_before && rst_n === 1'b1, "reset stays released");
    endtask

    // a fault long enough to leave the timer counting from zero
    task automatic start_count();
        rail_dip(LOW_H, 2000.0);
        wait (fault === 1'b0);
        repeat (20) @(posedge clk);
    endtask

    function automatic real count_limit();
        return (hold_edges() + 4) * PERIOD;
    endfunction

    real dip_widths [10] = '{20.0, 50.0, 90.0, 150.0, 250.0, 300.0, 350.0, 400.0, 500.0, 1000.0};
    real dip_phases [2] = '{10.0, 60.0};
    real pd_widths [5] = '{0.5, 20.0, 90.0, 150.0, 1000.0};
    real sag_widths [3] = '{20.0, 90.0, 500.0};
    real runt_widths [6] = '{0.001, 1.0, 20.0, 49.0, 99.9, 250.0};
    real runt_offsets [4] = '{0.001, 30.0, 70.0, 99.999};

    initial begin
        #50_000_000;
        check(1'b0, "bench timed out");
        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish(0);
    end

    initial begin
        int seen;
        int rises;
        int asserted;
        bit held;
        real untrimmed;

        // power-up, range H
        #1;
        check(rst_n === 1'b0, $sformatf("reset asserted at power-up, rst_n %b", rst_n));
        held = 1'b1;
        fork
            forever begin
                @(posedge clk);
                #1;
                if (rst_n !== 1'b0) held = 1'b0;
            end
        join_none
        fork
            vdda_ramp(VDDA, 10_000.0);
            begin
                #2000;
                rail_ramp(RAIL_H, 10_000.0);
            end
        join
        disable fork;
        check(held, "held while the supplies ramp");
        expect_release(100_000.0);
        repeat (20) @(posedge clk);

        // rail drop, both hold lengths
        for (int hold = 0; hold < 2; hold++) begin
            long_hold = hold;
            case_name = $sformatf("rail drop, long_hold %0d", hold);
            to_phase(20.0);
            rail_to(LOW_H);
            fork
                wait (brown === 1'b1);
                #3000;
            join_any
            disable fork;
            #0.001;
            check(brown === 1'b1 && rst_n === 1'b0, "brown and reset asserted");
            expect_held(20);
            rail_to(RAIL_H);
            expect_release(count_limit() + 2000.0);
            repeat (10) @(posedge clk);
        end
        long_hold = 1'b0;

        // vdda sag below good
        case_name = "vdda sag";
        to_phase(45.0);
        vdda_ramp(VDDA_SAG, 2000.0);
        check(unready === 1'b1 && rst_n === 1'b0, "unready and reset asserted");
        #3000;
        vdda_ramp(VDDA, 2000.0);
        expect_release(40_000.0 + count_limit());
        repeat (10) @(posedge clk);

        // vdda droop that stays good
        case_name = "vdda droop to 2.7 V";
        seen = drops;
        vdda_ramp(VDDA_DROOP, 5000.0);
        #5000;
        vdda_ramp(VDDA, 5000.0);
        #1000;
        expect_undisturbed(seen);

        // trim code changes with the rail good
        case_name = "trim codes, released";
        seen = drops;
        rises = brown_rises;
        untrimmed = vref;
        trim = 5'b01111;
        #5000;
        check(vref > 1.03 * untrimmed, "vref raised by code 01111");
        trim = 5'b10000;
        #5000;
        check(vref < 0.97 * untrimmed, "vref lowered by code 10000");
        trim = 5'b00000;
        #5000;
        check(brown_rises == rises, "brown stays low");
        expect_undisturbed(seen);

        case_name = "trim codes, counting";
        start_count();
        rises = brown_rises;
        trim = 5'b10000;
        repeat (10) @(posedge clk);
        trim = 5'b00000;
        expect_release(count_limit());
        check(brown_rises == rises, "brown stays low");

        // power-down, both hold lengths
        for (int hold = 0; hold < 2; hold++) begin
            long_hold = hold;
            case_name = $sformatf("power-down, long_hold %0d", hold);
            to_phase(35.0);
            pd = 1'b1;
            #1;
            check(brown === 1'b1 && unready === 1'b1 && rst_n === 1'b0, "brown, unready and reset asserted");
            expect_held(200);
            pd = 1'b0;
            expect_release(40_000.0 + count_limit());
            repeat (10) @(posedge clk);
        end
        long_hold = 1'b0;

        // fault in the middle of a count
        case_name = "restart by brown";
        start_count();
        #7;
        rail_dip(LOW_H, 2000.0);
        expect_release(count_limit() + 3000.0);

        case_name = "restart by pd";
        start_count();
        #33;
        pd = 1'b1;
        #50;
        pd = 1'b0;
        expect_release(40_000.0 + count_limit());

        case_name = "restart near the end of a long hold";
        long_hold = 1'b1;
        start_count();
        repeat (980) @(posedge clk);
        #71;
        check(rst_n === 1'b0, "still counting");
        rail_dip(LOW_H, 2000.0);
        expect_release(count_limit() + 3000.0);
        long_hold = 1'b0;

        // short rail dips, range H, while released and while counting
        foreach (dip_widths[w]) begin
            asserted = 0;
            foreach (dip_phases[p]) begin
                for (int counting = 0; counting < 2; counting++) begin
                    case_name = $sformatf("rail dip of %0.0f ns at %0.0f ns, %s", dip_widths[w], dip_phases[p],
                                          counting ? "counting" : "released");
                    if (counting) start_count();
                    seen = drops;
                    to_phase(dip_phases[p]);
                    rises = brown_rises;
                    rail_dip(LOW_H, dip_widths[w]);
                    #1000;
                    if (brown_rises != rises) begin
                        asserted++;
                        check(counting || drops == seen + 1, "reset asserted by the dip");
                        expect_release(count_limit());
                    end else if (counting) begin
                        expect_release(count_limit());
                    end else begin
                        expect_undisturbed(seen);
                    end
                    repeat (5) @(posedge clk);
                end
            end
            $display("case rail dip of %0.0f ns: brown in %0d of 4", dip_widths[w], asserted);
        end

        // power-down pulses and vdda dips, each a whole ready time
        foreach (pd_widths[w]) begin
            for (int counting = 0; counting < 2; counting++) begin
                case_name = $sformatf("pd pulse of %0.1f ns, %s", pd_widths[w], counting ? "counting" : "released");
                if (counting) start_count();
                rises = unready_rises;
                to_phase(80.0);
                pd = 1'b1;
                #(pd_widths[w]);
                pd = 1'b0;
                check(unready_rises == rises + 1 && unready === 1'b1 && rst_n === 1'b0, "unready and reset asserted");
                expect_release(40_000.0 + count_limit());
                repeat (5) @(posedge clk);
            end
        end

        foreach (sag_widths[w]) begin
            for (int counting = 0; counting < 2; counting++) begin
                case_name = $sformatf("vdda dip of %0.0f ns, %s", sag_widths[w], counting ? "counting" : "released");
                if (counting) start_count();
                rises = unready_rises;
                to_phase(15.0);
                vdda = VDDA_SAG;
                #(sag_widths[w]);
                vdda = VDDA;
                check(unready_rises == rises + 1 && unready === 1'b1 && rst_n === 1'b0, "unready and reset asserted");
                expect_release(40_000.0 + count_limit());
                repeat (5) @(posedge clk);
            end
        end

        // runts at the level-shifter outputs, shorter than anything the comparator or the ready
        // detector of the model lets through
        for (int on_unready = 0; on_unready < 2; on_unready++) begin
            foreach (runt_widths[w]) begin
                foreach (runt_offsets[o]) begin
                    case_name = $sformatf("%s runt of %0.3f ns at %0.3f ns, released", on_unready ? "unready" : "brown",
                                          runt_widths[w], runt_offsets[o]);
                    to_phase(runt_offsets[o]);
                    runt(on_unready, runt_widths[w]);
                    check(rst_n === 1'b0, "reset asserted by the runt");
                    expect_release(count_limit());

                    case_name = $sformatf("%s runt of %0.3f ns at %0.3f ns, counting", on_unready ? "unready" : "brown",
                                          runt_widths[w], runt_offsets[o]);
                    to_phase(runt_offsets[o]);
                    runt(on_unready, 200.0);
                    repeat (20) @(posedge clk);
                    #(runt_offsets[o]);
                    runt(on_unready, runt_widths[w]);
                    expect_release(count_limit());
                end
            end
        end

        case_name = "runt ending on a clock edge";
        @(negedge clk);
        force dut.timer.brown = 1'b1;
        @(posedge clk);
        release dut.timer.brown;
        expect_release(count_limit());

        // long hold
        long_hold = 1'b1;
        case_name = "runt, long hold";
        to_phase(10.0);
        runt(1'b0, 5.0);
        expect_release(count_limit());

        case_name = "rail low for 2000 clock edges";
        rail_to(LOW_H);
        #2000;
        expect_held(2000);
        rail_to(RAIL_H);
        expect_release(count_limit() + 2000.0);
        long_hold = 1'b0;

        // range L
        case_name = "range L selected at 1.2 V";
        seen = drops;
        range_l = 1'b1;
        #5000;
        expect_undisturbed(seen);

        case_name = "rail to 0.9 V in range L";
        rail_ramp(RAIL_L, 1000.0);
        #5000;
        expect_undisturbed(seen);

        case_name = "rail drop, range L";
        to_phase(55.0);
        rail_to(LOW_L);
        #2000;
        check(brown === 1'b1 && rst_n === 1'b0, "brown and reset asserted");
        rail_to(RAIL_L);
        expect_release(count_limit() + 2000.0);

        foreach (dip_widths[w]) begin
            if (w % 3 != 1) continue;
            case_name = $sformatf("rail dip of %0.0f ns, range L", dip_widths[w]);
            seen = drops;
            rises = brown_rises;
            to_phase(25.0);
            rail_dip(LOW_L, dip_widths[w]);
            #1000;
            if (brown_rises != rises) expect_release(count_limit());
            else expect_undisturbed(seen);
            $display("case rail dip of %0.0f ns in range L: brown %s", dip_widths[w],
                     brown_rises != rises ? "asserted" : "filtered");
            repeat (5) @(posedge clk);
        end

        // range changes under a live rail
        case_name = "range H selected at 0.9 V";
        to_phase(40.0);
        range_l = 1'b0;
        fork
            wait (brown === 1'b1);
            #3000;
        join_any
        disable fork;
        #0.001;
        check(brown === 1'b1 && rst_n === 1'b0, "brown and reset asserted");
        expect_held(30);
        case_name = "range L selected again at 0.9 V";
        range_l = 1'b1;
        expect_release(count_limit() + 2000.0);

        case_name = "range H selected at 1.2 V";
        rail_ramp(RAIL_H, 1000.0);
        #5000;
        seen = drops;
        range_l = 1'b0;
        #5000;
        expect_undisturbed(seen);

        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
