* gulsa trim span, carry step and half-LSB cell at code 1111

.include ../spice/gulsa_analog.spice
.include fixture.spice

.param trim=0 half=0
vdd vdd 0 {vdd}
vsp srcp 0 1.0
vsn srcn 0 1.0
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f

xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code=15 trim={trim} half={half}
xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 2f

.control
set num_threads=1
save outp outn
let vd = vector(5)
let index = 0
foreach t 0 31 32 63
  alterparam trim=$t
  reset
  op
  let vd[index] = v(outp)-v(outn)
  let index = index + 1
end

* the half-lsb cell at mid-range
alterparam trim=32
alterparam half=1
reset
op
let vd[4] = v(outp)-v(outn)

let middle = (vd[1]+vd[2])/2
let up = (vd[3]-middle)*1000
let down = (middle-vd[0])*1000
let step = (vd[2]-vd[1])*1000
let mean = (vd[3]-vd[0])*1000/63
let half_mv = abs(vd[4]-vd[2])*1000
let half_ratio = half_mv/mean
let carry_ratio = step/mean
echo "span_up_mv = $&up"
echo "span_down_mv = $&down"
echo "middle_step_mv = $&step"
echo "mean_step_mv = $&mean"
echo "half_step_mv = $&half_mv"
echo "half_ratio = $&half_ratio"
echo "carry_ratio = $&carry_ratio"
.endc
.end
