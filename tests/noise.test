package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set azuta::quiet 1
azuta::spec::load [file join $root build spec.json]

# listed misses: wrong expectations kept, not run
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

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance * abs($want) ? "ok" : "$got against $want"}
}

set case [file join $root tests cases]
set switch m.xs.xm.msky130_fd_pr__nfet_g5v0d10v5
set body r.xr.xr.x0.rbody
set pair [dict create $switch {kind mosfet nodes {vout 0} gate vdd} $body {kind resistor nodes {vout 0}}]
set grid {1e6 1e7 1e8}

# one device of the kit at tt, driven and loaded like the receiver's input
proc device {name circuit transient} {
    set header [azuta::study::header [azuta::spec::corner tt]]
    return [azuta::noise::run [makeDirectory noise_$name] "noise on one $name" $header $circuit 27 $transient]
}

set segment {"xr vout 0 0 res_seg" "iin 0 vout dc 0 ac 1" "cload vout 0 1p"}
set footer {"vdd vdd 0 3.3" "xs vout vdd 0 0 switch_n w=1.5 l=0.5" "iin 0 vout dc 10u ac 1" "cload vout 0 1p"}

# band

test noise-band-white {a white density over a band that ends between grid points} -body {
    set frequencies {}
    for {set k 0} {$k < 130} {incr k} {
        lappend frequencies [expr {1e6 * pow(10.0, $k / 50.0)}]
    }
    set values [lrepeat [llength $frequencies] 2e-16]
    within [azuta::noise::band $frequencies $values 1e6 1.905e8] [expr {2e-16 * (1.905e8 - 1e6)}] 1e-12
} -result ok

# a narrow line 0.1% from the band edge, on a grid fine enough to hold it
proc line {centre} {
    set frequencies [list 1e6 [expr {$centre * 0.999}] $centre [expr {$centre * 1.001}] 3e8]
    return [azuta::noise::band $frequencies {0 0 1 0 0} 1e6 1.9e8]
}

test noise-band-inside {a line ending 0.1% inside the -3 dB frequency counts in full} -body {
    within [line [expr {1.9e8 / 1.001 / 1.001}]] [expr {1.9e8 / 1.001 / 1.001 * 0.001}] 1e-9
} -result ok

test noise-band-past {a line starting 0.1% past the -3 dB frequency adds nothing} -body {
    line [expr {1.9e8 * 1.001 / 0.999}]
} -result 0.0

test noise-band-low-edge {the band starts at its low edge, between grid points} -body {
    within [azuta::noise::band {0.5e6 2e6} {1 1} 1e6 2e6] 1e6 1e-12
} -result ok

test noise-band-past-grid {a band that ends past the grid fails} -body {
    azuta::noise::band $grid {1 1 1} 1e6 1.1e8
} -returnCodes error -result {noise: the band from 1e6 to 1.1e8 Hz is not inside the grid}

test noise-band-before-grid {a band that starts before the grid fails} -body {
    azuta::noise::band $grid {1 1 1} 0.9e6 1e8
} -returnCodes error -result {noise: the band from 0.9e6 to 1e8 Hz is not inside the grid}

test noise-band-garbled {a value that is no number fails} -body {
    azuta::noise::band $grid {1 x 1} 1e6 1e8
} -returnCodes error -result {noise: 'x' in a band is not a number}

test noise-band-nan {a NaN value fails} -body {
    azuta::noise::band $grid {1 nan 1} 1e6 1e8
} -returnCodes error -result {noise: 'nan' in a band is not a number}

test noise-band-falling {frequencies that do not rise fail} -body {
    azuta::noise::band {1e6 1e8 1e7} {1 1 1} 1e6 1e7
} -returnCodes error -result {noise: the frequencies do not rise at 1e7 Hz}

# transient spectrum

proc spectrum {rows} {
    return [join [list "0 5 0" {*}$rows] \n]
}

test noise-fft-inside {a bin at the -3 dB frequency counts, the mean bin not} -body {
    azuta::noise::fft_share [spectrum {"1e6 1 0" "1.9e8 0 1" "1.9000001e8 1 1"}] 1e6 1.9e8
} -result {share 0.5 bins 2}

test noise-fft-past {a bin just past the -3 dB frequency and one just below 1 MHz add nothing} -body {
    azuta::noise::fft_share [spectrum {"0.999999e6 1 0" "1e6 1 0" "1.9000001e8 1 1"}] 1e6 1.9e8
} -result {share 0.25 bins 1}

test noise-fft-garbled {a garbled line of the transient spectrum fails} -body {
    azuta::noise::fft_share [spectrum {"1e6 1 0" "1.9e8 1"}] 1e6 1.9e8
} -returnCodes error -result {noise: garbled line '1.9e8 1' in the transient spectrum}

test noise-fft-empty {a spectrum without power fails} -body {
    azuta::noise::fft_share [spectrum {"1e6 0 0" "2e6 0 0"}] 1e6 1.9e8
} -returnCodes error -result {noise: the transient spectrum holds no power}

test noise-transient-short {a transient of another length fails} -body {
    azuta::noise::transient_reading "transient: variance 1e-7 points 4095\n" 4096
} -returnCodes error -result {noise: the transient has 4095 points, not 4096}

test noise-transient-missing {a transient without its variance fails} -body {
    azuta::noise::transient_reading "transient: variance  points 4096\n" 4096
} -returnCodes error -result {noise: the transient gave no output variance}

# fully-on switches

proc pick {vgs vds vth} {
    azuta::noise::switches [dict create m.x.xm [dict create vgs $vgs vds $vds vth $vth gds 1e-3]]
}

test noise-rule-vds-inside {a switch 0.1 mV under the VDS limit is fully on} -body {
    pick 3.3 0.0999 0.84
} -result m.x.xm

test noise-rule-vds-past {a switch 0.1 mV over the VDS limit is not} -body {
    pick 3.3 0.1001 0.84
} -result {}

test noise-rule-overdrive-inside {1.001 V over VTH is fully on} -body {
    pick 1.841 0.01 0.84
} -result m.x.xm

test noise-rule-overdrive-past {0.999 V over VTH is not} -body {
    pick 1.839 0.01 0.84
} -result {}

test noise-rule-reversed {a negative VDS puts the source at the other end} -body {
    list [pick 1.80 -0.05 0.84] [pick 1.78 -0.05 0.84]
} -result {m.x.xm {}}

test noise-rule-resistor {a resistor is never a switch} -body {
    azuta::noise::switches [dict create r.x.r0 {resistance 1e3}]
} -result {}

# contributions

test noise-raw-read {the case holds three points of eight vectors} -body {
    set vectors [azuta::noise::read_raw [slurp [file join $case noise_switch.txt]]]
    list [dict size $vectors] [dict get $vectors frequency] [lindex [dict get $vectors onoise.$switch.id] 0]
} -result {8 {1.000000000000000e+06 1.000000000000000e+07 1.000000000000000e+08} -4.000000000000000e-17}

test noise-raw-garbled {a garbled number in the .noise output fails} -body {
    azuta::noise::read_raw [slurp [file join $case noise_garbled.txt]]
} -returnCodes error -result {noise: '2.4e-1x7' in the .noise output is not a number}

test noise-raw-truncated {a .noise output that stops short fails} -body {
    azuta::noise::read_raw [slurp [file join $case noise_truncated.txt]]
} -returnCodes error -result {noise: the .noise output holds 24 values for 3 points of 8 variables}

test noise-raw-not {a log in place of the .noise output fails} -body {
    azuta::noise::read_raw "Circuit: rx_top\nError: no such vector\n"
} -returnCodes error -result {noise: the .noise output is not an ascii raw file}

test noise-contributions {totals and terms go to their elements} -body {
    set found [azuta::noise::contributions [azuta::noise::read_raw [slurp [file join $case noise_switch.txt]]] $pair]
    list [lsort [dict keys [dict get $found $switch terms]]] [dict keys [dict get $found $body terms]] \
        [lindex [dict get $found $body total] 2]
} -result {{1overf id} thermal 2.400000000000000e-17}

test noise-contributions-stranger {a vector of an element missing from the listing fails} -body {
    azuta::noise::contributions [azuta::noise::read_raw [slurp [file join $case noise_switch.txt]]] \
        [dict create $body {kind resistor nodes {vout 0}}]
} -returnCodes error -result "noise: onoise.$switch belongs to no mosfet or resistor of the listing"

proc spectra {switches {values {}}} {
    set contributions [azuta::noise::contributions [azuta::noise::read_raw [slurp [file join $::case noise_switch.txt]]] $::pair]
    dict for {name total} $values {
        dict set contributions $name total $total
    }
    set gains [dict create $::switch {1e6 1e6 1e6}]
    azuta::noise::spectra $::grid $contributions $::pair $switches $gains 27
}

test noise-negative {a negative contribution not told to replace fails} -body {
    spectra {}
} -returnCodes error -result "noise: the .noise contribution of $switch is negative (-3.984000000000000e-17 V^2/Hz at 1e6 Hz), and $switch is not a fully-on switch"

test noise-nan {a NaN contribution not told to replace fails} -body {
    spectra {} [dict create $switch {1e-17 -nan 1e-17}]
} -returnCodes error -result "noise: the .noise contribution of $switch is -nan at 1e7 Hz, and $switch is not a fully-on switch"

test noise-negative-replaced {a negative switch that it was told to replace becomes 4kT g_on through its transfer} -body {
    set result [spectra [dict create $switch 1e-3]]
    within [lindex [dict get $result $switch] 1] [expr {4 * 1.380649e-23 * 300.15 * 1e-3 * 1e6}] 1e-12
} -result ok

test noise-nan-replaced {a NaN switch that it was told to replace passes} -body {
    llength [dict get [spectra [dict create $switch 1e-3] [dict create $switch {nan nan nan}]] $switch]
} -result 3

test noise-resistor-silent {a resistor that reads no noise fails, as the kit's res_high_po did in design review N1} -body {
    spectra [dict create $switch 1e-3] [dict create $body {0 0 0}]
} -returnCodes error -result "noise: the kit's resistor $body has no thermal noise in .noise"

test noise-resistor-missing {a resistor without a noise vector fails} -body {
    set contributions [dict create $switch {total {1 1 1}}]
    azuta::noise::spectra $grid $contributions $pair [dict create $switch 1e-3] [dict create $switch {1 1 1}] 27
} -returnCodes error -result "noise: the kit's resistor $body has no thermal noise in .noise"

# transfers

test noise-transfer-grid {a transfer on another grid fails} -body {
    azuta::noise::same_grid $grid [azuta::noise::read_transfer "1e6 1 0\n1.0001e7 1 0\n1e8 1 0" node] node
} -returnCodes error -result {noise: the transfer of node is at 1.0001e7 Hz where .noise is at 1e7 Hz}

test noise-transfer-short {a transfer with a point fewer fails} -body {
    azuta::noise::same_grid $grid [azuta::noise::read_transfer "1e6 1 0\n1e7 1 0" node] node
} -returnCodes error -result {noise: the transfer of node has 2 frequencies against 3 of .noise}

test noise-transfer-garbled {a garbled transfer fails} -body {
    azuta::noise::read_transfer "1e6 1 0\n1e7 1 nan\n" node
} -returnCodes error -result {noise: 'nan' in the transfer of node is not a number}

test noise-gain {a current between two nodes sees the difference of their transfers} -body {
    set transfers [dict create a {{1e6 3 1}} b {{1e6 1 2}}]
    list [azuta::noise::gain $transfers {a b} 1] [azuta::noise::gain $transfers {a 0} 1]
} -result {5.0 10.0}

# sources

test noise-source-amplitude {a white density S through a flat transfer gives trnoise sqrt(S/(2 step))} -body {
    set spectra [dict create $body {4e-8 4e-8 4e-8}]
    set gains [dict create $body {1e9 1e9 1e9}]
    set source [lindex [dict get [azuta::noise::sources $grid $spectra $gains $pair 1e6 1e8] sources] 0]
    list [within [dict get $source density] 4e-17 1e-12] \
        [within [dict get $source amplitude] [expr {sqrt(4e-17 / (2 * 0.25e-9))}] 1e-12]
} -result {ok ok}

proc floor_case {share} {
    set spectra [dict create $::body {1 1 1} $::switch [lrepeat 3 $share]]
    set gains [dict create $::body {1 1 1} $::switch {1 1 1}]
    set sized [azuta::noise::sources $::grid $spectra $gains $::pair 1e6 1e8]
    list [llength [dict get $sized sources]] [dict get $sized skipped]
}

test noise-floor-inside {a contributor just over the floor gets a source} -body {
    floor_case 1.001e-6
} -result {2 0}

test noise-floor-past {a contributor just under the floor is left out and counted} -body {
    floor_case 0.999e-6
} -result {1 1}

proc resistor_case {ratio} {
    set density [expr {$ratio * 4 * 1.380649e-23 * 300.15 / 1000.0}]
    azuta::noise::resistor_ratios [list [dict create name $::body density $density]] $::pair \
        [dict create $::body {resistance 1000.0}] 27
}

test noise-resistor-inside {a resistor at 1.0099 of 4kT/R passes} -body {
    within [resistor_case 1.0099] 1.0099 1e-9
} -result ok

test noise-resistor-past {a resistor at 1.0101 of 4kT/R, as a doubled count would exceed, fails} -body {
    resistor_case 1.0101
} -returnCodes error -match glob -result "noise: the kit gives $body * A^2/Hz against 4kT/R of *"

test noise-resistor-low {a resistor at 0.9899 of 4kT/R fails} -body {
    resistor_case 0.9899
} -returnCodes error -match glob -result "noise: the kit gives $body *"

# listing

test noise-listing {mosfets and resistors of a listing, with their nodes} -body {
    set elements [azuta::noise::elements [slurp [file join $case pd_listing.txt]]]
    list [dict size $elements] [dict get $elements m.xdut.xtia.xf1_1.xm.msky130_fd_pr__nfet_g5v0d10v5 nodes] \
        [dict get $elements r.xdut.xtia.xr1_1.xr.x0.rhead nodes]
} -result {4 {xdut.xtia.vssi1 0} {xdut.xtia.n1 xdut.xtia.xr1_1.xr.x0.rb}}

# the threshold network's resistor sits in the bench, outside any subcircuit
test noise-listing-top {a resistor of the bench itself is found with its nodes} -body {
    set elements [azuta::noise::elements "  12 : rref threshold vref 10k\n  13 : cref vref 0 1p\n"]
    list [dict keys $elements] [dict get $elements rref]
} -result {rref {kind resistor nodes {threshold vref}}}

test noise-listing-empty {a listing without a mosfet or resistor fails} -body {
    azuta::noise::elements "* nothing\n  10 : cpd in 0 0.15p"
} -returnCodes error -result {noise: the listing holds no mosfet or resistor}

test noise-band-edges-missing {a band file without the -3 dB frequency fails} -body {
    azuta::noise::band_edges "band: zt 15502 f3db \$&f3db\n"
} -returnCodes error -result {noise: ngspice found no transimpedance or -3 dB frequency}

test noise-readings-missing {an op without a device's gds fails} -body {
    azuta::noise::readings "@$switch\[vgs\] = 3.3\n@$switch\[vds\] = 0.01\n@$switch\[vth\] = 0.84\n" \
        [dict create $switch {kind mosfet nodes {vout 0}}]
} -returnCodes error -result "noise: no number for gds of $switch"

test noise-grid-top {the grid ends on a point of 50 a decade at or past 1.25 times the -3 dB frequency} -body {
    set top [azuta::noise::grid_top 1.9e8]
    set steps [expr {50 * log10($top / 1e6)}]
    list [expr {abs($steps - round($steps)) < 1e-9}] [expr {$top >= 1.25 * 1.9e8}] [expr {$top / 10 ** 0.02 < 1.25 * 1.9e8}]
} -result {1 1 1}

# one device of the kit

test noise-segment-kit {one res_seg reads 4kT/R in .noise (design review N1 found none)} -body {
    set result [device segment $segment 0]
    set readings [dict get $result readings]
    set contributions [dict get $result contributions]
    set r 0.0
    set density 0.0
    foreach element {r.xr.xr.x0.rhead r.xr.xr.x0.rbody} {
        set r [expr {$r + [dict get $readings $element resistance]}]
        set density [expr {$density + [lindex [dict get $contributions $element total] 0]}]
    }
    # at 1 MHz the 1 pF load leaves the segment's own resistance
    within $density [expr {4 * 1.380649e-23 * 300.15 * $r}] 0.01
} -result ok

test noise-segment-sizer {the sizer's density of each element of one res_seg against 4kT/R of its closed form} -body {
    set result [device segment_sizer $segment 1]
    set readings [dict get $result readings]
    lmap source [dict get $result sources] {
        set r [dict get $readings [dict get $source name] resistance]
        within [dict get $source density] [expr {4 * 1.380649e-23 * 300.15 / $r}] 0.01
    }
} -result {ok ok}

test noise-segment-trnoise {the trnoise transient of one res_seg against its .noise, 0.8 to 1.25} -body {
    set ratio [dict get [device segment_trnoise $segment 1] ratio]
    expr {$ratio >= 0.8 && $ratio <= 1.25 ? "inside" : $ratio}
} -result inside

test noise-switch-kit {a fully-on footer finger still reads negative channel noise from the kit} -body {
    set result [device footer $footer 0]
    set id [dict get $result contributions $switch terms id]
    list [expr {[lindex $id 0] < 0}] [dict keys [dict get $result switches]]
} -result {1 m.xs.xm.msky130_fd_pr__nfet_g5v0d10v5}

test noise-switch-sizer {the sizer's density of one fully-on footer finger against 4kT g_on from its operating point} -body {
    set result [device footer_sizer $footer 1]
    set source [lindex [dict get $result sources] 0]
    set g [dict get $result readings [dict get $source name] gds]
    within [dict get $source density] [expr {4 * 1.380649e-23 * 300.15 * $g}] 1e-6
} -result ok

# the kit's pfet headers and reset devices, fully on: band power of the
# kit's noise over that of 4kT g_on
proc pfet {name w current} {
    set circuit [list "vdd vdd 0 3.3" "xs vout 0 vdd vdd switch_p w=$w l=0.5" "iin 0 vout dc -$current ac 1" "cload vout 0 1p"]
    set result [device $name $circuit 0]
    set kit [lindex [dict values [dict get $result kit]] 0]
    return [expr {$kit / [dict get $result output] ** 2}]
}

test noise-pfet-header {a fully-on header finger reads positive noise from the kit, 0.7 to 0.9 of 4kT g_on} -body {
    set ratio [pfet header 5.8 10u]
    expr {$ratio >= 0.7 && $ratio <= 0.9 ? "inside" : $ratio}
} -result inside

test noise-pfet-reset {a fully-on reset pfet reads positive noise from the kit, 0.7 to 0.9 of 4kT g_on} -body {
    set ratio [pfet reset 1.0 1u]
    expr {$ratio >= 0.7 && $ratio <= 0.9 ? "inside" : $ratio}
} -result inside

# bench

test noise-bench-unset {the bench without signoff's variables exits 1 and prints no figure} -body {
    set status [catch {exec env -u SIGNOFF_CORNER tclsh [file join $root benches noise.tcl] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [regexp -line {^\w+ = } $output] [string trim $output]
} -result {1 0 {noise bench: SIGNOFF_CORNER is not set}}

cleanupTests
