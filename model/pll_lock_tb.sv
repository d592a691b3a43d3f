// ============================================================================
// pll_lock_tb.sv      control logic and model from reset release
// ============================================================================

`timescale 1ps/1fs

module pll_lock_tb;

    localparam real RELEASE_CYCLES = 4.25;

    logic       ref_clk, rst_n;
    logic [3:0] q;
    logic [7:0] reg_rdata;
    logic       bias_en, mon_en, vco_en, div_rst, preset, lock, above, below;
    logic [4:0] band;
    logic [1:0] trim;
    real        vctrl;

    sevtank_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .q         (q),
        .above     (above),
        .below     (below),
        .reg_addr  (3'd0),
        .reg_wdata (8'h00),
        .reg_we    (1'b0),
        .reg_rdata (reg_rdata),
        .bias_en   (bias_en),
        .vco_en    (vco_en),
        .div_rst   (div_rst),
        .preset    (preset),
        .band      (band),
        .trim      (trim),
        .lock      (lock),
        .mon_en    (mon_en)
    );

    pll_model model (
        .ref_clk  (ref_clk),
        .bias_en  (bias_en),
        .mon_en   (mon_en),
        .vco_en   (vco_en),
        .div_rst  (div_rst),
        .preset   (preset),
        .band     (band),
        .trim     (trim),
        .lock     (lock),
        .vco_stop (1'b0),
        .div_stop (1'b0),
        .f_scale  (1.0),
        .q        (q),
        .above    (above),
        .below    (below),
        .vctrl    (vctrl)
    );

    // ------------------------------------------------------------------------
    // Reference and reset
    // ------------------------------------------------------------------------
    real period, first_edge, phase, stop_us, release_time;

    initial begin
        ref_clk = 1'b0;
        rst_n   = 1'b0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("stop_us=%f", stop_us)) stop_us = 20.0;
        if (phase < 0.0 || phase > 1.0) $fatal(1, "pll_lock_tb: +phase must lie in 0 to 1");
        wait (model.core.started);
        period       = 1.0 / model.core.f_ref;
        first_edge   = period;
        release_time = first_edge + RELEASE_CYCLES * period;
        model.core.set_state(0.0, model.core.n_div * phase);
        $display("release_s = %.6e", release_time);
        fork
            forever begin
                #((first_edge - $realtime * 1e-12) * 1e12);
                forever begin
                    ref_clk = 1'b1;
                    #(0.5 * period * 1e12);
                    ref_clk = 1'b0;
                    #(0.5 * period * 1e12);
                end
            end
            begin
                #(release_time * 1e12);
                rst_n = 1'b1;
            end
        join_none
        #(stop_us * 1e6);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    // offset_s is the latest q3 rise minus the reference edge nearest to it
    string trace_path;
    int    trace;
    real   offset, edge_count;

    initial begin
        offset = 0.0;
        trace  = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "pll_lock_tb: cannot write '%s'", trace_path);
        end
    end

    always @(posedge q[3]) begin
        edge_count = $floor(($realtime * 1e-12 - first_edge) / period + 0.5);
        offset     = $realtime * 1e-12 - (first_edge + edge_count * period);
    end

    always @(posedge ref_clk)
        if (trace != 0) begin
            model.core.probe();
            $fdisplay(trace, "%.6e %.4e %.6f %0d %0d %0d %0d", $realtime * 1e-12, offset,
                      model.vctrl, lock, band, dut.searching, dut.search_fail);
        end

    final if (trace != 0) $fclose(trace);

endmodule
