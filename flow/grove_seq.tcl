# grove_seq: synthesis onto the sg13g2 standard cells (run from the project root with yosys -c)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/grove_seq.sv
yosys hierarchy -check -top grove_seq
yosys synth -top grove_seq -flatten

# Scan flops, latches, clock gates, tri-states and delay cells are kept out,
# so the transistor-level bench only sees plain gates and reset flops.
yosys dfflibmap -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dl* -dont_use sg13g2_*lgcp*
yosys abc -liberty $liberty -dont_use sg13g2_sdf* -dont_use sg13g2_dl* -dont_use sg13g2_*lgcp* -dont_use sg13g2_ebufn* -dont_use sg13g2_einvn* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_mux4*
yosys opt_clean -purge

# structural netlist with no assign left
yosys splitnets -ports -format _
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# flops named after their outputs (done_reg, sync0_reg, ...) for .ic in benches
yosys rename -wire -suffix _reg t:sg13g2_dfrbp*

# the tie cell keeps one name, because the benches give its inner node a hint
yosys rename -enumerate -pattern tie_hi% t:sg13g2_tiehi
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr build/grove_seq.v
