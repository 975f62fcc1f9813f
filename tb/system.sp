* gulsa whole circuit: power-up, calibration and a 10 MHz tone at every code

.include ../spice/gulsa.spice
.include fixture.spice

* supply ramp of 1 us, 90 % at 1.4 us; the bench's own buffers have a supply of their own
vdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 0.5u 0 1.5u {vdd})

* the preceding stage holds its output at zero until ready, then sends 8 mV peak at 10 MHz
rgate ready gate_rc 1k
cgate gate_rc 0 20p
btone tone 0 v = 0.008*sin(6.283185307e7*time)*min(max(v(gate_rc)/v(vdd_bench), 0), 1)
vcm_ramp cm_ramp 0 pwl(0 0 0.5u 0 1.5u 1.0)
bsp srcp 0 v = v(cm_ramp) + v(tone)/2
bsn srcn 0 v = v(cm_ramp) - v(tone)/2
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f

xdrive clk rst_n gain_in3 gain_in2 gain_in1 gain_in0 vdd_bench 0 timed_drive
+ c0=0 c1=1 c2=3 c3=7 c4=15 level={vdd}
xdut inp inn outp outn clk rst_n gain_in3 gain_in2 gain_in1 gain_in0 ready
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 gulsa
ct5 trim5 0 5f
ct4 trim4 0 5f
ct3 trim3 0 5f
ct2 trim2 0 5f
ct1 trim1 0 5f
ct0 trim0 0 5f

.control
set num_threads=1
save vdd inp inn outp outn ready rst_n
tran 0.5n 22.6u 0 1n

* A failed meas keeps the value it had, so every figure is first set to one that fails.
let release = 0
let ready_first = 1
meas tran release when v(rst_n)=0.8 rise=1
meas tran ready_first when v(ready)=0.8 rise=1
let cal_clocks = (ready_first-release)/50n
echo "cal_clocks = $&cal_clocks"

* tone windows with ready low
let supply = 100
meas tran supply find v(vdd) at=9u
let ready_c0 = 0
let ready_c1 = 0
let ready_c2 = 0
let ready_c3 = 0
let ready_c4 = 0
meas tran ready_c0 min v(ready) from=9.3u to=9.7u
meas tran ready_c1 min v(ready) from=12.5u to=12.9u
meas tran ready_c2 min v(ready) from=15.7u to=16.1u
meas tran ready_c3 min v(ready) from=18.9u to=19.3u
meas tran ready_c4 min v(ready) from=22.1u to=22.5u
let high = 0.5*supply
let ready_low = (ready_c0 lt high)+(ready_c1 lt high)+(ready_c2 lt high)+(ready_c3 lt high)+(ready_c4 lt high)
echo "ready_low = $&ready_low"

let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata system.txt vin vout
.endc
.end
