package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require sizer

proc fails {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode]
}

proc sizer_run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] {*}$args 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# the note's table for 7 bits
test flash_7 {flash: 2^7 - 1} -body {
    sizer::latches::flash 7
} -result 127

test pipeline_8_4 {G of 8, 34 pipeline: 16 + 15} -body {
    sizer::latches::pipeline 7 {8}
} -result {16 15}

test pipeline_4_4_3 {G of 4, 223 pipeline: 8 + 6 + 7} -body {
    sizer::latches::pipeline 7 {4 4}
} -result {8 6 7}

test pipeline_2 {G of 2, 111112 pipeline: 4 + 2 + 2 + 2 + 2 + 3} -body {
    sizer::latches::pipeline 7 {2 2 2 2 2}
} -result {4 2 2 2 2 3}

test sar_7 {SAR: one decision a bit} -body {
    sizer::latches::sar 7
} -result 7

test standard_7 {the note's three pipelines come out for 7 bits} -body {
    sizer::latches::standard 7
} -result {8 {4 4} {2 2 2 2 2}}

# By hand, 10 bits with stage gains 4, 4, 4, 2: the first stage takes 2 x 4 = 8,
# the next two 2 x 4 - 2 = 6 each and the gain-2 stage 2 x 2 - 2 = 2. They resolve
# 2 + 2 + 2 + 1 = 7 bits, so the final flash has 3 bits and 2^3 - 1 = 7 latches.
# The total is 8 + 6 + 6 + 2 + 7 = 29.
test pipeline_own_case {10 bits, gains 4, 4, 4, 2} -body {
    set counts [sizer::latches::pipeline 10 {4 4 4 2}]
    list $counts [tcl::mathop::+ {*}$counts]
} -result {{8 6 6 2 7} 29}

test pipeline_first_stage_gain_2 {a gain-2 first stage takes 2G = 4, not 2G - 2} -body {
    sizer::latches::pipeline 4 {2 4}
} -result {4 6 1}

test command_7 {sizer latches 7 prints the note's table} -body {
    sizer_run latches 7
} -result {0 {converter                      bits  latch decisions
flash                             7  127
G of 8, 34 pipeline               7  16 + 15 = 31
G of 4, 223 pipeline              7  8 + 6 + 7 = 21
G of 2, 111112 pipeline           7  4 + 2 + 2 + 2 + 2 + 3 = 15
SAR                               7  7}}

test command_own_pipeline {a pipeline given on the command line} -body {
    lassign [sizer_run latches 10 -pipeline 4,4,4,2] status output
    list $status [regexp {G of 4/2, 22213 pipeline +10  8 \+ 6 \+ 6 \+ 2 \+ 7 = 29} $output]
} -result {0 1}

# bad input
test gain_not_power_of_two {a stage gain of 3} -body {
    fails {sizer::latches::pipeline 7 {3}}
} -result {1 {SIZER INPUT}}

test no_bits_left {stages that leave no bits for the final flash} -body {
    fails {sizer::latches::pipeline 7 {8 8 2}}
} -result {1 {SIZER INPUT}}

test bits_garbled {bits that are not a number} -body {
    fails {sizer::latches::flash seven}
} -result {1 {SIZER INPUT}}

test bits_zero {zero bits} -body {
    fails {sizer::latches::sar 0}
} -result {1 {SIZER INPUT}}

test bits_most {24 bits, the most taken} -body {
    sizer::latches::flash 24
} -result 16777215

test bits_past_most {25 bits, just past the most} -body {
    fails {sizer::latches::flash 25}
} -result {1 {SIZER INPUT}}

test bits_least {one bit, the least taken} -body {
    sizer::latches::sar 1
} -result 1

test command_no_bits {sizer latches without bits is a usage error} -body {
    lindex [sizer_run latches] 0
} -result 2

test command_bad_gain {sizer latches with a gain of 3 fails} -body {
    lassign [sizer_run latches 7 -pipeline 3] status output
    list $status [string match {*power of two*} $output]
} -result {1 1}

test command_empty_pipeline {-pipeline without gains is a usage error} -body {
    lindex [sizer_run latches 7 -pipeline] 0
} -result 2

# bits and gains are decimal, whatever Tcl would make of them
test bits_leading_zero {010 is ten bits, not octal 8} -body {
    list [sizer::latches::flash 010] [sizer::latches::pipeline 010 {4 4 4 2}]
} -result {1023 {8 6 6 2 7}}

test bits_hex {0x7 is refused} -body {
    fails {sizer::latches::flash 0x7}
} -result {1 {SIZER INPUT}}

test gain_hex {a gain of 0x4 is refused} -body {
    fails {sizer::latches::pipeline 7 {0x4}}
} -result {1 {SIZER INPUT}}

test command_leading_zero {sizer latches 010 prints the table of ten bits} -body {
    lassign [sizer_run latches 010] status output
    list $status [regexp {\nflash +10  1023\n} $output] [regexp {\nSAR +10  10$} $output]
} -result {0 1 1}

test command_hex {sizer latches 0x7 is a usage error} -body {
    lassign [sizer_run latches 0x7] status output
    list $status [string match {*decimal whole number*'0x7'*} $output]
} -result {2 1}

test command_gain_leading_zero {a gain of 04 on the command line is 4} -body {
    lassign [sizer_run latches 7 -pipeline 04,4] status output
    list $status [regexp {G of 4, 223 pipeline +7  8 \+ 6 \+ 7 = 21} $output]
} -result {0 1}

cleanupTests
