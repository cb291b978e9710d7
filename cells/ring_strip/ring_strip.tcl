source $cell_paint

set rules [dict create \
    contact       0.17 \
    tap_surround  0.12 \
    mcon_space    0.19 \
    well_surround 0.33 \
]

set kinds {
    ring_strip_p {tap mvpsd contact mvpsc net VSS well 0}
    ring_strip_n {tap mvnsd contact mvnsc net VDD well 1}
}

# tap, li1 and met1 fill the box so that strips join end to end and side to end
proc draw_ring_strip {rules kind params} {
    set length [dict get $params length]
    set width [dict get $params width]
    set tap_surround [dict get $rules tap_surround]
    set end [expr {[dict get $rules mcon_space] / 2.0}]

    rect [dict get $kind tap] 0 0 $length $width
    rect [dict get $kind contact] $end $tap_surround [expr {$length - $end}] [expr {$width - $tap_surround}]
    rect locali 0 0 $length $width
    rect viali $end $tap_surround [expr {$length - $end}] [expr {$width - $tap_surround}]
    rect metal1 0 0 $length $width

    # the n-well overhangs the box and merges with the next strip's
    if {[dict get $kind well]} {
        set well [dict get $rules well_surround]
        rect nwell -$well -$well [expr {$length + $well}] [expr {$width + $well}]
    }

    box values 0 0 $length $width
    label [dict get $kind net] c metal1
    port make 1

    units internal
    property FIXED_BBOX [box values]
    units microns
}

if {![dict exists $kinds $cell_name]} {
    error "ring_strip.tcl draws [join [dict keys $kinds] { and }], not $cell_name"
}
cellname create $cell_name
load $cell_name
units microns
snap internal
draw_ring_strip $rules [dict get $kinds $cell_name] $cell_params
cd [file join $cell_out mag]
save $cell_name
cd [file join $cell_out gds]
gds write $cell_name
