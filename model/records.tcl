# usage: tclsh model/records.tcl PARAMS VALUES OUT
# The records too long for CI, on the model with the parameters PARAMS: THD
# against output amplitude at codes 0000 and 1111, the gain over frequency at
# every code, and 1000 calibrations with rtl/gulsa_cal.sv in the loop, whose
# offsets spread as the transistors' offset before trim in VALUES (a sign-off
# values.csv). Writes the tables to OUT (reStructuredText) and the curves to
# OUT's folder as model_thd.txt and model_gain.txt.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas lib.tcl]

if {[llength $argv] != 3} {
    meas::fail "usage: tclsh model/records.tcl PARAMS VALUES OUT"
}
lassign $argv params values out
foreach path [list $params $values] {
    if {![file readable $path]} {
        meas::fail "cannot read $path"
    }
}
set params [file normalize $params]
set work [file join $root build model records]
file mkdir $work

# parameters
set fitted {}
set channel [open $params r]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) (\S+)$} $line -> name value]} {
        dict set fitted $name $value
    }
}
close $channel
foreach name {gain_c4 trim_step_v} {
    if {![dict exists $fitted $name]} {
        meas::fail "$params has no $name"
    }
}
set header [lindex [split [exec head -1 $params] \n] 0]
set run_revision [file join [file dirname [file dirname [file dirname [file normalize $values]]]] revision]
if {![file readable $run_revision]} {
    meas::fail "cannot read $run_revision, the revision of the sign-off run behind $values"
}
set run_revision [string trim [exec cat $run_revision]]

# spread of the offset before trim, every sample at tt
set offsets {}
set channel [open $values r]
foreach line [split [read $channel] \n] {
    set fields [split $line ,]
    if {[lindex $fields 0] eq "offset_pre" && [string match "tt sample *" [lindex $fields 1]]} {
        lappend offsets [lindex $fields 2]
    }
}
close $channel
if {[llength $offsets] < 5} {
    meas::fail "$values holds [llength $offsets] samples of offset_pre at tt, at least 5 are needed"
}
# offset_pre is a magnitude, so its spread is the root mean square
set sum 0.0
foreach value $offsets {
    set sum [expr {$sum + $value * $value}]
}
set sigma_out_mv [expr {sqrt($sum / [llength $offsets])}]
set sigma_in [expr {$sigma_out_mv * 1e-3 / [dict get $fitted gain_c4]}]

proc compile {top sources {extra {}}} {
    global work params root
    set vvp [file join $work $top[regsub -all {[^0-9]} [join $extra ""] ""].vvp]
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $vvp -P$top.PARAMETER_FILE=\"$params\" {*}$extra {*}$files 2>@1} message]} {
        meas::fail "iverilog failed on $top: $message"
    }
    return $vvp
}

proc tone {vvp code freq amp stop} {
    global work
    set file [file join $work tone.txt]
    if {[catch {exec vvp -n $vvp +code=$code +freq=$freq +amp=$amp +stop=$stop +file=$file 2>@1} message]} {
        meas::fail "the tone bench failed: $message"
    }
    return $file
}

set tones [compile tb_tone {model/gulsa_model.sv model/tb_tone.sv}]

# THD against output amplitude, 10 MHz
set thd_rows {}
foreach code {0 15} index {0 4} {
    set gain [dict get $fitted gain_c$index]
    foreach output_mvpp {50 100 200 300 400 500 600} {
        set amp [expr {$output_mvpp * 1e-3 / 2 / $gain}]
        set file [tone $tones $code 10e6 $amp 1.8e-6]
        # meas/thd.tcl reads the first data column, so the output is written alone
        set output [file join $work output.txt]
        set channel [open $file r]
        set lines {}
        foreach line [split [read $channel] \n] {
            if {[llength $line] == 4} {
                lappend lines "[lindex $line 2] [lindex $line 3]"
            }
        }
        close $channel
        set channel [open $output w]
        puts $channel [join $lines \n]
        close $channel
        set text [exec tclsh [file join $root meas thd.tcl] $output 10e6 1e-6 8 thd]
        if {![regexp {thd = (\S+)} $text -> thd]} {
            meas::fail "meas/thd.tcl printed no thd"
        }
        lappend thd_rows [list $code $output_mvpp $thd]
    }
}

# gain over frequency, 30 mV peak out
set gain_rows {}
foreach code {0 1 3 7 15} index {0 1 2 3 4} {
    set amp [expr {0.03 / [dict get $fitted gain_c$index]}]
    foreach freq {1e6 3e6 10e6 30e6 50e6 70e6 100e6 150e6 200e6 300e6 500e6} {
        set periods [expr {max(4, int($freq * 1e-6))}]
        set start [expr {0.5e-6}]
        set stop [expr {$start + $periods / $freq}]
        set file [tone $tones $code $freq $amp [expr {$stop + 2e-9}]]
        set text [exec tclsh [file join $root meas tone.tcl] $file $freq $start $periods vin vout]
        if {![regexp {vout_gain = (\S+)} $text -> gain_db]} {
            meas::fail "meas/tone.tcl printed no vout_gain"
        }
        lappend gain_rows [list $code $freq $gain_db]
    }
}

# calibrations, with the model's noise and without it
set draws 1000
set lsb [expr {[dict get $fitted trim_step_v] * [dict get $fitted gain_c4]}]
set calibration_rows {}
foreach noise {1.0 0.0} {
    set vvp [compile tb_calibration {model/gulsa_model.sv rtl/gulsa_cal.sv model/tb_calibration.sv} \
        [list -Ptb_calibration.NOISE=$noise]]
    set file [file join $work calibration_$noise.txt]
    if {[catch {exec vvp -n $vvp +draws=$draws +sigma=$sigma_in +seed=20261224 +file=$file 2>@1} message]} {
        meas::fail "the calibration bench failed: $message"
    }
    set worst 0.0
    set over_limit 0
    set over_half 0
    set over_one 0
    set ends 0
    set late 0
    set count 0
    set channel [open $file r]
    foreach line [split [read $channel] \n] {
        if {$line eq ""} {
            continue
        }
        lassign $line draw offset trim clocks residual
        incr count
        set size [expr {abs($residual)}]
        set worst [expr {max($worst, $size)}]
        if {$size > 10e-3} { incr over_limit }
        if {$size > $lsb / 2} { incr over_half }
        if {$size > $lsb} { incr over_one }
        if {$trim == 0 || $trim == 63} { incr ends }
        if {$clocks > 64} { incr late }
    }
    close $channel
    if {$count != $draws} {
        meas::fail "the calibration bench wrote $count of $draws draws"
    }
    lappend calibration_rows [list [format %.2f [expr {$worst * 1e3}]] $over_limit $over_half $over_one $ends $late]
}

# curves for the datasheet
set folder [file dirname [file normalize $out]]
set channel [open [file join $folder model_thd.txt] w]
puts $channel "# generated by model/records.tcl (make model-records): code output_mvpp thd_dbc"
foreach row $thd_rows {
    puts $channel [join $row " "]
}
close $channel
set channel [open [file join $folder model_gain.txt] w]
puts $channel "# generated by model/records.tcl (make model-records): code frequency_hz gain_db"
foreach row $gain_rows {
    puts $channel [join $row " "]
}
close $channel

# tables
set revision [exec git -C $root rev-parse --short HEAD]
set channel [open $out w]
puts $channel ".. generated by model/records.tcl (make model-records); edit the script, not this file"
puts $channel ""
puts $channel "Records on the real-number model"
puts $channel "================================"
puts $channel ""
puts $channel "Every figure here comes from the model, model/gulsa_model.sv, with the parameters of\
    [file tail $params] ([string trimleft $header {# }]), on revision $revision. The model's noise\
    is off for the THD and gain records, and the calibrations were run with it on and off."
puts $channel ""
puts $channel "THD against output amplitude"
puts $channel "----------------------------"
puts $channel ""
puts $channel "A 10 MHz tone, THD from harmonics 2 to 9 over 8 periods (meas/thd.tcl)."
puts $channel ""
puts $channel "============ ========== ==========="
puts $channel "Code         Out (mVpp) THD (dBc)"
puts $channel "============ ========== ==========="
foreach row $thd_rows {
    lassign $row code output thd
    puts $channel [format "%-12s %-10s %-11s" [format %04b $code] $output [format %.1f $thd]]
}
puts $channel "============ ========== ==========="
puts $channel ""
puts $channel "Gain over frequency"
puts $channel "-------------------"
puts $channel ""
puts $channel "30 mV peak at the output, gain in dB from a sine fit of the input and output (meas/tone.tcl)."
puts $channel ""
set freqs {1e6 3e6 10e6 30e6 50e6 70e6 100e6 150e6 200e6 300e6 500e6}
set rule "====== [join [lrepeat [llength $freqs] ======] { }]"
puts $channel $rule
set line [format %-6s Code]
foreach freq $freqs {
    append line " " [format %-6s [format %g [expr {$freq / 1e6}]]]
}
puts $channel "$line"
puts $channel $rule
foreach code {0 1 3 7 15} {
    set line [format %-6s [format %04b $code]]
    foreach row $gain_rows {
        if {[lindex $row 0] == $code} {
            append line " " [format %-6s [format %.2f [lindex $row 2]]]
        }
    }
    puts $channel $line
}
puts $channel $rule
puts $channel ""
puts $channel "The frequencies are in MHz."
puts $channel ""
puts $channel "Calibration over $draws draws"
puts $channel "------------------------------"
puts $channel ""
puts $channel "Each draw resets gulsa_cal and calibrates at code 1111 against an input-referred offset drawn\
    from a normal spread of [format %.3f [expr {$sigma_in * 1e3}]] mV, the root mean square of the\
    [llength $offsets] transistor samples of offset_pre at tt in the sign-off run on revision $run_revision\
    ([format %.2f $sigma_out_mv] mV at the output) divided by the fitted gain at code 1111. The residual\
    is the output offset averaged over 1 us after ready. One LSB is [format %.2f [expr {$lsb * 1e3}]] mV\
    at the output."
puts $channel ""
puts $channel "=================================================== ========= ========="
puts $channel "Figure                                              Noise on  Noise off"
puts $channel "=================================================== ========= ========="
foreach label {"largest residual (mV)" "draws above 10 mV" "draws above half an LSB" "draws above one LSB"
        "draws ending at trim 0 or 63" "draws with ready later than 64 clocks"} column {0 1 2 3 4 5} {
    puts $channel [format "%-51s %-9s %s" $label [lindex $calibration_rows 0 $column] [lindex $calibration_rows 1 $column]]
}
puts $channel "=================================================== ========= ========="
close $channel
puts "wrote $out"
