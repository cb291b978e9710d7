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

# exit code, message, json written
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

# the slow corner of spec_temp_text.json at another temperature
proc at_temp {temp} {
    set text [azuta::read_text [case spec_temp_text.json] "no case spec_temp_text.json"]
    set path [file join $::scratch spec_temp_$temp.json]
    azuta::write_text $path [string map [list {"temp": "hot"} "\"temp\": $temp"] $text]
    if {[catch {azuta::spec::load $path} message]} {
        return [string map [list $path FILE] $message]
    }
    dict get [azuta::spec::corner ss_hot_low] temp
}

test spec-vdd-zero {a vdd of 0 fails, naming the corner} -body {
    azuta::spec::load [case spec_vdd_zero.json]
} -returnCodes error -match glob -result {*spec_vdd_zero.json: corners\[1\] (ss_hot_low): vdd 0 V is not positive}

test spec-temp-text {a temperature that is no number fails, after a good vdd} -body {
    azuta::spec::load [case spec_temp_text.json]
} -returnCodes error -match glob -result {*spec_temp_text.json: corners\[1\] (ss_hot_low): temp 'hot' is not a number}

test spec-temp-range {-273 and 400 C load, -274 and 401 C fail} -body {
    list [at_temp -273] [at_temp 400] [at_temp -274] [at_temp 401]
} -result {-273 400 {FILE: corners[1] (ss_hot_low): temp -274 C is outside -273 to 400 C} {FILE: corners[1] (ss_hot_low): temp 401 C is outside -273 to 400 C}}

test spec-numbers {only finite decimal numbers count} -body {
    lmap value {3.3 -40 1e-3 0 010 0x10 NaN Inf 1e999 " 1" .5} {azuta::spec::is_number $value}
} -result {1 1 1 1 0 0 0 0 0 0 0}

test spec-limit {a bound of a row} -setup {
    azuta::spec::load $json
} -body {
    list [azuta::spec::limit zt_mid min] [azuta::spec::limit idd_active max]
} -result {3000 2.0}

test spec-limit-missing {a row without the bound fails, naming the file and the row} -setup {
    azuta::spec::load [case spec_zt_no_min.json]
} -body {
    azuta::spec::limit zt_mid min
} -returnCodes error -match glob -result {*spec_zt_no_min.json: row zt_mid has no min}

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
