package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path $root
package require sizer

set work [file join $root build tests schematic]
file mkdir $work

proc slurp {path} {
    set fh [open $path rb]
    set text [read $fh]
    close $fh
    return $text
}

proc spit {path text} {
    set fh [open $path wb]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc copy {name {text {}}} {
    global cases work
    set path [file join $work $name]
    if {$text eq ""} {
        set text [slurp [file join $cases writer_pair.sch]]
    }
    spit $path $text
}

proc fails {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode]
}

# leftovers of a write in the folder, which must be none
proc leftovers {} {
    global work
    glob -nocomplain -directory $work -types hidden *.tmp
}

set original [slurp [file join $cases writer_pair.sch]]

test write_pair {W, L, nf and m into M1, W and nf into M2, nothing else moved} -body {
    set path [copy pair.sch]
    set count [sizer::schematic::write $path {M1 {W 12.5 L 0.5 nf 4 m 2} M2 {W 3 nf 2}}]
    set expected [string map [list \
        "L=0.35\nW=2\nnf=1\nmult=1\n" "L=0.5\nW=12.5\nnf=4\nmult=2\n" \
        "name=M2 L=0.15 W=1 nf=1 mult=1" "name=M2 L=0.15 W=3 nf=2 mult=1"] $original]
    list $count [expr {[slurp $path] eq $expected}] [expr {$expected ne $original}] [leftovers]
} -result {6 1 1 {}}

test write_crlf {a file with CRLF line ends keeps them} -body {
    set crlf [string map [list \n \r\n] $original]
    set path [copy crlf.sch $crlf]
    sizer::schematic::write $path {M3 {W 7}}
    expr {[slurp $path] eq [string map {"name=M3 L=0.15 W=1 " "name=M3 L=0.15 W=7 "} $crlf]}
} -result 1

test write_latch {one width in the latch schematic changes one line} -body {
    set text [slurp [file join $root xschem latch.sch]]
    set path [copy latch.sch $text]
    sizer::schematic::write $path {M4 {W 30}}
    set before [split $text \n]
    set after [split [slurp $path] \n]
    set changed {}
    foreach a $before b $after {
        if {$a ne $b} {
            lappend changed [list $a $b]
        }
    }
    list [expr {[llength $before] == [llength $after]}] $changed
} -result {1 {{W=24 W=30}}}

# bad input leaves the file exactly as it was
test missing_instance {an instance that is not there} -body {
    set path [copy missing.sch]
    list {*}[fails {sizer::schematic::write $path {M1 {W 5} M9 {W 5}}}] \
        [expr {[slurp $path] eq $original}] [leftovers]
} -result {1 {SIZER INPUT} 1 {}}

test missing_attribute {an instance without nf} -body {
    set path [copy noattribute.sch [string map {"name=M2 L=0.15 W=1 nf=1 " "name=M2 L=0.15 W=1 "} $original]]
    set before [slurp $path]
    list [catch {sizer::schematic::write $path {M2 {nf 2}}} message] $message [expr {[slurp $path] eq $before}]
} -match glob -result {1 {*instance M2 has no nf attribute} 1}

test empty_attribute {an instance whose W has no value} -body {
    set path [copy empty.sch [string map {"name=M2 L=0.15 W=1 nf=1 " "name=M2 L=0.15 W= nf=1 "} $original]]
    set before [slurp $path]
    list [catch {sizer::schematic::write $path {M2 {W 5}}} message] $message [expr {[slurp $path] eq $before}] \
        [leftovers]
} -match glob -result {1 {*empty.sch:19: instance M2 has an empty W attribute} 1 {}}

test empty_attribute_last {an instance whose last attribute, W, has no value} -body {
    set path [copy empty_last.sch [string map {"name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X" "name=M3 L=0.15 W="} $original]]
    set before [slurp $path]
    list [catch {sizer::schematic::write $path {M3 {W 5}}} message] $message [expr {[slurp $path] eq $before}]
} -match glob -result {1 {*instance M3 has an empty W attribute} 1}

test command_empty_attribute {sizer write fails on an empty attribute and names it} -body {
    set path [copy command3.sch [string map {"name=M2 L=0.15 W=1 nf=1 " "name=M2 L=0.15 W= nf=1 "} $original]]
    set before [slurp $path]
    set sizes [spit [file join $work command3.txt] "M2 W=9\n"]
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] write $path $sizes 2>@1} output]
    list $status [string match {*instance M2 has an empty W attribute*} $output] [expr {[slurp $path] eq $before}]
} -result {1 1 1}

test garbled_brace {an attribute brace that is never closed} -body {
    set text [string range $original 0 [expr {[string last "\x7d" $original] - 1}]]
    set path [copy brace.sch $text]
    list [catch {sizer::schematic::write $path {M1 {W 5}}} message] $message [expr {[slurp $path] eq $text}]
} -match glob -result {1 {*brace is never closed} 1}

test garbled_record {a line that starts no record} -body {
    set text [string map {"N 20 230" "Q 20 230"} $original]
    set path [copy record.sch $text]
    list [catch {sizer::schematic::write $path {M1 {W 5}}} message] $message [expr {[slurp $path] eq $text}]
} -match glob -result {1 {*:8: garbled line*'Q'} 1}

test garbled_coordinate {an instance whose position is not a number} -body {
    set text [string map {"lvt.sym\x7d 0 400 0 0" "lvt.sym\x7d 0 x 0 0"} $original]
    set path [copy coordinate.sch $text]
    list [catch {sizer::schematic::write $path {M1 {W 5}}} message] $message [expr {[slurp $path] eq $text}]
} -match glob -result {1 {*not a coordinate} 1}

test not_xschem {a file without the version line} -body {
    set path [copy plain.sch "C \x7bx.sym\x7d 0 0 0 0 \x7bname=M1 W=1\x7d\n"]
    fails {sizer::schematic::write $path {M1 {W 5}}}
} -result {1 {SIZER INPUT}}

test missing_schematic {a schematic that is not there} -body {
    fails {sizer::schematic::write [file join $work no_such.sch] {M1 {W 5}}}
} -result {1 {SIZER INPUT}}

test bad_key {a key other than W, L, nf and m} -body {
    set path [copy key.sch]
    list {*}[fails {sizer::schematic::write $path {M1 {ad 5}}}] [expr {[slurp $path] eq $original}]
} -result {1 {SIZER INPUT} 1}

test bad_fingers {nf that is not a whole number} -body {
    fails {sizer::schematic::check_sizes {M1 {nf 2.5}}}
} -result {1 {SIZER INPUT}}

test bad_width {a negative width} -body {
    fails {sizer::schematic::check_sizes {M1 {W -1}}}
} -result {1 {SIZER INPUT}}

test zero_width {a width of zero, just past the least} -body {
    fails {sizer::schematic::check_sizes {M1 {W 0}}}
} -result {1 {SIZER INPUT}}

test infinite_width {a width of inf} -body {
    fails {sizer::schematic::check_sizes {M1 {W inf}}}
} -result {1 {SIZER INPUT}}

# sizes files
test sizes_read {a sizes file with a comment} -body {
    sizer::schematic::read_sizes [spit [file join $work sizes.txt] "# pair\nM1 W=12.5 L=0.5 nf=4 m=2\n\nM2 W=3\n"]
} -result {M1 {W 12.5 L 0.5 nf 4 m 2} M2 {W 3}}

test sizes_garbled {a line without KEY=VALUE} -body {
    set path [spit [file join $work garbled.txt] "M1 W=12.5\nM2 W 3\n"]
    list [catch {sizer::schematic::read_sizes $path} message] $message
} -match glob -result {1 {*garbled.txt:2: unparsed 'W', expected KEY=VALUE}}

test sizes_missing {a sizes file that is not there} -body {
    fails {sizer::schematic::read_sizes [file join $work no_such.txt]}
} -result {1 {SIZER INPUT}}

test sizes_empty {a sizes file with nothing in it} -body {
    fails {sizer::schematic::read_sizes [spit [file join $work empty.txt] "# nothing\n"]}
} -result {1 {SIZER INPUT}}

test command_write {sizer write from a sizes file} -body {
    set path [copy command.sch]
    set sizes [spit [file join $work command.txt] "M3 W=9 L=1\n"]
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] write $path $sizes 2>@1} output]
    list $status $output [expr {[slurp $path] eq [string map {"name=M3 L=0.15 W=1 " "name=M3 L=1 W=9 "} $original]}]
} -match glob -result {0 {wrote 2 attributes of 1 instances into *command.sch} 1}

test command_missing_instance {sizer write fails on an instance that is not there} -body {
    set path [copy command2.sch]
    set sizes [spit [file join $work command2.txt] "M7 W=9\n"]
    set status [catch {exec [info nameofexecutable] [file join $root sizer bin sizer] write $path $sizes 2>@1} output]
    list $status [string match {*has no instance M7*} $output] [expr {[slurp $path] eq $original}]
} -result {1 1 1}

cleanupTests
