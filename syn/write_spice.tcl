# Writes the synthesised sequencer as SPICE in the port order of the kit's cells.
set platform $::env(FLOW_HOME)/platforms/sky130hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design dulcet_ctrl

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

write_cdl -masters $platform/cdl/sky130hd.cdl $::env(CDL)
exit
