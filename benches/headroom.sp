input stage and bias generator headroom at input common mode 0.85 and 0.95 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/vga_bias.spice
.include ../build/xschem/vga_input.spice
.include ../build/xschem/vga_gain_cell.spice
.include ../build/xschem/vga_output.spice
.include ../spice/dulcet_echo.spice
.param vdd=1.8 code=40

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

xdut vinp vinn voutp voutn vref en enb clamp fast c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1

* DEVICES MEANT TO BE SATURATED
* Left out: the PD pull-downs and pull-ups (xin.xmb4 xmb5 xm8p xm8n xm9p xm9n xmr3,
* xbias.xms4 xms5 xms6), the FAST inverter (xin.xmf1 xmf2), the input gates
* (xin.xms1p xms1n xms2p xms2n xms3p xms3n xms4 xms5), the triode array in R_in
* (xin.xmr1 xmr2) and the start-up path (xbias.xms1 xms2 xms3), which sits in triode
* or off once the bias runs.
set nfet = ( xin.xmb1 xin.xmb2 xin.xmtp xin.xmtn xbias.xm5 xbias.xm6 )
set nfet_lvt = ( xin.xm3p xin.xm4p xin.xm3n xin.xm4n xin.xm1p xin.xm2p xin.xm1n xin.xm2n xbias.xm1 xbias.xm2 )
set pfet_lvt = ( xin.xmb3 xin.xm6p xin.xm7p xin.xm6n xin.xm7n xin.xm5p xin.xm5n xbias.xm3 xbias.xm4 xbias.xm7 xbias.xmref xbias.xmc1 xbias.xmc2 xbias.xmc3 xbias.xmc4 xbias.xmc5 )

let worst = 1e6
foreach cm 85 95
  alter vcm dc = $cm/100
  op
  let low = 1e6
  echo "input common mode 0.$cm V: device, Id (uA), Vds - Vdsat (mV)"
  foreach dev $nfet
    let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    let id = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id])*1e6
    let margin = (vds - vdsat)*1e3
    echo "  $dev $&id $&margin"
    if margin < low
      let low = margin
    end
  end
  foreach dev $nfet_lvt
    let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]
    let vdsat = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let id = abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
    let margin = (vds - vdsat)*1e3
    echo "  $dev $&id $&margin"
    if margin < low
      let low = margin
    end
  end
  foreach dev $pfet_lvt
    let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]
    let vdsat = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let id = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
    let margin = (vds - vdsat)*1e3
    echo "  $dev $&id $&margin"
    if margin < low
      let low = margin
    end
  end
  let headroom_cm0{$cm}_mv = low
  print headroom_cm0{$cm}_mv
  if low < worst
    let worst = low
  end
end
let headroom_min_mv = worst
print headroom_min_mv
.endc
.end
