dulcet-echo model bench: whole macro HD3 at 5 MHz and 0.5 Vpp out, codes 0 and 40, short window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/dulcet_echo.spice
.param code=0

* SUPPLY AND REFERENCE
vavdd avdd 0 {vdd}
vref vrefs 0 1.2
rref vrefs vref 1k

* CONTROL LEVELS OF THE RUNNING SEQUENCER
.include $ROOT/benches/core_levels.sp

* LNA, 100 OHM PER SIDE, 0.5 VPP OUT AT THE NOMINAL GAIN
vcm lcm 0 0.9
vsig lp lcm sin(0 {0.125*10**(-code/20)} 5meg)
esig ln lcm lp lcm -1
rlnap lp vinp 100
rlnan ln vinn 100

* ADC DRIVER INPUT
cloadp voutp 0 0.5p
cloadn voutn 0 0.5p

xdut vinp vinn voutp voutn vref en enb clamp fast settle c1_0 c1_1 c2_0 c2_1 c3_0 c3_1
+ tap0 tap1 tap2 tap3 tap4 tap5 avdd avdd avdd avdd avdd avdd 0 dulcet_echo_core

.control
set num_threads=1

* WINDOW
* The run starts from the operating point with every slow loop settled, as in the macro's own
* HD3 bench, but reads one period from 400 ns instead of four, to keep the model bench short.
foreach code 0 40
  alterparam code = $code
  reset
  save v(voutp) v(voutn)
  tran 0.2n 600n 0 0.2n
  linearize v(voutp) v(voutn)
  let vd = v(voutp) - v(voutn)
  let w = 2*pi*5e6
  let m = (time ge 400n)*(time lt 600n)
  let n = mean(m)
  let c1 = 2*mean(vd*cos(w*time)*m)/n
  let s1 = 2*mean(vd*sin(w*time)*m)/n
  let c3 = 2*mean(vd*cos(3*w*time)*m)/n
  let s3 = 2*mean(vd*sin(3*w*time)*m)/n
  let peak = sqrt(c1^2 + s1^2)
  let hd3 = 20*log10(sqrt(c3^2 + s3^2)/peak)
  echo "hd3_code{$code}_dbc = $&hd3"
  echo "hd3_peak_code{$code}_v = $&peak"
  destroy all
end
.endc
.end
