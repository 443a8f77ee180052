# LNTA core layout from the kit's device generators, written to build/layout/lnta_core.gds

# C_lag, two units of 0.6 pF in a column and a third of 0.15 pF above it; the
# running mixer switches its charge into the TIA inputs
set clag_w 17.3
set clag_l 17.3
set clag_ny 2
set clag_third 8.5

set out_dir build/layout
file mkdir $out_dir

set pitch 4.2
set drain_y 0.32
set spine_w 4.8
set spine_gap 1.6

# Unit geometry of a row, relative to its nfet centre line: the Am row's units
# (scale 1) and the gm row's, whose devices are twice as tall (scale 2). The
# nfet grows by head_n at each end and the pfet by head_p, and every rail,
# strap and line keeps its distance from the finger ends. Metal2 rails, metal4
# straps at the row ends, the in line's end and the out line's end.
proc use_geometry {scale} {
    global nfet_w pfet_w head_n head_p pfet_y vss_rail_bottom vss_rail_top vdd_rail_bottom vdd_rail_top
    global vss_strap_bottom vss_strap_top vdd_strap_bottom vdd_strap_top track_in track_out in_bottom out_top
    set nfet_w [expr {1.25 * $scale}]
    set pfet_w [expr {2.5 * $scale}]
    set head_n [expr {0.625 * ($scale - 1)}]
    set head_p [expr {1.25 * ($scale - 1)}]
    set pfet_y [expr {4.6 + $head_n + $head_p}]
    set vss_rail_bottom [expr {-0.58 - $head_n}]
    set vss_rail_top 0.0
    set vdd_rail_bottom [expr {$pfet_y - 1.23 - $head_p}]
    set vdd_rail_top [expr {$pfet_y + 0.16}]
    set vss_strap_bottom [expr {-1.8 - $head_n}]
    set vss_strap_top [expr {1.75 + $head_n}]
    set vdd_strap_bottom [expr {$pfet_y - 2.45 - $head_p}]
    set vdd_strap_top [expr {$pfet_y + 2.4 + $head_p}]
    set track_in [expr {-2.2 - $head_n}]
    set track_out [expr {$vdd_strap_top + 0.4}]
    set in_bottom [expr {$track_in - 0.45}]
    set out_top [expr {$track_out + 0.35}]
}

# Metal4 buses of the gm row (bottom and top) and the Am row's rf bus. Metal4
# wider than 3 um needs 0.4 um of space, so the buses keep that from the
# straps and from gate_n. The Am row's rf bus sits between the gm row's
# headers and the Am vss strap.
use_geometry 2
set gate_n_bus [list [expr {$vss_strap_bottom - 4.8 - 0.4}] [expr {$vss_strap_bottom - 0.4}]]
set gate_p_bus [list [expr {[lindex $gate_n_bus 0] - 2.0}] [expr {[lindex $gate_n_bus 0] - 0.4}]]
set out_n_bus [list [expr {$vdd_strap_top + 0.4}] [expr {$vdd_strap_top + 2.2}]]
set out_p_bus [list [expr {$vdd_strap_top + 2.5}] [expr {$vdd_strap_top + 4.3}]]
set rf_bus {-3.3 -2.2}

# x of the unit's vertical metal3 lines, relative to the unit centre
set in_x -0.3
set out_x 1.6

# Switched units of the gm row: the footer below the gate buses and the header
# above the out buses, each with four fingers of foot_w and head_w, centred at
# foot_y and head_y. The source lines (metal3 at source_x) join each device's
# sources to its switch's drains. The enable lines run along the row on
# metal3, under the footers and over the headers, one for each segment.
set foot_w 60
set head_w 150
set foot_y -41.625
set head_y 91.2
set source_x -1.3
# Segment 0's footer line (vdd) is the lowest, so that its drop from the Am
# row's vdd strap crosses no other enable line.
set foot_lines {-75.825 -73.825 -74.825}
set head_lines {168.3 169.3 170.3}
set switch_strap_pitch 2.0
# The units of one segment share their source nets, on metal2 buses between
# the switches' straps: gmn segments 0, 1 and 2 and gmp segment 0, relative
# to foot_y and head_y. gmp segments 1 and 2 have one unit each.
set foot_buses {-25 -23 -21 -19}
set head_buses {-73 -71 -69 -67}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via_box {x1 y1 x2 y2 draw} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::$draw
}

proc via1 {x y} { via_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1_draw }
# via1 on a vertical stripe: both metals overhang it up and down
proc via1v {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
# via1 cuts along a source or drain stripe, as many as the rail holds
proc via1_column {x y1 y2} {
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
}
proc via2 {x y} { via_box [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] via2_draw }
# two via2 cuts one above the other, from a metal2 tab to a vertical metal3 line
proc via2_pair {x y1 y2} {
    rect m2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
}
# via2 from a metal2 strap to a vertical metal3 line, with no metal2 of its own
proc via2_line {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}
# Magic does not paint via4 over metal5 already drawn, so a via4 placed after
# the spines clears the metal5 first
proc via4_under {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase m5
    paint via4
}
proc via3 {x y} { via_box [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] via3_draw }

# via2 array from a metal2 rail or pad, metal3 pad, via3 array up to the metal4 strap
proc stack {x1 x2 via2_x1 via2_y1 via2_x2 via2_y2 pad_y1 pad_y2} {
    rect m3 $x1 $pad_y1 $x2 $pad_y2
    rect m4 $x1 $pad_y1 $x2 $pad_y2
    rect via2 $via2_x1 $via2_y1 $via2_x2 $via2_y2
    rect via3 [expr {$x1 + 0.05}] [expr {$pad_y1 + 0.1}] [expr {$x2 - 0.05}] [expr {$pad_y2 - 0.1}]
}

# li pad up to metal3, for the resistor ends
proc stack_li_m3 {x y} {
    via_box [expr {$x - 0.145}] [expr {$y - 0.5}] [expr {$x + 0.145}] [expr {$y + 0.5}] mcon_draw
    via_box [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}] via1_draw
    via_box [expr {$x - 0.14}] [expr {$y - 0.4}] [expr {$x + 0.14}] [expr {$y + 0.4}] via2_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
}

# the generators do not all put the origin at the centre, so each device is moved there
proc device {gencell name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gencell $name {*}$args
    center_cell $name $x $y
}

proc cell_box {name} {
    select cell $name
    set um {}
    foreach value [box values] { lappend um [expr {$value / 200.0}] }
    return $um
}

proc center_cell {name x y} {
    lassign [cell_box $name] x1 y1 x2 y2
    set dx [expr {round(($x - ($x1 + $x2) / 2.0) * 200) / 200.0}]
    set dy [expr {round(($y - ($y1 + $y2) / 2.0) * 200) / 200.0}]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# nfet and pfet of one unit, with their gate straps, rails and the ring ties.
# A switched unit's sources go to its own switches, so it has neither ring
# ties nor rails that reach its neighbours; its rings tie through the
# substrate and the row's common n-well.
proc unit_devices {{switched 0}} {
    global pfet_y pitch vss_rail_bottom vss_rail_top vdd_rail_bottom vdd_rail_top nfet_w pfet_w head_n head_p
    device sky130_fd_pr__nfet_01v8_lvt mn 0 0 w $nfet_w l 0.15 nf 4 guard 1 topc 1 botc 1
    device sky130_fd_pr__pfet_01v8_lvt mp 0 $pfet_y w $pfet_w l 0.35 nf 4 guard 1 topc 1 botc 1

    # At this length the generator contacts each nfet finger at one end only, so
    # a poly strap joins the finger heads at both ends, with a contact on every
    # finger and one beyond each outer finger.
    foreach y [list [expr {0.9 + $head_n}] [expr {-0.9 - $head_n}]] {
        rect poly -1.275 [expr {$y - 0.165}] 1.275 [expr {$y + 0.165}]
        rect li -1.275 [expr {$y - 0.085}] 1.275 [expr {$y + 0.085}]
        foreach x {-1.11 -0.72 -0.24 0.24 0.72 1.11} {
            rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        rect m1 -1.255 [expr {$y - 0.13}] 1.255 [expr {$y + 0.13}]
        foreach x {-0.72 -0.24 0.24 0.72} { via1 $x $y }
        rect m2 -0.9 [expr {$y - 0.18}] 0.9 [expr {$y + 0.18}]
    }

    # pfet gates are contacted at both ends
    foreach y [list [expr {$pfet_y - 1.57 - $head_p}] [expr {$pfet_y + 1.57 + $head_p}]] {
        foreach x {-0.96 -0.32 0.32 0.96} { via1 $x $y }
        rect m2 -1.09 [expr {$y - 0.18}] 1.09 [expr {$y + 0.18}]
    }

    # outer sources to the guard rings
    if {!$switched} {
        rect li 0.96 -0.085 1.53 0.085
        rect li -1.53 -0.085 -0.96 0.085
        rect li 1.28 [expr {$pfet_y - 0.085}] 1.85 [expr {$pfet_y + 0.085}]
        rect li -1.85 [expr {$pfet_y - 0.085}] -1.28 [expr {$pfet_y + 0.085}]
    }

    # supply rails along the row, two via1 cuts on each nfet source and four on each pfet source
    set half [expr {$switched ? 1.6 : $pitch / 2.0}]
    rect m2 -$half $vss_rail_bottom $half $vss_rail_top
    foreach x {-0.96 0 0.96} { via1_column $x $vss_rail_bottom $vss_rail_top }
    rect m2 -$half $vdd_rail_bottom $half $vdd_rail_top
    foreach x {-1.28 0 1.28} { via1_column $x [expr {$vdd_rail_bottom + 0.08}] [expr {$vdd_rail_top - 0.09}] }
}

# drain straps, in and out lines of an active unit
proc unit_wiring {} {
    global pfet_y drain_y out_x in_x in_bottom out_top head_n head_p
    foreach x {-0.48 0.48} { via1v $x $drain_y }
    rect m2 -0.66 [expr {$drain_y - 0.18}] [expr {$out_x + 0.19}] [expr {$drain_y + 0.18}]
    foreach x {-0.64 0.64} { via1v $x [expr {$pfet_y + 0.5}] }
    rect m2 -0.82 [expr {$pfet_y + 0.32}] [expr {$out_x + 0.19}] [expr {$pfet_y + 0.68}]

    rect m3 [expr {$in_x - 0.19}] $in_bottom [expr {$in_x + 0.19}] [expr {$pfet_y + 2.15 + $head_p}]
    # two via2 cuts from each gate strap to the in line, on a tab away from the device
    set n_tab [expr {0.72 + $head_n}]
    set p_tab [expr {1.39 + $head_p}]
    foreach {y1 y2} [list $n_tab [expr {$n_tab + 0.68}] [expr {-$n_tab - 0.68}] [expr {-$n_tab}] \
            [expr {$pfet_y - $p_tab - 0.68}] [expr {$pfet_y - $p_tab}] \
            [expr {$pfet_y + $p_tab}] [expr {$pfet_y + $p_tab + 0.68}]] {
        via2_pair $in_x $y1 $y2
    }
    rect m3 [expr {$out_x - 0.19}] [expr {$drain_y - 0.165}] [expr {$out_x + 0.19}] $out_top
    foreach y [list $drain_y [expr {$pfet_y + 0.5}]] { via2_line $out_x $y }
}

# Footer and header of a switched unit. Horizontal metal2 straps alternate
# along each switch: the source straps go up to the metal4 strap through via
# stacks right of centre, and the drain straps reach the source line at
# source_x. The gate is taken out at the end towards the enable lines, on a
# poly strap across the finger heads.
proc switch_device {gencell name yc w end} {
    global source_x switch_strap_pitch
    device $gencell $name 0 $yc w $w l 0.15 nf 4 guard 1 topc 1 botc 1
    set half [expr {$w / 2.0}]

    # outer sources to the guard ring, along the fingers
    foreach y [list [expr {$yc - $half / 2.0}] $yc [expr {$yc + $half / 2.0}]] {
        rect li 0.96 [expr {$y - 0.085}] 1.53 [expr {$y + 0.085}]
        rect li -1.53 [expr {$y - 0.085}] -0.96 [expr {$y + 0.085}]
    }

    set count [expr {int(floor(($half - 0.9) / $switch_strap_pitch))}]
    for {set k [expr {-$count}]} {$k <= $count} {incr k} {
        set y [expr {$yc + $k * $switch_strap_pitch}]
        if {($k + $count) % 2 == 0} {
            foreach x {-0.96 0 0.96} { via1v $x $y }
            rect m2 -1.09 [expr {$y - 0.25}] 1.65 [expr {$y + 0.25}]
            stack 0.95 1.65 1.05 [expr {$y - 0.2}] 1.55 [expr {$y + 0.2}] [expr {$y - 0.3}] [expr {$y + 0.3}]
        } else {
            foreach x {-0.48 0.48} { via1v $x $y }
            rect m2 [expr {$source_x - 0.25}] [expr {$y - 0.25}] 0.61 [expr {$y + 0.25}]
            via2 $source_x $y
        }
    }

    # gate strap, its contacts and the via1 for the enable stub
    set sign [expr {$end eq "top" ? 1 : -1}]
    set edge [expr {$yc + $sign * $half}]
    set poly_near [expr {$edge + $sign * 0.10}]
    set poly_far [expr {$edge + $sign * ($gencell eq "sky130_fd_pr__pfet_01v8" ? 0.485 : 0.44)}]
    rect poly -0.885 [expr {min($poly_near, $poly_far)}] 0.885 [expr {max($poly_near, $poly_far)}]
    set pad_near [expr {$edge + $sign * 0.205}]
    set pad_far [expr {$edge + $sign * 0.60}]
    set stub_x [expr {$sign * 0.24}]
    rect m1 -0.865 [expr {min($pad_near, $pad_far)}] 0.865 [expr {max($pad_near, $pad_far)}]
    # the generator's gate pads at the far end are below the metal1 minimum area alone
    set far_edge [expr {$yc - $sign * $half}]
    rect m1 -0.865 [expr {min($far_edge - $sign * 0.205, $far_edge - $sign * 0.44)}] \
        0.865 [expr {max($far_edge - $sign * 0.205, $far_edge - $sign * 0.44)}]
    set via_y [expr {$edge + $sign * 0.40}]
    via1 $stub_x $via_y
    set stub_end [expr {$yc + $sign * ($half + 1.1)}]
    rect m2 [expr {$stub_x - 0.2}] [expr {min($via_y - $sign * 0.18, $stub_end)}] \
        [expr {$stub_x + 0.2}] [expr {max($via_y - $sign * 0.18, $stub_end)}]
    return [list $count $stub_x $stub_end]
}

# active unit of the Am row
use_geometry 1
load lnta_unit
unit_devices
unit_wiring

# switched unit of the gm row, twice as tall: the unit between its footer
# (nfet, to vss) and header (pfet, to vcore)
use_geometry 2
load lnta_unit_sw
unit_devices 1
unit_wiring
lassign [switch_device sky130_fd_pr__nfet_01v8_lvt mf $foot_y $foot_w bottom] foot_count foot_stub_x foot_stub_end
lassign [switch_device sky130_fd_pr__pfet_01v8 mh $head_y $head_w top] head_count head_stub_x head_stub_end
# The whole unit's current (about 1 mA at ff_cold with vcore at the full
# supply) leaves each rail for its source line, more than two via2 cuts
# carry, so the nfet rail has a metal2 tab below it for a column of cuts.
set tab_bottom [expr {$vss_rail_bottom - 0.8}]
rect m2 [expr {$source_x - 0.25}] $tab_bottom [expr {$source_x + 0.25}] $vss_rail_top
rect via2 [expr {$source_x - 0.14}] [expr {$tab_bottom + 0.05}] [expr {$source_x + 0.14}] [expr {$vss_rail_top - 0.05}]
rect via2 [expr {$source_x - 0.14}] [expr {$vdd_rail_bottom + 0.05}] [expr {$source_x + 0.14}] [expr {$vdd_rail_top - 0.05}]
set foot_last [expr {$foot_y - ($foot_count - 1) * $switch_strap_pitch}]
set head_last [expr {$head_y + ($head_count - 1) * $switch_strap_pitch}]
rect m3 [expr {$source_x - 0.19}] [expr {$foot_last - 0.2}] [expr {$source_x + 0.19}] [expr {$vss_rail_top + 0.015}]
rect m3 [expr {$source_x - 0.19}] [expr {$vdd_rail_bottom - 0.015}] [expr {$source_x + 0.19}] [expr {$head_last + 0.2}]

# Header drive of one switched segment: an inverter with its rails on stacks
# at the left, its input (via2 at in_y) and output (metal3 at x 1.0) on metal3
set inv_pfet_y 7.45
set inv_in_y 3.0
set inv_out_x 1.0
load lnta_enable_inverter
device sky130_fd_pr__nfet_01v8 mn 0 0 w 3 l 0.15 nf 4 guard 1 topc 1 botc 1
device sky130_fd_pr__pfet_01v8 mp 0 $inv_pfet_y w 6 l 0.15 nf 4 guard 1 topc 1 botc 1
foreach {y drain_y pad_near pad_far poly_near poly_far via_y} [list \
        0 0.9 1.705 2.10 1.60 1.94 1.90 \
        $inv_pfet_y [expr {$inv_pfet_y - 1.2}] [expr {$inv_pfet_y - 3.205}] [expr {$inv_pfet_y - 3.60}] \
        [expr {$inv_pfet_y - 3.10}] [expr {$inv_pfet_y - 3.485}] [expr {$inv_pfet_y - 3.40}]] {
    rect li 0.96 [expr {$y - 0.085}] 1.53 [expr {$y + 0.085}]
    rect li -1.53 [expr {$y - 0.085}] -0.96 [expr {$y + 0.085}]
    foreach x {-0.96 0 0.96} { via1v $x $y }
    rect m2 -1.8 [expr {$y - 0.3}] 1.2 [expr {$y + 0.3}]
    stack -1.75 -0.95 -1.65 [expr {$y - 0.25}] -1.05 [expr {$y + 0.25}] [expr {$y - 0.35}] [expr {$y + 0.35}]
    foreach x {-0.48 0.48} { via1v $x $drain_y }
    rect m2 -0.61 [expr {$drain_y - 0.18}] 1.2 [expr {$drain_y + 0.18}]
    via2 $inv_out_x $drain_y
    rect poly -0.885 [expr {min($poly_near, $poly_far)}] 0.885 [expr {max($poly_near, $poly_far)}]
    rect m1 -0.865 [expr {min($pad_near, $pad_far)}] 0.865 [expr {max($pad_near, $pad_far)}]
    via1 -0.24 $via_y
}
foreach {y1 y2} [list -1.705 -1.94 [expr {$inv_pfet_y + 3.205}] [expr {$inv_pfet_y + 3.44}]] {
    rect m1 -0.865 [expr {min($y1, $y2)}] 0.865 [expr {max($y1, $y2)}]
}
rect m2 -0.44 1.72 -0.04 [expr {$inv_pfet_y - 3.22}]
via2 -0.24 $inv_in_y
rect m3 [expr {$inv_out_x - 0.19}] 0.735 [expr {$inv_out_x + 0.19}] [expr {$inv_pfet_y - 1.035}]

# shorted dummy: drains and gates on the rails, no in or out lines; one for
# each row's unit height
proc dummy_cell {name} {
    global vss_rail_bottom vss_rail_top vdd_rail_bottom vdd_rail_top in_x pfet_y head_n head_p
    load $name
    unit_devices
    foreach x {-0.48 0.48} { via1_column $x $vss_rail_bottom $vss_rail_top }
    foreach x {-0.64 0.64} { via1_column $x [expr {$vdd_rail_bottom + 0.08}] [expr {$vdd_rail_top - 0.09}] }
    set n_end [expr {1.065 + $head_n}]
    rect m3 [expr {$in_x - 0.19}] -$n_end [expr {$in_x + 0.19}] $n_end
    foreach y [list [expr {-0.9 - $head_n}] -0.3 [expr {0.9 + $head_n}]] { via2_line $in_x $y }
    set p_end [expr {1.735 + $head_p}]
    rect m3 [expr {$in_x - 0.19}] [expr {$pfet_y - $p_end}] [expr {$in_x + 0.19}] [expr {$pfet_y + $p_end}]
    foreach y [list [expr {$pfet_y - 1.57 - $head_p}] [expr {$pfet_y - 0.5}] [expr {$pfet_y + 1.57 + $head_p}]] {
        via2_line $in_x $y
    }
}
use_geometry 1
dummy_cell lnta_dummy
use_geometry 2
dummy_cell lnta_dummy_tall

load lnta_core

# Supply stacks across the boundary between two units, over metal2 pads off the
# rails. The metal3 pads keep about 0.5 um from the in and out lines, which they
# flank over most of their length, to hold down the lines' capacitance.
proc boundary_stacks {xb y0} {
    global vss_strap_bottom vss_strap_top vdd_strap_bottom vdd_strap_top pfet_y head_n head_p
    set x1 [expr {$xb + 0.165}]
    set x2 [expr {$xb + 1.11}]
    rect m2 [expr {$xb + 0.19}] [expr {$y0 - 1.7 - $head_n}] [expr {$xb + 1.06}] [expr {$y0 + 1.6 + $head_n}]
    stack $x1 $x2 [expr {$xb + 0.19}] [expr {$y0 - 1.65 - $head_n}] [expr {$xb + 1.02}] [expr {$y0 + 1.55 + $head_n}] \
        [expr {$y0 + $vss_strap_bottom}] [expr {$y0 + $vss_strap_top}]
    set pad [expr {2.3 + $head_p}]
    rect m2 [expr {$xb + 0.19}] [expr {$y0 + $pfet_y - $pad}] [expr {$xb + 0.87}] [expr {$y0 + $pfet_y + $pad}]
    stack $x1 $x2 [expr {$xb + 0.19}] [expr {$y0 + $pfet_y - $pad + 0.05}] [expr {$xb + 0.87}] [expr {$y0 + $pfet_y + $pad - 0.05}] \
        [expr {$y0 + $vdd_strap_bottom}] [expr {$y0 + $vdd_strap_top}]
}

# The unit's vertical metal3 line runs on from its end at line_end through the
# metal4 bus (bottom and top, relative to y0), widened there for its via3 array.
proc bus_tap {x line_end bus y0} {
    lassign $bus bottom top
    set y1 [expr {$y0 + $bottom}]
    set y2 [expr {$y0 + $top}]
    set line_end [expr {$y0 + $line_end}]
    rect m3 [expr {$x - 0.19}] [expr {min($y1, $line_end)}] [expr {$x + 0.19}] [expr {max($y2, $line_end)}]
    rect m3 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
    rect via3 [expr {$x - 0.16}] [expr {$y1 + 0.1}] [expr {$x + 0.16}] [expr {$y2 - 0.1}]
}

proc track_tap {x y} {
    via2_pair $x [expr {$y - 0.34}] [expr {$y + 0.34}]
}

# One row of units with a dummy at each end. kinds holds an "in out" pair a
# unit, each a metal2 track's y or a metal4 bus's bottom and top.
proc row {prefix y0 kinds} {
    global pitch in_x out_x in_bottom out_top
    set slot 0
    place lnta_dummy ${prefix}_dummy_left [expr {$pitch / 2.0}] $y0
    foreach kind $kinds {
        incr slot
        set xc [expr {$pitch * $slot + $pitch / 2.0}]
        place lnta_unit ${prefix}$slot $xc $y0
        lassign $kind in out
        if {[llength $in] == 2} {
            bus_tap [expr {$xc + $in_x}] $in_bottom $in $y0
        } else {
            track_tap [expr {$xc + $in_x}] [expr {$y0 + $in}]
        }
        if {[llength $out] == 2} {
            bus_tap [expr {$xc + $out_x}] $out_top $out $y0
        } else {
            via2 [expr {$xc + $out_x}] [expr {$y0 + $out}]
        }
    }
    incr slot
    place lnta_dummy ${prefix}_dummy_right [expr {$pitch * $slot + $pitch / 2.0}] $y0
    for {set boundary 1} {$boundary <= $slot} {incr boundary} {
        boundary_stacks [expr {$pitch * $boundary}] $y0
    }
    return [expr {$pitch * ($slot + 1)}]
}

proc bus {range y0 x1 x2} {
    lassign $range bottom top
    rect m4 $x1 [expr {$y0 + $bottom}] $x2 [expr {$y0 + $top}]
}

proc bus_pin {name range y0 x1 x2} {
    lassign $range bottom top
    pin $name m4 $x1 [expr {$y0 + $bottom}] $x2 [expr {$y0 + $top}]
}

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }

# Row of switched units with a dummy at each end, and the enable stubs of
# each unit down to its footer line and up to its header line. The dummies'
# rails reach the metal4 through stacks of their own.
proc gm_row {prefix y0 kinds segments} {
    global pitch in_x out_x in_bottom out_top foot_lines head_lines foot_stub_x foot_stub_end head_stub_x head_stub_end
    global gmn foot_y head_y foot_buses head_buses source_x
    set slot 0
    set members {}
    place lnta_dummy_tall ${prefix}_dummy_left [expr {$pitch / 2.0}] $y0
    foreach kind $kinds segment $segments {
        incr slot
        set xc [expr {$pitch * $slot + $pitch / 2.0}]
        dict lappend members [expr {$kind eq $gmn ? $segment : 3 + $segment}] $xc
        place lnta_unit_sw ${prefix}$slot $xc $y0
        lassign $kind in out
        bus_tap [expr {$xc + $in_x}] $in_bottom $in $y0
        bus_tap [expr {$xc + $out_x}] $out_top $out $y0
        foreach {stub_x stub_end line} [list $foot_stub_x $foot_stub_end [lindex $foot_lines $segment] \
                $head_stub_x $head_stub_end [lindex $head_lines $segment]] {
            set x [expr {$xc + $stub_x}]
            rect m2 [expr {$x - 0.2}] [expr {min($stub_end, $line)}] [expr {$x + 0.2}] [expr {max($stub_end, $line)}]
            via2 $x [expr {$y0 + $line}]
        }
    }
    foreach bus {0 1 2 3} {
        set xs [dict get $members $bus]
        foreach yc [list $foot_y $head_y] offsets [list $foot_buses $head_buses] {
            set y [expr {$y0 + $yc + [lindex $offsets $bus]}]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] + $source_x - 0.2}] [expr {$y - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $source_x + 0.2}] [expr {$y + 0.2}]
            foreach xc $xs { via2 [expr {$xc + $source_x}] $y }
        }
    }
    incr slot
    place lnta_dummy_tall ${prefix}_dummy_right [expr {$pitch * $slot + $pitch / 2.0}] $y0
    boundary_stacks 0 $y0
    boundary_stacks [expr {$pitch * $slot}] $y0
    return [expr {$pitch * ($slot + 1)}]
}

# gm row: gmn and gmp interleaved as n6 p n6 p p n6 p n6. Each segment's gmn
# units sit in pairs mirrored about the row centre, and the two gmp units of
# the switched segments sit at the centre, so that every gain step keeps the
# row's centroid (the gmp centroid moves by a sixth of a pitch at -2.5 dB).
# Segment 0 is always on, segments 1 and 2 follow seg_en_0 and seg_en_1.
set gmn [list $gate_n_bus $out_n_bus]
set gmp [list $gate_p_bus $out_p_bus]
set gmp_segments {7 0 14 1 15 2 22 0}
set gmn_left {1 2 3 4 5 6 8 9 10 11 12 13}
set gmn_pattern {0 1 0 2 0 1 0 2 0 1 0 2}
set kinds {}
set segments {}
for {set slot 1} {$slot <= 28} {incr slot} {
    if {[dict exists $gmp_segments $slot]} {
        lappend kinds $gmp
        lappend segments [dict get $gmp_segments $slot]
        continue
    }
    set left [expr {$slot <= 14 ? $slot : 29 - $slot}]
    lappend kinds $gmn
    lappend segments [lindex $gmn_pattern [lsearch -exact $gmn_left $left]]
}
set gm_y 0
use_geometry 2
set gm_end [gm_row xg $gm_y $kinds $segments]
set gm_vss_strap [list $vss_strap_bottom $vss_strap_top]
set gm_vdd_strap [list $vdd_strap_bottom $vdd_strap_top]

# The row's pfets share one n-well from the units' pfets to the header tops,
# tied to vcore by the header rings: the units' own rings have no metal.
set well_top [expr {$gm_y + $head_y + $head_w / 2.0 + 1.095}]
rect nwell 0 [expr {$gm_y + $pfet_y + 1.4 + $head_p}] $gm_end $well_top

# Am row above it, its gates on a metal4 rf bus below the vss strap
use_geometry 1
set am_y 176.1
set am_kinds {}
for {set i 0} {$i < 15} {incr i} { lappend am_kinds [list $rf_bus $track_out] }
set am_end [row xa $am_y $am_kinds]

# Supply network: metal4 straps over both rows, fed at both ends from metal5
# spines that carry the pins. The right spines stand between the gm row's end
# and C_lag, whose top plate is metal4, and every strap ends at them. The
# inner spines are split: vcore from the gm row's dummies to the top of the
# header strap, vdd above it over the Am row.
set vss_left [list -4.5 [expr {-4.5 + $spine_w}]]
set vdd_left [list [expr {-4.5 + $spine_w + $spine_gap}] [expr {-4.5 + 2 * $spine_w + $spine_gap}]]
set vss_right [list [expr {$gm_end + 0.5}] [expr {$gm_end + 0.5 + $spine_w}]]
set vdd_right [list [expr {$gm_end + 0.5 - $spine_gap - $spine_w}] [expr {$gm_end + 0.5 - $spine_gap}]]
# The gm row's vss strap lies over the footers and its vcore strap over the
# headers. The vss spines run from the footers' strap to the Am row, the vcore
# spines from the dummies' stacks.
set foot_strap [list [expr {$foot_y - $foot_w / 2.0 - 0.5}] [expr {$foot_y + $foot_w / 2.0 + 1.5}]]
set head_strap [list [expr {$head_y - $head_w / 2.0 - 0.3}] [expr {$head_y + $head_w / 2.0 + 0.8}]]
# the vss spines reach 0.4 um below the strap to enclose its lowest via4 cuts
set spine_bottom [expr {$gm_y + [lindex $foot_strap 0] - 0.4}]
set spine_top [expr {$am_y + $vdd_strap_top}]
set vcore_spine_bottom [expr {$gm_y + [lindex $gm_vdd_strap 0]}]
set vcore_spine_top [expr {$gm_y + [lindex $head_strap 1]}]
set vdd_spine_bottom [expr {$vcore_spine_top + $spine_gap}]

# Metal5 over each strap, split at the 1.6 um metal5 space between vss and
# vdd. The Am row's vss metal5 ends short of the vdd spines and reaches the
# vss spines through its metal4.
set vss_m5_top 1.25
set vdd_m5_bottom [expr {$vss_m5_top + $spine_gap}]

proc spine {name x1 x2 y1 y2 pin_y} {
    rect m5 $x1 $y1 $x2 $y2
    pin $name m5 $x1 [expr {$pin_y - 1.0}] $x2 [expr {$pin_y + 1.0}]
}

# via4 from each strap to its spines, over the part of the strap the spine covers
proc strap {spines y1 y2 spine_y1} {
    rect m4 [lindex $spines 0 0] $y1 [lindex $spines end 1] $y2
    set cut_bottom [expr {$y1 < $spine_y1 ? $spine_y1 + 0.12 : $y1}]
    foreach spine $spines {
        lassign $spine sx1 sx2
        rect via4 [expr {$sx1 + 0.12}] $cut_bottom [expr {$sx2 - 0.12}] $y2
    }
}

# Drawn as one array, via4 made extresist leave metal5 out of the network, so
# the cuts are grouped at the unit centres, clear of the boundary stacks.
proc m5_strap {x1 x2 y1 y2} {
    global pitch
    rect m5 $x1 $y1 $x2 $y2
    for {set slot 0} {$slot * $pitch < $x2} {incr slot} {
        set xc [expr {$slot * $pitch + $pitch / 2.0}]
        if {$xc - 0.72 < $x1 || $xc + 0.72 > $x2} continue
        rect via4 [expr {$xc - 0.6}] [expr {$y1 + 0.12}] [expr {$xc + 0.6}] [expr {$y2 - 0.12}]
    }
}

lassign $foot_strap foot_bottom foot_top
lassign $head_strap head_bottom head_top
strap [list $vss_left $vss_right] [expr {$gm_y + $foot_bottom}] [expr {$gm_y + $foot_top}] $spine_bottom
# via3 and via4 painted on one spot leave only the later one, so the via4
# under the right vdd spine keeps clear of the last unit's header stacks
set vdd_right_clear [list [expr {$gm_end - 2 * $pitch + $pitch / 2.0 + 2.0}] [lindex $vdd_right 1]]
strap [list $vdd_left $vdd_right_clear] [expr {$gm_y + $head_bottom}] [expr {$gm_y + $head_top}] $vcore_spine_bottom
m5_strap [lindex $vss_left 0] [lindex $vss_right 1] [expr {$gm_y + $foot_bottom}] [expr {$gm_y + $foot_top}]
m5_strap [lindex $vdd_left 0] [lindex $vdd_right 1] [expr {$gm_y + $head_bottom}] [expr {$gm_y + $head_top}]

# the dummies' stacks to the spines at each end of the gm row
lassign $gm_vss_strap y1 y2
foreach {x1 x2 spine} [list [lindex $vss_left 0] 1.11 $vss_left \
        [expr {$gm_end - $pitch + 0.165}] [lindex $vss_right 1] $vss_right] {
    rect m4 $x1 [expr {$gm_y + $y1}] $x2 [expr {$gm_y + $y2}]
    rect via4 [expr {[lindex $spine 0] + 0.12}] [expr {$gm_y + $y1}] [expr {[lindex $spine 1] - 0.12}] [expr {$gm_y + $y2}]
}
lassign $gm_vdd_strap y1 y2
foreach {x1 x2 spine} [list 0.165 [lindex $vdd_left 1] $vdd_left \
        [expr {$gm_end - $pitch + 0.165}] [lindex $vdd_right 1] [list [expr {$gm_end - $pitch + 1.4}] [lindex $vdd_right 1]]] {
    rect m4 $x1 [expr {$gm_y + $y1}] $x2 [expr {$gm_y + $y2}]
    rect via4 [expr {[lindex $spine 0] + 0.12}] [expr {$gm_y + $y1}] [expr {[lindex $spine 1] - 0.12}] [expr {$gm_y + $y2}]
}

strap [list $vss_left $vss_right] [expr {$am_y + $vss_strap_bottom}] [expr {$am_y + $vss_strap_top}] $spine_bottom
strap [list $vdd_left $vdd_right] [expr {$am_y + $vdd_strap_bottom}] [expr {$am_y + $vdd_strap_top}] $vdd_spine_bottom
m5_strap [lindex $vdd_left 0] [lindex $vdd_right 1] [expr {$am_y + $vdd_m5_bottom}] [expr {$am_y + $vdd_strap_top}]
m5_strap [expr {[lindex $vdd_left 1] + $spine_gap}] [expr {[lindex $vdd_right 0] - $spine_gap}] \
    [expr {$am_y + $vss_strap_bottom}] [expr {$am_y + $vss_m5_top}]

# vss pins halfway up the headers, vdd pins beside the Am row. The vcore pins
# sit below the header strap: on the metal5 sheet over the strap, extresist
# kept only one of the two vcore labels as a node.
set pin_y [expr {$gm_y + $head_y}]
set vcore_pin_y [expr {$gm_y + ([lindex $gm_vdd_strap 1] + $head_y - $head_w / 2.0) / 2.0}]
set vdd_pin_y [expr {($vdd_spine_bottom + $spine_top) / 2.0}]
foreach x_range [list $vss_left $vss_right] { spine vss {*}$x_range $spine_bottom $spine_top $pin_y }
foreach x_range [list $vdd_left $vdd_right] {
    spine vcore {*}$x_range $vcore_spine_bottom $vcore_spine_top $vcore_pin_y
    spine vdd {*}$x_range $vdd_spine_bottom $spine_top $vdd_pin_y
}

# am_out track, rf bus and Rf beside the Am row end
set track_start 5.0
track [expr {$am_y + $track_out}] $track_start [expr {$am_end + 8.5}]
bus $rf_bus $am_y $track_start [expr {$am_end + 1.0}]
bus_pin rf $rf_bus $am_y $am_end [expr {$am_end + 1.0}]

set rf_x [expr {$am_end + 7.0}]
set rf_y [expr {$am_y + 3.0}]
device sky130_fd_pr__res_high_po_5p73 rf $rf_x $rf_y w 5.73 l 3.57 nx 1 guard 1
rect m2 [expr {$rf_x - 2.0}] [expr {$rf_y + 2.2}] [expr {$rf_x + 1.5}] [expr {$am_y + $track_out + 0.25}]
via_box [expr {$rf_x - 1.8}] [expr {$rf_y + 2.3}] [expr {$rf_x + 1.3}] [expr {$rf_y + 3.3}] via1_draw
box [expr {$rf_x - 2.0}]um [expr {$am_y + $track_out - 0.25}]um [expr {$rf_x + 1.5}]um [expr {$am_y + $track_out + 0.25}]um
label am_out c m2
pin rf_fb m1 [expr {$rf_x - 2.8}] [expr {$rf_y - 3.8}] [expr {$rf_x + 2.8}] [expr {$rf_y - 1.8}]

# gm buses. gate_n and gate_p are fed from pins at the core's left edge, and
# gate_n has metal5 over the part of its metal4 that keeps clear of the spines.
set core_left [lindex $vss_left 0]
# each gate bus ends just past its bank's last unit
proc last_slot {kinds kind} { return [expr {[lindex [lsearch -all -exact $kinds $kind] end] + 1}] }
set gate_n_end [expr {$pitch * [last_slot $kinds $gmn] + $pitch / 2.0 + $in_x + 0.5}]
set gate_p_end [expr {$pitch * [last_slot $kinds $gmp] + $pitch / 2.0 + $in_x + 0.5}]
bus $gate_n_bus $gm_y $core_left $gate_n_end
bus $gate_p_bus $gm_y $core_left $gate_p_end
set gate_m5_bottom [expr {$gm_y + [lindex $gate_n_bus 0]}]
set gate_m5_top [expr {$gm_y + [lindex $gm_vss_strap 0] - 1.6}]
set gate_m5_left [expr {[lindex $vss_left 1] + $spine_gap}]
rect m5 $gate_m5_left $gate_m5_bottom $gate_n_end $gate_m5_top
# Drawn as one array along the bus, the via4 made extresist leave the metal5
# out of the network, so the cuts are grouped at the unit boundaries.
for {set boundary 1} {$boundary * $pitch + 0.6 < $gate_n_end} {incr boundary} {
    set xb [expr {$boundary * $pitch}]
    rect via4 [expr {$xb - 0.6}] [expr {$gate_m5_bottom + 0.12}] [expr {$xb + 0.6}] [expr {$gate_m5_top - 0.12}]
}
bus_pin gate_n $gate_n_bus $gm_y $core_left [expr {$core_left + 1.0}]
bus_pin gate_p $gate_p_bus $gm_y $core_left [expr {$core_left + 1.0}]

# Enable lines on metal3 along the row: under the footers vdd (segment 0),
# seg_en_0 and seg_en_1, over the headers vss, seg_en_0_b and seg_en_1_b. The
# inverters stand left of the core, their vss on a metal4 stub from the
# spine, and seg_en_0 and seg_en_1 come up to them from the pins. The header
# strap is vcore, so the inverters' vdd and segment 0's footer line come down
# on a metal3 drop from the Am row's vdd strap, left of the inverters.
set line_end [expr {$gm_end - $pitch - 0.8}]
set inv_y [expr {$gm_y + 128.0}]
set inv_x {-8.5 -13.5}
set vdd_drop_x -16.5
lassign $foot_lines foot_vdd foot_en_0 foot_en_1
lassign $head_lines head_vss head_en_0 head_en_1
proc line {y x1 x2} { rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }

set am_vdd_y1 [expr {$am_y + $vdd_strap_bottom}]
set am_vdd_y2 [expr {$am_y + $vdd_strap_top}]
rect m4 [expr {$vdd_drop_x - 0.6}] $am_vdd_y1 [lindex $vdd_left 0] $am_vdd_y2
rect m3 [expr {$vdd_drop_x - 0.2}] [expr {$gm_y + $foot_vdd - 0.25}] [expr {$vdd_drop_x + 0.2}] [expr {$am_vdd_y2 - 0.3}]
foreach dy {0.6 1.4 2.2} { via3 $vdd_drop_x [expr {$am_vdd_y2 - $dy}] }
line [expr {$gm_y + $foot_vdd}] [expr {$vdd_drop_x - 0.2}] $line_end

lassign $vss_left spine_x1 spine_x2
rect m4 $spine_x1 [expr {$gm_y + $head_vss - 0.9}] $spine_x2 [expr {$gm_y + $head_vss + 0.9}]
via4_under [expr {$spine_x1 + 2.4}] [expr {$gm_y + $head_vss - 0.8}] [expr {$spine_x2 - 0.12}] [expr {$gm_y + $head_vss + 0.8}]
rect via3 [expr {$spine_x1 + 0.1}] [expr {$gm_y + $head_vss - 0.2}] [expr {$spine_x1 + 2.0}] [expr {$gm_y + $head_vss + 0.2}]
line [expr {$gm_y + $head_vss}] $spine_x1 $line_end

set stub_left [expr {[lindex $inv_x end] - 2.0}]
rect m4 $stub_left [expr {$inv_y - 1.0}] $spine_x2 [expr {$inv_y + 1.0}]
via4_under [expr {$spine_x1 + 0.12}] [expr {$inv_y - 0.8}] [expr {$spine_x2 - 0.12}] [expr {$inv_y + 0.8}]
set inv_vdd_y [expr {$inv_y + $inv_pfet_y}]
rect m4 [expr {$vdd_drop_x - 0.6}] [expr {$inv_vdd_y - 1.0}] [expr {[lindex $inv_x 0] - 0.95}] [expr {$inv_vdd_y + 1.0}]
foreach dy {-0.4 0.4} { via3 $vdd_drop_x [expr {$inv_vdd_y + $dy}] }

foreach x $inv_x index {0 1} foot_y_line [list $foot_en_0 $foot_en_1] head_y_line [list $head_en_0 $head_en_1] {
    place lnta_enable_inverter xinv$index $x $inv_y
    set in_x_abs [expr {$x - 0.24}]
    set out_x_abs [expr {$x + $inv_out_x}]
    rect m3 [expr {$in_x_abs - 0.19}] [expr {$gm_y + $foot_y_line - 0.25}] [expr {$in_x_abs + 0.19}] [expr {$inv_y + $inv_in_y}]
    line [expr {$gm_y + $foot_y_line}] [expr {$in_x_abs - 0.19}] $line_end
    pin seg_en_$index m3 [expr {$in_x_abs - 0.19}] [expr {$gm_y + $foot_y_line + 4.0}] [expr {$in_x_abs + 0.19}] [expr {$gm_y + $foot_y_line + 6.0}]
    rect m3 [expr {$out_x_abs - 0.19}] [expr {$inv_y + $inv_pfet_y - 1.2}] [expr {$out_x_abs + 0.19}] [expr {$gm_y + $head_y_line + 0.25}]
    line [expr {$gm_y + $head_y_line}] [expr {$out_x_abs - 0.19}] $line_end
}

# out_n and out_p run the same length to the row end, where each drops on metal3
set out_n_drop [expr {$gm_end + 3.6}]
set out_p_drop [expr {$gm_end + 2.4}]
set out_start 7.4
bus $out_n_bus $gm_y $out_start [expr {$out_n_drop + 0.21}]
bus $out_p_bus $gm_y [expr {$out_start - 1.2}] [expr {$out_p_drop + 0.21}]

# C_lag at the out_n pin; its bottom plate is reached from below at the far side.
# The column's lower edge stays 18.7 um below the gm row, so that the lower
# bottom-plate bridge fits under the out_n turn; the generator spaces the
# units 3.2 um apart.
set clag_y [expr {$gm_y - 18.7 + ($clag_ny * $clag_l + 3.2) / 2.0}]
set clag_x [expr {$out_n_drop + 3.0 + ($clag_w > $clag_l ? $clag_w : $clag_l) / 2.0}]
device sky130_fd_pr__cap_mim_m3_1 clag $clag_x $clag_y w $clag_w l $clag_l nx 1 ny $clag_ny
lassign [cell_box clag] clag_left clag_bottom clag_right clag_top
select clear
bus $out_n_bus $gm_y $out_n_drop [expr {$clag_left + 1.0}]
bus_pin out_n $out_n_bus $gm_y [expr {$out_n_drop + 0.5}] [expr {$out_n_drop + 1.5}]
# one bottom-plate tap at the middle of each unit of the column
set clag_tap [expr {$clag_right - 0.7}]
set clag_pitch [expr {($clag_top - $clag_bottom) / $clag_ny}]
set clag_taps {}
for {set unit 0} {$unit < $clag_ny} {incr unit} {
    lappend clag_taps [expr {$clag_bottom + ($unit + 0.5) * $clag_pitch}]
}
rect m2 $gm_end [expr {$gm_y - 0.48}] [expr {$clag_tap + 0.2}] [expr {$gm_y - 0.12}]
set tap_low [expr {min($gm_y - 0.48, [lindex $clag_taps 0] - 0.2)}]
set tap_high [expr {max($gm_y - 0.12, [lindex $clag_taps end] + 0.2)}]
rect m2 [expr {$clag_tap - 0.2}] $tap_low [expr {$clag_tap + 0.2}] $tap_high
foreach y $clag_taps { via2 $clag_tap $y }
bus_pin out_p $out_p_bus $gm_y [expr {$out_p_drop - 1.5}] [expr {$out_p_drop - 0.5}]

# Rbn and Rbp below the footers' enable lines, ends up
set rbn_nx 10
set rbn_seg 13.67
set rbp_nx 40
set rbp_seg 17.18
set res_y [expr {$gm_y + [tcl::mathfunc::min {*}$foot_lines] - 13.0}]
set rbn_x [expr {$gm_end - 5.0}]
set rbn_y $res_y
device sky130_fd_pr__res_high_po_0p69 rbn $rbn_x $rbn_y w 0.69 l $rbn_seg nx $rbn_nx snake 1 guard 1
set rbp_x [expr {$rbn_x - 33.0}]
set rbp_y [expr {$res_y - 3.6}]
device sky130_fd_pr__res_high_po_0p69 rbp $rbp_x $rbp_y w 0.69 l $rbp_seg nx $rbp_nx snake 1 guard 1
foreach {cell x y} [list rbn $rbn_x $rbn_y rbp $rbp_x $rbp_y] {
    select cell $cell
    upsidedown
    center_cell $cell $x $y
    set ${cell}_box [cell_box $cell]
}
select clear

# resistor ends sit 1.12 um in from the sides and 1.855 um down from the top
proc res_ends {bbox} {
    lassign $bbox x1 y1 x2 y2
    set y [expr {$y2 - 1.855}]
    return [list [expr {$x1 + 1.12}] $y [expr {$x2 - 1.12}] $y]
}
lassign [res_ends $rbn_box] rbn_lx rbn_ly rbn_rx rbn_ry
lassign [res_ends $rbp_box] rbp_lx rbp_ly rbp_rx rbp_ry

stack_li_m3 $rbn_rx $rbn_ry
bus_tap $out_n_drop [expr {$rbn_ry - 0.2 - $gm_y}] $out_n_bus $gm_y
rect m3 [expr {$rbn_rx - 0.19}] [expr {$rbn_ry - 0.2}] $out_n_drop [expr {$rbn_ry + 0.2}]
stack_li_m3 $rbn_lx $rbn_ly
pin gate_n_fb m3 [expr {$rbn_lx - 0.3}] [expr {$rbn_ly - 0.4}] [expr {$rbn_lx + 0.3}] [expr {$rbn_ly + 0.4}]

set out_p_turn [expr {[lindex $rbn_box 3] - 0.3}]
bus_tap $out_p_drop [expr {$out_p_turn - 0.2 - $gm_y}] $out_p_bus $gm_y
rect m3 [expr {$rbp_rx - 0.2}] [expr {$out_p_turn - 0.2}] $out_p_drop [expr {$out_p_turn + 0.2}]
rect m3 [expr {$rbp_rx - 0.2}] [expr {$rbp_ry - 0.2}] [expr {$rbp_rx + 0.2}] $out_p_turn
stack_li_m3 $rbp_rx $rbp_ry
stack_li_m3 $rbp_lx $rbp_ly
pin gate_p_fb m3 [expr {$rbp_lx - 0.3}] [expr {$rbp_ly - 0.4}] [expr {$rbp_lx + 0.3}] [expr {$rbp_ly + 0.4}]

# C_lag's bottom plates to the right vss spine on metal3 bridges: the upper
# unit from a metal4 patch under the spine above the out buses, the lower one
# from a metal4 column off the footers' strap, right of the out_n drop. A
# metal2 tap alone put about 19 ohm in series with C_lag and cost about 3% of Gm.
lassign $vss_right drop_x1 drop_x2
set bridge_x2 [expr {$clag_left + 1.0}]
set column_x1 [expr {$out_n_drop + 0.7}]
set lower_bottom [expr {$gm_y + [lindex $gate_p_bus 0]}]
set lower_top [expr {$gm_y + [lindex $gm_vss_strap 0] - 0.6}]
set upper_bottom [expr {$gm_y + [lindex $out_p_bus 1] + 1.5}]
set upper_top [expr {$upper_bottom + 5.0}]
rect m4 $column_x1 [expr {$gm_y + $foot_top - 0.5}] $drop_x2 [expr {$gm_y + [lindex $gm_vss_strap 0] + 0.5}]
rect m4 $drop_x1 $upper_bottom $drop_x2 $upper_top
via4_under [expr {$drop_x1 + 0.12}] [expr {$upper_bottom + 0.12}] [expr {$drop_x1 + 2.2}] [expr {$upper_top - 0.12}]
foreach {x1 y1 y2} [list $column_x1 $lower_bottom $lower_top [expr {$drop_x1 + 2.5}] $upper_bottom $upper_top] {
    rect m3 $x1 $y1 $bridge_x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$drop_x2 - 0.1}] [expr {$y2 - 0.1}]
}

# The third unit sits 3.2 um above the column, right-aligned with it. Its
# top plate joins the column's on a metal4 strip, and its bottom plate has a
# metal3 bridge of its own to the spine.
device sky130_fd_pr__cap_mim_m3_1 clag3 $clag_x [expr {$clag_top + 10.0}] w $clag_third l $clag_third nx 1 ny 1
lassign [cell_box clag3] x1 y1 x2 y2
center_cell clag3 [expr {$clag_right - ($x2 - $x1) / 2.0}] [expr {$clag_top + 3.2 + ($y2 - $y1) / 2.0}]
lassign [cell_box clag3] third_left third_bottom third_right third_top
select clear
rect m4 [expr {$third_left + 2.0}] [expr {$clag_top - 2.0}] [expr {$third_left + 4.0}] [expr {$third_bottom + 2.0}]
set third_y1 [expr {$third_bottom + 1.0}]
set third_y2 [expr {$third_top - 1.0}]
rect m4 $drop_x1 $third_y1 $drop_x2 $third_y2
via4_under [expr {$drop_x1 + 0.12}] [expr {$third_y1 + 0.12}] [expr {$drop_x1 + 2.2}] [expr {$third_y2 - 0.12}]
rect m3 [expr {$drop_x1 + 2.5}] $third_y1 [expr {$third_left + 1.0}] $third_y2
rect via3 [expr {$drop_x1 + 2.6}] [expr {$third_y1 + 0.1}] [expr {$drop_x2 - 0.1}] [expr {$third_y2 - 0.1}]

# Resistor guard rings to vss: Rf from the Am rail, Rbp from the footers'
# vss strap on a metal2 drop that passes under the enable lines, Rbn through Rbp.
set ring_x [expr {$rf_x - 3.43}]
rect m2 $am_end [expr {$am_y - 0.48}] [expr {$ring_x + 0.13}] [expr {$am_y - 0.12}]
via_box [expr {$ring_x - 0.085}] [expr {$am_y - 0.3}] [expr {$ring_x + 0.085}] [expr {$am_y + 0.3}] mcon_draw
via1v $ring_x [expr {$am_y - 0.3}]

set tie_x [expr {$pitch * 17}]
set ring_y [expr {[lindex $rbp_box 3] - 0.21}]
set tie_top [expr {$gm_y + $foot_bottom + 0.45}]
stack [expr {$tie_x - 0.35}] [expr {$tie_x + 0.35}] [expr {$tie_x - 0.25}] [expr {$tie_top - 0.25}] \
    [expr {$tie_x + 0.25}] [expr {$tie_top + 0.25}] [expr {$tie_top - 0.35}] [expr {$tie_top + 0.35}]
rect m2 [expr {$tie_x - 0.3}] [expr {$ring_y - 0.2}] [expr {$tie_x + 0.3}] [expr {$tie_top + 0.3}]
via_box [expr {$tie_x - 0.5}] [expr {$ring_y - 0.085}] [expr {$tie_x + 0.5}] [expr {$ring_y + 0.085}] mcon_draw
via_box [expr {$tie_x - 0.4}] [expr {$ring_y - 0.13}] [expr {$tie_x + 0.4}] [expr {$ring_y + 0.13}] via1_draw
rect li [expr {[lindex $rbp_box 2] - 0.3}] [expr {$rbn_y - 0.15}] [expr {[lindex $rbn_box 0] + 0.3}] [expr {$rbn_y + 0.15}]

# Shunt loads left of the core, one column a pair: the pfet switch at the top,
# its resistor to the output node, the resistor to the nfet switch and the
# nfet switch at the bottom. The switches' sources line up at load_vdd_y and
# load_vss_y on metal4 stubs from the spines, and the gates come out on
# metal2 above and below the columns to the enable lines beside the inverters.
set load_vdd_y 112.0
set load_vss_y 60.0
set load_pitch 10.0
set load_right -20.0

# Four-finger switch with its source strap on a stack to metal4 at source_y and
# its drain strap a quarter of the finger from the centre on the other side.
# A gmn pair carries about 2.4 mA at ff_cold with vcore at the full supply,
# so the straps of the long fingers grow along them for more via1 and via2 cuts.
proc load_switch {gencell name x source_y w gate_end} {
    set sign [expr {$gate_end eq "top" ? 1 : -1}]
    set yc [expr {$source_y - $sign * $w / 4.0}]
    device $gencell $name $x $yc w $w l 0.15 nf 4 guard 1 topc 1 botc 1
    set half [expr {$w / 2.0}]
    set strap [expr {$w < 3.0 ? 0.18 : max(0.25, min(2.0, $w / 4.0 - 0.8))}]
    rect li [expr {$x + 0.96}] [expr {$yc - 0.085}] [expr {$x + 1.53}] [expr {$yc + 0.085}]
    rect li [expr {$x - 1.53}] [expr {$yc - 0.085}] [expr {$x - 0.96}] [expr {$yc + 0.085}]

    if {$strap > 0.25} {
        foreach dx {-0.96 0 0.96} { via1_column [expr {$x + $dx}] [expr {$source_y - $strap + 0.1}] [expr {$source_y + $strap - 0.1}] }
    } else {
        foreach dx {-0.96 0 0.96} { via1v [expr {$x + $dx}] $source_y }
    }
    set tab [expr {max(0.3, $strap + 0.05)}]
    rect m2 [expr {$x - 1.09}] [expr {$source_y - $strap}] [expr {$x + 1.65}] [expr {$source_y + $strap}]
    rect m2 [expr {$x + 0.95}] [expr {$source_y - $tab}] [expr {$x + 1.65}] [expr {$source_y + $tab}]
    stack [expr {$x + 0.95}] [expr {$x + 1.65}] [expr {$x + 1.05}] [expr {$source_y - $tab + 0.1}] \
        [expr {$x + 1.55}] [expr {$source_y + $tab - 0.1}] [expr {$source_y - $tab}] [expr {$source_y + $tab}]
    set drain_y [expr {$yc - $sign * $w / 4.0}]
    if {$strap > 0.25} {
        foreach dx {-0.48 0.48} { via1_column [expr {$x + $dx}] [expr {$drain_y - $strap + 0.1}] [expr {$drain_y + $strap - 0.1}] }
    } else {
        foreach dx {-0.48 0.48} { via1v [expr {$x + $dx}] $drain_y }
    }
    rect m2 [expr {$x - 0.61}] [expr {$drain_y - $strap}] [expr {$x + 0.61}] [expr {$drain_y + $strap}]

    set edge [expr {$yc + $sign * $half}]
    set poly_far [expr {$edge + $sign * ($gencell eq "sky130_fd_pr__pfet_01v8" ? 0.485 : 0.44)}]
    set poly_near [expr {$edge + $sign * 0.10}]
    rect poly [expr {$x - 0.885}] [expr {min($poly_near, $poly_far)}] [expr {$x + 0.885}] [expr {max($poly_near, $poly_far)}]
    set pad_near [expr {$edge + $sign * 0.205}]
    set pad_far [expr {$edge + $sign * 0.60}]
    rect m1 [expr {$x - 0.865}] [expr {min($pad_near, $pad_far)}] [expr {$x + 0.865}] [expr {max($pad_near, $pad_far)}]
    set far_edge [expr {$yc - $sign * $half}]
    rect m1 [expr {$x - 0.865}] [expr {min($far_edge - $sign * 0.205, $far_edge - $sign * 0.44)}] \
        [expr {$x + 0.865}] [expr {max($far_edge - $sign * 0.205, $far_edge - $sign * 0.44)}]
    set via_y [expr {$edge + $sign * 0.40}]
    set stub_x [expr {$x + $sign * 0.24}]
    via1 $stub_x $via_y
    return [list $drain_y $stub_x $via_y [expr {$yc + $sign * ($half + 1.095)}]]
}

# straight res_high_po with its ring; returns the centres of its two end pads
proc load_resistor {cell name x yc w l} {
    device $cell $name $x $yc w $w l $l nx 1 guard 1
    set pad [expr {$l / 2.0 + 1.05}]
    set via_half [expr {$w > 2.0 ? 1.0 : 0.13}]
    foreach y [list [expr {$yc + $pad}] [expr {$yc - $pad}]] {
        via_box [expr {$x - $via_half}] [expr {$y - 0.5}] [expr {$x + $via_half}] [expr {$y + 0.5}] via1_draw
    }
    return [list [expr {$yc + $pad}] [expr {$yc - $pad}]]
}

# one pair: returns the x of its out line and the ends of its gate stubs
proc load_pair {index x res_cell res_w res_half up_l down_l n_w p_w} {
    global load_vdd_y load_vss_y
    lassign [load_switch sky130_fd_pr__pfet_01v8 load_p$index $x $load_vdd_y $p_w top] p_drain p_stub_x p_via_y p_bottom
    set p_bottom [expr {$load_vdd_y - $p_w / 4.0 - $p_w / 2.0 - 1.095}]
    set up_half [expr {$up_l / 2.0 + 2.855}]
    set down_half [expr {$down_l / 2.0 + 2.855}]
    set up_y [expr {$p_bottom - 0.6 - $up_half}]
    set down_y [expr {$up_y - $up_half - 0.6 - $down_half}]
    lassign [load_resistor $res_cell load_ru$index $x $up_y $res_w $up_l] up_top up_bottom
    lassign [load_resistor $res_cell load_rd$index $x $down_y $res_w $down_l] down_top down_bottom
    lassign [load_switch sky130_fd_pr__nfet_01v8 load_n$index $x $load_vss_y $n_w bottom] n_drain n_stub_x n_via_y n_top

    # drains to the resistor ends, the output node between the resistors
    set half_w [expr {$res_w > 2.0 ? 0.6 : 0.25}]
    rect m2 [expr {$x - $half_w}] $up_top [expr {$x + $half_w}] $p_drain
    rect m2 [expr {$x - $half_w}] $n_drain [expr {$x + $half_w}] $down_bottom
    rect m2 [expr {$x - $half_w}] $down_top [expr {$x + $half_w}] $up_bottom
    set node_y [expr {($up_bottom + $down_top) / 2.0}]
    via2 $x $node_y
    set line_x [expr {$x - 3.0}]
    rect m3 [expr {$line_x - 0.19}] [expr {$node_y - 0.2}] [expr {$x + 0.19}] [expr {$node_y + 0.2}]

    # resistor rings to the nfet ring, which its sources tie to vss
    set ring_x [expr {$x + 0.8}]
    rect li [expr {$ring_x - 0.15}] [expr {$down_y + $down_half - 0.2}] [expr {$ring_x + 0.15}] [expr {$up_y - $up_half + 0.2}]
    rect li [expr {$ring_x - 0.15}] [expr {$load_vss_y + $n_w / 4.0 + $n_w / 2.0 + 0.83}] [expr {$ring_x + 0.15}] [expr {$down_y - $down_half + 0.2}]
    return [list $line_x $node_y $p_stub_x $p_via_y $n_stub_x $n_via_y]
}

# Columns from the left: gmp segment 1, gmn segment 1, gmn segment 2, gmp
# segment 2, so that both banks' loads sit symmetrically about the group centre
set load_columns {
    {p 0 sky130_fd_pr__res_high_po_1p41 1.41 10.86 10.19 2.4 4.8}
    {n 0 sky130_fd_pr__res_high_po_5p73 5.73 6.69 6.26 8 20}
    {n 1 sky130_fd_pr__res_high_po_5p73 5.73 6.69 6.26 8 20}
    {p 1 sky130_fd_pr__res_high_po_1p41 1.41 10.86 10.19 2.4 4.8}
}
set load_left [expr {$load_right - 3 * $load_pitch}]
set en_lines [list [expr {[lindex $inv_x 0] - 0.24}] [expr {[lindex $inv_x 1] - 0.24}]]
set en_b_lines [list [expr {[lindex $inv_x 0] + $inv_out_x}] [expr {[lindex $inv_x 1] + $inv_out_x}]]
set bus_left [expr {$load_left - 4.0}]
bus $out_n_bus $gm_y $bus_left $out_start
bus $out_p_bus $gm_y $bus_left [expr {$out_start - 1.2}]
set column 0
foreach entry $load_columns {
    lassign $entry bank segment res_cell res_w up_l down_l n_w p_w
    set x [expr {$load_left + $column * $load_pitch}]
    lassign [load_pair $bank$segment $x $res_cell $res_w 0 $up_l $down_l $n_w $p_w] line_x node_y p_stub_x p_via_y n_stub_x n_via_y
    bus_tap $line_x [expr {$node_y + 0.2 - $gm_y}] [set out_${bank}_bus] $gm_y

    # gates: the leftmost column takes the outermost line
    set p_line [expr {$load_vdd_y + 11.0 - $column}]
    set n_line [expr {$load_vss_y - 6.5 + $column}]
    foreach {stub_x via_y line target} [list $p_stub_x $p_via_y $p_line [lindex $en_lines $segment] \
            $n_stub_x $n_via_y $n_line [lindex $en_b_lines $segment]] {
        rect m2 [expr {$stub_x - 0.2}] [expr {min($via_y, $line) - 0.2}] [expr {$stub_x + 0.2}] [expr {max($via_y, $line) + 0.2}]
        rect m2 [expr {$stub_x - 0.2}] [expr {$line - 0.2}] [expr {$target + 0.2}] [expr {$line + 0.2}]
        via2 $target $line
    }
    incr column
}

# the inverted enables run down from the inverters past the lowest gate line
foreach x $en_b_lines {
    rect m3 [expr {$x - 0.19}] [expr {$load_vss_y - 7.0}] [expr {$x + 0.19}] [expr {$inv_y + 0.9}]
}

# supply stubs: vdd onto the header strap, vss onto the left spine
set stub_x1 [expr {$load_left + 0.5}]
rect m4 $stub_x1 [expr {$load_vdd_y - 1.0}] [expr {[lindex $vdd_left 0] + 0.6}] [expr {$load_vdd_y + 1.0}]
rect m4 $stub_x1 [expr {$load_vss_y - 1.0}] [lindex $vss_left 1] [expr {$load_vss_y + 1.0}]
via4_under [expr {[lindex $vss_left 0] + 0.12}] [expr {$load_vss_y - 0.8}] [expr {[lindex $vss_left 1] - 0.12}] [expr {$load_vss_y + 0.8}]

gds write $out_dir/lnta_core.gds
select top cell
set bbox {}
foreach value [box values] { lappend bbox [expr {$value / 200.0}] }
puts "lnta_core bounding box (um): $bbox"
quit -noprompt
