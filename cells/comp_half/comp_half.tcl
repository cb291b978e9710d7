source $cell_paint

set rules [dict create \
    grid           0.005 \
    contact        0.17 \
    diff_surround  0.06 \
    cont_to_gate   0.10 \
    poly_ext       0.20 \
    diff_to_tap    0.42 \
    tap_surround   0.12 \
    well_overlap   0.33 \
    pc_to_diff     0.30 \
    pc_to_mcon     0.05 \
    pc_surround    0.08 \
    li_ext         0.08 \
    li_width       0.17 \
    li_space       0.17 \
    m1_surround    0.06 \
    m1_space       0.14 \
    via            0.26 \
    via_ext        0.03 \
    well_surround  0.40 \
    edge           0.15 \
]

# fixed heights, so that both halves share their rows and tracks
set plan [dict create \
    n_finger  2.1 \
    p_finger  2.4 \
    strip_gap 0.40 \
    pitch     0.40 \
    band_gap  0.50 \
    cross_gap 0.50 \
    lower     {IN PS EN TAIL CLKI PO P Y X QO Q} \
    upper     {QO Q Y X CLKI P PO} \
    axis      {PS EN TAIL CLKI} \
    cross     {Y X QO Q} \
    local     {M} \
    ports     {IN PO X Y TAIL PS CLKI EN Q QO VDD VSS} \
]

proc grid {rules value} {
    set step [dict get $rules grid]
    return [format %.3f [expr {round($value / $step) * $step}]]
}

# finger count and drawn finger width
proc fingers {rules w most} {
    set count [expr {int(ceil($w / $most - 1e-9))}]
    return [list $count [grid $rules [expr {double($w) / $count}]]]
}

# a pattern of columns and gates repeated mirrored, sharing end columns
proc fold {columns gates count} {
    set all_columns $columns
    set all_gates $gates
    set forward 1
    for {set i 1} {$i < $count} {incr i} {
        set forward [expr {!$forward}]
        set next_columns [expr {$forward ? $columns : [lreverse $columns]}]
        set next_gates [expr {$forward ? $gates : [lreverse $gates]}]
        lappend all_columns {*}[lrange $next_columns 1 end]
        lappend all_gates {*}$next_gates
    }
    return [list $all_columns $all_gates]
}

# one diffusion strip with its columns on met1, a contacted pad on each
# gate, and the columns of a local net joined on li1 on the tap side
proc strip {rules kind x0 yb yt columns gates local} {
    set contact [dict get $rules contact]
    set surround [dict get $rules diff_surround]
    set to_gate [dict get $rules cont_to_gate]
    set li_ext [dict get $rules li_ext]
    set half [expr {[dict get $rules via] / 2.0}]
    set layers [dict get {n {mvndiff mvndc mvnfet} p {mvpdiff mvpdc mvpfet}} $kind]
    lassign $layers diff cont fet

    set pieces {}
    set straps {}
    set x [expr {$x0 + $surround}]
    foreach net $columns gate [concat $gates {{}}] {
        set a $x
        set b [expr {$a + $contact}]
        set center [grid $rules [expr {($a + $b) / 2.0}]]
        rect $cont $a [expr {$yb + $surround}] $b [expr {$yt - $surround}]
        rect locali $a [expr {$yb + $surround - $li_ext}] $b [expr {$yt - $surround + $li_ext}]
        rect viali $a [expr {$yb + $surround}] $b [expr {$yt - $surround}]
        rect metal1 [expr {$center - $half}] $yb [expr {$center + $half}] $yt
        lappend pieces [list $net $center $yb $yt]
        if {$net in $local} {
            dict lappend straps $net $a $b
        }
        if {$gate eq ""} break

        lassign $gate gate_net l
        set g0 [expr {$b + $to_gate}]
        set g1 [expr {$g0 + $l}]
        lappend pieces [gate $rules $kind $g0 $g1 $yb $yt $gate_net]
        set x [expr {$g1 + $to_gate}]
    }
    set x1 [expr {$x + $contact + $surround}]
    rect $diff $x0 $yb $x1 $yt
    set x [expr {$x0 + $surround + $contact + $to_gate}]
    foreach gate $gates {
        set l [lindex $gate 1]
        rect $fet $x $yb [expr {$x + $l}] $yt
        set x [expr {$x + $l + 2 * $to_gate + $contact}]
    }

    set near [expr {$li_ext - $surround + [dict get $rules li_space]}]
    set far [expr {$near + [dict get $rules li_width]}]
    if {$kind eq "n"} {
        lassign [list [expr {$yb - $far}] [expr {$yb - $near}] $yb] y0 y1 inner
    } else {
        lassign [list [expr {$yt + $near}] [expr {$yt + $far}] $yt] y0 y1 inner
    }
    dict for {net edges} $straps {
        if {[llength $edges] < 4} continue
        foreach {a b} $edges {
            rect locali $a [expr {min($y0, $inner)}] $b [expr {max($y1, $inner)}]
        }
        rect locali [lindex $edges 0] $y0 [lindex $edges end] $y1
    }
    return [dict create x1 $x1 pieces $pieces]
}

# gate contact beyond the diffusion, above an nfet and below a pfet
proc gate {rules kind g0 g1 yb yt net} {
    set contact [dict get $rules contact]
    set to_diff [dict get $rules pc_to_diff]
    set to_mcon [dict get $rules pc_to_mcon]
    set pc_surround [dict get $rules pc_surround]
    set ext [dict get $rules poly_ext]
    set m1_surround [dict get $rules m1_surround]
    set half [expr {[dict get $rules via] / 2.0}]
    set center [grid $rules [expr {($g0 + $g1) / 2.0}]]
    set c0 [expr {$center - $contact / 2.0}]
    set c1 [expr {$center + $contact / 2.0}]

    # offsets of pc, mcon and met1 from the diffusion edge
    set pc_near $to_diff
    set pc_far [expr {$pc_near + $contact}]
    set mcon_near [expr {$pc_far + $to_mcon}]
    set mcon_far [expr {$mcon_near + $contact}]
    set pad_near [expr {$mcon_near - $m1_surround}]
    set pad_far [expr {$mcon_far + $m1_surround}]
    set poly_far [expr {$pc_far + $pc_surround}]

    if {$kind eq "n"} {
        set edge $yt
        set sign 1
        rect poly $g0 [expr {$yb - $ext}] $g1 $yb
    } else {
        set edge $yb
        set sign -1
        rect poly $g0 $yt $g1 [expr {$yt + $ext}]
    }
    set span [list apply {{edge sign near far} {
        set a [expr {$edge + $sign * $near}]
        set b [expr {$edge + $sign * $far}]
        return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
    }} $edge $sign]

    lassign [{*}$span 0 $poly_far] y0 y1
    rect poly $g0 $y0 $g1 $y1
    lassign [{*}$span $pc_near $pc_far] y0 y1
    rect pc $c0 $y0 $c1 $y1
    lassign [{*}$span $pc_near $mcon_far] y0 y1
    rect locali [expr {$c0 - $pc_surround}] $y0 [expr {$c1 + $pc_surround}] $y1
    lassign [{*}$span $mcon_near $mcon_far] y0 y1
    rect viali $c0 $y0 $c1 $y1
    lassign [{*}$span $pad_near $pad_far] y0 y1
    rect metal1 [expr {$center - $half}] $y0 [expr {$center + $half}] $y1
    return [list $net $center $y0 $y1]
}

# tap strip with its li1 and met1 rail, box edge to box edge
proc rail {rules diff cont width y0 inset} {
    set contact [dict get $rules contact]
    set surround [dict get $rules tap_surround]
    set m1_surround [dict get $rules m1_surround]
    set y1 [expr {$y0 + $contact + 2 * $surround}]
    set c0 [expr {$y0 + $surround}]
    set c1 [expr {$y1 - $surround}]
    set a [expr {$inset + $surround}]
    set b [expr {$width - $inset - $surround}]
    rect $diff $inset $y0 [expr {$width - $inset}] $y1
    rect $cont $a $c0 $b $c1
    rect locali 0 $c0 $width $c1
    rect viali $a $c0 $b $c1
    rect metal1 0 [expr {$c0 - $m1_surround}] $width [expr {$c1 + $m1_surround}]
    return [list $y0 $y1 [expr {$c0 - $m1_surround}] [expr {$c1 + $m1_surround}]]
}

# devices of one row, left to right, the matched ones nearest the axis
proc n_row {params} {
    dict with params {}
    return [list \
        [list gate_n $w_gate_n {VSS M Q} [list [list X $l_gate] [list QO $l_gate]]] \
        [list bias $w_bias {PS VSS} [list [list EN $l_bias]]] \
        [list latch_n $w_latch_n {P X} [list [list Y $l_latch]]] \
        [list input $w_input {TAIL P} [list [list PO $l_input]]] \
        [list pre $w_pre {PS PO} [list [list IN $l_pre]]] \
        [list tail $w_tail {VSS TAIL} [list [list CLKI $l_tail]]]]
}

proc p_row {params} {
    dict with params {}
    return [list \
        [list gate_p $w_gate_p {VDD Q VDD} [list [list X $l_gate] [list QO $l_gate]]] \
        [list reset $w_reset {X VDD P} [list [list CLKI $l_reset] [list CLKI $l_reset]]] \
        [list latch_p $w_latch_p {VDD X} [list [list Y $l_latch]]] \
        [list load $w_load {VDD PO} [list [list PO $l_load]]]]
}

# folded strips of one row, each {key finger columns gates width}
proc row_strips {rules devices most} {
    set strips {}
    foreach device $devices {
        lassign $device key w columns gates
        lassign [fingers $rules $w $most] count finger
        lassign [fold $columns $gates $count] columns gates
        set width [expr {2 * [dict get $rules diff_surround] + [llength $columns] * [dict get $rules contact]}]
        foreach gate $gates {
            set width [expr {$width + [lindex $gate 1] + 2 * [dict get $rules cont_to_gate]}]
        }
        lappend strips [list $key $finger $columns $gates $width]
    }
    return $strips
}

# one column of the bank per riser or pin stub, the first that is free
proc bank_columns {rules items} {
    set space [dict get $rules m1_space]
    set columns {}
    set placed {}
    foreach item $items {
        lassign $item net y0 y1
        set index 0
        foreach column $columns {
            set free 1
            foreach taken $column {
                lassign $taken a b
                if {$y0 < $b + $space && $a < $y1 + $space} {
                    set free 0
                    break
                }
            }
            if {$free} break
            incr index
        }
        if {$index == [llength $columns]} {
            lappend columns {}
        }
        lset columns $index [concat [lindex $columns $index] [list [list $y0 $y1]]]
        dict set placed $net $index
    }
    return $placed
}

proc draw_comp_half {rules plan params} {
    set contact [dict get $rules contact]
    set via [dict get $rules via]
    set half [expr {$via / 2.0}]
    set via_end [expr {$half + [dict get $rules via_ext]}]
    set pitch [dict get $plan pitch]
    set edge [dict get $rules edge]

    # rows, pads and tracks from the bottom
    set pad_reach [expr {[dict get $rules pc_to_diff] + 2 * $contact + [dict get $rules pc_to_mcon] + [dict get $rules m1_surround]}]
    set tap_height [expr {$contact + 2 * [dict get $rules tap_surround]}]
    set yn [expr {$edge + $tap_height + [dict get $rules diff_to_tap]}]
    set y [expr {$yn + [dict get $plan n_finger] + $pad_reach + $via_end + [dict get $rules m1_space]}]
    set lower {}
    foreach net [dict get $plan lower] {
        dict set lower $net [grid $rules $y]
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch + [dict get $plan band_gap]}]
    set upper {}
    foreach net [dict get $plan upper] {
        dict set upper $net [grid $rules $y]
        set y [expr {$y + $pitch}]
    }
    set yp_bottom [expr {$y - $pitch + $via_end + [dict get $rules m1_space] + $pad_reach}]
    set yp [grid $rules [expr {$yp_bottom + [dict get $plan p_finger]}]]
    set ytap [expr {$yp + [dict get $rules diff_to_tap]}]

    # bank of risers and pin stubs at the left edge
    set items {}
    foreach net [dict get $plan lower] {
        set y0 [expr {[dict get $lower $net] - $via_end}]
        if {[dict exists $upper $net]} {
            lappend items [list $net $y0 [expr {[dict get $upper $net] + $via_end}]]
        }
    }
    foreach net [dict get $plan lower] {
        if {![dict exists $upper $net]} {
            set y [dict get $lower $net]
            lappend items [list $net [expr {$y - $via_end - $via}] [expr {$y + $via_end}]]
        }
    }
    set bank [bank_columns $rules $items]
    set bank_pitch [expr {$via + [dict get $rules m1_space]}]
    set bank_x0 [expr {$edge + $half}]
    set last [tcl::mathfunc::max {*}[dict values $bank]]
    set x_start [expr {$bank_x0 + $last * $bank_pitch + $half + [dict get $plan strip_gap]}]

    # strips, the tail at the right edge
    set gap [dict get $plan strip_gap]
    set n_strips [row_strips $rules [n_row $params] [dict get $plan n_finger]]
    set p_strips [row_strips $rules [p_row $params] [dict get $plan p_finger]]
    set n_end $x_start
    foreach strip $n_strips {
        set n_end [expr {$n_end + [lindex $strip 4] + $gap}]
    }
    set p_end $x_start
    foreach strip $p_strips {
        set p_end [expr {$p_end + [lindex $strip 4] + $gap}]
    }
    # pfets stay a well overlap inside the right edge, so that a lone half is clean
    set well_overlap [dict get $rules well_overlap]
    set width [grid $rules [expr {max($n_end - $gap + $edge, $p_end - $gap + $well_overlap)}]]

    set pieces {}
    set x $x_start
    foreach strip $n_strips {
        lassign $strip key finger columns gates strip_width
        if {$key eq "tail"} {
            set x [expr {$width - $edge - $strip_width}]
        }
        set drawn [strip $rules n [grid $rules $x] $yn [expr {$yn + $finger}] $columns $gates [dict get $plan local]]
        foreach piece [dict get $drawn pieces] {
            lappend pieces [list n {*}$piece]
        }
        set x [expr {[dict get $drawn x1] + $gap}]
    }
    set x [expr {$width - $well_overlap - ($p_end - $gap - $x_start)}]
    foreach strip $p_strips {
        lassign $strip key finger columns gates
        set drawn [strip $rules p [grid $rules $x] [expr {$yp - $finger}] $yp $columns $gates [dict get $plan local]]
        foreach piece [dict get $drawn pieces] {
            lappend pieces [list p {*}$piece]
        }
        set x [expr {[dict get $drawn x1] + $gap}]
    }

    # rails, taps and well over the whole width, the n tap short of the box
    # edges, where the well of a lone half ends
    set vss_rail [rail $rules mvpsd mvpsc $width $edge 0]
    set vdd_rail [rail $rules mvnsd mvnsc $width $ytap [dict get $rules well_overlap]]
    set top [grid $rules [expr {[lindex $vdd_rail 1] + [dict get $rules well_overlap]}]]
    set well_bottom [expr {$yp - [dict get $plan p_finger] - [dict get $rules well_surround]}]
    rect nwell 0 $well_bottom $width $top

    # pieces to their rails or tracks
    set vias {}
    foreach piece $pieces {
        lassign $piece kind net x y0 y1
        set x0 [expr {$x - $half}]
        set x1 [expr {$x + $half}]
        if {$kind eq "n" && $net eq "VSS"} {
            rect metal1 $x0 [lindex $vss_rail 2] $x1 $y0
        } elseif {$kind eq "p" && $net eq "VDD"} {
            rect metal1 $x0 $y1 $x1 [lindex $vdd_rail 3]
        } elseif {$kind eq "n" && [dict exists $lower $net]} {
            set y [dict get $lower $net]
            rect metal1 $x0 $y0 $x1 [expr {$y + $via_end}]
            rect via1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            dict lappend vias lower.$net $x
        } elseif {$kind eq "p" && [dict exists $upper $net]} {
            set y [dict get $upper $net]
            rect metal1 $x0 [expr {$y - $via_end}] $x1 $y1
            rect via1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            dict lappend vias upper.$net $x
        }
    }

    # bank and tracks
    set labels {}
    foreach item $items {
        lassign $item net y0 y1
        set x [expr {$bank_x0 + [dict get $bank $net] * $bank_pitch}]
        set x0 [expr {$x - $half}]
        set x1 [expr {$x + $half}]
        rect metal1 $x0 $y0 $x1 $y1
        foreach band {lower upper} {
            if {![dict exists [set $band] $net]} continue
            set y [dict get [set $band] $net]
            rect via1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            set reach [expr {[tcl::mathfunc::max $x {*}[dict get $vias $band.$net]] + $via_end}]
            if {$band eq "lower" && $net in [dict get $plan axis]} {
                set reach $width
            } elseif {$band eq "lower" && $net in [dict get $plan cross]} {
                set reach [expr {$width - [dict get $plan cross_gap]}]
            }
            rect metal2 [expr {$x - $via_end}] [expr {$y - $half}] $reach [expr {$y + $half}]
        }
        set y [dict get $lower $net]
        if {[dict exists $upper $net]} {
            dict set labels $net [list $x0 [expr {$y + $via_end}] $x1 [expr {$y + $via_end + $via}]]
        } else {
            dict set labels $net [list $x0 [expr {$y - $via_end - $via}] $x1 [expr {$y - $via_end}]]
        }
    }
    dict set labels VDD [list $edge [lindex $vdd_rail 2] [expr {$width - $edge}] [lindex $vdd_rail 3]]
    dict set labels VSS [list $edge [lindex $vss_rail 2] [expr {$width - $edge}] [lindex $vss_rail 3]]
    set index 0
    foreach net [dict get $plan ports] {
        pin $net [incr index] {*}[dict get $labels $net]
    }

    # abutment box, crossing tracks and pins in um, for the pair
    # magic keeps the box in internal units and gives it in the units in force
    property FIXED_BBOX [list 0 0 $width $top]
    property cross_tracks [join [lmap net [dict get $plan cross] {list $net [dict get $lower $net]}]]
    property cross_gap [dict get $plan cross_gap]
    property pin_boxes [join [lmap net [dict get $plan ports] {list $net [lmap value [dict get $labels $net] {grid $rules $value}]}]]
}

cellname create $cell_name
load $cell_name
units microns
snap internal
draw_comp_half $rules $plan $cell_params
cd [file join $cell_out mag]
save $cell_name
cd [file join $cell_out gds]
gds write $cell_name
