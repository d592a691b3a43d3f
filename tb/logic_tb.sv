// ============================================================================
// logic_tb.sv      control logic closed around the model, one case a run
// ============================================================================

`timescale 1ps/1fs

module logic_tb;

    localparam real US            = 1e6;      // ps
    localparam real LOCK_LIMIT_US = 15.0;     // lock after each reset release
    localparam real BUDGET_US     = 13.5;     // lock of the start-up sequence
    localparam real WAIT_US       = 3.39;     // settling wait of the logic from a rail
    localparam int  WINDOW        = 64;       // lock detector window, cycles
    localparam int  FALL_PERIODS  = 4;        // lock pin fall after the last reference edge
    localparam int  LAG_PERIODS   = 8;        // lock with vctrl outside the window, beyond the lag
    localparam real PUSH_PER_V    = 0.05;     // assumed supply pushing of the oscillator, relative
    localparam int  STOP_PERIODS  = 16;       // lock pin fall after the divider stops
    localparam real DEAD_US       = 10.0;     // search_fail after the divider stops
    localparam real RELOCK_US     = 15.0;     // lock back after an upset or a gap
    localparam real GAP_US        = 1.0;      // gap of the search gap cases, unless given
    localparam int  CHATTER_CYCLES = 8000;    // three attempts of the search and their gaps

    // ------------------------------------------------------------------------
    // Control logic and model
    // ------------------------------------------------------------------------
    logic       ref_clk, rst_n;
    logic [3:0] q;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       reg_we;
    logic       bias_en, mon_en, vco_en, div_rst, preset, lock, above, below;
    logic       ref_dut;
    logic [3:0] q_dut;
    logic [4:0] band;
    logic [1:0] trim;
    logic       vco_stop, div_stop;
    real        f_scale, vctrl;

    sevtank_ctrl dut (
        .ref_clk   (ref_dut),
        .rst_n     (rst_n),
        .q         (q_dut),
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
        .vco_stop (vco_stop),
        .div_stop (div_stop),
        .f_scale  (f_scale),
        .q        (q),
        .above    (above),
        .below    (below),
        .vctrl    (vctrl)
    );

    // ------------------------------------------------------------------------
    // Skew between the model and the control logic
    // ------------------------------------------------------------------------
    // A positive skew delays the logic's reference, a negative one the
    // divider outputs it samples, so the sampling edge moves to either side
    // of the q3 rise.
    int  skew_ps;
    real ref_delay, q_delay;

    initial begin
        if (!$value$plusargs("skew_ps=%d", skew_ps)) skew_ps = 0;
        if (skew_ps < -1000 || skew_ps > 1000) $fatal(1, "logic_tb: +skew_ps must lie in -1000 to 1000");
        ref_delay = skew_ps > 0 ? skew_ps : 0.0;
        q_delay   = skew_ps < 0 ? -skew_ps : 0.0;
    end

    always @(ref_clk) ref_dut <= #(ref_delay) ref_clk;
    always @(q) q_dut <= #(q_delay) q;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // The period can be changed between edges to step the reference. A gap
    // holds it low before the next rising edge, or high before the next
    // falling edge with gap_high. stop_time is the last edge before the
    // gap, return_time the first after it. A gap can also be planned for
    // the rising edge numbered gap_edge, and extra_pulse puts one 1 ns
    // pulse into the next low half period, pulse_ps after the falling edge.
    localparam real EXTRA_PS = 1000.0;

    real period, gap_ps, stop_time, return_time, gap_plan_ps, pulse_ps;
    bit  gap_high, extra_pulse;
    int  ref_edges, gap_edge;

    initial begin
        ref_clk     = 1'b0;
        gap_ps      = 0.0;
        gap_high    = 1'b0;
        stop_time   = -1.0;
        return_time = -1.0;
        ref_edges   = 0;
        gap_edge    = -1;
        extra_pulse = 1'b0;
        wait (model.core.started);
        period = 1.0 / model.core.f_ref;
        if (!$value$plusargs("pulse_ps=%f", pulse_ps)) pulse_ps = 0.25 * period * 1e12;
        if (pulse_ps < 0.0 || pulse_ps > 0.5 * period * 1e12 - EXTRA_PS)
            $fatal(1, "logic_tb: +pulse_ps must leave the pulse inside the low half period");
        #(0.5 * period * 1e12);
        forever begin
            if (gap_ps > 0.0 && !gap_high) begin
                stop_time = $realtime - 0.5 * period * 1e12;
                #(gap_ps);
                gap_ps      = 0.0;
                return_time = $realtime;
            end
            ref_clk = 1'b1;
            ref_edges++;
            if (ref_edges == gap_edge) gap_ps = gap_plan_ps;
            #(0.5 * period * 1e12);
            if (gap_ps > 0.0 && gap_high) begin
                stop_time = $realtime - 0.5 * period * 1e12;
                #(gap_ps);
                gap_ps      = 0.0;
                return_time = $realtime;
            end
            ref_clk = 1'b0;
            if (extra_pulse) begin
                extra_pulse = 1'b0;
                #(pulse_ps);
                ref_clk = 1'b1;
                #(EXTRA_PS);
                ref_clk = 1'b0;
                #(0.5 * period * 1e12 - pulse_ps - EXTRA_PS);
            end else begin
                #(0.5 * period * 1e12);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Search length
    // ------------------------------------------------------------------------
    // The logic's state is read just after it has taken each reference
    // edge. The longest unbroken stretch with searching set is kept, in
    // reference edges, and so is the edge on which the alignment step was
    // last entered. Step 5 is the alignment step of the logic's encoding.
    localparam int ALIGN_STEP = 5;

    int search_run, search_longest, align_edge;
    bit in_align;

    initial begin
        search_run     = 0;
        search_longest = 0;
        align_edge     = -1;
        in_align       = 0;
        forever begin
            @(posedge ref_clk);
            #(ref_delay + 1.0);
            search_run = dut.searching ? search_run + 1 : 0;
            if (search_run > search_longest) search_longest = search_run;
            if (int'(dut.step) == ALIGN_STEP && !in_align) align_edge = ref_edges;
            in_align = int'(dut.step) == ALIGN_STEP;
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------
    task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    // read data is registered, so it follows the address by one edge
    task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_we   = 1'b0;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    // ------------------------------------------------------------------------
    // Watchers
    // ------------------------------------------------------------------------
    real release_time, lock_time, drop_time, first_drop, decision_time;
    int  lock_rises, lock_falls, searching_seen;

    always @(posedge lock) begin
        lock_rises++;
        if (lock_time < 0) lock_time = $realtime;
    end

    always @(negedge lock) begin
        lock_falls++;
        drop_time = $realtime;
        if (first_drop < 0) first_drop = $realtime;
    end

    // the first comparator decision beyond a threshold
    always @(posedge model.above or posedge model.below)
        if (decision_time < 0) decision_time = $realtime;

    always @(posedge dut.searching) searching_seen++;

    // band steps of the confirmation in the run step (step 6)
    int  band_steps;
    real last_rise;

    always @(band) if (int'(dut.step) == 6) band_steps++;
    always @(posedge lock) last_rise = $realtime;

    task automatic clear_watchers();
        lock_time      = -1.0;
        drop_time      = -1.0;
        first_drop     = -1.0;
        decision_time  = -1.0;
        lock_rises     = 0;
        lock_falls     = 0;
        searching_seen = 0;
        band_steps     = 0;
        last_rise      = -1.0;
    endtask

    // ------------------------------------------------------------------------
    // Verdicts
    // ------------------------------------------------------------------------
    string case_name, label, seen, expectation, seen_what;
    int    problems, window_expected;

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            problems++;
            seen = {seen, (seen == "") ? "" : "; ", what};
        end
    endtask

    task automatic verdict(input string summary);
        if (model.overlap_failures != 0 || model.window_failures != window_expected) begin
            problems++;
            seen = {seen, (seen == "") ? "" : "; ",
                    $sformatf("%0d overlap and %0d window assertions",
                              model.overlap_failures, model.window_failures - window_expected)};
        end
        if (problems == 0)
            $display("case %-22s PASS  expects %s: %s", label, expectation, summary);
        else
            $display("case %-22s FAIL  %s (expects %s: %s)", label, seen, expectation, summary);
        $finish;
    endtask

    function automatic string lock_summary();
        if (lock_time < 0)
            return $sformatf("band %0d, no lock, search_fail %0b", band, dut.search_fail);
        return $sformatf("band %0d, lock %.2f us after release, %0d lock drops, vctrl %.3f V",
                         band, (lock_time - release_time) / US, lock_falls, vctrl);
    endfunction

    // the reference of the present period times N (4.0 GHz unless a case
    // moves the reference) inside the thresholds of a band
    function automatic bit holds_reference(input int code);
        real target;
        target = model.core.n_div / period / f_scale;
        return model.core.frequency_at(code, model.core.vmon_low) <= target
               && model.core.frequency_at(code, model.core.vmon_high) >= target;
    endfunction

    function automatic bit vctrl_inside();
        return vctrl > model.core.vmon_low && vctrl < model.core.vmon_high;
    endfunction

    // Lock asserted with vctrl outside the window no longer than the
    // monitor's lag and a few reference periods. The excursions are counted
    // by the model's window assertion, so they are expected here and judged
    // by their length.
    function automatic real lag_limit_ps();
        return (model.core.vmon_tau + LAG_PERIODS * period) * 1e12;
    endfunction

    task automatic expect_window_kept();
        window_expected = model.window_failures;
        expect_true(model.longest_outside() <= lag_limit_ps(),
                    $sformatf("lock held %.0f ns with vctrl outside the window, over %.0f ns",
                              model.longest_outside() * 1e-3, lag_limit_ps() * 1e-3));
    endtask

    // lock fell at a threshold: the window and lock-lost bits are set
    task automatic expect_window_fall(input string when);
        logic [7:0] status;
        expect_window_kept();
        read_reg(3'd2, status);
        expect_true(status[4] && status[1], $sformatf("STATUS %02h %s", status, when));
    endtask

    function automatic string window_summary();
        return $sformatf("longest lock outside the window %.0f ns", model.longest_outside() * 1e-3);
    endfunction

    function automatic real lock_after_release();
        return lock_time < 0 ? -1.0 : (lock_time - release_time) / US;
    endfunction

    // ------------------------------------------------------------------------
    // Steps shared by the cases
    // ------------------------------------------------------------------------
    // The reset synchroniser holds the registers for two more edges, so
    // the first write comes three cycles after the release.
    task automatic start();
        rst_n     = 1'b0;
        reg_addr  = 3'd0;
        reg_wdata = 8'h00;
        reg_we    = 1'b0;
        clear_watchers();
        cycles(4);
        #(0.3 * period * 1e12);
        rst_n        = 1'b1;
        release_time = $realtime;
        cycles(3);
    endtask

    // waits for lock at most LOCK_LIMIT_US after the latest release
    task automatic wait_lock();
        fork
            wait (lock);
            #(LOCK_LIMIT_US * US - ($realtime - release_time));
        join_any
        disable fork;
    endtask

    task automatic run_us(input real time_us);
        #(time_us * US);
    endtask

    // start, lock with the band step on or off, then 1 us in lock
    task automatic start_and_lock(input bit step_on);
        start();
        if (step_on) write_reg(3'd0, 8'h10);
        wait_lock();
        expect_true(lock_time >= 0, "no lock");
        run_us(1.0);
    endtask

    int          expected_band, held_band, windows_before;
    real         start_ps;
    logic [7:0]  data;
    real         step_time, scale, phase, drift_end, gap_us, near_us, shift;

    // Waits for lock in the band that held it before the upset, then
    // checks it a microsecond later. vctrl may leave the window before
    // lock falls, and those excursions are judged by their length.
    real relock_at;

    task automatic expect_relock(input int held, input real limit_us);
        fork
            wait (lock && band == held);
            run_us(limit_us);
        join_any
        disable fork;
        relock_at = lock && band == held ? $realtime : -1.0;
        run_us(1.0);
        expect_window_kept();
        expect_true(relock_at > 0, $sformatf("no lock in band %0d within %.0f us", held, limit_us));
        expect_true(lock && band == held && !dut.search_fail && vctrl_inside(),
                    $sformatf("lock %0b in band %0d, search_fail %0b, vctrl %.3f V", lock, band, dut.search_fail, vctrl));
    endtask

    function automatic string relock_summary();
        return $sformatf("lock back %.2f us after the upset began, band %0d, %0d band steps",
                         relock_at > 0 ? (last_rise - step_time) / US : -1.0, band, band_steps);
    endfunction

    // cause of the drop, then lock back in the band that held it
    task automatic expect_cause_and_relock(input logic [7:0] status, input string after);
        expect_window_kept();
        read_reg(3'd2, data);
        expect_true(data == status, $sformatf("STATUS %02h after the %s", data, after));
        write_reg(3'd2, 8'hff);
        expect_relock(held_band, RELOCK_US);
        verdict(relock_summary());
    endtask

    // Plans a gap whose last rising edge is `offset` edges after the end
    // of search window `window`, counting the windows from the first bit
    int gap_window, gap_offset;

    task automatic plan_gap(input int window, input int offset, input real gap_us);
        int ended;
        ended       = 0;
        gap_plan_ps = gap_us * US;
        while (gap_edge < 0) begin
            @(posedge ref_clk);
            #(ref_delay + 1.0);
            if (dut.searching && !dut.div_rst) begin
                if (ended == window - 1)
                    gap_edge = ref_edges + int'(dut.window_cycles) - int'(dut.count) + offset;
                else if (dut.window_end)
                    ended++;
            end
        end
        if (gap_edge <= ref_edges) $fatal(1, "logic_tb: gap edge %0d already passed", gap_edge);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        vco_stop        = 1'b0;
        div_stop        = 1'b0;
        f_scale         = 1.0;
        rst_n           = 1'b0;
        seen            = "";
        problems        = 0;
        window_expected = 0;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: +case=NAME is missing");

        // start of a stall after a reference edge, ps
        if (!$value$plusargs("start_ps=%f", start_ps)) start_ps = 0.0;
        #0;
        label = $sformatf("%s%s%0d", case_name, skew_ps < 0 ? "-" : "+", skew_ps < 0 ? -skew_ps : skew_ps);
        expectation = "";
        wait (model.core.started);

        // oscillator start phase in reference cycles, 0 unless given
        if ($value$plusargs("phase=%f", phase)) model.core.set_state(0.0, model.core.n_div * phase);

        // 4.0 GHz moved by a share of band 18's step at the preset voltage,
        // for the dense position scans
        if ($value$plusargs("shift=%f", shift)) begin
            if (shift < -1.0 || shift > 1.0) $fatal(1, "logic_tb: +shift must lie in -1 to 1 band steps");
            f_scale = (model.core.frequency_at(19, model.core.v_preset)
                       / model.core.frequency_at(18, model.core.v_preset)) ** (-shift);
        end
        #1;

        // 4.0 GHz next to a decision boundary of the search
        if (case_name.substr(0, 4) == "edge_") begin
            if ($sscanf(case_name, "edge_%d_", expected_band) != 1 || expected_band < 0 || expected_band > 31)
                $fatal(1, "logic_tb: no band in '%s'", case_name);
            expectation = $sformatf("band %0d, lock within %.1f us, no drop", expected_band, BUDGET_US);
            start();
            wait_lock();
            run_us(2.0);
            expect_true(lock_time >= 0, "no lock");
            expect_true(lock_after_release() <= BUDGET_US, "lock after the budget");
            expect_true(band == expected_band, $sformatf("band %0d, not %0d", band, expected_band));
            expect_true(lock_falls == 0, "lock dropped");
            expect_true(!dut.search_fail, "search_fail raised");
            verdict(lock_summary());

        // the band kept by the search cannot hold 4.0 GHz inside the thresholds
        end else if (case_name.substr(0, 7) == "unequal_" || case_name.substr(0, 9) == "band_edge_"
                     || case_name.substr(0, 10) == "near_search" || case_name == "overlap"
                     || case_name == "least_overlap" || case_name.substr(0, 8) == "end_reach"
                     || case_name.substr(0, 4) == "scan_") begin
            expectation = $sformatf("lock within %.1f us in a band holding 4.0 GHz inside %.3f to %.3f V",
                                    BUDGET_US, model.core.vmon_low, model.core.vmon_high);
            start();
            wait_lock();
            run_us(3.0);
            expect_true(lock_time >= 0, "no lock");
            expect_true(lock_after_release() <= BUDGET_US, "lock after the budget");
            expect_true(holds_reference(band), $sformatf("band %0d does not hold 4.0 GHz inside", band));
            expect_true(vctrl_inside(), "vctrl outside the thresholds");
            expect_true(lock_falls == 0, "lock dropped");
            expect_true(!dut.search_fail, "search_fail raised");
            verdict($sformatf("%s, %0d band steps", lock_summary(), band_steps));

        // Band 18 is kept by the search and holds 4.0 GHz inside the
        // thresholds near one of them, with the least overlap at 1.14 V.
        // Its settling from the preset voltage overshoots, and the band
        // must be kept without a step.
        end else if (case_name.substr(0, 9) == "least_hold") begin
            expectation = $sformatf("lock within %.1f us in band 18 without a band step", BUDGET_US);
            start();
            wait_lock();
            run_us(3.0);
            expect_true(lock_time >= 0, "no lock");
            expect_true(lock_after_release() <= BUDGET_US, "lock after the budget");
            expect_true(band == 18 && band_steps == 0, $sformatf("band %0d after %0d steps", band, band_steps));
            expect_true(vctrl_inside(), "vctrl outside the thresholds");
            expect_true(lock_falls == 0, "lock dropped");
            expect_true(!dut.search_fail, "search_fail raised");
            verdict($sformatf("%s, %0d band steps", lock_summary(), band_steps));

        // Both neighbours hold 4.0 GHz inside the control window with the
        // least overlap at 1.14 V, band 18 at 0.710 V and band 17 at 0.374 V.
        end else if (case_name == "least_overlap_gap") begin
            expectation = $sformatf("lock within %.1f us in band 17 or 18 with vctrl inside 0.35 to 0.80 V", BUDGET_US);
            start();
            wait_lock();
            run_us(3.0);
            expect_true(lock_time >= 0, "no lock");
            expect_true(lock_after_release() <= BUDGET_US, "lock after the budget");
            expect_true(band == 17 || band == 18, $sformatf("band %0d", band));
            expect_true(vctrl > 0.35 && vctrl < 0.80, "vctrl outside the window");
            expect_true(!dut.search_fail, "search_fail raised");
            verdict(lock_summary());

        // band held by override just beyond the reach of band 18 at a rail
        end else if (case_name.substr(0, 8) == "near_high" || case_name.substr(0, 7) == "near_low") begin
            // lock qualification and one whole beat period of the slip (80 us
            // at 100 ppm, 32 us at 250 ppm)
            near_us = case_name.substr(case_name.len() - 3, case_name.len() - 1) == "100" ? 100.0 : 50.0;
            expectation = $sformatf("band 18, vctrl at a rail, lock never asserted over %.0f us", near_us);
            start();
            write_reg(3'd1, 8'd18);
            write_reg(3'd0, 8'h02);
            run_us(near_us);
            expect_true(band == 18, $sformatf("band %0d, not 18", band));
            expect_true(searching_seen == 0, "search ran");
            expect_true(lock_rises == 0, $sformatf("lock asserted %0d times", lock_rises));
            expect_true(vctrl < 0.05 || vctrl > model.core.vdd - 0.05, "vctrl off the rails");
            verdict($sformatf("band %0d, lock asserted %0d times, vctrl %.3f V", band, lock_rises, vctrl));

        // 4.0 GHz beyond an end of the bank
        end else if (case_name == "end_high" || case_name == "end_low") begin
            expected_band = case_name == "end_high" ? 31 : 0;
            expectation = $sformatf("search_fail, band %0d, no lock", expected_band);
            start();
            run_us(LOCK_LIMIT_US + 3.0);
            expect_true(dut.search_fail, "search_fail not raised");
            expect_true(lock_rises == 0, "lock asserted");
            expect_true(band == expected_band, $sformatf("band %0d", band));
            verdict(lock_summary());

        // oscillator or divider that never runs
        end else if (case_name == "vco_stopped" || case_name == "div_stopped") begin
            expectation = "search_fail, no lock";
            if (case_name == "vco_stopped") vco_stop = 1'b1;
            else div_stop = 1'b1;
            start();
            run_us(LOCK_LIMIT_US + 3.0);
            expect_true(dut.search_fail, "search_fail not raised");
            expect_true(lock_rises == 0, "lock asserted");
            verdict(lock_summary());

        // The divider stops, or q is held high, in lock with the band step
        // on. Lock falls on the phase path before vctrl crosses a threshold
        // through the monitor's lag, the band is not stepped, and after
        // eight quiet windows the sequence is retried and the search fails.
        end else if (case_name == "div_stop_lock" || case_name == "q_high_lock") begin
            expectation = $sformatf({"lock pin low within %0d periods, STATUS 42 (phase), band kept, ",
                                     "retried and search_fail within %.0f us, no new lock"}, STOP_PERIODS, DEAD_US);
            start_and_lock(1'b1);
            held_band = band;
            step_time = $realtime;
            if (case_name == "div_stop_lock") div_stop = 1'b1;
            else force q = 4'b1111;
            run_us(2.0);

            // vctrl reaches a rail within nanoseconds, so the excursions up
            // to the fall are expected
            expect_window_kept();
            expect_true(lock_falls == 1 && drop_time - step_time <= STOP_PERIODS * period * 1e12,
                        $sformatf("lock pin fell %.1f ns after the stop", (drop_time - step_time) * 1e-3));
            read_reg(3'd2, data);
            expect_true(data == 8'h42, $sformatf("STATUS %02h after the stop", data));
            expect_true(band == held_band, $sformatf("band %0d after the stop", band));
            fork
                wait (dut.search_fail);
                run_us(DEAD_US);
            join_any
            disable fork;
            seen_what = $sformatf("search_fail %.2f us after the stop", ($realtime - step_time) / US);
            expect_true(dut.search_fail && $realtime - step_time <= DEAD_US * US, "no search_fail");
            read_reg(3'd2, data);
            expect_true(data[7] && data[2], $sformatf("STATUS %02h at the end", data));
            expect_true(lock_rises == 1, "lock asserted again");
            verdict($sformatf("lock pin fell %.1f ns after the stop, %s",
                              (drop_time - step_time) * 1e-3, seen_what));

        // The divider stops, or q is held low, for 2 us in lock with the
        // band step on. Lock falls on the phase path, the reference is not
        // taken as lost, and lock returns in the band.
        end else if (case_name == "div_stall_2us" || case_name == "q_low_2us") begin
            expectation = $sformatf({"STATUS 42 (phase) after a 2 us stall, band kept, ",
                                     "lock back within %.0f us of the stall's end"}, RELOCK_US);
            start_and_lock(1'b1);
            held_band = band;
            @(posedge ref_clk);
            #(start_ps);
            step_time  = $realtime;
            band_steps = 0;
            if (case_name == "div_stall_2us") div_stop = 1'b1;
            else force q = 4'b0000;

            // an odd number of reference edges in the hold
            run_us(2.0);
            cycles(1);
            if (case_name == "div_stall_2us") div_stop = 1'b0;
            else release q;
            expect_cause_and_relock(8'h42, "stall");

        // Upsets with the band step on that relax within the wait after a
        // band step: the VCO 0.6 % fast for 1 or 3 us (vctrl below the lower
        // threshold), or a comparator pulse of 60 or 90 ns.
        end else if (case_name == "upset_low_1us" || case_name == "upset_low_3us"
                     || case_name == "above_pulse_60" || case_name == "below_pulse_90") begin
            expectation = $sformatf("lock falls at the threshold (STATUS 12), lock back in the band within %.0f us, no search_fail",
                                    RELOCK_US);
            start_and_lock(1'b1);
            held_band  = band;
            step_time  = $realtime;
            band_steps = 0;
            if (case_name.substr(0, 5) == "upset_") begin
                f_scale = 1.006;
                run_us(case_name == "upset_low_1us" ? 1.0 : 3.0);
                f_scale = 1.0;
            end else begin
                @(posedge ref_clk);
                #(0.25 * period * 1e12);
                if (case_name == "above_pulse_60") begin
                    force above = 1'b1;
                    #60000;
                    release above;
                end else begin
                    force below = 1'b1;
                    #90000;
                    release below;
                end
            end
            expect_cause_and_relock(8'h12, "upset");

        // One extra reference pulse in lock with the band step on
        end else if (case_name == "extra_edge") begin
            expectation = $sformatf("reference-lost bit clear, lock in the band within %.0f us", RELOCK_US);
            start_and_lock(1'b1);
            held_band  = band;
            step_time  = $realtime;
            band_steps = 0;
            @(negedge ref_clk);
            extra_pulse = 1'b1;
            cycles(4);
            read_reg(3'd2, data);
            expect_true(!data[5], $sformatf("STATUS %02h after the pulse", data));
            seen_what = $sformatf("STATUS %02h", data);
            write_reg(3'd2, 8'hff);
            expect_relock(held_band, RELOCK_US);
            read_reg(3'd2, data);
            expect_true(!data[5], $sformatf("STATUS %02h at the end", data));
            verdict($sformatf("%s after the pulse, %s", seen_what, relock_summary()));

        // Override enable written during the search. It takes effect at
        // the next start: the search runs on and locks, and a restart then
        // takes the override band without a search.
        end else if (case_name == "override_search") begin
            expectation = "lock after the search with STATUS 01, band 20 without a search after a restart";
            start();
            write_reg(3'd1, 8'd20);
            run_us(3.0);
            expect_true(dut.searching, "search not running");
            write_reg(3'd0, 8'h02);
            wait_lock();
            expect_true(lock_time >= 0, "no lock after the search");
            cycles(2 * WINDOW);
            read_reg(3'd2, data);
            expect_true(data == 8'h01, $sformatf("STATUS %02h after the search", data));
            held_band = band;
            write_reg(3'd0, 8'h03);
            searching_seen = 0;
            run_us(12.0);
            expect_true(band == 20 && searching_seen == 0, $sformatf("band %0d, search ran %0d times", band, searching_seen));
            verdict($sformatf("lock in band %0d after the search, band %0d after the restart", held_band, band));

        // A reference gap whose last rising edge is edge K after the end of
        // search window W (K below zero: before it). Window 7 is the
        // neighbour check, whose end enters the alignment step.
        end else if (case_name.substr(0, 4) == "gap_w") begin
            if ($sscanf(case_name, "gap_w%dk%d", gap_window, gap_offset) != 2 || gap_window < 1 || gap_window > 7)
                $fatal(1, "logic_tb: no window and offset in '%s'", case_name);
            gap_high = case_name.substr(case_name.len() - 5, case_name.len() - 1) == "_high";
            if (!$value$plusargs("gap_us=%f", gap_us)) gap_us = GAP_US;
            expectation = $sformatf({"after a %.1f us gap (held %s), lock in the band within %.0f us of the return, ",
                                     "reference-lost set if the divider ran through it, search never longer than %0d cycles"},
                                    gap_us, gap_high ? "high" : "low", RELOCK_US, dut.SEARCH_LIMIT);
            start();
            plan_gap(gap_window, gap_offset, gap_us);
            wait (return_time > 0);
            clear_watchers();
            release_time = return_time;
            wait_lock();
            run_us(1.0);
            expect_true(lock_time >= 0, "no lock after the return");
            expect_true(lock_after_release() <= RELOCK_US, "lock late");
            expect_true(band == 16 && !dut.search_fail, $sformatf("band %0d, search_fail %0b", band, dut.search_fail));
            // The watchdog is held with the divider, from the second
            // alignment edge on. While unlocked it needs four to five q3
            // cycles without a reference edge, so a gap under 100 ns is
            // not judged.
            if (gap_edge - align_edge > 0)
                expect_true(!dut.ref_lost, "reference lost set with the divider held");
            else if (gap_us >= 0.1)
                expect_true(dut.ref_lost, "reference lost not set");
            expect_true(search_longest <= dut.SEARCH_LIMIT, $sformatf("search held %0d cycles", search_longest));
            verdict($sformatf("last edge %0d cycles from the alignment entry, lock %.2f us after the return, longest search %0d cycles",
                              gap_edge - align_edge, lock_after_release(), search_longest));

        // The reference stops for 60 ns every 50 cycles from the start of
        // the search, so no window can end
        end else if (case_name == "ref_chatter") begin
            expectation = $sformatf("search_fail after two retries within %0d cycles, search never longer than %0d cycles",
                                    CHATTER_CYCLES, dut.SEARCH_LIMIT);
            start();
            wait (dut.searching);
            step_time = $realtime;
            gap_high  = 1'b0;
            windows_before = ref_edges;
            while (!dut.search_fail && ref_edges - windows_before < CHATTER_CYCLES) begin
                cycles(50);
                @(negedge ref_clk);
                gap_ps = 60000.0;
            end
            expect_true(dut.search_fail, "no search_fail");
            expect_true(search_longest <= dut.SEARCH_LIMIT, $sformatf("search held %0d cycles", search_longest));
            expect_true(lock_rises == 0, "lock asserted");
            read_reg(3'd2, data);
            expect_true(data[7] && data[2], $sformatf("STATUS %02h at the end", data));
            verdict($sformatf("search_fail %0d cycles after the search started, longest search %0d cycles",
                              ref_edges - windows_before, search_longest));

        // The reference stops after lock, low or high. The lock pin must fall
        // within FALL_PERIODS periods of the last reference edge, and vctrl
        // leaves the window during the gap, so the window assertions up to
        // the fall are expected. The reference returns at its frequency.
        end else if (case_name == "ref_gap_short" || case_name == "ref_gap_long" || case_name == "ref_gap_high") begin
            gap_us = case_name == "ref_gap_short" ? 0.1 : case_name == "ref_gap_long" ? 20.0 : 2.0;
            seen_what = case_name == "ref_gap_high" ? "high" : "low";
            expectation = $sformatf({"lock pin low within %0d periods of the last edge before a %.1f us gap (held %s), ",
                                     "lock lost and reference lost set, lock again no sooner than %.1f us after the return"},
                                    FALL_PERIODS, gap_us, seen_what, WAIT_US);
            start();
            held_band = -1;
            wait_lock();
            expect_true(lock_time >= 0, "no lock");
            held_band = band;
            run_us(1.0);
            @(negedge ref_clk);
            gap_high = case_name == "ref_gap_high";
            gap_ps   = gap_us * US;
            wait (return_time > 0);
            window_expected = model.window_failures;
            expect_true(lock_falls == 1 && drop_time > stop_time && drop_time < return_time
                        && drop_time - stop_time <= FALL_PERIODS * period * 1e12,
                        $sformatf("lock pin fell %.1f ns after the last edge", (drop_time - stop_time) * 1e-3));
            step_time = drop_time;
            clear_watchers();
            release_time = return_time;
            cycles(3);
            wait_lock();
            expect_true(lock_time >= 0, "no lock after the return");
            expect_true(lock_time - return_time >= WAIT_US * US, "lock back before the wait");
            read_reg(3'd2, data);
            expect_true(data[5] && data[1] && data[0] && !data[4] && !data[6], $sformatf("STATUS %02h after the return", data));
            write_reg(3'd2, 8'h22);
            read_reg(3'd2, data);
            expect_true(data == 8'h01, $sformatf("STATUS %02h after clearing", data));
            run_us(2.0);
            expect_true(lock && lock_falls == 0, "lock dropped after the return");
            expect_true(band == held_band && searching_seen == 0, $sformatf("band %0d after the return", band));
            verdict($sformatf({"lock pin fell %.1f ns after the last edge, back %.2f us after the return, band %0d, ",
                               "%0d window assertions in the gap"},
                              (step_time - stop_time) * 1e-3, lock_after_release(), band, window_expected));

        // The reference returns 1 % off after a 2 us loss. The band is
        // confirmed again and the loop locks in a band that holds the new
        // frequency, or search_fail is raised.
        end else if (case_name == "ref_return_fast" || case_name == "ref_return_slow") begin
            scale = case_name == "ref_return_fast" ? 1.01 : 1.0 / 1.01;
            expectation = $sformatf({"after a 2 us loss and a return %s by 1 %%: lock within 23 us in a band that ",
                                     "holds it inside the thresholds, or search_fail; lock never held outside the window"},
                                    scale > 1.0 ? "fast" : "slow");
            start();
            wait_lock();
            expect_true(lock_time >= 0, "no lock");
            held_band = band;
            run_us(1.0);
            @(negedge ref_clk);
            gap_ps = 2.0 * US;
            #1;
            period = period / scale;
            wait (return_time > 0);
            clear_watchers();
            release_time = return_time;
            fork
                wait (lock || dut.search_fail);
                run_us(23.0);
            join_any
            disable fork;
            run_us(1.0);
            expect_true((lock && holds_reference(band) && vctrl_inside()) || (dut.search_fail && !lock),
                        $sformatf("neither lock nor search_fail 23 us after the return, band %0d", band));
            expect_window_kept();
            read_reg(3'd2, data);
            expect_true(data[5], $sformatf("STATUS %02h after the return", data));
            if (lock_time >= 0) seen_what = $sformatf("lock %.2f us after the return", lock_after_release());
            else                seen_what = dut.search_fail ? "search_fail" : "no lock";
            verdict($sformatf("%s, band %0d to %0d, %s", seen_what, held_band, band, window_summary()));

        // band override out of reach
        end else if (case_name == "override_far" || case_name == "override_near") begin
            expected_band = (case_name == "override_far") ? 24 : 18;
            expectation = $sformatf("band %0d, no search, no lock", expected_band);
            start();
            write_reg(3'd1, 8'(expected_band));
            write_reg(3'd0, 8'h02);
            run_us(LOCK_LIMIT_US + 5.0);
            expect_true(band == expected_band, $sformatf("band %0d, not %0d", band, expected_band));
            expect_true(searching_seen == 0, "search ran");
            expect_true(lock_rises == 0, $sformatf("lock asserted %0d times", lock_rises));
            verdict($sformatf("band %0d, lock asserted %0d times, vctrl %.3f V", band, lock_rises, vctrl));

        // reference 0.1 % fast after lock, within the band's reach
        end else if (case_name == "ref_step") begin
            expectation = "lock held through a 0.1 % reference step";
            start();
            wait_lock();
            expect_true(lock_time >= 0, "no lock");
            run_us(1.0);
            @(posedge ref_clk);
            period = period / 1.001;
            run_us(6.0);
            expect_true(lock && lock_falls == 0, "lock dropped");
            expect_true(!dut.lock_lost, "lock lost set");
            verdict($sformatf("%s, reference stepped 0.1 %%", lock_summary()));

        // Bands drift slowly after lock until 4.0 GHz needs 0.795 V in band
        // 16, beyond the upper threshold and inside the window. Lock falls
        // once the comparator has held its decision, and STATUS says why.
        // Without the band step the band is kept and lock returns when the
        // drift goes back; with it the band steps to 15 and the loop locks
        // again there.
        end else if (case_name == "drift_hold" || case_name == "drift_step") begin
            expected_band = case_name == "drift_hold" ? 16 : 15;
            expectation = case_name == "drift_hold"
                          ? "lock falls within 8 periods of the comparator's decision, window bit set, band 16, lock back after the drift returns"
                          : "lock falls within 8 periods of the comparator's decision, window bit set, band stepped to 15, lock again inside the thresholds";
            start_and_lock(case_name == "drift_step");
            read_reg(3'd2, data);
            expect_true(data == 8'h01, $sformatf("STATUS %02h before the drift", data));
            decision_time = -1.0;
            scale = model.core.frequency_at(16, model.core.v_preset) / model.core.frequency_at(16, 0.795);
            for (int k = 1; k <= 200; k++) begin
                f_scale = 1.0 + (scale - 1.0) * k / 200.0;
                run_us(0.1);
            end
            run_us(6.0);
            expect_true(first_drop > 0 && decision_time > 0 && first_drop - decision_time <= 8 * period * 1e12,
                        $sformatf("lock fell %.1f ns after the decision", (first_drop - decision_time) * 1e-3));
            expect_true(band == expected_band, $sformatf("band %0d, not %0d", band, expected_band));
            expect_window_kept();
            read_reg(3'd2, data);
            if (case_name == "drift_hold") begin
                expect_true(data == 8'h12, $sformatf("STATUS %02h after the drift", data));
                expect_true(!lock, "lock with vctrl beyond the threshold");
                write_reg(3'd2, 8'h12);
                for (int k = 99; k >= 0; k--) begin
                    f_scale = 1.0 + (scale - 1.0) * k / 100.0;
                    run_us(0.05);
                end
                run_us(4.0);
                expect_true(lock && vctrl_inside(), "no lock after the drift went back");
                read_reg(3'd2, data);
                expect_true(data == 8'h01, $sformatf("STATUS %02h after the drift went back", data));
            end else begin
                expect_true(data == 8'h13, $sformatf("STATUS %02h after the drift", data));
                expect_true(lock && vctrl_inside(), "no lock inside the thresholds after the step");
            end
            verdict($sformatf("lock fell %.1f ns after the decision, band %0d, %0d lock drops, vctrl %.3f V at the end",
                              (first_drop - decision_time) * 1e-3, band, lock_falls, vctrl));

        // The reference drifts 1 % fast over 10 us after lock. Without the
        // band step lock falls as vctrl leaves the thresholds and stays low;
        // with it the band follows and the loop locks again.
        end else if (case_name == "ref_drift" || case_name == "ref_drift_step") begin
            expectation = case_name == "ref_drift"
                          ? "lock falls, window bit set, lock never held outside the window, no lock at the end"
                          : "lock never held outside the window, lock at the end in a band that holds the reference";
            start_and_lock(case_name == "ref_drift_step");
            held_band = band;
            phase = period;
            for (int k = 1; k <= 100; k++) begin
                period = phase / (1.0 + 0.01 * k / 100.0);
                run_us(0.1);
            end
            run_us(10.0);
            expect_window_fall("after the drift");
            if (case_name == "ref_drift")
                expect_true(!lock && band == held_band, $sformatf("lock %0b in band %0d at the end", lock, band));
            else
                expect_true(lock && holds_reference(band) && vctrl_inside(), $sformatf("no lock at the end, band %0d", band));
            verdict($sformatf("band %0d to %0d, %0d lock drops, lock %0b at the end, %s",
                              held_band, band, lock_falls, lock, window_summary()));

        // The supply ramps from 1.26 to 1.14 V at 50 mV in 10 us after lock.
        // The monitor's thresholds hold still, and the oscillator is pushed
        // with the supply (an assumed 5 % per volt, a test figure), which
        // carries vctrl 0.3 V up and beyond the window.
        end else if (case_name == "supply_ramp") begin
            expectation = "lock falls, window bit set, lock never held outside the window";
            f_scale = 1.0 + PUSH_PER_V * (1.26 - model.core.vdd);
            start_and_lock(1'b0);
            seen_what = $sformatf("vctrl %.3f V at 1.26 V", vctrl);
            for (int k = 1; k <= 240; k++) begin
                f_scale = 1.0 + PUSH_PER_V * (1.26 - 0.0005 * k - model.core.vdd);
                run_us(0.1);
            end
            run_us(4.0);
            expect_window_fall("after the ramp");
            expect_true(!lock, "lock at 1.14 V with vctrl beyond the threshold");
            verdict($sformatf("band %0d, %0d lock drops, %s, vctrl %.3f V at 1.14 V, %s",
                              band, lock_falls, seen_what, vctrl, window_summary()));

        // Band step enabled in band 31 as 4.0 GHz drifts below its reach:
        // there is no band below, lock falls and search_fail is raised.
        end else if (case_name == "step_at_end") begin
            expectation = "lock falls, no band beyond 31, search_fail, lock never held outside the window";
            start_and_lock(1'b1);
            expect_true(band == 31, $sformatf("lock in band %0d, not 31", band));
            for (int k = 1; k <= 100; k++) begin
                f_scale = 1.0 + 0.004 * k / 100.0;
                run_us(0.1);
            end
            run_us(6.0);
            expect_window_kept();
            expect_true(!lock && band == 31 && dut.search_fail, $sformatf("lock %0b, band %0d, search_fail %0b",
                                                                    lock, band, dut.search_fail));
            verdict($sformatf("band %0d, search_fail %0b, %s", band, dut.search_fail, window_summary()));

        // Least overlap at slow: 4.0 GHz drifts in lock until band 18 needs
        // 0.795 V, beyond the upper threshold. The step to band 17 lands
        // near 0.44 V, inside, since the thresholds lie further apart than
        // one band step.
        end else if (case_name == "step_lands_beyond") begin
            expectation = "lock never held outside the window, band stepped to 17, lock inside the thresholds";
            start_and_lock(1'b1);
            expect_true(band == 18, $sformatf("lock in band %0d, not 18", band));
            scale = model.core.frequency_at(18, vctrl) / model.core.frequency_at(18, 0.795);
            for (int k = 1; k <= 50; k++) begin
                f_scale = 1.0 + (scale - 1.0) * k / 50.0;
                run_us(0.1);
            end
            run_us(12.0);
            expect_window_kept();
            expect_true(lock && band == 17 && vctrl_inside(),
                        $sformatf("lock %0b in band %0d, search_fail %0b, vctrl %.3f V", lock, band, dut.search_fail, vctrl));
            verdict($sformatf("band %0d, lock %0b, search_fail %0b, vctrl %.3f V, %s",
                              band, lock, dut.search_fail, vctrl, window_summary()));

        // A single 6 ns pulse on the upper comparator's output in lock, band
        // step enabled
        end else if (case_name == "above_pulse") begin
            expectation = "band 16 and lock held, STATUS 01";
            start_and_lock(1'b1);
            @(posedge ref_clk);
            #(0.25 * period * 1e12);
            force above = 1'b1;
            #6000;
            release above;
            run_us(5.0);
            expect_true(band == 16, $sformatf("band %0d", band));
            expect_true(lock && lock_falls == 0, "lock dropped");
            read_reg(3'd2, data);
            expect_true(data == 8'h01, $sformatf("STATUS %02h", data));
            verdict(lock_summary());

        // band held by override, 4.0 GHz drifts 0.15 % beyond its reach
        end else if (case_name == "drift_beyond") begin
            expectation = "lock lost within four windows, no new lock";
            start();
            write_reg(3'd0, 8'h02);
            wait_lock();
            expect_true(lock_time >= 0, "no lock");
            run_us(1.0);
            // the band's top at vdd, relative to its preset point
            scale = model.core.frequency_at(band, model.core.vdd) / model.core.frequency_at(band, 0.575);
            expect_true(model.window_failures == 0, "window assertion before the drift");
            step_time = $realtime;
            f_scale   = 1.0 / (scale * 1.0015);
            run_us(4 * WINDOW * period * 1e6 + 0.1);

            // vctrl may leave the window before the loss is seen, and those
            // assertions are expected
            window_expected = model.window_failures;
            expect_true(!lock && lock_falls >= 1
                        && drop_time - step_time <= 4 * WINDOW * period * 1e12,
                        "loss of lock not reported within four windows");
            read_reg(3'd2, data);
            expect_true(data[1] && !data[0], $sformatf("STATUS %02h after the loss", data));
            write_reg(3'd2, 8'h02);
            read_reg(3'd2, data);
            expect_true(!data[1], $sformatf("STATUS %02h after clearing lock lost", data));
            run_us(3.0);
            expect_true(lock_rises == 1, "lock asserted again");
            verdict($sformatf("lock lost %.2f us after the drift, %0d window assertions before it",
                              drop_time > 0 ? (drop_time - step_time) / US : -1.0, window_expected));

        // reset during the band search or in lock
        end else if (case_name == "reset_search" || case_name == "reset_lock") begin
            expectation = "reset values at once, lock in band 16 after the second release";
            start();
            if (case_name == "reset_search") begin
                run_us(4.0);
                expect_true(dut.searching, "search not running");
            end else begin
                wait_lock();
                expect_true(lock_time >= 0, "no lock before the reset");
                run_us(1.0);
            end
            #(0.37 * period * 1e12);
            rst_n = 1'b0;
            #1;
            expect_true(!bias_en && !vco_en && div_rst && preset && band == 16 && trim == 2'b00
                        && !lock && reg_rdata == 8'h00, "outputs not at reset values");
            cycles(5);
            clear_watchers();
            #(0.3 * period * 1e12);
            rst_n        = 1'b1;
            release_time = $realtime;
            wait_lock();
            run_us(1.0);
            expect_true(lock_time >= 0, "no lock after the second release");
            expect_true(band == 16, $sformatf("band %0d", band));
            verdict(lock_summary());

        // pump trim changes in lock
        end else if (case_name == "trim_lock") begin
            expectation = "lock held through trims 01, 10, 11, 00";
            start();
            wait_lock();
            expect_true(lock_time >= 0, "no lock");
            for (int code = 1; code <= 4; code++) begin
                run_us(1.5);
                write_reg(3'd0, 8'((code % 4) << 2));
                cycles(2);
                expect_true(trim == 2'(code % 4), $sformatf("trim %b", trim));
            end
            run_us(1.5);
            expect_true(lock && lock_falls == 0, "lock dropped");
            verdict($sformatf("%s, trim 01, 10, 11, 00", lock_summary()));

        // register map
        end else if (case_name == "registers") begin
            expectation = "reset values, masks, W1C and restart";
            start();
            read_reg(3'd0, data); expect_true(data == 8'h00, $sformatf("CTRL %02h at reset", data));
            read_reg(3'd1, data); expect_true(data == 8'h10, $sformatf("BAND_OVR %02h at reset", data));
            read_reg(3'd2, data); expect_true(data == 8'h00, $sformatf("STATUS %02h at reset", data));
            read_reg(3'd3, data); expect_true(data == 8'h10, $sformatf("BAND %02h at reset", data));
            read_reg(3'd4, data); expect_true(data == 8'h00, $sformatf("FREQ_ERR %02h at reset", data));
            read_reg(3'd7, data); expect_true(data == 8'h00, $sformatf("address 7 reads %02h", data));
            expect_true(trim == 2'b00, $sformatf("trim %b at reset", trim));

            write_reg(3'd1, 8'hff);
            read_reg(3'd1, data); expect_true(data == 8'h1f, $sformatf("BAND_OVR %02h after ff", data));
            write_reg(3'd1, 8'h10);
            write_reg(3'd3, 8'h05);
            read_reg(3'd3, data); expect_true(data == 8'h10, $sformatf("BAND %02h after a write", data));
            write_reg(3'd2, 8'hff);
            read_reg(3'd2, data); expect_true(data == 8'h00, $sformatf("STATUS %02h after ff", data));
            write_reg(3'd0, 8'hfc);
            read_reg(3'd0, data); expect_true(data == 8'h1c, $sformatf("CTRL %02h after fc", data));
            expect_true(trim == 2'b11, $sformatf("trim %b after fc", trim));
            write_reg(3'd0, 8'h00);
            read_reg(3'd0, data); expect_true(data == 8'h00, $sformatf("CTRL %02h after 00", data));

            run_us(3.0);
            read_reg(3'd2, data); expect_true(data == 8'h08, $sformatf("STATUS %02h while searching", data));
            wait_lock();
            expect_true(lock_time >= 0, "no lock");
            cycles(2 * WINDOW);
            read_reg(3'd2, data); expect_true(data == 8'h01, $sformatf("STATUS %02h in lock", data));
            read_reg(3'd3, data); expect_true(data == 8'(band), $sformatf("BAND %02h in lock", data));
            read_reg(3'd4, data);
            expect_true($signed(data) >= -1 && $signed(data) <= 1, $sformatf("FREQ_ERR %02h in lock", data));

            // restart: lock falls without lock lost, then comes back
            write_reg(3'd0, 8'h01);
            read_reg(3'd0, data); expect_true(data == 8'h00, $sformatf("CTRL %02h after restart", data));
            cycles(4);
            expect_true(!lock && preset && div_rst, "restart did not reset the loop");
            read_reg(3'd2, data); expect_true(data == 8'h00, $sformatf("STATUS %02h after restart", data));
            release_time = $realtime;
            lock_time    = -1.0;
            wait_lock();
            expect_true(lock_time >= 0, "no lock after restart");
            verdict($sformatf("%s", lock_summary()));

        end else begin
            $fatal(1, "logic_tb: unknown case '%s'", case_name);
        end
    end

endmodule
