# Synthesis of kalora_logic onto sg13g2_stdcell, run as: yosys -c scripts/synth_logic.tcl
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
file mkdir $out

read_liberty -lib $liberty
read_slang rtl/kalora_logic.sv
hierarchy -check -top kalora_logic
synth -flatten -top kalora_logic

# map onto the kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants, if any remain, come from the kit's tie cells.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
tee -o $out/kalora_logic.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/kalora_logic.v
