# preamp layout: cross-quad NMOS pair, interdigitated regenerative PMOS load

load preamp

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# square vias centred on (x, y), with metal pads for the enclosure rules
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The generators place each device with its bounding box at the box corner, so the
# corner is offset by the bounding box of each kind to put the origin at (x, y).
proc device {kind name x y args} {
    switch $kind {
        load      { set corner {-0.965 -1.195}
                    set params {sky130_fd_pr__pfet_01v8_lvt w 1.75 l 0.35 nf 2 topc 0 botc 1} }
        loaddummy { set corner {-0.645 -1.195}
                    set params {sky130_fd_pr__pfet_01v8_lvt w 1.75 l 0.35 nf 1 topc 0 botc 1} }
        pairup    { set corner {-0.835 -2.785}
                    set params {sky130_fd_pr__nfet_01v8_lvt w 5 l 0.4 nf 2 topc 1 botc 0} }
        pairdown  { set corner {-0.835 -2.785}
                    set params {sky130_fd_pr__nfet_01v8_lvt w 5 l 0.4 nf 2 topc 0 botc 1} }
        dummyup   { set corner {-0.49 -2.785}
                    set params {sky130_fd_pr__nfet_01v8_lvt w 5 l 0.4 nf 1 topc 1 botc 0} }
        dummydown { set corner {-0.49 -2.785}
                    set params {sky130_fd_pr__nfet_01v8_lvt w 5 l 0.4 nf 1 topc 0 botc 1} }
        tail      { set corner {-9.82 -3.285}
                    set params {sky130_fd_pr__nfet_01v8 w 6 l 1 nf 15 topc 1 botc 0} }
    }
    set x1 [expr {$x + [lindex $corner 0]}]
    set y1 [expr {$y + [lindex $corner 1]}]
    box values [um $x1] [um $y1] [um $x1] [um $y1]
    magic::gencell sky130::[lindex $params 0] $name {*}[lrange $params 1 end] guard 0 {*}$args
}

set center 13.0
set left 0.4
set right 25.6

# device origins of the rows
set tail_y 4.3
set row2_y 10.9
set row1_y 18.0
set load_y 22.625

# substrate taps: a row under the tail and a column on each side
set tap_x 10.4
rect psd [expr {$left + 0.08}] 0.215 [expr {$right - 0.08}] 0.625
rect psc [expr {$left + 0.2}] 0.335 [expr {$right - 0.2}] 0.505
rect locali [expr {$left + 0.12}] 0.255 [expr {$right - 0.12}] 0.585
rect mcon [expr {$left + 0.2}] 0.335 [expr {$right - 0.2}] 0.505
rect metal1 $left 0.18 $right 0.66
foreach side {-1 1} {
    set x [expr {$center + $side * $tap_x}]
    rect psd [expr {$x - 0.205}] 0.215 [expr {$x + 0.205}] 20.0
    rect psc [expr {$x - 0.085}] 0.335 [expr {$x + 0.085}] 19.88
    rect locali [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 19.96
    rect mcon [expr {$x - 0.085}] 0.335 [expr {$x + 0.085}] 19.88
    rect metal1 [expr {$x - 0.16}] 0.18 [expr {$x + 0.16}] 19.93
}

# tail, drains on a metal2 bar, sources down to the rail
device tail Mtail $center $tail_y
hwire metal1 [expr {$center - 9.51}] [expr {$center + 9.51}] [expr {$tail_y + 3.12}] 0.23
hwire metal2 [expr {$center - 9.8}] [expr {$center + 9.8}] $tail_y
for {set j 0} {$j <= 15} {incr j} {
    set x [expr {$center - 9.675 + 1.29 * $j}]
    if {$j % 2 == 0} {
        via1 $x $tail_y
    } else {
        vwire metal1 $x 0.6 [expr {$tail_y - 3.0}] 0.23
    }
}

# Input pair as a cross-quad, A = Minp (on outn), B = Minn (on outp). Each unit's
# middle diffusion is its drain, shared by both fingers, and the outer ones go to the
# tail, so the two units and the dummies at the row ends abut in one diffusion. The
# upper row is the lower one mirrored, so both rows bring their gates to the pp and
# pn tracks between them.
set track_pp [expr {$row2_y + 3.3}]
set track_pn [expr {$row2_y + 3.9}]
set row_left [expr {$center - 3.15}]
set row_right [expr {$center + 3.15}]
set riser_outn [expr {$center - 1.6}]
set riser_outp [expr {$center + 1.6}]
hwire metal2 $row_left $row_right $track_pp
hwire metal2 $row_left $row_right $track_pn

foreach {row y flip order} [list 2 $row2_y 1 {b a} 1 $row1_y -1 {a b}] {
    set outn_y [expr {$y + $flip * 1.8}]
    set outp_y [expr {$y - $flip * 2.1}]
    set tail_track [expr {$y - $flip * 0.15}]
    set pad_y [expr {$y + $flip * 2.62}]
    set kind [expr {$flip > 0 ? "up" : "down"}]
    hwire metal2 $row_left $row_right $tail_track

    foreach side {-1 1} {
        set x [expr {$center + $side * 1.725}]
        set outer [expr {$x + $side * 0.345}]
        device dummy$kind dummy${row}_$side $x $y viasrc 20 viadrn 20
        via1 [expr {$x - 0.345}] $tail_track
        via1 [expr {$x + 0.345}] $tail_track
        vwire metal1 $outer $tail_track $pad_y 0.23
        hwire metal1 [expr {$outer + $side * 0.115}] [expr {$x - $side * 0.15}] $pad_y 0.23
    }

    foreach unit $order side {-1 1} {
        set x [expr {$center + $side * 0.69}]
        if {$unit eq "a"} {
            set drain $outn_y
            set riser $riser_outn
            set gate $track_pp
        } else {
            set drain $outp_y
            set riser $riser_outp
            set gate $track_pn
        }
        # Metal1 covers each strip only where its via lands, which keeps the drains'
        # coupling to the tail strips low.
        set anchor [expr {($drain - $y) > 0 ? "-" : "+"}]
        device pair$kind M${unit}$row $x $y viasrc ${anchor}20 viadrn 20
        via1 $x $drain
        hwire metal2 $x $riser $drain
        via2 $riser $drain
        via1 [expr {$x - 0.69}] $tail_track
        via1 [expr {$x + 0.69}] $tail_track
        hwire metal1 [expr {$x - 0.525}] [expr {$x + 0.525}] $pad_y 0.23
        set stub [expr {$x + $side * $flip * 0.3}]
        vwire metal1 $stub $pad_y $gate 0.23
        via1 $stub $gate
    }
}

# Regenerative load: two-finger units whose middle diffusion is the output, so every
# output diffusion is shared by two fingers, and neighbours abut on their vdd
# diffusion. Each unit holds a diode finger (d) and a cross-coupled finger (c) of one
# side, or two diode fingers. The row is mirrored about the centre with the sides
# swapped, and every cross-coupled gate is joined at the gate contacts to the diode
# gate of the other side next to it.
set load_units {
    {p d d} {n c d} {p c d} {n c d} {p c d}
    {n d c} {p d c} {n d c} {p d c} {n d d}
}
set pitch 1.28
set gate_y [expr {$load_y - 1.015}]
set load_outp_y [expr {$load_y + 0.7}]
set load_outn_y [expr {$load_y - 0.35}]
set rail_y1 [expr {$load_y + 1.425}]
set rail_y2 [expr {$load_y + 2.025}]

rect nwell $left [expr {$load_y - 1.525}] $right [expr {$load_y + 2.425}]
rect nsd [expr {$left + 0.2}] [expr {$load_y + 1.505}] [expr {$right - 0.2}] [expr {$load_y + 1.915}]
rect nsc [expr {$left + 0.32}] [expr {$load_y + 1.625}] [expr {$right - 0.32}] [expr {$load_y + 1.795}]
rect locali [expr {$left + 0.24}] [expr {$load_y + 1.545}] [expr {$right - 0.24}] [expr {$load_y + 1.875}]
rect mcon [expr {$left + 0.32}] [expr {$load_y + 1.625}] [expr {$right - 0.32}] [expr {$load_y + 1.795}]
rect metal1 $left $rail_y1 $right $rail_y2

# Output tracks from the first unit of their side to the last. They are as wide as
# their via pads, so no notch is left beside the outn riser.
set load_span [expr {$pitch * ([llength $load_units] - 1) / 2.0}]
hwire metal3 [expr {$center - $load_span - 0.2}] [expr {$center + $load_span - $pitch + 0.2}] $load_outp_y 0.33
hwire metal3 [expr {$center - $load_span + $pitch - 0.2}] [expr {$center + $load_span + 0.2}] $load_outn_y 0.33

set count [llength $load_units]
for {set k 0} {$k < $count} {incr k} {
    lassign [lindex $load_units $k] side first second
    set x [expr {$center + $pitch * ($k - ($count - 1) / 2.0)}]
    set track [expr {$side eq "p" ? $load_outp_y : $load_outn_y}]
    device load load$k $x $load_y

    foreach strip {-0.64 0.64} {
        vwire metal1 [expr {$x + $strip}] [expr {$load_y + 1.025}] $rail_y1 0.23
    }
    via1 $x $track
    via2 $x $track

    foreach finger [list $first $second] gate [list [expr {$x - 0.32}] [expr {$x + 0.32}]] {
        if {$finger eq "d"} {
            via1 $gate $gate_y
            vwire metal2 $gate $gate_y $track
            hwire metal2 [expr {min($gate, $x)}] [expr {max($gate, $x)}] $track
        }
    }
    if {$first eq "c"} {
        hwire metal1 [expr {$x - $pitch + 0.195}] [expr {$x - 0.195}] $gate_y 0.23
    }
    if {$second eq "c"} {
        hwire metal1 [expr {$x + 0.195}] [expr {$x + $pitch - 0.195}] $gate_y 0.23
    }
}

# load dummies with every terminal on vdd
foreach side {-1 1} {
    set x [expr {$center + $side * ($pitch * ($count - 1) / 2.0 + 0.96)}]
    set outer [expr {$x + $side * 0.32}]
    device loaddummy loaddummy$side $x $load_y
    vwire metal1 $outer [expr {$load_y + 1.025}] $rail_y1 0.23
    vwire metal1 $outer [expr {$load_y - 1.13}] [expr {$load_y - 0.675}] 0.23
    rect metal1 [expr {$outer + $side * 0.115}] [expr {$load_y - 1.13}] [expr {$x - $side * 0.155}] [expr {$load_y - 0.9}]
}

# risers on metal3, tail at both row ends, and a metal4 hop for outp over the outn
# track of the load
foreach side {-1 1} {
    set x [expr {$center + $side * 3.0}]
    vwire metal3 $x $tail_y [expr {$row1_y + 0.15}]
    foreach y [list $tail_y [expr {$row2_y - 0.15}] [expr {$row1_y + 0.15}]] {
        via2 $x $y
    }
}
vwire metal3 $riser_outn [expr {$row2_y + 1.8}] $load_outn_y
vwire metal3 $riser_outp [expr {$row2_y - 2.1}] [expr {$load_outn_y - 0.75}]
via3 $riser_outp [expr {$load_outn_y - 0.75}]
vwire metal4 $riser_outp [expr {$load_outn_y - 0.75}] $load_outp_y
via3 $riser_outp $load_outp_y

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin vdd metal1 $left $rail_y1 $right $rail_y2 1
pin vss metal1 $left 0.18 $right 0.66 2
pin pp metal2 $row_left [expr {$track_pp - 0.15}] $row_right [expr {$track_pp + 0.15}] 3
pin pn metal2 $row_left [expr {$track_pn - 0.15}] $row_right [expr {$track_pn + 0.15}] 4
pin vbn metal1 [expr {$center - 9.51}] [expr {$tail_y + 3.005}] [expr {$center + 9.51}] [expr {$tail_y + 3.235}] 5
pin outp metal3 [expr {$center - $load_span}] [expr {$load_outp_y - 0.15}] [expr {$center + $load_span - $pitch}] [expr {$load_outp_y + 0.15}] 6
pin outn metal3 [expr {$center - $load_span + $pitch}] [expr {$load_outn_y - 0.15}] [expr {$center + $load_span}] [expr {$load_outn_y + 0.15}] 7

gds write preamp.gds
quit -noprompt
