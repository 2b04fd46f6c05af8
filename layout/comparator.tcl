# ---------------------------------------------------------------------------
# comparator.tcl
# Drawn column comparator with matched input
# ---------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl

set out_dir build/layout
file mkdir $out_dir

# Capacitor sides (um), as in the schematic, and the width of the narrow
# dummy units
set unit_side  8.12
set cb_side    2.2
set dummy_side 2.2

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# name  kind  w  l  nf  drain  gate  source  body  flip
# w is the total width. Kinds: hp and hn are hv MOS, lp and ln lv MOS.
# Split devices carry a letter suffix and are joined again by LVS as
# parallel devices. flip 1 mirrors a cell left to right. A device listed
# under strip_nets and gate_nets takes its nets from there instead.

set devices {
    MB1   hp 1    4    1  nbias    vb     vdd   vdd   0
    MT    hp 32   1    4  tail     pbias  vdd   vdd   0
    MB4   hp 8    1    1  pbias    pbias  vdd   vdd   0

    MZ5   hp 0.3  0.45 1  tee1     az_h   vddl  vddl  0
    MZ13  hn 0.6  0.45 2  -        az_h   -     vss   0
    MP    hp 50   0.5  10 -        -      -     tail  0
    MZ24  hn 0.6  0.45 2  -        az_h   -     vss   1
    MZ6   hp 0.3  0.45 1  tee2     az_h   vddl  vddl  1

    MB2   hn 1    2    1  nbias    nbias  vss   vss   0
    MB3   hn 1    2    1  pbias    nbias  vss   vss   0
    MB5   hn 0.5  2    1  vbl      nbias  vss   vss   0
    M3a   hn 2    1    1  d1       d2     vss   vss   0
    M4a   hn 2    1    1  d2       d2     vss   vss   0
    M4b   hn 2    1    1  d2       d2     vss   vss   1
    M3b   hn 2    1    1  d1       d2     vss   vss   1
    M5    hn 1    1    1  cs       d1     vss   vss   0
    M6    hn 1    0.45 1  x        vddl   cs    vss   0

    MB6   lp 0.5  1    1  vbl      vbl    vddl  vddl  0
    M7    lp 1    1    1  x        vbl    vddl  vddl  0
    M9    lp 1    0.13 1  comp_out x      vddl  vddl  0
    M8    ln 0.5  0.13 1  comp_out x      vss   vss   0
}

# Strip nets from the left of the unflipped cell. MZ13 holds the inner and
# outer auto-zero switches of the g1 side in series (MZ1 and MZ3 of the
# schematic), MZ24 those of the g2 side. MP is the preamp pair as one
# array: a shorted dummy finger at each end, then M1 M2 M2 M1 in halves of
# two fingers, each half with its drain on the strip between its fingers.
set strip_nets {
    MZ13  {g1 tee1 d1}
    MZ24  {g2 tee2 d2}
    MP    {tail tail d1 tail d2 tail d2 tail d1 tail tail}
}

# Gate nets, finger by finger, of a device whose fingers differ. A dummy
# gate marked ring is tied by metal1 straight up to its own guard ring
# (tail), so that no dummy stub runs up beside the outer g1 stubs.
set gate_nets {
    MP    {tail g1 g1 g2 g2 g2 g2 g1 g1 tail}
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Rows from the top, each a start x and its devices left to right; a
# number between devices is a gap in um. The pair array stands on the
# axis x = 0, the mirror load the same way below it, and the auto-zero
# switches mirror each other about the axis. Wells of different nets keep
# 2 um apart. M4a and M4b stand 0.9 um apart, because a mirrored cell's
# thick-oxide edge meets its neighbour's 0.01 um out of line (TGO.e).

set rows {
    {-12.98  MB1 2.0 MT 2.0 MB4}
    {centre  MZ5 2.0 MZ13 2.0 MP 2.0 MZ24 2.0 MZ6}
    {-21.65  MB2 0.4 MB3 0.4 MB5 0.4 M3a 0.4 M4a 0.9 M4b 0.4 M3b 0.4 M5 0.4 M6}
    {-6.0    MB6 0.0 M7 0.0 M9 2.0 M8}
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# findlabel leaves the box where it was when a label is missing, so the box
# is parked far away first and a miss stops the script.
proc label_xy {name} {
    box values -9999 -9999 -9999 -9999
    findlabel $name
    set b [box values]
    if {[lindex $b 0] == -9999} { error "label $name missing in [cellname list self]" }
    return [list [lindex $b 0] [lindex $b 1]]
}

# Terminal offsets of a generated MOS cell, from its own labels. The guard
# ring's left side lies 0.51 um left of the first strip. A cell with
# separate gates labels them G0, G1 and so on at the strip pitch.
proc device_pins {cell nf separate} {
    load $cell
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        set first  [label_xy D]
        set second [label_xy S]
    } else {
        set first  [label_xy D0]
        set second [label_xy S1]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set gate [label_xy [expr {$separate ? "G0" : "G"}]]
    return [dict create bbox $bbox first $first pitch $pitch gate $gate \
                body [label_xy B] ring_x [expr {[lindex $first 0] - 0.51}]]
}

# via stack between two metal levels up to metal5, centred on x y
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        paint_box via$level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

# As in the buffer, the guard ring is moved out from the gate ends
# (set_y_to_guard), and the script puts via1 on the source and drain strips
# itself, because the generator's metal2 there comes too close to the gate
# bar at short L.
set mos_options {guard 1 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 100
    conn_gates 1 doports 1 set_y_to_guard 0.9}
set generator {hp sg13_hv_pmos hn sg13_hv_nmos lp sg13_lv_pmos ln sg13_lv_nmos}

load comparator
foreach {name kind w l nf drain gate source body flip} $devices {
    set separate [dict exists $gate_nets $name]
    set options [dict replace $mos_options conn_gates [expr {$separate ? 0 : 1}]]
    set cell [magic::gencell_makecell sg13g2::[dict get $generator $kind] \
                  w [expr {$w / $nf}] l $l nf $nf {*}$options]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$k % 2 == 0 ? $drain : $source}]
    }
    if {[dict exists $strip_nets $name]} { set strips [dict get $strip_nets $name] }
    set gates [expr {$separate ? [dict get $gate_nets $name] : [list $gate]}]
    if {[llength $strips] != $nf + 1 || ($separate && [llength $gates] != $nf)} {
        error "$name: strip or gate nets do not fit $nf fingers"
    }
    set device($name) [dict create cell $cell nf $nf flip $flip strips $strips gates $gates body $body]
    if {![info exists pins($cell)]} {
        set pins($cell) [device_pins $cell $nf $separate]
    }
}
load comparator

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

set row_index 0
foreach row $rows {
    set x [lindex $row 0]
    if {$x eq "centre"} {
        set width 0
        foreach item [lrange $row 1 end] {
            if {[string is double $item]} {
                set width [expr {$width + $item}]
            } else {
                lassign [dict get $pins([dict get $device($item) cell]) bbox] bx1 by1 bx2 by2
                set width [expr {$width + $bx2 - $bx1}]
            }
        }
        set x [expr {-$width / 2.0}]
    }
    set height 0
    foreach item [lrange $row 1 end] {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        lassign [dict get $pins([dict get $device($item) cell]) bbox] bx1 by1 bx2 by2
        dict set device($item) row $row_index
        dict set device($item) ox [expr {$x - $bx1}]
        dict set device($item) oy [expr {-$by1}]
        set x [expr {$x + $bx2 - $bx1}]
        set height [expr {max($height, $by2 - $by1)}]
    }
    set row_height($row_index) $height
    set row_end($row_index) $x
    incr row_index
}
set row_count $row_index

# Terminal points of a placed device, each {net channel x y}, before the
# rows get their heights. Gates go up to the channel above the row, strips
# and body down to the channel below. A flipped device is mirrored about
# its own centre, which is the cell's origin.
proc device_terminals {name} {
    global device pins
    set info $pins([dict get $device($name) cell])
    set row  [dict get $device($name) row]
    set ox   [dict get $device($name) ox]
    set oy   [dict get $device($name) oy]
    set sign [expr {[dict get $device($name) flip] ? -1 : 1}]
    set below [expr {$row + 1}]
    lassign [dict get $info first] fx fy
    lassign [dict get $info gate] gx gy
    lassign [dict get $info body] kx ky
    set pitch [dict get $info pitch]
    set result [list [list [dict get $device($name) body] $below [expr {$ox + $sign * [dict get $info ring_x]}] [expr {$oy + $ky}] body]]
    set k 0
    foreach net [dict get $device($name) strips] {
        lappend result [list $net $below [expr {$ox + $sign * ($fx + $k * $pitch)}] [expr {$oy + $fy}] strip]
        incr k
    }
    set k 0
    foreach net [dict get $device($name) gates] {
        lappend result [list $net $row [expr {$ox + $sign * ($gx + $k * $pitch)}] [expr {$oy + $gy}] gate]
        incr k
    }
    return $result
}


# ---------------------------------------------------------------------------
# Straps
# ---------------------------------------------------------------------------
# Metal3 straps of each channel from the top, one for each net. Nets fed
# from the row above come first and nets fed from the row below last, so
# stubs from the two sides never overlap; d1, d2 and vddl are fed from both.
# az_h keeps tail between itself and the gate straps, because its 3 V edge
# would otherwise kick g1 and g2 unequally when auto-zero opens. In channel
# 1 each gate strap runs between two vss shields, so that both gates see
# the same neighbours; a second and third track of a net carry a suffix
# (vss#2). Two nets that never overlap may share a track (g1/g2): each is
# drawn at one end of the row, mirrored.

set track_pitch 0.8
set margin      0.6
set tracks {
    0 {pbias vb}
    1 {vdd nbias pbias az_h tail vss g1 vss#2 g2 vss#3}
    2 {g1/g2 vss tee1/tee2 tail vddl d1 d2 nbias}
    3 {nbias pbias cs vss d1 d2 vbl x}
    4 {vddl vss vbl x comp_out}
}

# Metal4 risers joining a net's straps, each {net x channels}. g1 and g2
# come down from the capacitor array outside the rows, mirrored about the
# axis, so that both gates see the same wiring.
set risers {
    g1     -18.5  {1 2}
    g2      18.5  {1 2}
    vss#2  -17.3  {1}
    vss#2   17.3  {1}
    vss#3  -17.3  {1}
    vss#3   17.3  {1}
    pbias   12.5  {0 1 3}
    nbias  -12.5  {1 2 3}
    tail     0.0  {1 2}
    d1      -4.0  {2 3}
    d2       4.0  {2 3}
    vss    -17.3  {1 2}
    vss     17.3  {1 2 3 4}
    vddl    13.5  {2 4}
    vbl     -5.5  {3 4}
    x       -1.0  {3 4}
}

# ---------------------------------------------------------------------------
# Vertical positions
# ---------------------------------------------------------------------------
# Channel 0 tops at y = 0, and each row stands on the channel below it.

set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_top($c) $y
    set names [dict get $tracks $c]
    for {set k 0} {$k < [llength $names]} {incr k} {
        foreach net [split [lindex $names $k] /] {
            set track($c,$net) [expr {$y - $margin - ($k + 0.5) * $track_pitch}]
        }
    }
    set y [expr {$y - 2 * $margin - [llength $names] * $track_pitch}]
    if {$c < $row_count} {
        set y [expr {$y - $row_height($c)}]
        set y_row($c) $y
    }
}

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

foreach {name kind w l nf drain gate source body flip} $devices {
    set ox [dict get $device($name) ox]
    set oy [expr {[dict get $device($name) oy] + $y_row([dict get $device($name) row])}]
    dict set device($name) oy $oy
    box values $ox $oy $ox $oy
    getcell [dict get $device($name) cell] child 0 0
    if {$flip} { sideways }
    identify $name
    select clear
}

# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------
# Metal2 from each terminal to its net's strap. Strips get their via1 at
# the middle, and the body its via1 on the guard ring corner. On fingers
# narrower than 0.8 um the via1 sits low, clear of the gate contact.

set stub_list {}
foreach {name kind w l nf drain gate source body flip} $devices {
    foreach terminal [device_terminals $name] {
        lassign $terminal net c x y0 role
        if {$net eq "ring"} {
            set ring_y [expr {[dict get $device($name) oy] - [lindex [dict get $pins([dict get $device($name) cell]) body] 1]}]
            paint_box metal1 [expr {$x - 0.235}] $y0 [expr {$x + 0.235}] [expr {$ring_y + 0.2}]
            paint_box metal2 [expr {$x - 0.1}] [expr {$y0 - 0.4}] [expr {$x + 0.1}] [expr {$y0 + 0.4}]
            continue
        }
        if {![info exists track($c,$net)]} { error "$name: no strap for $net in channel $c" }
        set y $track($c,$net)
        switch $role {
            body  {
                paint_box metal1 [expr {$x - 0.17}] [expr {$y0 - 0.17}] [expr {$x + 0.17}] [expr {$y0 + 0.17}]
                paint_box via1   [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$y0 + 0.15}]
            }
            strip {
                if {$w / $nf < 0.8} {
                    paint_box via1 [expr {$x - 0.13}] [expr {$y0 - 0.33}] [expr {$x + 0.13}] [expr {$y0 + 0.03}]
                } else {
                    paint_box via1 [expr {$x - 0.13}] [expr {$y0 - 0.2}] [expr {$x + 0.13}] [expr {$y0 + 0.2}]
                }
            }
        }
        # input gate stubs all run to the farther gate track, so that each
        # crosses the other gate's strap and the shield between them
        set y_end $y
        if {$role eq "gate" && $net in {g1 g2}} {
            set y_end [expr {max($track($c,g1), $track($c,g2))}]
        }
        paint_box metal2 [expr {$x - 0.1}] [expr {min($y_end, $y0)}] [expr {$x + 0.1}] [expr {max($y_end, $y0)}]
        paint_box via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        lappend strap_xs($c,$net) $x
        lappend stub_list [list $name $net $c $x [expr {min($y_end, $y0)}] [expr {max($y_end, $y0)}]]
    }
}

# stubs of different nets must not meet
foreach a $stub_list {
    foreach b $stub_list {
        lassign $a name_a net_a c_a x_a low_a high_a
        lassign $b name_b net_b c_b x_b low_b high_b
        if {$net_a eq $net_b || abs($x_a - $x_b) >= 0.45} continue
        if {$low_a < $high_b + 0.3 && $low_b < $high_a + 0.3} {
            error "stub of $net_a ($name_a) meets stub of $net_b ($name_b) at x = $x_a"
        }
    }
}

# ---------------------------------------------------------------------------
# Risers
# ---------------------------------------------------------------------------

proc riser {net x y_one y_other} {
    set y_bottom [expr {min($y_one, $y_other)}]
    set y_top    [expr {max($y_one, $y_other)}]
    paint_box metal4 [expr {$x - 0.2}] [expr {$y_bottom - 0.2}] [expr {$x + 0.2}] [expr {$y_top + 0.2}]
    lappend ::riser_spans [list $net $x $y_bottom $y_top]
}

set riser_spans {}

foreach {net x channels} $risers {
    set ys {}
    foreach c $channels {
        set y $track($c,$net)
        lappend ys $y
        lappend strap_xs($c,$net) $x
        paint_box via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    set riser_top($net,$x) [tcl::mathfunc::max {*}$ys]
    set riser_bottom($net,$x) [tcl::mathfunc::min {*}$ys]
}

# ---------------------------------------------------------------------------
# Input capacitor array
# ---------------------------------------------------------------------------
# CC1 (A, top plate g1, bottom plate col) and CC2 (B, top plate g2, bottom
# plate ramp) are two units each, placed A B . B A in the middle row of a
# 3 x 7 array whose other units are dummies on vss. The dummy columns at
# the ends and on the axis are narrow (d), so that every active unit has
# one dummy edge beside it at the same gap and each gate sees the same
# vss around its plates. Each top plate leaves
# through a TopMetal1 tab onto a via stack in a gap between a CC1 and a
# CC2 unit, one low and one high in the gap, CC1 low on the left and high
# on the right, and runs down on metal4 under the dummy row. So each gate
# couples as much to either input as the other gate does. Bottom plates reach
# metal4 through tabs in the gap above the row, at least 0.81 um from the
# MIM (MIM.i).

set plate     [expr {$unit_side + 1.2}]
set narrow    [expr {$dummy_side + 1.2}]
set col_gaps  {0.6 2.3 0.6 0.6 2.3 0.6}
set row_gaps  {0.6 2.0}
set array_units {
    {d D D d D D d}
    {d A B d B A d}
    {d D D d D D d}
}
set active_columns {1 2 4 5}
set dummy_columns  {0 3 6}

set x 0
set column_left {}
set column_width {}
for {set k 0} {$k < 7} {incr k} {
    set width [expr {$k in $dummy_columns ? $narrow : $plate}]
    lappend column_left $x
    lappend column_width $width
    set x [expr {$x + $width + ($k < 6 ? [lindex $col_gaps $k] : 0)}]
}
set array_width $x
set row_bottom [list 0 [expr {$plate + [lindex $row_gaps 0]}] \
                    [expr {2 * $plate + [lindex $row_gaps 0] + [lindex $row_gaps 1]}]]
set array_height [expr {[lindex $row_bottom 2] + $plate}]

# gate straps between vss shields, then the array
set y_shields {1.4 3.0 4.6}
set y_g1 2.2
set y_g2 3.8
set y_gate_low  [expr {min($y_g1, $y_g2)}]
set y_gate_high [expr {max($y_g1, $y_g2)}]
set ax [expr {-$array_width / 2.0}]
set ay 7.2

proc array_x {x} { return [expr {$::ax + $x}] }
proc array_y {y} { return [expr {$::ay + $y}] }

set cap_cell    [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side doports 1]
set narrow_cell [magic::gencell_makecell sg13g2::cap_cmim w $dummy_side l $unit_side doports 1]
load comparator
for {set r 0} {$r < 3} {incr r} {
    for {set k 0} {$k < 7} {incr k} {
        set kind [lindex $array_units 2-$r $k]
        set cx [array_x [expr {[lindex $column_left $k] + [lindex $column_width $k] / 2.0}]]
        set cy [array_y [expr {[lindex $row_bottom $r] + $plate / 2.0}]]
        box values $cx $cy $cx $cy
        getcell [expr {$kind eq "d" ? $narrow_cell : $cap_cell}] child 0 0
        identify [expr {$kind in {D d} ? "CD$r$k" : "C$kind$k"}]
        select clear
    }
}

# dummies: bottom plates and top plates each merged, the two rows and the
# three narrow columns
set dummy_boxes [list 0 0 $array_width $plate \
                      0 [lindex $row_bottom 2] $array_width $array_height]
foreach k $dummy_columns {
    set left [lindex $column_left $k]
    lappend dummy_boxes $left 0 [expr {$left + $narrow}] $array_height
}
foreach {x1 y1 x2 y2} $dummy_boxes {
    paint_box metal5 [array_x $x1] [array_y $y1] [array_x $x2] [array_y $y2]
    paint_box metal6 [array_x [expr {$x1 + 0.8}]] [array_y [expr {$y1 + 0.8}]] \
                     [array_x [expr {$x2 - 0.8}]] [array_y [expr {$y2 - 0.8}]]
}

# ring tied to vss at its lower left corner, top plates onto bottom plates
set corner_x [array_x -0.73]
set corner_y [array_y 1.62]
paint_box metal5 [array_x -1.14] [array_y 0.8] [array_x 0] [array_y 2.44]
paint_box via5   [expr {$corner_x - 0.31}] [expr {$corner_y - 0.31}] [expr {$corner_x + 0.31}] [expr {$corner_y + 0.31}]
paint_box metal6 [expr {$corner_x - 0.63}] [array_y 0.8] [array_x 1.0] [array_y 2.44]
via_stack $corner_x $corner_y 4 5
lappend strap_xs(2,vss) $corner_x
riser vss $corner_x $corner_y $track(2,vss)
via_stack $corner_x $track(2,vss) 3 4

# top plates: TopMetal1 tab to a via stack in the gap, metal4 down
set active_y [lindex $row_bottom 1]
set low_y  [array_y [expr {$active_y + 1.62}]]
set high_y [array_y [expr {$active_y + 4.92}]]
foreach {k side net tab_y y_end} [list 1 1 g1 $low_y $y_g1 2 -1 g2 $high_y $y_g2 \
                                        4 1 g2 $low_y $y_g2 5 -1 g1 $high_y $y_g1] {
    set left [array_x [lindex $column_left $k]]
    if {$side < 0} {
        set x [expr {$left - 0.71}]
        paint_box metal6 [expr {$x - 0.63}] [expr {$tab_y - 0.82}] [expr {$left + 1.0}] [expr {$tab_y + 0.82}]
    } else {
        set x [expr {$left + $plate + 0.71}]
        paint_box metal6 [expr {$left + $plate - 1.0}] [expr {$tab_y - 0.82}] [expr {$x + 0.63}] [expr {$tab_y + 0.82}]
    }
    paint_box via5 [expr {$x - 0.31}] [expr {$tab_y - 0.31}] [expr {$x + 0.31}] [expr {$tab_y + 0.31}]
    via_stack $x $tab_y 4 5
    via_stack $x $y_end 3 4
    riser $net $x $tab_y $y_gate_low
    lappend tab_xs($net) $x
}

# g1 and g2 straps below the array, each from its own riser down to the
# rows to its farthest tab riser, and each spanning the other's mirror
# image. Every riser of either gate runs from the upper gate strap to the
# lower one, so each crosses the other gate's strap and the shield between
# them alike. The shields reach vss through the risers at the row ends.
set g1_down [lindex $risers 1]
set g2_down [lindex $risers 4]
set low  [expr {min($g1_down, -$g2_down)}]
set high [expr {max([tcl::mathfunc::max {*}$tab_xs(g1)], -[tcl::mathfunc::min {*}$tab_xs(g2)])}]
foreach {net x y x1 x2} [list g1 $g1_down $y_g1 $low $high g2 $g2_down $y_g2 [expr {-$high}] [expr {-$low}]] {
    paint_box metal3 [expr {$x1 - 0.2}] [expr {$y - 0.15}] [expr {$x2 + 0.2}] [expr {$y + 0.15}]
    paint_box via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    set riser_top($net,$x) $y_gate_high
}

set shield_x [expr {abs([lindex $risers [expr {[lsearch -exact $risers vss#2] + 1}]])}]
# The outer shields are 1.2 um wide and grow away from the gate straps, so
# the array above and the bias wiring below reach neither gate.
foreach y $y_shields {
    set y1 [expr {$y - 0.15}]
    set y2 [expr {$y + 0.15}]
    if {$y == [lindex $y_shields 0]} { set y1 [expr {$y2 - 1.2}] }
    if {$y == [lindex $y_shields end]} { set y2 [expr {$y1 + 1.2}] }
    paint_box metal3 [expr {-$shield_x - 0.5}] $y1 [expr {$shield_x + 0.5}] $y2
    foreach x [list -$shield_x $shield_x] {
        paint_box via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}
foreach x [list -$shield_x $shield_x] {
    set riser_top(vss,$x) [lindex $y_shields end]
}

# bottom plates: tabs above the row, col and ramp on metal4 straps
set plate_top [expr {$active_y + $plate}]
set y_ramp [array_y [expr {$plate_top + 0.41}]]
set y_col  [array_y [expr {$plate_top + 1.11}]]
foreach k $active_columns {
    set cx [array_x [expr {[lindex $column_left $k] + $plate / 2.0}]]
    set y_via [expr {[lindex $array_units 1 $k] eq "A" ? $y_col : $y_ramp}]
    paint_box metal5 [expr {$cx - 1.5}] [array_y $plate_top] [expr {$cx + 1.5}] [expr {$y_via + 0.45}]
    paint_box via4   [expr {$cx - 1.2}] [expr {$y_via - 0.15}] [expr {$cx + 1.2}] [expr {$y_via + 0.15}]
    set center($k) $cx
}
set col_left    [array_x -2.5]
set ramp_right  [array_x [expr {$array_width + 2.5}]]
paint_box metal4 $col_left [expr {$y_col - 0.2}] [expr {$center(5) + 1.5}] [expr {$y_col + 0.2}]
paint_box metal4 [expr {$center(2) - 1.5}] [expr {$y_ramp - 0.2}] $ramp_right [expr {$y_ramp + 0.2}]

# ---------------------------------------------------------------------------
# Band-limit capacitor
# ---------------------------------------------------------------------------
# CB stands over the right end of the mirror row, next to the end of the d1
# strap, hung from a fixed top left corner so that its size moves nothing
# else. Its top plate (d1) leaves on the left onto a via stack and metal4
# up to the d1 strap of channel 2; its bottom plate (vss) has a tab up to
# the vss strap of the same channel.

set cb_cell [magic::gencell_makecell sg13g2::cap_cmim w $cb_side l $cb_side doports 1]
load comparator
set cb_plate [expr {$cb_side + 1.2}]
set cb_left  10.5
set cb_top   [expr {$track(2,vss) - 1.2}]
box values [expr {$cb_left + $cb_plate / 2.0}] [expr {$cb_top - $cb_plate / 2.0}] \
           [expr {$cb_left + $cb_plate / 2.0}] [expr {$cb_top - $cb_plate / 2.0}]
getcell $cb_cell child 0 0
identify CB
select clear

set x [expr {$cb_left - 0.71}]
set y [expr {$cb_top - 1.62}]
paint_box via5   [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
paint_box metal6 [expr {$x - 0.63}] [expr {$y - 0.82}] [expr {$cb_left + 1.0}] [expr {$y + 0.82}]
via_stack $x $y 4 5
riser d1 $x $track(2,d1) $y
paint_box via3 [expr {$x - 0.15}] [expr {$track(2,d1) - 0.15}] [expr {$x + 0.15}] [expr {$track(2,d1) + 0.15}]
lappend strap_xs(2,d1) $x

set x [expr {$cb_left + 1.0}]
set y $track(2,vss)
paint_box metal5 [expr {$x - 0.6}] $cb_top [expr {$x + 0.6}] [expr {$y + 0.45}]
paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via_stack $x $y 3 5
lappend strap_xs(2,vss) $x

# ---------------------------------------------------------------------------
# Straps and risers
# ---------------------------------------------------------------------------

# The vss strap under the shared g1/g2 track of channel 2 reaches both gate
# risers. The g1 and g2 straps of each channel span each other's mirror
# image, so both gates carry the same length of strap about the axis.
lappend strap_xs(2,vss) [lindex $risers 1] [lindex $risers 4]
foreach c {1 2} {
    set low  [expr {min([tcl::mathfunc::min {*}$strap_xs($c,g1)], -[tcl::mathfunc::max {*}$strap_xs($c,g2)])}]
    set high [expr {max([tcl::mathfunc::max {*}$strap_xs($c,g1)], -[tcl::mathfunc::min {*}$strap_xs($c,g2)])}]
    lappend strap_xs($c,g1) $low $high
    lappend strap_xs($c,g2) [expr {-$high}] [expr {-$low}]
}

foreach key [array names strap_xs] {
    lassign [split $key ,] c net
    set xs $strap_xs($key)
    set y  $track($c,$net)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $x1 + 0.8)}]
    paint_box metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set strap_left($c,$net) [tcl::mathfunc::min {*}$xs]
}

foreach {net x channels} $risers {
    riser $net $x $riser_top($net,$x) $riser_bottom($net,$x)
}

# risers of different nets must not meet
foreach a $riser_spans {
    foreach b $riser_spans {
        lassign $a net_a x_a low_a high_a
        lassign $b net_b x_b low_b high_b
        set net_a [lindex [split $net_a #] 0]
        set net_b [lindex [split $net_b #] 0]
        if {$net_a eq $net_b || abs($x_a - $x_b) >= 0.7} continue
        if {$low_a < $high_b + 0.5 && $low_b < $high_a + 0.5} {
            error "riser of $net_a meets riser of $net_b at x = $x_a"
        }
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# In the schematic's order, each on its own strap.

set port_places [list \
    vdd      metal3 [expr {$strap_left(1,vdd) + 0.2}]      $track(1,vdd) \
    vddl     metal3 [expr {$strap_left(4,vddl) + 0.2}]     $track(4,vddl) \
    vss      metal3 [expr {$strap_left(3,vss) + 0.2}]      $track(3,vss) \
    col      metal4 [expr {$col_left + 0.3}]               $y_col \
    ramp     metal4 [expr {$ramp_right - 0.3}]             $y_ramp \
    az_h     metal3 [expr {$strap_left(1,az_h) + 0.2}]     $track(1,az_h) \
    vb       metal3 [expr {$strap_left(0,vb) + 0.2}]       $track(0,vb) \
    comp_out metal3 [expr {$strap_left(4,comp_out) + 0.2}] $track(4,comp_out)]

set index 1
foreach {net layer x y} $port_places {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make $index
    incr index
}

# tail names the pair's wells for their junction estimate (well_caps.py)
set x [expr {$strap_left(1,tail) + 0.2}]
box values [expr {$x - 0.1}] [expr {$track(1,tail) - 0.1}] [expr {$x + 0.1}] [expr {$track(1,tail) + 0.1}]
label tail c metal3

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "comparator: [box values]"
cd $out_dir
gds write comparator.gds
quit -noprompt
