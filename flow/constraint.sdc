# ============================================================================
# constraint.sdc      timing constraints of sevtank_ctrl
# ============================================================================
# Times in ns, loads in pF. Read by the flow at every step, with the slow
# and fast library corners loaded together.

current_design sevtank_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# The reference, 125 MHz, from the board's crystal buffer.
set ref_period 8.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# q3, the divider's last stage: 125 MHz in lock, up to 134.5 MHz while the
# search tries the highest band at the fast corner (4.304 GHz / 32), so it
# is timed at 7.4 ns. It clocks the divider's toggle and the reference
# watchdog.
create_clock -name q3 -period 7.4 [get_ports {q[3]}]

set_clock_uncertainty 0.10 [all_clocks]

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# q3 and the reference have no phase relation before lock. Every signal
# between them goes through a synchroniser, so the two clocks are declared
# asynchronous and their crossings left untimed:
#   q3 -> ref   fb_toggle into toggle_pipe (three stages), the q word into
#               q_meta and q_sync, and the watchdog's timeout into the
#               asynchronous set of timeout_pipe and ref_missing, released
#               on the reference through two stages
#   ref -> q3   ref_toggle into watch_pipe (two stages before the compare),
#               the registered lock into locked_q3 (two stages), and the
#               reset's release into the q3 registers, which count only
#               after a q3 toggle has passed through the synchroniser
set_clock_groups -asynchronous -group {ref_clk} -group {q3}

# ----------------------------------------------------------------------------
# Inputs and outputs, against the reference
# ----------------------------------------------------------------------------
# Register bus and reset from logic clocked by the reference: 20 % of the
# period after its edge, the rest for this block. The divider's state q[2:0]
# is asynchronous and sampled by q_meta; it is budgeted the same way.
set in_delay [expr {0.2 * $ref_period}]
set_input_delay $in_delay -clock ref_clk \
    [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we q[0] q[1] q[2]}]

# The window monitor's comparators decide on the falling reference edge
# and hold their outputs within 1 ns of it.
set_input_delay 1.0 -clock ref_clk -clock_fall [get_ports {above below}]

# Outputs go to the analog blocks and the core's register bus, which
# sample them on the reference: 20 % of the period after the edge.
set_output_delay $in_delay -clock ref_clk [all_outputs]

# Drives and loads: a buffer of the library drives each input, and each
# output carries a 20 fF wire to its receiver.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X \
    [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_we q[0] q[1] q[2] above below}]
set_load 0.020 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
# 5 % on every delay: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
