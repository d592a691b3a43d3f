// ============================================================================
// monitor_tb.sv      window monitor of the model, enable and thresholds
// ============================================================================

`timescale 1ps/1fs

module monitor_tb;

    logic       ref_clk, bias_en, mon_en;
    logic [1:0] trim;
    logic [3:0] q;
    logic       above, below;
    real        vctrl;

    pll_model model (
        .ref_clk  (ref_clk),
        .bias_en  (bias_en),
        .mon_en   (mon_en),
        .vco_en   (1'b0),
        .div_rst  (1'b1),
        .preset   (1'b1),
        .band     (5'd16),
        .trim     (trim),
        .lock     (1'b0),
        .vco_stop (1'b0),
        .div_stop (1'b0),
        .f_scale  (1.0),
        .q        (q),
        .above    (above),
        .below    (below),
        .vctrl    (vctrl)
    );

    initial begin
        ref_clk = 1'b0;
        forever #4000 ref_clk = ~ref_clk;
    end

    // vctrl is held at the preset voltage, which a step moves; a trim
    // change makes the model take the new value
    task automatic hold(input real volts);
        model.core.v_preset = volts;
        trim = ~trim;
        #3000000;
    endtask

    task automatic show(input string when);
        $display("%s above %0b below %0b vctrl %.4f", when, above, below, vctrl);
    endtask

    task automatic read_again();
        mon_en = 1'b0;
        #100000;
        mon_en = 1'b1;
        #100000;
    endtask

    // Reference start, then the enable, the hysteresis and a fresh read
    // at each threshold. Each line is read by tests/test_model_sv.py.
    initial begin
        bias_en = 1'b0;
        mon_en  = 1'b1;
        trim    = 2'b00;
        wait (model.core.started);
        model.core.v_preset = 0.575;
        #20000;
        show("off");
        bias_en = 1'b1;
        #20000;
        show("start");
        #3000000;
        show("up");
        read_again();
        show("inside");

        hold(0.795);
        show("high");
        mon_en = 1'b0;
        #100000;
        show("disabled");
        mon_en = 1'b1;
        #100000;
        show("high_again");
        hold(0.780);
        show("high_hysteresis");
        read_again();
        show("high_fresh");

        hold(0.355);
        show("low");
        hold(0.370);
        show("low_hysteresis");
        read_again();
        show("low_fresh");
        $finish;
    end

endmodule
