namespace eval azuta::spice {
    variable corners {nom low high}

    # the legacy rescap files of the kit call the nominal corner typical
    variable legacy {nom typical low low high high}
}

# kit library section
proc azuta::spice::library {process res cap} {
    variable corners
    variable legacy

    foreach {kind corner} [list resistor $res capacitor $cap] {
        if {$corner ni $corners} {
            error "unknown $kind corner '$corner': corners are [join $corners {, }]"
        }
    }
    if {![regexp {^[A-Za-z0-9_]+$} $process]} {
        error "unknown process corner '$process'"
    }

    set kit [azuta::table::kit]
    set path [file join $kit sky130.lib.spice]
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set first [lsearch -regexp $lines "^\\.lib\\s+$process\\s*$"]
    set last [lsearch -start [expr {max($first, 0)}] -regexp $lines {^\.endl}]
    if {$first < 0 || $last < 0} {
        error "unknown process corner '$process': $path has no section $process"
    }

    set rescap res_[dict get $legacy $res]__cap_[dict get $legacy $cap]
    set section {}
    foreach line [lrange $lines $first+1 $last-1] {
        set line [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical $rescap] $line]
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set file [file join $kit $file]
            if {![file exists $file]} {
                error "the kit has no $file for process $process, res $res, cap $cap"
            }
            set line ".include $file"
        }
        lappend section $line
    }
    return [join $section \n]
}

proc azuta::spice::run_ngspice {dir deck} {
    if {![file isfile [file join $dir $deck]]} {
        error "no deck [file join $dir $deck]"
    }
    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2"} azuta $dir $deck </dev/null 2>@1
    } log options]
    regsub {\n?child process exited abnormally$} $log {} log
    azuta::write_text [file join $dir [file rootname $deck].log] "$log\n"

    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice on [file join $dir $deck]: [string trim $line]"
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set last [lindex [split [string trim $log] \n] end]
            error "ngspice on [file join $dir $deck] exited with [lindex $code 2]: [string trim $last]"
        }
        error "ngspice on [file join $dir $deck]: $log"
    }
    return $log
}
