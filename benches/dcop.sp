dulcet-echo operating point at codes 0 and 40, inter-cell diode and output load currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=0

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include core_levels.sp

* LNA, 100 OHM PER SIDE
vcm lcm 0 0.9
rlnap lcm vinp 100
rlnan lcm vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref en enb clamp fast settle c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1
set vocm_worst = 0
set diode_worst = 0

* CODE 0, THEN CODE 40
foreach code 0 40
  alterparam code = $code
  reset
  op

  let vocm_mv = 1000*((v(voutp) + v(voutn))/2 - v(avdd)/2)
  let before = $vocm_worst
  if abs(vocm_mv) > abs(before)
    set vocm_worst = "$&vocm_mv"
  end
  echo "vocm_mv_code$code = $&vocm_mv"

  * INTER-CELL DIODES
  * Each diode's cascode carries exactly the diode current.
  foreach cell 1 2 3
    foreach side p n
      set diode = xg{$cell}.xmci{$side}
      let idiode = 1e6*abs(@m.xdut.{$diode}.msky130_fd_pr__pfet_01v8_lvt[id])
      let err = 100*(idiode/105 - 1)
      let before = $diode_worst
      if abs(err) > abs(before)
        set diode_worst = "$&err"
      end
      echo "idiode_ua_c{$cell}{$side}_code$code = $&idiode"
    end
  end

  * OUTPUT LOADS
  * Each load is eight units mirrored from the cascoded reference MDP or MDN of its side.
  let iload_p = 8e6*abs(@m.xdut.xout.xmdp.msky130_fd_pr__nfet_01v8[id])
  let iload_n = 8e6*abs(@m.xdut.xout.xmdn.msky130_fd_pr__nfet_01v8[id])
  echo "iload_ua_p_code$code = $&iload_p"
  echo "iload_ua_n_code$code = $&iload_n"
  destroy all
end

let vocm_signed_mv = $vocm_worst
let idiode_signed_pct = $diode_worst
let vocm_err_mv = abs(vocm_signed_mv)
let idiode_err_pct = abs(idiode_signed_pct)
print vocm_err_mv idiode_err_pct vocm_signed_mv idiode_signed_pct
.endc
.end
