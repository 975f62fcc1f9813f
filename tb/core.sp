* gulsa_core alone: differential transconductance at 10 MHz, code 1111, outputs held at vocm

* bias voltages as the bias cells give them at tt; at code 1111 gulsa_steer drives every gl to vcas,
* every gc to vcl and every gd low
vdd vdd 0 {vdd}
vgp vgp 0 0.561
vcp vcp 0 0.823
vcl vcl 0 1.378
vtn vtn 0 0.719
vcas vcas 0 1.269
vnb1 nb1 0 0.733
vnb2 nb2 0 0.732

* The bleed gate comes from a 7/192 tail copy into a five-finger diode, so each bleed carries 7/15
* of its tail at every corner, near the 47 % that gulsa_bias gives at tt. A fixed vbl would let the
* bleeds take the whole tail current at ss.
xbleed_copy vbl vtn 0 0 sky130_fd_pr__nfet_01v8 L=1.1 W=21 nf=7
xbleed_diode vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=15 nf=5

* 1 V differential at a 1.0 V input common mode
vinp inp 0 dc 1.0 ac 0.5
vinn inn 0 dc 1.0 ac -0.5

voutp outp 0 {0.575*vdd}
voutn outn 0 {0.575*vdd}

xcore inp inn vgp vcp vcl vtn vcas vbl vcas vcas vcas vcas 0 0 0 0 vcl vcl vcl vcl outp outn cm srcp srcn rb
+ nb1 nb2 vdd 0 gulsa_core

.control
set num_threads=1
save i(voutp) i(voutn)
ac lin 1 10e6 10e6
let gm = 1000 * mag(i(voutp) - i(voutn)) / 2
echo "gm_ms = $&gm"
.endc
.end
