// ============================================================================
// pll_model.sv      analog blocks of sevtank around the control logic
// ============================================================================

`timescale 1ps/1fs

module pll_model (
    input  logic       ref_clk,
    input  logic       bias_en,
    input  logic       mon_en,
    input  logic       vco_en,
    input  logic       div_rst,
    input  logic       preset,
    input  logic [4:0] band,
    input  logic [1:0] trim,
    input  logic       lock,
    input  logic       vco_stop,
    input  logic       div_stop,
    input  real        f_scale,
    output logic [3:0] q,
    output logic       above,
    output logic       below,
    output real        vctrl
);

    localparam real WINDOW_LOW  = 0.35;
    localparam real WINDOW_HIGH = 0.80;
    localparam real V_MIDDLE    = 0.575;

    logic up, dn;
    real  vtune, t_reset;

    pfd_model pfd (
        .ref_clk (ref_clk),
        .fb      (q[3]),
        .rst     (preset),
        .t_reset (t_reset),
        .up      (up),
        .dn      (dn)
    );

    pll_core core (
        .up       (up),
        .dn       (dn),
        .bias_en  (bias_en),
        .vco_en   (vco_en),
        .div_rst  (div_rst),
        .preset   (preset),
        .band     (band),
        .trim     (trim),
        .vco_stop (vco_stop),
        .div_stop (div_stop),
        .f_scale  (f_scale),
        .q        (q),
        .vctrl    (vctrl),
        .vtune    (vtune),
        .t_reset  (t_reset)
    );

    // ------------------------------------------------------------------------
    // Window monitor
    // ------------------------------------------------------------------------
    // vctrl reaches the comparators through a first-order lag. The lag is
    // stepped at every falling reference edge with the mean of vctrl at both
    // ends of the period, and the outputs hold until the next falling edge.
    // The lag runs whatever mon_en does, since the input filters are
    // passive. With mon_en low both outputs are low and both hold latches
    // sit in the inside state, so the first decision after mon_en rises
    // takes the outer thresholds.
    //
    // The thresholds come from a supply-independent reference that starts
    // with bias_en. It is taken as a step at the enable, seen through the
    // taps' own filters, which have the input's lag, so every threshold
    // rises as 1 - exp(-t / vmon_tau) from the enable and is absolute once up.
    real vmon_in, vctrl_last, t_last, monitor_step, reference_level, t_bias;

    initial begin
        above           = 1'b0;
        below           = 1'b0;
        reference_level = 0.0;
        t_bias          = 0.0;
        wait (core.started);
        vmon_in    = vctrl;
        vctrl_last = vctrl;
        t_last     = 0.0;
    end

    always @(posedge bias_en) t_bias = $realtime * 1e-12;

    always @(negedge ref_clk) if (core.started) begin
        core.probe();
        monitor_step = 1.0 - $exp(-($realtime * 1e-12 - t_last) / core.vmon_tau);
        vmon_in      = vmon_in + (0.5 * (vctrl + vctrl_last) - vmon_in) * monitor_step;
        vctrl_last   = vctrl;
        t_last       = $realtime * 1e-12;
        reference_level = bias_en === 1'b1 ? 1.0 - $exp(-($realtime * 1e-12 - t_bias) / core.vmon_tau) : 0.0;
        if (bias_en !== 1'b1 || mon_en !== 1'b1) begin
            above = 1'b0;
            below = 1'b0;
        end else begin
            if (!above && vmon_in > reference_level * core.vmon_high) above = 1'b1;
            else if (above && vmon_in < reference_level * core.vmon_high_fall) above = 1'b0;
            if (!below && vmon_in < reference_level * core.vmon_low) below = 1'b1;
            else if (below && vmon_in > reference_level * core.vmon_low_rise) below = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Assertions
    // ------------------------------------------------------------------------
    int  overlap_failures;
    int  window_failures;
    bit  outside, overlap_checked;
    real outside_since, outside_longest;

    // reach of a band inside the control window, at the grid points and ends
    task automatic band_reach(input int code, output real low, output real high);
        real f;
        int  k;
        low  = core.frequency_at(code, WINDOW_LOW);
        high = low;
        f    = core.frequency_at(code, WINDOW_HIGH);
        if (f < low) low = f;
        if (f > high) high = f;
        for (k = 0; k < core.grid_points; k++)
            if (core.grid[k] > WINDOW_LOW && core.grid[k] < WINDOW_HIGH) begin
                f = core.frequency_at(code, core.grid[k]);
                if (f < low) low = f;
                if (f > high) high = f;
            end
    endtask

    initial begin
        real low_a, high_a, low_b, high_b, overlap, spacing;
        overlap_failures = 0;
        window_failures  = 0;
        outside          = 0;
        outside_longest  = 0.0;
        overlap_checked  = 0;
        wait (core.started);
        for (int code = 0; code < 31; code++) begin
            band_reach(code, low_a, high_a);
            band_reach(code + 1, low_b, high_b);
            overlap = (high_a < high_b ? high_a : high_b) - (low_a > low_b ? low_a : low_b);
            spacing = core.frequency_at(code, V_MIDDLE) - core.frequency_at(code + 1, V_MIDDLE);
            if (spacing < 0) spacing = -spacing;
            if (overlap < 0.25 * spacing) begin
                overlap_failures++;
                $display("assertion: bands %0d and %0d overlap %.1f MHz, under 25 %% of %.1f MHz",
                         code, code + 1, overlap * 1e-6, spacing * 1e-6);
            end
        end
        overlap_checked = 1;
    end

    // each excursion out of the control window while lock is asserted, and
    // the longest of them, ps
    always @(vctrl or lock) begin
        if (lock && (vctrl < WINDOW_LOW || vctrl > WINDOW_HIGH)) begin
            if (!outside) begin
                window_failures++;
                outside_since = $realtime;
                $display("assertion: vctrl %.3f V outside the control window with lock at %.3f us",
                         vctrl, $realtime * 1e-6);
            end
            outside = 1;
        end else begin
            if (outside && $realtime - outside_since > outside_longest)
                outside_longest = $realtime - outside_since;
            outside = 0;
        end
    end

    // longest time with lock asserted and vctrl outside the window so far, ps
    function automatic real longest_outside();
        if (outside && $realtime - outside_since > outside_longest)
            return $realtime - outside_since;
        return outside_longest;
    endfunction

    // no counts from a run that never read its table
    final
        if (overlap_checked)
            $display("assert_overlap = %0d\nassert_window = %0d", overlap_failures, window_failures);

endmodule
