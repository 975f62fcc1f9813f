* gulsa power-up and calibration at code 1111 with a 10 MHz tone at the input during the search

.include ../spice/gulsa.spice
.include fixture.spice

* tone_mv: the tone's peak differential amplitude at the source; full scale at code 1111, 300
* mVppd at the output, is about 9.4 mV at the source. tone_deg: its phase at time 0
.param tone_mv = 0
.param tone_deg = 0

* supply ramp of 1 us, 90 % at 1.4 us; the bench's own buffers have a supply of their own
vdd vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
vdd_bench vdd_bench 0 pwl(0 0 0.5u 0 1.5u {vdd})

* The preceding stage sends the tone from the start, rising with its supply, through the offset
* search; once ready is high it stops, so that the offset is read with no tone at the input. The
* comparator decides every 4 clocks, 2 periods of the tone, so it sees the tone at one phase.
* ready drives the gate through a copy, so that it carries only the load of the calibration bench
bgate gate_in 0 v = v(ready)
rgate gate_in gate_rc 1k
cgate gate_rc 0 20p
btone tone 0 v = {tone_mv*1e-3}*sin(6.283185307e7*time + {tone_deg*pi/180})
+ *v(cm_ramp)*min(max(1 - v(gate_rc)/{vdd}, 0), 1)
vcm_ramp cm_ramp 0 pwl(0 0 0.5u 0 1.5u 1.0)
bsp srcp 0 v = v(cm_ramp) + v(tone)/2
bsn srcn 0 v = v(cm_ramp) - v(tone)/2
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f

* one calibration, at code 1111, which the code then keeps; the run ends with the first window
xdrive clk rst_n gain_in3 gain_in2 gain_in1 gain_in0 vdd_bench 0 timed_drive
+ c0=15 c1=15 c2=15 c3=15 c4=15 level={vdd}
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
save vdd inp inn outp outn ready rst_n tone trim5 trim4 trim3 trim2 trim1 trim0
let stop = t_code1
tran 0.5n $&stop 0 1n
let vd = v(outp)-v(outn)
let vin = v(inp)-v(inn)

* A failed meas keeps the value it had, so every figure is first set to one that fails.
let release = 0
let ready_first = 1
meas tran release when v(rst_n)=0.8 rise=1
meas tran ready_first when v(ready)=0.8 rise=1
let cal_clocks = (ready_first-release)/50n
echo "cal_clocks = $&cal_clocks"

* the tone's peak at the pins, from its rms over whole periods: with rst_n low, and during the
* search, which starts at the end of the pre-search window and takes 6 bits of 4 clocks
let search_from = t_pre_to
let search_to = t_pre_to + 1.2u
let open_rms = 0
let search_rms = 0
meas tran open_rms rms vin from=$&t_reset_from to=$&t_reset_to
meas tran search_rms rms vin from=$&search_from to=$&search_to
let pins_open_mv = open_rms*sqrt(2)*1000
let pins_search_mv = search_rms*sqrt(2)*1000
echo "pins_open_mv = $&pins_open_mv"
echo "pins_search_mv = $&pins_search_mv"

* after the calibration, ready high and the tone off, in the first window of tb/fixture.spice;
* the tone's own peak there, and the output's peak-to-peak, show that none of it is left
let after = 1
let tone_left = 1
let ripple = 1
meas tran after avg vd from=$&t_win1_from to=$&t_win1_to
let tone_abs = abs(v(tone))
meas tran tone_left max tone_abs from=$&t_win1_from to=$&t_win1_to
meas tran ripple pp vd from=$&t_win1_from to=$&t_win1_to
let offset_mv = abs(after)*1000
let tone_left_mv = tone_left*1000
let ripple_mv = ripple*1000
echo "offset_mv = $&offset_mv"
echo "tone_left_mv = $&tone_left_mv"
echo "ripple_mv = $&ripple_mv"

* ready low in the window, and the trim code found, read in the middle of the window
let supply = 100
meas tran supply find v(vdd) at=$&t_win1_from
let high = 0.5*supply
let ready_min = 0
meas tran ready_min min v(ready) from=$&t_win1_from to=$&t_win1_to
let ready_low = ready_min lt high
echo "ready_low = $&ready_low"
let b5 = v(trim5) gt high
let b4 = v(trim4) gt high
let b3 = v(trim3) gt high
let b2 = v(trim2) gt high
let b1 = v(trim1) gt high
let b0 = v(trim0) gt high
let trim_word = 32*b5+16*b4+8*b3+4*b2+2*b1+b0
let mid1 = (t_win1_from + t_win1_to)/2
let code = -1
meas tran code find trim_word at=$&mid1
let trim_code = floor(code+0.5)
echo "trim_code = $&trim_code"
.endc
.end
