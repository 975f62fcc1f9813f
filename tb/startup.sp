* gulsa start-up of the constant-gm bias and the trim reference from a 1 us supply ramp

.include ../spice/gulsa_analog.spice
.include fixture.spice

vdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 0.5u 0 1.5u {vdd})
vsp srcp 0 pwl(0 0 0.5u 0 1.5u 1.0)
vsn srcn 0 pwl(0 0 0.5u 0 1.5u 1.0)
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f

xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd_bench 0
+ static_drive code=15
xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 5f

.control
set num_threads=1
* the voltage across RB is the constant-gm current times RB; the reference is read at its output device
save vdd bias_ok xdut.xopen.rb_core @m.xdut.xopen.xiref.xm3.msky130_fd_pr__pfet_01v8[id]
tran 2n 12u 0 5n
let bias = v(xdut.xopen.rb_core)
let reference = @m.xdut.xopen.xiref.xm3.msky130_fd_pr__pfet_01v8[id]
let last = length(bias) - 1
let bias_error = abs(bias/bias[last] - 1)
let reference_error = abs(reference/reference[last] - 1)
let v90 = 0.9*v(vdd)[last]
let vhalf = 0.5*v(vdd)[last]
meas tran t90 when v(vdd)=v90 rise=1
meas tran t_bias when bias_error=0.05 cross=last
meas tran t_reference when reference_error=0.05 cross=last
meas tran t_ok when v(bias_ok)=vhalf rise=1
let bias_us = (t_bias - t90)*1e6
let reference_us = (t_reference - t90)*1e6
let start_us = max(bias_us, reference_us)
let bias_ok_us = (t_ok - t90)*1e6
echo "bias_start_us = $&bias_us"
echo "reference_start_us = $&reference_us"
echo "start_us = $&start_us"
echo "bias_ok_us = $&bias_ok_us"

* final currents, so that a false operating point that holds to the end is seen too
let reference_ua = reference[last]*1e6
let bias_mv = bias[last]*1000
echo "reference_ua = $&reference_ua"
echo "bias_mv = $&bias_mv"
.endc
.end
