* gulsa whole circuit: power-up, calibration and a 10 MHz tone at every code

.include ../spice/gulsa.spice
.include fixture.spice

* supply ramp of 1 us, 90 % at 1.4 us; the bench's own buffers have a supply of their own
vdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 0.5u 0 1.5u {vdd})

* the preceding stage sends 8 mV peak at 10 MHz from the start, not waiting for ready, so the tone
* runs during every offset search, the first and those after each change of code
btone tone 0 v = 0.008*sin(6.283185307e7*time)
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
save vdd inp inn outp outn ready rst_n trim5 trim4 trim3 trim2 trim1 trim0
tran 0.5n $&t_stop 0 1n

* A failed meas keeps the value it had, so every figure is first set to one that fails.
let release = 0
let ready_first = 1
meas tran release when v(rst_n)=0.8 rise=1
meas tran ready_first when v(ready)=0.8 rise=1
let cal_clocks = (ready_first-release)/50n
echo "cal_clocks = $&cal_clocks"

* tone windows, those of tb/fixture.spice, with ready low
let supply = 100
meas tran supply find v(vdd) at=$&t_win1_from
let ready_c0 = 0
let ready_c1 = 0
let ready_c2 = 0
let ready_c3 = 0
let ready_c4 = 0
meas tran ready_c0 min v(ready) from=$&t_win1_from to=$&t_win1_to
meas tran ready_c1 min v(ready) from=$&t_win2_from to=$&t_win2_to
meas tran ready_c2 min v(ready) from=$&t_win3_from to=$&t_win3_to
meas tran ready_c3 min v(ready) from=$&t_win4_from to=$&t_win4_to
meas tran ready_c4 min v(ready) from=$&t_win5_from to=$&t_win5_to
let high = 0.5*supply
let ready_low = (ready_c0 lt high)+(ready_c1 lt high)+(ready_c2 lt high)+(ready_c3 lt high)+(ready_c4 lt high)
echo "ready_low = $&ready_low"

let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)

* the output's dc over each window, whose 0.4 us hold four whole periods of the tone
let dc_c0 = 1
let dc_c1 = 1
let dc_c2 = 1
let dc_c3 = 1
let dc_c4 = 1
meas tran dc_c0 avg vout from=$&t_win1_from to=$&t_win1_to
meas tran dc_c1 avg vout from=$&t_win2_from to=$&t_win2_to
meas tran dc_c2 avg vout from=$&t_win3_from to=$&t_win3_to
meas tran dc_c3 avg vout from=$&t_win4_from to=$&t_win4_to
meas tran dc_c4 avg vout from=$&t_win5_from to=$&t_win5_to
let offset_c0_mv = abs(dc_c0)*1000
let offset_c1_mv = abs(dc_c1)*1000
let offset_c2_mv = abs(dc_c2)*1000
let offset_c3_mv = abs(dc_c3)*1000
let offset_c4_mv = abs(dc_c4)*1000
echo "offset_c0_mv = $&offset_c0_mv"
echo "offset_c1_mv = $&offset_c1_mv"
echo "offset_c2_mv = $&offset_c2_mv"
echo "offset_c3_mv = $&offset_c3_mv"
echo "offset_c4_mv = $&offset_c4_mv"

* trim code found at each code, read in the middle of its window
let b5 = v(trim5) gt high
let b4 = v(trim4) gt high
let b3 = v(trim3) gt high
let b2 = v(trim2) gt high
let b1 = v(trim1) gt high
let b0 = v(trim0) gt high
let trim_word = 32*b5+16*b4+8*b3+4*b2+2*b1+b0
let mid1 = (t_win1_from + t_win1_to)/2
let mid2 = (t_win2_from + t_win2_to)/2
let mid3 = (t_win3_from + t_win3_to)/2
let mid4 = (t_win4_from + t_win4_to)/2
let mid5 = (t_win5_from + t_win5_to)/2
let code_c0 = -1
let code_c1 = -1
let code_c2 = -1
let code_c3 = -1
let code_c4 = -1
meas tran code_c0 find trim_word at=$&mid1
meas tran code_c1 find trim_word at=$&mid2
meas tran code_c2 find trim_word at=$&mid3
meas tran code_c3 find trim_word at=$&mid4
meas tran code_c4 find trim_word at=$&mid5
let trim_code_c0 = floor(code_c0+0.5)
let trim_code_c1 = floor(code_c1+0.5)
let trim_code_c2 = floor(code_c2+0.5)
let trim_code_c3 = floor(code_c3+0.5)
let trim_code_c4 = floor(code_c4+0.5)
echo "trim_code_c0 = $&trim_code_c0"
echo "trim_code_c1 = $&trim_code_c1"
echo "trim_code_c2 = $&trim_code_c2"
echo "trim_code_c3 = $&trim_code_c3"
echo "trim_code_c4 = $&trim_code_c4"

wrdata system.txt vin vout
* the windows of the five codes, a line each, for meas/gain_error.tcl
echo "$&t_win1_from $&t_win1_to" > windows.txt
echo "$&t_win2_from $&t_win2_to" >> windows.txt
echo "$&t_win3_from $&t_win3_to" >> windows.txt
echo "$&t_win4_from $&t_win4_to" >> windows.txt
echo "$&t_win5_from $&t_win5_to" >> windows.txt
.endc
.end
