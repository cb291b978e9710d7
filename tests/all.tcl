#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
} else {
    set files [lsort [glob -nocomplain -directory $here *.test]]
}
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    if {![file isfile $file]} {
        puts "no test file $file"
        puts "0 passed, 1 failed"
        exit 1
    }
}

# files run side by side, one per core unless AZUTA_TEST_JOBS says otherwise
set jobs 1
if {[info exists env(AZUTA_TEST_JOBS)]} {
    set jobs $env(AZUTA_TEST_JOBS)
} elseif {![catch {exec nproc} count]} {
    set jobs $count
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "AZUTA_TEST_JOBS must be a whole number of at least 1, got '$jobs'"
    puts "0 passed, 1 failed"
    exit 1
}

proc drain {pipe} {
    global running finished
    set text [dict get $running $pipe output]
    dict set running $pipe output $text[read $pipe]
    if {[chan eof $pipe]} {
        chan configure $pipe -blocking 1
        set status [catch {close $pipe}]
        set finished [list $pipe $status]
    }
}

proc start {file} {
    global scratch running
    set name [file tail $file]
    set dir [file join $scratch [file rootname $name]]
    file delete -force $dir
    file mkdir $dir
    set pipe [open [list | sh -c {cd "$1" && exec "$2" "$3" 2>&1} test $dir [info nameofexecutable] $file < /dev/null] r]
    chan configure $pipe -blocking 0
    dict set running $pipe [dict create name $name output "" start [clock milliseconds]]
    chan event $pipe readable [list drain $pipe]
}

set passed 0
set failed 0
set skipped 0
set running {}
set queue $files
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue file]
        start $file
    }
    vwait finished
    lassign $finished pipe status
    set entry [dict get $running $pipe]
    dict unset running $pipe
    set name [dict get $entry name]
    set output [string trimright [dict get $entry output]]
    set seconds [expr {([clock milliseconds] - [dict get $entry start]) / 1e3}]
    puts $output
    puts [format "%s: %.1f s" $name $seconds]

    # a file that ends without tcltest's summary line counts as one failure
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" \
            $output -> total pass skip fail]} {
        puts "$name: no summary line, counted as failed"
        incr failed
        continue
    }
    if {$status && !$fail} {
        puts "$name: exited non-zero, counted as failed"
        incr fail
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
