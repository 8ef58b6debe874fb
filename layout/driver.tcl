# plate and boost driver, channels a left and b right of x = 0
source [file join [file dirname [info script]] paint.tcl]
new_cell driver

# devices
# every device cell is generated once and placed by its centre, so both sides use the same cell
set cells [dict create]
proc device {kind w nf x y sx sy} {
    global cells
    set key "$kind $w $nf"
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        set p [sg13g2::sg13_hv_${kind}_defaults]
        dict set p w $w
        dict set p l 0.45
        dict set p nf $nf
        dict set p guard 1
        dict set p conn_gates 1
        dict set p viasrc 0
        dict set p viadrn 0
        magic::gencell sg13g2::sg13_hv_$kind scratch {*}$p
        set def [instance list celldef scratch]
        select cell scratch
        delete
        set cell "driver_[string index $kind 0][string map {. p} $w]x$nf"
        cellname rename $def $cell
        dict set cells $key $cell
    }
    set orient [dict get {"1 1" 0 "-1 1" h "1 -1" v "-1 -1" 180} "$sx $sy"]
    getcell [dict get $cells $key] $orient child 0 0 parent [um $x] [um $y]
    select clear
}

# the generator's fingers sit 0.83 um apart and its gate bars lie on metal2 across both ends
proc strip_x {k nf} {return [expr {($k - $nf / 2.0) * 0.83}]}

# one inverter, its pmos above and its nmos flipped below, with both drains on a bus between them
proc inverter {s x gate_x pw pnf nw nnf bus rail_p rail_n bus_end} {
    global yp yn
    device pmos $pw $pnf $x $yp $s 1
    device nmos $nw $nnf $x $yn $s -1
    foreach {w nf yc sy rail} [list $pw $pnf $yp 1 $rail_p $nw $nnf $yn -1 $rail_n] {
        set half [expr {$w / 2.0 - 0.135}]
        for {set k 0} {$k <= $nf} {incr k} {
            set local [strip_x $k $nf]
            set cx [expr {$x + $s * $local}]
            set end [expr {$k % 2 == 0 ? $rail : $bus}]
            if {$half >= 0.2} {
                rect metal2 [expr {$cx - 0.13}] [expr {$yc - $half}] [expr {$cx + 0.13}] [expr {$yc + $half}]
                rect via1 [expr {$cx - 0.1}] [expr {$yc - $half + 0.06}] [expr {$cx + 0.1}] [expr {$yc + $half - 0.06}]
                rect via2 [expr {$cx - 0.1}] [expr {$yc - $half + 0.06}] [expr {$cx + 0.1}] [expr {$yc + $half - 0.06}]
                set vx $cx
            } else {
                # a strip this short has no room for a via stack, so it steps out sideways on metal2
                set out [expr {$local < 0 ? -1 : 1}]
                set vx [expr {$cx + $s * $out * 0.45}]
                rect metal2 [expr {$cx - $s * $out * 0.145}] [expr {$yc - $half}] [expr {$vx + $s * $out * 0.15}] [expr {$yc + $half}]
                rect via1 [expr {$cx - 0.1}] [expr {$yc - 0.1}] [expr {$cx + 0.1}] [expr {$yc + 0.1}]
                rect via2 [expr {$vx - 0.1}] [expr {$yc - 0.1}] [expr {$vx + 0.1}] [expr {$yc + 0.1}]
            }
            set reach [expr {$half >= 0.2 ? $half : 0.16}]
            set from [expr {$end == $rail ? $yc - $sy * $reach : $yc + $sy * $reach}]
            rect metal3 [expr {$vx - 0.13}] $from [expr {$vx + 0.13}] $end
        }

        # gate bar facing the bus out to the gate line
        set gate_in [expr {$yc - $sy * ($w / 2.0 + 0.075)}]
        set gate_out [expr {$yc - $sy * ($w / 2.0 + 0.365)}]
        rect metal2 [expr {$gate_x - $s * 0.15}] $gate_in [expr {$x - $s * $nf * 0.415}] $gate_out

        # guard ring to its rail
        set ring [expr {$yc + $sy * ($w / 2.0 + 0.55)}]
        rect metal1 [expr {$x - 0.25}] $ring [expr {$x + 0.25}] [expr {$rail + $sy * 0.45}]
        rect metal2 [expr {$x - 0.3}] [expr {$rail - 0.45}] [expr {$x + 0.3}] [expr {$rail + 0.45}]
        rect via1 [expr {$x - 0.2}] [expr {$rail - 0.3}] [expr {$x + 0.2}] [expr {$rail + 0.3}]
        rect via2 [expr {$x - 0.2}] [expr {$rail - 0.3}] [expr {$x + 0.2}] [expr {$rail + 0.3}]
    }

    # gate line and drain bus
    set pgate [expr {$yp - $pw / 2.0 - 0.075}]
    set ngate [expr {$yn + $nw / 2.0 + 0.075}]
    rect metal2 [expr {$gate_x - 0.15}] $ngate [expr {$gate_x + 0.15}] $pgate
    set reach [expr {max($pnf, $nnf) * 0.415 + 0.6}]
    rect metal3 [expr {$x - $s * $reach}] [expr {$bus - 0.5}] $bus_end [expr {$bus + 0.5}]
}

# rows
set yp 6.0
set yn -5.0
set bus 0.0
set vpump_y 12.0
set vss_y -10.0

# per channel the input, the output, and the pmos and nmos of both stages as width and fingers
set channels {
    a {p1 bp_a {4 1 2 1} {6 8 4 2} p3 g3 {1 1 0.5 1} {4 1 2 1}}
    b {p2 bp_b {4 1 2 1} {6 8 4 2} p4 g4 {1 1 0.5 1} {4 1 2 1}}
}
set edge 0
foreach {name spec} $channels {
    set s [expr {$name eq "a" ? -1 : 1}]
    lassign $spec plate_in plate_out plate1 plate2 boost_in boost_out boost1 boost2
    set slot 1.0
    foreach {in out first second} [list $plate_in $plate_out $plate1 $plate2 $boost_in $boost_out $boost1 $boost2] {
        set g1 [expr {$slot + 0.5}]
        set x1 [expr {$g1 + 2.2}]
        set g2 [expr {$x1 + 2.6}]
        lassign $second pw pnf nw nnf
        set x2 [expr {$g2 + 1.2 + max($pnf, $nnf) * 0.415 + 0.6}]
        lassign $first fpw fpnf fnw fnnf
        inverter $s [expr {$s * $x1}] [expr {$s * $g1}] $fpw $fpnf $fnw $fnnf $bus $vpump_y $vss_y [expr {$s * ($g2 + 0.15)}]
        set end [expr {$x2 + max($pnf, $nnf) * 0.415 + 0.6}]
        inverter $s [expr {$s * $x2}] [expr {$s * $g2}] $pw $pnf $nw $nnf $bus $vpump_y $vss_y [expr {$s * $end}]
        rect via2 [expr {$s * $g2 - 0.1}] [expr {$bus - 0.3}] [expr {$s * $g2 + 0.1}] [expr {$bus + 0.3}]
        label_at $in metal2 [expr {$s * $g1}] $bus
        label_at $out metal3 [expr {$s * ($end - 0.5)}] $bus
        set slot [expr {$x2 + max($pnf, $nnf) * 0.415 + 1.3 + 1.5}]
    }
    set edge [expr {max($edge, $slot)}]
}

# rails
rect metal3 [expr {-$edge}] [expr {$vpump_y - 1.0}] $edge [expr {$vpump_y + 1.0}]
rect metal3 [expr {-$edge}] [expr {$vss_y - 1.0}] $edge [expr {$vss_y + 1.0}]
label_at vpump metal3 0 $vpump_y
label_at vss metal3 0 $vss_y

select top cell
writeall force
gds write driver
quit -noprompt
