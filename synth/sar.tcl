# SAR synthesis onto sg13g2 cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build [expr {[info exists ::env(SAR_BUILD)] ? $::env(SAR_BUILD) : "build/sar"}]
file mkdir $build

# Read the cells and elaborate
read_liberty -lib $liberty
read_slang rtl/sar.sv --top sar
hierarchy -check -top sar
synth -top sar -flatten

# Map flops, then logic
dfflibmap -liberty $liberty
opt_clean
abc -liberty $liberty
opt -purge

# Drive constants from tie cells
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write
check -assert
tee -o $build/sar_cells.txt stat -liberty $liberty
write_json $build/sar.json
write_verilog -noattr $build/sar_netlist.v
