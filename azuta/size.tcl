namespace eval azuta::size {
    variable space {
        lengths {0.5 0.6 0.8 1 1.5 2}
        start {6 4 8}
        fingers_max 30
        segments1 {1 12}
        segments3 {1 10}
        segments2 60
    }

    # design margins
    variable margins {zt 0.10 bw 0.15 idd 0.10}

    # comparator and logic, until the comparator exists
    variable other_current 5e-5

    variable clamp {w 1.5 l 0.5}
    variable bench [file join $azuta::root benches ac.sp]
    variable capacitors {source {cpd cpad} output {cload}}
    variable comparator_estimate 15e-15
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}

    variable drop 0.05
    variable memo {}
    variable parts {}
    variable nominal {process tt vdd 3.3 temp 27}
    variable sizing_corner ff_cold_high

    # sizing file schema
    variable count_max 1000
    variable stage {fingers count segments count headers count footers count}
    variable schema [dict create \
        l length wn width wp width \
        stages [dict create 1 $stage 2 $stage 3 $stage] \
        switch {header {w width l length} footer {w width l length}} \
        clamp {w width l length} \
        replica {fingers count l length headers count footers count} \
        segment {w width l length} \
        load {source farad output farad comparator farad}]

    # present once the comparator is sized
    variable device {w width l length}
    variable comparator_schema [dict create \
        devices [dict create input $device latch_n $device latch_p $device reset $device tail $device \
            gate_n $device gate_p $device] \
        expected {sigma_mv number pair_mv number latch_n_mv number latch_p_mv number gain number vcm_v number
            vcm_low_v number headroom_v number tail_drop_v number} \
        cin {reset farad decided farad average farad}]
}

# shared candidate parts
proc azuta::size::fixed {} {
    variable parts
    variable clamp
    variable bench
    if {![dict size $parts]} {
        set switches {}
        foreach {kind cell} {header switch_p footer switch_n} {
            set sizes [azuta::cells::sizes $cell]
            dict set switches $kind [dict create w [dict get $sizes w] l [dict get $sizes l]]
        }
        set segment $azuta::table::segment
        set parts [dict create \
            wn [dict get [azuta::cells::sizes inv_pair] wn] \
            switch $switches \
            clamp $clamp \
            segment [dict create w [dict get $segment w] l [dict get $segment l]] \
            load [loads $bench]]
    }
    return $parts
}

proc azuta::size::spice_number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> number - - suffix]} {
        error "'$text' is not a number"
    }
    # scan reads 050 as decimal, where expr would take it as octal
    scan $number %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    if {!(abs($value) < 1e300)} {
        error "'$text' is out of range"
    }
    return $value
}

# loads from the ac bench
proc azuta::size::loads {path} {
    variable capacitors
    variable comparator_estimate
    set lines [lrange [split [azuta::read_text $path "no ac bench $path"] \n] 1 end]
    set load {}
    dict for {key names} $capacitors {
        set sum 0.0
        foreach name $names {
            set found [lsearch -all -inline -regexp $lines "(?i)^\\s*$name\\s"]
            if {![llength $found]} {
                error "$path: no $name capacitor"
            }
            if {[llength $found] > 1} {
                error "$path: $name appears twice"
            }
            set line [lindex $found 0]
            if {[catch {llength $line} size] || $size != 4} {
                error "$path: garbled line '$line'"
            }
            set value [lindex $line 3]
            if {[catch {spice_number $value} farad] || !($farad > 0)} {
                error "$path: $name value '$value' is not a capacitance"
            }
            set sum [expr {$sum + $farad}]
        }
        dict set load $key [format %.6g $sum]
    }
    dict set load comparator $comparator_estimate
    return $load
}

proc azuta::size::targets {} {
    return [dict create \
        zt [azuta::spec::limit zt_mid min] \
        bw [azuta::spec::limit bw min] \
        idd [azuta::spec::limit idd_active max]]
}

# trip point at vdd/2
proc azuta::size::pmos_width {wn l} {
    variable nominal
    dict with nominal {}
    set grid [dict get $azuta::cells::limits grid]
    set half [expr {$vdd / 2.0}]
    set n [azuta::predict::device $process nfet id $l $half $half $temp]
    set p [azuta::predict::device $process pfet id $l $half $half $temp]
    set wp [expr {round($wn * $n / $p / $grid) * $grid}]
    return [format %.3f [expr {max($wp, [dict get $azuta::cells::limits w_min])}]]
}

proc azuta::size::switch_fingers {sizing fingers corners} {
    variable drop
    variable memo
    set key [list [dict get $sizing l] [dict get $sizing wn] $fingers [dict get $sizing switch] $corners]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set wn [dict get $sizing wn]
    set l [dict get $sizing l]
    set headers 1
    set footers 1
    foreach corner $corners {
        dict with corner {}
        set half [expr {$vdd / 2.0}]
        set current [expr {$fingers * $wn * [azuta::predict::device $process nfet id $l $half $half $temp]}]
        set limit [expr {$drop * $vdd}]
        foreach {kind device} {header pfet footer nfet} {
            set spec [dict get $sizing switch $kind]
            set r [azuta::predict::on_resistance $process $device [dict get $spec w] [dict get $spec l] $vdd $temp]
            set need [expr {int(ceil($current * $r / $limit - 1e-9))}]
            set ${kind}s [expr {max([set ${kind}s], $need)}]
        }
    }
    dict set memo $key [list $headers $footers]
    return [list $headers $footers]
}

proc azuta::size::candidate {l wp fingers segments corners} {
    variable space
    set sizing [dict merge [fixed] [dict create l $l wp $wp]]
    set stages {}
    foreach index {1 2 3} count $fingers rf [list [lindex $segments 0] [dict get $space segments2] [lindex $segments 1]] {
        lassign [switch_fingers $sizing $count $corners] headers footers
        dict set stages $index [dict create fingers $count segments $rf headers $headers footers $footers]
    }
    dict set sizing stages $stages
    lassign [switch_fingers $sizing 1 $corners] headers footers
    dict set sizing replica [dict create fingers 1 l $l headers $headers footers $footers]
    return $sizing
}

# unless complete is set, the bandwidth is skipped once a cheaper row
# misses and stops at its own first miss, so such rows are partial
proc azuta::size::margins {sizing corners targets {complete 0}} {
    variable other_current
    set rows {}
    set networks {}
    foreach corner $corners {
        set name [dict get $corner name]
        set network [azuta::predict::network $sizing $corner]
        dict set networks $name $network
        set zt [azuta::predict::magnitude $network $azuta::predict::f_low]
        lappend rows [list zt_mid $name $zt [expr {$zt / [limit zt_mid $targets] - 1}]]
        set idd [expr {([azuta::predict::quiescent $sizing $corner $network] + $other_current) * 1e3}]
        lappend rows [list idd_active $name $idd [expr {1 - $idd / [limit idd_active $targets]}]]
    }
    if {!$complete && [lindex [worst $rows] 3] < 0} {
        return [worst_first $rows]
    }
    dict for {name network} $networks {
        set bw [expr {[azuta::predict::bandwidth $network] / 1e6}]
        set margin [expr {$bw / [limit bw $targets] - 1}]
        lappend rows [list bw $name $bw $margin]
        if {!$complete && $margin < 0} break
    }
    return [worst_first $rows]
}

proc azuta::size::worst_first {rows} {
    return [lsort -real -increasing -index 3 $rows]
}

proc azuta::size::worst {rows} {
    return [lindex [worst_first $rows] 0]
}

proc azuta::size::least_zt {sizing corners targets} {
    set least {}
    foreach corner $corners {
        set zt [azuta::predict::magnitude [azuta::predict::network $sizing $corner] $azuta::predict::f_low]
        if {$least eq "" || $zt < $least} {
            set least $zt
        }
    }
    return $least
}

# feedback segments for given fingers
proc azuta::size::tune {l wp fingers corners targets} {
    variable space
    lassign [dict get $space segments1] low1 high1
    lassign [dict get $space segments3] low3 high3
    set need [limit zt_mid $targets]
    set best {}
    for {set s1 $low1} {$s1 <= $high1} {incr s1} {
        set low $low3
        set high $high3
        if {[least_zt [candidate $l $wp $fingers [list $s1 $high] $corners] $corners $targets] < $need} {
            set s3 $high
        } else {
            while {$low < $high} {
                set middle [expr {($low + $high) / 2}]
                if {[least_zt [candidate $l $wp $fingers [list $s1 $middle] $corners] $corners $targets] >= $need} {
                    set high $middle
                } else {
                    set low [expr {$middle + 1}]
                }
            }
            set s3 $low
        }
        set sizing [candidate $l $wp $fingers [list $s1 $s3] $corners]
        set rows [margins $sizing $corners $targets]
        set found [dict create sizing $sizing rows $rows worst [worst $rows]]
        if {$best eq "" || [better $found $best]} {
            set best $found
        }
    }
    return $best
}

proc azuta::size::feasible {found} {
    return [expr {[lindex [dict get $found worst] 3] >= 0}]
}

proc azuta::size::better {found other} {
    return [expr {[lindex [dict get $found worst] 3] > [lindex [dict get $other worst] 3]}]
}

# sizing corner, else the greatest current
proc azuta::size::current_row {found} {
    variable sizing_corner
    set greatest {}
    foreach row [dict get $found rows] {
        lassign $row name corner value
        if {$name ne "idd_active"} continue
        if {$corner eq $sizing_corner} {
            return [list $corner $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $corner $value]
        }
    }
    if {$greatest eq ""} {
        error "no current row in the candidate"
    }
    return $greatest
}

proc azuta::size::current_at {found} {
    return [lindex [current_row $found] 1]
}

# least current, then wider margin
proc azuta::size::least_current {found_list} {
    set best {}
    foreach found $found_list {
        if {$best eq ""} {
            set best $found
            continue
        }
        set a [current_at $found]
        set b [current_at $best]
        if {$a < $b - 1e-9 || (abs($a - $b) <= 1e-9 && [better $found $best])} {
            set best $found
        }
    }
    return $best
}

# grow until feasible, then trim
proc azuta::size::descend {l corners targets} {
    variable space
    set wp [pmos_width [dict get [fixed] wn] $l]
    set fingers [dict get $space start]
    set limit [dict get $space fingers_max]
    set found [tune $l $wp $fingers $corners $targets]
    set best_infeasible $found
    while {![feasible $found]} {
        if {[tcl::mathfunc::max {*}$fingers] >= $limit} {
            return [dict create feasible 0 found $best_infeasible]
        }
        set fingers [lmap n $fingers {expr {min($n + max(1, $n / 4), $limit)}}]
        set found [tune $l $wp $fingers $corners $targets]
        if {[better $found $best_infeasible]} {
            set best_infeasible $found
        }
    }

    while 1 {
        set moves {}
        foreach index {0 1 2} {
            if {[lindex $fingers $index] <= 1} continue
            set trial [lreplace $fingers $index $index [expr {[lindex $fingers $index] - 1}]]
            set next [tune $l $wp $trial $corners $targets]
            if {[feasible $next]} {
                lappend moves $next
            }
        }
        if {![llength $moves]} break
        set found [least_current $moves]
        set fingers [lmap index {1 2 3} {dict get $found sizing stages $index fingers}]
    }
    return [dict create feasible 1 found $found]
}

proc azuta::size::search {corners {targets {}}} {
    variable space
    if {$targets eq ""} {
        set targets [targets]
    }
    set feasible {}
    set infeasible {}
    foreach l [dict get $space lengths] {
        set result [descend $l $corners $targets]
        set found [dict get $result found]
        if {[dict get $result feasible]} {
            lappend feasible $found
            lassign [current_row $found] corner current
            azuta::progress "size l $l um: feasible, [format %.3g $current] mA at $corner"
        } else {
            lappend infeasible $found
            lassign [dict get $found worst] row corner
            azuta::progress "size l $l um: infeasible, worst $row at $corner"
        }
    }
    if {[llength $feasible]} {
        return [least_current $feasible]
    }

    set best [lindex $infeasible 0]
    foreach found $infeasible {
        if {[better $found $best]} {
            set best $found
        }
    }
    lassign [dict get $best worst] row corner value
    set unit [dict get {zt_mid ohm bw MHz idd_active mA} $row]
    error "infeasible: row $row at corner $corner, best [format %.4g $value] $unit\
        (limit [format %.4g [limit $row $targets]] $unit with the design margin)"
}

# limit with the design margin
proc azuta::size::limit {row targets} {
    variable margins
    switch -- $row {
        zt_mid {return [expr {[dict get $targets zt] * (1 + [dict get $margins zt])}]}
        bw {return [expr {[dict get $targets bw] * (1 + [dict get $margins bw])}]}
        idd_active {return [expr {[dict get $targets idd] * (1 - [dict get $margins idd])}]}
    }
    error "no limit for row $row"
}

proc azuta::size::write {found dir} {
    variable other_current
    set sizing [check [dict get $found sizing] sizing]
    set code [list "# generated by bin/azuta size from signoff/receiver.limits.toml, build/gmid, benches/ac.sp and the cell schematics"]
    dict for {key value} $sizing {
        lappend code [list $key $value]
    }

    set lines [list "# Sizing" "" "Generated by bin/azuta size. Every figure is the prediction of azuta::predict from the device tables." ""]
    lappend lines "| parameter | value |" "|---|---|"
    lappend lines "| channel length | [dict get $sizing l] um |" "| finger widths, nfet and pfet | [dict get $sizing wn] um, [dict get $sizing wp] um |"
    foreach index {1 2 3} {
        set stage [dict get $sizing stages $index]
        set pairs [expr {[dict get $stage fingers] == 1 ? "finger pair" : "finger pairs"}]
        lappend lines "| stage $index | [dict get $stage fingers] $pairs, Rf$index of [dict get $stage segments] segments, [dict get $stage headers] header and [dict get $stage footers] footer fingers |"
    }
    set replica [dict get $sizing replica]
    lappend lines "| replica | [dict get $replica fingers] finger pair at L = [dict get $replica l] um, [dict get $replica headers] header and [dict get $replica footers] footer fingers |"
    set allowance [format %.3g [expr {$other_current * 1e3}]]
    lappend lines "" "Margins are over the limit with the design margin (transimpedance 10% and bandwidth 15% above, current 10% below).\
        The current includes $allowance mA for the comparator and logic, so it is $allowance mA above the predict bench's predicted_idd_ma at every corner." ""
    lappend lines "| corner | zt_mid (ohm) | margin | bw (MHz) | margin | idd_active with logic (mA) | margin |" "|---|---|---|---|---|---|---|"
    set table {}
    foreach row [dict get $found rows] {
        lassign $row name corner value margin
        dict set table $corner $name [format "%.4g | %+.1f%%" $value [expr {100 * $margin}]]
    }
    foreach corner [azuta::spec::corners] {
        if {![dict exists $table $corner]} continue
        set cells [lmap name {zt_mid bw idd_active} {
            expr {[dict exists $table $corner $name] ? [dict get $table $corner $name] : "not computed | "}
        }]
        lappend lines "| $corner | [join $cells { | }] |"
    }

    if {[dict exists $sizing comparator]} {
        lappend lines "" {*}[azuta::comparator::report $sizing]
    }

    file mkdir $dir
    azuta::write_text [file join $dir sizing.tcl] "[join $code \n]\n"
    azuta::write_text [file join $dir sizing.md] "[join $lines \n]\n"
}

proc azuta::size::from_file {path} {
    set text [azuta::read_text $path "no sizing $path: make size writes it"]
    set sizing {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[catch {llength $line} size] || $size != 2} {
            error "$path: garbled line '$line'"
        }
        lassign $line key value
        if {[dict exists $sizing $key]} {
            error "$path: $key appears twice"
        }
        dict set sizing $key $value
    }
    return [check $sizing $path]
}

# keys and values against the schema
proc azuta::size::check {sizing where} {
    variable schema
    variable comparator_schema
    set rest $sizing
    if {![catch {dict exists $sizing comparator} present] && $present} {
        check_entry $where comparator $comparator_schema [dict get $sizing comparator]
        set rest [dict remove $sizing comparator]
    }
    check_entry $where {} $schema $rest
    return $sizing
}

proc azuta::size::check_entry {where key rule value} {
    if {[llength $rule] == 1} {
        check_$rule $where $key $value
        return
    }
    if {[catch {llength $value} size] || $size % 2} {
        error "$where: $key '$value' is not a list of keys and values"
    }
    set seen {}
    foreach {name item} $value {
        set full [concat $key [list $name]]
        if {![dict exists $rule $name]} {
            error "$where: unknown key '$full'"
        }
        if {$name in $seen} {
            error "$where: $full appears twice"
        }
        lappend seen $name
    }
    dict for {name inner} $rule {
        if {$name ni $seen} {
            error "$where: no [concat $key [list $name]]"
        }
    }
    foreach {name item} $value {
        check_entry $where [concat $key [list $name]] [dict get $rule $name] $item
    }
}

proc azuta::size::check_count {where key value} {
    variable count_max
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$where: $key '$value' is not a whole number of at least 1"
    }
    if {$value > $count_max} {
        error "$where: $key $value is above the limit of $count_max"
    }
}

proc azuta::size::check_length {where key value} {
    check_size $where $key $value l_min length
}

proc azuta::size::check_width {where key value} {
    check_size $where $key $value w_min width
}

proc azuta::size::check_size {where key value least what} {
    set limits $azuta::cells::limits
    if {![azuta::spec::is_number $value]} {
        error "$where: $key '$value' is not a $what in um"
    }
    set minimum [dict get $limits $least]
    if {$value < $minimum - 1e-9} {
        error "$where: $key $value um is under the least $what of $minimum um"
    }
    set grid [dict get $limits grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$where: $key $value um is off the $grid um grid"
    }
}

proc azuta::size::check_number {where key value} {
    if {![azuta::spec::is_number $value]} {
        error "$where: $key '$value' is not a number"
    }
}

proc azuta::size::check_farad {where key value} {
    if {![azuta::spec::is_number $value] || $value <= 0} {
        error "$where: $key '$value' is not a positive capacitance in F"
    }
}
