# NAND SR latch, drawn as two mirrored NAND2 halves about x = 3.1 um

drc off
load srlatch
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# The generators place a device by its own bounding box. With the gate contact on
# top only, an nfet's diffusion starts 0.13 um above the box and sits 0.365 um in.
# A pfet with its contact below brings its own n-well, 0.5 um below the diffusion
# and 0.545 um to the side.
proc nfet {name w x bottom} {
    box [expr {$x - 0.365}]um [expr {$bottom - 0.13}]um [expr {$x - 0.365}]um [expr {$bottom - 0.13}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 1 botc 0
}

proc pfet {name w x bottom} {
    box [expr {$x - 0.545}]um [expr {$bottom - 0.5}]um [expr {$x - 0.545}]um [expr {$bottom - 0.5}]um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 0 topc 0 botc 1
}

# gate columns: sb, qb | q, rb
set xa 1.0
set xb 2.2
set xbr 4.0
set xar 5.2

# NMOS row, tops of the diffusions at 3.0 so that the gate contacts line up
nfet Mqn1 1.3 $xa 1.7
nfet Mqn2 2 $xb 1.0
nfet Mqbn2 2 $xbr 1.0
nfet Mqbn1 1.3 $xar 1.7

# PMOS row
pfet Mqp1 2 $xa 5.2
pfet Mqp2 2 $xb 5.2
pfet Mqbp2 2 $xbr 5.2
pfet Mqbp1 2 $xar 5.2

# substrate tap and vss rail
rect psd 0.3 0.05 5.9 0.55
rect psc 0.4 0.215 5.8 0.385
rect li 0.3 0.1 5.9 0.5
rect mcon 0.4 0.215 5.8 0.385
rect m1 0.0 0.05 6.2 0.55

# n-well, its tap and the vdd rail
rect nwell 0.2 4.5 6.0 8.25
rect nsd 0.4 7.55 5.8 8.05
rect nsc 0.5 7.715 5.7 7.885
rect li 0.4 7.6 5.8 8.0
rect mcon 0.5 7.715 5.7 7.885
rect m1 0.0 7.55 6.2 8.05

# sources to the rails
foreach x [list [expr {$xb + 0.22}] [expr {$xbr - 0.22}]] {
    rect m1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] 1.1
}
foreach x [list [expr {$xa - 0.22}] [expr {$xb + 0.22}] [expr {$xbr - 0.22}] [expr {$xar + 0.22}]] {
    rect m1 [expr {$x - 0.115}] 7.1 [expr {$x + 0.115}] 7.6
}

# gates, NMOS contact to PMOS contact
foreach x [list $xa $xb $xbr $xar] {
    rect m1 [expr {$x - 0.145}] 3.16 [expr {$x + 0.145}] 4.995
}

# series nodes xq and xqb, and the PMOS drains of each output
foreach {x1 x2} [list $xa $xb $xbr $xar] {
    rect m1 [expr {$x1 + 0.105}] 2.2 [expr {$x2 - 0.105}] 2.5
    rect m1 [expr {$x1 + 0.105}] 6.0 [expr {$x2 - 0.105}] 6.4
}

# inputs
rect m1 0.0 3.7 $xa 4.0
rect m1 $xar 3.7 6.2 4.0

# q: NMOS drain up to the PMOS drains, then across to the gates of the other half
set x [expr {$xa - 0.22}]
rect m1 [expr {$x - 0.16}] 2.14 [expr {$x + 0.16}] 2.52
rect via1 [expr {$x - 0.13}] 2.2 [expr {$x + 0.13}] 2.46
rect m2 [expr {$x - 0.17}] 2.05 [expr {$x + 0.17}] 6.4
rect m2 [expr {$x - 0.17}] 6.03 [expr {$xa + 0.52}] 6.37
rect via1 [expr {$xa + 0.17}] 6.07 [expr {$xa + 0.43}] 6.33
rect m2 [expr {$x - 0.17}] 3.58 [expr {$xbr + 0.23}] 3.92
rect via1 [expr {$xbr - 0.13}] 3.62 [expr {$xbr + 0.13}] 3.88

# qb, the mirror image, crossing above q
set x [expr {$xar + 0.22}]
rect m1 [expr {$x - 0.16}] 2.14 [expr {$x + 0.16}] 2.52
rect via1 [expr {$x - 0.13}] 2.2 [expr {$x + 0.13}] 2.46
rect m2 [expr {$x - 0.17}] 2.05 [expr {$x + 0.17}] 6.4
rect m2 [expr {$xar - 0.52}] 6.03 [expr {$x + 0.17}] 6.37
rect via1 [expr {$xar - 0.43}] 6.07 [expr {$xar - 0.17}] 6.33
rect m2 [expr {$xb - 0.23}] 4.2 [expr {$x + 0.17}] 4.54
rect via1 [expr {$xb - 0.13}] 4.24 [expr {$xb + 0.13}] 4.5

# ports, in the order of the symbol
pin vdd m1 0.0 7.55 6.2 8.05
pin vss m1 0.0 0.05 6.2 0.55
pin sb m1 0.0 3.7 0.3 4.0
pin rb m1 5.9 3.7 6.2 4.0
pin q m2 0.61 4.6 0.95 5.0
pin qb m2 5.25 4.6 5.59 5.0

gds write srlatch.gds
quit -noprompt
