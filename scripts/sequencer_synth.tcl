set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/sequencer/sequencer

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv --top sequencer
yosys synth -top sequencer -flatten -run :fine
yosys techmap

# trickle_b equals per_b0, arr_b per_b1 and wl_clamp per_b3, but each needs its
# own register to drive its own load, so the flops are kept from merging
yosys setattr -set keep 1 t:\$_*DFF*
yosys synth -top sequencer -run fine:

# mapping, leaving out the lpflow isolation and retention cells
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys opt_clean -purge
yosys rename -enumerate -pattern n%
yosys check -assert
yosys stat -liberty $liberty

yosys write_json $output.json
yosys write_verilog -noattr $output.v
