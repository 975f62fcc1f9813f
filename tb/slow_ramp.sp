* gulsa power-up from a 100 us supply ramp and calibration at code 1111

.include ../spice/gulsa.spice
.include fixture.spice

* supply ramp of 100 us, 90 % at 90.5 us; the bench's own buffers have a supply of their own.
* The run ends at 99.5 us, before the ramp does, so 90 % is taken from vdd_final
vdd vdd 0 pwl(0 0 0.5u 0 100.5u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 0.5u 0 100.5u {vdd})
vdd_final vdd_final 0 {vdd}

* 100 ohm differential source, its 1.0 V common mode rising with the supply, held at zero
vsp srcp 0 pwl(0 0 0.5u 0 100.5u 1.0)
vsn srcn 0 pwl(0 0 0.5u 0 100.5u 1.0)
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f

* 20 MHz clock from the start, rst_n released t_hold of tb/fixture.spice (5 us) after the supply
* reaches 90 %, code 1111
.param t_slow_release = {90.5u + t_hold}
.csparam t_slow_release = {t_slow_release}
vclk clk_in 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xclk clk_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
vrst rst_in 0 pwl(0 0 {t_slow_release} 0 {t_slow_release + 0.1n} {vdd})
xrst rst_in 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
bgain gain_in 0 v = v(vdd_bench)
xgain3 gain_in 0 0 vdd_bench vdd_bench gain_in3 sky130_fd_sc_hd__buf_2
xgain2 gain_in 0 0 vdd_bench vdd_bench gain_in2 sky130_fd_sc_hd__buf_2
xgain1 gain_in 0 0 vdd_bench vdd_bench gain_in1 sky130_fd_sc_hd__buf_2
xgain0 gain_in 0 0 vdd_bench vdd_bench gain_in0 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn clk rst_n gain_in3 gain_in2 gain_in1 gain_in0 ready
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 gulsa
cready ready 0 5f
ct5 trim5 0 5f
ct4 trim4 0 5f
ct3 trim3 0 5f
ct2 trim2 0 5f
ct1 trim1 0 5f
ct0 trim0 0 5f

.control
set num_threads=1
save vdd vdd_final outp outn ready rst_n xdut.xanalog.xopen.rb_core
+ @m.xdut.xanalog.xopen.xiref.xm3.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 99.5u 0 1n

* start-up, as in the start-up bench, against the values 0.1 us before rst_n is released,
* because the calibration that follows moves the bias
let bias = v(xdut.xanalog.xopen.rb_core)
let reference = @m.xdut.xanalog.xopen.xiref.xm3.msky130_fd_pr__pfet_01v8[id]
let last = length(bias) - 1
let settled_at = t_slow_release - 0.1u
meas tran bias_settled find bias at=$&settled_at
meas tran reference_settled find reference at=$&settled_at
let bias_error = abs(bias/bias_settled - 1)
let reference_error = abs(reference/reference_settled - 1)
let v90 = 0.9*v(vdd_final)[last]
meas tran t90 when v(vdd)=v90 rise=1
meas tran t_bias when bias_error=0.05 cross=last from=0 to=$&settled_at
meas tran t_reference when reference_error=0.05 cross=last from=0 to=$&settled_at
let bias_start_us = (t_bias - t90)*1e6
let reference_start_us = (t_reference - t90)*1e6
let start_us = max(bias_start_us, reference_start_us)
let bias_shift_pct = (bias[last]/bias_settled - 1)*100
let reference_shift_pct = (reference[last]/reference_settled - 1)*100
meas tran bias_excursion max bias_error from=$&settled_at to=99.5u
meas tran reference_excursion max reference_error from=$&settled_at to=99.5u
let bias_excursion_pct = bias_excursion*100
let reference_excursion_pct = reference_excursion*100
echo "bias_start_us = $&bias_start_us"
echo "reference_start_us = $&reference_start_us"
echo "start_us = $&start_us"
echo "bias_shift_pct = $&bias_shift_pct"
echo "reference_shift_pct = $&reference_shift_pct"
echo "bias_excursion_pct = $&bias_excursion_pct"
echo "reference_excursion_pct = $&reference_excursion_pct"

* calibration
meas tran release when v(rst_n)=0.8 rise=1
meas tran ready_first when v(ready)=0.8 rise=1
let release_after_t90_us = (release - t90)*1e6
let cal_clocks = (ready_first - release)/50n
echo "release_after_t90_us = $&release_after_t90_us"
echo "cal_clocks = $&cal_clocks"

* offset with ready high, over a window of the length of those of tb/fixture.spice that starts,
* as the first window of the calibration bench does, about 0.4 us after ready
let vd = v(outp) - v(outn)
let window_from = ready_first + 0.4u
let window_to = window_from + t_window
meas tran after avg vd from=$&window_from to=$&window_to
meas tran ready_low min v(ready) from=$&window_from to=$&window_to
let offset_mv = abs(after)*1000
let ready_held = ready_low gt 0.8
echo "offset_mv = $&offset_mv"
echo "ready_held = $&ready_held"
.endc
.end
