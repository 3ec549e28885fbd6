dulcet-echo output DC after wake-up at several phases of a full-scale echo, code 40
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../build/ctrl/dulcet_ctrl.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40 fsig=2meg

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* DRIVE
.include macro_drive.sp

xdut vinp vinn voutp voutn vref clk pd g0 g1 g2 g3 g4 g5 ready avdd 0 dvdd 0 dulcet_echo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(ready)

* ECHO PHASES
* The echo runs through the whole wake-up, so a loop that were still live when the input is
* released would hold a phase-dependent share of it. Cases 1 and 2 are 2 MHz at 0 and 90
* degrees, cases 3 and 4 are 5 MHz at 0 and 90 degrees.
foreach case 1 2 3 4
  let frequency = 2e6 + 3e6*floor($case/3)
  let degrees = 90*($case - 1 - 2*floor($case/3))
  alterparam fsig = $&frequency
  alterparam phase = $&degrees
  reset
  if $case < 3
    tran 0.2n 1.35u
  else
    tran 0.2n 1.05u
  end
  meas tran t_ready when v(ready)=0.9 rise=1
  let t_ready_ns = (t_ready - 100n)*1e9
  echo "t_ready_ns_case$case = $&t_ready_ns"
  wrdata wake_case{$case}.txt v(vinp)-v(vinn) v(voutp)-v(voutn) v(ready)
  destroy all
end
.endc
.end
