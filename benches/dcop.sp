dulcet-echo operating point at codes 0 and 40, inter-cell diode and output load currents
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell_p.spice
.include ../build/xschem/vga_gain_cell_n.spice
.include ../build/xschem/vga_output.spice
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

* CHAIN WITH CURRENT METERS
* The leaves are joined here as in dulcet_echo_core, with a meter in front of each cell's diode
* input, because the drawn cells are simulated as extracted and their devices are renumbered.
* The meters read what enters the cell at INP and INN, which is its diode's current.
xbias avdd 0 vref en enb ib_in ib_g1 ib_g2 ib_g3 ib_out vga_bias
xin avdd 0 vinp vinn i0p i0n ib_in fast en enb vga_input
vm1p i0p m1p 0
vm1n i0n m1n 0
xg1 avdd 0 m1p m1n i1p i1n ib_g1 c1_0 c1_1 settle en enb vga_gain_cell_p
vm2p m2p i1p 0
vm2n m2n i1n 0
xg2 avdd 0 m2p m2n i2p i2n ib_g2 c2_0 c2_1 settle en enb vga_gain_cell_n
vm3p i2p m3p 0
vm3n i2n m3n 0
xg3 avdd 0 m3p m3n i3p i3n ib_g3 c3_0 c3_1 settle en enb vga_gain_cell_p
xout avdd 0 i3p i3n voutp voutn ib_out tap0 tap1 tap2 tap3 tap4 tap5 clamp fast en enb vga_output
cw0p i0p 0 20f
cw0n i0n 0 20f
cw1p i1p 0 15f
cw1n i1n 0 15f
cw2p i2p 0 15f
cw2n i2n 0 15f
cw3p i3p 0 20f
cw3n i3n 0 20f
cwib_in ib_in 0 20f
cwib_g1 ib_g1 0 20f
cwib_g2 ib_g2 0 20f
cwib_g3 ib_g3 0 20f
cwib_out ib_out 0 20f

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
  foreach cell 1 2 3
    foreach side p n
      let idiode = 1e6*abs(i(vm{$cell}{$side}))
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
  let iload_p = 8e6*abs(@m.xout.xmdp.msky130_fd_pr__nfet_01v8[id])
  let iload_n = 8e6*abs(@m.xout.xmdn.msky130_fd_pr__nfet_01v8[id])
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
