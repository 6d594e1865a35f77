# Synthesis of seq onto sg13g2_stdcell

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/seq

# Read the design with the kit's cells as black boxes
read_liberty -lib $liberty
read_verilog -sv rtl/seq.sv
hierarchy -check -top seq

# Map to the typical Liberty
synth -top seq -flatten
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf*
opt -purge

# Keep the cells that are large, slow or meant for other uses out of the logic
set avoid {sg13g2_sighold sg13g2_slgcp_1 sg13g2_lgcp_1 sg13g2_ebufn_* sg13g2_einvn_* sg13g2_dlygate* sg13g2_antennanp sg13g2_*_16 sg13g2_*_8 sg13g2_*_4}
set options [list -liberty $liberty]
foreach cell $avoid { lappend options -dont_use $cell }
abc {*}$options

# Tie constants through tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*
check -assert
tee -o $out/stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $out/seq.v
write_json $out/seq.json
