# ============================================================================
# synth.tcl      sevtank_ctrl onto sg13g2_stdcell, typical corner
# ============================================================================
# Run from the project root: yosys -c rtl/synth.tcl

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/sevtank_ctrl.sv
hierarchy -check -top sevtank_ctrl
synth -top sevtank_ctrl -flatten

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
check -assert

stat -liberty $liberty
