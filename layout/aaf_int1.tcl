# ----------------------------------------------------------------------------
# aaf_int1.tcl          Layout of the first leapfrog integrator
# ----------------------------------------------------------------------------

# Coordinates are in um. The integrating array has its lower left corner at
# the origin, the bank switches sit to its left and the op-amp below it.

# ---------------------------------------------------------------- sizes
# Banks, from aaf_intbank and aaf_bank
set int_unit      27.2361
set cc_unit       10.5366

# ---------------------------------------------------------------- drawing helpers

proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc paint_rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal and vertical wires, given by centre line and width
proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via with the metal on both sides grown past Magic's enclosure rules
array set via_layers {
    mcon {locali metal1 0.17 0.29 0.29}
    via1 {metal1 metal2 0.26 0.38 0.38}
    via2 {metal2 metal3 0.28 0.38 0.50}
    via3 {metal3 metal4 0.32 0.50 0.50}
    via4 {metal4 metal5 1.18 1.30 1.60}
}
proc put_via {kind x y} {
    global via_layers
    lassign $via_layers($kind) lower upper cut lower_pad upper_pad
    paint_square $lower $x $y $lower_pad
    paint_square $upper $x $y $upper_pad
    paint_square $kind $x $y $cut
}
proc via_stack {from to x y} {
    set kinds {mcon via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        put_via [lindex $kinds $level] $x $y
    }
}

proc label_port {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}

# Kit device with the lower left corner of its outline at (x, y). The
# outline (the guard ring's centre line for a MOSFET) is kept in dev().
proc place_device {name type x y args} {
    global dev
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    lassign [instance list abutment] x1 y1 x2 y2
    set dev($name) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    return $dev($name)
}

# MOSFET terminals, from the generator's finger pitch of l + 0.29
proc place_mos {name type x y w l nf args} {
    global dev mosp
    lassign [place_device $name $type $x $y w $w l $l nf $nf {*}$args] x1 y1 x2 y2
    set mosp($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $w $l $nf \
                         [expr {($y2 - $y1 - $w) / 2.0 - 0.51}]]
}
proc strip_x {name index} {
    global mosp
    lassign $mosp($name) cx cy w l nf
    return [expr {$cx + ($index - $nf / 2.0) * ($l + 0.29)}]
}
proc centre_y {name} { global mosp; return [lindex $mosp($name) 1] }
proc gate_y {name side} {
    global mosp
    lassign $mosp($name) cx cy w l nf offset
    set reach [expr {$w / 2.0 + $offset}]
    return [expr {$side eq "n" ? $cy + $reach : $cy - $reach}]
}

# Via1 on a source or drain strip, with its metal grown to one side
proc strip_via {name index y side} {
    set x [strip_x $name $index]
    set centre [expr {$side eq "w" ? $x - 0.075 : $x + 0.075}]
    put_via via1 $centre $y
    return $centre
}

# ---------------------------------------------------------------- drawing
# Generated cells left from an earlier run would be read back instead of
# drawn anew, so the folder is cleared first.
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag *.gds *.ext] { file delete $stale }
load aaf_int1 -force
drc off
box 0 0 0 0

# ---------------------------------------------------------------- bank switches
# One bank's two inverters, three series gates (top to unitN) and three
# shorting gates (unitN to bot) in eight columns, NMOS below and PMOS above.
# Gate buses run between the rows and the bank buses above the PMOS row.

set column_step   3.6
set riser_offset  1.2
set pmos_top      24.26
array set gate_bus {selb_n 7.85 sel_n 8.75 rng 9.65 sel_p 10.55 selb_p 11.45}
array set bank_bus {bot 1.25 top 2.15 unit3 3.55 unit2 4.45 unit1 5.35}

set switch_columns {
    {inv1  pfet_01v8     1  0.15 rng  nfet_01v8     0.5 0.15 rng  sel   vdd}
    {inv2  pfet_01v8     1  0.15 sel  nfet_01v8     0.5 0.15 sel  selb  vdd}
    {s1    pfet_01v8_lvt 10 0.35 selb nfet_01v8_lvt 5   0.15 sel  unit1 top}
    {d1    pfet_01v8_lvt 2  0.35 sel  nfet_01v8_lvt 1   0.15 selb unit1 bot}
    {s2    pfet_01v8_lvt 10 0.35 selb nfet_01v8_lvt 5   0.15 sel  unit2 top}
    {d2    pfet_01v8_lvt 2  0.35 sel  nfet_01v8_lvt 1   0.15 selb unit2 bot}
    {s3    pfet_01v8_lvt 10 0.35 selb nfet_01v8_lvt 5   0.15 sel  unit3 top}
    {d3    pfet_01v8_lvt 2  0.35 sel  nfet_01v8_lvt 1   0.15 selb unit3 bot}
}

proc switch_block {bank x0 y0 bus_east} {
    global column_step riser_offset pmos_top gate_bus bank_bus switch_columns
    set vdd_y [expr {$y0 + $pmos_top}]
    set east  [expr {$x0 + [llength $switch_columns] * $column_step}]

    set column 0
    foreach entry $switch_columns {
        lassign $entry role ptype pw pl pgate ntype nw nl ngate left right
        set cx [expr {$x0 + ($column + 0.5) * $column_step}]
        set inverter [expr {$right eq "vdd"}]

        # devices
        set pname ${bank}_${role}p
        set nname ${bank}_${role}n
        set ph [expr {$pw + 1.66}]
        set nh [expr {$nw + 1.57}]
        place_mos $nname $ntype [expr {$cx - 0.79}] $y0 $nw $nl 1 viagb 100
        set pwidth [expr {$pl > 0.2 ? 1.78 : 1.58}]
        place_mos $pname $ptype [expr {$cx - $pwidth / 2.0}] [expr {$vdd_y - $ph}] $pw $pl 1 viagt 100

        # The unused gate contact next to the rail is too small on its own.
        set y [gate_y $pname n]
        paint_rect metal1 [expr {$cx - 0.145}] [expr {$y - 0.115}] [expr {$cx + 0.145}] [expr {$y + 0.185}]
        set y [gate_y $nname s]
        paint_rect metal1 [expr {$cx - 0.145}] [expr {$y - 0.185}] [expr {$cx + 0.145}] [expr {$y + 0.115}]

        # gates to their buses
        foreach {name gate side} [list $pname $pgate s $nname $ngate n] {
            set bus_y [expr {$y0 + $gate_bus([expr {$gate eq "rng" ? "rng" : "${gate}_[string index $name end]"}])}]
            vwire metal1 $cx [gate_y $name $side] $bus_y 0.3
            via_stack 1 3 $cx $bus_y
        }

        # sources and drains
        set left_x  [expr {$cx - $riser_offset}]
        set right_x [expr {$cx + $riser_offset}]
        foreach name [list $nname $pname] {
            set y [centre_y $name]
            hwire metal2 $y $left_x [strip_via $name 0 $y w] 0.38
            if {$inverter} {
                lassign [set ::dev($name)] dx1 dy1 dx2 dy2
                hwire locali $y [strip_x $name 1] $dx2 0.17
            } else {
                hwire metal2 $y [strip_via $name 1 $y e] $right_x 0.38
            }
        }
        set low  [centre_y $nname]
        if {$inverter} {
            vwire metal2 $left_x [expr {$low - 0.19}] [expr {[centre_y $pname] + 0.19}] 0.3
            put_via via2 $left_x [expr {$y0 + $gate_bus(${left}_n)}]
            put_via via2 $left_x [expr {$y0 + $gate_bus(${left}_p)}]
        } else {
            foreach {x net} [list $left_x $left $right_x $right] {
                set bus_y [expr {$vdd_y + $bank_bus($net)}]
                vwire metal2 $x [expr {$low - 0.19}] [expr {$bus_y + 0.19}] 0.3
                put_via via2 $x $bus_y
            }
        }
        incr column
    }

    # rails, well and buses
    hwire metal1 $y0    $x0 $east 0.3
    hwire metal1 $vdd_y $x0 $east 0.3
    paint_rect nwell [expr {$x0 + 0.4}] [expr {$vdd_y - 11.96}] [expr {$east - 0.4}] [expr {$vdd_y + 0.3}]
    foreach {net offset} [array get gate_bus] {
        hwire metal3 [expr {$y0 + $offset}] $x0 $east 0.5
    }
    foreach {net offset} [array get bank_bus] {
        hwire metal3 [expr {$vdd_y + $offset}] $x0 [expr {max($east, [dict get $bus_east $net])}] 0.5
    }
}

# ---------------------------------------------------------------- integrating array
# Ten columns by six rows with a ring of dummy units. Rows 1 and 4 hold the
# p bank (bottom plates on outp), rows 2 and 3 the n bank. Groups 0 to 3 are
# the fixed group and unit1 to unit3, and each group's four units lie in
# point-symmetric pairs, so every centroid falls on the array's centre.

set side          [expr {round($int_unit * 100) / 100.0}]
set plate         [expr {$side + 0.4}]
set plate_width   [expr {$side + 1.86}]
set column_pitch  30.5
set channels      {10 7 10 7 10}
set row_y(0) 0.0
for {set row 0} {$row < 5} {incr row} {
    set row_y([expr {$row + 1}]) [expr {$row_y($row) + $plate + [lindex $channels $row]}]
}
set array_east    [expr {9 * $column_pitch + $plate_width}]
set array_north   [expr {$row_y(5) + $plate}]

array set row_groups {
    1 {0 1 2 3 0 1 2 3}
    2 {2 3 0 1 2 3 0 1}
    3 {1 0 3 2 1 0 3 2}
    4 {3 2 1 0 3 2 1 0}
}
array set row_side  {1 p 2 n 3 n 4 p}
array set row_stub  {1 -5 2 5 3 -5 4 5}

# Unit leads run in the outer channels and the virtual-ground leads in the
# two between the p and n rows, so the two never share a channel.
proc channel_floor {row} { global row_y plate; return [expr {$row_y($row) + $plate}] }
array set track_y [list \
    1,unit1 [expr {[channel_floor 0] + 8.2}] 1,unit2 [expr {[channel_floor 0] + 5.0}] \
    1,unit3 [expr {[channel_floor 0] + 1.8}] 1,top   [expr {[channel_floor 1] + 1.9}] \
    2,unit1 [expr {[channel_floor 2] + 1.8}] 2,unit2 [expr {[channel_floor 2] + 5.0}] \
    2,unit3 [expr {[channel_floor 2] + 8.2}] 2,top   [expr {[channel_floor 1] + 5.1}] \
    3,unit1 [expr {[channel_floor 2] + 1.8}] 3,unit2 [expr {[channel_floor 2] + 5.0}] \
    3,unit3 [expr {[channel_floor 2] + 8.2}] 3,top   [expr {[channel_floor 3] + 1.9}] \
    4,unit1 [expr {[channel_floor 4] + 1.8}] 4,unit2 [expr {[channel_floor 4] + 5.0}] \
    4,unit3 [expr {[channel_floor 4] + 8.2}] 4,top   [expr {[channel_floor 3] + 5.1}] ]

set group_net {top unit1 unit2 unit3}
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set x [expr {$column * $column_pitch}]
        set y $row_y($row)
        place_device int_${row}_$column cap_mim_m3_1 $x $y w $int_unit l $int_unit
        if {$column < 9} {
            paint_rect metal3 [expr {$x + $plate_width}] $y [expr {$x + $column_pitch}] [expr {$y + $plate}]
        }
        set dummy [expr {$row == 0 || $row == 5 || $column == 0 || $column == 9}]
        if {$dummy} {
            # top plate onto the bottom plate's metal4 edge
            paint_rect metal4 [expr {$x + $side - 0.3}] [expr {$y + 1}] [expr {$x + $side + 1.5}] [expr {$y + $side - 0.6}]
            continue
        }
        set net [lindex $group_net [lindex $row_groups($row) [expr {$column - 1}]]]
        set stub_x [expr {$x + 0.2 + $side / 2.0 + $row_stub($row)}]
        set lead_y $track_y($row,$net)
        if {$lead_y < $y} {
            vwire metal4 $stub_x [expr {$lead_y - 0.8}] [expr {$y + 1.5}] 2.0
        } else {
            vwire metal4 $stub_x [expr {$y + $side - 1.5}] [expr {$lead_y + 0.8}] 2.0
        }
        put_via via4 $stub_x $lead_y
        set key $row_side($row),$net,$lead_y
        if {![info exists track_east($key)] || $track_east($key) < $stub_x} {
            set track_east($key) $stub_x
        }
    }
}

# Bottom plates: outn joins rows 2 and 3 across the channel under the last
# column, outp joins rows 1 and 4 by a bar east of the array.
set x [expr {9 * $column_pitch}]
paint_rect metal3 [expr {$x - 1.4}] [channel_floor 2] [expr {$x + $plate_width}] $row_y(3)
set bar_x [expr {$array_east + 1.4}]
foreach row {1 4} {
    paint_rect metal3 $array_east $row_y($row) [expr {$bar_x + 2.5}] [expr {$row_y($row) + $plate}]
}
paint_rect metal3 $bar_x $row_y(1) [expr {$bar_x + 2.5}] [channel_floor 4]

# ---------------------------------------------------------------- bank placement
# Lead columns west of the array: p unit leads nearest, then the two
# virtual grounds, then the n unit leads, which drop to their bank's buses.

set lead_x(p,unit1) -3
set lead_x(p,unit2) -7
set lead_x(p,unit3) -11
set lead_x(p,top)   -15
set lead_x(n,top)   -19
set lead_x(n,unit1) -23
set lead_x(n,unit2) -26
set lead_x(n,unit3) -29
set bank_x        -90
set strap_vdd     -93
set strap_vss     -96.5
set strap_rng     -99.5

# bank, side of its nets, y of its vss rail
set bank_rows {
    ccp  n   6
    intn n  60
    intp p 120.5
    ccn  p 155
}

foreach {bank side y0} $bank_rows {
    set vdd_y [expr {$y0 + $pmos_top}]
    set bank_y($bank) $y0
    if {[string match int* $bank]} {
        set east [dict create bot 0.5 top $lead_x($side,top) \
                      unit1 $lead_x($side,unit1) unit2 $lead_x($side,unit2) unit3 $lead_x($side,unit3)]
    } else {
        set cc_side   [expr {round($cc_unit * 100) / 100.0}]
        set cc_step   14
        set cc_y      [expr {$vdd_y + 7}]
        set east [dict create bot [expr {$bank_x + $cc_side + 2.0}] top $lead_x($side,top)]
        foreach index {1 2 3} {
            dict set east unit$index [expr {$bank_x + $index * $cc_step + $cc_side / 2.0 + 1.0}]
        }
    }
    switch_block $bank $bank_x $y0 $east

    # leads to the array
    foreach net {top unit1 unit2 unit3} {
        set bus_y [expr {$vdd_y + $bank_bus($net)}]
        set reach($side,$net,$bank) $bus_y
        if {[string match int* $bank] || $net eq "top"} {
            put_via via3 $lead_x($side,$net) $bus_y
        }
    }

    # coupling units above the buses
    if {[string match cc* $bank]} {
        for {set index 0} {$index < 4} {incr index} {
            set x [expr {$bank_x + $index * $cc_step}]
            place_device ${bank}_c$index cap_mim_m3_1 $x $cc_y w $cc_unit l $cc_unit
            if {$index < 3} {
                paint_rect metal3 [expr {$x + $cc_side + 1.86}] $cc_y [expr {$x + $cc_step}] [expr {$cc_y + $cc_side + 0.4}]
            }
            set net [lindex $group_net $index]
            set stub_x [expr {$x + 0.2 + $cc_side / 2.0}]
            set bus_y [expr {$vdd_y + $bank_bus($net)}]
            vwire metal4 $stub_x [expr {$bus_y - 0.25}] [expr {$cc_y + 1.5}] 1.2
            put_via via3 $stub_x $bus_y
        }
        set edge_x [expr {$bank_x + $cc_side + 1.6}]
        set bus_y [expr {$vdd_y + $bank_bus(bot)}]
        vwire metal4 $edge_x [expr {$bus_y - 0.25}] [expr {$cc_y + 2.0}] 0.5
        put_via via3 $edge_x $bus_y
    }

    # supplies and range select
    hwire metal1 $y0    $strap_vss $bank_x 0.3
    hwire metal1 $vdd_y $strap_vdd $bank_x 0.3
    put_via via1 $strap_vss $y0
    put_via via1 $strap_vdd $vdd_y
    set rng_y [expr {$y0 + $gate_bus(rng)}]
    hwire metal3 $rng_y $strap_rng $bank_x 0.5
    put_via via2 $strap_rng $rng_y
}


# ---------------------------------------------------------------- array leads
foreach key [array names track_east] {
    lassign [split $key ,] side net y
    set west $lead_x($side,$net)
    hwire metal5 $y $west [expr {$track_east($key) + 1.0}] 1.6
    put_via via4 $west $y
    lappend reach($side,$net,array) $y
}
foreach key [array names lead_x] {
    set ends {}
    foreach found [array names reach $key,*] { lappend ends {*}$reach($found) }
    set ends [lsort -real $ends]
    vwire metal4 $lead_x($key) [expr {[lindex $ends 0] - 0.8}] [expr {[lindex $ends end] + 0.8}] 1.2
}

# dummy rows to vss
foreach y [list 1.0 [expr {$array_north - 1.0}]] {
    hwire metal3 $y $strap_vss 0.5 2.0
    put_via via2 $strap_vss $y
}
vwire metal2 $strap_vdd -20 $array_north 2.0
vwire metal2 $strap_vss -20 $array_north 2.0
vwire metal2 $strap_rng -20 $array_north 0.5

# ---------------------------------------------------------------- ports
set cc_first_gap [expr {$bank_x + $cc_side + 2.5}]
label_port vdd  metal2 $strap_vdd $array_north
label_port vss  metal2 $strap_vss $array_north
label_port rng  metal2 $strap_rng $array_north
label_port vgp  metal4 $lead_x(n,top) $track_y(2,top)
label_port vgm  metal4 $lead_x(p,top) $track_y(1,top)
label_port outp metal3 [expr {$bar_x + 1.25}] [expr {$array_north / 2.0}]
label_port outn metal3 [expr {9 * $column_pitch + 10}] [expr {[channel_floor 2] + 5}]
label_port cpp  metal3 $cc_first_gap [expr {$bank_y(ccp) + $pmos_top + 12}]
label_port cpn  metal3 $cc_first_gap [expr {$bank_y(ccn) + $pmos_top + 12}]

# ---------------------------------------------------------------- output
foreach n {ccp_inv1n ccp_inv1p ccp_s1n ccp_s1p} { puts "MOSP $n $mosp($n) $dev($n)" }
select top cell
drc on
drc check
drc catchup
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
    foreach b [lrange $boxes 0 40] { puts "    [lmap v $b {expr {$v / 200.0}}]" }
}
writeall force
gds write aaf_int1.gds
quit -noprompt
