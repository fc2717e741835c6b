# StrongARM comparator, drawn mirror-symmetric about x = 0 (um)

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Vias carry their wider metal overlap along y unless told otherwise.
proc via1 {x y {along y}} {
    set dx [expr {$along eq "x" ? 0.16 : 0.13}]
    set dy [expr {$along eq "x" ? 0.13 : 0.16}]
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Device stripes are local interconnect only, so a via to a stripe needs an mcon.
proc stripe_via {x y {along y}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y $along
}

proc via2 {x y {along y}} {
    set dx [expr {$along eq "x" ? 0.185 : 0.14}]
    set dy [expr {$along eq "x" ? 0.14 : 0.185}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pad {x y direction} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - $direction * 0.115}] \
        [expr {$x + 0.145}] [expr {$y + $direction * 0.205}]
}

# The generator centres a device's bounding box on the box corner. A device with
# its gate contact on one side only is shifted back so that its channel is centred
# on (x, y).
proc device {type name x y w l nf {contacts both}} {
    set shift [expr {[string match nfet* $type] ? 0.155 : 0.0975}]
    set top 1
    set bottom 1
    switch $contacts {
        top { set bottom 0; set y [expr {$y + $shift}] }
        bottom { set top 0; set y [expr {$y - $shift}] }
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 \
        topc $top botc $bottom viasrc 0 viadrn 0
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {round($x * 200) - $width / 2}] [expr {round($y * 200) - $height / 2}]
    select clear
}

proc tap {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    hwire metal1 $y $x1 $x2 0.3
}

units internal
load strongarm

# rows
set tail_y 7.7
set pair_y 3.75
set latch_y 0.5
set nmos_bottom -2.4
set ntap_top 10.5
set ntap_mid 2.15
set ptap_y -4.45
set edge 4.3

# tail and input pair
device pfet_01v8 Mtail 0 $tail_y 3 0.15 4

# The pair is interdigitated ABBA, two fingers a letter, and the letters abut on
# their shared source stripes, so that every drain stripe has a source on each side.
foreach {name x} {Minp1 -1.92 Minn1 -0.64 Minn2 0.64 Minp2 1.92} {
    device pfet_01v8_lvt $name $x $pair_y 1.5 0.35 2
}
foreach {name x} {Dl -3.5 Dr 3.5} {
    device pfet_01v8_lvt $name $x $pair_y 1.5 0.35 1 bottom
}

# Low-threshold NMOS in one row, the reset switches in a row of their own below it,
# far enough for the LVT implant spacing.
set regen_y [expr {$nmos_bottom + 0.35}]
set inverter_y [expr {$nmos_bottom + 0.65}]
set reset_y [expr {$nmos_bottom - 0.81}]
foreach side {-1 1} suffix {p n} out {r s} {
    device pfet_01v8_lvt Mlat$suffix [expr {$side * 1.2}] $latch_y 1.5 0.35 1 bottom
    device pfet_01v8 Minv${out}p [expr {$side * 2.8}] $latch_y 0.42 0.15 1 bottom
    device nfet_01v8_lvt Mreg$suffix [expr {$side * 1.2}] $regen_y 0.7 0.15 1 top
    device nfet_01v8_lvt Minv${out}n [expr {$side * 2.8}] $inverter_y 1.3 0.15 1 top
    device nfet_01v8 Mrsto$suffix [expr {$side * 0.76}] $reset_y 0.42 0.15 1 bottom
    device nfet_01v8 Mrstd$suffix [expr {$side * 1.8}] $reset_y 0.42 0.15 1 bottom
}

# wells and taps
rect nwell [expr {-$edge - 0.2}] -0.75 [expr {$edge + 0.2}] [expr {$ntap_top + 0.4}]
# The latch devices' own wells reach lower than the row's; the notch between them
# is filled.
rect nwell -1.85 -0.9 1.85 -0.7
tap nsubdiff nsubdiffcont -$edge $edge $ntap_top
tap nsubdiff nsubdiffcont -$edge $edge $ntap_mid
tap psubdiff psubdiffcont -$edge $edge $ptap_y
foreach side {-1 1} {
    vwire metal1 [expr {$side * $edge}] $ntap_mid $ntap_top 0.2
}

# tail: sources to vdd, gates joined in a ring
set tail_top_gate [expr {$tail_y + 1.82}]
set tail_bottom_gate [expr {$tail_y - 1.82}]
hwire metal2 [expr {$tail_y + 1.0}] -0.96 0.96 0.3
foreach x {-0.96 0 0.96} { stripe_via $x [expr {$tail_y + 1.0}] }
vwire metal2 0 [expr {$tail_y + 1.0}] $ntap_top 0.3
via1 0 $ntap_top
hwire metal1 $tail_top_gate -1.7 1.7 0.23
hwire metal1 $tail_bottom_gate -1.7 1.7 0.23
foreach side {-1 1} { vwire metal1 [expr {$side * 1.6}] $tail_bottom_gate $tail_top_gate 0.2 }

# pair tracks: dp above the tail track and dn below it
set dp_y [expr {$pair_y + 0.59}]
set dn_y [expr {$pair_y - 0.59}]
hwire metal2 $pair_y -2.56 2.56 0.2
foreach x {-2.56 -1.28 0 1.28 2.56} { stripe_via $x $pair_y }
hwire metal2 $dp_y -1.92 1.92 0.2
foreach x {-1.92 1.92} { stripe_via $x $dp_y }
hwire metal2 $dn_y -1.92 1.92 0.2
foreach x {-0.64 0.64} { stripe_via $x $dn_y }

# Tail risers, clear of the clock in the middle. They reach down over the dn track
# as far as up over the dp track.
foreach side {-1 1} {
    set x [expr {$side * 0.8}]
    set y [expr {$tail_y - 1.0}]
    via2 $x $pair_y x
    vwire metal3 $x [expr {$dn_y - 0.15}] $y 0.33
    via2 $x $y x
    stripe_via [expr {$side * 0.48}] $y x
    hwire metal2 $y [expr {$side * 0.4}] [expr {$side * 0.9}] 0.26
}

# pair gates: A on the top contacts, B on the bottom ones
set top_pad [expr {$pair_y + 1.07}]
set bottom_pad [expr {$pair_y - 1.07}]
# Each finger's contact has its own via, and the gate tracks run 0.38 um beyond
# the contacts, so that no gate metal passes over a drain stripe.
set inp_y [expr {$pair_y + 1.45}]
set inn_y [expr {$pair_y - 1.45}]
hwire metal2 $inp_y -2.24 2.24 0.26
hwire metal2 $inn_y -0.96 0.96 0.26
foreach x {-2.24 -1.6 1.6 2.24} {
    via1 $x $top_pad
    vwire metal2 $x $top_pad $inp_y 0.26
    pad $x $bottom_pad -1
}
foreach x {-0.96 -0.32 0.32 0.96} {
    via1 $x $bottom_pad
    vwire metal2 $x $inn_y $bottom_pad 0.26
    pad $x $top_pad 1
}

# dummies tied to vdd through the middle tap
foreach side {-1 1} {
    rect metal1 [expr {$side * 3.065}] $ntap_mid [expr {$side * 3.935}] [expr {$pair_y - 0.4}]
    foreach x {3.18 3.82} {
        set x [expr {$side * $x}]
        rect mcon [expr {$x - 0.085}] [expr {$pair_y - 0.635}] [expr {$x + 0.085}] [expr {$pair_y - 0.465}]
    }
}

# dp and dn down to the latch sources and the reset switches; the dn riser is
# carried up to the dp track so that both see the same wire
foreach side {-1 1} track [list $dp_y $dn_y] {
    set x [expr {$side * 1.75}]
    via2 $x $track x
    vwire metal3 $x [expr {$reset_y - 0.165}] [expr {$dp_y + 0.15}] 0.33
    hwire metal3 $latch_y [expr {$side * 1.355}] [expr {$side * 1.915}] 0.33
    hwire metal3 $reset_y [expr {$side * 1.415}] [expr {$side * 1.915}] 0.33
    stripe_via [expr {$side * 1.52}] $latch_y
    via2 [expr {$side * 1.52}] $latch_y
    stripe_via [expr {$side * 1.58}] $reset_y
    via2 [expr {$side * 1.58}] $reset_y
}

# op and on: latch drain to the regeneration and reset drains
foreach side {-1 1} {
    stripe_via [expr {$side * 0.88}] $latch_y
    stripe_via [expr {$side * 0.98}] $regen_y
    rect metal2 [expr {$side * 1.01}] [expr {$reset_y - 0.16}] [expr {$side * 0.85}] [expr {$latch_y + 0.16}]
    stripe_via [expr {$side * 0.98}] $reset_y
}

# gate columns of the cross-coupled inverters
foreach side {-1 1} {
    vwire metal1 [expr {$side * 1.2}] [expr {$regen_y + 0.625}] [expr {$latch_y - 1.07}] 0.31
}

# cross-coupling: op on metal1 at -1.45 to the right column, on at -1.0 to the left
via1 -0.6 -1.45 x
rect metal2 -1.11 -1.58 -0.44 -1.32
hwire metal1 -1.45 -0.6 1.355 0.2
via1 0.6 -1.0 x
rect metal2 1.11 -1.13 0.44 -0.87
hwire metal1 -1.0 0.6 -1.355 0.2

# op and on out to the output inverters
foreach side {-1 1} {
    hwire metal2 -0.3 [expr {$side * 0.85}] [expr {$side * 2.35}] 0.2
    via1 [expr {$side * 2.35}] -0.3 x
    hwire metal1 -0.3 [expr {$side * 2.35}] [expr {$side * 2.945}] 0.26
    vwire metal1 [expr {$side * 2.8}] [expr {$inverter_y + 0.925}] [expr {$latch_y - 0.53}] 0.29
}

# sb and rb on the outer stripes, supplies on the inner ones
foreach side {-1 1} {
    set x [expr {$side * 3.02}]
    stripe_via $x $latch_y
    stripe_via $x $inverter_y
    vwire metal2 $x $inverter_y $latch_y 0.26
    set x [expr {$side * 2.58}]
    stripe_via $x $latch_y
    vwire metal2 $x $latch_y $ntap_mid 0.26
    via1 $x $ntap_mid
    stripe_via $x $inverter_y
    vwire metal2 $x $ptap_y $inverter_y 0.26
    via1 $x $ptap_y
}

# NMOS sources to vss
foreach side {-1 1} {
    stripe_via [expr {$side * 1.42}] $regen_y
    hwire metal2 $regen_y [expr {$side * 1.29}] [expr {$side * 2.15}] 0.26
    foreach x {0.54 2.02} {
        set x [expr {$side * $x}]
        stripe_via $x $reset_y
        vwire metal2 $x $ptap_y [expr {$x == $side * 2.02 ? $regen_y : $reset_y}] 0.26
        via1 $x $ptap_y
    }
}

# clock down the middle to a bar under the reset gates
set reset_gate [expr {$reset_y - 0.485}]
set clock_bar -4.0
hwire metal1 $clock_bar -1.945 1.945 0.23
foreach x {-1.8 -0.76 0.76 1.8} { vwire metal1 $x $clock_bar $reset_gate 0.29 }
via1 0 $tail_bottom_gate
via2 0 $tail_bottom_gate
vwire metal3 0 $clock_bar $tail_bottom_gate 0.33
via1 0 $clock_bar
via2 0 $clock_bar

# ports
foreach {name layer x y} [list vdd metal1 0 $ntap_top vss metal1 0 $ptap_y \
        clk metal3 0 1.0 inp metal2 0 $inp_y inn metal2 0 $inn_y \
        sb metal2 3.02 -0.5 rb metal2 -3.02 -0.5] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

select top cell
gds write strongarm.gds
quit -noprompt
