# Synthesis of oshtap_ctrl to sky130_fd_sc_hd, run as
# yosys -c rtl/oshtap_ctrl.tcl (from the project root, with PDK_ROOT set)
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    error "no sky130_fd_sc_hd Liberty at $liberty"
}
set output [expr {[info exists ::env(CTRL_JSON)] ? $::env(CTRL_JSON) : "build/ctrl/oshtap_ctrl.json"}]

# elaborate
read_slang rtl/oshtap_ctrl.sv --top oshtap_ctrl
hierarchy -check -top oshtap_ctrl
synth -top oshtap_ctrl -flatten

# map to sky130_fd_sc_hd
# The power-gating lpflow cells and the probe cells are kept out, as in the sky130hd flow.
read_liberty -lib $liberty
dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
abc -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe* -liberty $liberty
opt_clean -purge

# tie-offs and port bits
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge
check -assert
tee -o /dev/stdout stat -liberty $liberty

write_json $output
