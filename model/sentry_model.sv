`timescale 1ns / 1ps

// real-number model of the monitor, parameters from the block runs of one corner

module sentry_model #(
    parameter PARAMETERS = ""
) (
    input  real  vrail,
    input  real  vdda,
    input  real  temp_c,
    input  logic range_l,
    input  logic pd,
    input  logic [4:0] trim,
    input  logic clk,
    input  logic long_hold,
    output logic brown,
    output logic unready,
    output logic rst_n,
    output real  vref
);

    // corner of the block runs
    real temp0 = 27.0;
    real vdda0 = 3.3;

    // bandgap and reference string:
    // vref = (vref0 (1 + a1 dT + a2 dT^2) + psrr (vdda - vdda0)) (1 + trim_step code)
    real vref0 = 0.600;
    real vref_a1 = 0.0;
    real vref_a2 = 0.0;
    real vref_psrr = 0.0;
    real trim_step = 0.0025;

    // rail string, vsense over vrail for each selected tap
    real k_fall_h = 0.5556;
    real k_rise_h = 0.5430;
    real k_fall_l = 0.7407;
    real k_rise_l = 0.7229;

    // comparator thresholds at vsense - vref: vos = vos0 + b1 dT + b2 dT^2 + bv (vdda - vdda0)
    real vos_fall0 = 0.0;
    real vos_rise0 = 0.0;
    real vos_b1 = 0.0;
    real vos_b2 = 0.0;
    real vos_bv = 0.0;

    // comparator delay: (t_inf + q / overdrive) (1 + c1 dT + c2 dT^2) (1 + cv (vdda - vdda0))
    real fall_t_inf = 0.3e-6;
    real fall_q = 5e-9;
    real rise_t_inf = 0.3e-6;
    real rise_q = 5e-9;
    real delay_c1 = 0.0;
    real delay_c2 = 0.0;
    real delay_cv = 0.0;

    // reference ready
    real vdda_good_rise = 2.4;
    real vdda_good_fall = 2.3;
    real ready_after_good = 15e-6;
    real ready_after_pd = 15e-6;

    // parameter file
    initial begin
        int handle;
        int found;
        int loaded;
        string name;
        real value;

        loaded = 0;
        if (PARAMETERS != "") begin
            handle = $fopen(PARAMETERS, "r");
            if (handle == 0) $fatal(1, "sentry_model: cannot open %s", PARAMETERS);
            while (!$feof(handle)) begin
                found = $fscanf(handle, "%s %f\n", name, value);
                if (found == 2) begin
                    loaded++;
                    if (name == "temp0") temp0 = value;
                    else if (name == "vdda0") vdda0 = value;
                    else if (name == "vref0") vref0 = value;
                    else if (name == "vref_a1") vref_a1 = value;
                    else if (name == "vref_a2") vref_a2 = value;
                    else if (name == "vref_psrr") vref_psrr = value;
                    else if (name == "trim_step") trim_step = value;
                    else if (name == "k_fall_h") k_fall_h = value;
                    else if (name == "k_rise_h") k_rise_h = value;
                    else if (name == "k_fall_l") k_fall_l = value;
                    else if (name == "k_rise_l") k_rise_l = value;
                    else if (name == "vos_fall0") vos_fall0 = value;
                    else if (name == "vos_rise0") vos_rise0 = value;
                    else if (name == "vos_b1") vos_b1 = value;
                    else if (name == "vos_b2") vos_b2 = value;
                    else if (name == "vos_bv") vos_bv = value;
                    else if (name == "fall_t_inf") fall_t_inf = value;
                    else if (name == "fall_q") fall_q = value;
                    else if (name == "rise_t_inf") rise_t_inf = value;
                    else if (name == "rise_q") rise_q = value;
                    else if (name == "delay_c1") delay_c1 = value;
                    else if (name == "delay_c2") delay_c2 = value;
                    else if (name == "delay_cv") delay_cv = value;
                    else if (name == "vdda_good_rise") vdda_good_rise = value;
                    else if (name == "vdda_good_fall") vdda_good_fall = value;
                    else if (name == "ready_after_good") ready_after_good = value;
                    else if (name == "ready_after_pd") ready_after_pd = value;
                    else $fatal(1, "sentry_model: unknown parameter %s in %s", name, PARAMETERS);
                end else if (!$feof(handle)) begin
                    $fatal(1, "sentry_model: unreadable line in %s", PARAMETERS);
                end
            end
            $fclose(handle);
            if (loaded != 27) $fatal(1, "sentry_model: %0d parameters in %s, not 27", loaded, PARAMETERS);
        end
    end

    // equations
    function automatic real reference(input real supply, input real celsius);
        real dt = celsius - temp0;
        return vref0 * (1.0 + vref_a1 * dt + vref_a2 * dt * dt) + vref_psrr * (supply - vdda0);
    endfunction

    function automatic real trimmed(input real supply, input real celsius, input logic signed [4:0] code);
        return reference(supply, celsius) * (1.0 + trim_step * code);
    endfunction

    function automatic real offset(input real base, input real supply, input real celsius);
        real dt = celsius - temp0;
        return base + vos_b1 * dt + vos_b2 * dt * dt + vos_bv * (supply - vdda0);
    endfunction

    function automatic real delay(input real t_inf, input real q, input real overdrive, input real supply, input real celsius);
        real dt = celsius - temp0;
        return (t_inf + q / overdrive) * (1.0 + delay_c1 * dt + delay_c2 * dt * dt) * (1.0 + delay_cv * (supply - vdda0));
    endfunction

    function automatic real seconds();
        return $realtime * 1e-9;
    endfunction

    // a wait for a time in seconds ends one step of precision late, never early, so that the
    // event it waits for has come when it ends
    function automatic real remaining_ns(input real moment);
        return (moment - seconds()) * 1e9 + 0.001;
    endfunction

    // supply and reference ready
    // the reference counts as ready a fixed time after vdda last became good or pd fell
    logic vdda_good = 1'b0;
    logic ready = 1'b0;
    real  ready_at = 0.0;

    // evaluated once at time zero as well, for a bench whose vdda starts at its level
    always begin
        if (!vdda_good && vdda >= vdda_good_rise) begin
            vdda_good = 1'b1;
            ready_at = seconds() + ready_after_good;
        end else if (vdda_good && vdda < vdda_good_fall) begin
            vdda_good = 1'b0;
        end
        @(vdda);
    end

    always @(negedge pd) begin
        if (seconds() + ready_after_pd > ready_at) ready_at = seconds() + ready_after_pd;
    end

    always begin
        ready = vdda_good && !pd && seconds() >= ready_at;
        if (vdda_good && !pd && !ready) begin
            fork
                #(remaining_ns(ready_at));
                @(vdda_good or pd or ready_at);
            join_any
            disable fork;
        end else begin
            @(vdda_good or pd or ready_at);
        end
    end

    assign vref = (vdda_good && !pd) ? trimmed(vdda, temp_c, trim) : 0.0;

    // comparator with the hysteresis tap
    // the rail tap follows rail_ok. a decision that stands is taken after the delay for the
    // overdrive that the rail has reached since the crossing, and one that reverts is dropped.
    logic rail_ok = 1'b0;
    real  decided_at = -1.0;
    real  vsense;
    real  threshold;
    real  event_at;

    always begin
        if (!vdda_good || pd) begin
            rail_ok = 1'b0;
            decided_at = -1.0;
            @(vdda_good or pd);
        end else begin
            vsense = vrail * (rail_ok ? (range_l ? k_fall_l : k_fall_h) : (range_l ? k_rise_l : k_rise_h));
            threshold = trimmed(vdda, temp_c, trim) + offset(rail_ok ? vos_fall0 : vos_rise0, vdda, temp_c);
            if (rail_ok ? vsense >= threshold : vsense <= threshold) begin
                decided_at = -1.0;
                @(vrail or vdda or vdda_good or temp_c or range_l or trim or pd);
            end else begin
                if (decided_at < 0.0) decided_at = seconds();
                event_at = decided_at + (rail_ok
                    ? delay(fall_t_inf, fall_q, threshold - vsense, vdda, temp_c)
                    : delay(rise_t_inf, rise_q, vsense - threshold, vdda, temp_c));
                if (seconds() >= event_at) begin
                    rail_ok = !rail_ok;
                    decided_at = -1.0;
                end else begin
                    fork
                        #(remaining_ns(event_at));
                        @(vrail or vdda or vdda_good or temp_c or range_l or trim or pd);
                    join_any
                    disable fork;
                end
            end
        end
    end

    // level shifters, both inverting
    assign brown = !rail_ok;
    assign unready = !ready;

    // release timer, the RTL unchanged
    logic timer_rst_n;

    sentry_timer timer (
        .clk(clk),
        .long_hold(long_hold),
        .brown(brown),
        .unready(unready),
        .rst_n(timer_rst_n)
    );

    // the ready detector's open-drain hold on rst_n, which also covers the timer's unknown
    // state at power-up
    assign rst_n = ready ? timer_rst_n : 1'b0;

endmodule
