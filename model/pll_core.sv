// ============================================================================
// pll_core.sv      pump, filter, oscillator and divider as one accumulator
// ============================================================================

`timescale 1ps/1fs

module pll_core (
    input  logic       up,
    input  logic       dn,
    input  logic       bias_en,
    input  logic       vco_en,
    input  logic       div_rst,
    input  logic       preset,
    input  logic [4:0] band,
    input  logic [1:0] trim,
    input  logic       vco_stop,
    input  logic       div_stop,
    input  real        f_scale,
    output wire  [3:0] q,
    output real        vctrl,
    output real        vtune,
    output real        t_reset
);

    localparam int GRID_MAX = 24;
    localparam int BANDS    = 32;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real f_ref, n_div, vdd, v_preset, r_preset, i_up, i_dn, i_offset;
    real r1, c1, c_node, r_dec, c_dec, t_div, t_release;
    real vmon_high, vmon_high_fall, vmon_low, vmon_low_rise, vmon_tau;
    real grid [GRID_MAX];
    real table_hz [BANDS][GRID_MAX];
    int  grid_points;
    bit  band_seen [BANDS];

    // Each line is split into words once. Scanning it again for every field
    // took a third of a short logic bench run.
    string words [$];

    task automatic split(input string text);
        int    position, start, length;
        length = text.len();
        words.delete();
        position = 0;
        while (position < length) begin
            while (position < length && (text[position] == 8'd32 || text[position] == 8'd9))
                position++;
            start = position;
            while (position < length && text[position] != 8'd32 && text[position] != 8'd9)
                position++;
            if (position > start) words.push_back(text.substr(start, position - 1));
        end
    endtask

    function automatic real field(input string text, input int index);
        string rest;
        real   value;
        if (index >= words.size()) $fatal(1, "pll_core: missing field %0d in '%s'", index, text);
        if ($sscanf(words[index], "%f%s", value, rest) != 1)
            $fatal(1, "pll_core: '%s' is not a number in '%s'", words[index], text);
        return value;
    endfunction

    function automatic int fields();
        return words.size();
    endfunction

    function automatic string parameter_name(input int index);
        case (index)
            0:  return "f_ref";
            1:  return "n_div";
            2:  return "vdd";
            3:  return "v_preset";
            4:  return "r_preset";
            5:  return "i_up";
            6:  return "i_dn";
            7:  return "i_offset";
            8:  return "t_reset";
            9:  return "r1";
            10: return "c1";
            11: return "c_node";
            12: return "r_dec";
            13: return "c_dec";
            14: return "t_div";
            15: return "t_release";
            16: return "vgrid";
            17: return "vmon_high";
            18: return "vmon_high_fall";
            19: return "vmon_low";
            20: return "vmon_low_rise";
            default: return "vmon_tau";
        endcase
    endfunction

    task automatic read_params(input string path);
        int    file, status, missing, index, code, length;
        string line, name, body;
        bit [21:0] seen;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "pll_core: cannot open parameter file '%s'", path);
        grid_points = 0;
        seen        = '0;
        foreach (band_seen[index]) band_seen[index] = 0;
        while (!$feof(file)) begin
            line = "";
            status = $fgets(line, file);
            if (status == 0) break;

            // strip comment and line end
            length = line.len();
            for (index = 0; index < length; index++)
                if (line[index] == 8'd35 || line[index] == 8'd10 || line[index] == 8'd13) break;
            body = "";
            if (index > 0) body = line.substr(0, index - 1);
            split(body);
            if (fields() == 0) continue;
            name = words[0];
            if (fields() < 2) $fatal(1, "pll_core: no value in '%s'", body);

            if (name == "f_ref") begin
                f_ref     = field(body, 1); seen[0] = 1;
            end else if (name == "n_div") begin
                n_div     = field(body, 1); seen[1] = 1;
            end else if (name == "vdd") begin
                vdd       = field(body, 1); seen[2] = 1;
            end else if (name == "v_preset") begin
                v_preset  = field(body, 1); seen[3] = 1;
            end else if (name == "r_preset") begin
                r_preset  = field(body, 1); seen[4] = 1;
            end else if (name == "i_up") begin
                i_up      = field(body, 1); seen[5] = 1;
            end else if (name == "i_dn") begin
                i_dn      = field(body, 1); seen[6] = 1;
            end else if (name == "i_offset") begin
                i_offset  = field(body, 1); seen[7] = 1;
            end else if (name == "t_reset") begin
                t_reset   = field(body, 1); seen[8] = 1;
            end else if (name == "r1") begin
                r1        = field(body, 1); seen[9] = 1;
            end else if (name == "c1") begin
                c1        = field(body, 1); seen[10] = 1;
            end else if (name == "c_node") begin
                c_node    = field(body, 1); seen[11] = 1;
            end else if (name == "r_dec") begin
                r_dec     = field(body, 1); seen[12] = 1;
            end else if (name == "c_dec") begin
                c_dec     = field(body, 1); seen[13] = 1;
            end else if (name == "t_div") begin
                t_div     = field(body, 1); seen[14] = 1;
            end else if (name == "t_release") begin
                t_release = field(body, 1); seen[15] = 1;
            end else if (name == "vmon_high") begin
                vmon_high      = field(body, 1); seen[17] = 1;
            end else if (name == "vmon_high_fall") begin
                vmon_high_fall = field(body, 1); seen[18] = 1;
            end else if (name == "vmon_low") begin
                vmon_low       = field(body, 1); seen[19] = 1;
            end else if (name == "vmon_low_rise") begin
                vmon_low_rise  = field(body, 1); seen[20] = 1;
            end else if (name == "vmon_tau") begin
                vmon_tau       = field(body, 1); seen[21] = 1;
            end else if (name == "vgrid") begin
                seen[16]    = 1;
                grid_points = fields() - 1;
                if (grid_points < 2 || grid_points > GRID_MAX)
                    $fatal(1, "pll_core: vgrid needs 2 to %0d points", GRID_MAX);
                for (index = 0; index < grid_points; index++) grid[index] = field(body, index + 1);
                for (index = 1; index < grid_points; index++)
                    if (grid[index] <= grid[index - 1]) $fatal(1, "pll_core: vgrid not rising");
            end else if (name == "band") begin
                if (field(body, 1) != $floor(field(body, 1)))
                    $fatal(1, "pll_core: band code in '%s' is not an integer", body);
                code = int'(field(body, 1));
                if (code < 0 || code >= BANDS) $fatal(1, "pll_core: band code %0d", code);
                if (grid_points == 0) $fatal(1, "pll_core: band before vgrid");
                if (fields() != grid_points + 2)
                    $fatal(1, "pll_core: band %0d has %0d values for %0d grid points",
                           code, fields() - 2, grid_points);
                for (index = 0; index < grid_points; index++)
                    table_hz[code][index] = field(body, index + 2);
                band_seen[code] = 1;
            end else begin
                $fatal(1, "pll_core: unknown parameter '%s'", name);
            end
        end
        $fclose(file);

        missing = 0;
        for (index = 0; index < 22; index++)
            if (!seen[index]) begin
                $display("pll_core: parameter %s is missing", parameter_name(index));
                missing++;
            end
        for (index = 0; index < BANDS; index++)
            if (!band_seen[index]) begin
                $display("pll_core: band %0d is missing", index);
                missing++;
            end
        if (missing != 0) $fatal(1, "pll_core: parameter file '%s' is incomplete", path);

        if (f_ref <= 0 || vdd <= 0 || r1 <= 0 || c1 <= 0 || c_node <= 0 || r_preset <= 0
            || r_dec < 0 || (r_dec > 0 && c_dec <= 0) || t_reset < 0 || t_div < 0)
            $fatal(1, "pll_core: f_ref, vdd, filter values and delays must be positive");
        if (!(vmon_low < vmon_low_rise && vmon_low_rise < vmon_high_fall && vmon_high_fall < vmon_high)
            || vmon_tau <= 0)
            $fatal(1, "pll_core: vmon thresholds must rise as low, low_rise, high_fall, high, and vmon_tau be positive");
        for (code = 0; code < BANDS; code++)
            for (index = 0; index < grid_points; index++)
                if (table_hz[code][index] <= 0) $fatal(1, "pll_core: band %0d has a frequency of zero", code);
    endtask

    // ------------------------------------------------------------------------
    // Filter modes
    // ------------------------------------------------------------------------
    // C dx/dt = -G x + s on the nodes vctrl, czero and the tuning node. The
    // symmetric form C^-1/2 G C^-1/2 is diagonalised once for each preset
    // state by Jacobi rotations, so every step is a sum of exponentials.
    int  nodes;
    real lambda [2][3];
    real to_node [2][3][3];
    real to_mode [2][3][3];
    real input_map [2][3][3];

    real g [3][3];
    real cap [3];
    real s [3][3];
    real w [3][3];

    task automatic diagonalise(input int preset_on);
        real gp, angle, t, c, sn, sum, tmp;
        int  i, j, k, p, r, sweep;

        gp = preset_on ? 1.0 / r_preset : 0.0;
        for (i = 0; i < 3; i++) for (j = 0; j < 3; j++) g[i][j] = 0.0;
        g[0][0] = 1.0 / r1 + gp;
        g[0][1] = -1.0 / r1;
        g[1][0] = -1.0 / r1;
        g[1][1] = 1.0 / r1 + gp;
        cap[1]  = c1;
        if (nodes == 3) begin
            g[0][0] += 1.0 / r_dec;
            g[0][2] = -1.0 / r_dec;
            g[2][0] = -1.0 / r_dec;
            g[2][2] = 1.0 / r_dec;
            cap[0]  = c_node;
            cap[2]  = c_dec;
        end else begin
            cap[0]  = c_node + c_dec;
            cap[2]  = 1.0;
        end

        for (i = 0; i < nodes; i++)
            for (j = 0; j < nodes; j++) begin
                s[i][j] = g[i][j] / $sqrt(cap[i] * cap[j]);
                w[i][j] = (i == j) ? 1.0 : 0.0;
            end

        for (sweep = 0; sweep < 50; sweep++) begin
            sum = 0.0;
            for (p = 0; p < nodes; p++) for (r = p + 1; r < nodes; r++) sum += s[p][r] * s[p][r];
            if (sum < 1e-60 * (s[0][0] * s[0][0] + s[1][1] * s[1][1])) break;
            for (p = 0; p < nodes; p++)
                for (r = p + 1; r < nodes; r++) begin
                    if (s[p][r] == 0.0) continue;
                    angle = (s[r][r] - s[p][p]) / (2.0 * s[p][r]);
                    t  = (angle >= 0 ? 1.0 : -1.0) / ((angle >= 0 ? angle : -angle) + $sqrt(angle * angle + 1.0));
                    c  = 1.0 / $sqrt(t * t + 1.0);
                    sn = t * c;
                    for (k = 0; k < nodes; k++) begin
                        tmp     = s[k][p];
                        s[k][p] = c * tmp - sn * s[k][r];
                        s[k][r] = sn * tmp + c * s[k][r];
                    end
                    for (k = 0; k < nodes; k++) begin
                        tmp     = s[p][k];
                        s[p][k] = c * tmp - sn * s[r][k];
                        s[r][k] = sn * tmp + c * s[r][k];
                    end
                    for (k = 0; k < nodes; k++) begin
                        tmp     = w[k][p];
                        w[k][p] = c * tmp - sn * w[k][r];
                        w[k][r] = sn * tmp + c * w[k][r];
                    end
                end
        end

        for (i = 0; i < nodes; i++) begin
            // charge conservation leaves one mode at zero without preset
            lambda[preset_on][i] = (s[i][i] * s[i][i] < 1e-20 * (g[1][1] / c1) * (g[1][1] / c1)) ? 0.0 : -s[i][i];
            for (j = 0; j < nodes; j++) begin
                to_node[preset_on][j][i]   = w[j][i] / $sqrt(cap[j]);
                to_mode[preset_on][i][j]   = w[j][i] * $sqrt(cap[j]);
                input_map[preset_on][i][j] = w[j][i] / $sqrt(cap[j]);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Tuning curves
    // ------------------------------------------------------------------------
    int segment_guess;

    function int segment(input real volts);
        int k;
        k = segment_guess;
        if (k >= 0 && k < grid_points - 1 && volts >= grid[k] && volts < grid[k + 1]) return k;
        if (volts < grid[0]) return -1;
        for (k = 0; k < grid_points - 1; k++)
            if (volts < grid[k + 1]) begin
                segment_guess = k;
                return k;
            end
        return grid_points - 1;
    endfunction

    real f_offset, f_slope;
    int  band_used;
    real scale_used;

    task tuning_line(input int code, input int seg);
        if (seg < 0) begin
            f_offset = scale_used * table_hz[code][0];
            f_slope  = 0.0;
        end else if (seg >= grid_points - 1) begin
            f_offset = scale_used * table_hz[code][grid_points - 1];
            f_slope  = 0.0;
        end else begin
            f_slope  = scale_used * (table_hz[code][seg + 1] - table_hz[code][seg]) / (grid[seg + 1] - grid[seg]);
            f_offset = scale_used * table_hz[code][seg] - f_slope * grid[seg];
        end
    endtask

    function real frequency_at(input int code, input real volts);
        int  seg;
        real slope;
        seg = segment(volts);
        if (seg < 0) return table_hz[code][0];
        if (seg >= grid_points - 1) return table_hz[code][grid_points - 1];
        slope = (table_hz[code][seg + 1] - table_hz[code][seg]) / (grid[seg + 1] - grid[seg]);
        return table_hz[code][seg] + slope * (volts - grid[seg]);
    endfunction

    // ------------------------------------------------------------------------
    // Exact step
    // ------------------------------------------------------------------------
    // The step runs on small real arrays at fixed indices, with the present
    // network's coefficients copied out of the three-index tables and no
    // loops or helper calls in the inner step. Icarus loads an array word
    // about four times faster than a real variable, and a loop turn or a
    // call costs it more than the arithmetic. A two-node network leaves its
    // third mode at zero with zero coefficients.
    localparam int X = 0, E = 1, P1 = 2, P2 = 3, H = 4, SUM = 5, TUNE = 6, V = 7;

    real mode [3];        // state in the modal coordinates of network
    real drive [3];       // modal input of the present pump current
    real rate [3];        // eigenvalues of network
    real to_vctrl [3];    // modes to vctrl
    real to_tune [3];     // modes to the tuning node
    real next_mode [3];
    real work [8];
    real theta;           // oscillator phase, cycles
    real t_state;         // time of the state, s
    int  network;
    real current, pumped;
    bit  running;
    real next_theta, next_vtune;

    task select_network();
        int node;
        node = tune_node();
        for (int i = 0; i < 3; i++) begin
            rate[i]     = i < nodes ? lambda[network][i] : 0.0;
            to_vctrl[i] = i < nodes ? to_node[network][0][i] : 0.0;
            to_tune[i]  = i < nodes ? to_node[network][node][i] : 0.0;
        end
    endtask

    function real node_voltage(input int node);
        if (node == 0) return to_vctrl[0] * mode[0] + to_vctrl[1] * mode[1] + to_vctrl[2] * mode[2];
        return to_node[network][node][0] * mode[0] + to_node[network][node][1] * mode[1]
               + (nodes == 3 ? to_node[network][node][2] * mode[2] : 0.0);
    endfunction

    function real tune_voltage();
        return to_tune[0] * mode[0] + to_tune[1] * mode[1] + to_tune[2] * mode[2];
    endfunction

    function int tune_node();
        return nodes == 3 ? 2 : 0;
    endfunction

    // One mode over work[H] seconds into next_mode[k], its area added to
    // work[SUM] and its share of the tuning node to work[TUNE]. p1 and p2
    // are (e^x - 1) / x and (e^x - 1 - x) / x^2.
    `define MODE_STEP(k) \
        work[X] = rate[k] * work[H]; \
        work[E] = $exp(work[X]); \
        if (work[X] > -1e-4 && work[X] < 1e-4) begin \
            work[P1] = 1.0 + work[X] / 2.0 + work[X] * work[X] / 6.0 + work[X] * work[X] * work[X] / 24.0; \
            work[P2] = 0.5 + work[X] / 6.0 + work[X] * work[X] / 24.0 + work[X] * work[X] * work[X] / 120.0; \
        end else begin \
            work[P1] = (work[E] - 1.0) / work[X]; \
            work[P2] = (work[E] - 1.0 - work[X]) / (work[X] * work[X]); \
        end \
        next_mode[k] = mode[k] * work[E] + drive[k] * work[H] * work[P1]; \
        work[SUM]  = work[SUM] + to_tune[k] * (mode[k] * work[H] * work[P1] + drive[k] * work[H] * work[H] * work[P2]); \
        work[TUNE] = work[TUNE] + to_tune[k] * next_mode[k];

    // state after h seconds with the tuning line held, into next_*
    task trial(input real h);
        work[H]    = h;
        work[SUM]  = 0.0;
        work[TUNE] = 0.0;
        `MODE_STEP(0)
        `MODE_STEP(1)
        `MODE_STEP(2)
        next_vtune = work[TUNE];
        next_theta = theta + (running ? f_offset * work[H] + f_slope * work[SUM] : 0.0);
    endtask
    `undef MODE_STEP

    task accept(input real h);
        mode[0] = next_mode[0];
        mode[1] = next_mode[1];
        mode[2] = next_mode[2];
        theta   = next_theta;
        t_state = t_state + h;
    endtask

    // an edge inside the step: the tuning node crossing a grid point, or
    // vctrl reaching a rail while the pump pushes it outward
    function bit crossed(input int seg);
        work[V] = to_vctrl[0] * next_mode[0] + to_vctrl[1] * next_mode[1] + to_vctrl[2] * next_mode[2];
        if (pumped > 0.0 && work[V] > vdd) return 1;
        if (pumped < 0.0 && work[V] < 0.0) return 1;
        return running && segment(next_vtune) != seg;
    endfunction

    // advance to t_end, split at every such edge
    task advance(input real t_end);
        real h, low, high, middle;
        int  seg, pass;
        for (pass = 0; pass < 64 && t_state < t_end; pass++) begin
            seg = segment(tune_voltage());
            tuning_line(band_used, seg);
            h = t_end - t_state;
            trial(h);
            if (!crossed(seg)) begin
                accept(h);
                break;
            end
            // a picosecond moves vctrl by a fraction of a millivolt
            low  = 0.0;
            high = h;
            while (high - low > 1e-12) begin
                middle = 0.5 * (low + high);
                trial(middle);
                if (crossed(seg)) high = middle;
                else low = middle;
            end
            trial(high);
            accept(high);
            set_drive();
        end
        if (t_state < t_end) begin
            trial(t_end - t_state);
            accept(t_end - t_state);
        end
        vctrl = node_voltage(0);
        vtune = tune_voltage();
    endtask

    function real frequency_now();
        return running ? scale_used * frequency_at(band_used, tune_voltage()) : 0.0;
    endfunction

    real node_values [3];

    // The pump loses its output compliance at the rails, so its current
    // stops there and vctrl stays inside 0 to vdd.
    task set_drive();
        real v, source_0, source_1;
        v      = node_voltage(0);
        pumped = current;
        if ((current > 0.0 && v >= vdd - 1e-9) || (current < 0.0 && v <= 1e-9)) pumped = 0.0;
        source_0 = pumped + (network ? v_preset / r_preset : 0.0);
        source_1 = network ? v_preset / r_preset : 0.0;
        drive[0] = input_map[network][0][0] * source_0 + input_map[network][0][1] * source_1;
        drive[1] = input_map[network][1][0] * source_0 + input_map[network][1][1] * source_1;
        drive[2] = nodes == 3 ? input_map[network][2][0] * source_0 + input_map[network][2][1] * source_1 : 0.0;
    endtask

    // modal state from node voltages, in the present network
    task set_modes();
        mode[0] = to_mode[network][0][0] * node_values[0] + to_mode[network][0][1] * node_values[1];
        mode[1] = to_mode[network][1][0] * node_values[0] + to_mode[network][1][1] * node_values[1];
        mode[2] = 0.0;
        if (nodes == 3) begin
            mode[0] += to_mode[network][0][2] * node_values[2];
            mode[1] += to_mode[network][1][2] * node_values[2];
            mode[2] = to_mode[network][2][0] * node_values[0] + to_mode[network][2][1] * node_values[1]
                      + to_mode[network][2][2] * node_values[2];
        end
    endtask

    // pump current, preset and oscillator enable from the inputs
    task apply_inputs();
        real scale;
        int  new_network;

        case (trim)
            2'b00:   scale = 1.0;
            2'b01:   scale = 1.25;
            2'b10:   scale = 0.75;
            default: scale = 1.5;
        endcase
        current = 0.0;
        if (bias_en === 1'b1 && preset === 1'b0)
            current = scale * ((up ? i_up : 0.0) - (dn ? i_dn : 0.0)) + i_offset;

        new_network = (preset === 1'b0) ? 0 : 1;
        if (new_network != network) begin
            for (int j = 0; j < 3; j++) node_values[j] = node_voltage(j);
            network = new_network;
            select_network();
            set_modes();
        end
        set_drive();

        running    = vco_en === 1'b1 && bias_en === 1'b1 && vco_stop !== 1'b1;
        band_used  = band;
        scale_used = f_scale;
    endtask

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    // The prescaler is never reset, so the Johnson counter is clocked where
    // the phase is a multiple of 4 cycles. latency puts the first q3 rise
    // t_release after the release at 4.0 GHz, averaged over the prescaler phase.
    localparam real F_NOMINAL = 4.0e9;

    real        next_clock;
    int         johnson;
    bit         dividing;
    real        latency;
    logic [7:0] generation;
    logic [11:0] q_state;

    // The reset of the TSPC stages acts at once. Outputs still scheduled
    // from before a reset carry an old generation and show the reset state.
    assign q = (div_rst === 1'b0 && q_state[11:4] == generation) ? q_state[3:0] : 4'b1111;

    function logic [3:0] johnson_word(input int state);
        case (state)
            0: return 4'b0000;
            1: return 4'b0001;
            2: return 4'b0011;
            3: return 4'b0111;
            4: return 4'b1111;
            5: return 4'b1110;
            6: return 4'b1100;
            default: return 4'b1000;
        endcase
    endfunction

    task release_divider();
        real first;
        first      = theta + latency;
        next_clock = 4.0 * $ceil(first / 4.0);
        johnson    = 4;
        dividing   = 1;
    endtask

    // keep the phase small so that double precision holds over long runs
    task rebase();
        real shift;
        if (theta > 1024.0) begin
            shift      = 32.0 * $floor(theta / 32.0) - 32.0;
            theta      -= shift;
            next_clock -= shift;
        end
    endtask

    // ------------------------------------------------------------------------
    // Event loop
    // ------------------------------------------------------------------------
    string       path;
    real         now, wake, estimate, f_now, scale_seen;
    bit          started;
    logic [15:0] inputs_seen;

    // The benches set the start state before time zero advances.
    task set_state(input real volts, input real phase_cycles);
        for (int j = 0; j < 3; j++) node_values[j] = volts;
        set_modes();
        theta = phase_cycles;
        vctrl = node_voltage(0);
        vtune = tune_voltage();
    endtask

    // divider state as if it had run up to now, with a q3 rise clocked
    // where the phase reaches q3_phase
    task align_divider(input real q3_phase);
        int clocks;
        clocks     = int'($floor((q3_phase - theta) / 4.0));
        next_clock = q3_phase - 4.0 * clocks;
        johnson    = (3 - clocks) % 8;
        if (johnson < 0) johnson += 8;
        dividing   = 1;
        q_state    = {generation, johnson_word(johnson)};
    endtask

    task probe();
        now = $realtime * 1e-12;
        if (now > t_state) advance(now);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pll_core: +params=FILE is missing");
        read_params(path);
        nodes = (r_dec > 0) ? 3 : 2;
        diagonalise(0);
        diagonalise(1);
        latency = (t_release - t_div) * F_NOMINAL - 30.0;
        if (latency < 0.0) latency = 0.0;

        network       = 1;
        select_network();
        for (int i = 0; i < 3; i++) mode[i] = 0.0;
        theta         = 0.0;
        t_state       = 0.0;
        dividing      = 0;
        johnson       = 4;
        generation    = 8'd0;
        q_state       = {generation, 4'b1111};
        segment_guess = 0;
        vctrl         = 0.0;
        vtune         = 0.0;
        apply_inputs();
        inputs_seen = {up, dn, bias_en, vco_en, div_rst, preset, band, trim, vco_stop, div_stop};
        scale_seen  = f_scale;
        started     = 1;
    end

    always begin
        wait (started);
        #0;

        forever begin
            now = $realtime * 1e-12;
            advance(now);

            // Divider outputs follow t_div after each clock. Only the clock
            // of the q3 rise is found exactly. The seven after it are placed
            // at the present frequency, which is within a picosecond in lock
            // and saves most of the events.
            f_now = frequency_now();
            if (dividing && !div_stop && f_now > 0.0 && theta >= next_clock - 2e-15 * f_now) begin
                do begin
                    johnson = (johnson + 1) % 8;
                    q_state <= #((t_div + (next_clock - theta) / f_now) * 1e12) {generation, johnson_word(johnson)};
                    next_clock += 4.0;
                end while (johnson != 3);
            end
            rebase();

            // inputs
            if ({up, dn, bias_en, vco_en, div_rst, preset, band, trim, vco_stop, div_stop} !== inputs_seen
                || f_scale != scale_seen) begin
                inputs_seen = {up, dn, bias_en, vco_en, div_rst, preset, band, trim, vco_stop, div_stop};
                scale_seen  = f_scale;
                if (div_rst !== 1'b0) begin
                    if (dividing) generation = generation + 8'd1;
                    dividing = 0;
                end else if (!dividing) begin
                    q_state = {generation, 4'b1111};
                    release_divider();
                end
                apply_inputs();
            end

            // next divider clock or input change
            wake  = 1.0;
            f_now = frequency_now();
            if (dividing && !div_stop && f_now > 0.0) begin
                estimate = t_state + (next_clock - theta) / f_now;
                if (estimate < wake) wake = estimate;
            end
            if (wake > now) begin
                fork
                    #((wake - now) * 1e12);
                    @(up or dn or bias_en or vco_en or div_rst or preset or band or trim or vco_stop or div_stop
                      or f_scale);
                join_any
                disable fork;
            end
        end
    end

endmodule
