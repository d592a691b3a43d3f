// ============================================================================
// reset_tb.sv      unknown outputs of the control logic after reset
// ============================================================================

`timescale 1ps/1fs

module reset_tb;

    localparam int CYCLES_X       = 6;     // every input unknown, before reset
    localparam int CYCLES_RESET_X = 6;     // reset asserted, other inputs still unknown
    localparam int CYCLES_RUN     = 2400;  // through search, release and lock

    logic       ref_clk, rst_n, drive_x;
    logic [3:0] q, q_model;
    logic       above, below, above_model, below_model;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       reg_we;
    logic       bias_en, mon_en, vco_en, div_rst, preset, lock;
    logic [4:0] band;
    logic [1:0] trim;
    real        vctrl;

    assign q     = drive_x ? 4'bxxxx : q_model;
    assign above = drive_x ? 1'bx : above_model;
    assign below = drive_x ? 1'bx : below_model;

    sevtank_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .q         (q),
        .above     (above),
        .below     (below),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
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
        .q        (q_model),
        .above    (above_model),
        .below    (below_model),
        .vctrl    (vctrl)
    );

    real period;

    initial begin
        ref_clk = 1'b0;
        wait (model.core.started);
        period = 1.0 / model.core.f_ref;
        forever begin
            #(0.5 * period * 1e12);
            ref_clk = ~ref_clk;
        end
    end

    // ------------------------------------------------------------------------
    // Unknown output bits, once a cycle from the first edge in reset
    // ------------------------------------------------------------------------
    int  unknown, checked;
    bit  counting;
    logic [24:0] outputs;

    assign outputs = {reg_rdata, bias_en, mon_en, vco_en, div_rst, preset, band, trim, lock};

    always @(negedge ref_clk)
        if (counting) begin
            checked++;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        drive_x   = 1'b1;
        rst_n     = 1'bx;
        reg_addr  = 3'bxxx;
        reg_wdata = 8'hxx;
        reg_we    = 1'bx;
        unknown   = 0;
        checked   = 0;
        counting  = 0;
        wait (model.core.started);
        repeat (CYCLES_X) @(posedge ref_clk);

        // assert reset between edges, count from the next edge on
        #(0.2 * period * 1e12);
        rst_n = 1'b0;
        @(posedge ref_clk);
        counting = 1;
        repeat (CYCLES_RESET_X) @(posedge ref_clk);

        @(negedge ref_clk);
        drive_x  = 1'b0;
        reg_addr = 3'd0;
        reg_we   = 1'b0;
        reg_wdata = 8'h00;
        repeat (2) @(posedge ref_clk);
        #(0.3 * period * 1e12);
        rst_n = 1'b1;

        // read every address in turn while the loop starts and locks
        for (int cycle = 0; cycle < CYCLES_RUN; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 3'(cycle % 8);
        end

        // a run that never reaches lock has not covered the sequence
        if (lock !== 1'b1) $fatal(1, "reset test: no lock after %0d cycles", CYCLES_RUN);
        $display("reset test: %0d cycles checked, band %0d in lock", checked, band);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
