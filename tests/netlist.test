package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set cells {inv_pair res_seg switch_p switch_n}
set small [azuta::size::from_file [file join $root tests cases netlist_small.tcl]]
set text [azuta::netlist::tia $small]

proc built {path} {
    if {![file exists $path]} {
        error "no $path: make netlist builds it"
    }
    set fd [open $path]
    set content [read $fd]
    close $fd
    return $content
}

# instances of one cell
proc instances {text cell} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([*.+]|$)} $line]} continue
        set words [lsearch -all -inline -not -glob $line *=*]
        if {[lindex $words end] eq $cell} {
            lappend found [lrange $words 0 end-1]
        }
    }
    return $found
}

proc nodes {instance} {
    lrange $instance 1 end
}

# stages from IN to VOUT
proc stages {text} {
    set pairs [instances $text inv_pair]
    set node IN
    set result {}
    foreach stage {1 2 3} {
        set fingers [lmap pair $pairs {
            lassign [nodes $pair] input output
            if {$input ne $node || $output eq $node} continue
            nodes $pair
        }]
        set outputs [lsort -unique [lmap finger $fingers {lindex $finger 1}]]
        if {[llength $outputs] != 1} {
            error "stage $stage from $node drives [llength $outputs] nodes"
        }
        lassign [lindex $fingers 0] input output high low
        lappend result [dict create input $input output $output high $high low $low fingers [llength $fingers]]
        set node $output
    }
    return $result
}

proc touching {segments node} {
    set found {}
    for {set i 0} {$i < [llength $segments]} {incr i} {
        if {$node in [lindex $segments $i]} {
            lappend found $i
        }
    }
    return $found
}

proc far {segment node} {
    expr {[lindex $segment 0] eq $node ? [lindex $segment 1] : [lindex $segment 0]}
}

# resistor chains from a node
proc chains {text start} {
    set segments [lmap segment [instances $text res_seg] {lrange [nodes $segment] 0 1}]
    set terminals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([*.+]|$)} $line]} continue
        foreach node [lrange [lsearch -all -inline -not -glob $line *=*] 1 end-1] {
            dict incr terminals $node
        }
    }
    set found {}
    foreach first [touching $segments $start] {
        set used [list $first]
        set node [far [lindex $segments $first] $start]
        while {[dict get $terminals $node] == 2} {
            set next [lmap index [touching $segments $node] {
                if {$index in $used} continue
                set index
            }]
            if {[llength $next] != 1} break
            lappend used $next
            set node [far [lindex $segments $next] $node]
        }
        lappend found $node [llength $used]
    }
    return $found
}

proc total {sizing key} {
    set sum 0
    foreach stage {1 2 3} {
        incr sum [dict get $sizing stages $stage $key]
    }
    return $sum
}

# op at one EN level
proc bias {sizing enable name} {
    set dir [makeDirectory $name]
    azuta::netlist::write $sizing $dir
    set lines [list "tia bias: $name" [azuta::spice::library tt nom nom] ".param vdd=3.3"]
    foreach cell $::cells {
        lappend lines ".include [file join $::root cells $cell $cell.spice]"
    }
    lappend lines ".include [file join $dir tia.spice]"
    lappend lines "xdut in vout vq en vdd 0 tia" "vdd vdd 0 {vdd}" "ven en 0 $enable"
    lappend lines .control "set num_threads=1" op
    lappend lines {echo "vout = $&v(vout)"} {echo "vq = $&v(vq)"} {echo "idd = $&vdd#branch"}
    lappend lines .endc .end
    set fd [open [file join $dir bias.sp] w]
    puts $fd [join $lines \n]
    close $fd
    set log [azuta::spice::run_ngspice $dir bias.sp]
    set result {}
    foreach name {vout vq idd} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value]} {
            error "ngspice printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

test netlist-segment {a segment size that res_seg is not drawn at fails} -body {
    set odd $small
    dict set odd segment l 2.5
    azuta::netlist::tia $odd
} -returnCodes error -result {netlist: res_seg is l = 2.0 um, the sizing asks for 2.5 um}

test netlist-ports {the port line and the closing line} -body {
    set lines [split $text \n]
    list [llength [lsearch -all -glob $lines .subckt*]] [lsearch -inline -glob $lines .subckt*] [lindex $lines end]
} -result {1 {.subckt tia IN VOUT VQ EN VDD VSS} {.ends tia}}

test netlist-count {9 inv_pair, 9 res_seg, 10 switch_p and 8 switch_n for the small sizing} -body {
    set want [list [expr {[total $small fingers] + [dict get $small replica fingers] + 1}] \
        [total $small segments] \
        [expr {[total $small headers] + [dict get $small replica headers] + 3}] \
        [expr {[total $small footers] + [dict get $small replica footers]}]]
    set got [lmap cell $cells {llength [instances $text $cell]}]
    list $got [expr {$got eq $want}]
} -result {{9 9 10 8} 1}

test netlist-multiplier {no instance carries m=} -body {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*([*.]|$)}]
    llength [lsearch -all -regexp $lines {(?i)\mm\s*=}]
} -result 0

test netlist-stages {one finger per instance in each stage, from IN to VOUT} -body {
    set stages [stages $text]
    list [lmap stage $stages {dict get $stage fingers}] [dict get [lindex $stages end] output]
} -result {{2 1 3} VOUT}

test netlist-finger-size {every stage finger carries the sizing's wn, wp and l} -body {
    set links [lmap stage [stages $text] {list [dict get $stage input] [dict get $stage output]}]
    set sizes {}
    foreach line [split $text \n] {
        set words [lsearch -all -inline -not -glob $line *=*]
        if {[lindex $words end] eq "inv_pair" && [lrange $words 1 2] in $links} {
            lappend sizes [lsearch -all -inline -glob $line *=*]
        }
    }
    list [llength $sizes] [lsort -unique $sizes]
} -result {6 {{wn=1.5 wp=5.8 l=1.0}}}

test netlist-replica {the replica fingers tie VQ to itself, one inverter makes ENB} -body {
    set pairs [instances $text inv_pair]
    list [llength [lsearch -all -glob $pairs {* VQ VQ *}]] [lmap pair [lsearch -all -inline -glob $pairs {* EN ENB *}] {nodes $pair}]
} -result {2 {{EN ENB VDD VSS VDD VSS}}}

test netlist-feedback {each stage's chain runs from its output back to its input} -body {
    lmap stage [stages $text] {
        set found [chains $text [dict get $stage output]]
        if {[dict exists $found [dict get $stage input]]} {
            dict get $found [dict get $stage input]
        } else {
            list no chain from [dict get $stage output] to [dict get $stage input]: $found
        }
    }
} -result {3 4 2}

test netlist-switches {headers and footers of each stage and of the replica} -body {
    set rails [lmap stage [stages $text] {list [dict get $stage high] [dict get $stage low]}]
    set replica [lindex [lsearch -all -inline -glob [instances $text inv_pair] {* VQ VQ *}] 0]
    lappend rails [lrange $replica 3 4]
    set headers [lmap switch [instances $text switch_p] {nodes $switch}]
    set footers [lmap switch [instances $text switch_n] {nodes $switch}]
    lmap pair $rails {
        lassign $pair high low
        list [llength [lsearch -all -exact $headers "$high ENB VDD VDD"]] [llength [lsearch -all -exact $footers "$low EN VSS VSS"]]
    }
} -result {{2 1} {1 2} {3 3} {1 2}}

test netlist-gates {every clamp's gate is EN, every header's gate is ENB, every footer's gate is EN} -body {
    set stages [stages $text]
    set rails [lmap stage $stages {dict get $stage high}]
    set replica [lindex [lsearch -all -inline -glob [instances $text inv_pair] {* VQ VQ *}] 0]
    lappend rails [lindex $replica 3]
    set clamps {}
    set headers {}
    foreach switch [instances $text switch_p] {
        lassign [nodes $switch] drain gate
        if {$drain in $rails} {
            lappend headers $gate
        } else {
            lappend clamps $gate
        }
    }
    set footers [lmap switch [instances $text switch_n] {lindex $switch 2}]
    list [lsort -unique $clamps] [llength $clamps] [lsort -unique $headers] [llength $headers] [lsort -unique $footers]
} -result {EN 3 ENB 7 EN}

test netlist-clamps {one clamp to VDD on each stage output, none on VQ} -body {
    set outputs [lmap stage [stages $text] {dict get $stage output}]
    set clamps [lmap switch [instances $text switch_p] {
        if {[lindex $switch 2] ne "EN"} continue
        nodes $switch
    }]
    list [expr {[lsort [lmap clamp $clamps {lindex $clamp 0}]] eq [lsort $outputs]}] \
        [lsort -unique [lmap clamp $clamps {lrange $clamp 2 3}]] [llength [lsearch -all -glob $clamps {VQ *}]]
} -result {1 {{VDD VDD}} 0}

test netlist-awake {with EN at vdd, VOUT and VQ sit near vdd/2 and near each other} -body {
    set point [bias $small "{vdd}" awake]
    dict with point {
        list [expr {abs($vout - 1.65) < 0.3}] [expr {abs($vq - 1.65) < 0.3}] [expr {abs($vout - $vq) < 0.3}]
    }
} -result {1 1 1}

test netlist-asleep {with EN at 0, VOUT is clamped to vdd and the supply draws under 1 uA} -body {
    set point [bias $small 0 asleep]
    dict with point {
        list [expr {abs($vout - 3.3) < 0.05}] [expr {abs($idd) < 1e-6}]
    }
} -result {1 1}

# listed misses: wrong expectations kept, not run
testConstraint listedMiss 0

proc listing {dir} {
    lsort [glob -nocomplain -tails -directory $dir *]
}

proc case {name} {
    file join $::root tests cases $name
}

test netlist-enable-inverter {the enable inverter is 0.42/0.5 um nfet and 1.5/0.5 um pfet} -body {
    set line [lsearch -inline -glob [split $text \n] {xenb *}]
    lsearch -all -inline -glob $line *=*
} -result {wn=0.42 wp=1.5 l=0.5}

test netlist-check {a sizing with no fingers in stage 1 fails} -body {
    set odd $small
    dict set odd stages 1 fingers 0
    azuta::netlist::tia $odd
} -returnCodes error -result {sizing: stages 1 fingers '0' is not a whole number of at least 1}

test netlist-write-failed {a sizing that fails to netlist leaves no tia.spice} -body {
    set dir [makeDirectory netlist_failed]
    set odd $small
    dict set odd segment l 2.5
    list [catch {azuta::netlist::write $odd $dir} message] $message [listing $dir]
} -result {1 {netlist: res_seg is l = 2.0 um, the sizing asks for 2.5 um} {}}

test netlist-write-kept {a failed netlist leaves the earlier tia.spice as it was} -body {
    set dir [makeDirectory netlist_kept]
    set path [file join $dir tia.spice]
    azuta::write_text $path "* earlier netlist\n"
    set odd $small
    dict set odd segment l 2.5
    list [catch {azuta::netlist::write $odd $dir}] [listing $dir] [built $path]
} -result {1 tia.spice {* earlier netlist
}}

# bin/azuta netlist on a case, exit code and folder listing
proc command {name dir} {
    set code [catch {exec tclsh [file join $::root bin azuta] netlist -sizing [case $name] -out $dir 2>@1} message options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $message {} message
    }
    list $code [string map [list [case $name] CASE] $message] [listing $dir]
}

# listed miss: the expectation left out the line that exec adds on a
# non-zero exit
test netlist-command-failed-raw {bin/azuta netlist fails on a bad sizing and writes no tia.spice} -constraints listedMiss -body {
    lmap name {sizing_fingers_word.tcl sizing_segment_long.tcl} {
        set dir [makeDirectory netlist_raw_[file rootname $name]]
        set code [catch {exec tclsh [file join $::root bin azuta] netlist -sizing [case $name] -out $dir 2>@1} message]
        list $code [string map [list [case $name] CASE] $message] [listing $dir]
    }
} -result {{1 {azuta: CASE: stages 1 fingers 'four' is not a whole number of at least 1} {}} {1 {azuta: netlist: res_seg is l = 2.0 um, the sizing asks for 2.5 um} {}}}

test netlist-command-failed {bin/azuta netlist fails on a bad sizing and writes no tia.spice} -body {
    list [command sizing_fingers_zero.tcl [makeDirectory netlist_zero]] \
        [command sizing_segment_long.tcl [makeDirectory netlist_long]]
} -result {{1 {azuta: CASE: stages 1 fingers '0' is not a whole number of at least 1} {}} {1 {azuta: netlist: res_seg is l = 2.0 um, the sizing asks for 2.5 um} {}}}

test netlist-command-kept {bin/azuta netlist on a bad sizing keeps the earlier tia.spice} -body {
    set dir [makeDirectory netlist_command_kept]
    azuta::write_text [file join $dir tia.spice] "* earlier netlist\n"
    list [lindex [command sizing_segment_long.tcl $dir] 0] [built [file join $dir tia.spice]]
} -result {1 {* earlier netlist
}}

test netlist-build {the generator gives build/netlist/tia.spice from build/sizing.tcl} -body {
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    expr {[built [file join $root build netlist tia.spice]] eq "[azuta::netlist::tia $sizing]\n"}
} -result 1

cleanupTests
