# adc_ctrl synthesis onto sg13g2_stdcell

yosys -import

set liberty $::env(LOGIC_LIBERTY)
set out build/synth

# Read and elaborate
puts "logic_synth: reading rtl/adc_ctrl.sv"
read_liberty -lib $liberty
read_slang rtl/adc_ctrl.sv --top adc_ctrl

# Map onto the cells
synth -top adc_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# Write the netlist
puts "logic_synth: writing $out/adc_ctrl.v and $out/adc_ctrl.json"
write_verilog -noattr $out/adc_ctrl.v
write_json $out/adc_ctrl.json
tee -o $out/stat.txt stat -liberty $liberty
