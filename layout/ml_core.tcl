# ----------------------------------------------------------------------------
# ml_core.tcl : Magic layout of the match-line core
# ----------------------------------------------------------------------------

# Draws cam_cell, ml_sense and ml_core (ml_sense with two cam_cells on its
# match line) on one row pitch, and writes them to $env(LAYOUT_OUT).
# Rows are meant to be mirrored in y in the array, so that rails and wells of
# neighbouring rows merge. Poly runs in y, Metal2 in x (ml, wl and the sense
# amplifier's tracks), Metal3 in y (bit lines, search lines and the sense
# amplifier's inputs).

set out $env(LAYOUT_OUT)
cd $out

# ----------------------------------------------------------------------------
# Row pitch
# ----------------------------------------------------------------------------

set H        4.21
set cell_w   2.74
set vss_top  0.36
set well_top 4.45
set vdd_bot  3.85
set nfet_bot 0.66
set pfet_top 3.55

# Metal2 tracks of the sense amplifier; ml sits on n1 in the cells as well
array set track {
    n1  0.96
    n2  1.37
    pcn 1.78
    b   2.22
    pcp 2.70
    p2  3.11
    p1  3.52
}

# ----------------------------------------------------------------------------
# Drawing primitives (micrometres, snapped to 5 nm)
# ----------------------------------------------------------------------------

proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc place {cell name x} {
    box [q $x]um 0um [q $x]um 0um
    getcell $cell
    identify $name
}

proc max {a b} { expr {$a > $b ? $a : $b} }
proc min {a b} { expr {$a < $b ? $a : $b} }

# via1 with its Metal1 pad along y and Metal2 pad along x
proc via1 {x y} {
    rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# via2 with its Metal2 pad along x and Metal3 pad along y
proc via2 {x y} {
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect metal3 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Metal2 in x between two via centres, at least the minimum area long
proc m2x {y x1 x2} {
    set a [expr {[min $x1 $x2] - 0.145}]
    set b [expr {[max $x1 $x2] + 0.145}]
    if {$b - $a < 0.72} {
        set c [expr {($a + $b) / 2}]
        set a [expr {$c - 0.36}]
        set b [expr {$c + 0.36}]
    }
    rect metal2 $a [expr {$y - 0.10}] $b [expr {$y + 0.10}]
}

# Metal3 line in y over the whole row
proc m3y {x} { rect metal3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $::H }

# ----------------------------------------------------------------------------
# Diffusion chains
# ----------------------------------------------------------------------------

# chain NAME TYPE ALIGN Y X0 SP ITEMS draws one diffusion strip from X0 in x.
# Items are {c NET} contact, {g NET W L} gate and {s} shared diffusion with
# no contact, as long as a contact's region so that two chains with the same
# items line up gate for gate; a last element X places a contact's or gate's
# left edge there instead. ALIGN is bot or top, the edge held at Y. Narrow
# gates keep their width 70 nm past the poly on each side, so that the poly's
# end clears the wider contact region and the step leaves no notch.
# Terminals go to ::term(NAME,i) as {kind x1 x2 y1 y2 net}.
proc chain {name type align y0 x0 sp items} {
    global term
    if {$type eq "n"} {set diff ndiff; set cont ndc} else {set diff pdiff; set cont pdc}
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        set item [lindex $items $i]
        set kind($i) [lindex $item 0]
        set w($i) [expr {$kind($i) eq "g" ? [lindex $item 2] : 0}]
        set at($i) [expr {$kind($i) eq "g" ? [lindex $item 4] : [lindex $item 2]}]
    }
    for {set i 0} {$i < $n} {incr i} {
        if {$kind($i) eq "g"} { set h($i) $w($i); continue }
        set h($i) [expr {$kind($i) eq "c" ? 0.30 : 0}]
        if {$i > 0}        { set h($i) [max $h($i) $w([expr {$i - 1}])] }
        if {$i < $n - 1}   { set h($i) [max $h($i) $w([expr {$i + 1}])] }
    }

    # x of every contact and gate
    set x $x0
    for {set i 0} {$i < $n} {incr i} {
        switch $kind($i) {
            c {
                set a [expr {$i == 0 ? $x + 0.07 : $x + $sp}]
                if {$at($i) ne ""} { set a $at($i) }
                set b [expr {$a + 0.16}]
            }
            g {
                set a [expr {$kind([expr {$i - 1}]) eq "c" ? $x + $sp : $x}]
                if {$at($i) ne ""} { set a $at($i) }
                set b [expr {$a + [lindex [lindex $items $i] 3]}]
            }
            s {
                set a $x
                set b [expr {$x + 2 * $sp + 0.16}]
            }
        }
        set xa($i) $a
        set xb($i) $b
        set x $b
    }
    for {set i 1} {$i < $n - 1} {incr i} {
        if {$kind($i) eq "s"} {
            set xa($i) $xb([expr {$i - 1}])
            set xb($i) $xa([expr {$i + 1}])
        }
    }

    # diffusion, contacts and terminals
    for {set i 0} {$i < $n} {incr i} {
        if {$align eq "bot"} {
            set y1 $y0; set y2 [expr {$y0 + $h($i)}]
        } else {
            set y1 [expr {$y0 - $h($i)}]; set y2 $y0
        }
        set a $xa($i); set b $xb($i)
        set net [lindex [lindex $items $i] 1]
        switch $kind($i) {
            c {
                set lo [expr {$i == 0 ? $a - 0.07 : $xb([expr {$i - 1}]) + 0.07}]
                set hi [expr {$i == $n - 1 ? $b + 0.07 : $xa([expr {$i + 1}]) - 0.07}]
                rect $diff $lo $y1 $hi $y2
                rect $cont $a [expr {$y1 + 0.07}] $b [expr {$y2 - 0.07}]
                rect metal1 $a [expr {$y1 + 0.02}] $b [expr {$y2 - 0.02}]
                set term($name,$i) [list c $a $b [expr {$y1 + 0.02}] [expr {$y2 - 0.02}] $net]
                if {$i == $n - 1} { set ::chain_end($name) $hi }
            }
            g {
                rect $diff [expr {$a - 0.07}] $y1 [expr {$b + 0.07}] $y2
                set term($name,$i) [list g $a $b $y1 $y2 $net]
            }
            s {
                rect $diff [expr {$a + 0.07}] $y1 [expr {$b - 0.07}] $y2
                set term($name,$i) [list s $a $b $y1 $y2 {}]
            }
        }
    }

    # poly last, so that it turns the diffusion under it into channel
    for {set i 0} {$i < $n} {incr i} {
        if {$kind($i) ne "g"} continue
        lassign $term($name,$i) k a b y1 y2
        rect poly $a [expr {$y1 - 0.18}] $b [expr {$y2 + 0.18}]
    }
}

proc cx {t} { lassign $::term($t) k a b; expr {($a + $b) / 2.0} }

# gate contact: poly from the gate to a pad centred on the gate at height Y
proc gpc {t y} {
    lassign $::term($t) k a b y1 y2
    set xc [expr {($a + $b) / 2.0}]
    set half [max [expr {($b - $a) / 2.0}] 0.15]
    rect poly $a [min $y1 [expr {$y - 0.15}]] $b [max $y2 [expr {$y + 0.15}]]
    rect poly [expr {$xc - $half}] [expr {$y - 0.15}] [expr {$xc + $half}] [expr {$y + 0.15}]
    rect pc [expr {$xc - 0.08}] [expr {$y - 0.08}] [expr {$xc + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$xc - 0.08}] [expr {$y - 0.13}] [expr {$xc + 0.08}] [expr {$y + 0.13}]
    set ::pcy($t) $y
}

# poly bar joining gates over a row at height Y, with one contact at XC
proc pbar {gates y xc} {
    foreach t $gates {
        lassign $::term($t) k a b y1 y2
        rect poly $a [min $y1 [expr {$y - 0.15}]] $b [max $y2 [expr {$y + 0.15}]]
    }
    lassign $::term([lindex $gates 0]) k a1
    lassign $::term([lindex $gates end]) k a2 b2
    rect poly $a1 [expr {$y - 0.15}] $b2 [expr {$y + 0.15}]
    rect pc [expr {$xc - 0.08}] [expr {$y - 0.08}] [expr {$xc + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$xc - 0.08}] [expr {$y - 0.13}] [expr {$xc + 0.08}] [expr {$y + 0.13}]
}

# extend a contact or gate contact on Metal1 in y to height Y and put a via1
# there; returns the x of the via
proc tie {t y} {
    lassign $::term($t) k a b y1 y2
    set xc [expr {($a + $b) / 2.0}]
    if {$k eq "c"} {
        rect metal1 $a [min $y1 $y] $b [max $y2 $y]
    } else {
        set yp $::pcy($t)
        rect metal1 [expr {$xc - 0.08}] [min $yp $y] [expr {$xc + 0.08}] [max $yp $y]
    }
    via1 $xc $y
    if {$k eq "g" && abs($::pcy($t) - $y) < 0.01} {
        pad1 $xc $y [expr {$y > 2.0 ? "up" : "down"}]
    }
    return $xc
}

# a net on one Metal2 track
proc net {y args} {
    set xs {}
    foreach t $args { lappend xs [tie $t $y] }
    set xs [lsort -real $xs]
    m2x $y [lindex $xs 0] [lindex $xs end]
}

# Metal1 from an n contact to the p contact above it
proc strap {tn tp} {
    lassign $::term($tn) k a b y1
    lassign $::term($tp) k a2 b2 y3 y4
    rect metal1 $a $y1 $b $y4
}

# contact to its rail
proc rail {t} {
    lassign $::term($t) k a b y1 y2 net
    if {$net eq "vss"} {
        rect metal1 $a 0 $b $y2
    } else {
        rect metal1 $a $y1 $b $::H
    }
}

# rails over substrate and well taps
# The taps run to the row's edges, so that those of mirrored rows merge.
# The taps run to the row's edges, so that those of mirrored rows merge, and
# their contacts keep 0.10 um from the edge, so that they clear the mirrored
# row's contacts.
proc rails {x1 x2} {
    rect psd $x1 0 $x2 0.33
    rect nsd [expr {$x1 + 0.24}] 3.88 [expr {$x2 - 0.24}] $::H
    for {set x [expr {$x1 + 0.37}]} {$x + 0.16 < $x2 - 0.31} {set x [expr {$x + 0.65}]} {
        rect psc $x 0.10 [expr {$x + 0.16}] 0.26
        rect nsc $x 3.95 [expr {$x + 0.16}] 4.11
    }
    rect metal1 $x1 0 $x2 $::vss_top
    rect metal1 $x1 $::vdd_bot $x2 $::H
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name center $layer
    port make
}

# Metal1 under a via1 on a gate contact, grown in y to the minimum area
proc pad1 {x y dir} {
    if {$dir eq "up"} {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.285}]
    } else {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.285}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    }
}

# ----------------------------------------------------------------------------
# cam_cell
# ----------------------------------------------------------------------------

# Compare stacks at the bottom with ml above them on Metal2, the storage
# pair's n-channel row in the middle and its p-channel pair at the top. The
# d and db gates run in poly through all three rows. The cell is symmetric
# about its centre line, so that a row can also be drawn with mirrored cells.
load cam_cell
rails 0 $cell_w
rect nwell 0 2.80 $cell_w $well_top

chain cmp n bot $nfet_bot 0.11 0.11 {
    {c ml 0.18} {g sl 0.6 0.13 0.48} {s} {g db 0.6 0.13 1.02} {c vss 1.29}
    {g d 0.6 0.13 1.59} {s} {g slb 0.6 0.13 2.13} {c ml 2.40}
}
chain sram n bot 1.99 0.11 0.11 {
    {c bl 0.18} {g wl 0.2 0.13 0.48} {c d 0.75} {g db 0.3 0.13 1.02} {c vss 1.29}
    {g d 0.3 0.13 1.59} {c db 1.83} {g wl 0.2 0.13 2.13} {c blb 2.40}
}
chain load p bot 3.33 0.65 0.14 {
    {c d 0.72} {g db 0.15 0.13 1.02} {c vdd 1.29} {g d 0.15 0.13 1.59} {c db 1.86}
}

# storage gates in poly from the compare row to the load row
rect poly 1.02 0.48 1.15 3.66
rect poly 1.59 0.48 1.72 3.66

# cross-couple: db to the left gate at 2.60, d to the right gate at 3.08
rect metal1 0.72 2.01 0.91 3.61
rect metal1 1.83 2.01 2.02 3.61
rect poly 1.02 2.45 1.32 2.75
rect pc 1.09 2.52 1.25 2.68
rect metal1 1.09 2.47 2.02 2.73
rect poly 1.42 2.93 1.72 3.23
rect pc 1.49 3.00 1.65 3.16
rect metal1 0.72 2.95 1.65 3.21

# compare contacts widen in x, so that the search-line contacts above clear them
foreach i {0 4 8} {
    lassign $term(cmp,$i) k a b y1 y2
    box [q $a]um [q [expr {$y2 - 0.05}]]um [q $b]um [q $y2]um
    erase metal1
    rect metal1 [expr {$a - 0.05}] [expr {$y1 + 0.05}] [expr {$b + 0.05}] [expr {$y2 - 0.05}]
}

# supplies
rect metal1 1.29 0 1.45 2.22
rect metal1 1.24 2.06 1.50 2.22
box 1.29um 3.35um 1.45um 3.40um
erase metal1
rect metal1 1.24 3.40 1.50 3.56
rect metal1 1.29 3.40 1.45 $H

# match line
rect metal2 0 0.86 $cell_w 1.06
via1 0.26 0.96
via1 2.48 0.96

# search lines: pad beside the compare gate, jog on Metal2, line on Metal3
rect poly 0.48 1.26 0.61 1.63
rect poly 0.48 1.33 0.81 1.63
rect pc 0.58 1.40 0.74 1.56
rect metal1 0.515 1.375 0.805 1.695
rect via1 0.56 1.38 0.76 1.58
rect metal2 0.515 1.33 1.005 1.63
via2 0.86 1.48
rect poly 2.13 1.26 2.26 1.63
rect poly 1.93 1.33 2.26 1.63
rect pc 2.00 1.40 2.16 1.56
rect metal1 1.935 1.375 2.225 1.695
rect via1 1.98 1.38 2.18 1.58
rect metal2 1.735 1.33 2.225 1.63
via2 1.88 1.48

# word line: pads above the access gates, strap on Metal2
rect poly 0.48 2.19 0.61 2.75
rect poly 0.24 2.45 0.61 2.75
rect pc 0.31 2.52 0.47 2.68
rect metal1 0.285 2.455 0.495 2.885
rect via1 0.29 2.50 0.49 2.70
rect poly 2.13 2.19 2.26 2.75
rect poly 2.13 2.45 2.50 2.75
rect pc 2.27 2.52 2.43 2.68
rect metal1 2.245 2.455 2.455 2.885
rect via1 2.25 2.50 2.45 2.70
rect metal2 0 2.50 $cell_w 2.70

# bit lines: via stack on the outer contacts, pad on Metal2 along x
rect metal1 0.115 1.935 0.405 2.245
rect via1 0.16 2.04 0.36 2.24
rect metal2 0.115 2.04 0.835 2.24
rect via2 0.16 2.04 0.36 2.24
rect metal1 2.335 1.935 2.625 2.245
rect via1 2.38 2.04 2.58 2.24
rect metal2 1.905 2.04 2.625 2.24
rect via2 2.38 2.04 2.58 2.24

set cell_lines {bl 0.26 sl 0.86 slb 1.88 blb 2.48}
foreach {name x} $cell_lines { m3y $x }

foreach {name x} $cell_lines {
    pin $name metal3 [expr {$x - 0.10}] 3.0 [expr {$x + 0.10}] 3.2
}
pin wl   metal2 1.27 2.50 1.47 2.70
pin ml   metal2 1.27 0.86 1.47 1.06
pin vdd  metal1 1.27 3.9 1.47 4.1
pin vss  metal1 1.7 0.1 1.9 0.3
save cam_cell

# ----------------------------------------------------------------------------
# ml_sense
# ----------------------------------------------------------------------------

# Signal flow runs right to left: the segments and the clamp at the cells'
# end, the sense node, keeper and NAND in the middle, the latch and the
# output inverter at the left. n chains stand on the row's lower edge and p
# chains hang from its upper edge, with gate contacts on two levels between.
load ml_sense
set sp 0.25
set gap 0.60
set x 0.40

# output inverter, its p device in two fingers
chain out_n n bot $nfet_bot $x $sp {{c match} {g mb 0.6 0.13} {c vss}}
chain out_p p top $pfet_top $x $sp {{c match} {g mb 0.6 0.13} {c vdd} {g mb 0.6 0.13} {c match}}
set x [expr {$chain_end(out_p) + $gap}]

# storage inverter
chain inv_n n bot $nfet_bot $x $sp {{c mb} {g x 0.6 0.13} {c vss}}
chain inv_p p top $pfet_top $x $sp {{c mb} {g x 0.6 0.13} {c vdd}}
set x [expr {$chain_end(inv_p) + $gap}]

# latch: feedback tristate and transmission gate
chain lat_n n bot $nfet_bot $x $sp {{c vss} {g mb 0.15 0.13} {s} {g laen_b 0.15 0.13} {c x} {g laen 0.45 0.13} {c fire}}
chain lat_p p top $pfet_top $x $sp {{c vdd} {g mb 0.15 0.13} {s} {g laen 0.15 0.13} {c x} {g laen_b 0.45 0.13} {c fire}}
set x [expr {$chain_end(lat_p) + $gap}]

# laen inverter
chain linv_n n bot $nfet_bot $x $sp {{c vss} {g laen 0.3 0.13} {c laen_b}}
chain linv_p p top $pfet_top $x $sp {{c vdd} {g laen 0.3 0.13} {c laen_b}}
set x [expr {$chain_end(linv_p) + $gap}]

# delay loop: fire and its delayed copy
chain dly_n n bot $nfet_bot $x $sp {{c c1d} {g fire 0.3 0.13} {c vss} {g c1 0.3 0.13} {c fire}}
chain dly_p p top $pfet_top $x $sp {{c c1d} {g fire 0.3 0.13} {c vdd} {g c1 0.6 0.13} {c fire}}
set x [expr {$chain_end(dly_p) + $gap}]

# sense node: initialise, keeper and sense device
chain sen_n n bot $nfet_bot $x $sp {{c c1} {g fire 0.15 0.3} {s} {g en 0.15 0.13} {c vss} {g sn 0.5 0.13} {c c1}}
chain sen_p p top $pfet_top $x $sp {{c c1} {g fire 0.15 0.3} {c vdd} {g en 0.3 0.13}  {c c1}}
set x [expr {$chain_end(sen_n) + $gap}]

# NAND of en, c1d and repf_b driving the gated PMOS
chain nand_n n bot $nfet_bot $x $sp {{c gp} {g en 0.45 0.13} {s} {g c1d 0.45 0.13} {s} {g repf_b 0.45 0.13} {c vss}}
chain nand_p p top $pfet_top $x $sp {{c vdd} {g en 0.3 0.13} {c gp} {g c1d 0.3 0.13} {c vdd} {g repf_b 0.3 0.13} {c gp}}
set x [expr {$chain_end(nand_p) + $gap}]

# The clamp, in four fingers, sits under the gated PMOS, so that sn, the
# sense node, stays short and it is ml that runs on n1 to the cells: a
# femtofarad on ml costs a quarter of its charge on gp, which swings the whole
# supply, and a femtofarad on sn slows the trip. The
# seven segment units and two dummies share one diffusion, interleaved
# 2 1 2 0 2 1 2 so that the units of every code bit share the chain's centre
# and a gradient along the row moves each bit's current alike; the dummies
# give the outer units the same neighbours as the inner ones. The dummy
# beside the gated PMOS is poly alone, off the diffusion, so that it adds no
# device on seg.
set xg $x
chain clamp_n n bot $nfet_bot $x $sp {
    {c sn} {g en_b 0.15 0.13} {c vss} {g en_b 0.5 0.13} {c ml}
    {g vb 0.75 0.13} {c sn} {g vb 0.75 0.13} {c ml} {g vb 0.75 0.13} {c sn} {g vb 0.75 0.13} {c ml}
}
chain seg_a p top $pfet_top $x $sp {{c sn} {g gp 0.4 0.13} {c seg}}
set xd [expr {$chain_end(seg_a) + 0.18}]
set term(dummy,0) [list g $xd [expr {$xd + 1.0}] [expr {$pfet_top - 0.4}] $pfet_top vdd]
rect poly $xd [expr {$pfet_top - 0.58}] [expr {$xd + 1.0}] [expr {$pfet_top + 0.18}]
chain seg_p p top $pfet_top [expr {$xd + 1.18}] $sp {
    {c seg} {g code_b2 0.4 1.0} {c vdd} {g code_b1 0.4 1.0} {c seg} {g code_b2 0.4 1.0} {c vdd}
    {g code_b0 0.4 1.0} {c seg} {g code_b2 0.4 1.0} {c vdd} {g code_b1 0.4 1.0} {c seg}
    {g code_b2 0.4 1.0} {c vdd} {g vdd 0.4 1.0} {c vdd}
}
set sense_w [expr {$chain_end(seg_p) + 0.40}]

rails 0 $sense_w
rect nwell 0 2.80 $sense_w $well_top
rect nwell 0 2.60 [expr {$sense_w - 0.60}] 2.80

# gate contacts
foreach {t y} {
    out_n,1 pcn out_p,3 pcp inv_n,1 pcp lat_n,1 pcn lat_n,3 pcn lat_p,3 pcp lat_n,5 pcn lat_p,5 pcp
    linv_n,1 pcn dly_n,1 pcp dly_n,3 pcn sen_n,1 pcp sen_n,3 pcn sen_n,5 pcn
    nand_n,1 pcn nand_n,3 pcn nand_n,5 pcn seg_a,1 pcp dummy,0 pcp seg_p,15 pcp
    seg_p,1 pcp seg_p,3 pcp seg_p,5 pcp seg_p,7 pcp seg_p,9 pcp seg_p,11 pcp seg_p,13 pcp
} { gpc $t $track($y) }

# poly through both rows where the gates are one net
foreach {n p} {out_n,1 out_p,1 inv_n,1 inv_p,1 lat_n,1 lat_p,1 linv_n,1 linv_p,1
               dly_n,1 dly_p,1 dly_n,3 dly_p,3 sen_n,1 sen_p,1 sen_n,3 sen_p,3
               nand_n,1 nand_p,1 nand_n,3 nand_p,3 nand_n,5 nand_p,5} {
    lassign $term($n) k a b y1
    lassign $term($p) k a b y3 y4
    rect poly $a $y1 $b $y4
}

# initialise and clamp gates joined over the n row
pbar {clamp_n,1 clamp_n,3} $track(pcn) [cx clamp_n,2]
pbar {clamp_n,5 clamp_n,7 clamp_n,9 clamp_n,11} $track(pcn) [cx clamp_n,8]

# contacts shared by both rows
foreach {n p} {out_n,0 out_p,0 inv_n,0 inv_p,0 lat_n,4 lat_p,4 lat_n,6 lat_p,6
               linv_n,2 linv_p,2 dly_n,0 dly_p,0 dly_n,4 dly_p,4 sen_n,0 sen_p,0
               clamp_n,0 seg_a,0} {
    strap $n $p
}

# supplies
foreach t {out_n,2 out_p,2 inv_n,2 inv_p,2 lat_n,0 lat_p,0 linv_n,0 linv_p,0 dly_n,2 dly_p,2
           sen_p,2 sen_n,4 nand_p,0 nand_p,4 nand_n,6 clamp_n,2
           seg_p,2 seg_p,6 seg_p,10 seg_p,14 seg_p,16} {
    rail $t
}
foreach t {dummy,0 seg_p,15} {
    lassign $term($t) k a b
    set xc [expr {($a + $b) / 2.0}]
    rect metal1 [expr {$xc - 0.08}] $track(pcp) [expr {$xc + 0.08}] $H
}

# internal nets; seg keeps to p1, clear of the code_b2 track on pcp
net $track(b)   out_n,0 out_p,4
net $track(n1)  inv_n,0 out_n,1 out_p,3 lat_n,1
net $track(p1)  inv_n,1 lat_n,4
net $track(b)   lat_n,3 linv_n,2
net $track(p2)  lat_n,6 dly_n,1 dly_n,4 sen_n,1
net $track(b)   dly_n,3 sen_n,0 sen_p,4 sen_n,6
net $track(p1)  dly_n,0 nand_n,3
net $track(n2)  sen_n,5 clamp_n,0 clamp_n,6 clamp_n,10
net $track(pcp) nand_p,2 nand_p,6 nand_n,0 seg_a,1
net $track(p1)  seg_a,2 seg_p,0 seg_p,4 seg_p,8 seg_p,12
net $track(n1)  clamp_n,4 clamp_n,8 clamp_n,12

# laen_b also reaches the transmission gate's p gate through a Metal2 jog
set xj [cx lat_p,5]
via1 $xj $track(pcp)
pad1 $xj $track(pcp) up
rect metal2 [expr {$xj - 0.10}] [expr {$track(b) - 0.10}] [expr {$xj + 0.10}] [expr {$track(pcp) + 0.10}]
m2x $track(b) $xj [cx lat_n,3]

# the match line runs on n1 to the cells
m2x $track(n1) [cx clamp_n,4] [expr {$sense_w - 0.145}]

# inputs: Metal2 at the gate contacts, Metal3 lines in y
set xl [cx lat_n,3]
via1 $xl $track(pcp)
pad1 $xl $track(pcp) up
via2 $xl $track(pcp)
m2x $track(pcp) $xl $xl
net $track(pcn) lat_n,5 linv_n,1
m2x $track(pcn) $xl [cx linv_n,1]
via2 $xl $track(pcn)
net $track(pcn) sen_n,3 nand_n,1
via2 [cx nand_n,1] $track(pcn)
tie nand_n,5 $track(pcn)
via2 [cx nand_n,5] $track(pcn)
m2x $track(pcn) [cx nand_n,5] [cx nand_n,5]
foreach t {clamp_n,2 clamp_n,8} {
    set xi [cx $t]
    via1 $xi $track(pcn)
    pad1 $xi $track(pcn) up
    via2 $xi $track(pcn)
    m2x $track(pcn) $xi $xi
}
net $track(pcp) seg_p,1 seg_p,5 seg_p,9 seg_p,13
via2 [cx seg_p,5] $track(pcp)
net $track(b) seg_p,3 seg_p,11
via2 [cx seg_p,3] $track(b)
tie seg_p,7 $track(pcn)
via2 [cx seg_p,7] $track(pcn)
m2x $track(pcn) [cx seg_p,7] [cx seg_p,7]

set inputs [list laen $xl en [cx nand_n,1] repf_b [cx nand_n,5] en_b [cx clamp_n,2] \
                 vb [cx clamp_n,8] code_b1 [cx seg_p,3] code_b2 [cx seg_p,5] code_b0 [cx seg_p,7]]
foreach {name xi} $inputs { m3y $xi }

foreach {name xi} $inputs {
    pin $name metal3 [expr {$xi - 0.10}] 0.40 [expr {$xi + 0.10}] 0.60
}
set xf [cx lat_n,6]
pin fire  metal2 [expr {$xf - 0.10}] [expr {$track(p2) - 0.10}] [expr {$xf + 0.10}] [expr {$track(p2) + 0.10}]
lassign $term(out_n,0) k a b y1
pin match metal1 $a 1.30 $b 1.50
pin ml    metal2 [expr {$sense_w - 0.30}] 0.86 [expr {$sense_w - 0.10}] 1.06
pin vdd   metal1 0.2 3.9 0.4 4.1
pin vss   metal1 0.2 0.1 0.4 0.3
save ml_sense

# ----------------------------------------------------------------------------
# ml_core
# ----------------------------------------------------------------------------

# The two cells abut the sense amplifier at the cell pitch of the row, so
# their match line continues the sense amplifier's n1 track.
load ml_core
place ml_sense xsense 0
place cam_cell xcell0 $sense_w
place cam_cell xcell1 [expr {$sense_w + $cell_w}]
set core_w [expr {$sense_w + 2 * $cell_w}]

foreach {name xi} $inputs {
    pin $name metal3 [expr {$xi - 0.10}] 0.40 [expr {$xi + 0.10}] 0.60
}
pin fire  metal2 [expr {$xf - 0.10}] [expr {$track(p2) - 0.10}] [expr {$xf + 0.10}] [expr {$track(p2) + 0.10}]
pin match metal1 $a 1.30 $b 1.50
pin ml    metal2 [expr {$sense_w - 0.30}] 0.86 [expr {$sense_w - 0.10}] 1.06
pin wl    metal2 [expr {$sense_w + 1.27}] 2.50 [expr {$sense_w + 1.47}] 2.70
foreach column {0 1} {
    set x0 [expr {$sense_w + $column * $cell_w}]
    foreach {name xi} $cell_lines {
        set xa [expr {$x0 + $xi}]
        pin $name$column metal3 [expr {$xa - 0.10}] 3.0 [expr {$xa + 0.10}] 3.2
    }
}
pin vdd   metal1 0.2 3.9 0.4 4.1
pin vss   metal1 0.2 0.1 0.4 0.3
save ml_core

gds write ml_core.gds

# ----------------------------------------------------------------------------
# ml_core_rows
# ----------------------------------------------------------------------------

# Three cores as the array places its rows: the middle one mirrored in y, so
# that it shares its vdd rail with the lower row and its vss rail with the
# upper one. All three share their bit, search and control lines and each
# has its own ml, wl, fire and match. The supply rails are separate pieces
# that the level above joins.
load ml_core_rows
place ml_core xa 0
box 0um [q [expr {2 * $H - $well_top}]]um 0um [q [expr {2 * $H - $well_top}]]um
getcell ml_core v
identify xb
box 0um [q [expr {2 * $H}]]um 0um [q [expr {2 * $H}]]um
getcell ml_core
identify xc

foreach {name xi} $inputs {
    pin $name metal3 [expr {$xi - 0.10}] 0.40 [expr {$xi + 0.10}] 0.60
}
foreach {suffix flip y0} [list a 0 0 b 1 0 c 0 [expr {2 * $H}]] {
    foreach {name layer x1 y1 x2 y2} [list \
        fire  metal2 [expr {$xf - 0.10}] [expr {$track(p2) - 0.10}] [expr {$xf + 0.10}] [expr {$track(p2) + 0.10}] \
        match metal1 $a 1.30 $b 1.50 \
        ml    metal2 [expr {$sense_w - 0.30}] 0.86 [expr {$sense_w - 0.10}] 1.06 \
        wl    metal2 [expr {$sense_w + 1.27}] 2.50 [expr {$sense_w + 1.47}] 2.70] {
        if {$flip} { lassign [list [expr {2 * $H - $y2}] [expr {2 * $H - $y1}]] y1 y2 }
        pin ${name}_$suffix $layer $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
    }
}
foreach column {0 1} {
    set x0 [expr {$sense_w + $column * $cell_w}]
    foreach {name xi} $cell_lines {
        set xa [expr {$x0 + $xi}]
        pin $name$column metal3 [expr {$xa - 0.10}] 3.0 [expr {$xa + 0.10}] 3.2
    }
}
foreach y [list 0.1 [expr {2 * $H - 0.3}]] {
    pin vss metal1 0.2 $y 0.4 [expr {$y + 0.2}]
}
foreach y [list 3.9 [expr {3 * $H - 0.3}]] {
    pin vdd metal1 0.2 $y 0.4 [expr {$y + 0.2}]
}
save ml_core_rows
gds write ml_core_rows.gds

puts "ml_core: [q $core_w] x [q $H] um, sense amplifier [q $sense_w] um, cell [q $cell_w] um"
quit -noprompt
