# lewsc_ota: folded-cascode OTA with its switched-capacitor CMFB

set root [file dirname [file dirname [file normalize [info script]]]]
drc off
units microns

proc snap {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Cuts are painted last, over the metal that they join.
set cuts {}
set metals {m1 m2 m3 m4 m5 m6}
set cut_types {via1 via2 via3 via4 via5}

proc via {x y low high {width 0.3} {height 0.3}} {
    global cuts metals cut_types
    for {set level $low} {$level < $high} {incr level} {
        set w $width
        set h $height
        # TopVia1: a 0.62 um cut area under a TopMetal1 pad of its 1.64 um minimum width
        if {$level == 5} {
            set w 0.62
            set h 0.62
        }
        foreach metal [list [lindex $metals [expr {$level - 1}]] [lindex $metals $level]] {
            set margin [expr {$metal eq "m6" ? 0.82 - $w / 2 : 0.05}]
            rect $metal [expr {$x - $w / 2 - $margin}] [expr {$y - $h / 2 - $margin}] \
                [expr {$x + $w / 2 + $margin}] [expr {$y + $h / 2 + $margin}]
        }
        lappend cuts [list [lindex $cut_types [expr {$level - 1}]] \
            [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
    }
}

proc device {generator name args} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args doports 0]
    cellname rename $cell $name
    return $name
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# Tap strip with one row of contacts along its length
proc tap {kind xa ya xb yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    rect $kind $x1 $y1 $x2 $y2
    set contact [expr {$kind eq "ptap" ? "ptapc" : "ntapc"}]
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
        rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.14}] [expr {$x2 - 0.14}] [expr {$y + 0.14}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.2}] [expr {$x + 0.08}] [expr {$y2 - 0.2}]
        rect m1 [expr {$x - 0.14}] [expr {$y1 + 0.14}] [expr {$x + 0.14}] [expr {$y2 - 0.14}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] $y1
    tap $kind [expr {$x1 - 0.6}] $y2 [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    tap $kind [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] $x1 [expr {$y2 + 0.6}]
    tap $kind $x2 [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make
}

# The generator's gate pads on 0.5 um fingers fall short of the Metal2 area rule,
# so we lengthen both pads of such a finger away from the device.
proc gate_pads {x yc w} {
    set edge [expr {$w / 2 + 0.075}]
    rect m2 [expr {$x - 0.14}] [expr {$yc + $edge}] [expr {$x + 0.14}] [expr {$yc + $edge + 0.54}]
    rect m2 [expr {$x - 0.14}] [expr {$yc - $edge}] [expr {$x + 0.14}] [expr {$yc - $edge - 0.54}]
}

# x of contact k and of finger j in a generator MOS of nf fingers
proc contact_x {nf l k} { return [expr {($k - $nf / 2.0) * ($l + 0.38)}] }
proc finger_x {nf l j} { return [expr {($j + 0.5 - $nf / 2.0) * ($l + 0.38)}] }

# Devices

set pair_cell [device sg13_lv_pmos lewsc_ota_pair w 10 l 1 nf 18]
set tail_cell [device sg13_lv_pmos lewsc_ota_tail w 3 l 4 nf 13]
set source_cell [device sg13_lv_pmos lewsc_ota_psource w 3 l 4 nf 10]
set pcascode_cell [device sg13_lv_pmos lewsc_ota_pcascode w 6 l 0.5 nf 2]
set ncascode_cell [device sg13_lv_nmos lewsc_ota_ncascode w 4 l 0.5 nf 2]
set sink_cell [device sg13_lv_nmos lewsc_ota_sink w 4 l 4 nf 2]
set resistor_cell [device rppd lewsc_ota_degeneration w 1 l 19.2 nx 2 bar 0]
set switch_p_cell [device sg13_lv_pmos lewsc_ota_switch_p w 3 l 0.5 nf 1 topc 1 botc 0]
set switch_n_cell [device sg13_lv_nmos lewsc_ota_switch_n w 1 l 0.5 nf 1 topc 0 botc 1]
set cap_cell [device cap_cmim lewsc_ota_cap w 10 l 10]
load lewsc_ota

# Input pair: two rows, ABBA ABBA over BAAB BAAB, a dummy finger at each end

set pair_rows {5.8 ABBAABBA -5.8 BAABBAAB}
foreach {yc pattern} $pair_rows {
    place $pair_cell pair_[expr {$yc > 0 ? "upper" : "lower"}] 0 $yc
    set drains_a {}
    set drains_b {}
    for {set unit 1} {$unit <= 8} {incr unit} {
        set kind [string index $pattern [expr {$unit - 1}]]
        set drain [contact_x 18 1 [expr {2 * $unit}]]
        foreach j [list [expr {2 * $unit - 1}] [expr {2 * $unit}]] {
            set x [finger_x 18 1 $j]
            if {$kind eq "A"} {
                via $x [expr {$yc + 5.22}] 2 3 0.3 0.2
            } else {
                via $x [expr {$yc - 5.22}] 2 3 0.3 0.2
            }
        }
        if {$kind eq "A"} {
            via $drain [expr {$yc + 2.8}] 2 3
            lappend drains_a $drain
        } else {
            via $drain [expr {$yc - 2.8}] 2 3
            lappend drains_b $drain
        }
    }
    for {set k 0} {$k <= 18} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == 18} {
            via [contact_x 18 1 $k] $yc 2 3
        }
    }
    # dummy gates onto the outer contacts, which carry tail
    foreach side {-1 1} {
        set outer [expr {$side * [contact_x 18 1 18]}]
        set inner [expr {$outer - $side * 0.6}]
        set edge [expr {$outer + $side * 0.1}]
        rect m2 $edge [expr {$yc + 4.6}] $inner [expr {$yc + 5.365}]
        rect m2 $edge [expr {$yc - 4.6}] $inner [expr {$yc - 5.365}]
    }
    rect m3 -16.3 [expr {$yc + 2.2}] [expr {[tcl::mathfunc::max {*}$drains_a] + 0.4}] [expr {$yc + 3.4}]
    rect m3 [expr {[tcl::mathfunc::min {*}$drains_b] - 0.4}] [expr {$yc - 3.4}] 16.3 [expr {$yc - 2.2}]
    rect m3 -12.72 [expr {$yc - 0.6}] 12.72 [expr {$yc + 0.6}]
    rect m3 -13.45 [expr {$yc + 4.97}] 12.2 [expr {$yc + 5.47}]
    rect m3 -12.2 [expr {$yc - 5.47}] 13.45 [expr {$yc - 4.97}]
}

# pair well, tied to tail
rect nwell -14.4 -12.8 14.4 12.8
ring ntap -13.5 -11.9 13.5 11.9

# gate, fold and tail connections of the pair
rect m4 -13.4 -0.58 -13.0 11.02
via -13.2 11.02 3 4
via -13.2 -0.58 3 4
rect m4 13.0 -11.02 13.4 0.58
via 13.2 0.58 3 4
via 13.2 -11.02 3 4
foreach {x y} {-16 8.6 -16 -3.0 16 3.0 16 -8.6} {
    via $x $y 3 4
}
foreach x {-8.28 -2.76 2.76 8.28} {
    rect m4 [expr {$x - 0.5}] -5.8 [expr {$x + 0.5}] 22.0
    foreach y {-5.8 5.8 17.5 22.0} {
        via $x $y 3 4 0.6 0.3
    }
    via $x 12.2 1 4
}

# Tail source: two rows of 13 fingers, vbp bus shared between the rows

foreach {yc name} {18.2 tail_lower 22.7 tail_upper} {
    place $tail_cell $name 0 $yc
    for {set k 0} {$k <= 13} {incr k} {
        set x [contact_x 13 4 $k]
        if {$k % 2 == 0} {
            via $x [expr {$yc + 0.7}] 2 3
        } else {
            via $x [expr {$yc - 0.7}] 2 3
        }
    }
    set pad [expr {$yc < 20 ? $yc + 1.72 : $yc - 1.72}]
    for {set j 0} {$j < 13} {incr j} {
        via [finger_x 13 4 $j] $pad 2 3 0.6 0.2
    }
    rect m3 -29.9 [expr {$yc + 0.45}] 29.9 [expr {$yc + 0.95}]
    rect m3 -24.4 [expr {$yc - 0.95}] 28.77 [expr {$yc - 0.45}]
    via -29.9 [expr {$yc + 0.7}] 1 3
    via 29.9 [expr {$yc + 0.7}] 1 3
}
rect m3 -28.5 19.67 28.5 21.23

# PMOS current sources MP1 (A) and MP2 (B): ABBA with a dummy at each end

set y_source 28.4
place $source_cell psource 0 $y_source
foreach {unit kind} {1 A 2 B 3 B 4 A} {
    set drain [contact_x 10 4 [expr {2 * $unit}]]
    via $drain [expr {$y_source + ($kind eq "A" ? 0.95 : -0.95)}] 2 3
    foreach j [list [expr {2 * $unit - 1}] [expr {2 * $unit}]] {
        via [finger_x 10 4 $j] [expr {$y_source - 1.72}] 2 3 0.6 0.2
    }
}
foreach k {0 1 3 5 7 9 10} {
    via [contact_x 10 4 $k] $y_source 2 3
}
foreach side {-1 1} {
    set outer [expr {$side * [contact_x 10 4 10]}]
    rect m2 [expr {$outer + $side * 0.1}] [expr {$y_source + 1.2}] \
        [expr {$outer - $side * 0.6}] [expr {$y_source + 1.865}]
}
rect m3 -24.8 [expr {$y_source + 0.7}] 13.44 [expr {$y_source + 1.2}]
rect m3 -13.44 [expr {$y_source - 1.2}] 24.8 [expr {$y_source - 0.7}]
rect m3 -29.9 [expr {$y_source - 0.25}] 29.9 [expr {$y_source + 0.25}]
via -29.9 $y_source 1 3
via 29.9 $y_source 1 3
rect m3 -17.3 [expr {$y_source - 1.97}] 17.3 [expr {$y_source - 1.47}]
rect m4 -0.3 20.45 0.3 [expr {$y_source - 1.72}]
via 0 20.45 3 4 0.3 0.3
via 0 [expr {$y_source - 1.72}] 3 4 0.3 0.3

# PMOS cascodes, mirrored about the axis

foreach {side name} {-1 pcascode_n 1 pcascode_p} {
    set x0 [expr {$side * 24.5}]
    place $pcascode_cell $name $x0 $y_source
    via $x0 [expr {$y_source - $side * 0.95}] 2 3
    foreach dx {-0.88 0.88} {
        via [expr {$x0 + $dx}] [expr {$y_source + 2.3}] 2 3
    }
    foreach dx {-0.44 0.44} {
        via [expr {$x0 + $dx}] [expr {$y_source + 3.22}] 2 3 0.2 0.2
        gate_pads [expr {$x0 + $dx}] $y_source 6
    }
    rect m3 [expr {$side * 34.3}] [expr {$y_source + 2.05}] [expr {$x0 - $side * 1.18}] [expr {$y_source + 2.55}]
}
rect m3 -25.24 [expr {$y_source + 2.97}] 25.24 [expr {$y_source + 3.47}]

# vdd well and its ring
rect nwell -30.5 14.8 30.5 33.3
ring ntap -29.6 15.7 29.6 32.4

# Substrate strip under the pair well
tap ptap -38.0 -14.3 38.0 -13.7

# NMOS cascodes, mirrored

set y_ncascode -17.5
foreach {side name} {-1 ncascode_n 1 ncascode_p} {
    set x0 [expr {$side * 12}]
    place $ncascode_cell $name $x0 $y_ncascode
    via $x0 [expr {$y_ncascode - 0.8}] 2 3
    rect m3 [expr {$side * 16.3}] [expr {$y_ncascode - 1.05}] [expr {$x0 - $side * 0.3}] [expr {$y_ncascode - 0.55}]
    via [expr {$side * 16}] [expr {$y_ncascode - 0.8}] 3 4
    foreach dx {-0.88 0.88} {
        via [expr {$x0 + $dx}] [expr {$y_ncascode + 1.2}] 2 3
    }
    rect m3 [expr {$side * 34.3}] [expr {$y_ncascode + 0.95}] [expr {$x0 - $side * 1.18}] [expr {$y_ncascode + 1.45}]
    via [expr {$side * 34}] [expr {$y_ncascode + 1.2}] 3 4
    foreach dx {-0.44 0.44} {
        via [expr {$x0 + $dx}] [expr {$y_ncascode - 2.22}] 2 3 0.2 0.2
        gate_pads [expr {$x0 + $dx}] $y_ncascode 4
    }
}
rect m3 -12.74 [expr {$y_ncascode - 2.47}] 12.74 [expr {$y_ncascode - 1.97}]

# NMOS sinks: islands of two fingers, MS1 and MS2 cross-coupled over two rows.
# Each island holds one A finger (vbn) and one B finger (cmg), mirrored about the axis.

set sink_rows {-23.5 {1 2 2 1} -29.0 {2 1 1 2}}
set islands {-14.49 -4.83 4.83 14.49}
foreach {yc sides} $sink_rows {
    foreach x0 $islands side $sides {
        place $sink_cell sink_[string map {- m . _} $x0]_[string map {- m . _} $yc] $x0 $yc
        set sign [expr {$side == 1 ? 1 : -1}]
        via $x0 [expr {$yc + $sign * 1.35}] 2 3
        foreach dx {-4.38 4.38} {
            via [expr {$x0 + $dx}] [expr {$yc + $sign * 0.45}] 2 3
        }
        set gate_a [expr {$x0 < 0 ? $x0 - 2.19 : $x0 + 2.19}]
        set gate_b [expr {$x0 < 0 ? $x0 + 2.19 : $x0 - 2.19}]
        via $gate_a [expr {$yc + 2.22}] 2 3 0.6 0.2
        via $gate_b [expr {$yc - 2.22}] 2 3 0.6 0.2
    }
    rect m3 -16.3 [expr {$yc + 1.1}] 14.79 [expr {$yc + 1.6}]
    rect m3 -14.79 [expr {$yc - 1.6}] 16.3 [expr {$yc - 1.1}]
    rect m3 -19.17 [expr {$yc + 0.2}] 19.17 [expr {$yc + 0.7}]
    rect m3 -19.17 [expr {$yc - 0.7}] 19.17 [expr {$yc - 0.2}]
    rect m3 -20.8 [expr {$yc + 1.97}] 17.0 [expr {$yc + 2.47}]
    rect m3 -12.6 [expr {$yc - 2.47}] 20.8 [expr {$yc - 1.97}]
    via -16 [expr {$yc + 1.35}] 3 4
    via 16 [expr {$yc - 1.35}] 3 4
    via -0.74 [expr {$yc + 0.45}] 3 4
    via 0.74 [expr {$yc - 0.45}] 3 4
    via -20.5 [expr {$yc + 2.22}] 3 4
    via 20.5 [expr {$yc - 2.22}] 3 4
}
rect m4 -16.2 -27.65 -15.8 8.6
rect m4 15.8 -30.35 16.2 3.0
rect m4 -20.7 -46.8 -20.3 -21.28
rect m4 20.3 -31.22 20.7 -25.72

# Degeneration resistors side by side, guard ring on vss

set y_resistor -42.44
place $resistor_cell degeneration 0 $y_resistor
foreach x {-0.74 0.74} {
    via $x [expr {$y_resistor + 9.84}] 2 4
    rect m1 [expr {$x - 0.25}] [expr {$y_resistor - 10.64}] [expr {$x + 0.25}] [expr {$y_resistor - 9.84}]
}
rect m4 -0.94 [expr {$y_resistor + 9.84}] -0.54 -23.05
rect m4 0.54 [expr {$y_resistor + 9.84}] 0.94 -23.95

# Transmission gates: PMOS over NMOS in columns, gates up and down to the clock tracks.
# The right block mirrors the left one, so terminal a sits on the outer side.

set y_switch_p -37.5
set y_switch_n -41.1
set clock_tracks {phi1b -33.8 phi2b -34.5 preb -35.2 phi1 -43.3 phi2 -44.0 pre -44.7}
set channel {vocm -45.8 vbn -46.8 cms -47.8 outn -48.8 outp -49.8 crna -50.8 crpa -50.8 crnb -51.8 crpb -51.8}
set switches {
    T5 -18.2 outn crna phi1   T7 -15.6 vocm crna phi2   T6 -13.0 cms crnb phi1
    T8 -10.4 vbn crnb phi2    T10 -7.8 outn vocm pre    T11 -5.2 cms vbn pre
    T1 18.2 outp crpa phi1    T3 15.6 vocm crpa phi2    T2 13.0 cms crpb phi1
    T4 10.4 vbn crpb phi2     T9 7.8 outp vocm pre
}
foreach {name x0 net_a net_b clock} $switches {
    place $switch_p_cell ${name}_p $x0 $y_switch_p
    place $switch_n_cell ${name}_n $x0 $y_switch_n
    set outer [expr {$x0 < 0 ? -0.44 : 0.44}]
    foreach dx [list $outer [expr {-$outer}]] net [list $net_a $net_b] {
        set x [expr {$x0 + $dx}]
        rect m2 [expr {$x - 0.1}] [expr {$y_switch_n + 0.515}] [expr {$x + 0.1}] [expr {$y_switch_p - 1.515}]
        via $x -39.65 2 4
        set track [dict get $channel $net]
        rect m4 [expr {$x - 0.15}] $track [expr {$x + 0.15}] -39.65
        via $x $track 3 4
    }
    set y_clock [dict get $clock_tracks $clock]
    set y_clock_bar [dict get $clock_tracks ${clock}b]
    rect m2 [expr {$x0 - 0.14}] [expr {$y_switch_n - 0.7}] [expr {$x0 + 0.14}] $y_clock
    via $x0 $y_clock 2 3 0.2 0.2
    rect m2 [expr {$x0 - 0.14}] [expr {$y_switch_p + 1.7}] [expr {$x0 + 0.14}] $y_clock_bar
    via $x0 $y_clock_bar 2 3 0.2 0.2
}
foreach {net y} $clock_tracks {
    rect m3 -19.0 [expr {$y - 0.2}] 19.0 [expr {$y + 0.2}]
}

# switch wells on vdd, fed from the top ring down the sides; substrate strips on vss
foreach side {-1 1} {
    rect nwell [expr {$side * 3.8}] -39.45 [expr {$side * 19.6}] -32.3
    tap ntap [expr {$side * 4.1}] -33.2 [expr {$side * 19.3}] -32.6
    rect m4 [expr {$side * 29.9 - 0.3}] -32.9 [expr {$side * 29.9 + 0.3}] 15.4
    via [expr {$side * 29.9}] 15.4 1 4
    via [expr {$side * 29.9}] -32.9 3 4
    rect m3 [expr {$side * 30.2}] -33.15 [expr {$side * 4.1}] -32.65
    foreach x {5 11.7 18.4} {
        via [expr {$side * $x}] -32.9 1 3
    }
    tap ptap [expr {$side * 3.0}] -42.8 [expr {$side * 38.0}] -42.2
    rect m1 [expr {$side * 1.8}] -42.64 [expr {$side * 3.2}] -42.36
}

# Channel tracks between the switches and the capacitors

set spans {vocm {-16.34 16.34} vbn {-20.8 11.14} cms {-13.74 13.74} outn {-34.3 2.8}
           outp {-23.3 34.3} crna {-28.3 -14.86} crpa {14.86 28.3} crnb {-33.8 -9.66} crpb {9.66 33.8}}
foreach {net span} $spans {
    set y [dict get $channel $net]
    rect m3 [lindex $span 0] [expr {$y - 0.3}] [lindex $span 1] [expr {$y + 0.3}]
}
via -20.5 -46.8 3 4
foreach side {-1 1} net {outn outp} {
    set y [dict get $channel $net]
    rect m4 [expr {$side * 34 - 0.2}] $y [expr {$side * 34 + 0.2}] [expr {$y_source + 2.3}]
    via [expr {$side * 34}] [expr {$y_source + 2.3}] 3 4
    via [expr {$side * 34}] $y 3 4
}

# CMFB capacitors in one row: CRN CSP CSN CSN CSP CRP. The four sensing caps share
# one top plate (cms); bottom plates reach the channel through Metal5 tabs.
# The two CSN sit 0.6 um further apart than the rest, so that the cms tab rising
# between them keeps the 0.6 um from both MIMs that MIM.e asks of TopMetal1.

set y_cap -58.7
set caps {CRN -31.3 CSP0 -18.9 CSN0 -6.5 CSN1 6.5 CSP1 18.9 CRP 31.3}
foreach {name x0} $caps {
    place $cap_cell $name $x0 $y_cap
}
rect m6 -23.7 [expr {$y_cap - 4.8}] 23.7 [expr {$y_cap + 4.8}]
foreach {x net} {-28 crna -23 outp -2.5 outn 2.5 outn 23 outp 28 crpa} {
    set track [dict get $channel $net]
    rect m5 [expr {$x - 0.3}] [expr {$y_cap + 5.5}] [expr {$x + 0.3}] $track
    via $x $track 3 5
}
foreach {x net} {-33.5 crnb 0 cms 33.5 crpb} {
    set track [dict get $channel $net]
    rect m6 [expr {$x - 0.82}] [expr {$y_cap + 4.7}] [expr {$x + 0.82}] $track
    via $x $track 3 6
}

# Substrate ring around the cell
ring ptap -38.0 -65.9 38.0 34.2

foreach cut $cuts {
    rect {*}$cut
}

# Ports

pin vdd m1 0 32.82
pin vss m1 0 34.62
pin inp m3 -5 11.02
pin inn m3 5 -11.02
pin outp m4 34 0
pin outn m4 -34 0
pin vocm m3 0 -45.8
pin vbp m3 5 26.68
pin vbpc m3 0 31.62
pin vbnc m3 0 -19.72
pin vbn m3 0 -46.8
pin cms m3 5 -47.8
pin cmg m3 0 -25.72
pin phi1 m3 0 -43.3
pin phi1b m3 0 -33.8
pin phi2 m3 0 -44.0
pin phi2b m3 0 -34.5
pin pre m3 0 -44.7
pin preb m3 0 -35.2

file mkdir $root/build/layout
select top cell
gds write $root/build/layout/lewsc_ota.gds
quit -noprompt
