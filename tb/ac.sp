* gulsa gain and bandwidth at each code

.include ../spice/gulsa_analog.spice
.include fixture.spice

.param code=15 ain=1 aout=0
vdd vdd 0 {vdd}

* 100 ohm differential source at 1.0 V common mode
vsp srcp 0 dc 1.0 ac {ain/2}
vsn srcn 0 dc 1.0 ac {-ain/2}
rsp srcp inp 50
rsn srcn inn 50

* output test current for Rout
iop 0 outp dc 0 ac {aout}
ion 0 outn dc 0 ac {-aout}
cop outp 0 250f
con outn 0 250f

xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code={code}

* two resistor units alone, to remove RL from the output impedance at this corner
iref_rl 0 rl_top 10u
xrl_a rl_mid rl_top 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1
xrl_b 0 rl_mid 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1

xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 2f

.control
set num_threads=1
save outp outn inp inn rl_top xdut.xopen.vocm
let codes = vector(5)
let gains = vector(5)
let index = 0
foreach c 0 1 3 7 15
  alterparam code=$c
  reset
  op
  let cm_error = ((v(outp)+v(outn))/2 - v(xdut.xopen.vocm))*1000
  echo "cm_error_c$&index = $&cm_error"
  ac dec 40 100k 2g
  let vout = v(outp)-v(outn)
  let vin = v(inp)-v(inn)
  let g = db(vout/vin)
  meas ac glow find g at=1e6
  meas ac g10 find g at=10e6
  let g3 = glow-3
  meas ac f3 when g=g3 fall=1
  let gains[index] = g10
  wrdata ac_code$c g
  echo "gain_c$&index = $&g10"
  let bwm = f3/1e6
  echo "bw_c$&index = $&bwm"
  let index = index + 1
end
let step1 = gains[1]-gains[0]
let step2 = gains[2]-gains[1]
let step3 = gains[3]-gains[2]
let step4 = gains[4]-gains[3]
echo "step_c1 = $&step1"
echo "step_c2 = $&step2"
echo "step_c3 = $&step3"
echo "step_c4 = $&step4"

* differential output resistance of the amplifier alone, loads and RL removed by calculation
alterparam code=15
alterparam ain=0
alterparam aout=1
reset
op
let rl = v(rl_top)/10u
set rl_ohm = "$&rl"
ac lin 1 100k 100k
let zhalf = mag((v(outp)-v(outn))/2)
let rout = 1/(1/zhalf - 1/$rl_ohm)/1000
echo "rl_half_ohm = $rl_ohm"
echo "zout_half_ohm = $&zhalf"
echo "rout_kohm = $&rout"
.endc
.end
