yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/synth/outskew_encoder.v"}]
file mkdir [file dirname $output]

read_slang rtl/outskew_encoder.sv
read_liberty -lib $liberty
synth -top outskew_encoder -flatten

# MAPPING
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge

tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr $output
