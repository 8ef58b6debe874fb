# a fresh cell of this name in build/layout, its old output deleted first
proc new_cell {name} {
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain $name*.mag $name.gds] {file delete $old}
    load $name -force
    units microns
    snap internal
}

proc um {value} {return [format "%.3fum" $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc label_at {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    port make
}
