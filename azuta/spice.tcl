namespace eval azuta::spice {
    variable corners {nom low high}

    # res_high_po is the body sheet resistance and the head factor of the
    # kit's resistor corner, so both scale the resistance of a segment
    variable resistor_parameters {sw_sky130_fd_pr__res_high_po_rs sw_poly_head_res}

    # the legacy rescap files of the kit call the nominal corner typical
    variable legacy {nom typical low low high high}
}

# kit library section, with the res_high_po resistance times scale
proc azuta::spice::library {process res cap {scale 1.0}} {
    variable corners
    variable legacy
    if {![string is double -strict $scale] || !($scale > 0) || $scale > 1e3} {
        error "resistor scale '$scale' is not a positive number"
    }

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
            if {$scale != 1.0 && [string match parameters_res_*.spice [file tail $file]]} {
                set line [scaled_resistors [azuta::read_text $file "no resistor parameters $file"] $scale $file]
                incr scaled
            }
        }
        lappend section $line
    }
    if {$scale != 1.0 && ![info exists scaled]} {
        error "no resistor parameters in the kit's section $process to scale"
    }
    return [join $section \n]
}

# a later .param does not override the kit's corner parameters in ngspice,
# so the corner's own parameter lines are copied with the scale in them
proc azuta::spice::scaled_resistors {text scale what} {
    variable resistor_parameters
    set lines [list "* $what, res_high_po resistance times $scale"]
    set found {}
    foreach line [split [string trimright $text] \n] {
        foreach name $resistor_parameters {
            if {[regexp "^\\.param\\s+$name\\s*=\\s*\\{(\[^{}\]*)\\}(.*)\$" $line -> value rest]} {
                if {$name in $found} {
                    error "$what: $name appears twice"
                }
                lappend found $name
                set line ".param $name = {$scale*($value)}$rest"
            }
        }
        lappend lines $line
    }
    foreach name $resistor_parameters {
        if {$name ni $found} {
            error "$what: no parameter $name to scale"
        }
    }
    return [join $lines \n]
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

# one "name = number" line of a log, printed exactly once
proc azuta::spice::value {log name what} {
    set quoted [regsub -all {[][\\.$^()*+?{}|]} $name {\\&}]
    set values [regexp -all -inline -line "^$quoted = (\\S+)\\s*$" $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "$what: no single number for $name"
    }
    return [lindex $values 1]
}

# drain, gate, source and body node of each mosfet of an expanded listing
proc azuta::spice::mosfets {listing what} {
    set found {}
    foreach line [split $listing \n] {
        if {[regexp {^\s*\d+\s*:\s*(m\.\S+\.msky130_fd_pr__[np]fet_\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line \
                -> path drain gate source body]} {
            dict set found $path [dict create drain $drain gate $gate source $source body $body]
        }
    }
    if {![dict size $found]} {
        error "$what: the listing holds no sky130 mosfet"
    }
    return $found
}

# a variable that signoff sets for a command bench
proc azuta::spice::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}
