# VCO band bank layout

# The p half (tank_p, sp*, gp*, gxp*) lies at x < 0 and the n half is its mirror image.
# Distances called u are measured outward from the centre line.

drc off
snap internal
set out build/layout
file mkdir $out
foreach old [glob -nocomplain $out/*.mag $out/*.ext] {
    file delete $old
}
cd $out
load vco_bank -silent

# Geometry helpers

proc q {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# a rectangle on one side, in u (outward) coordinates; side is -1 for p, +1 for n
proc srect {side layer u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

# both sides at once
proc prect {layer u1 y1 u2 y2} {
    srect -1 $layer $u1 $y1 $u2 $y2
    srect 1 $layer $u1 $y1 $u2 $y2
}

# a straight wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

set metals {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cuts {- via1 via2 via3 via4 via5 via6}

# an n x m via stack centred on (x, y) from metal level a up to level b (1 to 5)
proc stack {x y a b {nx 1} {ny 1}} {
    global metals cuts
    set cw [expr {0.19 * $nx + 0.22 * ($nx - 1) + 0.01}]
    set ch [expr {0.19 * $ny + 0.22 * ($ny - 1) + 0.01}]
    set mw [expr {max($cw + 0.2, 0.4)}]
    set mh [expr {max($ch + 0.2, 0.4)}]
    for {set level $a} {$level <= $b} {incr level} {
        rect [lindex $metals $level] [expr {$x - $mw / 2}] [expr {$y - $mh / 2}] \
            [expr {$x + $mw / 2}] [expr {$y + $mh / 2}]
    }
    for {set level $a} {$level < $b} {incr level} {
        rect [lindex $cuts $level] [expr {$x - $cw / 2}] [expr {$y - $ch / 2}] \
            [expr {$x + $cw / 2}] [expr {$y + $ch / 2}]
    }
}

# a via area inside a metal box, cut box inset so that every side keeps the endcap rule
proc vialayer {level x1 y1 x2 y2} {
    global metals cuts
    rect [lindex $metals $level] $x1 $y1 $x2 $y2
    rect [lindex $metals [expr {$level + 1}]] $x1 $y1 $x2 $y2
    rect [lindex $cuts $level] [expr {min($x1, $x2) + 0.06}] [expr {min($y1, $y2) + 0.06}] \
        [expr {max($x1, $x2) - 0.06}] [expr {max($y1, $y2) - 0.06}]
}

# substrate tie: p+ diffusion with contacts and Metal1
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {min($x1, $x2) + 0.07}] [expr {min($y1, $y2) + 0.07}] \
        [expr {max($x1, $x2) - 0.07}] [expr {max($y1, $y2) - 0.07}]
}

proc pin {name layer x y index} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Device cells

array set devcache {}

# generate a kit device once and return its cell name
proc device {kind args} {
    global devcache
    set key "$kind $args"
    if {[info exists devcache($key)]} {
        return $devcache($key)
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$kind vco_bank_tmp {*}$args
    set def [instance list celldef vco_bank_tmp]
    select cell vco_bank_tmp
    delete
    set devcache($key) $def
    return $def
}

# place a device with its centre on (x, y)
proc put {def name x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent [q $x]um [q $y]um
    identify $name
    select clear
}

# Floorplan

# switches on the centre line from the bottom: bit 0 to bit 3
set fingers {6 12 24 48}
set unit_w {6.24 6.15 6.11 6.09}
set row_bottom {0.0 8.6 17.2 31.4}
set row_height {8.6 8.6 14.2 26.4}
set switch_fw 7.0
set collector_u 2.9
set strap_u 1.2
set plate_u 1.8
set feed_u {7.4 8.9 10.4 11.9}
set gate_line_u {4.4 5.0 5.6 6.2}

# TopMetal1 under each TopVia2 array is drawn 0.1 um inside the MIM edge, 0.1 um wider than
# the generator's, which fits three vias a side on the unit cells instead of two.

# unit-cell array of each half: three columns by five rows, every bit centred on the middle site
#   row 4:  3 2 3
#   row 3:  3 1 3
#   row 2:  2 0 2
#   row 1:  3 1 3
#   row 0:  3 2 3
set column_u {28.4 37.0 45.6}
set row_y {13.3 23.1 32.9 42.7 52.5}
set bit_sites {
    {{1 2}}
    {{1 1} {1 3}}
    {{1 0} {1 4} {0 2} {2 2}}
    {{0 0} {0 1} {0 3} {0 4} {2 0} {2 1} {2 3} {2 4}}
}

# switch-node wiring: one Metal3 riser a bit beside the array, Metal4 tracks in the row channels
set riser_u {20.0 18.0 16.0 14.0}

# Each track is {bit channel offset reach landings}: channel k runs below row k (channel 5
# above row 4), reach is the outermost column, and a landing {column row} is a Via4 under
# that cell's plate rim. Bit 3 has its tracks outside the array, so that no channel holds
# two tracks closer than 1.8 um. The top track runs straight into the bit 3 switch's strap.
set channel_y {8.95 18.2 28.0 37.8 47.6 56.6}
set tracks {
    {3 0 0.0 2 {{0 0} {2 0}}}
    {2 1 -0.9 1 {{1 0}}}
    {1 1 0.9 1 {{1 1}}}
    {2 2 0.0 2 {{0 2} {2 2}}}
    {0 3 0.0 1 {{1 2}}}
    {1 4 -0.9 1 {{1 3}}}
    {2 4 0.9 1 {{1 4}}}
    {3 5 0.0 2 {{0 4} {2 4}}}
}

# Metal5 bridges of bit 3, each {column row} joining that cell to the one above
set bridges {{0 0} {2 0} {0 3} {2 3}}

# varactor coupling capacitors in a column outside the array, group 0 at the top
set group_u 57.2
set group_y {48.9 34.5 20.1}

# tank trunk on TopMetal2
set strip_half 3.0
set bar_bottom 58.5
set bar_top 64.5

for {set bit 0} {$bit < 4} {incr bit} {
    lappend centre [expr {[lindex $row_bottom $bit] + [lindex $row_height $bit] / 2.0}]
}

# Switches and unit cells

set fw $switch_fw
set half [expr {$fw / 2.0}]
for {set bit 0} {$bit < 4} {incr bit} {
    set nf [lindex $fingers $bit]
    set c [lindex $centre $bit]
    set edge [expr {$nf / 2.0 * 0.51 + 0.15}]

    # place the switch with its fingers across the channel
    # Metal1 on the diffusions is kept to the contact width, because the interdigitated
    # source and drain metal sits in series with the unit cells while the switch is off.
    set sw [device sg13_lv_nmos w $fw l 0.13 nf $nf viasrc 0 viadrn 0 metal_surround 0]
    put $sw xms$bit 0 $c 90

    # join the gate contacts of each row, then both rows below the switch
    set reach1 [expr {($nf / 2.0 - 0.5) * 0.51 + 0.215}]
    set reach2 [expr {($nf / 2.0 - 0.5) * 0.51 + 0.1}]
    set link [expr {$c - $edge - 0.6}]
    prect metal1 [expr {$half + 0.115}] [expr {$c - $reach1}] [expr {$half + 0.325}] [expr {$c + $reach1}]
    prect metal2 [expr {$half + 0.075}] [expr {$link - 0.15}] [expr {$half + 0.365}] [expr {$c + $reach2}]
    set line_u [lindex $gate_line_u $bit]
    rect metal2 [expr {-$line_u - 0.15}] [expr {$link - 0.15}] [expr {$line_u + 0.15}] [expr {$link + 0.15}]

    # collect the even diffusions at the p end and the odd ones at the n end
    # Via1 and Metal2 stay on each polarity's own half of its fingers, and the Metal3 to
    # Metal5 plates stay beside its own end, so the two sides never face each other.
    set top [expr {$c + $edge - 0.1}]
    set bottom [expr {$c - $edge + 0.1}]
    foreach side {-1 1} parity {0 1} {
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 != $parity} continue
            set y [expr {$c + ($k - $nf / 2.0) * 0.51}]
            srect $side metal1 [expr {$strap_u - 0.05}] [expr {$y - 0.11}] [expr {$half - 0.07}] [expr {$y + 0.11}]
            srect $side metal2 [expr {$strap_u - 0.05}] [expr {$y - 0.1}] $collector_u [expr {$y + 0.1}]
            srect $side via1 $strap_u [expr {$y - 0.1}] [expr {$half - 0.19}] [expr {$y + 0.1}]
        }
        set low [expr {$c - $edge}]
        set high [expr {$c + $edge}]
        vialayer 2 [expr {$side * ($collector_u - 0.1)}] $low [expr {$side * ($half - 0.165)}] $high
        foreach level {3 4} {
            vialayer $level [expr {$side * $plate_u}] $low [expr {$side * ($half - 0.165)}] $high
        }
    }

    # unit cells on their sites
    set w [lindex $unit_w $bit]
    set cap [device cap_cmim w $w l $w]
    set pad [expr {$w / 2.0 - 0.1}]
    set index 0
    foreach site [lindex $bit_sites $bit] {
        lassign $site column row
        set u [lindex $column_u $column]
        set y [lindex $row_y $row]
        set site_w($column,$row) $w
        foreach side {-1 1} net {p n} {
            put $cap xc${net}${bit}_$index [expr {$side * $u}] $y
            srect $side via6 [expr {$u - $pad}] [expr {$y - $pad}] [expr {$u + $pad}] [expr {$y + $pad}]
            lappend tank_cells [list $side bit$bit $u [expr {2 * $strip_half}] $y $pad]
        }
        incr index
    }

    # strap out to the bit's riser on Metal4
    set riser [lindex $riser_u $bit]
    prect metal4 [expr {$half - 0.5}] [expr {$c - 0.2}] [expr {$riser + 0.2}] [expr {$c + 0.2}]
    foreach side {-1 1} {
        stack [expr {$side * $riser}] $c 3 4
    }
    lappend riser_ends($bit) $c
    lappend strap_bottom $bottom
    lappend strap_top $top

    # switch-node feed, hanging down from the switch
    set feed [device rhigh w 0.5 l 40 bar 0 guard 0]
    set fu [lindex $feed_u $bit]
    foreach side {-1 1} net {p n} {
        put $feed xr${net}$bit [expr {$side * $fu}] [expr {$c - 20.28}]
        stack [expr {$side * $fu}] $c 2 4
    }
    lappend feed_bottom [expr {$c - 40.56}]
    lappend gate_link $link
}

# Switch-node tracks and risers

# A track's Via3 onto its riser sits at the inner end, and each landing's Metal4 stub runs
# from the track to the middle of the cell's 0.6 um Metal5 rim, outside the MIM.
foreach track $tracks {
    lassign $track bit channel offset reach landings
    set y [expr {[lindex $channel_y $channel] + $offset}]
    set riser [lindex $riser_u $bit]
    set outer [expr {[lindex $column_u $reach] + 0.2}]
    if {$y > [lindex $strap_bottom $bit] && $y < [lindex $strap_top $bit]} {
        prect metal4 [expr {$switch_fw / 2.0 - 0.5}] [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
    } else {
        prect metal4 [expr {$riser - 0.2}] [expr {$y - 0.15}] $outer [expr {$y + 0.15}]
        foreach side {-1 1} {
            stack [expr {$side * $riser}] $y 3 4
        }
        lappend riser_ends($bit) $y
    }
    foreach landing $landings {
        lassign $landing column row
        set u [lindex $column_u $column]
        set cell_y [lindex $row_y $row]
        set rim_half [expr {$site_w($column,$row) / 2.0 + 0.3}]
        if {$cell_y > $y} {
            set rim [expr {$cell_y - $rim_half}]
        } else {
            set rim [expr {$cell_y + $rim_half}]
        }
        prect metal4 [expr {$u - 0.15}] [expr {min($y, $rim)}] [expr {$u + 0.15}] [expr {max($y, $rim)}]
        foreach side {-1 1} {
            stack [expr {$side * $u}] $rim 4 5
        }
    }
}
foreach bridge $bridges {
    lassign $bridge column row
    set u [lindex $column_u $column]
    set above [expr {$row + 1}]
    set low [expr {[lindex $row_y $row] + $site_w($column,$row) / 2.0 + 0.5}]
    set high [expr {[lindex $row_y $above] - $site_w($column,$above) / 2.0 - 0.5}]
    prect metal5 [expr {$u - 1.5}] $low [expr {$u + 1.5}] $high
}
for {set bit 0} {$bit < 4} {incr bit} {
    set riser [lindex $riser_u $bit]
    set ends [lsort -real $riser_ends($bit)]
    prect metal3 [expr {$riser - 0.15}] [lindex $ends 0] [expr {$riser + 0.15}] [lindex $ends end]
}

# substrate ties above, between and below the switches
# The tie between bits 2 and 3 keeps every part of bit 3's 24.8 um diffusion within 20 um of a
# tie (LU.b); it sits in the middle of the 1.64 um gap between the two diffusions.
tie -3.3 57.4 3.3 57.76
tie -3.3 31.21 3.3 31.57
tie -3.3 16.5 3.3 16.86
tie -3.3 1.0 3.3 1.36

# Varactor groups beside the array

# With a gate contact row at the top only, the kit generator puts the active area's centre
# 0.095 um below the cell origin.

# varactor finger widths: the schematic's width over its finger count, on the 5 nm grid
set varactor_fw {6.51 4.07 6.0}
set varactor_u 66.2
set vctrl_u 69.0
set group_feed_u {71.0 72.5 74.0}
set big [device cap_cmim w 12 l 12]
for {set g 0} {$g < 3} {incr g} {
    set y [lindex $group_y $g]
    set fw [lindex $varactor_fw $g]
    set var [device sg13_lv_nmos w $fw l 0.3 nf 4 viasrc 0 viadrn 0 viagate 0 botc 0]
    set active [expr {$y - 0.095}]
    set gate_y [expr {$active + $fw / 2.0 + 0.22}]
    set fu [lindex $group_feed_u $g]
    set feed [device rhigh w 0.5 l 40 bar 0 guard 0]
    foreach side {-1 1} net {p n} {
        set su [expr {$side * $group_u}]
        put $big xcv${net}$g $su $y
        srect $side via6 [expr {$group_u - 5.9}] [expr {$y - 5.9}] [expr {$group_u + 5.9}] [expr {$y + 5.9}]
        lappend tank_cells [list $side group$g $group_u 11.6 $y 5.9]
        put $var xv${net}$g [expr {$side * $varactor_u}] $y

        # gate row to the coupling capacitor's bottom plate and to the gate feed
        srect $side metal1 [expr {$varactor_u - 1.235}] [expr {$gate_y - 0.08}] [expr {$varactor_u + 2.1}] [expr {$gate_y + 0.08}]
        stack [expr {$side * ($varactor_u + 1.9)}] $gate_y 1 5
        srect $side metal5 [expr {$group_u + 6.0}] [expr {$gate_y - 0.2}] [expr {$varactor_u + 2.1}] [expr {$gate_y + 0.45}]
        srect $side metal3 [expr {$varactor_u + 1.9}] [expr {$gate_y - 0.2}] $fu [expr {$gate_y + 0.2}]
        put $feed xrv${net}$g [expr {$side * $fu}] [expr {$gate_y - 20.28}]
        stack [expr {$side * $fu}] $gate_y 2 3

        # channel to vctrl
        srect $side metal1 [expr {$varactor_u - 1.49}] [expr {$active - 0.1}] [expr {$varactor_u + 2.1}] [expr {$active + 0.1}]
        stack [expr {$side * ($varactor_u + 1.9)}] $active 1 3
        srect $side metal3 [expr {$varactor_u + 1.9}] [expr {$active - 0.2}] [expr {$vctrl_u + 0.4}] [expr {$active + 0.2}]
        stack [expr {$side * $vctrl_u}] $active 3 4
    }
    lappend group_feed_bottom [expr {$gate_y - 40.56}]
}

# substrate tie along the varactors
foreach side {-1 1} {
    set u1 [expr {$side * 64.0}]
    set u2 [expr {$side * 64.36}]
    tie $u1 12.0 $u2 57.0
}

# Low-band varactor groups under the array

set lowband_u {28.4 37.0 45.6}
set lowband_fw {7.92 3.63 0.5}
set lowband_y -6.0
set sx_bus_y -7.0
set lowband_feed_top -11.5
set small [device cap_cmim w 6.7 l 6.7]
set c0 [lindex $centre 0]
for {set g 0} {$g < 3} {incr g} {
    set u [lindex $lowband_u $g]
    set fw [lindex $lowband_fw $g]
    set var [device sg13_lv_nmos w $fw l 0.3 nf 2 viasrc 0 viadrn 0 viagate 0 botc 0]
    set active [expr {$lowband_y - 0.095}]
    set gate_y [expr {$active + $fw / 2.0 + 0.22}]
    set feed [device rhigh w 0.5 l 40 bar 0 guard 0]
    foreach side {-1 1} net {p n} {
        put $small xcx${net}$g [expr {$side * $u}] $c0
        srect $side via6 [expr {$u - 3.25}] [expr {$c0 - 3.25}] [expr {$u + 3.25}] [expr {$c0 + 3.25}]
        lappend tank_cells [list $side lowband$g $u [expr {2 * $strip_half}] $c0 3.25]
        put $var xx${net}$g [expr {$side * $u}] $lowband_y

        # gate row up to the capacitor's bottom plate and down to the feed
        srect $side metal1 [expr {$u - 0.47}] [expr {$gate_y - 0.08}] [expr {$u + 1.55}] [expr {$gate_y + 0.08}]
        stack [expr {$side * ($u + 1.35)}] $gate_y 1 5
        srect $side metal5 [expr {$u + 1.1}] [expr {$gate_y - 0.2}] [expr {$u + 1.6}] [expr {$c0 - 3.0}]
        srect $side metal2 [expr {$u + 1.2}] $lowband_feed_top [expr {$u + 1.5}] $gate_y
        put $feed xrx${net}$g [expr {$side * ($u + 1.35)}] [expr {$lowband_feed_top - 20.28}]

        # channel to sx
        srect $side metal1 [expr {$u - 1.55}] [expr {$active - 0.1}] [expr {$u + 0.81}] [expr {$active + 0.1}]
        stack [expr {$side * ($u - 1.35)}] $active 1 4
        srect $side metal4 [expr {$u - 1.55}] $sx_bus_y [expr {$u - 1.15}] $active
    }
}
prect metal4 0 [expr {$sx_bus_y - 0.2}] [expr {[lindex $lowband_u 2] - 1.15}] [expr {$sx_bus_y + 0.2}]
foreach side {-1 1} {
    tie [expr {$side * 25.5}] -1.0 [expr {$side * 48.0}] -0.64
}

# Tank trunk on TopMetal2

foreach u $column_u {
    prect metal7 [expr {$u - $strip_half}] 0.6 [expr {$u + $strip_half}] $bar_bottom
}
# A bridge across each gap between the strips, 2.0 um high in the channel between rows 0 and 1,
# where Metal5 has no rim under it, cuts the 2.6 um gaps into runs of 16.6 and 39.3 um, under
# TM2.bR's 50 um beside lines wider than 5 um. Rows 0 and 1 hold no bit 0 cell, whose TopVia2
# metal stands 20 nm out of its strip and would leave a notch under TM2.b's 2.0 um beside a bridge.
set bridge_y {17.2 19.2}
foreach left [lrange $column_u 0 end-1] right [lrange $column_u 1 end] {
    prect metal7 [expr {$left + $strip_half}] [lindex $bridge_y 0] [expr {$right - $strip_half}] [lindex $bridge_y 1]
}
prect metal7 [expr {$group_u - 5.8}] [expr {[lindex $group_y 2] - 5.8}] [expr {$group_u + 5.8}] $bar_bottom
set bar_u1 [expr {[lindex $column_u 0] - $strip_half}]
set bar_u2 [expr {$group_u + 5.8}]
prect metal7 $bar_u1 $bar_bottom $bar_u2 $bar_top

# Control section under the array

set inverter_x {-20.5 -14.5 14.5 20.5}
set bb_bus_y {-38.0 -38.8 -39.6 -40.4}
set b_bus_y {-41.2 -42.0 -42.8 -43.6}
set control_y -47.0
set active [expr {$control_y - 0.095}]
set bottom_y -59.0
array set bus {vdd -52.8 vss -54.2 vg0 -55.4 vg1 -56.2 vg2 -57.0 vctrl -57.8 vmid -58.6}

# horizontal buses on Metal3, reached by Metal2 drops and Metal4 lines
rect metal3 -23.0 [expr {$bus(vdd) - 0.4}] 23.0 [expr {$bus(vdd) + 0.4}]
rect metal3 -75.0 [expr {$bus(vss) - 0.4}] 75.0 [expr {$bus(vss) + 0.4}]
foreach net {vg0 vg1 vg2} {
    rect metal3 -75.0 [expr {$bus($net) - 0.2}] 75.0 [expr {$bus($net) + 0.2}]
}
rect metal3 -69.4 [expr {$bus(vctrl) - 0.2}] 69.4 [expr {$bus(vctrl) + 0.2}]
rect metal3 4.5 [expr {$bus(vmid) - 0.2}] 66.0 [expr {$bus(vmid) + 0.2}]

# drop a Metal2 line from (x, y) to a bus
proc drop {x y net {width 0.36}} {
    global bus
    wire metal2 $width $x $y $x $bus($net)
    stack $x $bus($net) 2 3
}

# bit inverters: pmos and nmos side by side, tied to their own taps
set pmos [device sg13_lv_pmos w 1 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set nmos [device sg13_lv_nmos w 0.5 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [lindex $inverter_x $bit]
    put $pmos xmi$bit [expr {$x - 1.0}] $control_y
    put $nmos xni$bit [expr {$x + 1.0}] $control_y
    rect metal1 [expr {$x - 1.13}] [expr {$active + 0.64}] [expr {$x + 1.13}] [expr {$active + 0.80}]
    rect metal1 [expr {$x + 0.87}] [expr {$active + 0.39}] [expr {$x + 1.13}] [expr {$active + 0.80}]
    rect metal1 [expr {$x - 0.875}] [expr {$active - 0.1}] [expr {$x + 0.875}] [expr {$active + 0.1}]

    # output up to the bit's feed bus, input to its gate bus and down to the port
    rect metal1 [expr {$x - 0.3}] [expr {$active - 0.6}] [expr {$x - 0.1}] $active
    stack [expr {$x - 0.2}] [expr {$active - 0.6}] 1 2
    wire metal2 0.3 [expr {$x - 0.2}] [expr {$active - 0.6}] [expr {$x - 0.2}] [lindex $bb_bus_y $bit]
    stack [expr {$x - 0.2}] [lindex $bb_bus_y $bit] 2 3
    rect metal1 [expr {$x + 0.4}] [expr {$active + 0.64}] [expr {$x + 0.6}] [expr {$active + 1.2}]
    stack [expr {$x + 0.5}] [expr {$active + 1.2}] 1 2
    wire metal2 0.3 [expr {$x + 0.5}] $bottom_y [expr {$x + 0.5}] [lindex $b_bus_y $bit]
    stack [expr {$x + 0.5}] [lindex $b_bus_y $bit] 2 3
    lappend b_port_x [expr {$x + 0.5}]

    # well and substrate taps
    rect nwell [expr {$x - 2.8}] [expr {$active - 0.85}] [expr {$x - 0.29}] [expr {$active + 0.95}]
    rect nsubdiff [expr {$x - 2.5}] [expr {$active - 0.4}] [expr {$x - 1.9}] [expr {$active + 0.4}]
    rect metal1 [expr {$x - 2.5}] [expr {$active - 0.4}] [expr {$x - 1.9}] [expr {$active + 0.4}]
    rect nsc [expr {$x - 2.43}] [expr {$active - 0.33}] [expr {$x - 1.97}] [expr {$active + 0.33}]
    rect metal1 [expr {$x - 1.9}] [expr {$active - 0.1}] [expr {$x - 1.255}] [expr {$active + 0.1}]
    stack [expr {$x - 2.2}] $active 1 2
    drop [expr {$x - 2.2}] $active vdd 0.3
    tie [expr {$x + 1.9}] [expr {$active - 0.4}] [expr {$x + 2.5}] [expr {$active + 0.4}]
    rect metal1 [expr {$x + 1.255}] [expr {$active - 0.1}] [expr {$x + 1.9}] [expr {$active + 0.1}]
    stack [expr {$x + 2.2}] $active 1 2
    drop [expr {$x + 2.2}] $active vss 0.3
}

# gate lines from each switch down to its bus, both sides joined
for {set bit 0} {$bit < 4} {incr bit} {
    set u [lindex $gate_line_u $bit]
    set y [lindex $b_bus_y $bit]
    set link [lindex $gate_link $bit]
    set x [lindex $b_port_x $bit]
    prect metal2 [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] $link
    stack [expr {-$u}] $y 2 3
    stack $u $y 2 3
    set left [expr {min(-$u, $x) - 0.2}]
    set right [expr {max($u, $x) + 0.2}]
    if {$bit == 3} {
        set left -7.2
    }
    rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
}

# switch-node feeds down to their bit's feed bus
for {set bit 0} {$bit < 4} {incr bit} {
    set u [lindex $feed_u $bit]
    set y [lindex $bb_bus_y $bit]
    set x [expr {[lindex $inverter_x $bit] - 0.2}]
    prect metal2 [expr {$u - 0.18}] $y [expr {$u + 0.18}] [lindex $feed_bottom $bit]
    stack [expr {-$u}] $y 2 3
    stack $u $y 2 3
    rect metal3 [expr {min(-$u, $x) - 0.2}] [expr {$y - 0.2}] [expr {max($u, $x) + 0.2}] [expr {$y + 0.2}]
}

# transmission gate parking the low-band channels: vctrl with b3 set, vmid with it clear
set tg_n [device sg13_lv_nmos w 2 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
set tg_p [device sg13_lv_pmos w 4 l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 botc 0]
put $tg_n xnxc -7.0 $control_y
put $tg_p xpxc -2.5 $control_y
put $tg_p xpxm 2.5 $control_y
put $tg_n xnxm 7.0 $control_y
foreach x {-6.745 -2.245 2.245 6.745} {
    rect via1 [expr {$x - 0.1}] [expr {$active + 0.5}] [expr {$x + 0.1}] [expr {$active + 0.7}]
}
rect metal2 -6.9 [expr {$active + 0.45}] 6.9 [expr {$active + 0.75}]
foreach x {-7.255 -2.755 2.755 7.255} {
    rect via1 [expr {$x - 0.1}] [expr {$active - 0.7}] [expr {$x + 0.1}] [expr {$active - 0.5}]
}
rect metal2 -7.4 [expr {$active - 0.75}] -2.6 [expr {$active - 0.45}]
rect metal2 2.6 [expr {$active - 0.75}] 7.4 [expr {$active - 0.45}]
drop -4.75 [expr {$active - 0.6}] vctrl 0.3
drop 4.75 [expr {$active - 0.6}] vmid 0.3
foreach x {-7.0 -2.5 2.5 7.0} fw {2 4 4 2} net {b3 bb3 b3 bb3} {
    set pad [expr {$active + $fw / 2.0 + 0.22}]
    rect metal1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$pad + 0.6}]
    stack $x [expr {$pad + 0.6}] 1 2
    if {$net == "b3"} {
        set y [lindex $b_bus_y 3]
    } else {
        set y [lindex $bb_bus_y 3]
    }
    wire metal2 0.3 $x [expr {$pad + 0.6}] $x $y
    stack $x $y 2 3
}
rect nwell -3.4 [expr {$active - 2.4}] 3.4 [expr {$active + 2.5}]
rect nsubdiff -0.4 [expr {$active - 0.5}] 0.4 [expr {$active + 0.2}]
rect metal1 -0.4 [expr {$active - 0.5}] 0.4 [expr {$active + 0.2}]
rect nsc -0.33 [expr {$active - 0.43}] 0.33 [expr {$active + 0.13}]
stack 0 [expr {$active - 0.15}] 1 2
drop 0 [expr {$active - 0.15}] vdd 0.3

# sx up to the low-band channels, with its hold capacitor
stack 0 [expr {$active + 0.6}] 2 4
rect metal4 -0.2 [expr {$active + 0.6}] 0.2 $sx_bus_y
set hold [device cap_cmim w 10 l 10]
put $hold xcsx 0 -22.0
rect via6 -4.8 -26.8 4.8 -17.2
rect metal7 -1.1 -30.8 1.1 -22.0
rect metal6 -1.1 -33.8 1.1 -28.6
rect via6 -1.1 -30.8 1.1 -28.6
rect via5 -0.32 -33.0 0.32 -31.2
rect via4 -0.3 -32.4 0.3 -31.8
stack 5.0 -27.2 4 5
wire metal4 0.4 5.0 -27.2 5.0 $bus(vss)
stack 5.0 $bus(vss) 3 4

# group feeds down to the bias buses
foreach bottom $group_feed_bottom u $group_feed_u net {vg0 vg1 vg2} {
    drop [expr {-$u}] $bottom $net
    drop $u $bottom $net
}
foreach u $lowband_u net {vg0 vg1 vg2} {
    drop [expr {-$u - 1.35}] [expr {$lowband_feed_top - 40.56}] $net
    drop [expr {$u + 1.35}] [expr {$lowband_feed_top - 40.56}] $net
}
foreach side {-1 1} {
    srect $side metal4 [expr {$vctrl_u - 0.4}] $bus(vctrl) [expr {$vctrl_u + 0.4}] [expr {[lindex $group_y 0] + 0.2}]
    stack [expr {$side * $vctrl_u}] $bus(vctrl) 3 4
}

# Bias ladder and its decoupling capacitors

# ladder resistors lie along x; each end is {x net}
set ladder {
    {xrl4 114.97 0.0 -60.5 vmid vss}
    {xrl1 43.78 -24.0 -62.5 vg2 vg1}
    {xrl2 59.91 30.5 -62.5 vg1 vg0}
    {xrl0 2.30 -8.0 -64.5 vdd vg2}
    {xrl3 9.45 12.0 -64.5 vg0 vmid}
}
foreach item $ladder {
    lassign $item name length x y right left
    set res [device rppd w 0.5 l $length bar 0 guard 0]
    put $res $name $x $y 90
    set end [expr {$length / 2.0 + 0.28}]
    drop [expr {$x + $end}] $y $right
    drop [expr {$x - $end}] $y $left
}

# decoupling capacitors: top plate out through TopMetal2 to an island, bottom plate to vss
set decap [device cap_cmim w 8 l 8]
foreach {x y net} {-57.2 3.0 vg0 57.2 3.0 vg2 -57.2 -13.0 vg1 57.2 -13.0 vmid} {
    set side [expr {$x < 0 ? -1 : 1}]
    put $decap xcd_$net $x $y
    srect $side via6 53.4 [expr {$y - 3.8}] 61.0 [expr {$y + 3.8}]
    if {$y > 0} {
        srect $side metal7 57.2 [expr {$y - 0.8}] 65.0 [expr {$y + 1.4}]
        srect $side metal6 62.8 [expr {$y - 3.8}] 65.0 [expr {$y + 1.4}]
        srect $side via6 62.8 [expr {$y - 0.8}] 65.0 [expr {$y + 1.4}]
        srect $side via5 63.58 [expr {$y - 3.0}] 64.22 [expr {$y - 1.2}]
        set line 63.9
        set from [expr {$y - 2.1}]
        set ground_u 53.0
        set ground_y [expr {$y - 4.2}]
    } else {
        srect $side metal7 56.1 [expr {$y - 7.8}] 58.3 $y
        srect $side metal6 56.1 [expr {$y - 10.8}] 58.3 [expr {$y - 5.6}]
        srect $side via6 56.1 [expr {$y - 7.8}] 58.3 [expr {$y - 5.6}]
        srect $side via5 56.88 [expr {$y - 10.0}] 57.52 [expr {$y - 8.2}]
        set line 57.2
        set from [expr {$y - 9.1}]
        set ground_u 61.4
        set ground_y [expr {$y - 4.2}]
    }
    srect $side via4 [expr {$line - 0.3}] [expr {$from - 0.3}] [expr {$line + 0.3}] [expr {$from + 0.3}]
    srect $side metal4 [expr {$line - 0.2}] $bus($net) [expr {$line + 0.2}] $from
    stack [expr {$side * $line}] $bus($net) 3 4
    stack [expr {$side * $ground_u}] $ground_y 4 5
    srect $side metal4 [expr {$ground_u - 0.2}] $bus(vss) [expr {$ground_u + 0.2}] $ground_y
    stack [expr {$side * $ground_u}] $bus(vss) 3 4
}

# Ports

set tank_u [expr {($bar_u1 + $bar_u2) / 2.0}]
set tank_y [expr {($bar_bottom + $bar_top) / 2.0}]
pin tank_p metal7 [expr {-$tank_u}] $tank_y 1
pin tank_n metal7 $tank_u $tank_y 2
pin vctrl metal3 0 $bus(vctrl) 3
for {set bit 0} {$bit < 4} {incr bit} {
    pin b$bit metal2 [lindex $b_port_x $bit] [expr {$bottom_y + 0.3}] [expr {4 + $bit}]
}
pin vdd metal3 0 $bus(vdd) 8
pin vss metal3 0 $bus(vss) 9

# Tank trunk resistance

# Sheet and via resistances are the kit's typical values, from the SG13G2 interconnect
# technology file (ITF), entries CONDUCTOR TopMetal2 (RPSQ) and VIA TopVia2 (RPV).
set tm2_ohm_sq 0.011
set topvia2_ohm 1.1

# The bridges between the strips are left out of the figure; a parallel path can only lower it.
# Each side's figure is the worst capacitor group: the bar from the port to the group's strip
# taken lumped, the strip down to the group's farthest cell as a uniformly loaded line (a third
# of its resistance), and the TopVia2 arrays of all the group's cells in parallel.
set bar_height [expr {$bar_top - $bar_bottom}]
set trunk_file [open vco_bank_trunk.spice w]
puts $trunk_file "* generated by layout/draw_vco_bank.tcl from the drawn tank trunk; do not edit"
foreach side {-1 1} net {p n} {
    array unset path
    array unset vias
    foreach cell $tank_cells {
        lassign $cell cell_side group u width y pad
        if {$cell_side != $side} continue
        set along [expr {abs($u - $tank_u)}]
        set r [expr {$tm2_ohm_sq * ($along / $bar_height + ($bar_bottom - $y) / $width / 3.0)}]
        set per_axis [expr {int(floor((2.0 * $pad - 1.0 + 1.06) / 1.96))}]
        if {![info exists path($group)] || $r > $path($group)} {
            set path($group) $r
        }
        if {![info exists vias($group)]} {
            set vias($group) 0
        }
        incr vias($group) [expr {$per_axis * $per_axis}]
    }
    set worst 0.0
    set worst_group ""
    foreach group [array names path] {
        set r [expr {$path($group) + $topvia2_ohm / $vias($group)}]
        if {$r > $worst} {
            set worst $r
            set worst_group $group
        }
    }
    puts $trunk_file [format ".param trunk_%s_ohm = %.4f" $net $worst]
    puts [format "draw_vco_bank: tank_%s trunk %.4f ohm, worst group %s" $net $worst $worst_group]
}
close $trunk_file

# Write the cell

select top cell
writeall force vco_bank
foreach cell [cellname list children vco_bank] {
    writeall force $cell
}
gds write vco_bank_magic.gds
puts "draw_vco_bank: vco_bank written to $out"
quit -noprompt
