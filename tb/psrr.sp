* gulsa supply rejection at code 1111, after a trim search

.include ../spice/gulsa_analog.spice
.include fixture.spice

.param trim=32 half=1 ain=0 asup=0
vdd vdd 0 dc {vdd} ac {asup}
vsp srcp 0 dc 1.0 ac {ain/2}
vsn srcn 0 dc 1.0 ac {-ain/2}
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
save outp outn inp inn

* The trim is found here by an ideal search on DC operating points, with the half cell on and the
* same bit order as the calibration logic, and not by the logic and comparator themselves
let code = 0
foreach weight 32 16 8 4 2 1
  let trial = code + $weight
  set value = "$&trial"
  alterparam trim = $value
  reset
  op
  if v(outp) le v(outn)
    let code = trial
  end
end
set value = "$&code"
echo "trim_code = $&code"
alterparam trim = $value
alterparam half = 0

alterparam asup = 1
reset
ac dec 20 1k 20meg
let supply_gain = mag(v(outp)-v(outn))
set supply_plot = $curplot
alterparam asup = 0
alterparam ain = 1
reset
ac dec 20 1k 20meg
let signal_gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let ratio = db(signal_gain/{$supply_plot}.supply_gain)
meas ac psrr_db min ratio
.endc
.end
