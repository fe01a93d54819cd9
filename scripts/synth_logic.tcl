# Synthesise the conversion logic to kit cells
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

# Read and flatten
read_slang rtl/vettle_count.sv rtl/vettle_ctrl.sv rtl/vettle_logic.sv --top vettle_logic
hierarchy -check -top vettle_logic
synth -top vettle_logic -flatten

# Map to kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports -format _

# Buffer port aliases, which a SPICE subcircuit can't express
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr $output
