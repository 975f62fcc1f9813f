* gulsa_core alone: differential transconductance at 10 MHz, code 1111, outputs held at 0.55 vdd

* bias voltages as the bias cells give them at tt; at code 1111 gulsa_steer drives every gl to vcas,
* every gc to vcl and every gd low
vdd vdd 0 {vdd}
vgp vgp 0 0.558
vcp vcp 0 0.717
vcl vcl 0 1.498
vtn vtn 0 0.737
vcas vcas 0 1.343
vnb1 nb1 0 0.733
vnb2 nb2 0 0.732

* 1 V differential at a 1.0 V input common mode
vinp inp 0 dc 1.0 ac 0.5
vinn inn 0 dc 1.0 ac -0.5

voutp outp 0 {0.55*vdd}
voutn outn 0 {0.55*vdd}

xcore inp inn vgp vcp vcl vtn vcas vcas vcas vcas vcas 0 0 0 0 vcl vcl vcl vcl outp outn cm srcp srcn rb
+ nb1 nb2 vdd 0 gulsa_core

.control
set num_threads=1
save i(voutp) i(voutn)
ac lin 1 10e6 10e6
let gm = 1000 * mag(i(voutp) - i(voutn)) / 2
echo "gm_ms = $&gm"
.endc
.end
