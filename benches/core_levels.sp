* Control levels of the running sequencer at gain code {code}, for benches of the analog core.
* The decode is the sequencer's: codes above 40 act as 40, coarse steps go to cell 3 first, and a
* cell with one step sets D0, with two steps D0 and D1.
.param wanted={min(code, 40)} coarse={floor(wanted/6)} fine={wanted - 6*coarse}
.param steps3={min(coarse, 2)} steps2={min(max(coarse - 2, 0), 2)} steps1={max(coarse - 4, 0)}

ven en 0 {vdd}
venb enb 0 0
vclamp clamp 0 0
vfast fast 0 0
vsettle settle 0 0
vc1_0 c1_0 0 {vdd*min(steps1, 1)}
vc1_1 c1_1 0 {vdd*floor(steps1/2)}
vc2_0 c2_0 0 {vdd*min(steps2, 1)}
vc2_1 c2_1 0 {vdd*floor(steps2/2)}
vc3_0 c3_0 0 {vdd*min(steps3, 1)}
vc3_1 c3_1 0 {vdd*floor(steps3/2)}
vtap0 tap0 0 {vdd*(1 - min(abs(fine - 0), 1))}
vtap1 tap1 0 {vdd*(1 - min(abs(fine - 1), 1))}
vtap2 tap2 0 {vdd*(1 - min(abs(fine - 2), 1))}
vtap3 tap3 0 {vdd*(1 - min(abs(fine - 3), 1))}
vtap4 tap4 0 {vdd*(1 - min(abs(fine - 4), 1))}
vtap5 tap5 0 {vdd*(1 - min(abs(fine - 5), 1))}
