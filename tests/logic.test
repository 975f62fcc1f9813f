package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gulsa-logic-[pid]]
file mkdir $scratch
source [file join $root tests logic lib.tcl]

proc scratch_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set params [scratch_file good.params "# generated\ngain_c4 15.7585\ntrim_step_v 0.000374028\nhalf_step_v -1.9e-4\n"]

# parameter file

test params-1.1 {values and comments} -body {
    set values [logic::read_params $params]
    list [dict get $values gain_c4] [dict get $values trim_step_v] [dict get $values half_step_v]
} -result {15.7585 0.000374028 -0.00019}

test params-2.1 {missing file} -body {
    logic::read_params [file join $scratch none.params]
} -returnCodes error -match glob -result {cannot read *}

test params-2.2 {garbled value} -body {
    logic::read_params [scratch_file garbled.params "gain_c4 15.7\ntrim_step_v nan\n"]
} -returnCodes error -match glob -result {*:2: not a 'name value' line: trim_step_v nan}

test params-2.3 {a line with three fields} -body {
    logic::read_params [scratch_file wide.params "gain_c4 15.7 2\ntrim_step_v 3e-4\n"]
} -returnCodes error -match glob -result {*:1: not a 'name value' line*}

test params-2.4 {no trim step} -body {
    logic::read_params [scratch_file short.params "gain_c4 15.7\n"]
} -returnCodes error -match glob -result {* has no trim_step_v}

test params-2.5 {negative step} -body {
    logic::read_params [scratch_file negative.params "gain_c4 15.7\ntrim_step_v -3e-4\n"]
} -returnCodes error -match glob -result {*must be positive}

# events

test event-1.1 {each kind} -body {
    list [logic::parse_event rst@1510/120] [logic::parse_event gain@ready+40=0111] \
        [logic::parse_event glitch@1515/20=0001] [logic::parse_event bias@5010] [logic::parse_event bias@never]
} -result {{rst release 1510 120 0} {gain ready 40 0 7} {glitch release 1515 20 1} {bias release 5010 0 0} {bias release -1 0 0}}

test event-1.2 {one ns either side of an edge} -body {
    list [logic::parse_event gain@1524=1111] [logic::parse_event gain@ready+51=1111]
} -result {{gain release 1524 0 15} {gain ready 51 0 15}}

test event-2.1 {on a rising edge after release} -body {
    logic::parse_event gain@1525=1111
} -returnCodes error -result {event 'gain@1525=1111' falls on a rising clock edge}

test event-2.2 {on a rising edge after ready} -body {
    logic::parse_event gain@ready+50=1111
} -returnCodes error -match glob -result {*falls on a rising clock edge}

test event-2.3 {a glitch that ends on an edge} -body {
    logic::parse_event glitch@1510/15=0000
} -returnCodes error -match glob -result {*falls on a rising clock edge}

test event-2.4 {unknown kind} -body {
    logic::parse_event clock@100
} -returnCodes error -result {unknown event 'clock' in 'clock@100'}

test event-2.5 {gain without a code} -body {
    logic::parse_event gain@100
} -returnCodes error -result {event 'gain@100' does not have the fields of gain}

test event-2.6 {reset with a code} -body {
    logic::parse_event rst@100/20=0000
} -returnCodes error -match glob -result {*does not have the fields of rst}

test event-2.7 {code of three bits} -body {
    logic::parse_event gain@100=111
} -returnCodes error -result {garbled event 'gain@100=111'}

test event-2.8 {never is for bias only} -body {
    logic::parse_event gain@never=1111
} -returnCodes error -match glob -result {only bias@never*}

test event-2.9 {zero width} -body {
    logic::parse_event rst@110/0
} -returnCodes error -result {event 'rst@110/0' has no width}

test event-2.10 {negative time} -body {
    logic::parse_event bias@-10
} -returnCodes error -result {garbled event 'bias@-10'}

# case lines

test case-1.1 {offset case} -body {
    logic::parse_case "boundary_16_17_below 1111 15.45 quiet trim=17,residual -"
} -result {name boundary_16_17_below gain 15 offset 15.45 noisy 0 trim 17 residual 1 steady 0 idle 0 events {}}

test case-1.2 {events and expectations} -body {
    set case [logic::parse_case "glitch_after_ready 0011 -11.7 noisy trim=44,steady gain@1510=1111 glitch@ready+510/20=0000"]
    list [dict get $case gain] [dict get $case noisy] [dict get $case steady] [dict get $case events]
} -result {3 1 1 {{gain release 1510 0 15} {glitch ready 510 20 0}}}

test case-1.3 {idle} -body {
    dict get [logic::parse_case "bias_never 1111 3.2 quiet idle bias@never"] trim
} -result -1

test case-1.4 {a code written with a leading zero} -body {
    dict get [logic::parse_case "centre_08 1111 24 quiet trim=08 -"] trim
} -result 8

test case-2.1 {too few fields} -body {
    logic::parse_case "centre_00 1111 32 quiet trim=0"
} -returnCodes error -match glob -result {a case needs *}

test case-2.2 {gain not binary} -body {
    logic::parse_case "centre_00 15 32 quiet trim=0 -"
} -returnCodes error -result {centre_00: gain '15' is not four binary digits}

test case-2.3 {offset not a number} -body {
    logic::parse_case "centre_00 1111 3x2 quiet trim=0 -"
} -returnCodes error -match glob -result {*offset '3x2' is not a number}

test case-2.4 {unknown model} -body {
    logic::parse_case "centre_00 1111 32 loud trim=0 -"
} -returnCodes error -match glob -result {*neither quiet nor noisy}

test case-2.5 {trim out of range} -body {
    logic::parse_case "centre_00 1111 32 quiet trim=64 -"
} -returnCodes error -result {centre_00: unknown expectation 'trim=64'}

test case-2.6 {neither trim nor idle} -body {
    logic::parse_case "centre_00 1111 32 quiet residual -"
} -returnCodes error -result {centre_00: expect either trim=N or idle}

test case-2.7 {two bias events} -body {
    logic::parse_case "late 1111 0 quiet trim=32 bias@1010 bias@2010"
} -returnCodes error -result {late: more than one bias event}

test case-2.8 {five events} -body {
    logic::parse_case "busy 1111 0 quiet trim=32 gain@110=0001 gain@210=0011 gain@310=0111 gain@410=1111 gain@510=0000"
} -returnCodes error -result {busy: more than 4 events}

test case-2.9 {unbalanced brace} -body {
    logic::parse_case "centre_00 1111 \{32 quiet trim=0 -"
} -returnCodes error -match glob -result {a case needs *}

# case files

test cases-1.1 {comments, blank lines and two files} -body {
    set first [scratch_file first.cases "# name gain offset model expect events\n\ncentre_32 1111 0 quiet trim=32,residual -\n"]
    set second [scratch_file second.cases "bias_never 1111 3.2 quiet idle bias@never\n"]
    set names {}
    foreach case [logic::read_cases [list $first $second]] {
        lappend names [dict get $case name]
    }
    set names
} -result {centre_32 bias_never}

test cases-2.1 {a garbled line names its file and line} -body {
    logic::read_cases [list [scratch_file garbled.cases "# cases\ncentre_32 1111 0 quiet trim=32 -\ncentre_33 1111 -1 quiet trim=33 gain@100\n"]]
} -returnCodes error -match glob -result {*garbled.cases:3: event 'gain@100' does not have the fields of gain}

test cases-2.2 {a name listed twice} -body {
    logic::read_cases [list [scratch_file twice.cases "centre_32 1111 0 quiet trim=32 -\ncentre_32 1111 0 quiet trim=32 -\n"]]
} -returnCodes error -match glob -result {*twice.cases:2: case centre_32 is listed twice}

test cases-2.3 {no cases} -body {
    logic::read_cases [list [scratch_file empty.cases "# nothing\n"]]
} -returnCodes error -match glob -result {no cases in *}

test cases-2.4 {missing file} -body {
    logic::read_cases [list [file join $scratch none.cases]]
} -returnCodes error -match glob -result {cannot read *}

# the bench's case lines

test stimulus-1.1 {offset in volts and numbered events} -body {
    logic::stimulus [logic::parse_case "reset_after_ready 0111 -11.7 noisy trim=44,residual rst@ready+510/120 bias@3010"] 4e-4
} -result {reset_after_ready 7 -4.680000000e-03 1 44 1 0 0 2 1 1 510 120 0 4 0 3010 0 0}

test stimulus-1.2 {idle case} -body {
    logic::stimulus [logic::parse_case "bias_never 1111 3.2 quiet idle bias@never"] 1e-3
} -result {bias_never 15 3.200000000e-03 0 -1 0 0 1 1 4 0 -1 0 0}

# the bench's report

set report "pass centre_00 trim=0 clocks=50.5 residual=0.000\nmiss centre_01: trim 2, expected 1\ncases = 2\nfailures = 1\n"

test results-1.1 {misses with their reasons} -body {
    logic::results $report {centre_00 centre_01}
} -result {centre_01 {trim 2, expected 1}}

test results-1.2 {no misses} -body {
    logic::results "pass centre_00 trim=0 clocks=50.5\nfailures = 0\n" centre_00
} -result {}

test results-2.1 {a case left out} -body {
    logic::results $report {centre_00 centre_01 centre_02}
} -returnCodes error -result {the bench did not report case centre_02}

test results-2.2 {a case reported twice} -body {
    logic::results "pass centre_00 trim=0\npass centre_00 trim=0\nfailures = 0\n" centre_00
} -returnCodes error -result {the bench reported case centre_00 2 times}

test results-2.3 {a case it was not given} -body {
    logic::results $report centre_00
} -returnCodes error -result {the bench reported cases it was not given}

test results-2.4 {count that disagrees with the misses} -body {
    logic::results "pass centre_00 trim=0\nmiss centre_01: trim 2\nfailures = 0\n" {centre_00 centre_01}
} -returnCodes error -match glob -result {the bench's failure count '0' *}

test results-2.5 {no count, as after a crash} -body {
    logic::results "pass centre_00 trim=0\n" centre_00
} -returnCodes error -match glob -result {the bench's failure count '' *}

# the reset test's report

test unknowns-1.1 {count} -body {
    logic::unknowns "unknown output bit 0 at 161.0 ns\nunknowns = 1\n"
} -result 1

test unknowns-2.1 {no count} -body {
    logic::unknowns "unknown output bit 0 at 161.0 ns\n"
} -returnCodes error -result {the reset test printed no single unknowns line}

test unknowns-2.2 {two counts} -body {
    logic::unknowns "unknowns = 0\nunknowns = 0\n"
} -returnCodes error -result {the reset test printed no single unknowns line}

# listed misses

test misses-1.1 {patterns and reasons, with comments} -body {
    logic::read_misses [scratch_file misses.txt "# listed\nnear_*_above  half cell at 0.513 steps\ncentre_05 known\n"]
} -result {near_*_above {half cell at 0.513 steps} centre_05 known}

test misses-2.1 {a pattern with no reason} -body {
    logic::read_misses [scratch_file bare.txt "near_*_above\n"]
} -returnCodes error -match glob -result {*bare.txt:1: 'near_*_above' has no reason}

test misses-2.2 {missing file} -body {
    logic::read_misses [file join $scratch none.txt]
} -returnCodes error -match glob -result {cannot read *}

test misses-3.1 {listed and unlisted misses, in both orders} -body {
    set listed {near_*_above reason}
    list [logic::sort_misses {near_16_17_above a centre_05 b} $listed] \
        [logic::sort_misses {centre_05 b near_16_17_above a} $listed]
} -result {{{near_16_17_above a} {centre_05 b}} {{near_16_17_above a} {centre_05 b}}}

test misses-3.2 {a below case is not covered by an above pattern} -body {
    logic::sort_misses {near_16_17_below a} {near_*_above reason}
} -result {{} {near_16_17_below a}}

file delete -force $scratch
cleanupTests
