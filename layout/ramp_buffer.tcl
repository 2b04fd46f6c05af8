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
# by LVS as parallel devices. Each class-AB replica stands beside the
# device that it copies, with the same finger width.

set devices {
    MBD     p 10   2   1  ib         ib         vdd   vdd
    MBN0    p 5    2   1  bn         ib         vdd   vdd
    MBC0    p 2.5  2   1  bc         ib         vdd   vdd
    MBA0    p 5    2   1  abn        ib         vdd   vdd
    MFLA    p 2    2   1  ya         ib         vdd   vdd
    MFLB    p 2    2   1  yb         ib         vdd   vdd
    MTAIL   p 20   2   2  tail       ib         vdd   vdd
    MTOP1   p 10   2   1  a1         a1         vdd   vdd
    MTOP2   p 10   2   1  gp         a1         vdd   vdd
    MFVA    p 20   0.5 2  na         ya         vdd   vdd
    MFVB    p 20   0.5 2  nb         yb         vdd   vdd
    MPF     p 8    1   1  sre_fall_p sre_fall_p vdd   vdd
    MINJ1   p 8    1   1  gp         sre_fall_p vdd   vdd
    MINJ2   p 8    1   1  gn         sre_fall_p vdd   vdd
    MABP    p 4    1   1  gn         abp        gp    vdd
    MRP2    p 4    1   1  abp        abp        rp    vdd
    MRP1    p 15   0.5 1  rp         rp         vdd   vdd
    MOUTP   p 150  0.5 10 out        gp         vdd   vdd

    MFOLAa  p 10   1   1  xa         inn        na    na
    MSREAa  p 2    1   1  sre_fall   inp        na    na
    MFOLAb  p 10   1   1  xa         inn        na    na
    MFOLBa  p 10   1   1  xb         inp        nb    nb
    MSREBa  p 2    1   1  sre_rise   inn        nb    nb
    MFOLBb  p 10   1   1  xb         inp        nb    nb
    MFOLBc  p 10   1   1  xb         inp        nb    nb
    MSREBb  p 2    1   1  sre_rise   inn        nb    nb
    MFOLBd  p 10   1   1  xb         inp        nb    nb
    MFOLAc  p 10   1   1  xa         inn        na    na
    MSREAb  p 2    1   1  sre_fall   inp        na    na
    MFOLAd  p 10   1   1  xa         inn        na    na

    MBN     n 4    2   1  bn         bn         vss   vss
    MBC     n 1    6   1  bc         bc         vss   vss
    MBA1    n 4    2   1  abp        bn         vss   vss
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
    RZP     r 0.5  16  1  gp         -          zp    vss
    RZN     r 0.5  16  1  gn         -          zn    vss
    MABN    n 2    1   1  gp         abn        gn    vss
    MRN2    n 2    1   1  abn        abn        rn    vss
    MRN1    n 6    0.5 1  rn         rn         vss   vss
    MOUTN   n 60   0.5 10 out        gn         vss   vss
}

# The input pair is one array of ten 15 um fingers in one ring: a dummy,
# MIN1 MIN1 MIN2 MIN2 MIN2 MIN2 MIN1 MIN1, a dummy. Its strips and gates
# are listed from left to right.
set pair_name   MPAIR
set pair_width  15
set pair_length 1
set pair_body   tail
set pair_strips {tail tail f1 tail f2 tail f2 tail f1 tail tail}
set pair_gates  {tail inn inn inp inp inp inp inn inn tail}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the top. A number is a gap in um. Wells of different nets
# keep 2 um apart. The input pair sits on the row's axis, and each SRE
# half (follower, SRE device, follower) is split in two and placed
# A B B A about it.

set rows {
    {MBD MBN0 MBC0 MBA0 MFLA MFLB MTAIL MTOP1 MTOP2 MFVA MFVB MPF MINJ1 MINJ2 MABP MRP2 MRP1 MOUTP}
    {MFOLAa MSREAa MFOLAb 2 MFOLBa MSREBa MFOLBb 2 MPAIR 2
     MFOLBc MSREBb MFOLBd 2 MFOLAc MSREAb MFOLAd}
    {MBN 0.4 MBC 0.4 MBA1 0.4 MFKA 0.4 MFKB 0.4 MFCA 0.4 MFCB 0.4 MSINK1 0.4 MSINK2 0.4
     MCAS1 0.4 MCAS2 0.4 MDFA 0.4 MDFB 0.4 MDR 0.4 MINJ3 0.4 MINJ4 0.4 RZP 0.4 RZN 0.4
     MABN 0.4 MRN2 0.4 MRN1 0.4 MOUTN}
}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Via cuts of one layer on a box; Magic fills the box with an array.
proc via_box {layer x y half_width half_height} {
    paint_box $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
                     [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Horizontal strap of a metal from x1 to x2, centred on y
proc strap_h {layer x1 x2 y width} {
    paint_box $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
                     [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

# Vertical strap of a metal from y1 to y2, centred on x
proc strap_v {layer x y1 y2 width} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
                     [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# findlabel leaves the box where it was when a label is missing, so the box
# is parked far away first and a miss stops the script.
# Top-plate lead on metal6 from y_plate to the lead height ly, across to
# the net's spine at x, and down a via stack onto it
proc plate_lead {cx y_plate ly x} {
    paint_box metal6 [expr {$cx - 1.0}] [expr {min($y_plate, $ly - 1.0)}] [expr {$cx + 1.0}] [expr {max($y_plate, $ly + 1.0)}]
    paint_box metal6 [expr {min($cx, $x) - 1.0}] [expr {$ly - 1.0}] [expr {max($cx, $x) + 1.0}] [expr {$ly + 1.0}]
    paint_box metal6 [expr {$x - 1.3}] [expr {$ly - 1.3}] [expr {$x + 1.3}] [expr {$ly + 1.3}]
    paint_box via5   [expr {$x - 0.8}] [expr {$ly - 0.8}] [expr {$x + 0.8}] [expr {$ly + 0.8}]
    paint_box via4   [expr {$x - 0.5}] [expr {$ly - 0.5}] [expr {$x + 0.5}] [expr {$ly + 0.5}]
}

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
    if {$kind eq "pair"} {
        set first  [label_xy D0]
        set second [label_xy S1]
        set gate   [label_xy G0]
    } elseif {$nf == 1} {
        set first  [label_xy D]
        set second [label_xy S]
        set gate   [label_xy G]
    } else {
        set first  [label_xy D0]
        set second [label_xy S1]
        set gate   [label_xy G]
    }
    set pitch  [expr {[lindex $second 0] - [lindex $first 0]}]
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

# The pair's gates stay apart (conn_gates 0), each with its own via1 pad.
set pair_nf [llength $pair_gates]
set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $pair_width l $pair_length nf $pair_nf \
    {*}[dict replace $mos_options conn_gates 0]]
set device($pair_name) [dict create cell $cell kind pair nf $pair_nf nets [list - - - $pair_body]]
set pins($cell) [device_pins $cell pair $pair_nf]
load ramp_buffer

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Devices stand on a common bottom line. Gate stubs run up on metal2 to
# the channel above their row, drain, source and body stubs down to the
# channel below.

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
    set row_right($row_index) $x
    set right_edge [expr {max($right_edge, $x)}]
    incr row_index
}
set row_count $row_index

# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------
# Channel k lies above row k and below row k-1. A stub of group up runs
# down from the row above its channel, one of group down runs up from the
# row below. Each stub is {net channel group x y}. The output devices'
# sources land on straps of their own (vdd_out, vss_out), which meet the
# bias rails only at the supply feeds.

set own_strap {MOUTP vdd_out MOUTN vss_out}

proc device_stubs {name} {
    global device pins own_strap pair_strips pair_gates
    set info $pins([dict get $device($name) cell])
    set row  [dict get $device($name) row]
    set kind [dict get $device($name) kind]
    lassign [dict get $device($name) origin] ox oy
    lassign [dict get $device($name) nets] drain gate source body
    if {[dict exists $own_strap $name]} { set source [dict get $own_strap $name] }
    lassign [dict get $info body] kx ky
    set below [expr {$row + 1}]
    set stubs [list [list $body $below up [expr {$ox + [dict get $info ring_x]}] [expr {$oy + $ky}]]]
    if {$kind eq "r"} {
        lassign [dict get $info top] tx ty
        lassign [dict get $info bottom] bx by
        lappend stubs [list $drain $row down [expr {$ox + $tx}] [expr {$oy + $ty}]]
        lappend stubs [list $source $below up [expr {$ox + $bx}] [expr {$oy + $by}]]
        return $stubs
    }
    lassign [dict get $info first] fx fy
    lassign [dict get $info gate] gx gy
    set pitch [dict get $info pitch]
    set nf [dict get $device($name) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$kind eq "pair"} {
            set net [lindex $pair_strips $k]
        } else {
            set net [expr {$k % 2 == 0 ? $drain : $source}]
        }
        lappend stubs [list $net $below up [expr {$ox + $fx + $k * $pitch}] [expr {$oy + $fy}]]
    }
    if {$kind eq "pair"} {
        for {set k 0} {$k < $nf} {incr k} {
            lappend stubs [list [lindex $pair_gates $k] $row down [expr {$ox + $gx + $k * $pitch}] [expr {$oy + $gy}]]
        }
    } else {
        lappend stubs [list $gate $row down [expr {$ox + $gx}] [expr {$oy + $gy}]]
    }
    return $stubs
}

# ---------------------------------------------------------------------------
# Nets
# ---------------------------------------------------------------------------
# Tracks are metal3, 0.3 um wide unless listed. The output and supply
# tracks carry the output current (1.3 mA peak at ff_cold), for which the
# kit's 2 mA/um on Metal3 asks 0.65 um, and are drawn 2 um wide.

set narrow_width 0.3
set narrow_pitch 0.8
set wide_pitch   2.8
set track_width  {vdd 2.0  vdd_out 2.0  vss 2.0  vss_out 2.0  out 2.0}
set margin       0.8

# Channel tracks, listed by hand. Up tracks hang from the top of their
# channel in the order given, down tracks stand on its bottom. The output
# and supply tracks lie next to their rows, so the output devices' stubs
# stay short, and the pair's own nets come first below it.

set channel_up(0)   {}
set channel_down(0) {ib a1 ya yb sre_fall_p abp rp gp}
set channel_up(1)   {out vdd_out vdd ib bn bc abn ya yb tail a1 gp na nb sre_fall_p gn abp rp}
set channel_down(1) {inp inn tail}
set channel_up(2)   {vss tail f1 f2 na nb xa xb sre_fall sre_rise}
set channel_down(2) {bn bc gn gp zp zn sre_fall sre_rise abn rn}
set channel_up(3)   {out vss_out vss bn bc abp xa xb ya yb f1 f2 a1 gn sre_fall sre_fall_p sre_rise gp zp zn abn rn}
set channel_down(3) {}

# Metal4 spines (x in um) join one net's tracks across channels. tail
# stands on the pair's axis (its origin, x = 35.82), f1 and f2, ya and yb
# stand symmetric about it, and no other spine crosses the pair. out, zp
# and zn run down to the capacitors right of the rows.

set axis [lindex [dict get $device($pair_name) origin] 0]
set spine_x [dict create \
    ib          2.0 \
    bn          5.0 \
    bc          9.0 \
    xa          21.0 \
    ya          [expr {$axis - 11.5}] \
    xb          27.0 \
    f1          [expr {$axis - 2.0}] \
    tail        $axis \
    f2          [expr {$axis + 2.0}] \
    yb          [expr {$axis + 11.5}] \
    na          49.0 \
    a1          50.0 \
    nb          53.0 \
    sre_fall_p  58.0 \
    sre_fall    60.0 \
    sre_rise    66.0 \
    abp         70.0 \
    gp          72.0 \
    rp          75.5 \
    gn          78.0 \
    abn         84.0 \
    rn          89.0 \
]
set narrow_spine 0.4
set wide_spine   2.0

# Substrate ring round the matched row, and the vss spine left of the
# rows that joins its track in channel 2 to the rail in channel 3
set ring_row   1
set ring_gap   1.0
set ring_width 0.8
set ring_pad   [expr {$ring_gap + $ring_width + 0.2}]
set ring_inset 0.22
dict set spine_x vss [expr {-$ring_gap - $ring_width / 2.0}]

# Supply feeds and the output spine, right of the rows. vdd enters at
# the output stage and reaches the bias rail and MOUTP's own strap from
# the same feed. vss likewise at MOUTN.
set feed_x(vdd) [expr {$row_right(0) + 1.5}]
set feed_x(vss) [expr {$row_right(2) + 1.5}]
set feed_channel(vdd) 1
set feed_channel(vss) 3
dict set spine_x out [expr {$right_edge + 4.5}]
dict set spine_x zp  [expr {$right_edge + 7.0}]
dict set spine_x zn  [expr {$right_edge + 8.0}]

# Ports, and inner nets labelled for probing and for the well estimate
set ports  {vdd vss inp inn out ib}
set probes {gp gn zp zn tail na nb}

# ---------------------------------------------------------------------------
# Channel heights and track heights
# ---------------------------------------------------------------------------

proc width_of {net} {
    global track_width narrow_width
    if {[dict exists $track_width $net]} { return [dict get $track_width $net] }
    return $narrow_width
}

proc pitch_of {net} {
    global track_width narrow_pitch wide_pitch
    return [expr {[dict exists $track_width $net] ? $wide_pitch : $narrow_pitch}]
}

set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set height [expr {2 * $margin}]
    foreach net [concat $channel_up($c) $channel_down($c)] {
        set height [expr {$height + [pitch_of $net]}]
    }
    set channel_top($c) $y
    set y [expr {$y - $height}]
    set channel_bottom($c) $y
    if {$c < $row_count} {
        set pad [expr {$c == $ring_row ? $ring_pad : 0}]
        set y [expr {$y - $pad - [lindex $row_heights $c]}]
        set y_row($c) $y
        set y [expr {$y - $pad}]
    }
}

for {set c 0} {$c <= $row_count} {incr c} {
    set y [expr {$channel_top($c) - $margin}]
    foreach net $channel_up($c) {
        set y [expr {$y - [pitch_of $net] / 2.0}]
        set track($c,up,$net) $y
        set y [expr {$y - [pitch_of $net] / 2.0}]
    }
    set y [expr {$channel_bottom($c) + $margin}]
    foreach net $channel_down($c) {
        set y [expr {$y + [pitch_of $net] / 2.0}]
        set track($c,down,$net) $y
        set y [expr {$y + [pitch_of $net] / 2.0}]
    }
}

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------

foreach name [array names device] {
    lassign [dict get $device($name) origin] ox oy
    set row [dict get $device($name) row]
    set oy [expr {$oy + $y_row($row)}]
    dict set device($name) origin [list $ox $oy]
    box values $ox $oy $ox $oy
    getcell [dict get $device($name) cell] child 0 0
    identify $name
}

# ---------------------------------------------------------------------------
# Stubs
# ---------------------------------------------------------------------------
# Every terminal gets a metal2 stub to its net's track in the channel and
# a via2 onto it. A stub whose net has no track there stops the script.
# Output-device strips carry up to 0.26 mA each (two of ten fingers at
# 1.3 mA): 0.26 um of Metal2 (0.6 mA) with via1 arrays of four cuts and
# via2 pairs (0.4 mA a cut).

set output_devices {MOUTP MOUTN}
foreach name [array names device] {
    set kind [dict get $device($name) kind]
    set stub_list [device_stubs $name]
    set heavy [expr {$name in $output_devices}]

    # body pad on the guard ring corner, wide enough for via1
    lassign [lindex $stub_list 0] net c group x y
    paint_box metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    via_box via1 $x $y 0.15 0.15

    # via1 at the middle of every source and drain strip
    if {$kind ne "r"} {
        set strips [expr {[dict get $device($name) nf] + 1}]
        foreach stub [lrange $stub_list 1 $strips] {
            lassign $stub net c group x y
            via_box via1 $x $y 0.13 [expr {$heavy ? 0.9 : 0.2}]
        }
    }

    foreach stub $stub_list {
        lassign $stub net c group x y0
        if {![info exists track($c,$group,$net)]} {
            error "$name: net $net has no $group track in channel $c"
        }
        set y $track($c,$group,$net)
        strap_v metal2 $x $y0 $y [expr {$heavy ? 0.26 : 0.2}]
        if {$heavy} {
            via_box via2 $x $y 0.13 0.4
        } else {
            via_box via2 $x $y 0.15 0.15
        }
        lappend track_xs($c,$group,$net) $x
    }
}

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------
# The matched row's wells sit on signal nets (tail, na, nb), so a ring of
# p+ substrate ties closes round the row, ring_gap clear of its devices.
# A metal2 stub at each lower corner ties it to the vss track below.

set ring_left   [expr {-$ring_gap - $ring_width}]
set ring_right  [expr {$row_right($ring_row) + $ring_gap + $ring_width}]
set ring_bottom [expr {$y_row($ring_row) - $ring_gap - $ring_width}]
set ring_top    [expr {$y_row($ring_row) + [lindex $row_heights $ring_row] + $ring_gap + $ring_width}]
set ring_sides [list \
    [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]] \
    [list $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top] \
    [list $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top] \
    [list [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top]]
foreach side $ring_sides {
    lassign $side x1 y1 x2 y2
    paint_box psd    $x1 $y1 $x2 $y2
    paint_box metal1 $x1 $y1 $x2 $y2
    paint_box psc    [expr {$x1 + $ring_inset}] [expr {$y1 + $ring_inset}] [expr {$x2 - $ring_inset}] [expr {$y2 - $ring_inset}]
}

set c [expr {$ring_row + 1}]
set y0 [expr {$ring_bottom + $ring_width / 2.0}]
foreach x [list [expr {$ring_left + $ring_width / 2.0}] [expr {$ring_right - $ring_width / 2.0}]] {
    via_box via1 $x $y0 0.15 0.15
    strap_v metal2 $x $y0 $track($c,up,vss) 0.3
    via_box via2 $x $track($c,up,vss) 0.15 0.15
    lappend track_xs($c,up,vss) $x
}

# ---------------------------------------------------------------------------
# Tracks and spines
# ---------------------------------------------------------------------------

foreach key [array names track_xs] {
    lassign [split $key ,] c group net
    lappend net_tracks($net) $key
}

# A net on two tracks needs a spine, and spines less than 0.5 um apart
# must not share a height. Either slip stops the script.
foreach net [array names net_tracks] {
    if {[llength $net_tracks($net)] > 1 && ![dict exists $spine_x $net]} {
        error "net $net is on [llength $net_tracks($net)] tracks and has no spine"
    }
}

foreach net [array names net_tracks] {
    set ys {}
    foreach key $net_tracks($net) {
        lassign [split $key ,] c group
        lappend ys $track($c,$group,$net)
    }
    set spine_low($net)  [tcl::mathfunc::min {*}$ys]
    set spine_high($net) [tcl::mathfunc::max {*}$ys]
}

foreach key [array names track_xs] {
    lassign [split $key ,] c group net
    set y  $track($c,$group,$net)
    set width [width_of $net]
    set xs $track_xs($key)
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        lappend xs $x
        if {$net eq "out"} {
            via_box via3 $x $y 0.8 0.8
        } else {
            via_box via3 $x $y 0.15 0.15
        }
    }
    foreach supply {vdd vss} {
        if {($net eq $supply || $net eq "${supply}_out") && $c == $feed_channel($supply)} {
            lappend xs $feed_x($supply)
        }
    }
    strap_h metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y $width
}

# ---------------------------------------------------------------------------
# Supply feeds
# ---------------------------------------------------------------------------
# One metal4 strap per supply joins the bias rail and the output device's
# own strap, through 3 x 3 via3 arrays (0.4 mA a cut).

foreach {supply c} {vdd 1 vss 3} {
    set x $feed_x($supply)
    set y_rail  $track($c,up,$supply)
    set y_strap $track($c,up,${supply}_out)
    strap_v metal4 $x [expr {$y_rail - 1.0}] [expr {$y_strap + 1.0}] $wide_spine
    via_box via3 $x $y_rail  0.8 0.8
    via_box via3 $x $y_strap 0.8 0.8
    set label_y($supply) $y_strap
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
set cap_left   [expr {[dict get $spine_x out] - 1.5}]
set cap_x(CCP) [expr {$cap_left + $cap_size / 2.0}]
set cap_x(CCN) [expr {$cap_left + 1.5 * $cap_size + 0.5}]
foreach name {CCP CCN} {
    box values $cap_x($name) $cap_y $cap_x($name) $cap_y
    getcell $cap_cell child 0 0
    identify $name
}
paint_box metal5 $cap_left $cap_bottom [expr {$cap_left + 2 * $cap_size + 0.5}] [expr {$cap_bottom + $cap_size}]

# out spine onto the bottom plates
set x [dict get $spine_x out]
paint_box via4 [expr {$x - 0.6}] [expr {$cap_y - 3.0}] [expr {$x + 0.6}] [expr {$cap_y + 3.0}]
set spine_low(out)  [expr {min($spine_low(out), $cap_y - 3.5)}]
set spine_high(out) [expr {max($spine_high(out), $cap_y + 3.5)}]

# top plates down to zp and zn
set lead_y(CCP) [expr {$cap_bottom - 2.5}]
set lead_y(CCN) [expr {$cap_bottom - 7.0}]
foreach {name net} {CCP zp CCN zn} {
    set x  [dict get $spine_x $net]
    set cx $cap_x($name)
    set ly $lead_y($name)
    plate_lead $cx $cap_y $ly $x
    set spine_low($net)  [expr {min($spine_low($net), $ly - 0.5)}]
    set spine_high($net) [expr {max($spine_high($net), $ly + 0.5)}]
}

# ---------------------------------------------------------------------------
# Follower-loop capacitors
# ---------------------------------------------------------------------------
# CYA and CYB stand above CCP and CCN with their bottom plates (metal5)
# merged on vdd, which a metal5 strap brings from the vdd feed. Each top
# plate leaves upwards on TopMetal1, above the rows, to a via stack on its
# own spine (ya, yb). The two leads keep TopMetal1 spacing apart.

set loop_cell [magic::gencell_makecell sg13g2::cap_cmim w 18.2 l 18.2 doports 1]
load $loop_cell
select top cell
set loop_bbox [box values]
load ramp_buffer
set loop_size   [expr {[lindex $loop_bbox 2] - [lindex $loop_bbox 0]}]
set loop_bottom [expr {$cap_bottom + $cap_size + 3.0}]
set loop_y      [expr {$loop_bottom + $loop_size / 2.0}]
foreach {name twin} {CYA CCP CYB CCN} {
    set loop_x($name) $cap_x($twin)
    box values $loop_x($name) $loop_y $loop_x($name) $loop_y
    getcell $loop_cell child 0 0
    identify $name
}
set plate_left  [expr {$loop_x(CYA) - $loop_size / 2.0}]
set plate_right [expr {$loop_x(CYB) + $loop_size / 2.0}]
paint_box metal5 $plate_left $loop_bottom $plate_right [expr {$loop_bottom + $loop_size}]

# vdd onto the plates, through the middle of the vdd feed
set x_feed  $feed_x(vdd)
set y_feed  [expr {($track(1,up,vdd) + $track(1,up,vdd_out)) / 2.0}]
set x_drop  [expr {$plate_left + 1.0}]
paint_box via4 [expr {$x_feed - 0.3}] [expr {$y_feed - 0.3}] [expr {$x_feed + 0.3}] [expr {$y_feed + 0.3}]
strap_h metal5 [expr {$x_feed - 1.0}] [expr {$x_drop + 1.0}] $y_feed 2.0
strap_v metal5 $x_drop $y_feed [expr {$loop_bottom + 1.0}] 2.0

set lead_y(CYA) [expr {$channel_top(0) + 3.0}]
set lead_y(CYB) [expr {$channel_top(0) + 7.0}]
foreach {name net} {CYA ya CYB yb} {
    set x  [dict get $spine_x $net]
    set cx $loop_x($name)
    set ly $lead_y($name)
    plate_lead $cx $loop_y $ly $x
    set spine_low($net)  [expr {min($spine_low($net), $ly - 0.5)}]
    set spine_high($net) [expr {max($spine_high($net), $ly + 0.5)}]
}

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------

set drawn {}
foreach net [dict keys $spine_x] {
    if {![info exists spine_low($net)]} { error "spine of $net has no track" }
    set x [dict get $spine_x $net]
    set width [expr {$net eq "out" ? $wide_spine : $narrow_spine}]
    set low  [expr {$spine_low($net) - 0.2}]
    set high [expr {$spine_high($net) + 0.2}]
    foreach other $drawn {
        lassign $other other_net other_x other_low other_high other_width
        set gap [expr {abs($x - $other_x) - ($width + $other_width) / 2.0}]
        if {$gap < 0.5 && $low < $other_high && $high > $other_low} {
            error "spines of $net and $other_net overlap"
        }
    }
    lappend drawn [list $net $x $low $high $width]
    strap_v metal4 $x $low $high $width
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

foreach net [concat $ports $probes] {
    if {$net in {vdd vss}} {
        set x $feed_x($net)
        set y $label_y($net)
        set layer metal4
    } elseif {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set y $spine_high($net)
        set layer metal4
    } else {
        set key [lindex $net_tracks($net) 0]
        lassign [split $key ,] c group
        set x [tcl::mathfunc::min {*}$track_xs($key)]
        set y $track($c,$group,$net)
        set layer metal3
    }
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$net in $ports} {
        port make [expr {[lsearch $ports $net] + 1}]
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
