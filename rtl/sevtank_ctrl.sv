// ============================================================================
// sevtank_ctrl.sv      start-up, band search, lock detector, registers
// ============================================================================

`timescale 1ps/1fs

module sevtank_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] q,
    input  logic       above,
    input  logic       below,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       mon_en,
    output logic       vco_en,
    output logic       div_rst,
    output logic       preset,
    output logic [4:0] band,
    output logic [1:0] trim,
    output logic       lock
);

    // ------------------------------------------------------------------------
    // Timing, in reference cycles
    // ------------------------------------------------------------------------
    // The preset wait also covers the bias start-up, which comes before the
    // preset divider can settle C1, so it is twice the 0.25 us settling time.
    localparam int PRESET_CYCLES    = 64;
    localparam int AMPLITUDE_CYCLES = 32;
    localparam int SETTLE_CYCLES    = 8;
    localparam int SEARCH_CYCLES    = 64;
    localparam int CHECK_CYCLES     = 256;
    localparam int ALIGN_CYCLES     = 8;
    localparam int LOCK_CYCLES      = 64;
    localparam int LOCK_WINDOWS     = 4;

    // The waits cover the slowest settling of the model to 10 ps after the
    // release (1.56 us) and after a band step taken with vctrl at a rail
    // (3.19 us), both at the slow corner. A reference gap leaves vctrl at a
    // rail as well, so its return takes the longer wait. The window monitor
    // is off during every wait and reads vctrl afresh at its end.
    localparam int WAIT_CYCLES      = 200;
    localparam int STEP_WAIT_CYCLES = 424;

    // Band steps of the closed-loop confirmation. A reference that returns
    // 1 % off needs two to three steps.
    localparam int CONFIRM_STEPS    = 4;

    // Consecutive comparator samples beyond a threshold before lock falls,
    // and before a band step. A single sample (a glitch, or a decision
    // taken with the input at the threshold) does neither.
    localparam int DROP_SAMPLES     = 4;
    localparam int STEP_SAMPLES     = 8;

    // Cycles of mon_en before the comparator states count. The first
    // decision comes at the falling edge after the enable and takes two
    // synchroniser stages, and two more cycles let the comparators start
    // from idle.
    localparam int READ_CYCLES      = 4;

    // q3 cycles without a reference edge before the reference counts as
    // lost while unlocked. During the search q3 may run up to 10 % faster
    // than the reference, and then a q3 cycle without a reference edge
    // comes every ten cycles or so. In lock q3 and the reference are one
    // frequency, and the first q3 cycle without a reference edge counts.
    localparam int WATCHDOG_CYCLES  = 4;

    // Reference cycles without a q3 rise seen before the divider counts as
    // stalled. A running q3 rises in nearly every reference cycle, and its
    // first rise after the release is seen within five. A stall in lock
    // is then seen some 90 ns after the last q3 rise, before vctrl, which
    // reaches a rail within a few nanoseconds, has crossed a threshold
    // through the monitor's lag.
    localparam int STALL_CYCLES     = 8;

    // Ways out. The search, from the divider's release to the loop's, is
    // retried from the preset when it has not ended after SEARCH_LIMIT
    // reference cycles (a window restarts after each reference loss), and
    // so is the run step after QUIET_WINDOWS lock windows without a q3
    // rise. The third attempt that does not end raises search_fail.
    localparam int SEARCH_LIMIT     = 2048;
    localparam int QUIET_WINDOWS    = 8;
    localparam int RETRY_LIMIT      = 2;

    localparam logic [4:0] BAND_START = 5'd16;

    typedef enum logic [2:0] {
        PRESET, AMPLITUDE, SEARCH, CHECK_CHOSEN, CHECK_NEIGHBOUR, ALIGN, RUN, FAIL
    } step_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // ------------------------------------------------------------------------
    // Feedback sampling
    // ------------------------------------------------------------------------
    // q changes one bit at a time, so each bit gets its own synchroniser and
    // the sampled word is always a Johnson state next to the true one.
    logic [3:0] q_meta, q_sync;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            q_meta <= 4'b1111;
            q_sync <= 4'b1111;
        end else begin
            q_meta <= q;
            q_sync <= q_meta;
        end

    // divider activity
    logic       fb_toggle;
    logic [2:0] toggle_pipe;
    logic       toggled;

    always_ff @(posedge q[3] or negedge reset_n)
        if (!reset_n) fb_toggle <= 1'b0;
        else          fb_toggle <= ~fb_toggle;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) toggle_pipe <= 3'b000;
        else          toggle_pipe <= {toggle_pipe[1:0], fb_toggle};

    assign toggled = toggle_pipe[2] ^ toggle_pipe[1];

    // Reference cycles since the latest q3 toggle, saturating. The count
    // starts again when the divider is freed, whose first q3 rise comes
    // one reference cycle later.
    logic [6:0] quiet;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n)                quiet <= '0;
        else if (toggled || div_rst) quiet <= '0;
        else if (quiet != 7'h7f)     quiet <= quiet + 7'd1;

    // Johnson state to phase in eighths
    function automatic logic [2:0] johnson_phase(input logic [3:0] state);
        case ({state[0], state[1], state[2], state[3]})
            4'b0000: return 3'd0;
            4'b1000: return 3'd1;
            4'b1100: return 3'd2;
            4'b1110: return 3'd3;
            4'b1111: return 3'd4;
            4'b0111: return 3'd5;
            4'b0011: return 3'd6;
            4'b0001: return 3'd7;
            default: return 3'd0;
        endcase
    endfunction

    logic [2:0]        phase, phase_last, phase_delta;
    logic signed [3:0] phase_step;

    assign phase       = johnson_phase(q_sync);
    assign phase_delta = phase - phase_last;
    assign phase_step  = {phase_delta[2], phase_delta};

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) phase_last <= 3'd4;
        else          phase_last <= phase;

    // q3 rises with the reference edge in lock, so the sampled state is the
    // one before or after that rise
    logic phase_aligned;
    assign phase_aligned = (phase == 3'd3) || (phase == 3'd4);

    // ------------------------------------------------------------------------
    // Window monitor
    // ------------------------------------------------------------------------
    // The thresholds are the lock window: lock is held only while vctrl is
    // between them. Each comparator state counts only once it has held for
    // a number of consecutive samples.
    //
    // mon_en is low during every settling wait and rises when the wait has
    // passed, so the comparators' hysteresis starts from a settled vctrl:
    // an overshoot during the wait latches nothing. The states count from
    // READ_CYCLES after the enable, and the monitor stays enabled in lock.
    logic [1:0] above_pipe, below_pipe;
    logic [2:0] monitor_age;
    logic       monitor_read;
    logic       vctrl_high, vctrl_low, in_window;
    logic [3:0] high_run, low_run, inside_run;
    logic       high_drop, low_drop, beyond_drop, high_step, low_step, inside_held;

    function automatic logic [3:0] run_count(input logic state, input logic [3:0] count);
        if (!state)                         return 4'd0;
        else if (count == 4'(STEP_SAMPLES)) return count;
        else                                return count + 4'd1;
    endfunction

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            above_pipe  <= 2'b00;
            below_pipe  <= 2'b00;
            monitor_age <= '0;
            high_run    <= '0;
            low_run     <= '0;
            inside_run  <= '0;
        end else begin
            above_pipe  <= {above_pipe[0], above};
            below_pipe  <= {below_pipe[0], below};
            monitor_age <= !mon_en ? 3'd0 : monitor_read ? monitor_age : monitor_age + 3'd1;
            high_run    <= run_count(monitor_read && vctrl_high, high_run);
            low_run     <= run_count(monitor_read && vctrl_low, low_run);
            inside_run  <= run_count(monitor_read && in_window, inside_run);
        end

    assign monitor_read = monitor_age == 3'(READ_CYCLES);

    assign vctrl_high  = above_pipe[1];
    assign vctrl_low   = below_pipe[1];
    assign in_window   = !vctrl_high && !vctrl_low;
    assign high_drop   = high_run >= 4'(DROP_SAMPLES);
    assign low_drop    = low_run >= 4'(DROP_SAMPLES);
    assign beyond_drop = high_drop || low_drop;
    assign high_step   = high_run == 4'(STEP_SAMPLES);
    assign low_step    = low_run == 4'(STEP_SAMPLES);
    assign inside_held = inside_run == 4'(STEP_SAMPLES);

    // ------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------
    // A Gray count of reference edges is sampled on the falling q3 edge,
    // half a cycle away from the reference edge it follows in lock, so an
    // extra reference edge still reads as a change. In lock the first
    // falling q3 edge that finds no change sets the timeout, 24 ns after
    // the falling q3 edge that took in the last one, so the lock pin falls
    // 28 ns after the last rising reference edge.
    //
    // The watchdog is held clear while the divider is held or stalled,
    // since it then has no clock and its samples go stale. The clear is
    // taken from a register in the reference domain, so it asserts while
    // the reference runs even with q3 frozen, and is released through two
    // q3 stages. After the release three samples are taken before any is
    // judged.
    logic [1:0] ref_gray;
    logic       stalled, watch_clear;
    logic [1:0] watch_arm;
    logic       watch_armed;
    logic [1:0] gray_meta, gray_sync, gray_last;
    logic [1:0] fill;
    logic [2:0] idle;
    logic [1:0] locked_q3;
    logic       timeout, locked;

    assign stalled = quiet >= 7'(STALL_CYCLES);

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) ref_gray <= 2'b00;
        else          ref_gray <= {ref_gray[0], ~ref_gray[1]};

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) watch_clear <= 1'b1;
        else          watch_clear <= div_rst || stalled;

    always_ff @(negedge q[3] or posedge watch_clear)
        if (watch_clear) watch_arm <= 2'b00;
        else             watch_arm <= {watch_arm[0], 1'b1};

    assign watch_armed = watch_arm[1];

    always_ff @(negedge q[3] or negedge watch_armed)
        if (!watch_armed) begin
            gray_meta <= 2'b00;
            gray_sync <= 2'b00;
            gray_last <= 2'b00;
            fill      <= 2'b00;
            locked_q3 <= 2'b00;
            idle      <= '0;
            timeout   <= 1'b0;
        end else begin
            gray_meta <= ref_gray;
            gray_sync <= gray_meta;
            gray_last <= gray_sync;
            locked_q3 <= {locked_q3[0], locked};
            if (fill != 2'd3) begin
                fill <= fill + 2'd1;
            end else if (gray_sync != gray_last) begin
                idle    <= '0;
                timeout <= 1'b0;
            end else if (locked_q3[1] || idle == 3'(WATCHDOG_CYCLES)) begin
                timeout <= 1'b1;
            end else begin
                idle <= idle + 3'd1;
            end
        end

    // The flag is set at once by the timeout (or by reset) and released on
    // the reference only after the timeout has been seen low through two
    // stages. Its release therefore comes with a stable input and cannot go
    // metastable.
    logic       lost_set, ref_missing;
    logic [1:0] timeout_pipe, missing_pipe;
    logic       ref_lost_now;

    assign lost_set = timeout || !reset_n;

    always_ff @(posedge ref_clk or posedge lost_set)
        if (lost_set) timeout_pipe <= 2'b11;
        else          timeout_pipe <= {timeout_pipe[0], timeout};

    always_ff @(posedge ref_clk or posedge lost_set)
        if (lost_set)             ref_missing <= 1'b1;
        else if (!timeout_pipe[1]) ref_missing <= 1'b0;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) missing_pipe <= 2'b11;
        else          missing_pipe <= {missing_pipe[0], ref_missing};

    assign ref_lost_now = missing_pipe[1];

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic       restart, override_en, override_active, step_en;
    logic [4:0] band_override;
    logic       lock_lost, search_fail, searching, crossed, ref_lost, phase_lost, retried;
    logic [7:0] freq_err;
    logic       write_ctrl, write_band_override, write_status;

    assign lock = locked && !ref_missing;

    assign write_ctrl          = reg_we && reg_addr == 3'd0;
    assign write_band_override = reg_we && reg_addr == 3'd1;
    assign write_status        = reg_we && reg_addr == 3'd2;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            restart       <= 1'b0;
            override_en   <= 1'b0;
            trim          <= 2'b00;
            step_en       <= 1'b0;
            band_override <= BAND_START;
        end else begin
            restart <= write_ctrl && reg_wdata[0];
            if (write_ctrl) begin
                override_en <= reg_wdata[1];
                trim        <= reg_wdata[3:2];
                step_en     <= reg_wdata[4];
            end
            if (write_band_override)
                band_override <= reg_wdata[4:0];
        end

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) reg_rdata <= 8'h00;
        else case (reg_addr)
            3'd0:    reg_rdata <= {3'h0, step_en, trim, override_en, restart};
            3'd1:    reg_rdata <= {3'h0, band_override};
            3'd2:    reg_rdata <= {retried, phase_lost, ref_lost, crossed, searching, search_fail, lock_lost, lock};
            3'd3:    reg_rdata <= {3'h0, band};
            3'd4:    reg_rdata <= freq_err;
            default: reg_rdata <= 8'h00;
        endcase

    // ------------------------------------------------------------------------
    // Frequency windows
    // ------------------------------------------------------------------------
    step_t              step;
    logic [8:0]         count;
    logic signed [11:0] window_sum, sum_next;
    logic               toggle_seen, toggle_next;
    logic               window_end, measuring;
    logic [2:0]         bit_index;
    int unsigned        window_cycles;

    always_comb begin
        case (step)
            SEARCH:                        window_cycles = SETTLE_CYCLES + SEARCH_CYCLES;
            CHECK_CHOSEN, CHECK_NEIGHBOUR: window_cycles = SETTLE_CYCLES + CHECK_CYCLES;
            default:                       window_cycles = LOCK_CYCLES;
        endcase
    end

    assign measuring   = (step == RUN)
                         || ((step == SEARCH || step == CHECK_CHOSEN || step == CHECK_NEIGHBOUR)
                             && count >= SETTLE_CYCLES);
    assign window_end  = (int'(count) == window_cycles - 1);
    assign sum_next    = window_sum + phase_step;
    assign toggle_next = toggle_seen || toggled;

    function automatic logic [7:0] saturate(input logic signed [11:0] value);
        if (value > 12'sd127)       return 8'h7f;
        else if (value < -12'sd128) return 8'h80;
        else                        return value[7:0];
    endfunction

    function automatic logic [11:0] magnitude(input logic signed [11:0] value);
        return value < 0 ? -value : value;
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer and band search
    // ------------------------------------------------------------------------
    logic [4:0]         code, neighbour;
    logic signed [11:0] chosen_err;
    logic [4:0]         trial;
    logic [11:0]        chosen_mag, neighbour_mag, step_size;
    logic               keep_neighbour, beyond_end;
    logic [4:0]         kept;

    assign chosen_mag     = magnitude(chosen_err);
    assign neighbour_mag  = magnitude(sum_next);
    assign step_size      = magnitude(chosen_err - sum_next);
    assign keep_neighbour = neighbour_mag < chosen_mag;
    assign kept           = keep_neighbour ? neighbour : code;

    // the kept band is code 31 and still fast, or code 0 and still slow
    assign beyond_end     = (kept == 5'd31 && (keep_neighbour ? sum_next : chosen_err) > 0)
                            || (kept == 5'd0 && (keep_neighbour ? sum_next : chosen_err) < 0);

    always_comb begin
        trial = code;
        trial[bit_index] = sum_next > 0;
        if (bit_index != 3'd0)
            trial[bit_index - 3'd1] = 1'b1;
    end

    // lock detector state
    logic signed [9:0]  history [LOCK_WINDOWS];
    logic signed [11:0] movement;
    logic [2:0]         windows;
    logic               lock_next, lock_hold;

    assign movement = history[0] + history[1] + history[2] + history[3];
    assign lock_next = step == RUN && windows == 3'(LOCK_WINDOWS) && phase_aligned
                       && movement >= -12'sd1 && movement <= 12'sd1;

    // a stalled divider clears lock before vctrl can reach a threshold
    assign lock_hold = lock_next && !stalled;

    // Closed-loop confirmation. vctrl beyond a threshold in the monitor's
    // read after the wait steps the band one code toward the window: down
    // (less capacitance) for a high vctrl, up for a low one. The band steps
    // on until vctrl is inside. It fails when vctrl asks to go back to the
    // band it came from, as both neighbours have then been tried and
    // neither holds 4.0 GHz between the thresholds, when it asks for a code
    // beyond the bank, or after CONFIRM_STEPS steps. The way back to a band
    // that held lock is no reversal, once: an upset that has passed leaves
    // the new band beyond the other threshold, and that band is then
    // confirmed.
    logic [8:0]  wait_count;
    logic [2:0]  confirm_steps;
    logic [1:0]  last_step;          // 01 down, 10 up, 00 none yet
    logic        confirmed, settled, ask_down, ask_up, reversal, at_end;
    logic        lock_drop, window_drop, phase_drop;
    logic [4:0]  band_down, band_up, target, return_band;
    logic        return_armed, back_to_lock;
    logic [10:0] search_cycles;
    logic [3:0]  quiet_windows;
    logic [1:0]  retries;
    logic        search_over, run_quiet, retry;

    assign settled      = wait_count == 9'd0;
    assign band_down    = band - 5'd1;
    assign band_up      = band + 5'd1;
    assign ask_down     = high_step;
    assign ask_up       = low_step;
    assign target       = ask_down ? band_down : band_up;
    assign back_to_lock = return_armed && target == return_band;
    assign reversal     = ((ask_down && last_step == 2'b10) || (ask_up && last_step == 2'b01)) && !back_to_lock;
    assign at_end       = (ask_down && band == 5'd0) || (ask_up && band == 5'd31);

    // Window monitor enable, from the cycle after a wait has passed. A wait
    // that starts takes it low a cycle late, which is harmless because
    // nothing acts on the comparators before the wait has passed.
    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) mon_en <= 1'b0;
        else          mon_en <= step == RUN && settled;

    // why lock falls, one reason a cycle: the reference first, then the
    // phase conditions and a stalled divider, then the window
    assign lock_drop   = step == RUN && locked && (ref_lost_now || !lock_hold || beyond_drop);
    assign phase_drop  = lock_drop && !ref_lost_now && !lock_hold;
    assign window_drop = lock_drop && !ref_lost_now && lock_hold;

    // ways out of a search that does not end and a run without a divider
    assign search_over = searching && search_cycles == 11'(SEARCH_LIMIT - 1);
    assign run_quiet   = step == RUN && quiet_windows == 4'(QUIET_WINDOWS);
    assign retry       = search_over || run_quiet;

    always_ff @(posedge ref_clk or negedge reset_n)
        if (!reset_n) begin
            step            <= PRESET;
            count           <= '0;
            bias_en         <= 1'b0;
            vco_en          <= 1'b0;
            div_rst         <= 1'b1;
            preset          <= 1'b1;
            band            <= BAND_START;
            code            <= BAND_START;
            neighbour       <= BAND_START;
            bit_index       <= 3'd4;
            chosen_err      <= '0;
            window_sum      <= '0;
            toggle_seen     <= 1'b0;
            freq_err        <= '0;
            search_fail     <= 1'b0;
            searching       <= 1'b0;
            locked          <= 1'b0;
            lock_lost       <= 1'b0;
            crossed         <= 1'b0;
            ref_lost        <= 1'b0;
            phase_lost      <= 1'b0;
            retried         <= 1'b0;
            override_active <= 1'b0;
            windows         <= '0;
            wait_count      <= '0;
            confirm_steps   <= '0;
            last_step       <= 2'b00;
            confirmed       <= 1'b0;
            return_band     <= BAND_START;
            return_armed    <= 1'b0;
            search_cycles   <= '0;
            quiet_windows   <= '0;
            retries         <= '0;
            for (int i = 0; i < LOCK_WINDOWS; i++) history[i] <= '0;
        end else if (restart || (retry && retries != 2'(RETRY_LIMIT))) begin
            step          <= PRESET;
            count         <= '0;
            vco_en        <= 1'b0;
            div_rst       <= 1'b1;
            preset        <= 1'b1;
            band          <= BAND_START;
            window_sum    <= '0;
            toggle_seen   <= 1'b0;
            search_fail   <= 1'b0;
            searching     <= 1'b0;
            locked        <= 1'b0;
            windows       <= '0;
            quiet_windows <= '0;
            if (restart) begin
                retries <= '0;
            end else begin
                retries <= retries + 2'd1;
                retried <= 1'b1;
            end
        end else if (retry) begin
            step          <= FAIL;
            search_fail   <= 1'b1;
            searching     <= 1'b0;
            locked        <= 1'b0;
            quiet_windows <= '0;
        end else begin
            count <= count + 9'd1;
            if (!settled) wait_count <= wait_count - 9'd1;
            if (searching) search_cycles <= search_cycles + 11'd1;

            // window sums
            if (measuring) begin
                window_sum  <= window_end ? '0 : sum_next;
                toggle_seen <= window_end ? 1'b0 : toggle_next;
            end else begin
                window_sum  <= '0;
                toggle_seen <= 1'b0;
            end
            if (measuring && window_end)
                freq_err <= saturate(sum_next);

            // no search window may span a reference gap
            if (ref_lost_now && (step == SEARCH || step == CHECK_CHOSEN || step == CHECK_NEIGHBOUR))
                count <= '0;
            else case (step)
                PRESET: begin
                    bias_en <= 1'b1;
                    if (count == 9'(PRESET_CYCLES - 1)) begin
                        step   <= AMPLITUDE;
                        count  <= '0;
                        vco_en <= 1'b1;
                    end
                end

                // a band override written since the last start takes effect here
                AMPLITUDE:
                    if (count == 9'(AMPLITUDE_CYCLES - 1)) begin
                        count           <= '0;
                        override_active <= override_en;
                        if (override_en) begin
                            step <= ALIGN;
                            code <= band_override;
                            band <= band_override;
                        end else begin
                            step          <= SEARCH;
                            div_rst       <= 1'b0;
                            searching     <= 1'b1;
                            search_cycles <= '0;
                            code          <= BAND_START;
                            band          <= BAND_START;
                            bit_index     <= 3'd4;
                        end
                    end

                // binary search, most significant bit first
                SEARCH:
                    if (window_end) begin
                        count <= '0;
                        if (!toggle_next) begin
                            step        <= FAIL;
                            search_fail <= 1'b1;
                        end else begin
                            code <= trial;
                            band <= trial;
                            if (bit_index == 3'd0) step <= CHECK_CHOSEN;
                            else bit_index <= bit_index - 3'd1;
                        end
                    end

                // Chosen band, then its neighbour toward 4.0 GHz. At an end
                // of the bank with no neighbour that way, the closed-loop
                // confirmation decides, since the band may still hold
                // 4.0 GHz inside the window.
                CHECK_CHOSEN:
                    if (window_end) begin
                        count      <= '0;
                        chosen_err <= sum_next;
                        if (!toggle_next) begin
                            step        <= FAIL;
                            search_fail <= 1'b1;
                        end else if (sum_next == 0 || (code == 5'd31 && sum_next > 0)
                                                   || (code == 5'd0 && sum_next < 0)) begin
                            step <= ALIGN;
                        end else begin
                            step      <= CHECK_NEIGHBOUR;
                            neighbour <= sum_next > 0 ? code + 5'd1 : code - 5'd1;
                            band      <= sum_next > 0 ? code + 5'd1 : code - 5'd1;
                        end
                    end

                // Keep the smaller error. Inside the bank a kept error beyond
                // 0.6 step means a search gone wrong and fails; at an end
                // with 4.0 GHz beyond the kept band's preset point it is
                // left to the closed-loop confirmation.
                CHECK_NEIGHBOUR:
                    if (window_end) begin
                        count <= '0;
                        code  <= kept;
                        band  <= kept;
                        if (!toggle_next
                            || (!beyond_end && 5 * (keep_neighbour ? neighbour_mag : chosen_mag) > 3 * step_size)) begin
                            step        <= FAIL;
                            search_fail <= 1'b1;
                        end else begin
                            step <= ALIGN;
                        end
                    end

                // divider held in reset, then freed with preset on one edge
                ALIGN: begin
                    div_rst <= 1'b1;
                    if (count == 9'(ALIGN_CYCLES - 1)) begin
                        step          <= RUN;
                        count         <= '0;
                        div_rst       <= 1'b0;
                        preset        <= 1'b0;
                        searching     <= 1'b0;
                        windows       <= '0;
                        wait_count    <= 9'(WAIT_CYCLES);
                        confirm_steps <= '0;
                        last_step     <= 2'b00;
                        confirmed     <= 1'b0;
                        return_armed  <= 1'b0;
                        quiet_windows <= '0;
                    end
                end

                RUN: begin
                    if (window_end) begin
                        count <= '0;
                        for (int i = 1; i < LOCK_WINDOWS; i++) history[i] <= history[i - 1];
                        history[0] <= sum_next[9:0];
                        if (!toggle_next)
                            windows <= '0;
                        else if (windows != 3'(LOCK_WINDOWS))
                            windows <= windows + 3'd1;
                        quiet_windows <= toggle_next ? 4'd0 : quiet_windows + 4'd1;
                    end

                    // A reference gap or a divider stall leaves vctrl at a
                    // rail and the phase history meaningless, so the settling
                    // wait from a rail starts again. After a gap the
                    // reference may come back at another frequency, so the
                    // band is confirmed again, against the band that held
                    // lock if one did.
                    if (ref_lost_now) begin
                        locked        <= 1'b0;
                        windows       <= '0;
                        wait_count    <= 9'(STEP_WAIT_CYCLES);
                        confirmed     <= 1'b0;
                        confirm_steps <= '0;
                        last_step     <= 2'b00;
                        if (locked) begin
                            return_band  <= band;
                            return_armed <= 1'b1;
                        end
                    end else if (locked) begin
                        // Lock falls with the phase conditions, a stalled
                        // divider and vctrl beyond a threshold. Where CTRL[4]
                        // allows it, a fall at a threshold confirms the band
                        // again after the settling wait, which lets a short
                        // upset pass without a step.
                        if (!lock_hold || beyond_drop) begin
                            locked  <= 1'b0;
                            windows <= '0;
                        end
                        if (stalled)
                            wait_count <= 9'(STEP_WAIT_CYCLES);
                        else if (lock_hold && beyond_drop && step_en && !override_active) begin
                            confirmed     <= 1'b0;
                            confirm_steps <= '0;
                            last_step     <= 2'b00;
                            return_band   <= band;
                            return_armed  <= 1'b1;
                            wait_count    <= 9'(WAIT_CYCLES);
                        end
                    end else if (stalled) begin
                        windows    <= '0;
                        wait_count <= 9'(STEP_WAIT_CYCLES);
                    end else if (settled && inside_held) begin
                        if (lock_next) begin
                            locked       <= 1'b1;
                            confirmed    <= 1'b1;
                            return_armed <= 1'b0;
                            retries      <= '0;
                        end
                    end else if (settled && !confirmed && !override_active && (ask_down || ask_up)) begin
                        if (reversal || at_end || confirm_steps == 3'(CONFIRM_STEPS)) begin
                            step        <= FAIL;
                            search_fail <= 1'b1;
                        end else begin
                            band          <= target;
                            code          <= target;
                            last_step     <= ask_down ? 2'b01 : 2'b10;
                            confirm_steps <= confirm_steps + 3'd1;
                            wait_count    <= 9'(STEP_WAIT_CYCLES);
                            windows       <= '0;
                            if (back_to_lock) return_armed <= 1'b0;
                        end
                    end
                end

                FAIL: begin
                    searching <= 1'b0;
                    div_rst   <= 1'b1;
                    preset    <= 1'b1;
                    band      <= code;
                end

                default: step <= FAIL;
            endcase

            // sticky flags, a set in the same cycle wins over the clear
            if (write_status && reg_wdata[1] && !lock_drop)
                lock_lost <= 1'b0;
            else if (lock_drop)
                lock_lost <= 1'b1;

            if (write_status && reg_wdata[4] && !window_drop)
                crossed <= 1'b0;
            else if (window_drop)
                crossed <= 1'b1;

            if (write_status && reg_wdata[6] && !phase_drop)
                phase_lost <= 1'b0;
            else if (phase_drop)
                phase_lost <= 1'b1;

            if (write_status && reg_wdata[5] && !(ref_lost_now && step != PRESET))
                ref_lost <= 1'b0;
            else if (ref_lost_now && step != PRESET)
                ref_lost <= 1'b1;

            if (write_status && reg_wdata[7])
                retried <= 1'b0;
        end

endmodule
