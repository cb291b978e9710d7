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

set passed 0
set failed 0
set skipped 0
foreach file $files {
    set name [file tail $file]
    set dir [file join $scratch [file rootname $name]]
    file delete -force $dir
    file mkdir $dir
    cd $dir
    # a file that ends without tcltest's summary line counts as one failure
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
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
