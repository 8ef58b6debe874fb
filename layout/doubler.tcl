# all-PMOS doubler, half a left and half b right of x = 0, shared precharge diode on the axis
source [file join [file dirname [info script]] paint.tcl]
new_cell doubler

# every generated cell is made once and placed by its centre, so both halves use the same cells
set cells [dict create]
proc generated {key generator parameters} {
    global cells
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::$generator scratch {*}$parameters
        set def [instance list celldef scratch]
        select cell scratch
        delete
        cellname rename $def "doubler_$key"
        dict set cells $key "doubler_$key"
    }
    return [dict get $cells $key]
}

proc place {cell x y s} {
    getcell $cell [expr {$s > 0 ? 0 : "h"}] child 0 0 parent [um $x] [um $y]
    select clear
}

# tracks on metal4
set track_y [dict create own 39.0 other 40.6 gi 42.2 gr 43.8 nwi 45.4 nwo 47.0 vin 48.6 vout 50.2 nwd 51.8]

proc drop_m3 {x from net} {
    global track_y
    set y [dict get $track_y $net]
    rect metal3 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$y - 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# sources take the even strips and drains the odd ones, each dropping on metal3 to its track
set row_y 57.0
proc pmos {s x gate_x w l nf d g src b} {
    global row_y track_y
    set half [expr {$w / 2.0 - 0.135}]
    set narrow [expr {$half < 0.2}]
    set p [sg13g2::sg13_hv_pmos_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 1 conn_gates 1 viasrc 0 viadrn 0] {
        dict set p $key $value
    }
    if {$narrow} {
        # a strip this narrow has no room for a via inside a guard ring, so the generator
        # places its own strip vias and the well gets a tap beside the device
        foreach {key value} {guard 0 viasrc 100 viadrn 100 viagate 0} {
            dict set p $key $value
        }
    }
    place [generated "p[string map {. p} $w]l[string map {. p} $l]x$nf" sg13_hv_pmos $p] $x $row_y $s
    set pitch [expr {$l + 0.38}]
    set edge [expr {$nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set local [expr {($k - $nf / 2.0) * $pitch}]
        set cx [expr {$x + $s * $local}]
        if {!$narrow} {
            rect metal2 [expr {$cx - 0.13}] [expr {$row_y - $half}] [expr {$cx + 0.13}] [expr {$row_y + $half}]
            rect via1 [expr {$cx - 0.1}] [expr {$row_y - $half + 0.06}] [expr {$cx + 0.1}] [expr {$row_y + $half - 0.06}]
            rect via2 [expr {$cx - 0.1}] [expr {$row_y - $half + 0.06}] [expr {$cx + 0.1}] [expr {$row_y + $half - 0.06}]
            drop_m3 $cx [expr {$row_y + $half}] [expr {$k % 2 == 0 ? $src : $d}]
        } else {
            # the generator's strip via has too little metal for the minimum areas, so it grows outward
            set out [expr {$s * ($local < 0 ? -1 : 1)}]
            rect metal1 $cx [expr {$row_y - 0.105}] [expr {$cx + $out * 0.55}] [expr {$row_y + 0.105}]
            set vx [expr {$cx + $out * 0.55}]
            rect metal2 [expr {$cx - $out * 0.1}] [expr {$row_y - 0.145}] [expr {$cx + $out * 0.75}] [expr {$row_y + 0.145}]
            rect via2 [expr {$vx - 0.1}] [expr {$row_y - 0.1}] [expr {$vx + 0.1}] [expr {$row_y + 0.1}]
            drop_m3 $vx [expr {$row_y + 0.16}] [expr {$k % 2 == 0 ? $src : $d}]
        }
    }

    set bar_in [expr {$row_y - $w / 2.0 - 0.075}]
    set bar_out [expr {$row_y - $w / 2.0 - 0.365}]
    if {$narrow} {
        # the lower gate bar is only metal1 here, so it widens under a via and leaves below the strips
        set bar [expr {$row_y - $w / 2.0 - 0.14}]
        rect metal1 [expr {$x - 0.3}] [expr {$bar - 0.26}] [expr {$x + 0.3}] $bar
        rect via1 [expr {$x - 0.1}] [expr {$bar - 0.23}] [expr {$x + 0.1}] [expr {$bar - 0.03}]
        rect metal2 [expr {$x - 0.3}] [expr {$bar - 0.5}] [expr {$x + 0.3}] $bar
        set bar_in [expr {$bar - 0.2}]
        set bar_out [expr {$bar - 0.5}]
        set bar_end [expr {$x + $s * 0.3}]
    } else {
        set bar_end [expr {$x - $s * $edge}]
    }
    rect metal2 [expr {$gate_x - $s * 0.15}] $bar_in $bar_end $bar_out
    set gy [dict get $track_y $g]
    rect metal2 [expr {$gate_x - 0.15}] $bar_in [expr {$gate_x + 0.15}] [expr {$gy - 0.3}]
    rect via2 [expr {$gate_x - 0.1}] [expr {$gy - 0.2}] [expr {$gate_x + 0.1}] [expr {$gy + 0.2}]
    rect metal3 [expr {$gate_x - 0.13}] [expr {$gy - 0.3}] [expr {$gate_x + 0.13}] [expr {$gy + 0.3}]
    rect via3 [expr {$gate_x - 0.1}] [expr {$gy - 0.2}] [expr {$gate_x + 0.1}] [expr {$gy + 0.2}]

    set by [dict get $track_y $b]
    if {$narrow} {
        # well tap 1 um wide beside the device, in a well stretched over it
        set tap [expr {$x + $s * ($edge + 1.8)}]
        rect nwell [expr {$x + $s * $edge}] [expr {$row_y - 1.2}] [expr {$tap + $s * 1.2}] [expr {$row_y + 1.2}]
        rect nsubdiff [expr {$tap - 0.5}] [expr {$row_y - 0.5}] [expr {$tap + 0.5}] [expr {$row_y + 0.5}]
        rect nsubdiffcont [expr {$tap - 0.4}] [expr {$row_y - 0.4}] [expr {$tap + 0.4}] [expr {$row_y + 0.4}]
        rect metal1 [expr {$tap - 0.45}] [expr {$row_y - 0.45}] [expr {$tap + 0.45}] [expr {$row_y + 0.45}]
        rect metal1 [expr {$tap - 0.25}] [expr {$row_y - 0.45}] [expr {$tap + 0.25}] [expr {$by - 0.25}]
        set tie $tap
        set gap 2.0
    } else {
        set gap 1.05
        set tie [expr {$x + $s * ($edge + $gap)}]
        rect metal1 [expr {$x + $s * ($edge + 0.3)}] [expr {$row_y - $w / 2.0 - 0.55}] [expr {$x + $s * ($edge + 0.6)}] [expr {$by - 0.25}]
        rect metal1 [expr {$x + $s * ($edge + 0.3)}] [expr {$by - 0.25}] [expr {$x + $s * ($edge + $gap + 0.3)}] [expr {$by + 0.25}]
    }
    rect metal2 [expr {$tie - 0.25}] [expr {$by - 0.25}] [expr {$tie + 0.25}] [expr {$by + 0.25}]
    rect metal3 [expr {$tie - 0.25}] [expr {$by - 0.25}] [expr {$tie + 0.25}] [expr {$by + 0.25}]
    foreach via {via1 via2 via3} {
        rect $via [expr {$tie - 0.1}] [expr {$by - 0.1}] [expr {$tie + 0.1}] [expr {$by + 0.1}]
    }
    return [expr {$s * $x + $edge + $gap + 1.1}]
}

# the top plate leaves on TopMetal1 for a Metal5 island above the bottom plate, which rises to its track
proc mim {s x y side nx net bottom {riser 0.0}} {
    global track_y
    set c [sg13g2::cap_cmim_defaults]
    foreach {key value} [list w $side l $side nx $nx ny $nx] {
        dict set c $key $value
    }
    place [generated "c[string map {. p} $side]x$nx" cap_cmim $c] $x $y $s
    set h [expr {($nx * $side + ($nx - 1) * 1.8) / 2.0}]

    # TopMetal1 keeps 1.64 um from the plates' own TopMetal1 and 0.6 um from the MIM edges,
    # so each column leaves on a tab inset from its sides and the tabs meet well above the plates
    for {set column 0} {$column < $nx} {incr column} {
        set cx [expr {$x + ($column - ($nx - 1) / 2.0) * ($side + 1.8)}]
        set inset [expr {$side / 2.0 - 0.7}]
        rect metal6 [expr {$cx - $inset}] [expr {$y + $h - 1.0}] [expr {$cx + $inset}] [expr {$y + $h + 4.4}]
    }
    set span [expr {$nx > 1 ? $h - 0.8 : 1.8}]
    rect metal6 [expr {$x - $span}] [expr {$y + $h + 1.5}] [expr {$x + $span}] [expr {$y + $h + 4.4}]
    rect metal5 [expr {$x - 1.5}] [expr {$y + $h + 2.9}] [expr {$x + 1.5}] [expr {$y + $h + 4.4}]
    rect via5 [expr {$x - 1.0}] [expr {$y + $h + 3.2}] [expr {$x + 1.0}] [expr {$y + $h + 4.0}]
    set ty [dict get $track_y $net]
    set rx [expr {$x + $s * $riser}]
    rect metal5 [expr {$x - 1.5}] [expr {$y + $h + 2.9}] [expr {$rx + $s * 0.6}] [expr {$y + $h + 4.4}]
    rect metal5 [expr {$rx - 0.6}] [expr {$y + $h + 2.9}] [expr {$rx + 0.6}] [expr {$ty + 0.4}]
    rect via4 [expr {$rx - 0.5}] [expr {$ty - 0.3}] [expr {$rx + 0.5}] [expr {$ty + 0.3}]
    if {$nx > 1} {
        rect metal5 [expr {$x - $h - 0.6}] [expr {$y - $h - 2.9}] [expr {$x + $h + 0.6}] [expr {$y - $h - 0.6}]
        label_at $bottom metal5 $x [expr {$y - $h - 1.75}]
    } else {
        rect metal5 [expr {$x - 1.0}] [expr {$y - $h - 0.6}] [expr {$x + 1.0}] [expr {$y - $h - 0.1}]
        label_at $bottom metal5 $x [expr {$y - $h - 0.3}]
    }
}

# halves
# devices from the axis outward, by name, width, length, fingers, drain, gate, source and bulk
set devices {
    MO 5 0.45 4 own other vout nwo
    MOW 1 0.45 1 nwo vout own nwo
    MOV 1 0.45 1 nwo own vout nwo
    MTC 1 0.45 1 own own vin nwi
    MIW 1 0.45 1 nwi vin own nwi
    MIV 1 0.45 1 nwi own vin nwi
    MI 5 0.45 4 own gi vin nwi
    MF 2 0.45 1 gi vin own nwi
    MR 2 0.45 1 gi gr vin nwi
    MFR 1 0.45 1 gr vin own nwi
    MK 0.3 1 1 gr own vin nwi
}
set outer 0
foreach {side boost strobe plate} {a g3 g5 bp_a b g4 g6 bp_b} {
    set s [expr {$side eq "a" ? -1 : 1}]
    set cursor 8.2
    set first_gate 0
    foreach {name w l nf d g src b} $devices {
        set gate_x [expr {$cursor + 0.15}]
        if {$first_gate == 0} {set first_gate $gate_x}
        set x [expr {$gate_x + 0.9 + $nf * ($l + 0.38) / 2.0 + 0.59}]
        set cursor [pmos $s [expr {$s * $x}] [expr {$s * $gate_x}] $w $l $nf $d $g $src $b]
    }

    mim $s [expr {$s * 36.2}] 0.0 21 3 own $plate
    mim $s [expr {$s * 78.7}] 12.0 12 1 gi $boost
    mim $s [expr {$s * 78.7}] -14.0 5 1 gr $strobe 7.8
    set outer [expr {max($outer, 87.5, $cursor)}]

    foreach net {gi gr nwi nwo} {
        set y [dict get $track_y $net]
        rect metal4 [expr {$s * 8.2}] [expr {$y - 0.4}] [expr {$s * $outer}] [expr {$y + 0.4}]
    }
    set y [dict get $track_y own]
    rect metal4 [expr {$s * 0.9}] [expr {$y - 0.4}] [expr {$s * $outer}] [expr {$y + 0.4}]
    set y [dict get $track_y other]
    rect metal4 [expr {$s * 0.9}] [expr {$y - 0.4}] [expr {$s * ($first_gate + 0.6)}] [expr {$y + 0.4}]
}

# ta and tb swap tracks at the axis, ta crossing on metal3 and tb on metal4
set own [dict get $track_y own]
set other [dict get $track_y other]
rect metal4 -0.3 [expr {$own - 0.4}] 0.3 [expr {$other + 0.4}]
rect metal4 -0.9 [expr {$other - 0.4}] 0.3 [expr {$other + 0.4}]
rect metal4 -0.3 [expr {$own - 0.4}] 0.9 [expr {$own + 0.4}]
rect metal3 -1.23 [expr {$own - 0.3}] -0.97 [expr {$other + 0.13}]
rect metal3 -1.23 [expr {$other - 0.13}] 1.23 [expr {$other + 0.13}]
rect metal3 0.97 [expr {$other - 0.3}] 1.23 [expr {$other + 0.13}]
rect via3 -1.2 [expr {$own - 0.2}] -1.0 [expr {$own + 0.2}]
rect via3 1.0 [expr {$other - 0.2}] 1.2 [expr {$other + 0.2}]

# precharge diode and its well switches on the axis
pmos 1 -5.5 -7.405 1 0.45 1 nwd vout vin nwd
pmos 1 0.0 -1.905 4 0.45 1 vout vout vin nwd
pmos 1 5.5 3.595 1 0.45 1 nwd vin vout nwd
set y [dict get $track_y nwd]
rect metal4 -7.6 [expr {$y - 0.4}] 7.6 [expr {$y + 0.4}]
foreach net {vin vout} {
    set y [dict get $track_y $net]
    rect metal4 [expr {-$outer}] [expr {$y - 0.4}] $outer [expr {$y + 0.4}]
    label_at $net metal4 0 $y
}

# substrate tie below the fly capacitors
rect psubdiff -6.0 -39.0 6.0 -38.0
rect psubdiffcont -5.8 -38.8 5.8 -38.2
rect metal1 -5.9 -38.9 5.9 -38.1
label_at vss metal1 0 -38.5

select top cell
writeall force
gds write doubler
quit -noprompt
