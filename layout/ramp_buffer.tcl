# ---------------------------------------------------------------------------
# ramp_buffer.tcl
# Drawn core of the ramp buffer
# ---------------------------------------------------------------------------

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ramp_buffer.tcl

set out_dir build/layout
file mkdir $out_dir

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# name  kind  w  l  nf  drain  gate  source  body
# w is the total width, as in the schematic.
# Kind p and n are hv MOS, r is rppd (drain is the top end, source the
# bottom end). Split devices carry a letter suffix and are joined again
# by LVS as parallel devices.

set devices {
    MBD     p 10   2   1  ib         ib         vdd   vdd
    MBN0    p 5    2   1  bn         ib         vdd   vdd
    MBC0    p 2.5  2   1  bc         ib         vdd   vdd
    MBA0    p 5    2   1  abn        ib         vdd   vdd
    MFLA    p 2    2   1  ya         ib         vdd   vdd
    MFLB    p 2    2   1  yb         ib         vdd   vdd
    MTAIL   p 20   2   2  tail       ib         vdd   vdd
    MRP1    p 15   0.5 1  rp         rp         vdd   vdd
    MRP2    p 4    1   1  abp        abp        rp    vdd
    MTOP1   p 10   2   1  a1         a1         vdd   vdd
    MTOP2   p 10   2   1  gp         a1         vdd   vdd
    MABP    p 4    1   1  gn         abp        gp    vdd
    MFVA    p 20   0.5 2  na         ya         vdd   vdd
    MFVB    p 20   0.5 2  nb         yb         vdd   vdd
    MPF     p 8    1   1  sre_fall_p sre_fall_p vdd   vdd
    MINJ1   p 8    1   1  gp         sre_fall_p vdd   vdd
    MINJ2   p 8    1   1  gn         sre_fall_p vdd   vdd
    MOUTP   p 150  0.5 10 out        gp         vdd   vdd

    MFOLAa  p 10   1   1  xa         inn        na    na
    MSREAa  p 2    1   1  sre_fall   inp        na    na
    MFOLAb  p 10   1   1  xa         inn        na    na
    MFOLBa  p 10   1   1  xb         inp        nb    nb
    MSREBa  p 2    1   1  sre_rise   inn        nb    nb
    MFOLBb  p 10   1   1  xb         inp        nb    nb
    MDUMa   p 15   1   1  tail       tail       tail  tail
    MIN1a   p 30   1   2  f1         inn        tail  tail
    MIN2a   p 30   1   2  f2         inp        tail  tail
    MIN2b   p 30   1   2  f2         inp        tail  tail
    MIN1b   p 30   1   2  f1         inn        tail  tail
    MDUMb   p 15   1   1  tail       tail       tail  tail
    MFOLBc  p 10   1   1  xb         inp        nb    nb
    MSREBb  p 2    1   1  sre_rise   inn        nb    nb
    MFOLBd  p 10   1   1  xb         inp        nb    nb
    MFOLAc  p 10   1   1  xa         inn        na    na
    MSREAb  p 2    1   1  sre_fall   inp        na    na
    MFOLAd  p 10   1   1  xa         inn        na    na

    MBN     n 4    2   1  bn         bn         vss   vss
    MBC     n 1    6   1  bc         bc         vss   vss
    MBA1    n 4    2   1  abp        bn         vss   vss
    MRN1    n 6    0.5 1  rn         rn         vss   vss
    MRN2    n 2    1   1  abn        abn        rn    vss
    MFKA    n 3.2  2   1  xa         bn         vss   vss
    MFKB    n 3.2  2   1  xb         bn         vss   vss
    MFCA    n 4    1   1  ya         bc         xa    vss
    MFCB    n 4    1   1  yb         bc         xb    vss
    MSINK1  n 16   2   2  f1         bn         vss   vss
    MSINK2  n 16   2   2  f2         bn         vss   vss
    MCAS1   n 10   1   1  a1         bc         f1    vss
    MCAS2   n 10   1   1  gn         bc         f2    vss
    MDFA    n 4    1   1  sre_fall   sre_fall   vss   vss
    MDFB    n 4    1   1  sre_fall_p sre_fall   vss   vss
    MDR     n 4    1   1  sre_rise   sre_rise   vss   vss
    MINJ3   n 4    1   1  gp         sre_rise   vss   vss
    MINJ4   n 4    1   1  gn         sre_rise   vss   vss
    MABN    n 2    1   1  gp         abn        gn    vss
    RZP     r 0.5  16  1  gp         -          zp    vss
    RZN     r 0.5  16  1  gn         -          zn    vss
    MOUTN   n 60   0.5 6  out        gn         vss   vss
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the top. A number is a gap in um. Wells of different nets
# keep 2 um apart. The input pair sits on the row's axis, and each SRE
# half (follower, SRE device, follower) is split in two and placed
# A B B A about it.

set rows {
    {MBD MBN0 MBC0 MBA0 MFLA MFLB MTAIL MRP1 MRP2 MTOP1 MTOP2 MABP MFVA MFVB MPF MINJ1 MINJ2 MOUTP}
    {MFOLAa MSREAa MFOLAb 2 MFOLBa MSREBa MFOLBb 2 MDUMa MIN1a MIN2a MIN2b MIN1b MDUMb 2
     MFOLBc MSREBb MFOLBd 2 MFOLAc MSREAb MFOLAd}
    {MBN 0.4 MBC 0.4 MBA1 0.4 MRN1 0.4 MRN2 0.4 MFKA 0.4 MFKB 0.4 MFCA 0.4 MFCB 0.4
     MSINK1 0.4 MSINK2 0.4 MCAS1 0.4 MCAS2 0.4 MDFA 0.4 MDFB 0.4 MDR 0.4 MINJ3 0.4
     MINJ4 0.4 MABN 0.4 RZP 0.4 RZN 0.4 MOUTN}
}

# Ports, and inner nets labelled for probing
set ports    {vdd vss inp inn out ib}
set probes   {gp gn zp zn}
set wide     {vdd vss out}

# Routing pitches (um)
set track_pitch 0.8
set wide_pitch  1.4
set spine_pitch 1.0
set margin      0.8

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

# Terminal offsets of a generated device, from its own labels. The kit
# generator puts the guard ring's left side 0.51 um left of the first
# strip of a MOS device and 0.81 um left of the axis of an rppd.
proc device_pins {cell kind nf} {
    load $cell
    select top cell
    set bbox [box values]
    if {$kind eq "r"} {
        set top    [label_xy R1]
        set bottom [label_xy R2]
        set body   [label_xy B]
        set ring_x [expr {[lindex $bottom 0] - 0.81}]
        return [dict create bbox $bbox top $top bottom $bottom body $body ring_x $ring_x]
    }
    if {$nf == 1} {
        set first  [label_xy D]
        set second [label_xy S]
    } else {
        set first  [label_xy D0]
        set second [label_xy S1]
    }
    set pitch  [expr {[lindex $second 0] - [lindex $first 0]}]
    set gate   [label_xy G]
    set body   [label_xy B]
    set ring_x [expr {[lindex $first 0] - 0.51}]
    return [dict create bbox $bbox first $first pitch $pitch gate $gate body $body ring_x $ring_x]
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

# The kit generator leaves the gate end 0.22 um from the guard ring's
# implant, so the ring is moved out (set_y_to_guard). Source and drain
# strips get their via1 here, because the generator's metal2 on a strip
# comes within 0.15 um of the gate bar at L = 0.5 um.
set mos_options {guard 1 topc 1 botc 0 full_metal 1 viasrc 0 viadrn 0 viagate 100
    conn_gates 1 doports 1 set_y_to_guard 0.9}

load ramp_buffer
foreach {name kind w l nf drain gate source body} $devices {
    switch $kind {
        p { set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w [expr {$w / $nf}] l $l nf $nf {*}$mos_options] }
        n { set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w [expr {$w / $nf}] l $l nf $nf {*}$mos_options] }
        r { set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 1 doports 1] }
    }
    set device($name) [dict create cell $cell kind $kind nf $nf nets [list $drain $gate $source $body]]
    if {![info exists pins($cell)]} {
        set pins($cell) [device_pins $cell $kind $nf]
    }
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Devices stand on a common bottom line. Gate stubs run up to the channel
# above the row, drain, source and body stubs down to the channel below.

load ramp_buffer
set row_heights {}
foreach row $rows {
    set height 0
    foreach item $row {
        if {[string is double $item]} continue
        set bbox [dict get $pins([dict get $device($item) cell]) bbox]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
    }
    lappend row_heights $height
}

set row_index 0
set right_edge 0
foreach row $rows {
    set x 0
    foreach item $row {
        if {[string is double $item]} {
            set x [expr {$x + $item}]
            continue
        }
        set bbox [dict get $pins([dict get $device($item) cell]) bbox]
        dict set device($item) row $row_index
        dict set device($item) origin [list [expr {$x - [lindex $bbox 0]}] [expr {-[lindex $bbox 1]}]]
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0]}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    incr row_index
}
set row_count $row_index

# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------
# Channel k lies above row k and below row k-1. A stub of group up runs
# down from the row above its channel, one of group down runs up from the
# row below. Each stub is {net channel group x y}.

proc device_stubs {name} {
    global device pins
    set info $pins([dict get $device($name) cell])
    set row  [dict get $device($name) row]
    lassign [dict get $device($name) origin] ox oy
    lassign [dict get $device($name) nets] drain gate source body
    lassign [dict get $info body] kx ky
    set below [expr {$row + 1}]
    set stubs [list [list $body $below up [expr {$ox + [dict get $info ring_x]}] [expr {$oy + $ky}]]]
    if {[dict get $device($name) kind] eq "r"} {
        lassign [dict get $info top] tx ty
        lassign [dict get $info bottom] bx by
        lappend stubs [list $drain $row down [expr {$ox + $tx}] [expr {$oy + $ty}]]
        lappend stubs [list $source $below up [expr {$ox + $bx}] [expr {$oy + $by}]]
        return $stubs
    }
    lassign [dict get $info first] fx fy
    set pitch [dict get $info pitch]
    for {set k 0} {$k <= [dict get $device($name) nf]} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend stubs [list $net $below up [expr {$ox + $fx + $k * $pitch}] [expr {$oy + $fy}]]
    }
    lassign [dict get $info gate] gx gy
    lappend stubs [list $gate $row down [expr {$ox + $gx}] [expr {$oy + $gy}]]
    return $stubs
}

# ---------------------------------------------------------------------------
# Tracks per channel
# ---------------------------------------------------------------------------

proc pitch_of {net} {
    global wide track_pitch wide_pitch
    return [expr {$net in $wide ? $wide_pitch : $track_pitch}]
}

# order of nets in each channel group, and its height
for {set c 0} {$c <= $row_count} {incr c} {
    foreach group {up down} {
        set group_nets($c,$group) {}
    }
}
set all_nets {}
foreach {name kind w l nf drain gate source body} $devices {
    foreach stub [device_stubs $name] {
        lassign $stub net c group
        if {$net ni $group_nets($c,$group)} { lappend group_nets($c,$group) $net }
        lappend all_nets $net
    }
}
set all_nets [lsort -unique $all_nets]
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_height($c) [expr {2 * $margin}]
    foreach group {up down} {
        foreach net [lsort $group_nets($c,$group)] {
            set channel_height($c) [expr {$channel_height($c) + [pitch_of $net]}]
        }
    }
}

# Row and channel y positions from the top down. Row k stands on y_row(k).
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_top($c) $y
    set y [expr {$y - $channel_height($c)}]
    set channel_bottom($c) $y
    if {$c < $row_count} {
        set y [expr {$y - [lindex $row_heights $c]}]
        set y_row($c) $y
    }
}

# track y of each net in each group: up tracks hang from the channel top,
# down tracks stand on the channel bottom
for {set c 0} {$c <= $row_count} {incr c} {
    set y [expr {$channel_top($c) - $margin}]
    foreach net [lsort $group_nets($c,up)] {
        set y [expr {$y - [pitch_of $net] / 2.0}]
        set track($c,up,$net) $y
        set y [expr {$y - [pitch_of $net] / 2.0}]
    }
    set y [expr {$channel_bottom($c) + $margin}]
    foreach net [lsort $group_nets($c,down)] {
        set y [expr {$y + [pitch_of $net] / 2.0}]
        set track($c,down,$net) $y
        set y [expr {$y + [pitch_of $net] / 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

foreach {name kind w l nf drain gate source body} $devices {
    lassign [dict get $device($name) origin] ox oy
    set row [dict get $device($name) row]
    set oy [expr {$oy + $y_row($row)}]
    dict set device($name) origin [list $ox $oy]
    box values $ox $oy $ox $oy
    getcell [dict get $device($name) cell] child 0 0
    identify $name
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

proc half_width {net} {
    global wide
    return [expr {$net in $wide ? 0.3 : 0.15}]
}

set stubs [dict create]
foreach {name kind w l nf drain gate source body} $devices {
    set device_list [device_stubs $name]
    foreach stub $device_list {
        dict lappend stubs [lindex $stub 0] [lrange $stub 1 end]
    }

    # body pad on the guard ring corner, wide enough for via1
    lassign [lindex $device_list 0] net c group x y
    paint_box metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_box via1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]

    # via1 at the middle of every source and drain strip
    if {$kind ne "r"} {
        foreach stub [lrange $device_list 1 end-1] {
            lassign $stub net c group x y
            paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
        }
    }
}

# metal2 stubs from the terminals to their tracks, via2 onto the tracks
dict for {net list} $stubs {
    foreach stub $list {
        lassign $stub c group x y0
        set y $track($c,$group,$net)
        paint_box metal2 [expr {$x - 0.1}] [expr {min($y, $y0)}] [expr {$x + 0.1}] [expr {max($y, $y0)}]
        paint_box via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        lappend track_xs($net,$c,$group) $x
        lappend net_xs($net) $x
    }
}

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------
# A net on more than one track gets a metal4 spine near the middle of its
# terminals, so every track stays short. Spines share a column only where
# their heights do not overlap. out, zp and zn run down to the capacitors
# on columns of their own right of the devices.

set x [expr {$right_edge + 2.0}]
foreach net {out zp zn} {
    set spine_x($net) $x
    set x [expr {$x + 2 * $spine_pitch}]
}

foreach net $all_nets {
    set ys {}
    foreach key [array names track_xs $net,*] {
        lappend ys $track([string range $key [string length $net,] end],$net)
    }
    set spine_low($net)  [tcl::mathfunc::min {*}$ys]
    set spine_high($net) [tcl::mathfunc::max {*}$ys]
    if {[info exists spine_x($net)] || [llength $ys] < 2} continue

    set xs $net_xs($net)
    set want [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 / $spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set free 1
        if {![info exists column($slot)]} break
        foreach used $column($slot) {
            lassign $used low high
            if {$spine_low($net) < $high + 1.0 && $spine_high($net) > $low - 1.0} { set free 0 }
        }
        if {$free} break
    }
    lappend column($slot) [list $spine_low($net) $spine_high($net)]
    set spine_x($net) [expr {$slot * $spine_pitch}]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

foreach key [array names track_xs] {
    lassign [split $key ,] net c group
    set y  $track($c,$group,$net)
    set hw [half_width $net]
    set xs $track_xs($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        set sx $spine_x($net)
        paint_box via3 [expr {$sx - 0.15}] [expr {$y - 0.15}] [expr {$sx + 0.15}] [expr {$y + 0.15}]
    }
    paint_box metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $hw}] \
                     [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $hw}]
}

# ---------------------------------------------------------------------------
# Compensation capacitors
# ---------------------------------------------------------------------------
# CCP and CCN sit side by side right of the devices, with their bottom
# plates (metal5, both on out) merged. Each top plate leaves downwards on
# TopMetal1 to a via stack on its own spine.

set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w 23.5 l 23.5 doports 1]
load ramp_buffer
set cap_size   24.7
set cap_bottom [expr {$channel_top($row_count) + 2.0}]
set cap_y      [expr {$cap_bottom + $cap_size / 2.0}]
set cap_left   [expr {$spine_x(out) - 1.5}]
set cap_x(CCP) [expr {$cap_left + $cap_size / 2.0}]
set cap_x(CCN) [expr {$cap_left + 1.5 * $cap_size + 0.5}]
foreach name {CCP CCN} {
    box values $cap_x($name) $cap_y $cap_x($name) $cap_y
    getcell $cap_cell child 0 0
    identify $name
}
paint_box metal5 $cap_left $cap_bottom [expr {$cap_left + 2 * $cap_size + 0.5}] [expr {$cap_bottom + $cap_size}]

# out spine onto the bottom plates
set x $spine_x(out)
paint_box via4 [expr {$x - 0.3}] [expr {$cap_y - 3.0}] [expr {$x + 0.3}] [expr {$cap_y + 3.0}]
set spine_low(out)  [expr {min($spine_low(out), $cap_y - 3.5)}]
set spine_high(out) [expr {max($spine_high(out), $cap_y + 3.5)}]

# top plates down to zp and zn
set lead_y(CCP) [expr {$cap_bottom - 2.5}]
set lead_y(CCN) [expr {$cap_bottom - 7.0}]
foreach {name net} {CCP zp CCN zn} {
    set x  $spine_x($net)
    set cx $cap_x($name)
    set ly $lead_y($name)
    paint_box metal6 [expr {$cx - 1.0}] [expr {$ly - 1.0}] [expr {$cx + 1.0}] $cap_y
    paint_box metal6 [expr {min($cx, $x) - 1.0}] [expr {$ly - 1.0}] [expr {max($cx, $x) + 1.0}] [expr {$ly + 1.0}]
    paint_box metal6 [expr {$x - 1.3}] [expr {$ly - 1.3}] [expr {$x + 1.3}] [expr {$ly + 1.3}]
    paint_box via5   [expr {$x - 0.8}] [expr {$ly - 0.8}] [expr {$x + 0.8}] [expr {$ly + 0.8}]
    paint_box via4   [expr {$x - 0.5}] [expr {$ly - 0.5}] [expr {$x + 0.5}] [expr {$ly + 0.5}]
    set spine_low($net)  [expr {min($spine_low($net), $ly - 0.5)}]
    set spine_high($net) [expr {max($spine_high($net), $ly + 0.5)}]
}

# ---------------------------------------------------------------------------
# Spines and labels
# ---------------------------------------------------------------------------

foreach net $all_nets {
    if {[info exists spine_x($net)]} {
        set hw [expr {[half_width $net] + 0.05}]
        set x  $spine_x($net)
        paint_box metal4 [expr {$x - $hw}] [expr {$spine_low($net) - 0.2}] [expr {$x + $hw}] [expr {$spine_high($net) + 0.2}]
        set label_layer metal4
        set y $spine_high($net)
    } else {
        set x [lindex $net_xs($net) 0]
        set y $spine_high($net)
        set label_layer metal3
    }
    if {$net in $ports || $net in $probes} {
        box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        label $net c $label_layer
        if {$net in $ports} {
            port make [expr {[lsearch $ports $net] + 1}]
        }
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "ramp_buffer: [box values]"
cd $out_dir
gds write ramp_buffer_magic.gds
quit -noprompt
