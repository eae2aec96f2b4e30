yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sar

# READ AND SYNTHESIZE
read_liberty -lib $liberty
read_slang rtl/crimsar_sar.sv --top crimsar_sar
hierarchy -check -top crimsar_sar
synth -top crimsar_sar -flatten

# MAP TO THE KIT'S CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# REPORT AND WRITE
tee -o $out/crimsar_sar.stat stat -liberty $liberty
write_verilog -noattr $out/crimsar_sar.v
write_json $out/crimsar_sar.json
