package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

# listed misses: failing cases kept, not run
testConstraint listedMiss 0

proc slurp {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# exit code and log of a deck, its title line replaced, around one fake
# comparator and one fake reference
proc run {name fake parameters {changes {}} {deck offset.sp} {reference offset_reference}} {
    set lines [lrange [split [slurp [file join $::root benches $deck]] \n] 1 end]
    set text [join $lines \n]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the bench has no line '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set dir [makeDirectory offset_$name]
    set header [list "$deck on $fake" ".param vdd=3.3 share=0.5 $parameters" \
        ".include [file join $::root tests cases $fake.spice]"]
    if {$reference ne ""} {
        lappend header ".include [file join $::root tests cases $reference.spice]"
    }
    set fd [open [file join $dir offset.sp] w]
    puts $fd [join [list {*}$header $text] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b offset.sp} offset $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

# the log of a run that must succeed
proc reading {name fake parameters {changes {}}} {
    lassign [run $name $fake $parameters $changes] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

proc vos {log} {
    set values [regexp -all -inline -line {^vos_mv = (\S+)\s*$} $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "not one vos_mv in '$log'"
    }
    return [lindex $values 1]
}

# decisions in order, each as input in mV and dout
proc decisions {log} {
    set found {}
    foreach {- mv bit} [regexp -all -inline -line {^decision at (\S+) mV: dout ([01])\s*$} $log] {
        lappend found $mv $bit
    }
    return $found
}

proc decided {log mv} {
    foreach {input bit} [decisions $log] {
        if {abs($input - $mv) < 1e-6} {
            return $bit
        }
    }
    error "no decision at $mv mV"
}

# the search's bracket: 0.5 mV wide, holding the trip, its two ends decided apart,
# vos_mv at its midpoint and at most 13 decisions
proc search {log trip {tolerance 0}} {
    if {![regexp -line {^bracket: (\S+) mV to (\S+) mV\s*$} $log -> below above]} {
        error "no bracket in '$log'"
    }
    set problems {}
    if {abs($above - $below - 0.5) > 1e-6} {
        lappend problems "bracket $below to $above"
    }
    if {$trip < $below - $tolerance || $trip > $above + $tolerance} {
        lappend problems "$trip outside $below to $above"
    }
    if {[decided $log $below] == [decided $log $above]} {
        lappend problems "dout alike at $below and $above mV"
    }
    if {abs([vos $log] - ($below + $above) / 2.0) > 1e-6} {
        lappend problems "vos_mv [vos $log] off the midpoint"
    }
    if {[llength [decisions $log]] / 2 > 13} {
        lappend problems "[expr {[llength [decisions $log]] / 2}] decisions"
    }
    expr {[llength $problems] ? $problems : "ok"}
}

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}
}

# exit code, whether vos_mv was printed, and the bench's error line
proc failure {name fake parameters {reference offset_reference}} {
    lassign [run $name $fake $parameters {} offset.sp $reference] code log
    set printed [regexp -line {^vos_mv} $log]
    set message [lindex [regexp -inline -line {^error: offset bench: .*$} $log] 0]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

test offset-between {a trip of +37.3 mV between two grid points gives 37.25 mV} -body {
    set log [reading between offset_ideal "trip=0.0373 sense=1"]
    list [vos $log] [search $log 37.3]
} -result {37.25 ok}

test offset-negative {a trip of -12.6 mV gives -12.75 mV} -body {
    set log [reading negative offset_ideal "trip=-0.0126 sense=1"]
    list [vos $log] [search $log -12.6]
} -result {-12.75 ok}

test offset-on-grid {a trip on a grid point, +37 mV, is read within 0.25 mV} -body {
    set log [reading grid offset_ideal "trip=0.037 sense=1"]
    list [within [vos $log] 37.0 0.25] [search $log 37.0 1e-6]
} -result {ok ok}

test offset-span-ends {the search decides at -300 and +300 mV first} -body {
    lrange [decisions [reading ends offset_ideal "trip=0.0373 sense=1"]] 0 3
} -result {-300 1 300 0}

# by hand: 0 mV reads high and keeps the lower end, 150, 75 and 37.5 mV
# read low, and the halves then climb to the bracket at 37 to 37.5 mV
test offset-order {a trip of +37.3 mV is found by 13 decisions in the order of the halves} -body {
    set log [reading order offset_ideal "trip=0.0373 sense=1"]
    list [decisions $log] [regexp -all -line {^decisions: 13$} $log]
} -result {{-300 1 300 0 0 1 150 0 75 0 37.5 0 18.5 1 28 1 32.5 1 35 1 36 1 36.5 1 37 1} 1}

test offset-inside-upper {a trip at +299.8 mV, just inside the span, is read} -body {
    set log [reading inside_upper offset_ideal "trip=0.2998 sense=1"]
    list [vos $log] [search $log 299.8]
} -result {299.75 ok}

test offset-inside-lower {a trip at -299.8 mV, just inside the span, is read} -body {
    set log [reading inside_lower offset_ideal "trip=-0.2998 sense=1"]
    list [vos $log] [search $log -299.8]
} -result {-299.75 ok}

test offset-past-upper {a trip at +300.3 mV, just past the span, prints the upper bound after two decisions} -body {
    set log [reading past_upper offset_ideal "trip=0.3003 sense=1"]
    list [vos $log] [llength [decisions $log]] \
        [regexp -line {^no trip from -300 mV to 300 mV: dout high at both ends, the offset lies above the span$} $log]
} -result {300 4 1}

test offset-past-lower {a trip at -300.3 mV, just past the span, prints the lower bound after two decisions} -body {
    set log [reading past_lower offset_ideal "trip=-0.3003 sense=1"]
    list [vos $log] [llength [decisions $log]] \
        [regexp -line {^no trip from -300 mV to 300 mV: dout low at both ends, the offset lies below the span$} $log]
} -result {-300 4 1}

test offset-inverted {an inverted comparator, dout rising with the input, is read the same way} -body {
    set log [reading inverted offset_ideal "trip=0.0373 sense=-1"]
    list [vos $log] [search $log 37.3] [lrange [decisions $log] 0 3]
} -result {37.25 ok {-300 0 300 1}}

test offset-inverted-negative {an inverted comparator with a negative trip} -body {
    set log [reading inverted_negative offset_ideal "trip=-0.2113 sense=-1"]
    list [vos $log] [search $log -211.3]
} -result {-211.25 ok}

# dout low from trip - 2 flip to trip - flip, high again up to trip: the
# search must end on one of the three changes, with its ends decided apart
test offset-flip-wide {decisions that flip over 10 mV windows give a bracket on a change} -body {
    set log [reading flip_wide offset_flip "trip=0.0373 flip=0.01"]
    list [search $log [vos $log] 0] [expr {[vos $log] >= 37.3 - 20.5 && [vos $log] <= 37.3 + 0.5}]
} -result {ok 1}

test offset-flip-narrow {decisions that flip over 1 mV windows give a bracket on a change} -body {
    set log [reading flip_narrow offset_flip "trip=-0.0126 flip=0.001"]
    list [search $log [vos $log] 0] [within [vos $log] -12.6 2.5]
} -result {ok ok}

test offset-common-mode {INN sits 150 mV under VQ and the bench prints both} -body {
    set log [reading common offset_ideal "trip=0.0373 sense=1 share=0.45"]
    regexp -inline -line {^offset bench: INN held at .*$} $log
} -result {{offset bench: INN held at 1.335 V, VQ of 1.485 V less 150 mV}}

test offset-common-mode-limits {VQ just inside 30% and 70% of the supply is read, just outside fails} -body {
    lmap share {0.31 0.69} {
        vos [reading share_$share offset_ideal "trip=0.0373 sense=1 share=$share"]
    }
} -result {37.25 37.25}

test offset-common-mode-low {VQ at 29% of the supply fails} -body {
    failure share_low offset_ideal "trip=0.0373 sense=1 share=0.29"
} -result {1 0 {error: offset bench: VQ reads 0.957 V, under 30% of the supply: no working vq_reference}}

test offset-common-mode-high {VQ at 71% of the supply fails} -body {
    failure share_high offset_ideal "trip=0.0373 sense=1 share=0.71"
} -result {1 0 {error: offset bench: VQ reads 2.343 V, over 70% of the supply: no working vq_reference}}

test offset-reference-open {a garbled reference that leaves VQ open fails} -body {
    lrange [failure open offset_ideal "trip=0.0373 sense=1" offset_reference_open] 0 1
} -result {1 0}

test offset-reference-missing {a deck without vq_reference fails} -body {
    lrange [failure missing_reference offset_ideal "trip=0.0373 sense=1" ""] 0 1
} -result {1 0}

test offset-mid-rail {dout at mid-rail at every input fails at the first decision} -body {
    failure mid_rail offset_mid "trip=0.0373 window=1"
} -result {1 0 {error: offset bench: dout reads 1.65 V for -300 mV, neither high nor low}}

test offset-mid-rail-near {dout at mid-rail within 1 mV of the trip fails at the decision at 37.5 mV} -body {
    failure mid_rail_near offset_mid "trip=0.0373 window=0.001"
} -result {1 0 {error: offset bench: dout reads 1.65 V for 37.5 mV, neither high nor low}}

test offset-missing {a transient that stops before dout is read fails at the first decision} -body {
    failure missing offset_abort "trip=0.0373 abort=25n from=-1"
} -result {1 0 {error: offset bench: dout reads 1.65 V for -300 mV, neither high nor low}}

test offset-missing-later {a transient that stops only above +100 mV fails at the decision at +300 mV} -body {
    failure missing_later offset_abort "trip=0.0373 abort=25n from=0.1"
} -result {1 0 {error: offset bench: dout reads 1.65 V for 300 mV, neither high nor low}}

# design review V4: the loop's end condition off by one ran 4804 decisions
# in 15 s, repeating the last one, until a CPU limit killed ngspice
test offset-endless {a search that never ends stops after 16 decisions with no vos_mv} -body {
    lassign [run endless offset_ideal "trip=0.0373 sense=1" {{while phase lt 3} {while phase le 3}}] code log
    list $code [expr {[llength [decisions $log]] / 2}] [regexp -line {^vos_mv} $log] \
        [regexp -inline -line {^error: offset bench: .*$} $log]
} -result {1 16 0 {{error: offset bench: no bracket after 16 decisions}}}

test offset-staircase {the staircase hand-check deck reads +37.3 mV within 0.5 mV} -body {
    lassign [run staircase offset_ideal "trip=0.0373 sense=1" {} offset_staircase.sp] code log
    list $code [within [vos $log] 37.3 0.5]
} -result {0 ok}

test offset-ramp {the slow ramp deck reads the first fall within 0.5 mV} -body {
    lassign [run ramp offset_ideal "trip=0.0373 sense=1 center_mv=37.25" {} offset_ramp.sp] code log
    if {$code || ![regexp -line {^ramp_mv = (\S+)\s*$} $log -> value]} {
        error "no ramp_mv: $log"
    }
    within $value 37.3 0.5
} -result ok

# exit code, whether the figure was printed, and the error line of a hand-check deck whose loop is changed
proc endless {name deck figure changes} {
    lassign [run $name offset_ideal "trip=0.0373 sense=1 center_mv=37.25" $changes $deck] code log
    list $code [regexp -line "^$figure" $log] [regexp -inline -line {^error: .*$} $log]
}

test offset-staircase-endless {a staircase whose samples never advance stops after 70 with no vos_mv} -body {
    endless staircase_samples offset_staircase.sp vos_mv {{    let k = k + 1} {    let k = k + 0}}
} -result {1 0 {{error: offset staircase: more than 70 samples in pass 1}}}

test offset-staircase-passes {a staircase that never leaves its passes stops at the third with no vos_mv} -body {
    endless staircase_passes offset_staircase.sp vos_mv {{  let pass = pass + 1} {  let pass = pass + 0}}
} -result {1 0 {{error: offset staircase: a third pass}}}

test offset-ramp-endless {a ramp whose samples never advance stops after 45 with no ramp_mv} -body {
    endless ramp offset_ramp.sp ramp_mv {{  let k = k + 1} {  let k = k + 0}}
} -result {1 0 {{error: offset ramp: more than 45 samples}}}

# one mismatch sample of the sized comparator at one corner, with the
# generated reference, as signoff runs it
proc sample {name seed deck corner {parameters {}}} {
    set netlists [file join $::root build netlist]
    foreach file {comparator.spice vq_reference.spice} {
        if {![file exists [file join $netlists $file]]} {
            error "no [file join $netlists $file]: make netlist writes it"
        }
    }
    azuta::spec::load [file join $::root build spec.json]
    set corner [azuta::spec::corner $corner]
    dict with corner {}
    set lines [lrange [split [slurp [file join $::root benches $deck]] \n] 1 end]
    set dir [makeDirectory sample_$name]
    set fd [open [file join $dir deck.sp] w]
    puts $fd [join [list "$deck, sample $seed" [azuta::spice::library ${process}_mm $res $cap] ".option seed=$seed" \
        ".temp $temp" ".param vdd=$vdd $parameters" ".include [file join $netlists vq_reference.spice]" \
        ".include [file join $::root cells comp_half comp_half.spice]" ".include [file join $netlists comparator.spice]" \
        {*}$lines] \n]
    close $fd
    return [azuta::spice::run_ngspice $dir deck.sp]
}

test offset-seed-repeats {one seed twice gives one offset, and a slow ramp at that seed agrees within 2 mV} -body {
    set first [vos [sample first 11 offset.sp tt]]
    set second [vos [sample second 11 offset.sp tt]]
    set log [sample ramp 11 offset_ramp.sp tt "center_mv=$first"]
    if {![regexp -line {^ramp_mv = (\S+)\s*$} $log -> ramp]} {
        error "the ramp deck printed no ramp_mv"
    }
    list [expr {$first == $second}] [within $ramp $first 2.0]
} -result {1 ok}

test offset-hand-check {at ss_cold_low and seed 14 the search and the staircase agree within 0.5 mV} -body {
    set search [vos [sample search 14 offset.sp ss_cold_low]]
    set staircase [vos [sample staircase 14 offset_staircase.sp ss_cold_low]]
    within $search $staircase 0.5
} -result ok

# vos_mv of the rising and the falling staircase at tt, around the given includes
proc staircases {name includes} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set bench [join [lrange [split [slurp [file join $::root benches offset_staircase.sp]] \n] 1 end] \n]
    set falling {{vbase base 0 dc -0.3} {vbase base 0 dc 0.3} {vstep step 0 dc 0.01} {vstep step 0 dc -0.01}}
    set found {}
    foreach {direction changes} [list rising {} falling $falling] {
        set text $bench
        foreach {from to} $changes {
            set text [string map [list $from $to] $text]
        }
        set dir [makeDirectory ${name}_$direction]
        set fd [open [file join $dir deck.sp] w]
        puts $fd [join [list "offset, $name $direction" ".lib $kit tt" ".temp 27" ".param vdd=3.3" \
            ".include [file join $::root build netlist vq_reference.spice]" \
            {*}[lmap path $includes {string cat ".include " $path}] $text] \n]
        close $fd
        lappend found [vos [azuta::spice::run_ngspice $dir deck.sp]]
    }
    return $found
}

# the drawn pair at the sizing's sizes, extracted with its wiring capacitance
proc extracted_pair {} {
    set out [makeDirectory pair_drawn]
    exec tclsh [file join $::root bin azuta] place [file join $::root cells comp_half comparator_pair.spice] -out $out 2>@1
    set dir [file join $out mag]
    set script [makeFile [string map [list @DIR@ $dir] {
        path search +@DIR@
        load comparator_pair
        extract path @DIR@
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o @DIR@/comparator_pair_c.spice
        quit -noprompt
    }] extract_pair.tcl]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null
    set netlist [file join $dir comparator_pair_c.spice]
    if {![regexp -line {^C\S+ .*f$} [slurp $netlist]]} {
        error "no wiring capacitance in $netlist"
    }
    return $netlist
}

# design review K1: with X on the upper nfet of the nand2 the trip moved
# with the previous decision by 5 to 13 mV
test offset-no-hysteresis {the sized comparator without mismatch trips alike on a rising and a falling staircase} -body {
    lassign [staircases hysteresis [list [file join $::root cells comp_half comp_half.spice] \
        [file join $::root build netlist comparator.spice]]] rising falling
    within $rising $falling 1.0
} -result ok

# listed miss: the wiring of the drawn pair couples each NAND2 output to the
# other half's X, so the trip moves with the previous decision (design review K3)
test offset-no-hysteresis-pair {the drawn comparator_pair without mismatch trips alike on a rising and a falling staircase} -constraints listedMiss -body {
    lassign [staircases hysteresis_pair [list [extracted_pair] [file join $::root tests cases comparator_of_pair.spice]]] rising falling
    within $rising $falling 1.0
} -result ok

cleanupTests
