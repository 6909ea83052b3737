# ============================================================================
#  netlist.tcl             Yosys synthesis of the word register
# ============================================================================
# Run as: yosys -c flow/netlist.tcl, with LIBERTY and NETLIST_JSON set.

yosys -import

set liberty $::env(LIBERTY)

# the platform's don't-use cells
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

# library cells first, so that the netlist carries their pin directions
read_liberty -lib $liberty
read_slang rtl/lasquad_ctrl.sv --top lasquad_ctrl
hierarchy -check -top lasquad_ctrl

synth -top lasquad_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

stat -liberty $liberty
check -assert
write_json $::env(NETLIST_JSON)
