# reference slice, sizes in um
set ref_w 1
set ref_l 13.2
set margin_w 0.74
set margin_l 20

set cell_w 1
set cell_l 6
set row_pitch [expr {max(1.8, max($cell_w, $ref_w, $margin_w) + 0.8)}]
set track_pitch 0.5

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output

# drawing helpers, um in and internal units out
proc u {x} {return [expr {int(round($x * 200.0))}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via {x y {along x}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "x"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc tap_via {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via $x $y
}

proc shield_piece {x y w} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - $w / 2.0 - 0.1}] [expr {$x + 0.13}] [expr {$y + $w / 2.0}]
    via $x $y y
}

proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# one subcell for each device size, drawn by the kit's generator
proc device_cell {model w l} {
    global drawn
    set name [string map {. p} "rom_column_${model}_w${w}_l${l}"]
    if {[info exists drawn($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set guard [string match pfet* $model]
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard $guard topc 1 botc 0 full_metal 0]]
    sky130::sky130_fd_pr__${model}_draw $params
    set drawn($name) 1
    load rom_column -silent
    return $name
}

proc place {model w l x y} {
    set name [device_cell $model $w $l]
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
}

# Terminal offsets from the device origin, as the generator draws with the gate contact on top: half the
# source-drain distance, diffusion centre, gate pad centre, gate via and well tie. A gate too short for a
# via between source and drain takes it beside the drain.
proc terminals {model w l} {
    set a [expr {$l / 2.0 + 0.145}]
    if {[string match pfet* $model]} {
        set yc -0.18
        set pad [expr {$yc + $w / 2.0 + 0.32}]
    } else {
        set yc -0.155
        set pad [expr {$yc + $w / 2.0 + 0.275}]
    }
    set gate_x [expr {$a >= 0.45 ? 0.0 : $a + 0.45}]
    return [list $a $yc $pad $gate_x [expr {-$a - 0.57}]]
}

proc extent {model l a gate_x} {
    if {[string match pfet* $model]} {
        set side [expr {$l / 2.0 + 0.98}]
        return [list $side $side]
    }
    return [list [expr {$l / 2.0 + 0.29}] [expr {max($l / 2.0 + 0.29, $gate_x + 0.16)}]]
}

load rom_column -silent
snap internal

# Bitline devices, in the row under the array: name model w l drain gate source body. The input pair is
# split into halves interdigitated between shorted dummies, and LVS merges the parallel halves.
set head_devices {
    clampbl   nfet_01v8 0.42 1  bl enb vss vss
    clamprbl  nfet_01v8 0.42 1  rbl enb vss vss
    prebl     pfet_01v8 0.42 1  bl pchb vdda vdda
    prerbl    pfet_01v8 0.42 1  rbl pchb vdda vdda
    dummy_a   nfet_01v8 0.5 2   vss vss vss vss
    minp_a    nfet_01v8 0.5 2   sa_dn rbl sa_mpair vss
    minn_a    nfet_01v8 0.5 2   sa_dp bl sa_mpair vss
    minn_b    nfet_01v8 0.5 2   sa_dp bl sa_mpair vss
    minp_b    nfet_01v8 0.5 2   sa_dn rbl sa_mpair vss
    dummy_b   nfet_01v8 0.5 2   vss vss vss vss
}

# the comparator, latch pair in common centroid, and the converter's input stage beside its slave outputs
set sense_devices {
    mtail     nfet_01v8 2 4     sa_mtail1 vbn vss vss
    mcut      nfet_01v8 1 0.5   sa_mtail en sa_mtail1 vss
    mtrack    nfet_01v8 1 0.5   sa_mpair clkb sa_mtail vss
    mswp      nfet_01v8 1 0.5   sa_mp clkb sa_dp vss
    mswn      nfet_01v8 1 0.5   sa_mn clkb sa_dn vss
    mhold     nfet_01v8 1 0.5   sa_mlatch clki sa_mtail vss
    mxp_a     nfet_01v8 0.5 1   sa_mn sa_mp sa_mlatch vss
    mxn_a     nfet_01v8 0.5 1   sa_mp sa_mn sa_mlatch vss
    mxn_b     nfet_01v8 0.5 1   sa_mp sa_mn sa_mlatch vss
    mxp_b     nfet_01v8 0.5 1   sa_mn sa_mp sa_mlatch vss
    mloadp    pfet_01v8 1 3     sa_mp vbp vdda sa_mp
    mloadn    pfet_01v8 1 3     sa_mn vbp vdda sa_mn
    sinp      nfet_01v8 1 0.5   qn sa_mp sa_spair vss
    sinn      nfet_01v8 1 0.5   qp sa_mn sa_spair vss
    sxp       nfet_01v8 1 0.5   qn qp sa_slatch vss
    sxn       nfet_01v8 1 0.5   qp qn sa_slatch vss
    sloadp    pfet_01v8 1 6     qp vbp vdda qp
    sloadn    pfet_01v8 1 6     qn vbp vdda qn
    strack    nfet_01v8 1 0.5   sa_spair clki sa_stail vss
    shold     nfet_01v8 1 0.5   sa_slatch clkb sa_stail vss
    scut      nfet_01v8 1 0.5   sa_stail en sa_stail1 vss
    stail     nfet_01v8 1 4     sa_stail1 vbn vss vss
    cv_dummy_p nfet_01v8 0.42 0.7 clkb qp clkb vss
    cv_in_p   nfet_01v8 0.42 0.7  cv_drain_p qp cv_tail vss
    cv_in_n   nfet_01v8 0.42 0.7  cv_drain_n qn cv_tail vss
    cv_dummy_n nfet_01v8 0.42 0.7 clkb qn clkb vss
    cv_tail   nfet_01v8 0.42 0.15 cv_tail clkb cv_foot vss
    cv_foot   nfet_01v8 0.42 0.5  cv_foot en vss vss
}

# Rest of the converter, clock gating and precharge ramp, in the bottom row. The order keeps the rail-to-rail
# nets short: the clock gating sits under the master, the converter's drain pair under its input stage.
set devices {
    enbp        pfet_01v8     0.42 1    enb en vdda vdda
    enbn        nfet_01v8     0.42 1    enb en vss vss
    pchup       pfet_01v8     0.42 0.15 pchb clki vdda vdda
    pchdn       nfet_01v8     0.42 0.5  pchb ramp vss vss
    clkip       pfet_01v8     0.42 1    clki clkb vdda vdda
    clkin       nfet_01v8     0.42 0.5  clki clkb vss vss
    rampreset   nfet_01v8     0.42 0.15 ramp clkb vss vss
    ramp0       pfet_01v8     0.42 1    ramp vbd rampsrc vdda
    ramp1       pfet_01v8     0.42 1    ramp vbd rampsrc vdda
    rampon      pfet_01v8     0.42 1    rampsrc clkb vdda vdda
    clkbnen     nfet_01v8     0.42 1    clkbm en vss vss
    clkbn       nfet_01v8     0.42 0.5  clkb clk clkbm vss
    clkbp       pfet_01v8     0.42 0.5  clkb clk vdda vdda
    clkbpen     pfet_01v8     0.42 0.5  clkb en vdda vdda
    cv_drive_n  nfet_01v8     0.42 0.15 dout cv_held_n vss vss
    cv_drive_p  pfet_01v8_hvt 0.42 0.15 dout cv_held_n vdda vdda
    cv_reset_pe pfet_01v8_hvt 0.42 0.15 cv_held_n en vdda vdda
    cv_reset_ph pfet_01v8_hvt 0.42 0.15 cv_held_n cv_held vdda vdda
    cv_set_ph   pfet_01v8_hvt 0.42 0.15 cv_held cv_held_n vdda vdda
    cv_reset_pl pfet_01v8_hvt 0.42 0.15 cv_held_n cv_latch_n vdda vdda
    cv_reset_nl nfet_01v8     0.42 0.15 cv_reset_mid cv_latch_n vss vss
    cv_reset_nh nfet_01v8     0.42 0.15 cv_reset_top cv_held cv_reset_mid vss
    cv_reset_ne nfet_01v8     0.42 0.5  cv_held_n en cv_reset_top vss
    cv_set_nh   nfet_01v8     0.42 0.15 cv_held cv_held_n cv_set_mid vss
    cv_set_nl   nfet_01v8     0.42 0.15 cv_set_mid cv_latch_p vss vss
    cv_set_pl   pfet_01v8_hvt 0.42 0.15 cv_held cv_latch_p vdda vdda
    cv_reset_ln pfet_01v8_hvt 0.42 0.15 cv_latch_n clkb vdda vdda
    cv_sleep_ln pfet_01v8_hvt 0.42 0.15 cv_latch_n en vdda vdda
    cv_reset_lp pfet_01v8_hvt 0.42 0.15 cv_latch_p clkb vdda vdda
    cv_cross_pp pfet_01v8_hvt 0.42 0.15 cv_latch_p cv_latch_n vdda vdda
    cv_cross_pn pfet_01v8_hvt 0.42 0.15 cv_latch_n cv_latch_p vdda vdda
    cv_reset_dn pfet_01v8_hvt 0.42 0.15 cv_drain_n clkb vdda vdda
    cv_reset_dp pfet_01v8_hvt 0.42 0.15 cv_drain_p clkb vdda vdda
    cv_cross_np nfet_01v8     0.84 0.5  cv_latch_p cv_latch_n cv_drain_p vss
    cv_cross_nn nfet_01v8     0.84 0.5  cv_latch_n cv_latch_p cv_drain_n vss
    cv_sleep_lp pfet_01v8_hvt 0.42 0.15 cv_latch_p en vdda vdda
}

# array columns: outer ground, bitline over the cell drains, shield, reference bitline over the reference drains, outer ground
set cell_a [expr {$cell_l / 2.0 + 0.145}]
set x_left [expr {-$cell_a - 0.9}]
set x_bl $cell_a
set x_outer_left [expr {$x_bl - 1.5}]
set x_shield [expr {$x_bl + 1.5}]
set x_rbl [expr {$x_bl + 3.0}]
set x_outer_right [expr {$x_rbl + 1.5}]
set ref_x [expr {$x_rbl + $ref_l / 2.0 + 0.145}]
set x_ref_source [expr {$ref_x + $ref_l / 2.0 + 0.145}]
set margin_x [expr {$x_rbl + $margin_l / 2.0 + 0.145}]
set x_margin_source [expr {$margin_x + $margin_l / 2.0 + 0.145}]
set tap_left [expr {$x_left - 0.6}]
set x_margin_line [expr {abs($x_margin_source - $x_ref_source) < 0.6 ? $x_ref_source : $x_margin_source}]
set tap_right [expr {max($x_ref_source, $x_margin_source) + 1.0}]

# Vertical wires of one zone never share an x. Zone 1 is the bottom row and its channel. The comparator
# channel has a lower band for nets of the comparator row alone (zone 2) and an upper band for the nets that
# the bitline row drops into it (zone h), so a comparator device may sit under the bitline row's drops
# wherever its own wires stay in the lower band. Zone 3 is the bitline channel and the array.
set reserved(1) {}
set reserved(2) {}
set reserved(h) {}
set reserved(3) [list $tap_left $x_outer_left $x_bl $x_shield $x_rbl $x_outer_right $x_ref_source $x_margin_line $tap_right]

# points are pairs of an offset and the zones that its wire passes
proc clear_x {x points} {
    global reserved
    while 1 {
        set clear 1
        foreach point $points {
            lassign $point offset zones
            foreach zone $zones {
                foreach taken $reserved($zone) {
                    if {abs($x + $offset - $taken) < 0.47} {set clear 0}
                }
            }
        }
        if {$clear} {return $x}
        set x [expr {$x + 0.05}]
    }
}

# the free x nearest to x, either side
proc nearest_x {x zones} {
    set x [expr {round($x * 100.0) / 100.0}]
    for {set step 0} {1} {incr step} {
        foreach sign {1 -1} {
            set candidate [expr {$x + $sign * 0.05 * $step}]
            if {[clear_x $candidate [list [list 0 $zones]]] == $candidate} {return $candidate}
        }
    }
}

proc reserve {x zones} {
    global reserved
    foreach zone $zones {lappend reserved($zone) $x}
}

# devices left to right with a substrate tie first; stubs are net, x, y over the row, kind. A net's wires
# pass the zones that net_zones gives it, or zones.
proc arrange {devices x zones {net_zones {}}} {
    set tie_zones [expr {[dict exists $net_zones vss] ? [dict get $net_zones vss] : $zones}]
    set tap_x [clear_x [expr {$x + 0.3}] [list [list 0 $tie_zones]]]
    reserve $tap_x $tie_zones
    set stubs [list [list vss $tap_x -2.0 tap]]
    set placed {}
    set fills {}
    set x [expr {$tap_x + 0.5}]
    set previous ""
    foreach {name model w l drain gate source body} $devices {
        lassign [terminals $model $w $l] a yc pad gate_x tie_x
        lassign [extent $model $l $a $gate_x] left right
        set pfet [string match pfet* $model]
        set abut [expr {$pfet && $previous eq [list $model $body $pfet $w] && $body eq "vdda"}]
        if {$previous eq "" || $abut} {
            set gap 0.0
        } elseif {$pfet && [lindex $previous 2]} {
            set gap 1.3
        } elseif {$pfet || [lindex $previous 2]} {
            set gap 0.6
        } else {
            set gap 0.5
        }
        set points {}
        set offsets [list [expr {-$a}] $a $gate_x]
        set nets [list $source $drain $gate]
        if {$pfet} {
            lappend offsets $tie_x
            lappend nets $body
        }
        foreach offset $offsets net $nets {
            lappend points [list $offset [expr {[dict exists $net_zones $net] ? [dict get $net_zones $net] : $zones}]]
        }
        set cx [clear_x [expr {$x + $gap + $left}] $points]
        if {$abut && $cx - $left > $x} {lappend fills [list $model $w $x [expr {$cx - $left}]]}
        lappend placed [list $model $w $l $cx $pad $gate_x]
        lappend stubs [list $drain [expr {$cx + $a}] $yc sd] [list $gate [expr {$cx + $gate_x}] $pad gate] \
            [list $source [expr {$cx - $a}] $yc sd]
        if {$pfet} {lappend stubs [list $body [expr {$cx + $tie_x}] 0.0 tap]}
        foreach point $points {reserve [expr {$cx + [lindex $point 0]}] [lindex $point 1]}
        set x [expr {$cx + $right}]
        set previous [list $model $body $pfet $w]
    }
    return [list $placed $stubs $x $fills]
}

# a shifted pfet keeps its well joined to the one before
proc draw_row {placed fills y x_start x_end} {
    foreach fill $fills {
        lassign $fill model w x1 x2
        set half [expr {$w / 2.0 + 0.92}]
        rect nwell $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        if {$model eq "pfet_01v8_hvt"} {rect hvtp $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
    }
    foreach device $placed {
        lassign $device model w l cx pad gate_x
        place $model $w $l $cx $y
        if {$gate_x != 0.0} {
            rect metal1 $cx [expr {$y + $pad - 0.115}] [expr {$cx + $gate_x}] [expr {$y + $pad + 0.115}]
        }
    }
    rect psubdiff [expr {$x_start - 0.2}] [expr {$y - 2.2}] [expr {$x_end + 0.2}] [expr {$y - 1.8}]
    rect psc $x_start [expr {$y - 2.085}] $x_end [expr {$y - 1.915}]
    rect locali [expr {$x_start - 0.08}] [expr {$y - 2.085}] [expr {$x_end + 0.08}] [expr {$y - 1.915}]
}

# a wire's end on its track, in first metal or through via2 to metal3
proc land {net x ty} {
    global metal3 track_points
    if {[info exists metal3($ty,$net)]} {
        rect metal2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
        rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    } else {
        via $x $ty
    }
    lappend track_points($ty,$net) $x
}

proc stub {net sx sy kind ty} {
    switch $kind {
        tap {tap_via $sx $sy}
        sd {via $sx $sy y}
        default {via $sx $sy}
    }
    rect metal2 [expr {$sx - 0.07}] [expr {min($sy, $ty) - 0.16}] [expr {$sx + 0.07}] [expr {max($sy, $ty) + 0.16}]
    land $net $sx $ty
}

# nets that swing rail to rail every cycle
proc is_switched {net} {
    set net [lindex [split $net .] 0]
    return [expr {$net in {clk clkb clki clkbm pchb ramp rampsrc} || [string match cv_* $net]}]
}

# Nets that do not overlap share a track, and ground runs along the bottom. The nets that swing rail to rail
# every cycle go first, nearest the rows, because their stubs are charged on every clock, then the other inner
# nets, then the driven ones.
# The nets in upper take the tracks above all others: the bitline row's drops reach only those. The nets in
# guarded, the master's outputs, take a track each between two ground tracks, guard_low and guard_high, under
# the upper nets, so that no switched net runs beside one of them and not the other. Spanning the channel,
# each takes a track of its own.
proc assign_tracks {channel spans bottom {upper {}} {guarded {}}} {
    global track_y track_pitch metal3
    set placed {}
    set driven {vdda en enb vbn vbp vbd dout}
    set slots {}
    set switched {}
    set first {}
    set later {}
    set top_first {}
    set top_later {}
    foreach {net points} $spans {
        set item [list $net [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
        if {$net in $guarded} {
            continue
        } elseif {$net in $upper} {
            if {$net in $driven} {lappend top_later $item} else {lappend top_first $item}
        } elseif {[is_switched $net]} {
            lappend switched $item
        } elseif {$net in $driven} {lappend later $item} else {lappend first $item}
    }
    set shielded {}
    if {[llength $guarded]} {
        foreach net [concat guard_low $guarded guard_high] {lappend shielded [list $net -1e9 1e9]}
    }
    foreach band [list [concat [lsort -real -index 1 $switched] [lsort -real -index 1 $first] [lsort -real -index 1 $later]] \
            [concat $shielded [lsort -real -index 1 $top_first] [lsort -real -index 1 $top_later]]] {
        set floor [llength $slots]
        foreach item $band {
            lassign $item net low high
            set index $floor
            foreach taken [lrange $slots $floor end] {
                set free 1
                foreach span $taken {
                    lassign $span used_low used_high
                    if {$low < $used_high + 0.8 && $high + 0.8 > $used_low} {set free 0}
                }
                if {$free} break
                incr index
            }
            if {$index == [llength $slots]} {lappend slots {}}
            lset slots $index [concat [lindex $slots $index] [list [list $low $high]]]
            set track_y($channel,$net) [expr {$bottom + $track_pitch * ($index + 1)}]
            lappend placed [list $net $low $high [expr {$high - $low}] $index]
        }
    }

    # Long switched tracks go up to metal3, clear of their neighbours in the first-metal channel. Metal3 is too
    # wide for neighbouring slots, so a track stays in metal1 where the slot beside it already runs in metal3.
    set raised {}
    foreach item [lsort -real -decreasing -index 3 $placed] {
        lassign $item net low high length index
        if {![is_switched $net] || $length < 5.0} continue
        set clear 1
        foreach other $raised {
            lassign $other other_low other_high other_index
            if {abs($other_index - $index) == 1 && $low < $other_high + 0.6 && $high + 0.6 > $other_low} {set clear 0}
        }
        if {$clear} {
            lappend raised [list $low $high $index]
            set metal3($track_y($channel,$net),$net) 1
        }
    }
    set track_y($channel,vss) $bottom
    return [expr {$track_pitch * [llength $slots]}]
}

# nets that the bitline row drops into the comparator channel
set head_nets {}
foreach {name model w l drain gate source body} $head_devices {
    foreach net [list $drain $gate $source $body] {
        if {$net ni {bl rbl vss} && $net ni $head_nets} {lappend head_nets $net}
    }
}
set up_zones {bl 3 rbl 3 vss 3}
set down_zones {}
foreach net $head_nets {lappend down_zones $net {2 h}}
lassign [arrange $head_devices $x_left h $up_zones] head_placed head_stubs head_end head_fills
lassign [arrange $sense_devices $x_left 2 $down_zones] sense_placed sense_stubs sense_end sense_fills
lassign [arrange $devices $x_left 1] low_placed low_stubs low_end low_fills
set x_riser [clear_x [expr {max($head_end, $tap_right) + 1.0}] [list [list 0 {1 2 h 3}]]]
reserve $x_riser {1 2 h 3}

# nets of both channels climb through the comparator row
set ports {clk en vbn vbp vbd dout vdda vss}
foreach item [concat $sense_stubs $head_stubs] {
    set net [lindex $item 0]
    if {$net ni {vss bl rbl}} {lappend span(2,$net) [lindex $item 1]}
}

# A switched net that runs in the comparator channel anyway climbs once for each group of its bottom-row
# devices, and its bottom-channel pieces (clkb.1, clkb.2) stay short.
set grouped {}
foreach item $low_stubs {
    lassign $item net x
    if {$net ne "vss"} {lappend points_of($net) $x}
}
foreach net [array names points_of] {
    if {![is_switched $net] || ![info exists span(2,$net)]} continue
    set part 1
    set previous {}
    foreach x [lsort -real $points_of($net)] {
        if {$previous ne {} && $x - $previous > 6.0} {incr part}
        set part_of($net,$x) $net.$part
        set previous $x
    }
}
foreach item $low_stubs {
    set net [lindex $item 0]
    if {[info exists part_of($net,[lindex $item 1])]} {set net $part_of($net,[lindex $item 1])}
    lappend grouped [lreplace $item 0 0 $net]
    if {$net ne "vss"} {lappend span(1,$net) [lindex $item 1]}
}
set low_stubs $grouped
set climbs {}
foreach key [array names span 1,*] {
    set net [lindex [split $key ,] 1]
    set whole [lindex [split $net .] 0]
    if {![info exists span(2,$whole)]} continue
    set zones [expr {$whole in $head_nets ? {1 2 h} : {1 2}}]
    set low [expr {max([tcl::mathfunc::min {*}$span(1,$net)], [tcl::mathfunc::min {*}$span(2,$whole)])}]
    set high [expr {min([tcl::mathfunc::max {*}$span(1,$net)], [tcl::mathfunc::max {*}$span(2,$whole)])}]
    set x [nearest_x [expr {($low + $high) / 2.0}] $zones]
    reserve $x $zones
    lappend span(1,$net) $x
    lappend span(2,$whole) $x
    lappend climbs $net $x
}
foreach net $ports {
    set pin_channel($net) [expr {[info exists span(1,$net)] ? 1 : 2}]
}
set pin_channel(vss) 1
set low_spans {}
set upper_spans {}
foreach key [array names span] {
    lassign [split $key ,] channel net
    if {$channel == 1} {lappend low_spans $net $span($key)} else {lappend upper_spans $net $span($key)}
}

# rows and channels from the bottom up
set low_height [assign_tracks 1 $low_spans 1.1]
set sense_y [expr {1.1 + $low_height + 2.0}]
set upper_height [assign_tracks 2 $upper_spans [expr {$sense_y + 1.6}] $head_nets {sa_mp sa_mn}]
set head_y [expr {$sense_y + 1.6 + $upper_height + 2.8}]

# bitline channel over the bitline devices, the bitlines between ground tracks
set head_tracks {}
foreach offset {2.4 3.9 5.4 6.9 8.4} {
    lappend head_tracks [expr {$head_y + $offset}]
}
lassign $head_tracks head_vss_low rbl_y head_vss_mid bl_y head_vss_top
set track_y(3,vss) $head_vss_low
set track_y(3,bl) $bl_y
set track_y(3,rbl) $rbl_y

draw_row $low_placed $low_fills 0 $x_left $low_end
draw_row $sense_placed $sense_fills $sense_y $x_left $sense_end
draw_row $head_placed $head_fills $head_y $x_left $head_end
foreach item $low_stubs {
    lassign $item net sx sy kind
    stub $net $sx $sy $kind $track_y(1,$net)
}
foreach item $sense_stubs {
    lassign $item net sx sy kind
    stub $net $sx [expr {$sense_y + $sy}] $kind $track_y(2,$net)
}
foreach item $head_stubs {
    lassign $item net sx sy kind
    set channel [expr {$net in {bl rbl vss} ? 3 : 2}]
    stub $net $sx [expr {$head_y + $sy}] $kind $track_y($channel,$net)
}
foreach {net x} $climbs {
    set whole [lindex [split $net .] 0]
    rect metal2 [expr {$x - 0.07}] [expr {$track_y(1,$net) - 0.16}] [expr {$x + 0.07}] [expr {$track_y(2,$whole) + 0.16}]
    land $net $x $track_y(1,$net)
    land $whole $x $track_y(2,$whole)
}

# Cell array above the bitline channel. Every device column ends in a dummy of its own size at both ends,
# because in weak inversion a few mV of systematic threshold shift on an end device moves the
# reference-to-cell ratio by several percent. The margin device and its two dummies sit above the reference
# column's top dummy, so the bitline stops at the last cell.
set array_y0 [expr {$head_vss_top + 2.4}]
set rows 21
set last_cell_row 16
set margin_row 19
set array_top [expr {$array_y0 + ($rows - 1) * $row_pitch + 1.0}]
lassign [terminals nfet_01v8 $cell_w $cell_l] a yc pad
lassign [terminals nfet_01v8 $ref_w $ref_l] ref_a ref_yc ref_pad
lassign [terminals nfet_01v8 $margin_w $margin_l] margin_a margin_yc margin_pad

# a dummy with drain, gate and source on one ground plate
proc dummy {x y w l line_x} {
    lassign [terminals nfet_01v8 $w $l] a yc pad
    place nfet_01v8 $w $l $x $y
    rect metal1 [expr {$x - $a - 0.115}] [expr {$y + $yc - $w / 2.0}] [expr {$x + $a + 0.115}] [expr {$y + $pad + 0.115}]
    via $line_x [expr {$y + $yc}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y0 + $row * $row_pitch}]
    set k [expr {$row - 1}]
    if {$row > $last_cell_row + 1} {
        if {$row != $margin_row} {
            dummy $margin_x $y $margin_w $margin_l $x_margin_line
            continue
        }
        place nfet_01v8 $margin_w $margin_l $margin_x $y
        set gy [expr {$y + $margin_pad}]
        rect metal1 $x_left [expr {$gy - 0.115}] $margin_x [expr {$gy + 0.115}]
        pin mwl metal1 $x_left [expr {$gy - 0.115}] [expr {$x_left + 0.3}] [expr {$gy + 0.115}]
        set dy [expr {$y + $margin_yc}]
        via $x_rbl $dy y
        shield_piece $x_shield $dy $margin_w
        rect metal1 $x_margin_source [expr {$dy - 0.13}] $x_margin_line [expr {$dy + 0.13}]
        via $x_margin_line $dy
        continue
    }
    if {$row == 0 || $row == $last_cell_row + 1} {
        dummy 0 $y $cell_w $cell_l $x_outer_left
        dummy $ref_x $y $ref_w $ref_l $x_ref_source
        continue
    }
    place nfet_01v8 $cell_w $cell_l 0 $y
    set dy [expr {$y + $yc}]
    via $x_bl $dy y
    shield_piece $x_shield $dy [expr {min($cell_w, $ref_w)}]
    rect metal1 $x_left [expr {$dy - 0.13}] [expr {-$a + 0.115}] [expr {$dy + 0.13}]
    pin s$k metal1 $x_left [expr {$dy - 0.13}] [expr {$x_left + 0.3}] [expr {$dy + 0.13}]
    place nfet_01v8 $ref_w $ref_l $ref_x $y
    set gy [expr {$y + max($pad, $ref_pad)}]
    rect metal1 $x_left [expr {$gy - 0.115}] $ref_x [expr {$gy + 0.115}]
    rect metal1 -0.115 [expr {$y + $pad - 0.115}] 0.115 [expr {$gy + 0.115}]
    rect metal1 [expr {$ref_x - 0.115}] [expr {$y + $ref_pad - 0.115}] [expr {$ref_x + 0.115}] [expr {$gy + 0.115}]
    pin wl$k metal1 $x_left [expr {$gy - 0.115}] [expr {$x_left + 0.3}] [expr {$gy + 0.115}]
    set ry [expr {$y + $ref_yc}]
    via $x_rbl $ry y
    via $x_ref_source $ry
}

# substrate taps on both sides of the array
foreach tap_x [list $tap_left $tap_right] {
    rect psubdiff [expr {$tap_x - 0.2}] [expr {$array_y0 - 1.2}] [expr {$tap_x + 0.2}] $array_top
    rect psc [expr {$tap_x - 0.085}] [expr {$array_y0 - 1.08}] [expr {$tap_x + 0.085}] [expr {$array_top - 0.12}]
    rect locali [expr {$tap_x - 0.085}] [expr {$array_y0 - 1.16}] [expr {$tap_x + 0.085}] [expr {$array_top - 0.04}]
    tap_via $tap_x [expr {$array_y0 - 0.9}]
}

# array lines down to the head channel; each bitline ends at its last drain
set bl_top [expr {$array_y0 + $last_cell_row * $row_pitch + $yc + 0.3}]
set rbl_top [expr {$array_y0 + $margin_row * $row_pitch + $margin_yc + 0.3}]
foreach {line_x net top} [list \
        $tap_left vss [expr {$array_y0 - 0.9}] $tap_right vss [expr {$array_y0 - 0.9}] \
        $x_outer_left vss $array_top $x_bl bl $bl_top $x_shield vss $array_top \
        $x_rbl rbl $rbl_top $x_outer_right vss $array_top \
        $x_ref_source vss [expr {$array_y0 + ($last_cell_row + 1) * $row_pitch + 0.3}] \
        $x_margin_line vss [expr {$array_y0 + ($rows - 1) * $row_pitch + 0.3}]] {
    set ty [expr {$net eq "vss" ? $head_vss_top : $track_y(3,$net)}]
    rect metal2 [expr {$line_x - 0.07}] [expr {$ty - 0.16}] [expr {$line_x + 0.07}] $top
    via $line_x $ty
    lappend track_points($ty,$net) $line_x
}
pin bl metal2 [expr {$x_bl - 0.07}] [expr {$bl_top - 0.3}] [expr {$x_bl + 0.07}] $bl_top
pin rbl metal2 [expr {$x_rbl - 0.07}] [expr {$rbl_top - 0.3}] [expr {$x_rbl + 0.07}] $rbl_top

# ground riser from the bottom channel to the bitline channel
rect metal2 [expr {$x_riser - 0.13}] [expr {$track_y(1,vss) - 0.16}] [expr {$x_riser + 0.13}] [expr {$head_vss_top + 0.16}]
foreach ty [list $track_y(1,vss) $track_y(2,vss) $track_y(2,guard_low) $track_y(2,guard_high) $head_vss_low $head_vss_mid $head_vss_top] {
    via $x_riser $ty
    lappend track_points($ty,vss) $x_riser
    lappend track_points($ty,vss) $x_left
}

# tracks and port pins
foreach key [array names track_points] {
    lassign [split $key ,] ty net
    set points [lsort -real $track_points($key)]
    if {[info exists metal3($key)]} {
        rect metal3 [expr {[lindex $points 0] - 0.165}] [expr {$ty - 0.165}] [expr {[lindex $points end] + 0.165}] [expr {$ty + 0.165}]
        continue
    }
    set half [expr {$net in {vss vdda} ? 0.13 : 0.07}]
    rect metal1 [expr {[lindex $points 0] - 0.3}] [expr {$ty - $half}] [expr {[lindex $points end] + 0.3}] [expr {$ty + $half}]
}

# a port's pin sits on the end of its own track, so no track is drawn longer for it
foreach net $ports {
    set ty $track_y($pin_channel($net),$net)
    set px [expr {[tcl::mathfunc::max {*}$track_points($ty,$net)] + 0.165}]
    set layer [expr {[info exists metal3($ty,$net)] ? "metal3" : "metal1"}]
    pin $net $layer [expr {$px - 0.3}] [expr {$ty - 0.07}] $px [expr {$ty + 0.07}]
}

select top cell
drc catchup
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    set first [lmap v [lindex $boxes 0] {expr {$v / 200.0}}]
    puts "magic drc: $why, [llength $boxes] at $first ..."
}
puts "magic drc: $errors errors"
gds write $output/rom_column.gds
quit -noprompt
