namespace eval azuta::noise {
    variable fixture [file join $azuta::root benches ac.sp]
    variable input iin
    variable output vout

    # band from 1 MHz to the -3 dB frequency, on a grid that runs past it
    variable low 1e6
    variable per_decade 50
    variable reach 1.25

    # a switch is fully on below this VDS and this far above its VTH
    variable switch_vds 0.1
    variable switch_overdrive 1.0

    # trnoise step, transient length in steps and settling before it
    variable step 0.25e-9
    variable samples 4096
    variable settle 50e-9

    # contributors below this share of the band power get no source
    variable floor 1e-6

    # res_high_po density against 4kT/R
    variable resistor_tolerance 0.01

    variable boltzmann 1.380649e-23
    variable kelvin 273.15
}

proc azuta::noise::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# circuit lines of the ac bench
proc azuta::noise::fixture {} {
    variable fixture
    set lines [split [string trimright [azuta::read_text $fixture "noise: no ac bench $fixture"]] \n]
    set end [lsearch -exact $lines .control]
    if {$end < 2} {
        error "noise: $fixture has no circuit before its .control"
    }
    return [lrange $lines 1 $end-1]
}

proc azuta::noise::deck {title header circuit control} {
    return "[join [list $title {*}$header {*}$circuit .control {*}$control .endc .end] \n]\n"
}

# listed mosfets and resistors
proc azuta::noise::elements {listing} {
    set found [dict create]
    foreach line [split $listing \n] {
        if {[regexp {^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s} $line -> name drain source]} {
            dict set found $name [dict create kind mosfet nodes [list $drain $source]]
        } elseif {[regexp {^\s*\d+\s*:\s*(r\S+)\s+(\S+)\s+(\S+)\s} $line -> name first second]} {
            dict set found $name [dict create kind resistor nodes [list $first $second]]
        }
    }
    if {![dict size $found]} {
        error "noise: the listing holds no mosfet or resistor"
    }
    return $found
}

proc azuta::noise::kind {elements kind} {
    set names {}
    dict for {name element} $elements {
        if {[dict get $element kind] eq $kind} {
            lappend names $name
        }
    }
    return $names
}

# nodes to inject at
proc azuta::noise::transfer_nodes {elements names} {
    set nodes {}
    foreach name $names {
        foreach node [dict get $elements $name nodes] {
            if {$node ni {0 gnd} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

proc azuta::noise::injections {nodes} {
    set lines {}
    set index 0
    foreach node $nodes {
        lappend lines "itransfer$index 0 $node dc 0 ac 0"
        incr index
    }
    return $lines
}

# the -3 dB frequency as the ac bench finds it, beside the listing
proc azuta::noise::listing_control {} {
    variable output
    variable low
    return [list "set num_threads=1" "listing expand" \
        "ac dec 40 1e5 1e10" \
        "meas ac zt find vm($output) at=$low" \
        "let edge = zt / sqrt(2)" \
        "meas ac f3db when vm($output)=\$&edge fall=1 from=$low" \
        {echo "band: zt $&zt f3db $&f3db" > band.txt}]
}

# the grid point past reach times the -3 dB frequency, so that ac and
# .noise, which step a decade differently, share their points
proc azuta::noise::grid_top {f3db} {
    variable low
    variable per_decade
    variable reach
    set steps [expr {int(ceil($per_decade * log10($reach * $f3db / $low) - 1e-9))}]
    return [expr {$low * pow(10.0, double($steps) / $per_decade)}]
}

# op readings, .noise spectra and one ac run per injected node, all to
# files, since the notes that ngspice writes to stderr break lines of a log
proc azuta::noise::analysis_control {elements nodes top} {
    variable input
    variable output
    variable low
    variable per_decade
    set lines [list "set num_threads=1" "set sqrnoise" "set filetype=ascii" op]
    dict for {name element} $elements {
        if {[dict get $element kind] eq "mosfet"} {
            lappend lines "print @$name\[vgs\] @$name\[vds\] @$name\[vth\] @$name\[gds\] >> readings.txt"
        } else {
            lappend lines "print @$name\[resistance\] >> readings.txt"
        }
    }

    # ac counts its steps down and .noise stops short of a top that it
    # would pass by rounding, so each is given a little more
    set ac [format %.15g [expr {$top * (1 + 1e-9)}]]
    lappend lines [format "noise v(%s) %s dec %d %g %.15g 1" $output $input $per_decade $low [expr {$top * 1.001}]] \
        "setplot noise1" \
        "write noise.raw"

    lappend lines "ac dec $per_decade $low $ac" \
        "wrdata transfer_input.txt v($output)" \
        "alter @$input\[acmag\] = 0"
    set index 0
    foreach node $nodes {
        lappend lines "alter @itransfer$index\[acmag\] = 1" \
            "ac dec $per_decade $low $ac" \
            "wrdata transfer_$index.txt v($output)" \
            "alter @itransfer$index\[acmag\] = 0" \
            destroy
        incr index
    }
    return $lines
}

# op readings
proc azuta::noise::readings {log elements} {
    set values [dict create]
    foreach {-> name quantity value} [regexp -all -inline -line {^@(\S+)\[(\w+)\] = (\S+)\s*$} $log] {
        if {[dict exists $values $name $quantity]} {
            error "noise: $name $quantity is printed twice"
        }
        dict set values $name $quantity $value
    }
    set result [dict create]
    dict for {name element} $elements {
        set quantities [expr {[dict get $element kind] eq "mosfet" ? {vgs vds vth gds} : {resistance}}]
        foreach quantity $quantities {
            if {![dict exists $values $name $quantity] || ![finite [dict get $values $name $quantity]]} {
                error "noise: no number for $quantity of $name"
            }
            dict set result $name $quantity [dict get $values $name $quantity]
        }
    }
    return $result
}

proc azuta::noise::band_edges {log} {
    if {![regexp -line {^band: zt (\S+) f3db (\S+)\s*$} $log -> zt f3db] || ![finite $zt] || ![finite $f3db]
            || $zt <= 0 || $f3db <= 0} {
        error "noise: ngspice found no transimpedance or -3 dB frequency"
    }
    return [list $zt $f3db]
}

# fully-on devices
proc azuta::noise::switches {readings} {
    variable switch_vds
    variable switch_overdrive
    set found {}
    dict for {name reading} $readings {
        if {![dict exists $reading vds]} {
            continue
        }
        dict with reading {}
        # pfet voltages come with an nfet's sign, and a negative vds means
        # that the source is the other end
        set gate [expr {$vds >= 0 ? $vgs : $vgs - $vds}]
        if {abs($vds) < $switch_vds && $gate - abs($vth) > $switch_overdrive} {
            lappend found $name
        }
    }
    return $found
}

# ascii raw file of one plot
proc azuta::noise::read_raw {text} {
    set variables [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]
            || $variables < 0 || $values < $variables} {
        error "noise: the .noise output is not an ascii raw file"
    }
    set header [string range $text [expr {$variables + 11}] $values]
    set body [string range $text [expr {$values + 8}] end]
    set names {}
    foreach line [split [string trim $header] \n] {
        if {[llength $line] < 3 || [lindex $line 0] ne [llength $names]} {
            error "noise: garbled variable line '$line' in the .noise output"
        }
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count || $count < 2} {
        error "noise: the .noise output lists [llength $names] of $count variables"
    }
    set tokens [regexp -all -inline {\S+} $body]
    if {[llength $tokens] != $points * ($count + 1)} {
        error "noise: the .noise output holds [llength $tokens] values for $points points of $count variables"
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens $position] ne $point} {
            error "noise: point $point of the .noise output is out of place"
        }
        incr position
        set index 0
        foreach value [lrange $tokens $position [expr {$position + $count - 1}]] {
            if {![string is double -strict $value]} {
                error "noise: '$value' in the .noise output is not a number"
            }
            lappend column($index) $value
            incr index
        }
        incr position $count
    }
    set result [dict create]
    set index 0
    foreach name $names {
        dict set result $name $column($index)
        incr index
    }
    return $result
}

# noise vectors by element
proc azuta::noise::contributions {vectors elements} {
    set result [dict create]
    dict for {vector values} $vectors {
        if {$vector in {frequency inoise_spectrum onoise_spectrum}} {
            continue
        }
        if {![regexp {^onoise[._](.+)$} $vector -> rest]} {
            error "noise: unknown vector $vector in the .noise output"
        }
        set owner {}
        if {[dict exists $elements $rest]} {
            dict set result $rest total $values
            continue
        }
        foreach name [dict keys $elements] {
            if {[string first $name $rest] == 0 && [string index $rest [string length $name]] in {. _}} {
                set owner $name
                break
            }
        }
        if {$owner eq ""} {
            error "noise: $vector belongs to no mosfet or resistor of the listing"
        }
        dict set result $owner terms [string range $rest [string length $owner]+1 end] $values
    }
    return $result
}

# complex transfer to the output
proc azuta::noise::read_transfer {text what} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 3} {
            error "noise: garbled line '$line' in the transfer of $what"
        }
        foreach value $line {
            if {![finite $value]} {
                error "noise: '$value' in the transfer of $what is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "noise: the transfer of $what has fewer than two frequencies"
    }
    return $rows
}

proc azuta::noise::same_grid {frequencies rows what} {
    if {[llength $rows] != [llength $frequencies]} {
        error "noise: the transfer of $what has [llength $rows] frequencies against [llength $frequencies] of .noise"
    }
    foreach row $rows frequency $frequencies {
        if {abs([lindex $row 0] - $frequency) > 1e-6 * $frequency} {
            error "noise: the transfer of $what is at [lindex $row 0] Hz where .noise is at $frequency Hz"
        }
    }
}

# |H|^2 from a unit current between an element's nodes to the output
proc azuta::noise::gain {transfers nodes count} {
    set result {}
    for {set point 0} {$point < $count} {incr point} {
        set real 0.0
        set imaginary 0.0
        foreach node $nodes sign {1 -1} {
            if {$node in {0 gnd}} {
                continue
            }
            lassign [lindex [dict get $transfers $node] $point] -> re im
            set real [expr {$real + $sign * $re}]
            set imaginary [expr {$imaginary + $sign * $im}]
        }
        lappend result [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $result
}

proc azuta::noise::thermal {temp conductance} {
    variable boltzmann
    variable kelvin
    return [expr {4 * $boltzmann * ($temp + $kelvin) * $conductance}]
}

proc azuta::noise::check {name values frequencies} {
    foreach value $values frequency $frequencies {
        if {![finite $value]} {
            error "noise: the .noise contribution of $name is $value at $frequency Hz, and $name is not a fully-on switch"
        }
        if {$value < 0} {
            error "noise: the .noise contribution of $name is negative ($value V^2/Hz at $frequency Hz), and $name is not a fully-on switch"
        }
    }
}

# output spectra, switches as 4kT g_on
proc azuta::noise::spectra {frequencies contributions elements switches gains temp} {
    set result [dict create]
    dict for {name element} $elements {
        if {[dict exists $switches $name]} {
            if {![dict exists $gains $name]} {
                error "noise: the fully-on switch $name has no transfer"
            }
            set density [thermal $temp [dict get $switches $name]]
            dict set result $name [lmap value [dict get $gains $name] {expr {$density * $value}}]
            continue
        }
        set resistor [expr {[dict get $element kind] eq "resistor"}]
        if {![dict exists $contributions $name total]} {
            if {$resistor} {
                error "noise: the kit's resistor $name has no thermal noise in .noise"
            }
            error "noise: the .noise output has no contribution of $name"
        }
        set total [dict get $contributions $name total]
        if {[llength $total] != [llength $frequencies]} {
            error "noise: the contribution of $name has [llength $total] values for [llength $frequencies] frequencies"
        }
        check $name $total $frequencies
        if {$resistor && [lsearch -exact -real -not $total 0] < 0} {
            error "noise: the kit's resistor $name has no thermal noise in .noise"
        }
        dict set result $name $total
    }
    return $result
}

# trapezoid in f from low to high, the end intervals cut by linear interpolation
proc azuta::noise::band {frequencies values low high} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 2} {
        error "noise: a band needs two or more frequencies with one value each"
    }
    foreach value [list {*}$frequencies {*}$values $low $high] {
        if {![finite $value]} {
            error "noise: '$value' in a band is not a number"
        }
    }
    if {!($low < $high)} {
        error "noise: the band from $low to $high Hz is empty"
    }
    if {$low < [lindex $frequencies 0] || $high > [lindex $frequencies end]} {
        error "noise: the band from $low to $high Hz is not inside the grid"
    }
    set sum 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {!($f1 > $f0)} {
            error "noise: the frequencies do not rise at $f1 Hz"
        }
        set a [expr {max($f0, $low)}]
        set b [expr {min($f1, $high)}]
        if {$b <= $a} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($f1 - $f0)}]
        set va [expr {$v0 + $slope * ($a - $f0)}]
        set vb [expr {$v0 + $slope * ($b - $f0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

# one white current per contributor, its band power over its band transfer
proc azuta::noise::sources {frequencies spectra gains elements low high} {
    variable floor
    variable step
    set powers [dict create]
    set total 0.0
    dict for {name spectrum} $spectra {
        set power [band $frequencies $spectrum $low $high]
        dict set powers $name $power
        set total [expr {$total + $power}]
    }
    if {!($total > 0)} {
        error "noise: the band holds no output noise"
    }
    set sources {}
    set left 0.0
    set skipped 0
    dict for {name power} $powers {
        if {$power < $floor * $total} {
            set left [expr {$left + $power}]
            incr skipped
            continue
        }
        if {![dict exists $gains $name]} {
            error "noise: $name has no transfer"
        }
        set through [band $frequencies [dict get $gains $name] $low $high]
        if {!($through > 0)} {
            error "noise: $name adds [format %.3g $power] V^2 but has no transfer to the output"
        }
        set density [expr {$power / $through}]
        set amplitude [expr {sqrt($density / (2 * $step))}]
        lappend sources [dict create name $name nodes [dict get $elements $name nodes] density $density amplitude $amplitude power $power]
    }
    return [dict create sources $sources total $total left $left skipped $skipped]
}

proc azuta::noise::source_lines {sources} {
    variable step
    set lines {}
    set index 0
    foreach source $sources {
        lassign [dict get $source nodes] first second
        lappend lines [format "inoise%d %s %s trnoise(%.6e %g 0 0)" $index $first $second [dict get $source amplitude] $step]
        incr index
    }
    return $lines
}

# output and input-referred rms
proc azuta::noise::reference {frequencies spectra input low high} {
    set total [lrepeat [llength $frequencies] 0.0]
    dict for {name spectrum} $spectra {
        set total [lmap sum $total value $spectrum {expr {$sum + $value}}]
    }
    set referred [lmap value $total row $input {
        lassign $row -> re im
        set magnitude [expr {$re * $re + $im * $im}]
        if {!($magnitude > 0)} {
            error "noise: the transimpedance is zero at [lindex $row 0] Hz"
        }
        expr {$value / $magnitude}
    }]
    return [dict create output [expr {sqrt([band $frequencies $total $low $high])}] \
        input [expr {sqrt([band $frequencies $referred $low $high])}]]
}

# res_high_po against 4kT/R
proc azuta::noise::resistor_ratios {sources elements readings temp} {
    variable resistor_tolerance
    set ratios {}
    foreach source $sources {
        set name [dict get $source name]
        if {[dict get $elements $name kind] ne "resistor"} {
            continue
        }
        set expected [thermal $temp [expr {1.0 / [dict get $readings $name resistance]}]]
        set ratio [expr {[dict get $source density] / $expected}]
        if {abs($ratio - 1) > $resistor_tolerance} {
            error "noise: the kit gives $name [format %.4g [dict get $source density]] A^2/Hz against 4kT/R of [format %.4g $expected]"
        }
        lappend ratios $ratio
    }
    return $ratios
}

# share of the band in the power of an fft, the first (mean) bin left out
proc azuta::noise::fft_share {text low high} {
    set inside 0.0
    set all 0.0
    set count 0
    set bins 0
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        if {[llength $line] != 3} {
            error "noise: garbled line '$line' in the transient spectrum"
        }
        lassign $line frequency re im
        foreach value $line {
            if {![finite $value]} {
                error "noise: '$value' in the transient spectrum is not a number"
            }
        }
        set power [expr {$re * $re + $im * $im}]
        set all [expr {$all + $power}]
        if {$frequency >= $low && $frequency <= $high} {
            set inside [expr {$inside + $power}]
            incr bins
        }
        incr count
    }
    if {$count < 2 || !($all > 0)} {
        error "noise: the transient spectrum holds no power"
    }
    return [dict create share [expr {$inside / $all}] bins $bins]
}

proc azuta::noise::transient_control {} {
    variable step
    variable samples
    variable settle
    variable output
    set stop [expr {$settle + ($samples - 1) * $step}]
    return [list "set num_threads=1" "set specwindow=none" \
        [format "tran %g %.6g %g" $step $stop $settle] \
        "linearize v($output)" \
        "let signal = v($output) - mean(v($output))" \
        "let variance = mean(signal * signal)" \
        "let points = length(signal)" \
        {echo "transient: variance $&variance points $&points" > variance.txt} \
        "fft signal" \
        "wrdata spectrum.txt signal"]
}

proc azuta::noise::transient_reading {log samples} {
    if {![regexp -line {^transient: variance (\S+) points (\S+)\s*$} $log -> variance points]
            || ![finite $variance] || !($variance > 0) || ![finite $points]} {
        error "noise: the transient gave no output variance"
    }
    if {$points != $samples} {
        error "noise: the transient has $points points, not $samples"
    }
    return $variance
}

proc azuta::noise::transfers {dir nodes frequencies} {
    set result [dict create]
    set index 0
    foreach node $nodes {
        set path [file join $dir transfer_$index.txt]
        set rows [read_transfer [azuta::read_text $path "noise: ngspice wrote no $path"] "node $node"]
        same_grid $frequencies $rows "node $node"
        dict set result $node $rows
        incr index
    }
    return $result
}

# band power of the kit's own contribution, which may be negative or NaN
proc azuta::noise::kit_power {frequencies contributions name low high} {
    if {![dict exists $contributions $name total]
            || [catch {band $frequencies [dict get $contributions $name total] $low $high} power]} {
        return NaN
    }
    return [format %.3g $power]
}

# switch and flicker shares
proc azuta::noise::shares {frequencies contributions spectra switches kit output low high} {
    set power [expr {$output * $output}]
    set replaced 0.0
    set own 0.0
    foreach name [dict keys $switches] {
        set replaced [expr {$replaced + [band $frequencies [dict get $spectra $name] $low $high]}]
        set own [expr {[dict get $kit $name] eq "NaN" || $own eq "NaN" ? "NaN" : $own + [dict get $kit $name]}]
    }
    set flicker 0.0
    dict for {name contribution} $contributions {
        if {![dict exists $switches $name] && [dict exists $contribution terms 1overf]} {
            set flicker [expr {$flicker + [band $frequencies [dict get $contribution terms 1overf] $low $high]}]
        }
    }
    set reading NaN
    if {$own ne "NaN"} {
        set reading [format %.3f [expr {($power - $replaced + $own) / $power}]]
    }
    return [list [format "noise: the fully-on devices carry %.2f%% of the band power, and the kit's own noise for them would make it %s of the reference" \
            [expr {100 * $replaced / $power}] $reading] \
        [format "noise: the kit's flicker terms carry %.2f%% of the band power" [expr {100 * $flicker / $power}]]]
}

# outputs of an earlier run must not stand in for a failed one
proc azuta::noise::clear {dir patterns} {
    foreach pattern $patterns {
        foreach path [glob -nocomplain -directory $dir $pattern] {
            file delete $path
        }
    }
}

# .noise reference in dir, and the trnoise transient when transient is set
proc azuta::noise::run {dir title header circuit temp transient} {
    variable low
    variable step
    variable samples
    variable settle
    variable floor
    variable switch_vds
    variable switch_overdrive
    file mkdir $dir
    clear $dir {band.txt readings.txt noise.raw transfer_*.txt variance.txt spectrum.txt}

    azuta::write_text [file join $dir listing.sp] [deck "$title, listing and band" $header $circuit [listing_control]]
    set elements [elements [azuta::spice::run_ngspice $dir listing.sp]]
    set path [file join $dir band.txt]
    lassign [band_edges [azuta::read_text $path "noise: ngspice wrote no $path"]] zt f3db

    # every contributor needs a transfer for the transient, the switches alone otherwise
    set needed [expr {$transient ? [dict keys $elements] : [kind $elements mosfet]}]
    set nodes [transfer_nodes $elements $needed]
    azuta::write_text [file join $dir analysis.sp] [deck "$title, op, .noise and transfers" $header \
        [list {*}$circuit {*}[injections $nodes]] [analysis_control $elements $nodes [grid_top $f3db]]]
    azuta::spice::run_ngspice $dir analysis.sp
    set path [file join $dir readings.txt]
    set readings [readings [azuta::read_text $path "noise: ngspice wrote no $path"] $elements]

    set path [file join $dir noise.raw]
    set vectors [read_raw [azuta::read_text $path "noise: ngspice wrote no $path"]]
    if {![dict exists $vectors frequency]} {
        error "noise: the .noise output has no frequency"
    }
    set frequencies [dict get $vectors frequency]
    set path [file join $dir transfer_input.txt]
    set input [read_transfer [azuta::read_text $path "noise: ngspice wrote no $path"] "the input"]
    same_grid $frequencies $input "the input"
    set transfers [transfers $dir $nodes $frequencies]
    set gains [dict create]
    foreach name $needed {
        dict set gains $name [gain $transfers [dict get $elements $name nodes] [llength $frequencies]]
    }

    set switches [dict create]
    foreach name [switches $readings] {
        dict set switches $name [dict get $readings $name gds]
    }
    set contributions [contributions $vectors $elements]
    set spectra [spectra $frequencies $contributions $elements $switches $gains $temp]
    set reference [reference $frequencies $spectra $input $low $f3db]

    set lines [list [format "noise: band %g to %.2f MHz, transimpedance %.0f ohm at %g MHz" \
        [expr {$low / 1e6}] [expr {$f3db / 1e6}] $zt [expr {$low / 1e6}]]]
    lappend lines "noise: [dict size $switches] fully-on devices (VDS under $switch_vds V, VGS over VTH by more than\
        $switch_overdrive V) are modelled as 4kT g_on between drain and source in place of the kit's noise,\
        because the kit gives a fully-on nfet_g5v0d10v5 negative or NaN channel noise"
    set kit [dict create]
    dict for {name conductance} $switches {
        set reading [dict get $readings $name]
        dict set kit $name [kit_power $frequencies $contributions $name $low $f3db]
        lappend lines [format "noise: replaced %s VGS %.3f V VDS %.2f mV g_on %.1f uS, kit %s V^2, 4kT g_on %.3g V^2" $name \
            [dict get $reading vgs] [expr {[dict get $reading vds] * 1e3}] [expr {$conductance * 1e6}] \
            [dict get $kit $name] [band $frequencies [dict get $spectra $name] $low $f3db]]
    }
    lappend lines {*}[shares $frequencies $contributions $spectra $switches $kit [dict get $reference output] $low $f3db]
    set result [dict create zt $zt f3db $f3db switches $switches kit $kit readings $readings contributions $contributions \
        output [dict get $reference output] input [dict get $reference input]]
    if {!$transient} {
        dict set result lines $lines
        return $result
    }

    set sized [sources $frequencies $spectra $gains $elements $low $f3db]
    set sources [dict get $sized sources]
    set ratios [lsort -real [resistor_ratios $sources $elements $readings $temp]]
    if {[llength $ratios]} {
        lappend lines [format "noise: res_high_po noise is taken from the kit, %d elements at %.4f to %.4f of 4kT/R" \
            [llength $ratios] [lindex $ratios 0] [lindex $ratios end]]
    }
    lappend lines [format "noise: %d trnoise sources at a step of %g ns, %d contributors under %g of the band power left out (%.2g of it)" \
        [llength $sources] [expr {$step * 1e9}] [dict get $sized skipped] $floor \
        [expr {[dict get $sized left] / [dict get $sized total]}]]

    azuta::write_text [file join $dir transient.sp] [deck "$title, trnoise transient" $header \
        [list {*}$circuit {*}[source_lines $sources]] [transient_control]]
    azuta::spice::run_ngspice $dir transient.sp
    set path [file join $dir variance.txt]
    set variance [transient_reading [azuta::read_text $path "noise: ngspice wrote no $path"] $samples]
    set path [file join $dir spectrum.txt]
    set share [fft_share [azuta::read_text $path "noise: ngspice wrote no $path"] $low $f3db]
    set rms [expr {sqrt($variance * [dict get $share share])}]
    lappend lines [format "noise: transient of %d steps of %g ns after %g ns, %d fft bins in the band" \
        $samples [expr {$step * 1e9}] [expr {$settle * 1e9}] [dict get $share bins]]
    dict set result transient $rms
    dict set result ratio [expr {$rms / [dict get $reference output]}]
    dict set result sources $sources
    dict set result lines $lines
    return $result
}
