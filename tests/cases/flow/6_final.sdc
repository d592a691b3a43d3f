current_design sevtank_ctrl
create_clock -name ref_clk -period 8.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
