package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta
namespace import azuta::equations::*

# expected is {value tolerance}
proc within {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch within within

test gain-ideal {A_f = -R_f, Design of a Three-Stage High-Bandwidth CMOS Transimpedance Amplifier, section III.A} -body {
    closed_loop_gain 3000
} -match within -result {-3000 0}

test gain-zero {a zero rf is refused} -body {
    closed_loop_gain 0
} -returnCodes error -result {closed_loop_gain: rf must be a positive number, got '0'}

test gain-negative {a negative rf is refused} -body {
    closed_loop_gain -3000
} -returnCodes error -result {closed_loop_gain: rf must be a positive number, got '-3000'}

test gain-garbled {a non-number rf is refused} -body {
    closed_loop_gain 3k
} -returnCodes error -result {closed_loop_gain: rf must be a positive number, got '3k'}

test gain-missing {a missing rf is refused} -body {
    closed_loop_gain
} -returnCodes error -result {closed_loop_gain: missing argument rf, expects rf}

test gain-extra {an extra argument is refused} -body {
    closed_loop_gain 3000 2000
} -returnCodes error -result {closed_loop_gain: too many arguments, expects rf}

test output-reference {R_o = 497 ohm from 5.5 V/um, 0.13 um and 0.72 mA, Design of a Three-Stage High-Bandwidth CMOS Transimpedance Amplifier, section III.B} -body {
    output_resistance 5.5 0.13 0.72e-3
} -match within -result {497 1}

test output-exact {R_o is 496.5 ohm before rounding} -body {
    output_resistance 5.5 0.13 0.72e-3
} -match within -result {496.53 0.01}

test output-zero {a zero length is refused} -body {
    output_resistance 5.5 0 0.72e-3
} -returnCodes error -result {output_resistance: l_um must be a positive number, got '0'}

test output-negative {a negative current is refused} -body {
    output_resistance 5.5 0.13 -1
} -returnCodes error -result {output_resistance: id must be a positive number, got '-1'}

test output-garbled {a non-number early voltage is refused} -body {
    output_resistance 5.5V 0.13 0.72e-3
} -returnCodes error -result {output_resistance: va_per_um must be a positive number, got '5.5V'}

test output-missing {a missing current is refused} -body {
    output_resistance 5.5 0.13
} -returnCodes error -result {output_resistance: missing argument id, expects va_per_um l_um id}

test output-nan {a NaN current is refused} -body {
    output_resistance 5.5 0.13 NaN
} -returnCodes error -result {output_resistance: id must be a positive number, got 'NaN'}

test output-inf {an infinite length is refused} -body {
    output_resistance 5.5 Inf 0.72e-3
} -returnCodes error -result {output_resistance: l_um must be finite, got 'Inf'}

test output-overflow {a length that overflows to Inf is refused} -body {
    output_resistance 5.5 1e400 0.72e-3
} -returnCodes error -result {output_resistance: l_um must be finite, got '1e400'}

# the report never states A0 beta, so 357 ohm is shown and not checked
test feedback-formula {R_of = R_o / (1 + A0 beta) with A0 = 10 and beta = 0.04, Design of a Three-Stage High-Bandwidth CMOS Transimpedance Amplifier, section III.B} -body {
    set rof [feedback_output_resistance 497 10 0.04]
    puts [format "feedback-formula: R_of %.1f ohm (A0 10, beta 0.04), report 357 ohm" $rof]
    set rof
} -match within -result {355 1e-9}

test feedback-zero {a zero a0 is refused} -body {
    feedback_output_resistance 497 0 0.04
} -returnCodes error -result {feedback_output_resistance: a0 must be a positive number, got '0'}

test feedback-negative {a negative ro is refused} -body {
    feedback_output_resistance -497 10 0.04
} -returnCodes error -result {feedback_output_resistance: ro must be a positive number, got '-497'}

test feedback-garbled {a non-number beta is refused} -body {
    feedback_output_resistance 497 10 4%
} -returnCodes error -result {feedback_output_resistance: beta must be a positive number, got '4%'}

test feedback-missing {a missing beta is refused} -body {
    feedback_output_resistance 497 10
} -returnCodes error -result {feedback_output_resistance: missing argument beta, expects ro a0 beta}

test feedback-beta-past {a beta just past 1 is refused} -body {
    feedback_output_resistance 497 10 1.01
} -returnCodes error -result {feedback_output_resistance: beta must not exceed 1, got '1.01'}

test feedback-beta-inside {a beta of exactly 1 is taken} -body {
    feedback_output_resistance 497 10 1.0
} -match within -result {45.1818 1e-4}

test swing-reference {0.802 V from 300 uA, 0.8913 and 3 kohm, Design of a Three-Stage High-Bandwidth CMOS Transimpedance Amplifier, section III.C} -body {
    peak_swing 300e-6 0.8913 3e3
} -match within -result {0.802 1e-3}

test swing-zero {a zero transimpedance is refused} -body {
    peak_swing 300e-6 0.8913 0
} -returnCodes error -result {peak_swing: zt must be a positive number, got '0'}

test swing-negative {a negative current is refused} -body {
    peak_swing -300e-6 0.8913 3e3
} -returnCodes error -result {peak_swing: imax must be a positive number, got '-300e-6'}

test swing-garbled {a non-number factor is refused} -body {
    peak_swing 300e-6 -1dB 3e3
} -returnCodes error -result {peak_swing: factor must be a positive number, got '-1dB'}

test swing-missing {a missing transimpedance is refused} -body {
    peak_swing 300e-6 0.8913
} -returnCodes error -result {peak_swing: missing argument zt, expects imax factor zt}

test swing-nan {a NaN factor is refused} -body {
    peak_swing 300e-6 NaN 3e3
} -returnCodes error -result {peak_swing: factor must be a positive number, got 'NaN'}

test swing-factor-past {a factor of 1.01 is refused} -body {
    peak_swing 300e-6 1.01 3e3
} -returnCodes error -result {peak_swing: factor must not exceed 1, got '1.01'}

test swing-factor-inside {a factor of exactly 1.0 is taken} -body {
    peak_swing 300e-6 1.0 3e3
} -match within -result {0.9 1e-12}

cleanupTests
