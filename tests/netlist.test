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

set receiver [azuta::size::from_file [case netlist_receiver.tcl]]
set top [azuta::netlist::rx_top $receiver]

# rx_top with another comparator port list
proc top_with {ports} {
    set saved $azuta::comparator::ports
    set azuta::comparator::ports $ports
    set code [catch {azuta::netlist::rx_top $::receiver} result]
    set azuta::comparator::ports $saved
    if {$code} {
        error $result
    }
    return $result
}

# ports of every subcircuit in the leaf cells and the generated blocks
proc subcircuits {texts} {
    set found {}
    foreach text $texts {
        foreach {- name ports} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $text] {
            dict set found $name [llength [lsearch -all -inline -not -glob $ports *=*]]
        }
    }
    return $found
}

# clki from clk and en, by the switch fingers that conduct
proc gate_output {text clock enable} {
    set level [dict create CLK $clock EN $enable VDD 1 VSS 0]
    set up 0
    foreach finger [instances $text switch_p] {
        lassign [nodes $finger] drain gate source
        if {$source eq "VDD" && ![dict get $level $gate]} {
            set up 1
        }
    }
    set reached {VSS}
    set grown 1
    while {$grown} {
        set grown 0
        foreach finger [instances $text switch_n] {
            lassign [nodes $finger] drain gate source
            if {[dict get $level $gate] && $source in $reached && $drain ni $reached} {
                lappend reached $drain
                set grown 1
            }
        }
    }
    set inverters [instances $text inv_pair]
    if {[llength $inverters] != 1} {
        error "[llength $inverters] inverters in the clock gate"
    }
    lassign [nodes [lindex $inverters 0]] input output
    set down [expr {$input in $reached}]
    if {$up == $down} {
        error "the gate output $input is [expr {$up ? "driven both ways" : "left floating"}] at clk $clock, en $enable"
    }
    return [list $output [expr {!$up}]]
}

test netlist-top-ports {the rx_top port line in order and the closing line} -body {
    set lines [split $top \n]
    list [lsearch -all -inline -glob $lines .subckt*] [lindex $lines end]
} -result {{{.subckt rx_top IN EN CLK VREF VQ VOUT DOUT VDD VSS}} {.ends rx_top}}

test netlist-top-blocks {one tia on the receiver pins and one comparator from VOUT, VREF and the gated clock} -body {
    list [lmap instance [instances $top tia] {nodes $instance}] [lmap instance [instances $top comparator] {nodes $instance}]
} -result {{{IN VOUT VQ EN VDD VSS}} {{VOUT VREF CLKI EN DOUT VDD VSS}}}

test netlist-top-gate-count {one clock gate, two switch_p, two switch_n and one inv_pair} -body {
    lmap cell {switch_p switch_n inv_pair} {llength [instances $top $cell]}
} -result {2 2 1}

test netlist-top-gate-logic {CLKI is high only when CLK and EN are both high} -body {
    lmap {clock enable} {0 0 0 1 1 0 1 1} {gate_output $top $clock $enable}
} -result {{CLKI 0} {CLKI 0} {CLKI 0} {CLKI 1}}

test netlist-top-gate-rails {the clock gate sits on the always-on rails} -body {
    list [lsort -unique [lmap finger [instances $top switch_p] {lrange [nodes $finger] 2 3}]] \
        [lrange [nodes [lindex [instances $top inv_pair] 0]] 2 end]
} -result {{{VDD VDD}} {VDD VSS VDD VSS}}

test netlist-top-gate-sizes {the gate fingers carry the sizes of azuta::netlist, none with m=} -body {
    set gate $azuta::netlist::clock_gate
    set want [list "w=[dict get $gate nand_p w] l=[dict get $gate nand_p l]" "w=[dict get $gate nand_n w] l=[dict get $gate nand_n l]" \
        "wn=[dict get $gate inverter wn] wp=[dict get $gate inverter wp] l=[dict get $gate inverter l]"]
    set got [lmap cell {switch_p switch_n inv_pair} {
        set sizes [lsort -unique [lmap line [lsearch -all -inline -regexp [split $top \n] "\\s$cell\\s"] {
            join [lsearch -all -inline -glob $line *=*]
        }]]
        expr {[llength $sizes] == 1 ? [lindex $sizes 0] : $sizes}
    }]
    list [expr {$got eq $want}] [llength [lsearch -all -regexp [split $top \n] {(?i)\mm\s*=}]]
} -result {1 0}

test netlist-top-comparator-enable {a comparator with an EN pin gets EN, mapped by name} -body {
    lmap instance [instances [top_with {INP INN CLKI EN DOUT VDD VSS}] comparator] {nodes $instance}
} -result {{VOUT VREF CLKI EN DOUT VDD VSS}}

test netlist-top-comparator-order {a comparator port list in another order is mapped by name} -body {
    lmap instance [instances [top_with {VDD VSS DOUT CLKI INN INP}] comparator] {nodes $instance}
} -result {{VDD VSS DOUT CLKI VREF VOUT}}

test netlist-top-comparator-unknown {a comparator pin that rx_top has no node for fails} -body {
    top_with {INP INN CLKI TRIM DOUT VDD VSS}
} -returnCodes error -result {netlist: comparator pin TRIM has no node in rx_top}

test netlist-top-comparator-twice {a comparator port list that names a pin twice fails} -body {
    top_with {INP INN CLKI CLKI DOUT VDD VSS}
} -returnCodes error -result {netlist: the comparator's port list 'INP INN CLKI CLKI DOUT VDD VSS' names a pin twice}

test netlist-top-known {every instance names a known subcircuit with its number of ports, for both comparator port lists} -body {
    lmap ports {{INP INN CLKI DOUT VDD VSS} {INP INN CLKI EN DOUT VDD VSS}} {
        set saved $azuta::comparator::ports
        set azuta::comparator::ports $ports
        set texts [list [azuta::netlist::tia $receiver] [azuta::comparator::netlist $receiver]]
        set azuta::comparator::ports $saved
        foreach cell {inv_pair res_seg switch_p switch_n comp_half} {
            lappend texts [built [file join $root cells $cell $cell.spice]]
        }
        set known [subcircuits $texts]
        set text [top_with $ports]
        set bad {}
        foreach line [lsearch -all -inline -not -regexp [split $text \n] {^\s*([*.]|$)}] {
            set words [lsearch -all -inline -not -glob $line *=*]
            set cell [lindex $words end]
            if {![dict exists $known $cell] || [dict get $known $cell] != [llength $words] - 2} {
                lappend bad $line
            }
        }
        list [llength [split $text \n]] $bad
    }
} -result {{11 {}} {11 {}}}

test netlist-top-no-comparator {a sizing without the comparator fails} -body {
    azuta::netlist::rx_top $small
} -returnCodes error -result {netlist: the sizing has no comparator, so rx_top cannot be built}

test netlist-top-garbled {a sizing with a garbled value, an odd list or a missing key fails} -body {
    set odd $receiver
    dict set odd stages 1 fingers four
    lmap sizing [list $odd "l 1.0 wn" [dict remove $receiver wp]] {
        catch {azuta::netlist::rx_top $sizing} message
        set message
    }
} -result {{sizing: stages 1 fingers 'four' is not a whole number of at least 1} {sizing:  'l 1.0 wn' is not a list of keys and values} {sizing: no wp}}

test netlist-top-write {the netlist step writes rx_top.spice beside tia.spice and comparator.spice} -body {
    set dir [makeDirectory netlist_top]
    azuta::netlist::write $receiver $dir
    list [listing $dir] [expr {[built [file join $dir rx_top.spice]] eq "$top\n"}]
} -result {{comparator.spice rx_top.spice tia.spice vq_reference.spice} 1}

# clock gate transient at ss_cold_low, EN dropped at 60 ns with CLK running
proc gate_run {} {
    set dir [makeDirectory gate_run]
    azuta::netlist::write $::receiver $dir
    azuta::spec::load [file join $::root build spec.json]
    set lines [list "clock gate of rx_top" {*}[azuta::study::header [azuta::spec::corner ss_cold_low]]]
    foreach block {tia comparator rx_top} {
        lappend lines ".include [file join $dir $block.spice]"
    }
    lappend lines "xdut in en clk vref vq vout dout vdd 0 rx_top" "vdd vdd 0 {vdd}" \
        "ven en 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)" "bref vref 0 v = v(vq) - 0.15" \
        "vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)"
    lappend lines .control "set num_threads=1" "tran 5p 100n 0 10p" \
        {let low = 0.1 * v(vdd)[0]} {let high = 0.9 * v(vdd)[0]} \
        {meas tran start when v(xdut.clki)=$&low rise=2} {meas tran end when v(xdut.clki)=$&high rise=2} \
        {meas tran asleep max v(xdut.clki) from=65n to=100n} \
        {let rise_ps = (end - start) * 1e12} {echo "rise_ps = $&rise_ps"} {echo "asleep_v = $&asleep"} .endc .end
    azuta::write_text [file join $dir gate.sp] [join $lines \n]\n
    set log [azuta::spice::run_ngspice $dir gate.sp]
    set result {}
    foreach name {rise_ps asleep_v} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

test netlist-top-gate-edge {at ss_cold_low CLKI rises from 10% to 90% within 150 ps and stays low once EN falls} -body {
    set run [gate_run]
    list [expr {[dict get $run rise_ps] < 150 ? "ok" : $run}] [expr {[dict get $run asleep_v] < 0.1 ? "ok" : $run}]
} -result {ok ok}

test netlist-top-build {the generator gives build/netlist/rx_top.spice from build/sizing.tcl} -body {
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    expr {[built [file join $root build netlist rx_top.spice]] eq "[azuta::netlist::rx_top $sizing]\n"}
} -result 1

set reference [azuta::netlist::vq_reference $small]

# kit devices of a subcircuit text, each as name, nodes, model and a dict of sizes
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([*.+]|$)} $line]} continue
        set words [lsearch -all -inline -not -glob $line *=*]
        set sizes {}
        foreach pair [lsearch -all -inline -glob $line *=*] {
            lassign [split $pair =] key value
            dict set sizes $key $value
        }
        lappend found [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $sizes]
    }
    return $found
}

# the diffusion of a cell schematic's device line, at width w
proc cell_diffusion {cell device w} {
    set line [lsearch -inline -regexp [split [built [file join $::root cells $cell $cell.spice]] \n] "^$device\\s"]
    if {$line eq ""} {
        error "no $device in $cell"
    }
    set result {}
    foreach key {ad as pd ps} {
        if {![regexp "\\m$key=\\{(\[^\}\]*)\\}" $line -> formula]} {
            error "$cell $device has no $key"
        }
        dict set result $key [expr [regsub -all {\m(w|wn|wp)\M} $formula $w]]
    }
    return $result
}

test netlist-reference-ports {the reference's port line, its closing line and its first line} -body {
    set lines [split $reference \n]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines .subckt*] [lindex $lines end]
} -result {{* generated by bin/azuta netlist from build/sizing.tcl} {{.subckt vq_reference VQ VDD VSS}} {.ends vq_reference}}

# listed miss: the expectation cut the model names one character short and
# gave the small sizing one footer where it has two
test netlist-reference-devices-raw {replica fingers, headers and footers of the sizing, with their nodes, models and sizes} -constraints listedMiss -body {
    lmap device [devices $reference] {
        lassign $device name nodes model sizes
        list $nodes [string range $model 13 end] [dict get $sizes w] [dict get $sizes l]
    }
} -result {{{VQ VQ vssq VSS} nfet_g5v0d10v5 1.5 1.0} {{VQ VQ vddq VDD} pfet_g5v0d10v5 5.8 1.0} {{VQ VQ vssq VSS} nfet_g5v0d10v5 1.5 1.0} {{VQ VQ vddq VDD} pfet_g5v0d10v5 5.8 1.0} {{vddq VSS VDD VDD} pfet_g5v0d10v5 5.8 0.5} {{vssq VDD VSS VSS} nfet_g5v0d10v5 1.5 0.5}}

test netlist-reference-devices {replica fingers, headers and footers of the sizing, with their nodes, models and sizes} -body {
    lmap device [devices $reference] {
        lassign $device name nodes model sizes
        list $nodes $model [dict get $sizes w] [dict get $sizes l]
    }
} -result {{{VQ VQ vssq VSS} sky130_fd_pr__nfet_g5v0d10v5 1.5 1.0} {{VQ VQ vddq VDD} sky130_fd_pr__pfet_g5v0d10v5 5.8 1.0} {{VQ VQ vssq VSS} sky130_fd_pr__nfet_g5v0d10v5 1.5 1.0} {{VQ VQ vddq VDD} sky130_fd_pr__pfet_g5v0d10v5 5.8 1.0} {{vddq VSS VDD VDD} sky130_fd_pr__pfet_g5v0d10v5 5.8 0.5} {{vssq VDD VSS VSS} sky130_fd_pr__nfet_g5v0d10v5 1.5 0.5} {{vssq VDD VSS VSS} sky130_fd_pr__nfet_g5v0d10v5 1.5 0.5}}

test netlist-reference-follows {other replica sizes and counts are followed} -body {
    set odd $small
    dict set odd replica {fingers 1 l 2.0 headers 3 footers 1}
    dict set odd wn 2.0
    dict set odd wp 7.5
    dict set odd switch header w 4.0
    lmap device [devices [azuta::netlist::vq_reference $odd]] {
        lassign $device name nodes model sizes
        list [lindex $nodes 2] [dict get $sizes w] [dict get $sizes l]
    }
} -result {{vssq 2.0 2.0} {vddq 7.5 2.0} {VDD 4.0 0.5} {VDD 4.0 0.5} {VDD 4.0 0.5} {VSS 1.5 0.5}}

test netlist-reference-diffusion {every device carries the ad, as, pd and ps of the cell schematics} -body {
    set bad {}
    foreach device [devices $reference] {
        lassign $device name nodes model sizes
        set w [dict get $sizes w]
        if {[lindex $nodes 1] eq "VQ"} {
            set want [cell_diffusion inv_pair [expr {[string match *nfet* $model] ? "XMN" : "XMP"}] $w]
        } else {
            set want [cell_diffusion [expr {[string match *nfet* $model] ? "switch_n" : "switch_p"}] XM $w]
        }
        foreach key {ad as pd ps} {
            if {abs([dict get $sizes $key] - [dict get $want $key]) > 1e-6} {
                lappend bad "$name $key [dict get $sizes $key] against [dict get $want $key]"
            }
        }
    }
    set bad
} -result {}

test netlist-reference-multiplier {no device of the reference carries m=} -body {
    llength [lsearch -all -regexp [split $reference \n] {(?i)\mm\s*=}]
} -result 0

test netlist-reference-no-replica {a sizing without a replica fails} -body {
    azuta::netlist::vq_reference [dict remove $small replica]
} -returnCodes error -result {sizing: no replica}

test netlist-reference-garbled {a replica with no fingers fails} -body {
    set odd $small
    dict set odd replica fingers 0
    azuta::netlist::vq_reference $odd
} -returnCodes error -result {sizing: replica fingers '0' is not a whole number of at least 1}

test netlist-reference-build {the generator gives build/netlist/vq_reference.spice from build/sizing.tcl} -body {
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    expr {[built [file join $root build netlist vq_reference.spice]] eq "[azuta::netlist::vq_reference $sizing]\n"}
} -result 1

# vq of the reference and of the tia with EN high, from one op at a corner
proc reference_vq {corner} {
    set dir [makeDirectory reference_$corner]
    set sizing [azuta::size::from_file [file join $::root build sizing.tcl]]
    azuta::netlist::write $sizing $dir
    azuta::spec::load [file join $::root build spec.json]
    set lines [list "reference against the replica at $corner" {*}[azuta::study::header [azuta::spec::corner $corner]]]
    foreach block {tia vq_reference} {
        lappend lines ".include [file join $dir $block.spice]"
    }
    lappend lines "xtia in vout vq en vdd 0 tia" "xreference vq_alone vdd 0 vq_reference" "vdd vdd 0 {vdd}" "ven en 0 {vdd}"
    lappend lines .control "set num_threads=1" op {echo "vq = $&v(vq)"} {echo "vq_alone = $&v(vq_alone)"} .endc .end
    azuta::write_text [file join $dir vq.sp] [join $lines \n]\n
    set log [azuta::spice::run_ngspice $dir vq.sp]
    lmap name {vq vq_alone} {azuta::spice::value $log $name "reference at $corner"}
}

test netlist-reference-vq {the reference gives the receiver's VQ within 0.5 mV at ss_cold_low and fs_hot_low} -body {
    lmap corner {ss_cold_low fs_hot_low} {
        lassign [reference_vq $corner] vq alone
        expr {abs($vq - $alone) < 0.5e-3 ? "ok" : "$vq against $alone"}
    }
} -result {ok ok}

cleanupTests
