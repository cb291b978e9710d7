package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set cases [file join $root tests cases]
set convert [file join $root bin spec_json.py]
set limits [file join $root signoff receiver.limits.toml]
set scratch [makeDirectory spec]
set json [file join $scratch spec.json]

# exit code, message and whether the JSON file exists
proc convert {toml out} {
    set code [catch {exec python3 $::convert $toml $out} message options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $message [file exists $out]
}

proc case {name} {
    file join $::cases $name
}

test spec-convert {the limits convert to JSON} -body {
    convert $limits $json
} -result {0 {} 1}

test spec-corners {corners in file order} -setup {
    azuta::spec::load $json
} -body {
    set names [azuta::spec::corners]
    list [llength $names] [lindex $names 0] $names
} -result {11 tt {tt ss_hot_low ss_hot_low_rlow ss_cold_low ff_cold_high ff_hot_high ff_hot_low sf_hot_low fs_hot_low sf_cold_high fs_cold_high}}

test spec-corner {a slow corner} -setup {
    azuta::spec::load $json
} -body {
    azuta::spec::corner ss_hot_low
} -result {name ss_hot_low process ss vdd 2.97 temp 125 res high cap high}

test spec-nominal {tt has nominal resistors and capacitors} -setup {
    azuta::spec::load $json
} -body {
    set corner [azuta::spec::corner tt]
    list [dict get $corner res] [dict get $corner cap]
} -result {nom nom}

test spec-bound {bounds as given} -setup {
    azuta::spec::load $json
} -body {
    list [azuta::spec::bound zt_mid] [azuta::spec::bound idd_active] [azuta::spec::bound offset]
} -result {{min 3000} {max 2.0} {min -20 max 20}}

test spec-binding {binding rows leave out the stretch rows} -setup {
    azuta::spec::load $json
} -body {
    set binding [azuta::spec::rows -binding]
    set all [azuta::spec::rows]
    list [expr {"zt_mid" in $binding}] [expr {"gain_large" in $binding}] [expr {"gain_large" in $all}]
} -result {1 0 1}

test spec-row {a row as in the file} -setup {
    azuta::spec::load $json
} -body {
    set row [azuta::spec::row pred_zt]
    list [dict get $row figure] [dict get $row corners] [dict exists $row stretch]
} -result {predict.zt_ratio tt 0}

test spec-toml-missing {a missing TOML file writes no JSON} -body {
    convert [file join $scratch none.toml] [file join $scratch none.json]
} -match glob -result {1 {*none.toml: No such file or directory} 0}

test spec-toml-garbled {a broken TOML file writes no JSON} -body {
    convert [case spec_garbled.toml] [file join $scratch garbled.json]
} -match glob -result {1 {*spec_garbled.toml: * (at line 6, column *)} 0}

test spec-json-missing {a missing JSON file fails} -body {
    azuta::spec::load [file join $scratch none.json]
} -returnCodes error -match glob -result {no specification file *none.json}

test spec-json-invalid {a cut-off JSON file fails} -body {
    azuta::spec::load [case spec_invalid.json]
} -returnCodes error -match glob -result {*spec_invalid.json: invalid JSON: *}

test spec-no-corners {JSON without corners fails} -body {
    azuta::spec::load [case spec_no_corners.json]
} -returnCodes error -match glob -result {*spec_no_corners.json: the corners list is missing or empty}

test spec-no-vdd {a corner without vdd fails} -body {
    azuta::spec::load [case spec_no_vdd.json]
} -returnCodes error -match glob -result {*spec_no_vdd.json: corners\[1\] (ss_hot_low) has no vdd}

test spec-vdd-text {a vdd that is no number fails} -body {
    azuta::spec::load [case spec_vdd_text.json]
} -returnCodes error -match glob -result {*corners\[1\] (ss_hot_low): vdd 'low' is not a number}

test spec-process {an unknown process fails} -body {
    azuta::spec::load [case spec_nokit.json]
} -returnCodes error -match glob -result {*corners\[1\] (ss_hot_low): unknown process 'nokit': processes are tt, ff, ss, fs, sf}

test spec-res {a resistor corner other than low or high fails} -body {
    azuta::spec::load [case spec_medium.json]
} -returnCodes error -match glob -result {*corners\[1\] (ss_hot_low): res 'medium' is neither low nor high}

test spec-unknown-corner {an unknown corner name fails} -setup {
    azuta::spec::load $json
} -body {
    azuta::spec::corner ss_warm
} -returnCodes error -match glob -result {unknown corner 'ss_warm': corners are tt, ss_hot_low, *, fs_cold_high}

test spec-unknown-row {an unknown row name fails} -setup {
    azuta::spec::load $json
} -body {
    azuta::spec::row zt_low
} -returnCodes error -match glob -result {unknown row 'zt_low': rows are zt_mid, bw, *, area}

cleanupTests
