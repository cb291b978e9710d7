namespace eval azuta::comparator {
    # threshold mismatch of one device, V um
    variable mismatch {nfet 8.2e-3 pfet 12e-3}

    # input-referred sigma of the pair and of the latch, V
    variable targets {pair 5e-3 latch 2e-3}
    variable margin 0.8

    variable lengths {pre 1.0 input 1.0 latch 1.0 tail 0.5}
    variable fixed {reset {w 1.0 l 0.5} gate_n {w 1.0 l 0.5} gate_p {w 1.0 l 0.5}}

    # pre-amplifier load and bias, about 12 uA a side at tt
    variable preamp {load {w 4.0 l 2.0} bias {w 0.42 l 3.0}}
    variable least_gain 2.0

    # tail drop as a share of the pair's headroom
    variable tail_share 0.1

    # vref sits this far below vq
    variable threshold 0.15

    variable offset_corner tt
    variable headroom_corner ss_cold_low
    variable ports {INP INN CLKI EN DOUT VDD VSS}
    variable parameters {w_pre l_pre w_load l_load w_bias l_bias w_input l_input w_latch_n w_latch_p l_latch
        w_reset l_reset w_tail l_tail w_gate_n w_gate_p l_gate}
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

# sizes of the pre-amplifier, and of the latch at its output common mode
proc azuta::comparator::size {sizing dir} {
    variable targets
    variable margin
    variable lengths
    variable fixed
    variable preamp
    variable least_gain
    variable tail_share
    variable offset_corner
    variable headroom_corner

    # pre-amplifier and latch input pairs from the mismatch
    set pair [expr {[dict get $targets pair] * $margin}]
    set l_pre [dict get $lengths pre]
    set w_pre [pair_width nfet $pair $l_pre]
    set l_input [dict get $lengths input]
    set w_input [pair_width nfet $pair $l_input]
    set devices [dict merge $fixed $preamp [dict create \
        pre [dict create w $w_pre l $l_pre] \
        input [dict create w $w_input l $l_input] \
        latch_n [dict create w $w_input l [dict get $lengths latch]] \
        latch_p [dict create w $w_input l [dict get $lengths latch]] \
        tail [dict create w $w_input l [dict get $lengths tail]]]]

    # the latch in reset leaves the pre-amplifier's bias alone, so these
    # provisional latch sizes do not change it
    set typical [azuta::spec::corner $offset_corner]
    set slow [azuta::spec::corner $headroom_corner]
    set pre_typical [preamplifier $sizing $devices $typical $dir]
    set pre_slow [preamplifier $sizing $devices $slow $dir]
    foreach {corner figures} [list $offset_corner $pre_typical $headroom_corner $pre_slow] {
        if {[dict get $figures gain] < $least_gain} {
            error "comparator: the pre-amplifier gains only [format %.3f [dict get $figures gain]] at $corner (common mode [format %.4f [dict get $figures input_v]] V)"
        }
        if {[dict get $figures bandwidth_mhz] <= 0} {
            error "comparator: the pre-amplifier's bandwidth at $corner was not found"
        }
    }

    # latch nfet referred by the first phase, the pfet by both, and each
    # by the pre-amplifier
    set vcm [dict get $pre_typical output_v]
    set gain [gain $typical $vcm]
    set amplification [dict get $pre_typical gain]
    set share [expr {[dict get $targets latch] * $margin * $amplification / sqrt(2.0)}]
    set l_latch [dict get $lengths latch]
    set w_latch_n [pair_width nfet [expr {$share * $gain}] $l_latch]
    set w_latch_p [pair_width pfet [expr {$share * $gain * $gain}] $l_latch]

    # tail for the headroom at the lowest common mode
    dict with slow {}
    set vcm_low [dict get $pre_slow output_v]
    set vth [azuta::predict::device $process nfet vth $l_input $vcm_low $vcm_low $temp]
    set headroom [expr {$vcm_low - $vth}]
    if {$headroom <= 0} {
        error "comparator: no headroom at $headroom_corner (latch common mode $vcm_low V, vth $vth V)"
    }
    set current [expr {2.0 * $w_input * [azuta::predict::device $process nfet id $l_input $vcm_low $vcm_low $temp]}]
    set l_tail [dict get $lengths tail]
    set ohm_um [expr {1.0 / [azuta::predict::device $process nfet gds $l_tail $vdd 0.0 $temp]}]
    set w_tail [snap [expr {$current * $ohm_um / ($tail_share * $headroom) / 2.0}]]
    set drop [expr {$current * $ohm_um / (2.0 * $w_tail)}]

    # latch parts divided by the pre-amplifier's gain
    set load [dict get $preamp load]
    set sigma_pre [pair_sigma nfet $w_pre $l_pre]
    set sigma_load [expr {[pair_sigma pfet [dict get $load w] [dict get $load l]] / $amplification}]
    set sigma_pair [expr {[pair_sigma nfet $w_input $l_input] / $amplification}]
    set sigma_n [expr {[pair_sigma nfet $w_latch_n $l_latch] / $gain / $amplification}]
    set sigma_p [expr {[pair_sigma pfet $w_latch_p $l_latch] / $gain / $gain / $amplification}]
    set sigma [expr {sqrt($sigma_pre ** 2 + $sigma_load ** 2 + $sigma_pair ** 2 + $sigma_n ** 2 + $sigma_p ** 2)}]

    dict set devices latch_n [dict create w $w_latch_n l $l_latch]
    dict set devices latch_p [dict create w $w_latch_p l $l_latch]
    dict set devices tail [dict create w $w_tail l $l_tail]
    set millivolt {value {format %.3f [expr {$value * 1e3}]}}
    set expected [dict create sigma_mv [apply $millivolt $sigma] \
        pre_mv [apply $millivolt $sigma_pre] load_mv [apply $millivolt $sigma_load] \
        pair_mv [apply $millivolt $sigma_pair] latch_n_mv [apply $millivolt $sigma_n] \
        latch_p_mv [apply $millivolt $sigma_p] \
        preamp_gain [format %.3f $amplification] preamp_gain_low [format %.3f [dict get $pre_slow gain]] \
        preamp_ua [format %.2f [dict get $pre_typical current_ua]] \
        preamp_mhz [format %.1f [dict get $pre_typical bandwidth_mhz]] \
        gain [format %.3f $gain] vcm_v [format %.4f [dict get $pre_typical input_v]] \
        vcm_low_v [format %.4f [dict get $pre_slow input_v]] \
        latch_vcm_v [format %.4f $vcm] latch_vcm_low_v [format %.4f $vcm_low] \
        headroom_v [format %.4f [expr {$headroom - $drop}]] tail_drop_v [format %.4f $drop]]
    return [dict create devices $devices expected $expected]
}

# balanced pre-amplifier at the threshold common mode, latch in reset
proc azuta::comparator::preamplifier {sizing devices corner dir} {
    set vcm [common_mode $sizing $corner]
    dict with corner {}
    set lines [list "comparator pre-amplifier at $name" {*}[deck_header $corner]]
    lappend lines [netlist [dict replace $sizing comparator [dict create devices $devices]]]
    lappend lines "vdd vdd 0 $vdd" "ven en 0 $vdd" "vclk clki 0 0" "vinn inn 0 $vcm" "vinp inp 0 dc $vcm ac 1"
    lappend lines "xdut inp inn clki en dout vdd 0 comparator"
    lappend lines .control "set num_threads=1" op
    lappend lines "let output_v = (v(xdut.poa) + v(xdut.pob)) / 2" "let source_v = v(xdut.ps)" "let current_ua = (@m.xdut.xa.xpt.msky130_fd_pr__nfet_g5v0d10v5\[id\] + @m.xdut.xb.xpt.msky130_fd_pr__nfet_g5v0d10v5\[id\]) * 1e6"
    foreach figure {output_v source_v current_ua} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines "ac dec 20 1e5 1e10" "let swing = vm(xdut.pob, xdut.poa)"
    lappend lines "meas ac low find swing at=1e6 > /dev/null" "let edge = low / sqrt(2)"
    lappend lines "let gain = low" "let bandwidth_mhz = 0"
    lappend lines "* an amplifier that is off has no edge to find" "if low > 1"
    lappend lines "meas ac corner when swing=\$&edge fall=1 > /dev/null" "let bandwidth_mhz = corner / 1e6" end
    foreach figure {gain bandwidth_mhz} {
        lappend lines "echo \"$figure = \$&$figure\""
    }
    lappend lines .endc .end
    file mkdir $dir
    azuta::write_text [file join $dir pre_$name.sp] [join $lines \n]\n
    if {[catch {azuta::spice::run_ngspice $dir pre_$name.sp} log]} {
        error "comparator pre-amplifier at $name: $log"
    }
    set found [dict create input_v $vcm]
    foreach figure {output_v source_v current_ua gain bandwidth_mhz} {
        if {![regexp -line "^$figure = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]
                || !($value > 0 || ($figure eq "bandwidth_mhz" && $value == 0))} {
            error "comparator pre-amplifier: ngspice gave no $figure at $name in [file join $dir pre_$name.log]"
        }
        dict set found $figure $value
    }
    return $found
}

# models, temperature and the comparator's own cell
proc azuta::comparator::deck_header {corner} {
    dict with corner {}
    set cells [file join $azuta::root cells comp_half comp_half.spice]
    return [list [azuta::spice::library $process $res $cap] ".temp $temp" ".include $cells"]
}

# instance parameters of one half
proc azuta::comparator::half_parameters {devices} {
    set values [dict create \
        w_pre [dict get $devices pre w] l_pre [dict get $devices pre l] \
        w_load [dict get $devices load w] l_load [dict get $devices load l] \
        w_bias [dict get $devices bias w] l_bias [dict get $devices bias l] \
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
    # each pre-amplifier output drives the latch input of the other half, so
    # that the inversion of the pre-amplifier keeps DOUT high for INP below INN
    lappend lines "xa INP POA POB XA XB TAIL PS CLKI EN QA DOUT VDD VSS comp_half [half_parameters $devices]"
    lappend lines "xb INN POB POA XB XA TAIL PS CLKI EN DOUT QA VDD VSS comp_half [half_parameters $devices]"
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
    set lines [list "comparator input capacitance at $name" {*}[deck_header $corner]]
    lappend lines [netlist $sizing]
    lappend lines "vdd vdd 0 $vdd" "ven en 0 $vdd" "vclk clki 0 0" "vinn inn 0 $vcm" "vinp inp 0 dc $vcm ac 1"
    lappend lines "xdut inp inn clki en dout vdd 0 comparator"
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
    lappend lines "| pre-amplifier pair and load parts | [dict get $expected pre_mv] and [dict get $expected load_mv] mV |"
    lappend lines "| latch input pair, nfet and pfet parts | [dict get $expected pair_mv], [dict get $expected latch_n_mv] and [dict get $expected latch_p_mv] mV |"
    lappend lines "| pre-amplifier gain, bandwidth and current at $offset_corner | [dict get $expected preamp_gain], [dict get $expected preamp_mhz] MHz, [dict get $expected preamp_ua] uA |"
    lappend lines "| latch first-phase gain, 2 vth / vov | [dict get $expected gain] |"
    lappend lines "| input common mode at $offset_corner and $headroom_corner | [dict get $expected vcm_v] V, [dict get $expected vcm_low_v] V |"
    lappend lines "| latch common mode at $offset_corner and $headroom_corner | [dict get $expected latch_vcm_v] V, [dict get $expected latch_vcm_low_v] V |"
    lappend lines "| headroom of the latch pair at $headroom_corner, tail drop taken | [dict get $expected headroom_v] V |"
    if {[dict exists $comparator cin]} {
        set cin [dict get $comparator cin]
        lappend lines [format "| input capacitance at INP, reset, decided and average | %.2f, %.2f and %.2f fF |" \
            [expr {[dict get $cin reset] * 1e15}] [expr {[dict get $cin decided] * 1e15}] [expr {[dict get $cin average] * 1e15}]]
    }
    return $lines
}
