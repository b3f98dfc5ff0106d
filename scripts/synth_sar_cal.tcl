if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sar_cal
file mkdir $out

# READ
yosys read_slang rtl/sar_cal.sv --top sar_cal
yosys read_liberty -lib $liberty

# GENERIC SYNTHESIS
yosys synth -top sar_cal -flatten
yosys check -assert

# MAPPING
# Scan flops and gating cells are kept out, because the plain kit flop is smaller and simulates faster.
yosys dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *lgcp*
yosys abc -liberty $liberty -dont_use *sdf* -dont_use *lgcp* -dont_use *dly* -dont_use *sighold* -dont_use *antenna*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert -noinit
yosys select -assert-none t:\$*
yosys select -assert-none t:sg13g2_dl*
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

# REPORT AND WRITE
yosys tee -o $out/stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/sar_cal.v
yosys write_json $out/sar_cal.json
