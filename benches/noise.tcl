#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

if {[catch {
    set corner [azuta::spice::setting CORNER]
    set header [list ".include [azuta::spice::setting HEADER]" ".include [azuta::spice::setting NETLIST]"]

    # gmin and source stepping leave the sr latch at its metastable point,
    # so they are off and ngspice finds the op by a transient from power-up,
    # which leaves the latch in a stable state, most often the nodeset's
    set circuit [list {*}[azuta::noise::fixture] ".nodeset v(dout)=0" ".option gminsteps=0 srcsteps=0"]

    # the transient runs at tt alone, the one corner of noise_tran
    set result [azuta::noise::run [azuta::spice::setting DIR] "noise bench at $corner" $header $circuit \
        [azuta::spice::setting TEMP] [expr {$corner eq "tt"}]]
    puts [join [dict get $result lines] \n]
    puts [format "irn_na = %.4g" [expr {[dict get $result input] * 1e9}]]
    puts [format "onoise_uv = %.4g" [expr {[dict get $result output] * 1e6}]]
    puts [format "band_mhz = %.4g" [expr {[dict get $result f3db] / 1e6}]]
    if {[dict exists $result ratio]} {
        puts [format "tran_uv = %.4g" [expr {[dict get $result transient] * 1e6}]]
        puts [format "tran_ratio = %.4f" [dict get $result ratio]]
    }
} message]} {
    puts stderr "noise bench: $message"
    exit 1
}
