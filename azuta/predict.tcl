namespace eval azuta::predict {
    variable tables build/gmid
    variable loaded {}
    variable segments {}
    variable memo {}

    # bias solve and bandwidth search, by count
    variable bias_passes 5
    variable bisections 24
    variable per_decade 5
    variable f_low 1e6
    variable f_high 2e10
}

# complex numbers as {re im}
proc azuta::predict::c {re {im 0.0}} {
    return [list [expr {double($re)}] [expr {double($im)}]]
}

proc azuta::predict::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc azuta::predict::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc azuta::predict::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc azuta::predict::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero in the chain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc azuta::predict::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc azuta::predict::csqrt {a} {
    lassign $a re im
    set r [expr {hypot($re, $im)}]
    set x [expr {sqrt(($r + $re) / 2.0)}]
    set y [expr {sqrt(max(($r - $re) / 2.0, 0.0))}]
    return [list $x [expr {$im < 0 ? -$y : $y}]]
}

proc azuta::predict::ccosh {a} {
    lassign $a re im
    return [list [expr {cosh($re) * cos($im)}] [expr {sinh($re) * sin($im)}]]
}

proc azuta::predict::csinh {a} {
    lassign $a re im
    return [list [expr {sinh($re) * cos($im)}] [expr {cosh($re) * sin($im)}]]
}

# two-ports: y parameters {y11 y12 y21 y22}, chain matrices {a b c d}
proc azuta::predict::chain_of {y} {
    lassign $y y11 y12 y21 y22
    set minus [c -1]
    set det [csub [cmul $y11 $y22] [cmul $y12 $y21]]
    return [list [cdiv [cmul $minus $y22] $y21] [cdiv $minus $y21] \
        [cdiv [cmul $minus $det] $y21] [cdiv [cmul $minus $y11] $y21]]
}

proc azuta::predict::shunt {admittance} {
    return [list [c 1] [c 0] $admittance [c 1]]
}

proc azuta::predict::cascade {first second} {
    lassign $first a1 b1 c1 d1
    lassign $second a2 b2 c2 d2
    return [list [cadd [cmul $a1 $a2] [cmul $b1 $c2]] [cadd [cmul $a1 $b2] [cmul $b1 $d2]] \
        [cadd [cmul $c1 $a2] [cmul $d1 $c2]] [cadd [cmul $c1 $b2] [cmul $d1 $d2]]]
}

proc azuta::predict::yadd {first second} {
    return [lmap a $first b $second {cadd $a $b}]
}

# uniform rc line, substrate as ground
proc azuta::predict::rc_line {ohm farad omega} {
    if {$farad <= 0.0 || $omega <= 0.0} {
        set g [c [expr {1.0 / $ohm}]]
        return [list $g [c [expr {-1.0 / $ohm}]] [c [expr {-1.0 / $ohm}]] $g]
    }
    set gamma [csqrt [c 0 [expr {$omega * $ohm * $farad}]]]
    set z0 [csqrt [cdiv [c $ohm] [c 0 [expr {$omega * $farad}]]]]
    set sinh [csinh $gamma]
    set b [cmul $z0 $sinh]
    set self [cdiv [ccosh $gamma] $b]
    set mutual [cdiv [c -1] $b]
    return [list $self $mutual $mutual $self]
}

# the charge model is not reciprocal, so y21 takes cdg, which is several
# times cgd in saturation
proc azuta::predict::inverter_y {stage omega} {
    dict with stage {
        set y11 [c 0 [expr {$omega * $cgg}]]
        set y12 [c 0 [expr {-$omega * $cgd}]]
        set y21 [c $gm [expr {-$omega * $cdg}]]
        set y22 [c $gds [expr {$omega * $cdd}]]
    }
    return [list $y11 $y12 $y21 $y22]
}

# source, stages, load
proc azuta::predict::transimpedance {network frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set total [shunt [c 0 [expr {$omega * [dict get $network source]}]]]
    foreach stage [dict get $network stages] {
        set y [yadd [inverter_y $stage $omega] [rc_line [dict get $stage rf] [dict get $stage cf] $omega]]
        set total [cascade $total [chain_of $y]]
    }
    set total [cascade $total [shunt [c 0 [expr {$omega * [dict get $network load]}]]]]
    return [cdiv [c 1] [lindex $total 2]]
}

proc azuta::predict::magnitude {network frequency} {
    return [cabs [transimpedance $network $frequency]]
}

proc azuta::predict::bandwidth {network} {
    variable per_decade
    variable bisections
    variable f_low
    variable f_high
    set target [expr {[magnitude $network $f_low] / sqrt(2.0)}]
    set step [expr {pow(10.0, 1.0 / $per_decade)}]
    set below $f_low
    for {set f [expr {$f_low * $step}]} {$f <= $f_high} {set f [expr {$f * $step}]} {
        if {[magnitude $network $f] < $target} {
            set above $f
            break
        }
        set below $f
    }
    if {![info exists above]} {
        error "no -3 dB point below [format %g $f_high] Hz"
    }
    for {set i 0} {$i < $bisections} {incr i} {
        set middle [expr {sqrt($below * $above)}]
        if {[magnitude $network $middle] < $target} {
            set above $middle
        } else {
            set below $middle
        }
    }
    return [expr {sqrt($below * $above)}]
}

# device data
proc azuta::predict::table {process} {
    variable tables
    variable loaded
    if {$process ni $loaded} {
        azuta::gmid::load [file join $tables $process.csv] $process
        lappend loaded $process
    }
    return $process
}

proc azuta::predict::segment {process res temp} {
    variable tables
    variable segments
    if {![dict size $segments]} {
        set path [file join $tables res.csv]
        set lines [split [string trim [azuta::read_text $path "no resistor table $path: make tables builds it"]] \n]
        if {[lindex $lines 0] ne "process,res,temp,segments,w,l,ohm,farad"} {
            error "$path: unexpected header '[lindex $lines 0]'"
        }
        foreach line [lrange $lines 1 end] {
            set fields [split $line ,]
            if {[llength $fields] != 8} {
                error "$path: garbled line '$line'"
            }
            lassign $fields p r t count w l ohm farad
            foreach value [list $t $count $w $l $ohm $farad] {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "$path: garbled line '$line'"
                }
            }
            if {$count == 1} {
                dict set segments $p,$r,$t [list $ohm $farad]
            }
        }
    }
    if {![dict exists $segments $process,$res,$temp]} {
        error "no res_seg value for $process, resistor corner $res, $temp C"
    }
    return [dict get $segments $process,$res,$temp]
}

proc azuta::predict::device {process device quantity l vgs vds temp} {
    return [azuta::gmid::look_up [table $process] $device $quantity $l $vgs $vds $temp]
}

proc azuta::predict::on_resistance {process device w l vdd temp} {
    set gds [device $process $device gds $l $vdd 0.0 $temp]
    return [expr {1.0 / ($gds * $w)}]
}

# the tables hold no body bias, so a raised source is taken as the
# threshold shift gmb/gm times vsb
proc azuta::predict::effective_vgs {process device l vgs vsb temp} {
    set gm [device $process $device gm $l $vgs $vgs $temp]
    if {$gm <= 0.0} {
        return $vgs
    }
    set gmb [device $process $device gmb $l $vgs $vgs $temp]
    return [expr {max($vgs - $vsb * $gmb / $gm, 0.0)}]
}

proc azuta::predict::body_corrected {process device l vgs vsb temp} {
    return [device $process $device id $l [effective_vgs $process $device $l $vgs $vsb $temp] $vgs $temp]
}

# impact ionization drives a drain to body current that rises steeply with
# vds and can double the output conductance (pfet at ff, -40 C, 3.63 V), so
# its slope over one grid step is added to gds
proc azuta::predict::substrate_slope {process device l vgs vds temp} {
    set half [expr {[azuta::table::step] / 2.0}]
    set low [expr {max($vds - $half, 0.0)}]
    set high [expr {min($vds + $half, $azuta::table::vmax)}]
    set rise [expr {[device $process $device isub $l $vgs $high $temp] - [device $process $device isub $l $vgs $low $temp]}]
    return [expr {$rise / ($high - $low)}]
}

# trip point with switch drops
proc azuta::predict::bias {sizing corner fingers l headers footers} {
    variable bias_passes
    variable bisections
    dict with corner {}
    set wn [dict get $sizing wn]
    set wp [dict get $sizing wp]
    set header [dict get $sizing switch header]
    set footer [dict get $sizing switch footer]
    set r_head [expr {[on_resistance $process pfet [dict get $header w] [dict get $header l] $vdd $temp] / $headers}]
    set r_foot [expr {[on_resistance $process nfet [dict get $footer w] [dict get $footer l] $vdd $temp] / $footers}]

    set current 0.0
    for {set pass 0} {$pass < $bias_passes} {incr pass} {
        set source_n [expr {$current * $r_foot}]
        set source_p [expr {$vdd - $current * $r_head}]
        set low $source_n
        set high $source_p
        for {set i 0} {$i < $bisections} {incr i} {
            set v [expr {($low + $high) / 2.0}]
            set n [body_corrected $process nfet $l [expr {$v - $source_n}] $source_n $temp]
            set p [body_corrected $process pfet $l [expr {$source_p - $v}] [expr {$vdd - $source_p}] $temp]
            if {$n * $wn > $p * $wp} {
                set high $v
            } else {
                set low $v
            }
        }
        set current [expr {$fingers * $wn * $n}]
    }
    return [dict create v $v current $current source_n $source_n source_p $source_p r_head $r_head r_foot $r_foot]
}

# one stage, switches folded in
proc azuta::predict::stage_devices {sizing corner fingers headers footers} {
    variable memo
    set l [dict get $sizing l]
    set wn [dict get $sizing wn]
    set wp [dict get $sizing wp]
    set key [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] $l $wn $wp $fingers $headers $footers [dict get $sizing switch] [dict get $sizing clamp]]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }

    dict with corner {}
    set point [bias $sizing $corner $fingers $l $headers $footers]
    dict with point {}
    set vds_n [expr {$v - $source_n}]
    set vds_p [expr {$source_p - $v}]
    set vgs_n [effective_vgs $process nfet $l $vds_n $source_n $temp]
    set vgs_p [effective_vgs $process pfet $l $vds_p [expr {$vdd - $source_p}] $temp]
    foreach quantity {gm gds gmb cgg cgd cdg cdd} {
        set n($quantity) [expr {$fingers * $wn * [device $process nfet $quantity $l $vgs_n $vds_n $temp]}]
        set p($quantity) [expr {$fingers * $wp * [device $process pfet $quantity $l $vgs_p $vds_p $temp]}]
    }
    set n(gds) [expr {$n(gds) + $fingers * $wn * [substrate_slope $process nfet $l $vgs_n $vds_n $temp]}]
    set p(gds) [expr {$p(gds) + $fingers * $wp * [substrate_slope $process pfet $l $vgs_p $vds_p $temp]}]
    set gm_n [expr {$n(gm) / (1.0 + ($n(gm) + $n(gmb) + $n(gds)) * $r_foot)}]
    set gds_n [expr {$n(gds) / (1.0 + ($n(gm) + $n(gmb)) * $r_foot)}]
    set gm_p [expr {$p(gm) / (1.0 + ($p(gm) + $p(gmb) + $p(gds)) * $r_head)}]
    set gds_p [expr {$p(gds) / (1.0 + ($p(gm) + $p(gmb)) * $r_head)}]

    # off clamp on the output
    set clamp [dict get $sizing clamp]
    set clamp_cdd [expr {[dict get $clamp w] * [device $process pfet cdd [dict get $clamp l] 0.0 [expr {$vdd - $v}] $temp]}]

    set result [dict create gm [expr {$gm_n + $gm_p}] gds [expr {$gds_n + $gds_p}] \
        cgg [expr {$n(cgg) + $p(cgg)}] cgd [expr {$n(cgd) + $p(cgd)}] cdg [expr {$n(cdg) + $p(cdg)}] \
        cdd [expr {$n(cdd) + $p(cdd) + $clamp_cdd}] \
        v $v current $current source_n $source_n source_p $source_p r_head $r_head r_foot $r_foot]
    dict set memo $key $result
    return $result
}

# scale multiplies the resistance of every segment, not its capacitance
proc azuta::predict::stage {sizing corner index {scale 1.0}} {
    set spec [dict get $sizing stages $index]
    set result [stage_devices $sizing $corner [dict get $spec fingers] [dict get $spec headers] [dict get $spec footers]]
    lassign [segment [dict get $corner process] [dict get $corner res] [dict get $corner temp]] ohm farad
    set count [dict get $spec segments]
    dict set result rf [expr {$count * $ohm * $scale}]
    dict set result cf [expr {$count * $farad}]
    return $result
}

proc azuta::predict::network {sizing corner {scale 1.0}} {
    if {![string is double -strict $scale] || !($scale > 0) || $scale > 1e3} {
        error "resistor scale '$scale' is not a positive number"
    }
    set stages {}
    foreach index {1 2 3} {
        lappend stages [stage $sizing $corner $index $scale]
    }
    set load [dict get $sizing load]
    return [dict create source [dict get $load source] \
        load [expr {[dict get $load output] + [dict get $load comparator]}] stages $stages]
}

proc azuta::predict::replica_current {sizing corner} {
    set replica [dict get $sizing replica]
    set short [dict replace $sizing l [dict get $replica l]]
    set devices [stage_devices $short $corner [dict get $replica fingers] [dict get $replica headers] [dict get $replica footers]]
    return [dict get $devices current]
}

# stages and replica, in A
proc azuta::predict::quiescent {sizing corner network} {
    set current [replica_current $sizing $corner]
    foreach stage [dict get $network stages] {
        set current [expr {$current + [dict get $stage current]}]
    }
    return $current
}

proc azuta::predict::figures {sizing corner {scale 1.0}} {
    variable f_low
    set network [network $sizing $corner $scale]
    set current [quiescent $sizing $corner $network]
    return [dict create zt_ohm [magnitude $network $f_low] bw_mhz [expr {[bandwidth $network] / 1e6}] \
        idd_ma [expr {$current * 1e3}] vout [dict get [lindex [dict get $network stages] 2] v]]
}

# d ln zt / d ln r, every feedback resistor stepped by the same factor
proc azuta::predict::sensitivity {sizing corner {scale 1.0} {step 0.01}} {
    variable f_low
    set up [magnitude [network $sizing $corner [expr {$scale * (1 + $step)}]] $f_low]
    set down [magnitude [network $sizing $corner [expr {$scale * (1 - $step)}]] $f_low]
    return [expr {log($up / $down) / log((1 + $step) / (1 - $step))}]
}
