# usage: tclsh model/fit.tcl, as the model bench of signoff/gulsa.toml
# Simulates the blocks at the corner that signoff sets, writes
# $SIGNOFF_DIR/gulsa_model.params, runs the model in Icarus at the same codes
# and prints gain_err_db, the largest gap in dB at 10 MHz over the five codes.

set root [pwd]
source [file join $root meas lib.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        meas::fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
cd $dir
set vdd [meas::positive $env(SIGNOFF_VDD) "supply"]
set temp $env(SIGNOFF_TEMP)
set codes {0 1 3 7 15}
set boltzmann 1.380649e-23

# decks
proc deck {name body} {
    global dir root env
    set channel [open [file join $dir $name.sp] w]
    puts $channel "* gulsa model fit, $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include $root/spice/gulsa_analog.spice"
    puts $channel ".include $root/tb/fixture.spice"
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# runs a deck and returns its "name = value" lines as a dict
proc run {name} {
    global dir
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        meas::fail "ngspice failed on $name.sp: [lindex [split $message \n] 0]"
    }
    set channel [open [file join $dir $name.log] r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*[Ff]atal|.*aborted|.*doAnalyses: TRAN:  Timestep too small).*$} $text line]} {
        meas::fail "$name.sp: $line"
    }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![meas::is_number $value]} {
            meas::fail "$name.sp printed $key = $value"
        }
        dict set figures $key $value
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        meas::fail "the fit runs printed no $key"
    }
    return [dict get $figures $key]
}

set source {
vsp srcp 0 dc 1.0 ac {ain/2} sin(1.0 {amp/2} 10meg)
vsn srcn 0 dc 1.0 ac {-ain/2} sin(1.0 {-amp/2} 10meg)
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f
xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 2f
}

# small signal: gain, pole, supply gain, input short, offset and trim step
deck small ".param code=15 trim=32 half=0 cal=0 ain=1 asup=0 amp=0
vdd vdd 0 dc {vdd} ac {asup}
xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code={code} trim={trim} half={half} cal={cal}
$source
.control
set num_threads=1
save outp outn inp inn srcp srcn
let index = 0
foreach c $codes
  alterparam code=\$c
  reset
  ac dec 40 100k 2g
  let vout = v(outp)-v(outn)
  let vin = v(inp)-v(inn)
  let g = db(vout/vin)
  meas ac glow find g at=1e6
  meas ac g10 find g at=10e6
  let g3 = glow-3
  meas ac f3 when g=g3 fall=1
  echo \"glow_c\$&index = \$&glow\"
  echo \"g10_c\$&index = \$&g10\"
  echo \"f3_c\$&index = \$&f3\"
  let index = index + 1
end

alterparam code=15
alterparam ain=0
alterparam asup=1
reset
ac dec 20 1k 20meg
let sup = mag(v(outp)-v(outn))
let supmax = vecmax(sup)
echo \"supply_gain = \$&supmax\"

alterparam asup=0
alterparam ain=1
alterparam cal=1
reset
ac lin 1 1meg 1meg
let kept = mag(v(inp)-v(inn))/mag(v(srcp)-v(srcn))
echo \"short_kept = \$&kept\"

alterparam ain=0
alterparam cal=0
foreach t 0 32 63
  alterparam trim=\$t
  reset
  op
  let vd = v(outp)-v(outn)
  echo \"vd_trim\$t = \$&vd\"
  let vcm = (v(outp)+v(outn))/2
  echo \"vcm_trim\$t = \$&vcm\"
end
alterparam half=1
alterparam trim=32
reset
op
let vd = v(outp)-v(outn)
echo \"vd_half = \$&vd\"
.endc"
set small [run small]

# linearity, each code at 300 mVppd out
set linear {}
foreach code $codes index {0 1 2 3 4} {
    set g10 [figure $small g10_c$index]
    lappend linear [expr {0.15 / 10 ** ($g10 / 20.0)}]
}
set body ".param code=15 amp=0.15 ain=0
vdd vdd 0 {vdd}
xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code={code}
$source
.control
set num_threads=1
save outp outn"
foreach code $codes index {0 1 2 3 4} amp $linear {
    append body "
alterparam code=$code
alterparam amp=$amp
reset
tran 0.25n 1.8u 0 0.25n
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
wrdata thd_c$index.txt vout"
}
append body "\n.endc"
deck linearity $body
run linearity

# noise at code 1111, referred to the source, whose own 100 ohm is taken out
deck noise ".param ain=0 amp=0
vdd vdd 0 {vdd}
vcm cm_src 0 1.0
vdiff srcp cm_src dc 0 ac 1
rsp srcp inp 50
rsn cm_src inn 50
cop outp 0 250f
con outn 0 250f
xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code=15
xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 2f
.control
set num_threads=1
noise v(outp,outn) vdiff lin 1 10meg 10meg 1
setplot noise1
let nv = inoise_spectrum
echo \"noise_in = \$&nv\"
.endc"
set noise [run noise]

# common-mode settling after a code change from 1111 to 0000 at 300 ns, 3 us in all
set level $vdd
set steps {}
foreach bit {3 2 1 0} {
    lappend steps "vgain$bit gain${bit}_in 0 pwl(0 $level 300n $level 300.1n 0)
xgain$bit gain${bit}_in 0 0 vdd vdd gain$bit sky130_fd_sc_hd__buf_2"
}
deck settling ".param ain=0 amp=0
vdd vdd 0 {vdd}
[join $steps \n]
vtrim trim_in 0 0
xtrim5 trim_in_high 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
vtrim5 trim_in_high 0 $level
xtrim4 trim_in 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 trim_in 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 trim_in 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 trim_in 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 trim_in 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xhalf trim_in 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
xcal trim_in 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2
xclk trim_in 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
$source
.control
set num_threads=1
save outp outn
tran 0.5n 3.3u 0 0.5n
linearize v(outp) v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata settling.txt vcm
.endc"
run settling

# fitted parameters
set gains {}
set poles {}
set a3s {}
foreach index {0 1 2 3 4} amp $linear {
    set glow [figure $small glow_c$index]
    set g [expr {10 ** ($glow / 20.0)}]
    lappend gains $g
    lappend poles [figure $small f3_c$index]

    lassign [meas::read_pairs [file join $dir thd_c$index.txt]] scale columns
    lassign [meas::window $scale [lindex $columns 0] 1e-6 1.8e-6] times values
    lassign [meas::sine_fit $times $values 10e6] first phase1
    lassign [meas::sine_fit $times $values 30e6] third phase3
    # y = g (x - a3 x^3) puts -g a3 A^3 / 4 on the third harmonic, in phase with 3 times the fundamental's
    set ratio [expr {$third / $first * cos(($phase3 - 3 * $phase1) * $meas::pi / 180.0)}]
    lappend a3s [expr {-4.0 * $ratio / ($amp * $amp * (1.0 - 3.0 * $ratio))}]
}

set g16 [lindex $gains 4]
set vd0 [figure $small vd_trim0]
set vd32 [figure $small vd_trim32]
set vd63 [figure $small vd_trim63]
set trim_step [expr {($vd63 - $vd0) / 63.0 / $g16}]
set offset [expr {$vd32 / $g16}]
set half_step [expr {([figure $small vd_half] - $vd32) / $g16}]
set kept [figure $small short_kept]
if {$kept <= 0 || $kept >= 1} {
    meas::fail "the input short kept $kept of the source"
}
set short_ohm [expr {100.0 * $kept / (1.0 - $kept)}]
set thermal [expr {4 * $boltzmann * ($temp + 273.15) * 100.0}]
set density [figure $noise noise_in]
set own [expr {$density ** 2 - $thermal}]
if {$own <= 0} {
    meas::fail "the noise density of $density V/rtHz is below the source's own"
}
set noise_v [expr {sqrt($own)}]
set supply_gain [figure $small supply_gain]
set vocm_ratio [expr {[figure $small vcm_trim32] / $vdd}]

lassign [meas::read_pairs [file join $dir settling.txt]] scale columns
set vcm [lindex $columns 0]
set final [meas::interpolate $scale $vcm 3.29e-6]
set peak 0.0
set peak_time 0.0
foreach t $scale value $vcm {
    if {$t > 300e-9 && abs($value - $final) > abs($peak)} {
        set peak [expr {$value - $final}]
        set peak_time $t
    }
}
if {abs($peak) < 1e-4} {
    meas::fail "the output common mode moved by less than 0.1 mV after the code change"
}
# The loop rings, so the model's single time constant is taken from the time to
# settle within 10 mV rather than from the first fall.
set band 0.01
set settled ""
foreach t $scale value $vcm {
    if {$t > 300e-9 && abs($value - $final) > $band} {
        set settled $t
    }
}
if {$settled eq "" || $settled > 3.2e-6} {
    meas::fail "the output common mode had not settled within 10 mV by the end of the run"
}
set cm_settle [expr {$settled - 300e-9}]
set cm_tau [expr {abs($peak) > $band ? $cm_settle / log(abs($peak) / $band) : $cm_settle}]
# the step was 15 units down, and the model adds cm_kick_v per 15 units up
set cm_kick [expr {-$peak}]

set params [file join $dir gulsa_model.params]
set channel [open $params w]
puts $channel "# generated by model/fit.tcl (make model) at $env(SIGNOFF_CORNER), $vdd V, $temp C"
foreach index {0 1 2 3 4} {
    puts $channel [format "gain_c%d %.6g" $index [lindex $gains $index]]
    puts $channel [format "pole_c%d_hz %.6g" $index [lindex $poles $index]]
    puts $channel [format "a3_c%d %.6g" $index [lindex $a3s $index]]
}
foreach {name value} [list offset_v $offset trim_step_v $trim_step half_step_v $half_step short_ohm $short_ohm \
        noise_v_rthz $noise_v supply_gain $supply_gain vdd_v $vdd vocm_ratio $vocm_ratio cm_kick_v $cm_kick \
        cm_tau_s $cm_tau] {
    puts $channel [format "%s %.6g" $name $value]
}
close $channel

# the model at the same codes, 30 mV peak out, where its third-order term is below 1e-4
set vvp [file join $dir tone.vvp]
if {[catch {exec iverilog -g2012 -o $vvp -Ptb_tone.PARAMETER_FILE=\"$params\" \
        [file join $root model gulsa_model.sv] [file join $root model tb_tone.sv] 2>@1} message]} {
    meas::fail "iverilog failed: $message"
}
set worst 0.0
foreach code $codes index {0 1 2 3 4} {
    set amp [expr {0.03 / 2 ** $index}]
    if {[catch {exec vvp -n $vvp +code=$code +freq=10e6 +amp=$amp +stop=2e-6 +file=model_c$index.txt 2>@1} message]} {
        meas::fail "the model's tone bench failed at code $code: $message"
    }
    lassign [meas::read_pairs [file join $dir model_c$index.txt]] scale columns
    set amplitudes {}
    foreach values $columns {
        lassign [meas::window $scale $values 1e-6 2e-6] times samples
        lappend amplitudes [lindex [meas::sine_fit $times $samples 10e6] 0]
    }
    set model_db [expr {20 * log10([lindex $amplitudes 1] / [lindex $amplitudes 0])}]
    set error [expr {$model_db - [figure $small g10_c$index]}]
    meas::print model_gain_c$index $model_db %.4f
    meas::print model_error_c$index $error %.4f
    set worst [expr {max($worst, abs($error))}]
}

foreach index {0 1 2 3 4} {
    meas::print fit_gain_c$index [lindex $gains $index] %.5g
    meas::print fit_pole_c${index}_mhz [expr {[lindex $poles $index] / 1e6}] %.4g
    meas::print fit_a3_c$index [lindex $a3s $index] %.4g
}
meas::print fit_offset_mv [expr {$offset * 1e3}] %.4g
meas::print fit_trim_step_mv [expr {$trim_step * 1e3}] %.4g
meas::print fit_half_step_mv [expr {$half_step * 1e3}] %.4g
meas::print fit_half_ratio [expr {abs($half_step / $trim_step)}] %.4f
meas::print fit_short_ohm $short_ohm %.4g
meas::print fit_noise_nv [expr {$noise_v * 1e9}] %.4g
meas::print fit_supply_gain $supply_gain %.4g
meas::print fit_cm_kick_mv [expr {$cm_kick * 1e3}] %.4g
meas::print fit_cm_tau_ns [expr {$cm_tau * 1e9}] %.4g
meas::print cm_settle_ns [expr {$cm_settle * 1e9}] %.4g
meas::print gain_err_db $worst %.4f
