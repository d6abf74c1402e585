# NETLIST=out.v yosys -c flow/synth.tcl: seg_counter to sky130_fd_sc_hd gates
yosys -import
set pdk $::env(PDK_ROOT)/$::env(PDK)
set cells $pdk/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(NETLIST)

read_liberty -lib $liberty
read_slang --top seg_counter rtl/seg_counter.sv
hierarchy -check -top seg_counter
synth -top seg_counter -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
setundef -zero
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out
