# Run by make layout in build/layout, where it writes sense_slice.gds.

# device sizes, W and L in um
array set size {
    precharge.MPT    {0.42 0.15}
    precharge.MPC    {0.42 0.15}
    precharge.MEQ    {0.42 0.15}
    colmux.MNT       {0.84 0.15}
    colmux.MNC       {0.84 0.15}
    colmux.MPT       {1.68 0.15}
    colmux.MPC       {1.68 0.15}
    write_driver.MPI {0.84 0.15}
    write_driver.MNI {0.42 0.15}
    write_driver.MNT1 {1.68 0.15}
    write_driver.MNT2 {1.68 0.15}
    write_driver.MNC1 {1.68 0.15}
    write_driver.MNC2 {1.68 0.15}
    isolation.MPT    {1.68 0.15}
    isolation.MPC    {1.68 0.15}
    sense_amp.MN1A   {2 0.5}
    sense_amp.MN1B   {2 0.5}
    sense_amp.MN2A   {2 0.5}
    sense_amp.MN2B   {2 0.5}
    sense_amp.MN3    {1 0.15}
    sense_amp.MP4    {0.42 0.15}
    sense_amp.MP5    {0.42 0.15}
    sense_amp.MP6    {2 0.15}
    sense_amp.MPD    {2.6 0.15}
    sense_amp.MPT    {0.42 0.15}
    sense_amp.MPC    {0.42 0.15}
    sense_amp.MEQ    {0.42 0.15}
    out_latch.MPT    {0.42 0.15}
    out_latch.MNT    {0.84 0.15}
    out_latch.MPC    {0.42 0.15}
    out_latch.MNC    {0.84 0.15}
    out_latch.MPS1   {0.84 0.15}
    out_latch.MPS2   {0.84 0.15}
    out_latch.MNS1   {0.84 0.15}
    out_latch.MNS2   {0.84 0.15}
    out_latch.MPR1   {0.84 0.15}
    out_latch.MPR2   {0.84 0.15}
    out_latch.MNR1   {0.84 0.15}
    out_latch.MNR2   {0.84 0.15}
    out_latch.MPL1   {0.84 0.15}
    out_latch.MPL2   {0.84 0.15}
    out_latch.MNL1   {0.84 0.15}
    out_latch.MNL2   {0.84 0.15}
    out_latch.MPL3   {0.84 0.15}
    out_latch.MPL4   {0.84 0.15}
    out_latch.MNL3   {0.84 0.15}
    out_latch.MNL4   {0.84 0.15}
    out_latch.MPQ    {1.68 0.15}
    out_latch.MNQ    {0.84 0.15}
    inv.MP           {0.84 0.15}
    inv.MN           {0.42 0.15}
    inv4.MP          {3.36 0.15}
    inv4.MN          {1.68 0.15}
}

# The pair's end dummies copy its fingers, so they follow MN1A.
set size(sense_amp.dummy) $size(sense_amp.MN1A)

set width 11.2
set column 2.8
# Rows, bottom to top: name, kind, rail net, devices per column (0: packed), facing,
# and devices as {size key, drain, gate, source}, or {space N} for N empty places.
# A row that faces down is drawn upside down over the row below it, and the two
# share one channel. The pair's fingers alternate in direction, so neighbours share
# the tail, dlb and MN2's gate, and dl and dlb keep three stubs each.
set rows {
    precharge_b p vdd_precharge 1 up {
        {precharge.MEQ bl0 pre_n blb0}
        {precharge.MEQ bl1 pre_n blb1}
        {precharge.MEQ bl2 pre_n blb2}
        {precharge.MEQ bl3 pre_n blb3}
    }
    precharge_a p vdd_precharge 2 down {
        {precharge.MPT bl0 pre_n vdd_precharge} {precharge.MPC blb0 pre_n vdd_precharge}
        {precharge.MPT bl1 pre_n vdd_precharge} {precharge.MPC blb1 pre_n vdd_precharge}
        {precharge.MPT bl2 pre_n vdd_precharge} {precharge.MPC blb2 pre_n vdd_precharge}
        {precharge.MPT bl3 pre_n vdd_precharge} {precharge.MPC blb3 pre_n vdd_precharge}
    }
    mux_n n vss 2 up {
        {colmux.MNT db sel0 bl0} {colmux.MNC dbb sel0 blb0}
        {colmux.MNT db sel1 bl1} {colmux.MNC dbb sel1 blb1}
        {colmux.MNT db sel2 bl2} {colmux.MNC dbb sel2 blb2}
        {colmux.MNT db sel3 bl3} {colmux.MNC dbb sel3 blb3}
    }
    mux_p p vdd 2 down {
        {colmux.MPT db sel_n0 bl0} {colmux.MPC dbb sel_n0 blb0}
        {colmux.MPT db sel_n1 bl1} {colmux.MPC dbb sel_n1 blb1}
        {colmux.MPT db sel_n2 bl2} {colmux.MPC dbb sel_n2 blb2}
        {colmux.MPT db sel_n3 bl3} {colmux.MPC dbb sel_n3 blb3}
    }
    write_p p vdd 0 up {
        {space 4}
        {write_driver.MPI d_n d vdd}
    }
    write_n n vss 0 down {
        {space 2}
        {write_driver.MNT2 xt d_n vss}
        {write_driver.MNT1 db we xt}
        {write_driver.MNI d_n d vss}
        {write_driver.MNC1 xc we dbb}
        {write_driver.MNC2 vss d xc}
    }
    output_n n vss 0 up {
        {out_latch.MNL1 xl1 set_n qi}
        {out_latch.MNL2 vss qi_n xl1}
        {out_latch.MNQ q qi_n vss}
        {out_latch.MNL3 xl2 reset_n qi_n}
        {out_latch.MNL4 vss qi xl2}
    }
    output_p p vdd_out 0 down {
        {out_latch.MPL1 qi set_n vdd_out}
        {out_latch.MPL2 vdd_out qi_n qi}
        {out_latch.MPQ q qi_n vdd_out}
        {out_latch.MPL3 qi_n reset_n vdd_out}
        {out_latch.MPL4 vdd_out qi qi_n}
    }
    latch_p p vdd_out 0 up {
        {out_latch.MPS1 set_n strobe vdd_out}
        {out_latch.MPS2 vdd_out nc set_n}
        {out_latch.MPT nt dl vdd_out}
        {space 2}
        {out_latch.MPC nc dlb vdd_out}
        {out_latch.MPR2 reset_n nt vdd_out}
        {out_latch.MPR1 vdd_out strobe reset_n}
    }
    latch_n n vss 0 down {
        {out_latch.MNS1 xs strobe set_n}
        {out_latch.MNS2 vss nc xs}
        {out_latch.MNT nt dl vss}
        {space 2}
        {out_latch.MNC nc dlb vss}
        {out_latch.MNR2 xr nt vss}
        {out_latch.MNR1 reset_n strobe xr}
    }
    pair n vss 0 up {
        {sense_amp.dummy vss vss vss}
        {sense_amp.MN1A tail dlb dl}
        {sense_amp.MN2A dlb dl tail}
        {sense_amp.MN2B tail dl dlb}
        {sense_amp.MN1B dl dlb tail}
        {sense_amp.dummy vss vss vss}
    }
    sense_p p vdd 0 down {
        {sense_amp.MP6 head sap_n vdd}
        {isolation.MPT dl isolate db}
        {sense_amp.MP4 head dlb dl}
        {sense_amp.MP5 dlb dl head}
        {sense_amp.MPC vdd pre_n dlb}
        {sense_amp.MPT dl pre_n vdd}
        {sense_amp.MEQ dlb pre_n dl}
        {isolation.MPC dbb isolate dlb}
        {sense_amp.MPD head phase_l head}
    }
    buffer_n n vss 0 up {
        {sense_amp.MN3 tail saen vss}
        {inv.MN saen phase_s_n vss}
        {inv4.MN isolate phase_s_n vss}
        {inv.MN sap_n phase_l vss}
        {inv.MN strobe strobe_n vss}
    }
    buffer_p p vdd_timing 0 down {
        {space 1}
        {inv.MP saen phase_s_n vdd_timing}
        {inv4.MP isolate phase_s_n vdd_timing}
        {inv.MP sap_n phase_l vdd_timing}
        {inv.MP strobe strobe_n vdd_timing}
    }
}

set ports {bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
    pre_n we d phase_s_n phase_l strobe_n q vdd vdd_precharge vdd_timing vdd_out vss}

# Signoff probes only labelled nets, so the sense nodes, the data lines and the phases
# carry labels that are no ports.
set probes {dl dlb db dbb saen isolate sap_n strobe head}

# grid
set trunk_pitch 0.64
set trunk_first 0.48
set trunk_count 17
set track_pitch 0.64
set rail_height 0.32
set rail_to_diffusion 0.7
set channel_margin 0.2

# Bitline trunks sit over their own columns, so the array's bitlines drop straight onto them.
# The sense nodes take slots mirrored about the middle, and pre_n, which runs between them
# over the sense rows, takes the middle one. The data lines sit between the bitline trunks
# of the outer columns, so each has the same neighbours.
for {set i 0} {$i < 4} {incr i} {
    set prefer(bl$i) [expr {$i * $column + 0.4}]
    set prefer(blb$i) [expr {$i * $column + 1.68}]
}
set prefer(dl) [expr {$width / 2.0 - 4 * $trunk_pitch}]
set prefer(dlb) [expr {$width / 2.0 + 4 * $trunk_pitch}]
set prefer(db) [expr {($prefer(bl0) + $prefer(blb0)) / 2.0}]
set prefer(dbb) [expr {($prefer(bl3) + $prefer(blb3)) / 2.0}]
set prefer(pre_n) [expr {$width / 2.0}]
set keep_clear {dl dlb}

# The phases take their trunk slots before the other inner nets.
set timed {saen isolate sap_n strobe}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

# A row that faces down is mirrored about the middle of its band.
set mirror {}
proc flip_y {y} {
    if {$::mirror eq ""} {return $y}
    return [expr {$::mirror - $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [flip_y $y1]
    set y2 [flip_y $y2]
    lappend ::shapes($layer) [list $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]]
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# vias
proc via1 {x y along_x} {
    if {$along_x} {
        centred metal1 $x $y 0.32 0.26
    } else {
        centred metal1 $x $y 0.26 0.32
    }
    centred metal2 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.38
    centred metal3 $x $y 0.38 0.34
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.34
    centred metal4 $x $y 0.34 0.34
    centred via3 $x $y 0.32 0.32
}

# generated devices, one master for each kind and size
load sense_slice
foreach {name kind rail per_column facing list} $rows {
    foreach entry $list {
        if {[lindex $entry 0] eq "space"} continue
        lassign $size([lindex $entry 0]) w l
        set id "${kind}fet/$w/$l"
        if {[info exists master($id)]} continue
        box 0um -40um 0um -40um
        magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 generated w $w l $l nf 1 guard 0 topc 1 botc 0
        set master($id) [instance list celldef generated]
        select cell generated
        delete
    }
}

proc device {key row_kind} {
    lassign $::size($key) w l
    set kind ${row_kind}fet
    # Offsets from the generator's origin: the diffusion's top edge and the gate pad's centre above it.
    if {$kind eq "nfet"} {
        set top [expr {$w / 2.0 - 0.155}]
        set gate 0.275
    } else {
        set top [expr {$w / 2.0 - 0.18}]
        set gate 0.32
    }
    return [list $kind $w $l [expr {$l / 2.0 + 0.145}] $top $gate $::master($kind/$w/$l)]
}

set row_count 0
foreach {name kind rail per_column facing list} $rows {
    set row($row_count) [list $name $kind $rail $per_column $facing $list]
    incr row_count
}

proc row_height {r} {
    set tallest 0
    foreach entry [lindex $::row($r) 5] {
        if {[lindex $entry 0] eq "space"} continue
        set tallest [expr {max($tallest, [lindex $::size([lindex $entry 0]) 0])}]
    }
    return [expr {$::rail_to_diffusion + $tallest + $::channel_margin}]
}

# One row in the band from y0 up, its rail at the bottom, or at the top when it faces down.
# Without draw it only returns the stubs, each {net x y}, that run from its terminals into its channel.
proc lay_row {r y0 draw} {
    lassign $::row($r) name kind rail per_column facing list
    set height [row_height $r]
    set ::mirror [expr {$facing eq "down" ? 2 * $y0 + $height : ""}]
    set diffusion_top [expr {$y0 + $height - $::channel_margin}]
    set stubs {}
    set x 0.35
    set k 0
    # Neighbours that share a gate or a source and drain net are joined on metal1 and keep one stub.
    set last_gate {}
    set last_drain {}
    foreach entry $list {
        lassign $entry key drain gate source
        if {$key eq "space"} {
            set x [expr {$x + 1.32 * $drain}]
            set last_gate {}
            set last_drain {}
            continue
        }
        lassign [device $key $kind] dkind w l half top gate_rise cell
        if {$per_column > 0} {
            set centre [expr {($k / $per_column) * $::column + 0.57 + 1.32 * ($k % $per_column)}]
        } else {
            set centre [expr {$x + $half}]
            set x [expr {$centre + $half + 0.88}]
        }
        incr k
        set left [expr {$centre - $half}]
        set right [expr {$centre + $half}]
        set gate_y [expr {$diffusion_top + $gate_rise}]
        set bottom [expr {$diffusion_top - $w}]
        if {$draw} {
            set origin [flip_y [expr {$diffusion_top - $top}]]
            set orientation [expr {$facing eq "down" ? "v" : "0"}]
            box [um $centre] [um $origin] [um $centre] [um $origin]
            getcell $cell $orientation child 0 0 parent [um $centre] [um $origin]
        }

        # terminals on the rail drop to it on metal1
        foreach {tx net} [list $left $source $right $drain] {
            if {$net eq $rail} {
                if {$draw} {rect metal1 [expr {$tx - 0.115}] [expr {$y0 + 0.16}] [expr {$tx + 0.115}] [expr {$bottom + 0.1}]}
            } elseif {$tx == $left && $net eq $last_drain} {
                if {$draw} {rect metal1 [expr {$last_drain_x - 0.115}] [expr {$diffusion_top - 0.29}] [expr {$tx + 0.115}] [expr {$diffusion_top - 0.03}]}
            } else {
                if {$draw} {via1 $tx [expr {$diffusion_top - 0.16}] 0}
                lappend stubs [list $net $tx [flip_y [expr {$diffusion_top - 0.32}]]]
            }
        }
        # A gate on the rail, as on the dummies, is strapped to its source on metal1.
        if {$gate eq $rail && $source eq $rail} {
            if {$draw} {
                rect metal1 [expr {$left - 0.115}] [expr {$gate_y - 0.13}] $centre [expr {$gate_y + 0.13}]
                rect metal1 [expr {$left - 0.115}] [expr {$diffusion_top - 0.2}] [expr {$left + 0.115}] $gate_y
            }
        } elseif {$gate eq $last_gate} {
            if {$draw} {rect metal1 [expr {$last_gate_x - 0.16}] [expr {$gate_y - 0.13}] $centre [expr {$gate_y + 0.13}]}
            set last_gate_x $centre
        } else {
            set gx [expr {$right + 0.44}]
            if {$draw} {
                rect metal1 $centre [expr {$gate_y - 0.13}] [expr {$gx + 0.16}] [expr {$gate_y + 0.13}]
                via1 $gx $gate_y 1
            }
            lappend stubs [list $gate $gx [flip_y [expr {$gate_y - 0.16}]]]
            set last_gate_x $gx
        }
        set last_gate $gate
        set last_drain $drain
        set last_drain_x $right
    }
    # tap strip and rail
    if {$draw} {
        set tap [expr {$kind eq "n" ? "psd" : "nsd"}]
        set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
        rect $tap 0.2 [expr {$y0 + 0.02}] [expr {$::width - 0.2}] [expr {$y0 + 0.30}]
        rect locali 0.2 [expr {$y0 + 0.035}] [expr {$::width - 0.2}] [expr {$y0 + 0.285}]
        rect $contact 0.35 [expr {$y0 + 0.075}] [expr {$::width - 0.35}] [expr {$y0 + 0.245}]
        rect mcon 0.35 [expr {$y0 + 0.075}] [expr {$::width - 0.35}] [expr {$y0 + 0.245}]
        rect metal1 0.1 $y0 [expr {$::width - 0.1}] [expr {$y0 + $::rail_height}]
    }
    set rail_y [flip_y [expr {$y0 + 0.16}]]
    set ::mirror {}
    return [list $rail_y $stubs]
}

# channels: a row that faces up opens one, and the next row joins it if it faces down
set channel_count 0
for {set r 0} {$r < $row_count} {incr r} {
    if {[lindex $row($r) 4] eq "up"} {
        set channel_of($r) $channel_count
        set channel_rows($channel_count) [list $r]
        incr channel_count
    } else {
        set c [expr {$channel_count - 1}]
        set channel_of($r) $c
        lappend channel_rows($c) $r
    }
}

for {set c 0} {$c < $channel_count} {incr c} {
    set stubs($c) {}
    foreach r $channel_rows($c) {
        foreach stub [lindex [lay_row $r 0 0] 1] {
            lappend stubs($c) [linsert $stub end [lindex $row($r) 4]]
        }
    }
    set nets {}
    foreach stub $stubs($c) {
        set net [lindex $stub 0]
        if {$net ni $nets} {lappend nets $net}
    }
    set channel_nets($c) $nets
}

# A net that reaches two or more channels or rails gets a trunk on metal4.
proc places_of {net} {
    set found {}
    for {set r 0} {$r < $::row_count} {incr r} {
        if {$net in $::channel_nets($::channel_of($r)) || [lindex $::row($r) 2] eq $net} {lappend found $r}
    }
    return $found
}

set all_nets {}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach net $channel_nets($c) {
        if {$net ni $all_nets} {lappend all_nets $net}
    }
}
for {set r 0} {$r < $row_count} {incr r} {
    set net [lindex $row($r) 2]
    if {$net ni $all_nets} {lappend all_nets $net}
}

proc slot_x {k} {return [expr {$::trunk_first + $k * $::trunk_pitch}]}

# A trunk without a preferred place goes to the free slot nearest the middle of its stubs,
# and a supply that only joins rails goes to the right edge.
set order {}
foreach net $all_nets {
    set used [places_of $net]
    set channels {}
    foreach r $used {
        if {$channel_of($r) ni $channels} {lappend channels $channel_of($r)}
    }
    set on_rail 0
    foreach r $used {
        if {[lindex $row($r) 2] eq $net} {set on_rail 1}
    }
    if {[llength $channels] < 2 && !$on_rail} continue
    set span($net) [list [tcl::mathfunc::min {*}$used] [tcl::mathfunc::max {*}$used]]
    if {![info exists prefer($net)]} {
        set xs {}
        for {set c 0} {$c < $channel_count} {incr c} {
            foreach stub $stubs($c) {
                if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 1]}
            }
        }
        set prefer($net) [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] / 2.0 + [tcl::mathfunc::max {*}$xs] / 2.0 : $width}]
        set weight [expr {[lindex $span($net) 1] - [lindex $span($net) 0] + ($net in $timed ? 500 : 0)}]
    } else {
        set weight [expr {$net in $keep_clear ? 2000 : 1000}]
    }
    lappend order [list $net $weight]
}
for {set k 0} {$k < $trunk_count} {incr k} {set slot_use($k) {}}

# Each trunk that runs beside another over the same rows costs as much as a slot and
# a half of distance, and one beside a sense node four times that.
proc overlaps {low high others} {
    set found {}
    foreach other $others {
        lassign $other other_low other_high other_net
        if {!($high < $other_low || $low > $other_high)} {lappend found $other_net}
    }
    return $found
}
foreach item [lsort -integer -decreasing -index 1 $order] {
    set net [lindex $item 0]
    lassign $span($net) low high
    set best {}
    for {set k 0} {$k < $trunk_count} {incr k} {
        if {[llength [overlaps $low $high $slot_use($k)]]} continue
        set cost [expr {abs([slot_x $k] - $prefer($net))}]
        foreach side [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {![info exists slot_use($side)]} continue
            foreach other [overlaps $low $high $slot_use($side)] {
                set clear [expr {$net in $keep_clear || $other in $keep_clear}]
                set cost [expr {$cost + ($clear ? 4.0 : 1.0) * 1.5 * $trunk_pitch}]
            }
        }
        if {$best eq "" || $cost < [lindex $best 1]} {set best [list $k $cost]}
    }
    if {$best eq ""} {error "no trunk slot left for $net"}
    set k [lindex $best 0]
    lappend slot_use($k) [list $low $high $net]
    set trunk($net) [slot_x $k]
}

# A net with one stub, or with all its stubs in one line and nothing beside them,
# needs no track and is joined or labelled on metal2.
for {set c 0} {$c < $channel_count} {incr c} {
    set routed($c) {}
    foreach net $channel_nets($c) {
        set xs {}
        foreach stub $stubs($c) {
            if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 1]}
        }
        set way($c,$net) track
        if {[info exists trunk($net)]} {
            lappend routed($c) $net
            continue
        }
        if {[llength $xs] == 1} {
            set way($c,$net) pad
            continue
        }
        set x [lindex $xs 0]
        set straight 1
        foreach stub $stubs($c) {
            set near [expr {abs([lindex $stub 1] - $x) < 0.42}]
            if {([lindex $stub 0] eq $net && abs([lindex $stub 1] - $x) > 0.01) || ([lindex $stub 0] ne $net && $near)} {set straight 0}
        }
        if {$straight} {
            set way($c,$net) straight
        } else {
            lappend routed($c) $net
        }
    }
}

# Tracks. Where a stub from the row below and one from the row above meet in x,
# the lower row's net takes the lower track, so the two stubs never overlap.
# The two sense nodes never take neighbouring tracks.
proc track_free {c net t low high} {
    foreach other $::placed {
        if {$other eq $net} continue
        lassign $::track($c,$other) ot olow ohigh
        set reach [expr {$net in $::keep_clear && $other in $::keep_clear ? 1 : 0}]
        if {abs($ot - $t) <= $reach && !($high + 0.35 <= $olow || $low >= $ohigh + 0.35)} {return 0}
    }
    return 1
}

for {set c 0} {$c < $channel_count} {incr c} {
    foreach net $routed($c) {
        set xs {}
        foreach stub $stubs($c) {
            if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 1]}
        }
        if {[info exists trunk($net)]} {lappend xs $trunk($net)}
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$high - $low < 1.0} {set high [expr {$low + 1.0}]}
        set extent($net) [list $low $high]
        set below($net) {}
    }
    foreach up $stubs($c) {
        if {[lindex $up 3] ne "up" || $way($c,[lindex $up 0]) ne "track"} continue
        foreach down $stubs($c) {
            if {[lindex $down 3] ne "down" || $way($c,[lindex $down 0]) ne "track"} continue
            if {[lindex $up 0] eq [lindex $down 0]} continue
            if {abs([lindex $up 1] - [lindex $down 1]) < 0.42} {
                lappend below([lindex $down 0]) [lindex $up 0]
            }
        }
    }
    # nets by the rows they come from
    set placed {}
    set rising {}
    set rest {}
    foreach net $routed($c) {
        set from_above 0
        foreach stub $stubs($c) {
            if {[lindex $stub 0] eq $net && [lindex $stub 3] eq "down"} {set from_above 1}
        }
        if {$from_above} {lappend rest $net} else {lappend rising $net}
    }
    # The sense nodes take their tracks on the side of the channel that their trunks leave
    # from, which keeps the trunks short. Going down, they are placed before the nets that
    # only rise from the lower row, so one of those (the pair's tail) takes the track that
    # must stay between them and the channel is a track lower. The nets that only come
    # down from the upper row keep above them wherever they run alongside. Going up, the
    # sense nodes are placed last and lifted.
    set by_left {apply {{a b} {expr {[lindex $::extent($a) 0] < [lindex $::extent($b) 0] ? -1 : 1}}}}
    set clear {}
    set others {}
    set leaves_up 0
    foreach net [lsort -command $by_left $rest] {
        if {$net ni $keep_clear} {
            lappend others $net
            continue
        }
        lappend clear $net
        if {[lindex $span($net) 1] > [tcl::mathfunc::max {*}$channel_rows($c)]} {set leaves_up 1}
    }
    set lifted {}
    if {$leaves_up} {
        set pending [concat [lsort -command $by_left $rising] $others $clear]
        set lifted $clear
        set clear {}
    } else {
        set pending [concat $clear [lsort -command $by_left $rising] $others]
    }
    while {[llength $pending]} {
        set progress 0
        foreach net $pending {
            set ready 1
            set floor 0
            foreach other $below($net) {
                if {$other ni $placed} {set ready 0; break}
                set floor [expr {max($floor, [lindex $track($c,$other) 0] + 1)}]
            }
            if {!$ready} continue
            lassign $extent($net) low high
            set from_below 0
            foreach stub $stubs($c) {
                if {[lindex $stub 0] eq $net && [lindex $stub 3] eq "up"} {set from_below 1}
            }
            foreach other $clear {
                if {$from_below || $other ni $placed} continue
                lassign $track($c,$other) ot olow ohigh
                if {!($high + 0.35 <= $olow || $low >= $ohigh + 0.35)} {set floor [expr {max($floor, $ot + 1)}]}
            }
            for {set t $floor} {![track_free $c $net $t $low $high]} {incr t} {}
            set track($c,$net) [list $t $low $high]
            lappend placed $net
            set pending [lsearch -all -inline -not -exact $pending $net]
            set progress 1
        }
        if {!$progress} {error "channel $c: stubs cross in a loop among $pending"}
    }
    set count 1
    foreach net $placed {set count [expr {max($count, [lindex $track($c,$net) 0] + 1)}]}
    set track_count($c) $count

    # A net whose stubs all come down from the upper row moves up as far as it may,
    # and so does a sense node whose trunk goes up.
    foreach net [lreverse $placed] {
        set from_below 0
        foreach stub $stubs($c) {
            if {[lindex $stub 0] eq $net && [lindex $stub 3] eq "up"} {set from_below 1}
        }
        if {$from_below && $net ni $lifted} continue
        lassign $track($c,$net) t low high
        set ceiling [expr {$count - 1}]
        foreach other $placed {
            if {$net in $below($other)} {set ceiling [expr {min($ceiling, [lindex $track($c,$other) 0] - 1)}]}
        }
        for {set u $ceiling} {$u > $t} {incr u -1} {
            if {[track_free $c $net $u $low $high]} {
                set track($c,$net) [list $u $low $high]
                break
            }
        }
    }
}

# Stack the rows. Where two bands meet, wells of different nets need their spacing.
set y0 0.0
set previous {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign $row($r) name kind rail per_column facing
    if {$facing eq "up" && $previous ne ""} {
        lassign $previous pkind prail
        if {$pkind eq "p" && $kind eq "p"} {
            set gap [expr {$prail eq $rail ? 0.4 : 1.9}]
        } elseif {$pkind eq "n" && $kind eq "n"} {
            set gap 0.4
        } else {
            set gap 0.6
        }
        set y0 [expr {$y0 + $gap}]
    }
    set row_y0($r) $y0
    set c $channel_of($r)
    if {$facing eq "up"} {
        set y0 [expr {$y0 + [row_height $r]}]
        set first_track($c) [expr {$y0 + 0.2}]
        set y0 [expr {$first_track($c) + ($track_count($c) - 1) * $track_pitch + 0.2}]
        if {[llength $channel_rows($c)] == 1} {set y0 [expr {$y0 + 0.5}]}
    } else {
        set y0 [expr {$y0 + [row_height $r]}]
    }
    set previous [list $kind $rail]
}
set height $y0

# draw the rows and their channels
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lay_row $r $row_y0($r) 1] rail_y($r) row_stubs
    set c $channel_of($r)
    foreach stub $row_stubs {
        lassign $stub net x y
        if {$way($c,$net) ne "track"} {
            set toward [expr {[lindex $row($r) 4] eq "up" ? 0.16 : -0.16}]
            set spot($net) [list $x [expr {$y + $toward}] metal2]
            if {$way($c,$net) eq "straight"} {lappend line_ends($c,$net) $y}
            continue
        }
        set ty [expr {$first_track($c) + [lindex $track($c,$net) 0] * $track_pitch}]
        rect metal2 [expr {$x - 0.14}] [expr {min($y, $ty - 0.19)}] [expr {$x + 0.14}] [expr {max($y, $ty + 0.19)}]
        # Stubs of one net from both rows that land closer than two vias allow share one via.
        set shared 0
        if {[info exists landed($c,$net)]} {
            foreach other $landed($c,$net) {
                if {abs($other - $x) > 0.01 && abs($other - $x) < 0.42} {
                    rect metal2 [expr {min($other, $x) - 0.14}] [expr {$ty - 0.19}] [expr {max($other, $x) + 0.14}] [expr {$ty + 0.19}]
                    set shared 1
                }
            }
        }
        if {!$shared} {via2 $x $ty}
        lappend landed($c,$net) $x
    }
}
foreach key [array names line_ends] {
    lassign [split $key ,] c net
    set x [lindex $spot($net) 0]
    rect metal2 [expr {$x - 0.14}] [tcl::mathfunc::min {*}$line_ends($key)] [expr {$x + 0.14}] [tcl::mathfunc::max {*}$line_ends($key)]
}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach net $routed($c) {
        lassign $track($c,$net) t low high
        set ty [expr {$first_track($c) + $t * $track_pitch}]
        set track_y($c,$net) $ty
        rect metal3 $low [expr {$ty - 0.17}] $high [expr {$ty + 0.17}]
    }
}

# wells
for {set r 0} {$r < $row_count} {incr r} {
    lassign $row($r) name kind rail per_column facing
    if {$kind ne "p"} continue
    set low [expr {$row_y0($r) - 0.25}]
    set high [expr {$row_y0($r) + [row_height $r] + 0.25}]
    # The well reaches 0.6 um past the diffusion, over the generated devices' own wells.
    set reach [expr {0.6 - $channel_margin}]
    if {$facing eq "up"} {
        set high [expr {$row_y0($r) + [row_height $r] + $reach}]
        set next [expr {$r + 1}]
        if {$next < $row_count && $channel_of($next) == $channel_of($r) && [lindex $row($next) 1] eq "p" && [lindex $row($next) 2] eq $rail} {
            set high $row_y0($next)
        }
    } else {
        set low [expr {$row_y0($r) - $reach}]
    }
    rect nwell 0 $low $width $high
}

# trunks
foreach net [array names trunk] {
    set x $trunk($net)
    set ys {}
    for {set c 0} {$c < $channel_count} {incr c} {
        if {[info exists track_y($c,$net)]} {
            via3 $x $track_y($c,$net)
            lappend ys $track_y($c,$net)
        }
    }
    for {set r 0} {$r < $row_count} {incr r} {
        if {[lindex $row($r) 2] eq $net} {
            set y $rail_y($r)
            via1 $x $y 1
            via2 $x $y
            centred metal3 $x $y 0.74 0.34
            via3 $x $y
            lappend ys $y
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    # A supply on one rail still gets a stub of trunk for its label, long enough for metal4's minimum area.
    if {$high - $low < 0.8} {set high [expr {$low + 0.8}]}
    rect metal4 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
    set trunk_top($net) $high
}

# Contacts are painted last: metal painted over a contact would replace it.
foreach layer {nwell psd nsd locali metal1 metal2 metal3 metal4 psc nsc mcon via1 via2 via3} {
    if {![info exists shapes($layer)]} continue
    foreach shape $shapes($layer) {
        lassign $shape x1 y1 x2 y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }
}

# labels
proc label_net {net} {
    if {[info exists ::trunk($net)]} {
        set x $::trunk($net)
        set y [expr {$::trunk_top($net) - 0.3}]
        set layer metal4
    } else {
        set found 0
        for {set c 0} {$c < $::channel_count} {incr c} {
            if {[info exists ::track_y($c,$net)]} {
                set y $::track_y($c,$net)
                set x [expr {([lindex $::track($c,$net) 1] + [lindex $::track($c,$net) 2]) / 2.0}]
                set found 1
            }
        }
        set layer metal3
        if {!$found} {lassign $::spot($net) x y layer}
    }
    box [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
}
foreach net $ports {
    label_net $net
    port make
}
foreach net $probes {label_net $net}

puts "sense_slice: [format %.2f $width] x [format %.2f $height] um, [llength [array names trunk]] trunks"
select top cell
gds write sense_slice.gds
quit -noprompt
