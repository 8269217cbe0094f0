set generator sky130::sky130_fd_pr__
drc off
load komtrim_tia
set top komtrim_tia

set cell_gap 2.8
set track_pitch 0.9
set res_pitch 1.89

# placement and wiring state
set row_pins {}
set row_cells {}
set tracks [dict create]
set channels {}
set right_edge 0.0

proc grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set x_low [grid [expr {min($x1, $x2)}]]
    set x_high [grid [expr {max($x1, $x2)}]]
    set y_low [grid [expr {min($y1, $y2)}]]
    set y_high [grid [expr {max($y1, $y2)}]]
    box values ${x_low}um ${y_low}um ${x_high}um ${y_high}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# metals first, then the cuts, so that the stacked contacts compose
proc stack {x y from to} {
    for {set k $from} {$k <= $to} {incr k} {
        square m$k $x $y [expr {$k == 1 ? 0.4 : 0.5}]
    }
    for {set k $from} {$k < $to} {incr k} {
        square [lindex {via1 via2 via3} [expr {$k - 1}]] $x $y [lindex {0.3 0.32 0.34} [expr {$k - 1}]]
    }
}

proc pin {net x y {layer 3}} {
    global row_pins
    if {$layer < 3} {
        stack $x $y $layer 3
    }
    lappend row_pins [list $net $x $y]
}

# the generators need internal units, so microns are read only here
proc bbox_of {instance} {
    select cell $instance
    units microns
    set bbox [box values]
    units internal
    select clear
    return $bbox
}

proc place {cell x y} {
    global row_cells right_edge
    box values ${x}um ${y}um ${x}um ${y}um
    set bbox [bbox_of [getcell $cell child 0 0]]
    lappend row_cells $bbox
    set right_edge [expr {max($right_edge, [lindex $bbox 2])}]
    return $bbox
}

# the cell is placed once at the origin to learn its box, then again with its box at (left, base)
# the generators leave their own cell in edit, so the top cell is loaded again first
proc place_at {cell left base} {
    global top
    load $top
    box values 0um 0um 0um 0um
    set instance [getcell $cell child 0 0]
    set bbox [bbox_of $instance]
    select cell $instance
    delete
    set x [grid [expr {$left - [lindex $bbox 0]}]]
    set y [grid [expr {$base - [lindex $bbox 1]}]]
    return [list $x $y [place $cell $x $y]]
}

# the guard ring of each kit cell carries first metal along its bottom side only
proc bulk {net bbox inset} {
    lassign $bbox left bottom
    set y [expr {$bottom + $inset}]
    rect m1 [expr {$left - 1.55}] [expr {$y - 0.115}] [expr {$left + 0.6}] [expr {$y + 0.115}]
    pin $net [expr {$left - 1.3}] $y 1
}

# drains are strapped above the device and sources below it, gates along the top pads
proc mos {type params left base drain gate source body} {
    global generator cell_gap
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    # a short gate's bottom contacts leave first metal under its minimum area, and the strap
    # reaches the top ones only
    set contacts [expr {$l < 0.5 ? {botc 0} : {}}]
    set cell [magic::gencell_makecell $generator$type w $w l $l nf $nf m 1 guard 1 viagb 100 {*}$contacts]
    lassign [place_at $cell $left $base] x y bbox
    lassign $bbox x1 y1 x2 y2
    # finger pitch, gate pad and ring offsets as the generators draw them
    set pitch [expr {$l + 0.29}]
    set pfet [string match pfet* $type]
    set pad_offset [expr {$pfet ? 0.32 : 0.275}]
    set ring_inset [expr {$pfet ? 0.265 : ([string match *03v3* $type] ? 0.33 : 0.21)}]
    set y_drain [expr {$y2 + 0.45}]
    set y_source [expr {$y1 - 0.45}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x_stripe [expr {$x + ($i - $nf / 2.0) * $pitch}]
        stack $x_stripe $y 1 2
        if {$i % 2 == 0} {
            wire m2 0.3 $x_stripe $y $x_stripe $y_drain
            lappend drains $x_stripe
        } else {
            wire m2 0.3 $x_stripe $y $x_stripe $y_source
            lappend sources $x_stripe
        }
    }

    wire m2 0.4 [lindex $drains 0] $y_drain [lindex $drains end] $y_drain
    pin $drain [lindex $drains [expr {[llength $drains] / 2}]] $y_drain 2
    wire m2 0.4 [lindex $sources 0] $y_source [expr {$x2 + 0.5}] $y_source
    pin $source [expr {$x2 + 0.5}] $y_source 2

    set y_gate [expr {$y + $w / 2.0 + $pad_offset}]
    set x_last [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $l / 2.0 - 0.02}]
    rect m1 [expr {$x1 - 0.5}] [expr {$y_gate - 0.115}] $x_last [expr {$y_gate + 0.115}]
    pin $gate [expr {$x1 - 0.5}] $y_gate 1

    bulk $body $bbox $ring_inset
    return [expr {$x2 + $cell_gap}]
}

# a row of identical res_high_po units, one net pair a unit, each head wired on its own
proc resistors {length units left base} {
    global generator res_pitch cell_gap
    set nx [llength $units]
    set cell [magic::gencell_makecell ${generator}res_high_po_1p41 l $length nx $nx guard 1 viagb 100]
    lassign [place_at $cell $left $base] x y bbox
    set head [expr {$length / 2.0 + 0.9975}]
    set j 0
    foreach unit $units {
        lassign $unit upper lower
        set x_unit [expr {$x + ($j - ($nx - 1) / 2.0) * $res_pitch}]
        pin $upper [expr {$x_unit - 0.4}] [expr {$y + $head}] 1
        pin $lower [expr {$x_unit + 0.4}] [expr {$y - $head}] 1
        incr j
    }
    bulk VSS $bbox 0.21
    return [expr {[lindex $bbox 2] + $cell_gap}]
}

# both plates are taken up on fourth metal and down to third metal 1.8 um past the cap edge,
# because other third metal must keep 1.34 um from capm
proc mim {size top_plate bottom_plate left base} {
    global generator cell_gap
    set cell [magic::gencell_makecell ${generator}cap_mim_m3_1 w $size l $size]
    lassign [place_at $cell $left $base] x y bbox
    set half [expr {$size / 2.0}]
    set y_pin [expr {$y + $half + 1.8}]
    set x_top [expr {$x - 0.73}]
    rect m4 [expr {$x_top - 0.5}] [expr {$y + $half - 1.0}] [expr {$x_top + 0.5}] $y_pin
    stack $x_top $y_pin 3 4
    pin $top_plate $x_top $y_pin
    set x_bottom [expr {$x + $half + 0.67}]
    rect m4 [expr {$x_bottom - 0.24}] [expr {$y + $half - 1.0}] [expr {$x_bottom + 0.24}] $y_pin
    stack $x_bottom $y_pin 3 4
    pin $bottom_plate $x_bottom $y_pin
    return [expr {[lindex $bbox 2] + $cell_gap}]
}

# risers on third metal from every pin of the row up to its own track on fourth metal
proc channel {} {
    global row_pins row_cells tracks track_pitch channels
    set top -1e9
    foreach bbox $row_cells {
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    set nets {}
    foreach entry $row_pins {
        set top [expr {max($top, [lindex $entry 2])}]
        if {[lsearch -exact $nets [lindex $entry 0]] < 0} {
            lappend nets [lindex $entry 0]
        }
    }
    set y0 [grid [expr {$top + 1.2}]]
    foreach entry $row_pins {
        lassign $entry net x y
        set y_track [expr {$y0 + [lsearch -exact $nets $net] * $track_pitch}]
        wire m3 0.4 $x $y $x $y_track
        stack $x $y_track 3 4
        set span [list $x $x]
        if {[dict exists $tracks $net $y_track]} {
            lassign [dict get $tracks $net $y_track] low high
            set span [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
        dict set tracks $net $y_track $span
    }
    lappend channels [list $y0 $nets]
    set row_pins {}
    set row_cells {}
    return [expr {$y0 + [llength $nets] * $track_pitch + 1.0}]
}

set base 0.0

# integrator cap first, so that the vr track stays short and meets only vss and sump,
# then the feedback and miller caps, cf1 and cf2 crossed over two rows
set left 0.0
set left [mim 45 VR VSS $left $base]
foreach {top_plate bottom_plate} {SUMP FBP SUMN FBN SUMP FBP SUMN FBN} {
    set left [mim 25 $top_plate $bottom_plate $left $base]
}
set left [mim 18 Z1 OUTN $left $base]
set base [channel]

set left 0.0
foreach {top_plate bottom_plate} {SUMN FBN SUMP FBP SUMN FBN SUMP FBP} {
    set left [mim 25 $top_plate $bottom_plate $left $base]
}
set left [mim 18 Z2 OUTP $left $base]
set base [channel]

# nmos integrator pair as ABBA halves between dummies, its mirror and the nmos bias, next to the
# reference strings that vr drives
set integrator_half {w 2 l 16 nf 1}  ;# mca and mcb 4/16, two cells each
set mirror {w 6 l 12 nf 1}           ;# mcd and mcm 6/12
set nmos_bias {w 4 l 2 nf 1}         ;# mnb and mnt 4/2
set detector_tail {w 4 l 2 nf 4}     ;# mnh 16/2
set left 0.0
foreach {type size drain gate source body} {
    nfet_01v8_lvt integrator_half VSS VSS VSS VSS
    nfet_01v8_lvt integrator_half VR TM SC VSS
    nfet_01v8_lvt integrator_half CD VCM SC VSS
    nfet_01v8_lvt integrator_half CD VCM SC VSS
    nfet_01v8_lvt integrator_half VR TM SC VSS
    nfet_01v8_lvt integrator_half VSS VSS VSS VSS
    pfet_01v8_lvt mirror CD CD VDD VDD
    pfet_01v8_lvt mirror VR CD VDD VDD
    nfet_01v8 nmos_bias NB NB VSS VSS
    nfet_01v8 nmos_bias SC NB VSS VSS
    nfet_01v8 detector_tail SH NB VSS VSS
} {
    set left [mos $type [set $size] $left $base $drain $gate $source $body]
}
set base [channel]

# triode sense and reference strings, mirrored about the row centre
set sense {w 0.42 l 0.9 nf 10}          ;# msp and msn, mult 10 of 0.42/0.9 as fingers
set reference_half {w 0.42 l 0.9 nf 5}  ;# mr mult 10, split in halves placed either side of the sense pair
set dummy_nvt {w 0.42 l 0.9 nf 5}
set left 0.0
foreach {size drain gate source} {
    dummy_nvt VSS VSS VSS
    reference_half R1 VR RA  reference_half RA VR VSS
    sense SN GP SP  sense SP GP VSS
    reference_half R2 VR RB  reference_half RB VR VSS
    reference_half RB VR VSS  reference_half R2 VR RB
    sense SM GN VSS  sense SN GN SM
    reference_half RA VR VSS  reference_half R1 VR RA
    dummy_nvt VSS VSS VSS
} {
    set left [mos nfet_03v3_nvt [set $size] $left $base $drain $gate $source VSS]
}
set base [channel]

# drivers either side of the first-stage loads and the cmfb diode
set driver {w 7.5 l 0.5 nf 4}      ;# mn 30/0.5 as four fingers
set load {w 8 l 4 nf 2}            ;# ml 16/4 as two fingers, same as md
set cmfb_diode {w 8 l 4 nf 4}      ;# md 32/4, twice a load
set left 0.0
foreach {type size drain gate source} {
    nfet_01v8_lvt driver OUTN X1 VSS
    nfet_01v8_lvt load X1 VG R1
    nfet_01v8_lvt cmfb_diode VG VG SN
    nfet_01v8_lvt load X2 VG R2
    nfet_01v8_lvt driver OUTP X2 VSS
} {
    set left [mos $type [set $size] $left $base $drain $gate $source VSS]
}

# common-mode load of the first stage, diode and cross-coupled devices alternating so that their
# mismatch stays small, and the high-state detector with its lift mirror, in the row of the loads
# so that x1 and x2 span no extra row
set detector_reference {w 8 l 1 nf 4} ;# mhb 32/1
set detector_sense {w 0.5 l 1 nf 1}   ;# mha 0.5/1
set lift {w 2 l 1 nf 1}               ;# mhd, mhp1 and mhp2 2/1
set cm_load {w 2 l 2 nf 1}            ;# mxd and mxc 2/2
foreach {type size drain gate source body} {
    nfet_01v8 cm_load X1 X1 VSS VSS
    nfet_01v8 cm_load X2 X1 VSS VSS
    nfet_01v8 cm_load X1 X2 VSS VSS
    nfet_01v8 cm_load X2 X2 VSS VSS
    pfet_01v8_lvt lift X1 HD VDD VDD
    pfet_01v8_lvt lift HD HD VDD VDD
    pfet_01v8_lvt lift X2 HD VDD VDD
    nfet_01v8_lvt detector_sense HD TM SH VSS
    nfet_01v8_lvt detector_reference VDD VCM SH VSS
} {
    set left [mos $type [set $size] $left $base $drain $gate $source $body]
}

# nulling resistors
set left [resistors 18 {{VSS VSS} {Z1 X1} {Z2 X2} {VSS VSS}} $left $base]

# rf, tap string and rs1 (two units in parallel) as one row of units, mirrored about rs1
set unit_length 19.15
set left [resistors $unit_length {
    {VSS VSS} {TP1 FBP} {TP2 TP1} {GP TP2} {TM GP} {SUMP FBP} {S2 S1} {S2 S1}
    {SUMN FBN} {GN TM} {TN2 GN} {TN1 TN2} {FBN TN1} {VSS VSS}
} $left $base]
set base [channel]

# pmos sources on the 8/1 finger of the ib_tia diode, mirrored about the diode
set output_source {w 8 l 1 nf 30}  ;# mp mult 30
set tail {w 8 l 1 nf 3}            ;# mt1 and mt2 mult 3
set replica_tail {w 8 l 1 nf 6}    ;# mt3 mult 6
set bias_diode {w 8 l 1 nf 2}      ;# mpb mult 2
set nmos_feed {w 2 l 1 nf 1}       ;# mt4 2/1
set left 0.0
foreach {size drain} {
    output_source OUTN  tail S1  replica_tail S3  nmos_feed NB  bias_diode IB_TIA
    tail S2  output_source OUTP
} {
    set left [mos pfet_01v8_lvt [set $size] $left $base $drain IB_TIA VDD VDD]
}
set base [channel]

# input pair and replica as a common centroid of 40/0.75 units over two rows
# every unit has a well of its own, tied to its own tail
set pair_unit {w 20 l 0.75 nf 2}   ;# m1 and m2 four units, m3a and m3b two
foreach order {
    {D M1 M2 M3A M3B M2 M1 D}
    {D M2 M1 M3B M3A M1 M2 D}
} {
    set left 0.0
    foreach device $order {
        lassign [dict get {
            D {VDD VDD VDD} M1 {X1 SUMP S1} M2 {X2 SUMN S2} M3A {VG SUMP S3} M3B {VG SUMN S3}
        } $device] drain gate source
        set left [mos pfet_01v8_lvt $pair_unit $left $base $drain $gate $source $source]
    }
    set base [channel]
}

# spines on third metal join each net's tracks, at the left edge for every net but SUMP and SUMN
# vg, sn and the sense taps take the spines nearest the devices, because wiring on vg costs the
# common-mode loop several degrees of margin at ss_cold. VSS runs between x1 and x2 to keep them apart.
set ports {VDD VSS SUMP SUMN OUTP OUTN FBP FBN VCM IB_TIA}
set summing {SUMP SUMN}
set spine_x -3.0
foreach net [concat {VG SN GP GN TM OUTN Z1 X1 VSS X2 Z2 OUTP} [lsort [dict keys $tracks]]] {
    if {[info exists placed($net)] || $net in $summing} {
        continue
    }
    set placed($net) 1
    set levels [lsort -real [dict keys [dict get $tracks $net]]]
    foreach y_track $levels {
        wire m4 0.4 $spine_x $y_track [lindex [dict get $tracks $net $y_track] 1] $y_track
        stack $spine_x $y_track 3 4
    }
    wire m3 0.4 $spine_x [lindex $levels 0] $spine_x [lindex $levels end]
    set spine($net) [list $spine_x [lindex $levels 0]]
    set spine_x [expr {$spine_x - $track_pitch}]
}

# summing pair on the right edge, where the array abuts, outermost and between two vss spines
set shield_inner [grid [expr {$right_edge + 3.0}]]
set shield_outer [expr {$shield_inner + 3 * $track_pitch}]
set spine_x $shield_inner
set spine_low 1e9
set spine_high -1e9
foreach net $summing {
    set spine_x [expr {$spine_x + $track_pitch}]
    set levels [lsort -real [dict keys [dict get $tracks $net]]]
    foreach y_track $levels {
        wire m4 0.4 [lindex [dict get $tracks $net $y_track] 0] $y_track $spine_x $y_track
        stack $spine_x $y_track 3 4
    }
    wire m3 0.4 $spine_x [lindex $levels 0] $spine_x [lindex $levels end]
    set spine($net) [list $spine_x [lindex $levels 0]]
    set spine_low [expr {min($spine_low, [lindex $levels 0])}]
    set spine_high [expr {max($spine_high, [lindex $levels end])}]
}

# vss joins those spines only in channels without a summing track, because in the first channel
# its lane lies beside SUMP alone
foreach channel $channels {
    lassign $channel y0 nets
    set lane [lsearch -exact $nets VSS]
    if {$lane < 0 || [lsearch -exact $nets SUMP] >= 0 || [lsearch -exact $nets SUMN] >= 0} {
        continue
    }
    set y_track [expr {$y0 + $lane * $track_pitch}]
    wire m4 0.4 [lindex [dict get $tracks VSS $y_track] 1] $y_track $shield_outer $y_track
    stack $shield_inner $y_track 3 4
    stack $shield_outer $y_track 3 4
}
foreach x [list $shield_inner $shield_outer] {
    wire m3 0.4 $x $spine_low $x $spine_high
}

# port labels on the spines
set index 1
foreach net $ports {
    if {![info exists spine($net)]} {
        error "port $net has no pin"
    }
    lassign $spine($net) x y
    square m4 $x $y 0.5
    box values [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c metal4
    port make $index
    incr index
}

select top cell
gds write $top.gds
quit -noprompt
