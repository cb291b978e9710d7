package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set tables [file join $root build gmid]
set azuta::predict::tables $tables
azuta::spec::load [file join $root build spec.json]

set small {
    l 1.0  wn 1.5  wp 5.8
    stages {1 {fingers 2 segments 3 headers 2 footers 2} 2 {fingers 2 segments 20 headers 2 footers 2} 3 {fingers 3 segments 2 headers 3 footers 3}}
    switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
    clamp {w 1.5 l 0.5}
    replica {fingers 1 l 1.0 headers 1 footers 1}
    segment {w 0.69 l 2.0}
    load {source 3e-13 output 5e-14 comparator 1.5e-14}
}

set empty [makeDirectory predict_empty]

set one {gm 1e-3 gds 2e-5 cgg 1e-18 cgd 1e-18 cdg 1e-18 cdd 1e-18 rf 5000 cf 0}

proc relative {a b} {
    expr {abs($a - $b) / abs($b)}
}

# agreement relative to the largest
proc agree {got want {tolerance 1e-9}} {
    set scale 0.0
    foreach value $want {
        set scale [expr {max($scale, [azuta::predict::cabs $value])}]
    }
    foreach a $got b $want {
        if {[azuta::predict::cabs [azuta::predict::csub $a $b]] > $tolerance * $scale} {
            return "got $got, want $want"
        }
    }
    return agree
}

# fresh predictor state
proc forget {folder} {
    set azuta::predict::tables $folder
    set azuta::predict::loaded {}
    set azuta::predict::segments {}
    set azuta::predict::memo {}
}

proc saved {} {
    list $azuta::predict::tables $azuta::predict::loaded $azuta::predict::segments $azuta::predict::memo
}

proc restore {state} {
    lassign $state azuta::predict::tables azuta::predict::loaded azuta::predict::segments azuta::predict::memo
}

test predict-hand-gain {one stage at 1 MHz against (gm Rf - 1)/(gm + gds)} -body {
    set network [dict create source 1e-18 load 1e-18 stages [list $one]]
    set gm 1e-3
    set gds 2e-5
    set rf 5000.0
    set hand [expr {($gm * $rf - 1) / ($gm + $gds)}]
    set zt [azuta::predict::magnitude $network 1e6]
    expr {[relative $zt $hand] < 0.05 ? "within 5%" : "$zt against $hand ohm"}
} -result {within 5%}

# a pole from Rf alone would sit about 5 times lower, one from ro alone about 50 times
test predict-hand-pole {a large source capacitance sets the pole at 1/(2 pi Rin Cs)} -body {
    set cs 1e-12
    set network [dict create source $cs load 1e-18 stages [list $one]]
    set gm 1e-3
    set ro [expr {1 / 2e-5}]
    set rf 5000.0
    set rin [expr {($rf + $ro) / (1 + $gm * $ro)}]
    set hand [expr {1 / (2 * acos(-1) * $rin * $cs)}]
    set bw [azuta::predict::bandwidth $network]
    expr {[relative $bw $hand] < 0.05 ? "within 5%" : "$bw against $hand Hz"}
} -result {within 5%}

test predict-chain-series {a series resistor as y parameters gives the chain {1 R 0 1}} -body {
    set r 1000.0
    set g [expr {1 / $r}]
    set y [list [azuta::predict::c $g] [azuta::predict::c -$g] [azuta::predict::c -$g] [azuta::predict::c $g]]
    agree [azuta::predict::chain_of $y] [list {1 0} [list $r 0] {0 0} {1 0}]
} -result agree

test predict-chain-cascade {a series resistor and a shunt admittance, in both orders} -body {
    set r 1000.0
    set admittance {1e-3 2e-3}
    set series [list {1 0} [list $r 0] {0 0} {1 0}]
    set shunt [azuta::predict::shunt $admittance]
    set rise [list [expr {1 + $r * 1e-3}] [expr {$r * 2e-3}]]
    list [agree [azuta::predict::cascade $series $shunt] [list $rise [list $r 0] $admittance {1 0}]] \
        [agree [azuta::predict::cascade $shunt $series] [list {1 0} [list $r 0] $admittance $rise]]
} -result {agree agree}

test predict-rc-dc {an rc line at very low frequency is a plain resistor} -body {
    set r 1000.0
    set g [expr {1 / $r}]
    set want [list [list $g 0] [list -$g 0] [list -$g 0] [list $g 0]]
    list [agree [azuta::predict::rc_line $r 1e-12 1e-3] $want 1e-6] \
        [agree [azuta::predict::rc_line $r 1e-12 0.0] $want 1e-12] \
        [agree [azuta::predict::rc_line $r 0.0 1e7] $want 1e-12]
} -result {agree agree agree}

test predict-rc-shunt {an rc line has half its capacitance at each end while omega R C is small} -body {
    set r 1000.0
    set farad 1e-12
    set omega 1e7
    lassign [azuta::predict::rc_line $r $farad $omega] y11 y12
    set sum [azuta::predict::cadd $y11 $y12]
    set half [list 0.0 [expr {$omega * $farad / 2}]]
    set error [azuta::predict::cabs [azuta::predict::csub $sum $half]]
    expr {$error < 0.01 * [lindex $half 1] ? "within 1%" : "y11 + y12 is $sum, want $half"}
} -result {within 1%}

test predict-stage-tt {stage 1 of a small sizing at tt} -body {
    set tt [azuta::spec::corner tt]
    set stage [azuta::predict::stage $small $tt 1]
    set vdd [dict get $tt vdd]
    dict with stage {}

    # nfet current again, body shift as in the tool
    set source [expr {$current * $r_foot}]
    set vgs [expr {$v - $source}]
    set shift [expr {$source * [azuta::gmid::look_up tt nfet gmb 1 $vgs $vgs 27] / [azuta::gmid::look_up tt nfet gm 1 $vgs $vgs 27]}]
    set id [azuta::gmid::look_up tt nfet id 1 [expr {$vgs - $shift}] $vgs 27]
    set fingers [dict get $small stages 1 fingers]
    set expected [expr {$fingers * [dict get $small wn] * $id}]
    list [expr {$gm > 0}] [expr {abs($v - $vdd / 2) < 0.2}] \
        [expr {[relative $current $expected] < 0.02 ? "within 2%" : "$current against $expected A"}] \
        [expr {$rf == 3 * [lindex [azuta::predict::segment tt nom 27] 0]}]
} -result {1 1 {within 2%} 1}

# one stage on ideal rails at its trip point
proc trip_point {point} {
    dict with point {}
    set low 0.0
    set high $vdd
    for {set i 0} {$i < 40} {incr i} {
        set v [expr {($low + $high) / 2}]
        set n [azuta::gmid::look_up $process nfet id $l $v $v $temp]
        set p [azuta::gmid::look_up $process pfet id $l [expr {$vdd - $v}] [expr {$vdd - $v}] $temp]
        if {$n * $wn > $p * $wp} {
            set high $v
        } else {
            set low $v
        }
    }
    return $v
}

proc table_y {point v omega} {
    dict with point {}
    set u [expr {$vdd - $v}]
    set stage {}
    foreach quantity {gm gds cgg cgd cdg cdd} {
        set n [azuta::gmid::look_up $process nfet $quantity $l $v $v $temp]
        set p [azuta::gmid::look_up $process pfet $quantity $l $u $u $temp]
        dict set stage $quantity [expr {$fingers * ($wn * $n + $wp * $p)}]
    }
    set slope [expr {$wn * [azuta::predict::substrate_slope $process nfet $l $v $v $temp]
        + $wp * [azuta::predict::substrate_slope $process pfet $l $u $u $temp]}]
    dict set stage gds [expr {[dict get $stage gds] + $fingers * $slope}]
    azuta::predict::inverter_y $stage $omega
}

proc currents {input output} {
    set lines {}
    foreach name [list $input $output] source {vin vout} {
        lappend lines "let ${name}_re = -real($source#branch)" "let ${name}_im = -imag($source#branch)"
        lappend lines "echo \"$name \$&${name}_re \$&${name}_im\""
    }
    return $lines
}

# input driven, then output
proc ngspice_y {point v frequency} {
    dict with point {}
    set dir [makeDirectory stage_y_$process]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set cell [file join $::root cells inv_pair inv_pair.spice]
    set lines [list "one stage, y parameters" ".lib $kit $process" ".include $cell" "vdd vdd 0 $vdd" "vin in 0 dc $v ac 1" "vout out 0 dc $v ac 0"]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "x$i in out vdd 0 vdd 0 inv_pair wn=$wn wp=$wp l=$l"
    }
    lappend lines .control "set num_threads=1" "option temp=$temp" "ac lin 1 $frequency $frequency" \
        {*}[currents y11 y21] "alter vin ac = 0" "alter vout ac = 1" "ac lin 1 $frequency $frequency" \
        {*}[currents y12 y22] .endc .end
    set fd [open [file join $dir stage.sp] w]
    puts $fd [join $lines \n]
    close $fd
    set log [azuta::spice::run_ngspice $dir stage.sp]
    set y {}
    foreach name {y11 y12 y21 y22} {
        if {![regexp -line "^$name (\\S+) (\\S+)\\s*\$" $log -> re im]
                || ![string is double -strict $re] || ![string is double -strict $im]} {
            error "ngspice printed no $name:\n$log"
        }
        lappend y [list $re $im]
    }
    return $y
}

# parts off by over 3%
proc stage_y_off {point} {
    azuta::predict::table [dict get $point process]
    set frequency 2e8
    set v [trip_point $point]
    set table [table_y $point $v [expr {2 * acos(-1) * $frequency}]]
    set simulated [ngspice_y $point $v $frequency]
    set off {}
    foreach name {y11 y12 y21 y22} predicted $table direct $simulated {
        foreach part {real imaginary} index {0 1} {
            if {$part eq "real" && $name in {y11 y12}} continue
            if {[relative [lindex $predicted $index] [lindex $direct $index]] > 0.03} {
                lappend off "$name $part [lindex $predicted $index] against [lindex $direct $index] S"
            }
        }
    }
    return $off
}

test predict-stage-y {y parameters of two finger pairs at tt, 27 C against ngspice ac at 200 MHz, within 3%} -body {
    stage_y_off {process tt temp 27 vdd 3.3 l 1 wn 1.5 wp 5.8 fingers 2}
} -result {}

test predict-stage-y-cold {y parameters at ff, -40 C, 3.63 V and l 2, where impact ionization doubles the output conductance} -body {
    stage_y_off {process ff temp -40 vdd 3.63 l 2 wn 1.5 wp 5.8 fingers 2}
} -result {}

test predict-stage-clamp {the stage's cdd is the nfet, pfet and off clamp drain capacitances at its bias, the clamp's part alone} -body {
    set tt [azuta::spec::corner tt]
    set stage [azuta::predict::stage_devices $small $tt 2 2 2]
    set vdd [dict get $tt vdd]
    set l [dict get $small l]
    dict with stage {}
    set vds_n [expr {$v - $source_n}]
    set vds_p [expr {$source_p - $v}]
    set vgs_n [azuta::predict::effective_vgs tt nfet $l $vds_n $source_n 27]
    set vgs_p [azuta::predict::effective_vgs tt pfet $l $vds_p [expr {$vdd - $source_p}] 27]
    set n [expr {2 * [dict get $small wn] * [azuta::gmid::look_up tt nfet cdd $l $vgs_n $vds_n 27]}]
    set p [expr {2 * [dict get $small wp] * [azuta::gmid::look_up tt pfet cdd $l $vgs_p $vds_p 27]}]
    set clamp [expr {[dict get $small clamp w] * [azuta::gmid::look_up tt pfet cdd [dict get $small clamp l] 0 [expr {$vdd - $v}] 27]}]
    list [expr {[relative $cdd [expr {$n + $p + $clamp}]] < 1e-9}] [expr {[relative [expr {$cdd - $n - $p}] $clamp] < 1e-6}] \
        [expr {$clamp > 0.05 * $cdd}]
} -result {1 1 1}

test predict-figures-tt {figures of a small sizing at tt within 1% of those that azuta::predict::figures printed for it on commit 8ebf393 (567.3 ohm, 178.06 MHz, 0.3472 mA, as on commit bc54761)} -body {
    set figures [azuta::predict::figures $small [azuta::spec::corner tt]]
    set off {}
    foreach {figure value} {zt_ohm 567.3 bw_mhz 178.06 idd_ma 0.3472} {
        if {[relative [dict get $figures $figure] $value] > 0.01} {
            lappend off "$figure [dict get $figures $figure] against $value"
        }
    }
    set off
} -result {}

test predict-network-scale {a resistor scale multiplies the resistance of every stage and leaves its capacitance} -body {
    set corner [azuta::spec::corner tt]
    set drawn [dict get [azuta::predict::network $small $corner] stages]
    set low [dict get [azuta::predict::network $small $corner 0.9] stages]
    lmap a $drawn b $low {
        list [expr {abs([dict get $b rf] / [dict get $a rf] - 0.9) < 1e-12}] [expr {[dict get $b cf] == [dict get $a cf]}]
    }
} -result {{1 1} {1 1} {1 1}}

test predict-network-scale-garbled {a resistor scale that is not a positive number fails} -body {
    lmap scale {0 -1 0.9x NaN} {catch {azuta::predict::network $small [azuta::spec::corner tt] $scale} message; set message}
} -result {{resistor scale '0' is not a positive number} {resistor scale '-1' is not a positive number} {resistor scale '0.9x' is not a positive number} {resistor scale 'NaN' is not a positive number}}

test predict-sensitivity {d ln zt / d ln r from a 1% step matches the slope over a 10% step within 5%, and is positive} -body {
    set corner [azuta::spec::corner ss_hot_low]
    set slope [azuta::predict::sensitivity $small $corner]
    set up [azuta::predict::magnitude [azuta::predict::network $small $corner 1.05] 1e6]
    set down [azuta::predict::magnitude [azuta::predict::network $small $corner [expr {1 / 1.05}]] 1e6]
    set wide [expr {log($up / $down) / log(1.05 * 1.05)}]
    list [expr {$slope > 0}] [expr {abs($slope / $wide - 1) < 0.05 ? "within 5%" : "$slope against $wide"}]
} -result {1 {within 5%}}

test predict-figures-corner {the tt corner with a garbled temperature fails in the look-up} -body {
    azuta::predict::figures $small [dict replace [azuta::spec::corner tt] temp 27x]
} -returnCodes error -result {temp must be a number in C, got '27x'}

test predict-figures-process {a corner of an unknown process fails on its table} -body {
    azuta::predict::figures $small {name nokit process nokit vdd 3.3 temp 27 res nom cap nom}
} -returnCodes error -result "gm/ID table for corner nokit not found: [file join $tables nokit.csv]"

test predict-figures-temperature {a corner at an untabulated temperature fails} -body {
    azuta::predict::figures $small {name warm process tt vdd 3.3 temp 85 res nom cap nom}
} -returnCodes error -match glob -result "temperature 85 C is not in the tt table for *"

test predict-figures-no-tables {a folder without tables fails} -setup {
    set state [saved]
    forget $empty
} -body {
    azuta::predict::figures $small [azuta::spec::corner tt]
} -cleanup {
    restore $state
} -returnCodes error -result "gm/ID table for corner tt not found: [file join $empty tt.csv]"

test predict-res-missing {a folder without res.csv fails on the resistor table} -setup {
    set state [saved]
    forget $empty
} -body {
    azuta::predict::segment tt nom 27
} -cleanup {
    restore $state
} -returnCodes error -result "no resistor table [file join $empty res.csv]: make tables builds it"

proc garbled_res {name line} {
    set dir [makeDirectory $name]
    set fd [open [file join $dir res.csv] w]
    puts $fd "process,res,temp,segments,w,l,ohm,farad"
    puts $fd "tt,nom,-40,1,0.69,2.0,1437.470,2.9798e-16"
    puts $fd $line
    puts $fd "tt,nom,125,1,0.69,2.0,1557.100,2.9798e-16"
    close $fd
    return $dir
}

test predict-res-ohm {a non-number in the ohm column fails} -setup {
    set state [saved]
    forget [garbled_res predict_res_ohm "tt,nom,27,1,0.69,2.0,14x7.2,2.9798e-16"]
} -body {
    azuta::predict::segment tt nom 27
} -cleanup {
    restore $state
} -returnCodes error -match glob -result "*res.csv: garbled line 'tt,nom,27,1,0.69,2.0,14x7.2,2.9798e-16'"

test predict-res-segments {a non-number in the segments column fails} -setup {
    set state [saved]
    forget [garbled_res predict_res_segments "tt,nom,27,one,0.69,2.0,1467.200,2.9798e-16"]
} -body {
    azuta::predict::segment tt nom 27
} -cleanup {
    restore $state
} -returnCodes error -match glob -result "*res.csv: garbled line 'tt,nom,27,one,0.69,2.0,1467.200,2.9798e-16'"

cleanupTests
