# Drawing procedures for the script that kelsize.layout writes.
# Every coordinate is in Magic internal units (5 nm), hence the "i" suffix.

namespace eval kelsize {}

proc kelsize::say {text} {
    puts stdout "kelsize: $text"
    flush stdout
}

# Device cells
proc kelsize::device {cell generator parameters} {
    load $cell -silent
    box values 0 0 0 0
    set merged [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $merged
    save $cell
}

proc kelsize::top {cell} {
    load $cell -silent
    tech unlock *
    box values 0 0 0 0
}

proc kelsize::place {cell x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $cell child 0 0 parent ${x}i ${y}i
}

proc kelsize::rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

proc kelsize::centred {x y size} {
    set half [expr {$size / 2}]
    box values [expr {$x - $half}]i [expr {$y - $half}]i \
        [expr {$x + $half}]i [expr {$y + $half}]i
}

# Vias, drawn by the kit's procedures so that the metal surrounds match its rules
proc kelsize::mcon {x y} {
    kelsize::centred $x $y 34
    sky130::mcon_draw
}

proc kelsize::via1 {x y} {
    kelsize::centred $x $y 52
    sky130::via1_draw
}

proc kelsize::via2 {x y} {
    kelsize::centred $x $y 56
    sky130::via2_draw
}

proc kelsize::via3 {x y} {
    kelsize::centred $x $y 64
    sky130::via3_draw
}

# Deep n-well with its n-well ring and ring taps
proc kelsize::dnwell {x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    sky130::deep_nwell_draw
}

proc kelsize::port {name x1 y1 x2 y2 layer} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
    uplevel #0 {port make}
}

proc kelsize::finish {cell} {
    select top cell
    save $cell
    kelsize::say "checking DRC in Magic"
    drc style drc(full)
    drc check
    drc catchup
    set count [drc listall count total]
    kelsize::say "Magic DRC errors: $count"
    # Reload the output style: as first loaded it leaves out URPM, and the resistor then
    # reads back as res_generic_po.
    cif ostyle gdsii
    foreach name [cellname list allcells] {
        if {$name ne "(UNNAMED)"} {flush $name}
    }
    load $cell
    gds nodatestamp yes
    gds write $cell.gds
    kelsize::say "wrote $cell.gds"
}
