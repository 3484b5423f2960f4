# Yosys synthesis of mystram_ctrl to the kit's standard cells (typical Liberty).
# Run from the project root: yosys -c rtl/synth.tcl  (PDK_ROOT and CTRL_OUT from the environment)
yosys -import

set lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out  $::env(CTRL_OUT)

# Cells the mapper may not pick: delay cells, tri-states, scan and set/reset flops, keepers,
# fillers, and anything wider than a single stage needs here.
set avoid {sg13g2_dlygate* sg13g2_ebufn* sg13g2_einvn* sg13g2_sdf* sg13g2_sighold sg13g2_antennanp
           sg13g2_fill* sg13g2_decap* sg13g2_*_16 sg13g2_*_8 sg13g2_*_4 sg13g2_slgcp_1 sg13g2_lgcp_1
           sg13g2_dfrbp_* sg13g2_dfrbpq_2 sg13g2_mux4_1}
set du {}
foreach c $avoid { lappend du -dont_use $c }

# The kit cells that the RTL places by name (clock gate, latches, strobe gates) are black boxes.
read_liberty -lib $lib
read_verilog -sv rtl/mystram_ctrl.sv
hierarchy -check -top mystram_ctrl
synth -top mystram_ctrl -flatten
dfflibmap -liberty $lib {*}$du
abc -liberty $lib {*}$du
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
tee -o $out/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/mystram_ctrl.v
