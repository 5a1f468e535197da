yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [lindex $::argv 0]

# KIT CELLS AND THE RAIL CELL AS BLACK BOXES
read_liberty -lib $liberty
read_verilog -lib rtl/kayak_ctrl_rail.v

# The core is read first and stays a module of its own, since it sits on the switched
# rail and the macro testbench replaces it by its Verilator model.
read_slang rtl/kayak_ctrl_core.sv --top kayak_ctrl_core
read_slang rtl/kayak_ctrl.sv --top kayak_ctrl

# GENERIC SYNTHESIS
synth -top kayak_ctrl
opt_clean -purge

# MAPPING
# Scan, set-reset and latch flip-flops are kept out so that every register is a plain
# reset flip-flop.
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dlh* -dont_use *dll*
opt
abc -liberty $liberty -dont_use *decap* -dont_use *fill* -dont_use *sighold* -dont_use *antenna* -dont_use *lgcp*
opt_clean -purge

# NAMES AND CHECKS
yosys rename -enumerate -pattern cell_% kayak_ctrl_core/t:*
yosys rename -enumerate -pattern edge_% kayak_ctrl/t:* kayak_ctrl/t:kayak_ctrl_rail kayak_ctrl/t:kayak_ctrl_core %d %d
check -assert
tee -o $build/kayak_ctrl.stat stat -liberty $liberty

write_json $build/kayak_ctrl.json
write_verilog -noattr -noexpr $build/kayak_ctrl_gates.v
