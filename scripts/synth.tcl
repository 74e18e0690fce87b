# ==============================================================================
# synth.tcl  Synthesis of cal_sar to sky130_fd_sc_hd
# ==============================================================================
yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang rtl/cal_sar.sv
hierarchy -check -top cal_sar

# ------------------------------------------------------------------------------
# Map to the kit's cells
# ------------------------------------------------------------------------------
synth -top cal_sar -flatten -nofsm
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------
check -assert
tee -o $out.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out.v
