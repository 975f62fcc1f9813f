package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulsa-meas-[pid]]
file mkdir $scratch
set pi [expr {acos(-1.0)}]

# helpers

proc measure {script args} {
    global root
    set output [exec [info nameofexecutable] [file join $root meas $script] {*}$args]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc rounded {figures format names} {
    set result {}
    foreach name $names {
        lappend result [format $format [dict get $figures $name]]
    }
    return $result
}

proc write_file {name rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.9e $value]
        }
        puts $channel [join $fields " "]
    }
    close $channel
    return $path
}

# sum of cosines {harmonic amplitude degrees} on a dc level at time t
proc wave {t freq dc terms} {
    global pi
    set value $dc
    foreach {harmonic amplitude degrees} $terms {
        set value [expr {$value + $amplitude * cos(2 * $pi * $harmonic * $freq * $t + $degrees * $pi / 180)}]
    }
    return $value
}

# transient columns as wrdata writes them, x a x b ...
proc transient {name freq step count jitter columns} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step + $jitter * $step * sin(7.3 * $index)}]
        set row {}
        foreach column $columns {
            lappend row $t [wave $t $freq {*}$column]
        }
        lappend rows $row
    }
    return [write_file $name $rows]
}

# loop gain from |T| in dB and phase in degrees over log10 f
proc loop_gain {name start stop gain_expression phase_expression {width 3}} {
    global pi
    set rows {}
    for {set x $start} {$x <= $stop} {set x [expr {$x + 0.01}]} {
        set magnitude [expr {10 ** ([eval expr $gain_expression] / 20.0)}]
        set angle [expr {[eval expr $phase_expression] * $pi / 180}]
        set f [expr {10 ** $x}]
        set real [expr {$magnitude * cos($angle)}]
        set imaginary [expr {$magnitude * sin($angle)}]
        lappend rows [expr {$width == 3 ? [list $f $real $imaginary] : [list $f $real $f $imaginary]}]
    }
    return [write_file $name $rows]
}

proc poles {name a0 poles width} {
    set rows {}
    for {set x 1.0} {$x <= 8.0} {set x [expr {$x + 0.05}]} {
        set f [expr {10 ** $x}]
        set real $a0
        set imaginary 0.0
        foreach pole $poles {
            set ratio [expr {$f / $pole}]
            set scale [expr {1.0 + $ratio * $ratio}]
            lassign [list [expr {($real + $imaginary * $ratio) / $scale}] [expr {($imaginary - $real * $ratio) / $scale}]] real imaginary
        }
        lappend rows [expr {$width == 3 ? [list $f $real $imaginary] : [list $f $real $f $imaginary]}]
    }
    return [write_file $name $rows]
}

# input and output while the gain steps through codes 0 to 4, 300 ns a code,
# each code off its nominal gain by its entry in errors (dB)
proc gain_steps {name errors} {
    set rows {}
    for {set index 0} {$index < 15000} {incr index} {
        set t [expr {$index * 1e-10 + 0.3e-10 * sin(7.3 * $index)}]
        set code [expr {min(int($t / 300e-9), 4)}]
        set input [expr {0.1 + 0.02 * $code}]
        set output [expr {$input * 10 ** ((20 * log10(2 ** $code) + [lindex $errors $code]) / 20.0)}]
        lappend rows [list $t [wave $t 1e7 0.0 [list 1 $input 0]] $t [wave $t 1e7 0.9 [list 1 $output -30]]]
    }
    return [write_file $name $rows]
}

set garbled [file join $scratch garbled.txt]
set channel [open $garbled w]
puts $channel "0.0 0.1 0.0 0.2\n1e-9 0.2 1e-9 0.1\n2e-9 0.3 2e-9 nan\n3e-9 0.1 3e-9 0.2"
close $channel
set missing [file join $scratch none.txt]

# tone

test tone-1.1 {amplitude, phase, dc and gain from uneven steps with a harmonic} -body {
    set path [transient tone.txt 1e7 1e-10 3001 0.3 {{0.2 {1 0.1 -90}} {0.9 {1 0.4 -30 3 0.05 10}}}]
    rounded [measure tone.tcl $path 1e7 50e-9 2 in out] %.4f {in_amp in_phase in_dc out_amp out_phase out_dc out_gain}
} -result {0.1000 -90.0000 0.2000 0.4000 -30.0000 0.9000 12.0412}

test tone-1.2 {gain below unity is negative} -body {
    set path [transient tone.txt 1e7 1e-10 2001 0 {{0.0 {1 0.1 0}} {0.0 {1 0.05 45}}}]
    rounded [measure tone.tcl $path 1e7 0 2 in out] %.3f {out_amp out_phase out_gain}
} -result {0.050 45.000 -6.021}

test tone-1.3 {only the window is fitted} -body {
    global scratch
    set rows {}
    for {set index 0} {$index < 4001} {incr index} {
        set t [expr {$index * 1e-10}]
        set amplitude [expr {$t < 2e-7 ? 0.2 : 0.1}]
        lappend rows [list $t [wave $t 1e7 0 [list 1 $amplitude -90]]]
    }
    set path [write_file window.txt $rows]
    list {*}[rounded [measure tone.tcl $path 1e7 2e-7 2 out] %.4f out_amp] \
        {*}[rounded [measure tone.tcl $path 1e7 0 2 out] %.4f out_amp]
} -result {0.1000 0.2000}

test tone-2.1 {missing file} -body {
    measure tone.tcl $missing 1e7 0 1 out
} -returnCodes error -match glob -result {*cannot read*}

test tone-2.2 {garbled field} -body {
    measure tone.tcl $garbled 1e7 0 1 in out
} -returnCodes error -match glob -result {*'nan' is not a number*}

test tone-2.3 {window past the end of the data} -body {
    set path [transient short.txt 1e7 1e-10 1001 0 {{0.0 {1 0.1 0}}}]
    measure tone.tcl $path 1e7 0 2 out
} -returnCodes error -match glob -result {*outside the data*}

test tone-2.4 {a name for each column} -body {
    set path [transient tone.txt 1e7 1e-10 2001 0 {{0.0 {1 0.1 0}} {0.0 {1 0.1 0}}}]
    measure tone.tcl $path 1e7 0 1 out
} -returnCodes error -match glob -result {*2 data columns for 1 names*}

test tone-2.5 {no gain over a silent input} -body {
    set path [transient tone.txt 1e7 1e-10 2001 0 {{0.5 {}} {0.0 {1 0.1 0}}}]
    measure tone.tcl $path 1e7 0 1 in out
} -returnCodes error -match glob -result {*no tone at 1e+07 Hz in column in*}

# thd

test thd-1.1 {second and third harmonics} -body {
    set path [transient thd.txt 1e7 1e-10 4001 0 {{0.9 {1 0.3 0 2 0.003 57 3 0.0015 -90}}}]
    rounded [measure thd.tcl $path 1e7 1e-7 3] %.2f thd
} -result -39.03

test thd-1.2 {the ninth harmonic counts, the tenth does not} -body {
    set path [transient thd.txt 1e7 1e-10 2001 0 {{0.0 {1 0.5 0 9 0.005 0 10 0.15 0}}}]
    rounded [measure thd.tcl $path 1e7 0 2 out] %.2f out
} -result -40.00

test thd-1.3 {only the window counts} -body {
    global scratch
    set rows {}
    for {set index 0} {$index < 6001} {incr index} {
        set t [expr {$index * 1e-10}]
        set second [expr {$t < 2e-7 ? 0.1 : 0.01}]
        lappend rows [list $t [wave $t 1e7 0 [list 1 1.0 0 2 $second 0]]]
    }
    set path [write_file window.txt $rows]
    list {*}[rounded [measure thd.tcl $path 1e7 2e-7 4] %.2f thd] \
        {*}[rounded [measure thd.tcl $path 1e7 0 2] %.2f thd]
} -result {-40.00 -20.00}

test thd-2.1 {uneven steps} -body {
    set path [transient thd.txt 1e7 1e-10 2001 0.3 {{0.0 {1 0.5 0 3 0.005 0}}}]
    measure thd.tcl $path 1e7 0 2
} -returnCodes error -match glob -result {*not evenly sampled*}

test thd-2.2 {step that does not divide the window} -body {
    set path [transient thd.txt 1e7 3e-10 1001 0 {{0.0 {1 0.5 0 3 0.005 0}}}]
    measure thd.tcl $path 1e7 0 1
} -returnCodes error -match glob -result {*does not divide*}

test thd-2.3 {missing file} -body {
    measure thd.tcl $missing 1e7 0 1
} -returnCodes error -match glob -result {*cannot read*}

test thd-2.4 {garbled field} -body {
    measure thd.tcl $garbled 1e7 0 1
} -returnCodes error -match glob -result {*'nan' is not a number*}

test thd-2.5 {silent column} -body {
    set path [transient thd.txt 1e7 1e-10 2001 0 {{0.5 {}}}]
    measure thd.tcl $path 1e7 0 2
} -returnCodes error -match glob -result {*no fundamental*}

# pm

test pm-1.1 {two poles} -body {
    set figures [measure pm.tcl [poles pm.txt 1000 {1e3 1e6} 3] pm_loop]
    list [format %.1f [dict get $figures pm_loop]] [format %.3g [dict get $figures pm_loop_freq]]
} -result {51.9 7.86e+05}

test pm-1.2 {three poles past -180 degrees, real and imaginary parts apart} -body {
    set figures [measure pm.tcl [poles pm.txt 1000 {1e3 1e5 1e5} 4]]
    list [format %.1f [dict get $figures pm]] [format %.2g [dict get $figures pm_freq]]
} -result {-36.6 2e+05}

test pm-1.3 {worst of three crossings, worst last} -body {
    set path [loop_gain pm.txt 2.005 8 {-10 * ($x - 3) * ($x - 5) * ($x - 7)} {-100 - 10 * ($x - 3)}]
    set figures [measure pm.tcl $path]
    list [format %.1f [dict get $figures pm]] [format %.2g [dict get $figures pm_freq]]
} -result {40.0 1e+07}

test pm-1.4 {worst of three crossings, worst first} -body {
    set path [loop_gain pm.txt 2.005 8 {-10 * ($x - 3) * ($x - 5) * ($x - 7)} {-140 + 10 * ($x - 3)}]
    set figures [measure pm.tcl $path]
    list [format %.1f [dict get $figures pm]] [format %.2g [dict get $figures pm_freq]]
} -result {40.0 1e+03}

test pm-2.1 {starts below unity} -body {
    measure pm.tcl [poles pm.txt 0.5 {1e3} 3]
} -returnCodes error -match glob -result {*starts at or below 1*}

test pm-2.2 {never crosses unity} -body {
    measure pm.tcl [poles pm.txt 1e6 {1e3} 3]
} -returnCodes error -match glob -result {*never crosses 1*}

test pm-2.3 {missing file} -body {
    measure pm.tcl $missing
} -returnCodes error -match glob -result {*cannot read*}

test pm-2.4 {garbled field} -body {
    measure pm.tcl $garbled
} -returnCodes error -match glob -result {*'nan' is not a number*}

test pm-2.5 {wrong column count} -body {
    measure pm.tcl [transient pm.txt 1e7 1e-10 20 0 {{0.0 {1 0.1 0}} {0.0 {1 0.1 0}} {0.0 {1 0.1 0}}}]
} -returnCodes error -match glob -result {*has 6 columns*}

# gain error

# a windows file as the bench writes it, a line FROM TO for each code
proc windows_file {name rows} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}
set windows [windows_file windows.txt {{5E-08 2.5E-07} {3.5E-07 5.5E-07} {6.5E-07 8.5E-07} {9.5E-07 1.15E-06} {1.25E-06 1.45E-06}}]

test gain_error-1.1 {worst error last} -body {
    set path [gain_steps gain.txt {0.1 -0.2 0.05 0.15 -0.3}]
    rounded [measure gain_error.tcl $path 1e7 2 $windows] %.3f {gain_c0 gain_c1 gain_c2 gain_c3 gain_c4 gain_err_db}
} -result {0.100 5.821 12.091 18.212 23.782 0.300}

test gain_error-1.2 {worst error first} -body {
    set path [gain_steps gain.txt {-0.4 0.1 -0.2 0.3 0.05}]
    rounded [measure gain_error.tcl $path 1e7 2 $windows] %.3f {gain_c0 gain_c4 gain_err_db}
} -result {-0.400 24.132 0.400}

test gain_error-1.3 {the fit starts at each window's start, whatever its end} -body {
    set path [gain_steps gain.txt {0.1 -0.2 0.05 0.15 -0.3}]
    set longer [windows_file longer.txt {{50e-9 280e-9} {350e-9 580e-9} {650e-9 880e-9} {950e-9 1180e-9} {1250e-9 1480e-9}}]
    rounded [measure gain_error.tcl $path 1e7 2 $longer] %.3f {gain_c0 gain_c4 gain_err_db}
} -result {0.100 23.782 0.300}

test gain_error-2.1 {missing file} -body {
    measure gain_error.tcl $missing 1e7 2 $windows
} -returnCodes error -match glob -result {*cannot read*}

test gain_error-2.2 {garbled field} -body {
    measure gain_error.tcl $garbled 1e7 2 $windows
} -returnCodes error -match glob -result {*'nan' is not a number*}

test gain_error-2.3 {window past the end of the data} -body {
    set path [gain_steps gain.txt {0 0 0 0 0}]
    set late [windows_file late.txt {{50e-9 250e-9} {350e-9 550e-9} {650e-9 850e-9} {950e-9 1150e-9} {1450e-9 1650e-9}}]
    measure gain_error.tcl $path 1e7 2 $late
} -returnCodes error -match glob -result {*outside the data*}

test gain_error-2.4 {too few samples a period} -body {
    set path [transient sparse.txt 1e7 2e-8 100 0 {{0.0 {1 0.1 0}} {0.0 {1 0.1 0}}}]
    measure gain_error.tcl $path 1e7 2 [windows_file zero.txt [lrepeat 5 {0 2e-7}]]
} -returnCodes error -match glob -result {*fewer than 8 a period*}

test gain_error-2.5 {silent input} -body {
    set path [transient tone.txt 1e7 1e-10 2001 0 {{0.5 {}} {0.0 {1 0.1 0}}}]
    measure gain_error.tcl $path 1e7 1 [windows_file zero.txt [lrepeat 5 {0 1e-7}]]
} -returnCodes error -match glob -result {*no tone at 1e+07 Hz in the input at code 0*}

test gain_error-2.6 {four arguments} -body {
    measure gain_error.tcl $missing 1e7 2 {*}[lrepeat 5 50e-9]
} -returnCodes error -match glob -result {*usage*}

test gain_error-2.7 {a window for each code} -body {
    set path [gain_steps gain.txt {0 0 0 0 0}]
    measure gain_error.tcl $path 1e7 2 [windows_file four.txt [lrepeat 4 {50e-9 250e-9}]]
} -returnCodes error -match glob -result {*4 lines of 2 numbers*}

test gain_error-2.8 {a start and an end on each line} -body {
    set path [gain_steps gain.txt {0 0 0 0 0}]
    measure gain_error.tcl $path 1e7 2 [windows_file starts.txt {50e-9 350e-9 650e-9 950e-9 1250e-9}]
} -returnCodes error -match glob -result {*5 lines of 1 numbers*}

test gain_error-2.9 {garbled window} -body {
    set path [gain_steps gain.txt {0 0 0 0 0}]
    measure gain_error.tcl $path 1e7 2 [windows_file garbled_windows.txt {{50e-9 250e-9} {350e-9 550e-9} {650e-9 nan} {950e-9 1150e-9} {1250e-9 1450e-9}}]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test gain_error-2.10 {window shorter than the periods fitted} -body {
    set path [gain_steps gain.txt {0 0 0 0 0}]
    set short [windows_file short.txt {{50e-9 250e-9} {350e-9 550e-9} {650e-9 800e-9} {950e-9 1150e-9} {1250e-9 1450e-9}}]
    measure gain_error.tcl $path 1e7 2 $short
} -returnCodes error -match glob -result {*2 periods at 1e+07 Hz do not fit in the window of code 2*}

test gain_error-2.11 {window that runs backwards} -body {
    set path [gain_steps gain.txt {0 0 0 0 0}]
    set backwards [windows_file backwards.txt {{50e-9 250e-9} {550e-9 350e-9} {650e-9 850e-9} {950e-9 1150e-9} {1250e-9 1450e-9}}]
    measure gain_error.tcl $path 1e7 2 $backwards
} -returnCodes error -match glob -result {*window of code 1*does not run forward*}

# noise groups

# an ASCII raw file of one noise point; generators are {name density}, and each device
# total is written too, as ngspice does, so the script must count only the generators
proc noise_raw {name gain generators {garble {}}} {
    global scratch
    set totals {}
    foreach {generator value} $generators {
        if {[regexp {^(.*)[._](id|1overf|thermal)$} $generator -> device]} {
            if {![dict exists $totals $device]} {
                dict set totals $device 0.0
            }
            dict set totals $device [expr {[dict get $totals $device] + $value ** 2}]
        }
    }
    set output 0.0
    set rows {}
    foreach {generator value} $generators {
        lappend rows $generator $value
        set output [expr {$output + $value ** 2}]
    }
    dict for {device power} $totals {
        lappend rows $device [expr {sqrt($power)}]
    }
    set output [expr {sqrt($output)}]
    set rows [linsert $rows 0 inoise_spectrum [expr {$output / $gain}] onoise_spectrum $output]
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "Title: noise\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $channel "No. Variables: [expr {[llength $rows] / 2 + 1}]\nNo. Points: 1\nVariables:"
    puts $channel "\t0\tfrequency\tfrequency"
    set index 0
    foreach {row value} $rows {
        puts $channel "\t[incr index]\t$row\tvoltage-density"
    }
    puts $channel "Values:\n 0\t1.0e+07"
    foreach {row value} $rows {
        if {$row eq $garble} {
            puts $channel "\tnan"
        } else {
            puts $channel "\t[format %.12e $value]"
        }
    }
    close $channel
    return $path
}

set generators {
    onoise_rsp_thermal 3e-9 onoise_rsn_thermal 4e-9
    onoise.m.xdut.xopen.xcore.xmip.msky130_fd_pr__nfet_01v8.id 12e-9
    onoise.m.xdut.xopen.xcore.xmip.msky130_fd_pr__nfet_01v8.1overf 5e-9
    onoise.m.xdut.xopen.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt.id 1e-9
    onoise.m.xdut.xopen.xcore.xmpp.msky130_fd_pr__pfet_01v8.id 20e-9
    onoise_r.xdut.xopen.xcore.xrd0.x0.rbody_thermal 8e-9
    onoise_r.xdut.xopen.xcore.xrd1.x0.rbody_thermal 6e-9
    onoise.m.xdrive.xgain3.x0.msky130_fd_pr__nfet_01v8.id 2e-9
}

test noise_groups-1.1 {each group referred to the input, totals not counted twice} -body {
    rounded [measure noise_groups.tcl [noise_raw noise.raw 10 $generators]] %.3f {noise_source_nv noise_pair_nv noise_load_nv noise_load_cascode_nv noise_rdeg_nv noise_other_nv noise_tail_nv}
} -result {0.500 1.300 2.000 0.100 1.000 0.200 0.000}

test noise_groups-1.2 {a gain of 20 halves every group} -body {
    rounded [measure noise_groups.tcl [noise_raw noise.raw 20 $generators]] %.3f {noise_source_nv noise_pair_nv noise_load_nv}
} -result {0.250 0.650 1.000}

test noise_groups-1.3 {the bleeds stand apart from the constant-gm pair} -body {
    set bleeds {
        onoise.m.xdut.xopen.xcore.xmblp.msky130_fd_pr__pfet_01v8_lvt.id 6e-9
        onoise.m.xdut.xopen.xcore.xmbln.msky130_fd_pr__pfet_01v8_lvt.id 8e-9
        onoise.m.xdut.xopen.xcore.xmb1.msky130_fd_pr__nfet_01v8.id 3e-9
    }
    rounded [measure noise_groups.tcl [noise_raw noise.raw 10 $bleeds]] %.3f {noise_bleed_nv noise_bias_pair_nv noise_other_nv}
} -result {1.000 0.300 0.000}

test noise_groups-2.1 {missing file} -body {
    measure noise_groups.tcl $missing
} -returnCodes error -match glob -result {*cannot read*}

test noise_groups-2.2 {garbled value} -body {
    measure noise_groups.tcl [noise_raw noise.raw 10 $generators onoise_rsn_thermal]
} -returnCodes error -match glob -result {*'nan' of onoise_rsn_thermal is not a number*}

test noise_groups-2.3 {generators that miss the output noise} -body {
    set path [noise_raw noise.raw 10 $generators]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {\t2\.000000000000e-09} $text "\t2.000000000000e-08"]
    close $channel
    measure noise_groups.tcl $path
} -returnCodes error -match glob -result {*add up to*}

test noise_groups-2.4 {a transient file is no noise point} -body {
    measure noise_groups.tcl [transient tone.txt 1e7 1e-10 20 0 {{0.0 {1 0.1 0}}}]
} -returnCodes error -match glob -result {*not a one-point ASCII raw file*}

file delete -force $scratch
cleanupTests
