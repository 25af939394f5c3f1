# ----------------------------------------------------------------------------
# aaf_int1.tcl          Layout of the first leapfrog integrator
# ----------------------------------------------------------------------------

# Coordinates are in um. The integrating array has its lower left corner at
# the origin, the bank switches sit to its left and the op-amp below it.

# ---------------------------------------------------------------- sizes
# Banks, from aaf_intbank and the derivation's aaf_cc13
set int_unit      27.2361
set cc_unit       10.5366

# Bank switch widths: series PMOS, series NMOS, shorting PMOS, shorting NMOS.
# A Cc13 unit is 26 times smaller than an integrating group, so its series
# gate is narrowed to 12 kOhm at slow_cold, which still settles the unit in
# 3 ns, and its off strips and diffusion couple less into vgp and vgm.
set int_switch_widths {10  5  2  1}
set cc_switch_widths  {2   1  1  0.5}

# Op-amp, from aaf_ota: kit device, total width, length and fingers
array set ota_size {
    input       {nfet_01v8      192   1     8}
    tail        {nfet_01v8      48    1.5   2}
    sink        {nfet_01v8      192   1.5   8}
    bias        {nfet_01v8      24    1.5   1}
    cmpair      {nfet_01v8      192   1     8}
    cmtail      {nfet_01v8      48    1.5   2}
    null        {nfet_01v8      20    0.5   2}
    nulldiode   {nfet_01v8      8     0.5   1}
    nullsink    {nfet_01v8      48    1.5   2}
    kicksink    {nfet_01v8      36    1.5   1}
    aid         {nfet_01v8      0.42  4     1}
    pdinvn      {nfet_01v8      0.5   0.15  1}
    pdn         {nfet_01v8      1     0.15  1}
    load        {pfet_01v8      20    2.5   2}
    diode       {pfet_01v8      20    2.5   2}
    kicksource  {pfet_01v8      20    2.5   2}
    nullsource  {pfet_01v8      20    2.5   2}
    replica     {pfet_01v8      7.5   0.35  1}
    out         {pfet_01v8      60    0.35  8}
    pdp         {pfet_01v8      1     0.15  1}
}
set rsense_length  100
set rsense_units   5
set comp_side      26
set sense_side     16

# ---------------------------------------------------------------- drawing helpers
# The kit's generators call Magic commands such as snap and move, so no
# helper below may take the name of one.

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

# Substrate tap ring on vss, drawn as four sides
proc tap_ring {x1 y1 x2 y2} {
    foreach {xa ya xb yb} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        foreach {layer grow} {psubdiff 0.3 psubdiffcont 0.085 locali 0.165 mcon 0.085 metal1 0.165} {
            paint_rect $layer [expr {$xa - $grow}] [expr {$ya - $grow}] [expr {$xb + $grow}] [expr {$yb + $grow}]
        }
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
    global dev mos_geometry
    lassign [place_device $name $type $x $y w $w l $l nf $nf {*}$args] x1 y1 x2 y2
    set mos_geometry($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $w $l $nf \
                         [expr {($y2 - $y1 - $w) / 2.0 - 0.51}]]
}
proc strip_x {name index} {
    global mos_geometry
    lassign $mos_geometry($name) cx cy w l nf
    return [expr {$cx + ($index - $nf / 2.0) * ($l + 0.29)}]
}
proc centre_y {name} { global mos_geometry; return [lindex $mos_geometry($name) 1] }
proc gate_y {name side} {
    global mos_geometry
    lassign $mos_geometry($name) cx cy w l nf offset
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
# Gate buses run between the rows and the bank buses above the PMOS row,
# where a vss bus keeps the top bus apart from the bottom-plate and unit
# buses.

set column_step   3.6
set riser_offset  1.2
set pmos_top      24.26
array set gate_bus {selb_n 7.85 sel_n 8.75 rng 9.65 sel_p 10.55 selb_p 11.45}
array set bank_bus {top 1.25 shield 2.15 bot 3.05 unit3 3.95 unit2 4.85 unit1 5.75}

# Columns of one bank, from its switch widths
proc switch_columns {series_p series_n short_p short_n} {
    set columns [list \
        [list inv1 pfet_01v8 1 0.15 rng  nfet_01v8 0.5 0.15 rng  sel  vdd] \
        [list inv2 pfet_01v8 1 0.15 sel  nfet_01v8 0.5 0.15 sel  selb vdd]]
    foreach index {1 2 3} {
        lappend columns \
            [list s$index pfet_01v8_lvt $series_p 0.35 selb nfet_01v8_lvt $series_n 0.15 sel  unit$index top] \
            [list d$index pfet_01v8_lvt $short_p  0.35 sel  nfet_01v8_lvt $short_n  0.15 selb unit$index bot]
    }
    return $columns
}
set int_switches [switch_columns {*}$int_switch_widths]
set cc_switches  [switch_columns {*}$cc_switch_widths]

# A vss shield on metal2 runs between each top riser and the unit riser of
# the next column, and joins the vss bus. An off unit sits at the bank's
# bottom plate, so whatever it couples into the top net adds to the bank in
# the 40 kHz range alone.
proc switch_block {bank x0 y0 bus_east switch_columns} {
    global column_step riser_offset pmos_top gate_bus bank_bus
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
        if {$right eq "top"} {
            set shield_x [expr {$cx + $column_step / 2.0}]
            vwire metal2 $shield_x [expr {$y0 - 0.19}] [expr {$vdd_y + $bank_bus(unit1) + 0.6}] 0.3
            put_via via1 $shield_x $y0
            put_via via2 $shield_x [expr {$vdd_y + $bank_bus(shield)}]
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
        set cc_y      [expr {$vdd_y + 7.4}]
        set east [dict create bot [expr {$bank_x + $cc_side + 2.0}] top $lead_x($side,top)]
        foreach index {1 2 3} {
            dict set east unit$index [expr {$bank_x + $index * $cc_step + $cc_side / 2.0 + 1.0}]
        }
    }
    dict set east shield [dict get $east top]
    switch_block $bank $bank_x $y0 $east [expr {[string match int* $bank] ? $int_switches : $cc_switches}]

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
vwire metal2 $strap_vdd -15 $array_north 2.0
vwire metal2 $strap_vss 0 $array_north 2.0
vwire metal2 $strap_rng 5 $array_north 0.5

# ---------------------------------------------------------------- op-amp rows
# Four rows with routing channels between them. A row's rail (the ring side
# of each device) lies on one edge and its gates face its channel. Matched
# devices are drawn as halves with dummies at the ends of their group: the
# input pair is a common-centroid quad over rows n2 and n3, and the loads
# and the CMFB pair are interdigitated. A half keeps the finger width of the
# whole, because the kit picks its model bin by finger width, so the CMFB
# diode loads are split into single fingers.

set ota_x         75
set device_gap    2.4
set track_step    0.8

# name       size        share  gate    drain        source   drain to  source to
set ota_rows(n1) {
    {aidp       aid         whole  kick    drivep       vss      a  rail}
    {kicksink   kicksink    whole  ib      kick         vss      a  rail}
    {sinkp      sink        whole  ib      oap          vss      a  rail}
    {bias       bias        whole  ib      ib           vss      a  rail}
    {tail       tail        whole  ib      tail         vss      a  rail}
    {cmtail     cmtail      whole  ib      cmtail       vss      a  rail}
    {nullsink   nullsink    whole  ib      rep          vss      a  rail}
    {sinkn      sink        whole  ib      oan          vss      a  rail}
    {aidn       aid         whole  kick    driven       vss      a  rail}
    {pdinvn     pdinvn      whole  pd      pdb          vss      a  rail}
    {pdbias     pdn         whole  pd      ib           vss      a  rail}
    {pdkick     pdn         whole  pd      kick         vss      a  rail}
    {pdnull     pdn         whole  pd      zgate        vss      a  rail}
}
set ota_rows(n2) {
    {inpdum1    input       dummy}
    {inpa       input       half   ainp    drivep       tail     b  b}
    {inna       input       half   ainn    driven       tail     b  b}
    {inpdum2    input       dummy}
    2
    {cmdum1     cmpair      dummy}
    {cmsensea   cmpair      half   sense   cmgate       cmtail   b  a}
    {cmrefa     cmpair      half   vcm     cmref        cmtail   b  a}
    {cmrefb     cmpair      half   vcm     cmref        cmtail   b  a}
    {cmsenseb   cmpair      half   sense   cmgate       cmtail   b  a}
    {cmdum2     cmpair      dummy}
    2
    {nullp      null        whole  zgate   drivep       zerop    b  b}
    {nulln      null        whole  zgate   driven       zeron    b  b}
    {nulldiode  nulldiode   whole  zgate   zgate        rep      b  a}
}
set ota_rows(n3) {
    {inndum1    input       dummy}
    {innb       input       half   ainn    driven       tail     b  b}
    {inpb       input       half   ainp    drivep       tail     b  b}
    {inndum2    input       dummy}
}
set ota_rows(p1) {
    {loaddum1   load        dummy}
    {loadpa     load        half   cmgate  drivep       vdd      c  rail}
    {loadna     load        half   cmgate  driven       vdd      c  rail}
    {loadnb     load        half   cmgate  driven       vdd      c  rail}
    {loadpb     load        half   cmgate  drivep       vdd      c  rail}
    {loaddum2   load        dummy}
    2
    {diodedum1  diode       dummy}
    {diodega    diode       half   cmgate  cmgate       vdd      c  rail}
    {diodera    diode       half   cmref   cmref        vdd      c  rail}
    {dioderb    diode       half   cmref   cmref        vdd      c  rail}
    {diodegb    diode       half   cmgate  cmgate       vdd      c  rail}
    {diodedum2  diode       dummy}
    2
    {kicksource kicksource  whole  cmref   kick         vdd      c  rail}
    {nullsource nullsource  whole  cmref   zgate        vdd      c  rail}
    {replica    replica     whole  rep     rep          vdd      c  rail}
    {pdinvp     pdp         whole  pd      pdb          vdd      c  rail}
    {pdgate     pdp         whole  pdb     cmgate       vdd      c  rail}
    {pdref      pdp         whole  pdb     cmref        vdd      c  rail}
    {pddrivep   pdp         whole  pdb     drivep       vdd      c  rail}
    {pddriven   pdp         whole  pdb     driven       vdd      c  rail}
    {outp       out         whole  drivep  oap          vdd      c  rail}
    {outn       out         whole  driven  oan          vdd      c  rail}
}

# Channel nets, top track first. Only cmtail and rep come down into channel
# a from n2, so they take its top tracks and no riser from n1 can cross one
# from n2.
array set channel_nets {
    c {cmgate cmref pdb pd drivep driven kick oap oan zgate rep}
    b {ainp ainn tail drivep driven zgate zerop zeron sense vcm cmgate cmref}
    a {cmtail rep ib kick pd pdb tail drivep driven oap oan zgate}
}

# rail on the bottom edge, channel (p1 on vdd, the rest on vss)
array set row_bottom  {p1 0  n3 0  n2 1  n1 1}
array set row_channel {p1 c  n3 b  n2 b  n1 a}

# Rows and channels are stacked down from the p1 rail. A row is as tall as
# its widest finger, and a channel keeps 1 um above its first track and
# 1.4 um below its last.
proc row_height {row} {
    global ota_rows ota_size
    set height 0
    foreach entry $ota_rows($row) {
        if {[llength $entry] == 1} continue
        lassign $ota_size([lindex $entry 1]) type width length fingers
        set frame [expr {[string match p* $type] ? 1.66 : 1.57}]
        set height [expr {max($height, double($width) / $fingers + $frame)}]
    }
    return $height
}
proc place_channel {channel first} {
    global channel_nets track_at track_step
    set y $first
    foreach net $channel_nets($channel) {
        set track_at($channel,$net) $y
        set y [expr {$y - $track_step}]
    }
    return [expr {$y + $track_step - 1.4}]
}
set row_rail(p1) -14.0
set row_rail(n3) [place_channel c [expr {$row_rail(p1) - [row_height p1] - 1.0}]]
set floor_b      [place_channel b [expr {$row_rail(n3) - [row_height n3] - 1.0}]]
set row_rail(n2) [expr {$floor_b - [row_height n2]}]
set floor_a      [place_channel a [expr {$row_rail(n2) - 1.0}]]
set row_rail(n1) [expr {$floor_a - [row_height n1]}]

proc track {channel net x} {
    global track_at track_span
    lappend track_span($channel,$net) $x
    return $track_at($channel,$net)
}

# Device piece, with its outline's west edge at x. Share is whole, half or
# dummy. Sources and drains go to the row's rail or to a channel.
proc ota_piece {row name key share x {gate ""} {drain ""} {source ""} {drain_to ""} {source_to ""}} {
    global ota_size row_rail row_bottom row_channel dev
    lassign $ota_size($key) type width length fingers
    if {$share eq "half"} {
        set width [expr {$width / 2.0}]
        if {$fingers > 1} {set fingers [expr {$fingers / 2}]}
    } elseif {$share eq "dummy"} {
        set width [expr {double($width) / $fingers}]
        set fingers 1
    }
    set finger [expr {double($width) / $fingers}]
    set height [expr {$finger + ([string match p* $type] ? 1.66 : 1.57)}]
    set bottom $row_bottom($row)
    set y [expr {$bottom ? $row_rail($row) : $row_rail($row) - $height}]
    place_mos $name $type $x $y $finger $length $fingers [expr {$bottom ? "viagb" : "viagt"}] 100
    lassign $dev($name) x1 y1 x2 y2
    if {$share eq "dummy"} {
        # every terminal onto the ring, so the dummy is shorted
        paint_rect locali $x1 $y1 $x2 $y2
        return $x2
    }

    # gate contacts joined on both sides, the channel side led to its track
    set pitch [expr {$length + 0.29}]
    set first [expr {[strip_x $name 0] + $pitch / 2.0}]
    set last  [expr {[strip_x $name $fingers] - $pitch / 2.0}]
    set top    [gate_y $name n]
    set lower  [gate_y $name s]
    paint_rect metal1 [expr {$first - 0.145}] [expr {$top - 0.115}] [expr {$last + 0.145}] [expr {$top + 0.185}]
    paint_rect metal1 [expr {$first - 0.145}] [expr {$lower - 0.185}] [expr {$last + 0.145}] [expr {$lower + 0.115}]
    set channel $row_channel($row)
    set gate_x [expr {$bottom ? $first : $last}]
    set target_y [track $channel $gate $gate_x]
    vwire metal1 $gate_x [expr {$bottom ? $top : $lower}] $target_y 0.3
    put_via via1 $gate_x $target_y

    set centre [centre_y $name]
    set rail_y $row_rail($row)
    set outward [expr {$bottom ? -0.1 : 0.1}]
    foreach {net to parity} [list $source $source_to 0 $drain $drain_to 1] {
        if {$to eq ""} {set to $channel}
        if {$fingers == 1} {
            # single finger: source west, drain east, both led sideways
            set riser [expr {$parity ? $x2 + 0.6 : $x1 - 0.6}]
            set y $centre
            hwire metal2 $y [strip_via $name $parity $y [expr {$parity ? "e" : "w"}]] $riser 0.38
            set points [list $riser]
        } else {
            set reach [expr {$finger / 2.0 - 0.3}]
            set rail_side [expr {$parity == 0}]
            set y [expr {($rail_side == $bottom) ? $centre - $reach : $centre + $reach}]
            set points {}
            for {set index $parity} {$index <= $fingers} {incr index 2} {
                set strip [strip_x $name $index]
                put_via via1 $strip $y
                lappend points $strip
            }
            hwire metal2 $y [lindex $points 0] [lindex $points end] 0.38
            if {$to ne "rail"} {
                set points [list [lindex $points [expr {$bottom ? 0 : "end"}]]]
            }
        }
        foreach point $points {
            if {$to eq "rail"} {
                vwire metal2 $point $y [expr {$rail_y + $outward}] 0.3
                put_via via1 $point [expr {$rail_y + $outward}]
            } else {
                set target_y [track $to $net $point]
                vwire metal3 $point $y $target_y 0.3
                put_via via2 $point $y
                put_via via2 $point $target_y
            }
        }
    }
    return $x2
}

# Row of pieces placed west to east; an entry of a number is extra space
proc ota_row {row x entries} {
    global device_gap row_east
    foreach entry $entries {
        if {[llength $entry] == 1} {
            set x [expr {$x + $entry}]
            continue
        }
        set x [expr {[ota_piece $row [lindex $entry 0] [lindex $entry 1] [lindex $entry 2] $x \
                          {*}[lrange $entry 3 end]] + $device_gap}]
    }
    set row_east($row) $x
}

foreach row {n1 n2 n3 p1} {
    ota_row $row $ota_x $ota_rows($row)
}

# ---------------------------------------------------------------- op-amp crossings
# Nets used in two channels meet on metal4 in a strip east of the rows.

set zone_x [expr {max($row_east(n1), $row_east(n2), $row_east(p1)) + 1.0}]
set crossing_nets {tail drivep driven kick pd pdb oap oan cmgate cmref zgate rep}
set index 0
foreach net $crossing_nets {
    set x [expr {$zone_x + 1.6 * $index}]
    set ends {}
    foreach channel {a b c} {
        if {[info exists track_span($channel,$net)]} {
            set y [track $channel $net $x]
            via_stack 2 4 $x $y
            lappend ends $y
        }
    }
    set ends [lsort -real $ends]
    vwire metal4 $x [expr {[lindex $ends 0] - 0.25}] [expr {[lindex $ends end] + 0.25}] 1.0
    incr index
}

# ---------------------------------------------------------------- op-amp passives
# Sense resistors as two arrays of units joined end to end, then a strip of
# leads, then the MIM column. The leads meet each MIM from the west, away
# from its bottom plate's metal4 edge, and the second unit of each
# compensation pair takes its top plate over the north edge of the first.

set passive_x [expr {$zone_x + 1.6 * [llength $crossing_nets] + 2.0}]
set passive_y $row_rail(n1)
set lead_step 1.6

proc resistor_end {name unit end} {
    global dev
    lassign $dev($name) x1 y1 x2 y2
    set count [expr {round(($x2 - $x1 - 0.66) / 0.83)}]
    set x [expr {($x1 + $x2) / 2.0 + ($unit - ($count - 1) / 2.0) * 0.83}]
    set offset [expr {($y2 - $y1) / 2.0 - 1.645}]
    set y [expr {($y1 + $y2) / 2.0 + ($end eq "top" ? $offset : -$offset)}]
    return [list $x $y]
}

foreach {name x} [list rsensep $passive_x rsensen [expr {$passive_x + 7}]] {
    place_device $name res_high_po_0p35 $x $passive_y l $rsense_length nx $rsense_units viagb 100
    for {set unit 0} {$unit < $rsense_units - 1} {incr unit} {
        set end [expr {$unit % 2 ? "bottom" : "top"}]
        lassign [resistor_end $name $unit $end] xa y
        lassign [resistor_end $name [expr {$unit + 1}] $end] xb y
        paint_rect metal1 [expr {$xa - 0.125}] [expr {$y - 0.4}] [expr {$xb + 0.125}] [expr {$y + 0.4}]
    }
}

set mim_x [expr {$passive_x + 26}]
set mim_y $passive_y
foreach {name side} {ccp comp_side ccn comp_side csensep sense_side csensen sense_side} {
    set size [set $side]
    place_device $name cap_mim_m3_1 $mim_x $mim_y w $size l $size
    set mim_bottom($name) $mim_y
    if {$side eq "comp_side"} {
        set second_x [expr {$mim_x + $size + 3.0}]
        place_device ${name}2 cap_mim_m3_1 $second_x $mim_y w $size l $size
        paint_rect metal3 [expr {$mim_x + $size + 1.86}] $mim_y $second_x [expr {$mim_y + $size + 0.4}]
        set bridge_y [expr {$mim_y + $size + 1.4}]
        foreach x [list [expr {$mim_x + $size / 2.0}] [expr {$second_x + $size / 2.0}]] {
            vwire metal4 $x [expr {$mim_y + $size - 1.0}] [expr {$bridge_y + 0.4}] 0.8
        }
        hwire metal4 $bridge_y [expr {$mim_x + $size / 2.0 - 0.4}] [expr {$second_x + $size / 2.0 + 0.4}] 0.8
    }
    set mim_y [expr {$mim_y + $size + 2.4}]
}

# lead strip between the resistors and the MIMs, west to east
set index 0
foreach net {outp outn oap oan zerop zeron sense} {
    set lead($net) [expr {$passive_x + 14 + $lead_step * $index}]
    incr index
}
proc mim_lead {net name plate height} {
    global lead mim_bottom mim_x
    set y [expr {$mim_bottom($name) + $height}]
    if {$plate eq "bottom"} {
        hwire metal3 $y $lead($net) [expr {$mim_x + 0.6}] 1.0
        put_via via3 $lead($net) $y
    } else {
        hwire metal4 $y $lead($net) [expr {$mim_x + 2.0}] 1.0
    }
    return $y
}
set lead_ends(oap)   [list [mim_lead oap   ccp     bottom 4]]
set lead_ends(zerop) [list [mim_lead zerop ccp     top    18]]
set lead_ends(oan)   [list [mim_lead oan   ccn     bottom 4]]
set lead_ends(zeron) [list [mim_lead zeron ccn     top    18]]
set lead_ends(outp)  [list [mim_lead outp  csensep bottom 13]]
set lead_ends(sense) [list [mim_lead sense csensep top    5]]
set lead_ends(outn)  [list [mim_lead outn  csensen bottom 13]]
lappend lead_ends(sense) [mim_lead sense csensen top 5]

# channel tracks carried east onto the leads
foreach {channel net} {a oap a oan b zerop b zeron b sense} {
    set y [track $channel $net $lead($net)]
    via_stack 2 4 $lead($net) $y
    lappend lead_ends($net) $y
}

# sense resistor ends
lassign [resistor_end rsensep 0 bottom] x y
set senp_y [expr {$y - 0.55}]
put_via via1 $x $senp_y
hwire metal2 $senp_y $x $lead(outp) 0.3
via_stack 2 4 $lead(outp) $senp_y
lappend lead_ends(outp) $senp_y
lassign [resistor_end rsensen 0 bottom] x y
set senn_y [expr {$y + 0.65}]
put_via via1 $x $senn_y
hwire metal2 $senn_y $x $lead(outn) 0.3
via_stack 2 4 $lead(outn) $senn_y
lappend lead_ends(outn) $senn_y
lassign [resistor_end rsensep [expr {$rsense_units - 1}] top] xa y
put_via via1 $xa $y
lassign [resistor_end rsensen [expr {$rsense_units - 1}] top] xb y
put_via via1 $xb $y
hwire metal2 $y $xa $lead(sense) 0.3
via_stack 2 4 $lead(sense) $y
lappend lead_ends(sense) $y

# integrator outputs from the array: outp down its bar, outn over on metal4
set drop_y -8.5
paint_rect metal3 $bar_x [expr {$drop_y - 0.5}] [expr {$bar_x + 2.5}] $row_y(1)
hwire metal3 $drop_y $lead(outp) [expr {$bar_x + 2.5}] 1.0
put_via via3 $lead(outp) $drop_y
lappend lead_ends(outp) $drop_y
set outn_x [expr {$bar_x + 5.0}]
set outn_y [expr {[channel_floor 2] + 5}]
put_via via3 [expr {9 * $column_pitch + 25}] $outn_y
hwire metal4 $outn_y [expr {9 * $column_pitch + 25}] $outn_x 1.0
set drop_n -12.0
vwire metal4 $outn_x $drop_n $outn_y 1.0
put_via via3 $outn_x $drop_n
hwire metal3 $drop_n $lead(outn) $outn_x 1.0
put_via via3 $lead(outn) $drop_n
lappend lead_ends(outn) $drop_n

foreach net [array names lead] {
    set ends [lsort -real $lead_ends($net)]
    vwire metal4 $lead($net) [expr {[lindex $ends 0] - 0.5}] [expr {[lindex $ends end] + 0.5}] 1.0
}

# ---------------------------------------------------------------- op-amp tracks and rails
foreach key [array names track_span] {
    lassign [split $key ,] channel net
    set xs [lsort -real $track_span($key)]
    hwire metal2 $track_at($key) [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] 0.3
}

# rails, n1 carried on under the resistor rings
set vss_x [expr {$ota_x - 3}]
set vdd_x [expr {$ota_x - 5}]
foreach row {n1 n2 n3} {
    set east [expr {$row eq "n1" ? $passive_x + 12 : $row_east($row)}]
    hwire metal1 $row_rail($row) $vss_x $east 0.3
    via_stack 1 3 $vss_x $row_rail($row)
}
vwire metal3 $vss_x $row_rail(n1) $row_rail(n3) 1.0
hwire metal1 $row_rail(p1) $vdd_x [expr {$zone_x + 1.6 * [llength $crossing_nets]}] 0.3
lassign $dev(outn) x1 y1 x2 y2
paint_rect nwell [expr {$ota_x - 0.3}] [expr {$row_rail(p1) - 10.0}] [expr {$x2 + 0.3}] [expr {$row_rail(p1) + 0.3}]
via_stack 1 3 $vdd_x $row_rail(p1)

# guard ring around the op-amp, tied to the n1 rail
set ring_x [expr {$ota_x - 7}]
tap_ring $ring_x [expr {$passive_y - 2}] [expr {$mim_x + 2 * $comp_side + 7}] [expr {$row_rail(p1) + 1.5}]
hwire metal1 $row_rail(n1) $ring_x $vss_x 0.3

# supplies to the straps
vwire metal2 $strap_vss [expr {$row_rail(n1) - 1.0}] 0 2.0
hwire metal3 $row_rail(n1) $strap_vss $vss_x 1.5
put_via via2 $strap_vss $row_rail(n1)
hwire metal3 $row_rail(p1) $strap_vdd $vdd_x 1.5
put_via via2 $strap_vdd $row_rail(p1)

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
foreach {channel net} {a ib a pd b vcm b ainp b ainn a oap a oan} {
    label_port $net metal2 [lindex [lsort -real $track_span($channel,$net)] 0] $track_at($channel,$net)
}

# ---------------------------------------------------------------- output
select top cell
drc on
drc check
drc catchup
puts "drc_count = [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
    foreach b [lrange $boxes 0 4] { puts "    [lmap v $b {expr {$v / 200.0}}]" }
}
writeall force
gds write aaf_int1.gds
quit -noprompt
