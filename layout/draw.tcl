# korva-bank layout: the procedures that the cell scripts share.
# Coordinates are in um: the kit's .magicrc sets "units microns".

proc u {x} { return [format %.3f $x] }

# Paint LAYER over the rectangle (x1, y1)-(x2, y2).
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# A port label on metal, over the rectangle given, with its direction.
proc pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# A plain net label (no port), for nets that benches probe.
proc netlabel {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}
