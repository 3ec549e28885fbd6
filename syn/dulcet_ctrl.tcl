# Synthesis of the sequencer to sky130_fd_sc_hd. LIBERTY and NETLIST come from the environment.
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang -D SYNTHESIS syn/kit_cells.sv rtl/dulcet_ctrl.sv --top dulcet_ctrl
hierarchy -top dulcet_ctrl

synth -top dulcet_ctrl -flatten
dfflibmap -liberty $liberty
opt

# Low-power cells need supplies of their own, so they are kept out.
abc -liberty $liberty -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o [file rootname $::env(NETLIST)].stat stat -liberty $liberty
write_verilog -noattr -noexpr $::env(NETLIST)
