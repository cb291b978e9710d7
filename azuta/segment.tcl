namespace eval azuta::segment {
    variable models {sky130_fd_pr__res_high_po* res_seg}
    variable tolerance 0.02
    variable corner {process tt res nom temp 27}

    # serpentine test cells and the ends of their chain
    variable serpentines {res_seg_row3 {A B} serpentine {A B}}
}

# lines of one subcircuit, continuations joined
proc azuta::segment::subcircuit {text cell what} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set first [lsearch -regexp -nocase $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$first < 0} {
        error "$what has no .subckt $cell"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends\M}]
    if {$last < 0} {
        error "$what: .subckt $cell has no .ends"
    }
    return [lrange $lines $first $last-1]
}

proc azuta::segment::ports {text cell what} {
    return [lrange [regexp -all -inline {\S+} [lindex [subcircuit $text $cell $what] 0]] 2 end]
}

# segment instances as {name end end body l}
proc azuta::segment::segments {text cell what} {
    variable models
    set found {}
    foreach line [lrange [subcircuit $text $cell $what] 1 end] {
        if {![string match -nocase x* $line]} continue
        set nodes {}
        set params {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set matched 0
        foreach pattern $models {
            if {[string match -nocase $pattern $model]} {
                set matched 1
            }
        }
        if {!$matched} continue
        if {[llength $nodes] != 5} {
            error "$what: garbled segment '$line'"
        }
        set l ""
        if {[dict exists $params l]} {
            set l [dict get $params l]
            if {![string is double -strict $l] || !($l > 0)} {
                error "$what: garbled segment '$line'"
            }
        }
        lassign $nodes name a b body
        lappend found [list $name $a $b $body $l]
    }
    return $found
}

# a dummy segment has both heads on its body; lvs drops it as shorted
proc azuta::segment::dummy {segment} {
    lassign $segment - a b body
    return [expr {$a eq $b && $a eq $body}]
}

# segments in series from one node to another, through nodes that join two
# segments only; dummies are no part of a chain
proc azuta::segment::chain {segments from to what} {
    set segments [lmap segment $segments {
        if {[dummy $segment]} continue
        set segment
    }]
    set touching {}
    set index 0
    foreach segment $segments {
        lassign $segment name a b
        if {$a eq $b} {
            error "$what: segment $name has both ends on $a"
        }
        dict lappend touching $a $index
        dict lappend touching $b $index
        incr index
    }
    if {![dict exists $touching $from]} {
        error "$what: no segment ends on $from"
    }

    set counts {}
    foreach start [dict get $touching $from] {
        set node $from
        set index $start
        set count 0
        while {$count < [llength $segments]} {
            incr count
            lassign [lindex $segments $index] - a b
            set node [expr {$node eq $a ? $b : $a}]
            if {$node eq $to} {
                lappend counts $count
                break
            }
            set next [dict get $touching $node]
            if {$node eq $from || [llength $next] != 2} break
            set index [lindex [lsearch -all -inline -not $next $index] 0]
        }
    }
    if {![llength $counts]} {
        error "$what: no series chain of segments from $from to $to"
    }
    if {[llength $counts] > 1} {
        error "$what: [llength $counts] chains of segments from $from to $to"
    }
    return [lindex $counts 0]
}

proc azuta::segment::count {path cell from to} {
    set text [azuta::read_text $path "no netlist $path"]
    return [chain [segments $text $cell $path] $from $to $path]
}

proc azuta::segment::dummies {path cell} {
    set text [azuta::read_text $path "no netlist $path"]
    set count 0
    foreach segment [segments $text $cell $path] {
        incr count [dummy $segment]
    }
    return $count
}

# extracted count against the count placed in the schematic
proc azuta::segment::check_count {extracted schematic cell from to} {
    set found [count $extracted $cell $from $to]
    set placed [count $schematic $cell $from $to]
    if {$found != $placed} {
        error "$cell: $found segments from $from to $to in $extracted, $placed placed in $schematic"
    }
    return $found
}

proc azuta::segment::check_dummies {extracted schematic cell} {
    set found [dummies $extracted $cell]
    set placed [dummies $schematic $cell]
    if {$found != $placed} {
        error "$cell: $found dummies in $extracted, $placed placed in $schematic"
    }
    return $found
}

# one segment, one resistor corner and temperature of res.csv
proc azuta::segment::table_ohm {path process res temp} {
    set lines [split [string trim [azuta::read_text $path "no resistor table $path: make tables builds it"]] \n]
    if {[lindex $lines 0] ne "process,res,temp,segments,w,l,ohm,farad"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] p r t count - - ohm
        if {$p eq $process && $r eq $res && $t eq $temp && $count eq "1"} {
            if {![string is double -strict $ohm] || !($ohm > 0)} {
                error "$path: garbled line '$line'"
            }
            return $ohm
        }
    }
    error "$path has no row of one segment at $process, $res, $temp C"
}

# ngspice op of the extracted segment, A driven, B and SUB grounded
proc azuta::segment::resistance {path dir} {
    variable corner
    set text [azuta::read_text $path "no extracted netlist $path"]
    set found [segments $text res_seg $path]
    if {[llength $found] != 1} {
        error "$path: [llength $found] res_high_po devices in res_seg, not one"
    }
    set ports [ports $text res_seg $path]
    if {[lsort $ports] ne {A B SUB}} {
        error "$path: res_seg has ports '[join $ports]', not A, B and SUB"
    }
    set nodes [lmap port $ports {expr {$port eq "A" ? "a" : "0"}}]

    dict with corner {}
    file mkdir $dir
    set lines [list "res_seg as extracted, $process, $res, $temp C" [azuta::spice::library $process $res $res]]
    lappend lines ".include [file normalize $path]" "vseg a 0 1" "xseg [join $nodes] res_seg"
    lappend lines .control "set num_threads=1" "option temp=$temp" op \
        "let r = -1/vseg#branch" "echo \"segment \$&r\"" .endc .end
    azuta::write_text [file join $dir segment.sp] "[join $lines \n]\n"
    set log [azuta::spice::run_ngspice $dir segment.sp]
    if {![regexp -line {^segment (\S+)$} $log -> ohm] || ![string is double -strict $ohm] || !($ohm > 0)} {
        error "no resistance of $path from ngspice, see [file join $dir segment.log]"
    }
    return $ohm
}

proc azuta::segment::compare {ohm table} {
    variable tolerance
    set deviation [expr {double($ohm) / $table - 1}]
    if {abs($deviation) > $tolerance} {
        error [format "res_seg: %.2f ohm extracted, %.2f ohm in res.csv (%+.2f%%, more than %g%%)" \
            $ohm $table [expr {100 * $deviation}] [expr {100 * $tolerance}]]
    }
    return $deviation
}

# the segment's resistance and the count of every serpentine, one line each
proc azuta::segment::check {extracted tables dir} {
    variable corner
    variable serpentines
    set lines {}
    set failed 0

    if {[catch {
        set ohm [resistance [file join $extracted res_seg.spice] $dir]
        set table [table_ohm [file join $tables res.csv] {*}[dict values $corner]]
        set deviation [compare $ohm $table]
        lappend lines [format "res_seg: %.2f ohm extracted, %.2f ohm in res.csv at %s, %s, %s C (%+.2f%%)" \
            $ohm $table {*}[dict values $corner] [expr {100 * $deviation}]]
    } message]} {
        lappend lines $message
        set failed 1
    }

    dict for {cell ends} $serpentines {
        lassign $ends from to
        if {[catch {
            set path [file join $extracted $cell.spice]
            set schematic [azuta::cells::schematic $cell]
            set found [check_count $path $schematic $cell $from $to]
            set dummies [check_dummies $path $schematic $cell]
            lappend lines "$cell: $found segments from $from to $to[expr {$dummies ? " and $dummies dummies" : ""}], as placed"
        } message]} {
            lappend lines $message
            set failed 1
        }
    }
    return [list $failed [join $lines \n]]
}
