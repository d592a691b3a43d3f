// ============================================================================
// pll_step_tb.sv      model alone from lock, reference phase step
// ============================================================================

`timescale 1ps/1fs

module pll_step_tb;

    localparam real FIRST_EDGE = 8e-9;

    logic       ref_clk;
    logic [3:0] q;
    logic [4:0] band;
    real        vctrl;

    pll_model model (
        .ref_clk  (ref_clk),
        .bias_en  (1'b1),
        .mon_en   (1'b1),
        .vco_en   (1'b1),
        .div_rst  (1'b0),
        .preset   (1'b0),
        .band     (band),
        .trim     (2'b00),
        .lock     (1'b0),
        .vco_stop (1'b0),
        .div_stop (1'b0),
        .f_scale  (1.0),
        .q        (q),
        .above    (),
        .below    (),
        .vctrl    (vctrl)
    );

    int    band_code, step_cycle, cycles, trace;
    real   vstart, step_ps, dt_ps, period, f_start, edge_time;
    string trace_path;

    initial begin
        ref_clk = 1'b0;
        if (!$value$plusargs("band=%d", band_code))   $fatal(1, "pll_step_tb: +band=K is missing");
        if (!$value$plusargs("vstart=%f", vstart))    $fatal(1, "pll_step_tb: +vstart=V is missing");
        if (!$value$plusargs("step_ps=%f", step_ps))  $fatal(1, "pll_step_tb: +step_ps=S is missing");
        if (!$value$plusargs("step_cycle=%d", step_cycle)) $fatal(1, "pll_step_tb: +step_cycle=C is missing");
        if (!$value$plusargs("cycles=%d", cycles))    $fatal(1, "pll_step_tb: +cycles=N is missing");
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "pll_step_tb: +trace=FILE is missing");
        if (!$value$plusargs("dt_ps=%f", dt_ps))      $fatal(1, "pll_step_tb: +dt_ps=D is missing");
        if (band_code < 0 || band_code > 31) $fatal(1, "pll_step_tb: +band must lie in 0 to 31");
        if (dt_ps <= 0.0 || cycles <= 0)     $fatal(1, "pll_step_tb: +dt_ps and +cycles must be positive");
        band = band_code[4:0];

        wait (model.core.started);
        period = 1.0 / model.core.f_ref;

        // start in lock: the first q3 rise comes with the first edge
        f_start = model.core.frequency_at(band_code, vstart);
        model.core.set_state(vstart, 0.0);
        model.core.align_divider(f_start * (FIRST_EDGE - model.core.t_div));

        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "pll_step_tb: cannot write '%s'", trace_path);

        fork
            // reference, every edge from step_cycle on S earlier
            for (int k = 0; k < cycles; k++) begin
                edge_time = FIRST_EDGE + k * period - (k >= step_cycle ? step_ps * 1e-12 : 0.0);
                #((edge_time - $realtime * 1e-12) * 1e12);
                ref_clk = 1'b1;
                #(0.5 * period * 1e12);
                ref_clk = 1'b0;
            end

            // control voltage samples
            forever begin
                model.core.probe();
                $fdisplay(trace, "%.6e %.6f", $realtime * 1e-12, model.vctrl);
                #(dt_ps);
            end
        join_any
        $fclose(trace);
        $finish;
    end

endmodule
