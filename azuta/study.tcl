namespace eval azuta::study {
    variable stages {1 2 3}
    variable nodes {in n1 n2 vout}
    variable figures {zt_ohm bw_mhz idd_ma}
    variable corner_keys {name process vdd temp res cap}
}

proc azuta::study::field {what dict args} {
    if {![dict exists $dict {*}$args]} {
        error "$what has no [join $args { }]"
    }
    return [dict get $dict {*}$args]
}

proc azuta::study::count {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what must be a whole number of at least 1, not '$value'"
    }
    return $value
}

proc azuta::study::size {value what} {
    if {![string is double -strict $value] || !($value > 0) || [regexp -nocase {nan|inf} $value]} {
        error "$what must be a positive number, not '$value'"
    }
    return $value
}

proc azuta::study::fet {name device drain gate source body w l} {
    set model [dict get $azuta::table::devices $device model]
    set diff $azuta::table::diff_length
    set area [format %.6g [expr {$w * $diff}]]
    set perimeter [format %.6g [expr {2 * ($w + $diff)}]]
    return "$name $drain $gate $source $body $model w=$w l=$l ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# header and footer fingers of one rail pair
proc azuta::study::switches {sizing tag high low headers footers} {
    set header_w [size [field sizing $sizing switch header w] "switch header w"]
    set header_l [size [field sizing $sizing switch header l] "switch header l"]
    set footer_w [size [field sizing $sizing switch footer w] "switch footer w"]
    set footer_l [size [field sizing $sizing switch footer l] "switch footer l"]
    set lines {}
    for {set i 1} {$i <= $headers} {incr i} {
        lappend lines [fet xh${tag}_$i pfet $high enb vdd vdd $header_w $header_l]
    }
    for {set i 1} {$i <= $footers} {incr i} {
        lappend lines [fet xf${tag}_$i nfet $low en 0 0 $footer_w $footer_l]
    }
    return $lines
}

proc azuta::study::deck {sizing corner} {
    variable stages
    variable nodes
    variable corner_keys

    foreach key $corner_keys {
        set $key [field corner $corner $key]
    }
    size $vdd "corner $name vdd"
    if {![string is double -strict $temp]} {
        error "corner $name temp must be a number, not '$temp'"
    }
    set l [size [field sizing $sizing l] "sizing l"]
    set wn [size [field sizing $sizing wn] "sizing wn"]
    set wp [size [field sizing $sizing wp] "sizing wp"]
    set segment_w [size [field sizing $sizing segment w] "segment w"]
    set segment_l [size [field sizing $sizing segment l] "segment l"]
    set resistor sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $segment_w]]

    set lines [list "azuta TIA study at corner $name: process $process, $vdd V, $temp C, res $res, cap $cap"]
    lappend lines [azuta::spice::library $process $res $cap]
    lappend lines ".temp $temp" ""
    lappend lines "vdd vdd 0 $vdd" "ven en 0 $vdd" "venb enb 0 0"

    foreach stage $stages {
        set what "stage $stage"
        set fingers [count [field sizing $sizing stages $stage fingers] "$what fingers"]
        set segments [count [field sizing $sizing stages $stage segments] "$what segments"]
        set headers [count [field sizing $sizing stages $stage headers] "$what headers"]
        set footers [count [field sizing $sizing stages $stage footers] "$what footers"]
        set input [lindex $nodes $stage-1]
        set output [lindex $nodes $stage]

        lappend lines "" "* $what"
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend lines [fet xn${stage}_$i nfet $output $input vssi$stage 0 $wn $l]
            lappend lines [fet xp${stage}_$i pfet $output $input vddi$stage vdd $wp $l]
        }
        lappend lines {*}[switches $sizing $stage vddi$stage vssi$stage $headers $footers]
        for {set i 1} {$i <= $segments} {incr i} {
            set from [expr {$i == 1 ? $output : "r${stage}_[expr {$i - 1}]"}]
            set to [expr {$i == $segments ? $input : "r${stage}_$i"}]
            lappend lines "xr${stage}_$i $from $to 0 $resistor l=$segment_l"
        }
    }

    lappend lines "" "* sleep clamps"
    set clamp_w [size [field sizing $sizing clamp w] "clamp w"]
    set clamp_l [size [field sizing $sizing clamp l] "clamp l"]
    foreach stage $stages {
        lappend lines [fet xc$stage pfet [lindex $nodes $stage] en vdd vdd $clamp_w $clamp_l]
    }

    lappend lines "" "* replica"
    set fingers [count [field sizing $sizing replica fingers] "replica fingers"]
    set replica_l [size [field sizing $sizing replica l] "replica l"]
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines [fet xnr_$i nfet vq vq vssr 0 $wn $replica_l]
        lappend lines [fet xpr_$i pfet vq vq vddr vdd $wp $replica_l]
    }
    set headers [count [field sizing $sizing replica headers] "replica headers"]
    set footers [count [field sizing $sizing replica footers] "replica footers"]
    lappend lines {*}[switches $sizing r vddr vssr $headers $footers]

    lappend lines "" "* source and load"
    set source [size [field sizing $sizing load source] "load source"]
    set output [size [field sizing $sizing load output] "load output"]
    set comparator [size [field sizing $sizing load comparator] "load comparator"]
    lappend lines "iin 0 in dc 0 ac 1" "csource in 0 $source" "coutput vout 0 $output"
    lappend lines "* comparator input capacitance, an estimate until the comparator cell exists"
    lappend lines "ccomparator vout 0 $comparator"

    lappend lines "" .control "set num_threads=1" op
    lappend lines "let idd_ma = abs(vdd#branch) * 1e3" {echo "idd_ma = $&idd_ma"}
    lappend lines "ac dec 40 1e5 1e10"
    lappend lines "meas ac zt find vm(vout) at=1e6" "let edge = zt / sqrt(2)"
    lappend lines {meas ac bw when vm(vout)=$&edge fall=1 from=1e6}
    lappend lines "let bw_mhz = bw / 1e6"
    lappend lines {echo "zt_ohm = $&zt"} {echo "bw_mhz = $&bw_mhz"}
    lappend lines .endc .end
    return [join $lines \n]
}

proc azuta::study::figures {log what} {
    variable figures
    set found [dict create]
    foreach line [split $log \n] {
        if {![regexp {^(\w+)\s*=\s*(.*)$} [string trim $line] -> name value] || $name ni $figures} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$what: $name is printed twice"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "$what: $name = '$value' is not a positive number"
        }
        dict set found $name $value
    }
    set result [dict create]
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "$what: ngspice printed no $name"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

proc azuta::study::run {sizing corner dir} {
    set deck [deck $sizing $corner]
    set what "study at corner [dict get $corner name]"
    file mkdir $dir
    set fd [open [file join $dir study.sp] w]
    puts $fd $deck
    close $fd

    if {[catch {azuta::spice::run_ngspice $dir study.sp} log]} {
        if {[regexp {measure\s+bw\M} $log]} {
            error "$what: |v(vout)| stays above zt_ohm/sqrt(2) from 1 MHz to 10 GHz, so there is no bandwidth ($log)"
        }
        error "$what: $log"
    }
    return [figures $log $what]
}
