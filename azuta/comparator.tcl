namespace eval azuta::comparator {
    # threshold mismatch of one device, V um
    variable mismatch {nfet 8.2e-3 pfet 12e-3}

    # input-referred sigma of the pair and of the latch, V
    variable targets {pair 5e-3 latch 2e-3}
    variable margin 0.8

    variable lengths {input 1.0 latch 1.0 tail 0.5}
    variable fixed {reset {w 1.0 l 0.5} gate_n {w 1.0 l 0.5} gate_p {w 1.0 l 0.5}}

    # tail drop as a share of the pair's headroom
    variable tail_share 0.1

    # vref sits this far below vq
    variable threshold 0.15

    variable offset_corner tt
    variable headroom_corner ss_cold_low
    variable ports {INP INN CLKI DOUT VDD VSS}
    variable parameters {w_input l_input w_latch_n w_latch_p l_latch w_reset l_reset w_tail l_tail w_gate_n w_gate_p l_gate}
}

proc azuta::comparator::snap {width} {
    set grid [dict get $azuta::cells::limits grid]
    set least [dict get $azuta::cells::limits w_min]
    set steps [expr {int(ceil($width / $grid - 1e-6))}]
    return [format %.3f [expr {max($steps * $grid, $least)}]]
}

# width at length l for a pair sigma of sigma, V
proc azuta::comparator::pair_width {device sigma l} {
    variable mismatch
    set area [expr {2.0 * ([dict get $mismatch $device] / $sigma) ** 2}]
    return [snap [expr {$area / $l}]]
}

proc azuta::comparator::pair_sigma {device w l} {
    variable mismatch
    return [expr {sqrt(2.0) * [dict get $mismatch $device] / sqrt($w * $l)}]
}

# vq of the replica less the threshold
proc azuta::comparator::common_mode {sizing corner} {
    variable threshold
    set replica [dict get $sizing replica]
    set short [dict replace $sizing l [dict get $replica l]]
    set devices [azuta::predict::stage_devices $short $corner [dict get $replica fingers] \
        [dict get $replica headers] [dict get $replica footers]]
    return [expr {[dict get $devices v] - $threshold}]
}

# integration gain of the first phase, 2 vth / vov of the input pair
proc azuta::comparator::gain {corner vcm} {
    variable lengths
    dict with corner {}
    set l [dict get $lengths input]
    set vth_input [azuta::predict::device $process nfet vth $l $vcm $vcm $temp]
    set vth_latch [azuta::predict::device $process nfet vth [dict get $lengths latch] $vdd $vdd $temp]
    set overdrive [expr {$vcm - $vth_input}]
    if {$overdrive <= 0} {
        error "comparator: the input pair is off at [dict get $corner name] (common mode $vcm V, vth $vth_input V)"
    }
    return [expr {2.0 * $vth_latch / $overdrive}]
}

proc azuta::comparator::size {sizing} {
    variable targets
    variable margin
    variable lengths
    variable fixed
    variable tail_share
    variable offset_corner
    variable headroom_corner

    # input pair from the mismatch
    set pair [expr {[dict get $targets pair] * $margin}]
    set l_input [dict get $lengths input]
    set w_input [pair_width nfet $pair $l_input]

    # latch nfet referred by the first phase, the pfet by both
    set typical [azuta::spec::corner $offset_corner]
    set vcm [common_mode $sizing $typical]
    set gain [gain $typical $vcm]
    set share [expr {[dict get $targets latch] * $margin / sqrt(2.0)}]
    set l_latch [dict get $lengths latch]
    set w_latch_n [pair_width nfet [expr {$share * $gain}] $l_latch]
    set w_latch_p [pair_width pfet [expr {$share * $gain * $gain}] $l_latch]

    # tail for the headroom at the lowest common mode
    set slow [azuta::spec::corner $headroom_corner]
    dict with slow {}
    set vcm_low [common_mode $sizing $slow]
    set vth [azuta::predict::device $process nfet vth $l_input $vcm_low $vcm_low $temp]
    set headroom [expr {$vcm_low - $vth}]
    if {$headroom <= 0} {
        error "comparator: no headroom at $headroom_corner (common mode $vcm_low V, vth $vth V)"
    }
    set current [expr {2.0 * $w_input * [azuta::predict::device $process nfet id $l_input $vcm_low $vcm_low $temp]}]
    set l_tail [dict get $lengths tail]
    set ohm_um [expr {1.0 / [azuta::predict::device $process nfet gds $l_tail $vdd 0.0 $temp]}]
    set w_tail [snap [expr {$current * $ohm_um / ($tail_share * $headroom) / 2.0}]]
    set drop [expr {$current * $ohm_um / (2.0 * $w_tail)}]

    set sigma_pair [pair_sigma nfet $w_input $l_input]
    set sigma_n [expr {[pair_sigma nfet $w_latch_n $l_latch] / $gain}]
    set sigma_p [expr {[pair_sigma pfet $w_latch_p $l_latch] / $gain / $gain}]
    set sigma [expr {sqrt($sigma_pair ** 2 + $sigma_n ** 2 + $sigma_p ** 2)}]

    set devices [dict merge $fixed [dict create \
        input [dict create w $w_input l $l_input] \
        latch_n [dict create w $w_latch_n l $l_latch] \
        latch_p [dict create w $w_latch_p l $l_latch] \
        tail [dict create w $w_tail l $l_tail]]]
    set expected [dict create sigma_mv [format %.3f [expr {$sigma * 1e3}]] \
        pair_mv [format %.3f [expr {$sigma_pair * 1e3}]] \
        latch_n_mv [format %.3f [expr {$sigma_n * 1e3}]] \
        latch_p_mv [format %.3f [expr {$sigma_p * 1e3}]] \
        gain [format %.3f $gain] vcm_v [format %.4f $vcm] \
        vcm_low_v [format %.4f $vcm_low] headroom_v [format %.4f [expr {$headroom - $drop}]] \
        tail_drop_v [format %.4f $drop]]
    return [dict create devices $devices expected $expected]
}

# instance parameters of one half
proc azuta::comparator::half_parameters {devices} {
    set values [dict create \
        w_input [dict get $devices input w] l_input [dict get $devices input l] \
        w_latch_n [dict get $devices latch_n w] w_latch_p [dict get $devices latch_p w] \
        l_latch [dict get $devices latch_n l] \
        w_reset [dict get $devices reset w] l_reset [dict get $devices reset l] \
        w_tail [dict get $devices tail w] l_tail [dict get $devices tail l] \
        w_gate_n [dict get $devices gate_n w] w_gate_p [dict get $devices gate_p w] \
        l_gate [dict get $devices gate_n l]]
    if {[dict get $devices latch_p l] != [dict get $values l_latch]} {
        error "comparator: the latch nfet and pfet must share one length"
    }
    return [join [lmap {key value} $values {string cat $key = $value}]]
}

# two halves, mirrored by their port order
proc azuta::comparator::netlist {sizing} {
    variable ports
    set devices [dict get $sizing comparator devices]
    set lines [list "* generated by bin/azuta netlist from build/sizing.tcl" ".subckt comparator [join $ports]"]
    lappend lines "xa INP XA XB TAIL CLKI QA DOUT VDD VSS comp_half [half_parameters $devices]"
    lappend lines "xb INN XB XA TAIL CLKI DOUT QA VDD VSS comp_half [half_parameters $devices]"
    lappend lines ".ends comparator"
    return [join $lines \n]
}

# ac capacitance at INP in reset and decided, averaged
proc azuta::comparator::input_capacitance {sizing dir} {
    variable offset_corner
    set corner [azuta::spec::corner $offset_corner]
    dict with corner {}
    set vcm [common_mode $sizing $corner]
    file mkdir $dir
    set cells [file join $azuta::root cells comp_half comp_half.spice]
    set lines [list "comparator input capacitance at $name"]
    lappend lines [azuta::spice::library $process $res $cap] ".temp $temp" ".include $cells"
    lappend lines [netlist $sizing]
    lappend lines "vdd vdd 0 $vdd" "vclk clki 0 0" "vinn inn 0 $vcm" "vinp inp 0 dc $vcm ac 1"
    lappend lines "xdut inp inn clki dout vdd 0 comparator"
    lappend lines "* the decided state is held by nodeset, because a latch at rest has a metastable solution too"
    lappend lines ".nodeset v(xdut.xa)=0 v(xdut.xb)=$vdd v(dout)=0 v(xdut.qa)=$vdd"
    lappend lines .control "set num_threads=1"
    foreach {phase clock} [list reset 0 decided $vdd] {
        lappend lines "alter vclk dc = $clock" op "ac lin 1 10meg 10meg"
        lappend lines "let c_$phase = imag(-vinp#branch) / (2 * pi * 10e6)" "echo \"c_$phase = \$&c_$phase\""
    }
    lappend lines .endc .end
    azuta::write_text [file join $dir cin.sp] [join $lines \n]\n
    set log [azuta::spice::run_ngspice $dir cin.sp]
    set found {}
    foreach phase {reset decided} {
        if {![regexp -line "^c_$phase = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]
                || $value <= 0 || $value > 1e-12} {
            error "comparator input capacitance: ngspice gave no c_$phase in [file join $dir cin.log]"
        }
        dict set found $phase $value
    }
    return [dict create reset [dict get $found reset] decided [dict get $found decided] \
        average [expr {([dict get $found reset] + [dict get $found decided]) / 2.0}]]
}

proc azuta::comparator::write {sizing dir} {
    file mkdir $dir
    return [azuta::write_text [file join $dir comparator.spice] [netlist $sizing]\n]
}

# sizing.md section
proc azuta::comparator::report {sizing} {
    variable offset_corner
    variable headroom_corner
    set comparator [dict get $sizing comparator]
    set expected [dict get $comparator expected]
    set lines [list "## Comparator" "" "| device | W (um) | L (um) |" "|---|---|---|"]
    dict for {name device} [dict get $comparator devices] {
        lappend lines "| [string map {_ { }} $name] | [dict get $device w] | [dict get $device l] |"
    }
    lappend lines "" "| figure | value |" "|---|---|"
    lappend lines "| expected offset sigma at $offset_corner | [dict get $expected sigma_mv] mV |"
    lappend lines "| input pair, latch nfet and latch pfet parts | [dict get $expected pair_mv], [dict get $expected latch_n_mv] and [dict get $expected latch_p_mv] mV |"
    lappend lines "| first-phase gain, 2 vth / vov | [dict get $expected gain] |"
    lappend lines "| input common mode at $offset_corner and $headroom_corner | [dict get $expected vcm_v] V, [dict get $expected vcm_low_v] V |"
    lappend lines "| headroom of the pair at $headroom_corner, tail drop taken | [dict get $expected headroom_v] V |"
    if {[dict exists $comparator cin]} {
        set cin [dict get $comparator cin]
        lappend lines [format "| input capacitance at INP, reset, decided and average | %.2f, %.2f and %.2f fF |" \
            [expr {[dict get $cin reset] * 1e15}] [expr {[dict get $cin decided] * 1e15}] [expr {[dict get $cin average] * 1e15}]]
    }
    return $lines
}
