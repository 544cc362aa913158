# DAC switching core, R_sum and the Q-enhancement pair, drawn with the kit's own device generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

set out build/layout
file mkdir $out
drc off
units internal
load core -force
tech unlock *

# Geometry helpers, all in um

proc um {v} { return [format "%.3fum" $v] }

# internal units are 5 nm; every coordinate here lies on that grid
proc grid {v} {
    set n [expr {round($v * 200.0)}]
    if {abs($n - $v * 200.0) > 1e-6} { error "off grid: $v" }
    return $n
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

proc via1 {x y} {
    rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via23 {x y} { via2 $x $y; via3 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# Tap strip: diffusion, contact, li, mcon and metal1 along a rectangle's long side
proc tapstrip {kind x1 y1 x2 y2 {metal 1}} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$horizontal} {
        set yc [expr {($y1 + $y2) / 2.0}]
        set c [list [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        set c [list [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]]
    }
    rect $cont {*}$c
    if {$metal} {
        rect m1 $x1 $y1 $x2 $y2
        rect mcon {*}$c
    }
}

# Guard ring centred on the rectangle x1..x2, y1..y2; side contacts stop short of the corners
proc ring {kind x1 y1 x2 y2} {
    set h 0.205
    tapstrip $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tapstrip $kind [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tapstrip $kind [expr {$x1 - $h}] [expr {$y1 + 0.6}] [expr {$x1 + $h}] [expr {$y2 - 0.6}]
    tapstrip $kind [expr {$x2 - $h}] [expr {$y1 + 0.6}] [expr {$x2 + $h}] [expr {$y2 - 0.6}]
    foreach layer {li m1} {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Devices: one generated cell per parameter set, placed by its own origin

array set cache {}
proc device {name gen params x y {orient ""}} {
    global cache
    set key "$gen $params"
    if {![info exists cache($key)]} {
        set before [cellname list children core]
        box values 0 0 0 0
        magic::gencell sky130::$gen gen_tmp {*}$params
        set after [cellname list children core]
        foreach def $after {
            if {[lsearch $before $def] < 0} { set cache($key) $def }
        }
        select cell gen_tmp
        delete
    }
    if {$orient eq ""} {
        getcell $cache($key) child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cache($key) $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# DAC source array: 27 columns of one unit transistor over one degeneration resistor.
# Columns 0, 1, 25 and 26 are dummies. Of the 23 live units, the two aux units sit at
# live positions 5 and 17 and the main units form three groups of seven (0-4, 6, 7 | 8-14 |
# 15, 16, 18-22), so main and aux share the array's centre. s = -1 puts the resistors below.

set pitch 2.0
proc column_x {c} { global pitch; return [expr {($c - 13) * $pitch}] }
proc column_role {c} {
    if {$c < 2 || $c > 24} { return dummy }
    set i [expr {$c - 2}]
    if {$i == 5 || $i == 17} { return aux }
    if {$i <= 7} { return m1 }
    if {$i <= 14} { return m2 }
    return m3
}

# Unit sizes; go is the gate contact's offset from the diffusion's centre line
set unit(n) {w 3 l 1}
set unit(p) {w 10 l 0.75}
proc unit_go {kind} {
    global unit
    set hw [expr {[dict get $unit($kind) w] / 2.0}]
    return [expr {$hw + ($kind eq "n" ? 0.275 : 0.32)}]
}

proc source_array {kind yT s rgap ymain yaux ygate ringx} {
    global unit
    set w [dict get $unit($kind) w]
    set l [dict get $unit($kind) l]
    set params [list w $w l $l nf 1 guard 0]
    set hw [expr {$w / 2.0}]
    set go [unit_go $kind]
    if {$kind eq "n"} {
        set gen sky130_fd_pr__nfet_01v8
        set pfx N
    } else {
        set gen sky130_fd_pr__pfet_01v8
        set pfx P
    }
    # source and drain contacts, and the resistor's head contact
    set dx [expr {$l / 2.0 + 0.145}]
    set dr 0.395
    set yR [expr {$yT + $s * ($go + $rgap + 20.0)}]
    set yhead [expr {$yR - $s * 20.0}]
    set yfar [expr {$yR + $s * 20.0}]
    set ysrc [expr {$yT + $s * ($hw - 0.5)}]
    set ydrn [expr {$yT - $s * ($hw - 0.5)}]
    set ygs [expr {$yT - $s * $go}]
    set ytrack(main) [expr {$yT + $s * ($go + 1.6)}]
    set ytrack(aux) [expr {$yT + $s * ($go + 2.6)}]

    # local interconnect tap row between the transistors and the group tracks
    set ytap [expr {$yT + $s * ($go + 0.75)}]
    set tap [expr {$kind eq "n" ? "p" : "n"}]
    tapstrip $tap [expr {0.205 - $ringx}] [expr {$ytap - 0.205}] [expr {$ringx - 0.205}] [expr {$ytap + 0.205}] 0

    # units
    for {set c 0} {$c < 27} {incr c} {
        set x [column_x $c]
        set role [column_role $c]
        device ${pfx}U$c $gen $params $x $yT
        device ${pfx}R$c sky130_fd_pr__res_high_po_0p69 {w 1 l 38 guard 0 wmin 0.35 wmax 0} $x $yR
        set xs [expr {$x - $dx}]
        set xd [expr {$x + $dx}]

        # source to its resistor, with a jog where the contacts lie wider than the resistor's head
        via1 $xs $ysrc
        vwire m2 $xs $ysrc $yhead 0.32
        if {$dx > $dr} { hwire m2 [expr {$xs - 0.16}] [expr {$x - $dr + 0.16}] $yhead 0.32 }
        via1 [expr {$x - $dr}] $yhead

        if {$role eq "dummy"} {
            # gate to drain, and source and drain to the ring by a metal2 strap
            rect m1 [expr {$x - 0.23}] [expr {$ygs - 0.115}] [expr {$xd + 0.115}] [expr {$ygs + 0.115}]
            rect m1 [expr {$xd - 0.115}] [expr {$yT - $s * ($hw - 0.1)}] [expr {$xd + 0.115}] [expr {$ygs + 0.115 * $s * -1}]
            via1 $xs $yT
            via1 $xd $yT
            continue
        }

        # drain to its bus
        set yb [expr {$role eq "aux" ? $yaux : $ymain}]
        via1 $xd $ydrn
        vwire m2 $xd $ydrn $yb 0.32
        via2 $xd $yb

        # source to its group track
        set track [expr {$role eq "aux" ? "aux" : "main"}]
        via1 $xs $ytrack($track)
    }

    # group tracks
    foreach {role c1 c2} {m1 2 9 m2 10 16 m3 17 24} {
        hwire m1 [expr {[column_x $c1] - $dx - 0.2}] [expr {[column_x $c2] - 0.2}] $ytrack(main) 0.4
    }
    hwire m1 [expr {[column_x 7] - $dx - 0.2}] [expr {[column_x 19] - 0.2}] $ytrack(aux) 0.4

    # dummy straps to the ring
    hwire m2 [expr {-$ringx}] [expr {[column_x 1] + $dx + 0.16}] $yT 0.32
    hwire m2 [expr {[column_x 25] - $dx - 0.16}] $ringx $yT 0.32
    via1 [expr {-$ringx}] $yT
    via1 $ringx $yT

    # gate strap and its stub to the gate track, left of the first live unit where no drain riser runs;
    # the via sits on a jog away from the diffusion, clear of the unit's source contact
    set xg [expr {[column_x 2] - 0.8}]
    set yv [expr {$ygs - $s * 0.5}]
    hwire m1 [expr {$xg - 0.115}] [expr {[column_x 24] + 0.23}] $ygs 0.23
    vwire m1 $xg $ygs $yv 0.23
    via1 $xg $yv
    vwire m2 $xg $yv $ygate 0.32
    via2 $xg $ygate

    # far-end rail over every resistor head
    rect m1 [expr {[column_x 0] - 0.45}] [expr {$yfar - 1.05}] [expr {[column_x 26] + 0.45}] [expr {$yfar + 1.05}]
    return [list $yR $yfar]
}

# Multi-finger devices at L = 0.15: strips and gates at a 0.48 um pitch. The generator
# contacts alternate gates at alternate ends, so poly bars join every gate at both ends.

proc strip_x {x nf i m} { return [expr {$x + $m * ($i - $nf / 2.0) * 0.48}] }
proc gate_x {x nf k m} { return [expr {$x + $m * ($k - ($nf - 1) / 2.0) * 0.48}] }

# kind n or p, ybot is the diffusion's lower edge, m = -1 mirrors about the device's axis
proc fingers {name gen kind w nf x ybot m} {
    set orient [expr {$m < 0 ? "h" : ""}]
    device $name $gen [list w $w l 0.15 nf $nf guard 0] $x [expr {$ybot + $w / 2.0}] $orient
    if {$kind eq "n"} { set b1 0.11; set b2 0.44 } else { set b1 0.13; set b2 0.485 }
    set xl [expr {[gate_x $x $nf 0 1] - 0.165}]
    set xr [expr {[gate_x $x $nf [expr {$nf - 1}] 1] + 0.165}]
    rect poly $xl [expr {$ybot + $w + $b1}] $xr [expr {$ybot + $w + $b2}]
    rect poly $xl [expr {$ybot - $b1}] $xr [expr {$ybot - $b2}]
    foreach side {top bottom} {
        hwire m1 [expr {$xl + 0.02}] [expr {$xr - 0.02}] [pad_y $kind $w $ybot $side] 0.23
    }
}

# y of the gate pads above (top) or below (bottom) the diffusion
proc pad_y {kind w ybot side} {
    set off [expr {$kind eq "n" ? 0.275 : 0.32}]
    if {$side eq "top"} { return [expr {$ybot + $w + $off}] }
    return [expr {$ybot - $off}]
}

# metal2 comb over the given strips at height y
proc comb {x nf m strips y} {
    set xs {}
    foreach i $strips {
        set xi [strip_x $x $nf $i $m]
        via1 $xi $y
        lappend xs $xi
    }
    set xs [lsort -real $xs]
    hwire m2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y 0.32
}

# riser from (x, y1) to a metal3 track at y2
proc riser {x y1 y2} {
    vwire m2 $x $y1 $y2 0.32
    via2 $x $y2
}

# ---------------------------------------------------------------- floorplan
# x = 0 is the tank axis: tp-side devices and wires on the left, tn-side ones on the right.
# The P half sits above the band that carries tp, tn, sump and sumn, the N half below it,
# the Q-enhancement pair under the N half. Tracks run in metal3, risers in metal2.

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set xport 33.0

# band
set ytp 0.9
set ysum -0.9
hwire m3 -31.9 -4.36 $ytp 1.0
hwire m3 4.36 31.9 $ytp 1.0
hwire m3 -$xport -1.2 $ysum 0.6
hwire m3 1.2 $xport $ysum 0.6

# ---------------------------------------------------------------- N half
set ringn_top -4.0

# switches: tp and tn from the outer strips, nmainx and nauxx from the middle one
set ybs -13.3
foreach m {-1 1} side {l r} {
    fingers MSN$side $nfet n 8 2 [expr {$m * 5.0}] $ybs $m
    fingers MSNA$side $nfet n 1 2 [expr {$m * 2.0}] $ybs $m
    comb [expr {$m * 5.0}] 2 $m {0 2} [expr {$ybs + 7.75}]
    riser [expr {$m * 5.0}] [expr {$ybs + 7.75}] $ytp
    comb [expr {$m * 2.0}] 2 $m {0 2} [expr {$ybs + 0.75}]
    riser [strip_x [expr {$m * 2.0}] 2 0 $m] [expr {$ybs + 0.75}] $ysum
    comb [expr {$m * 5.0}] 2 $m {1} [expr {$ybs + 0.25}]
    riser [expr {$m * 5.0}] [expr {$ybs + 0.25}] -15.6
    comb [expr {$m * 2.0}] 2 $m {1} [expr {$ybs + 0.25}]
    riser [expr {$m * 2.0}] [expr {$ybs + 0.25}] -14.6
    # data gates: dnb on the tp side, dn on the tn side
    set yg [pad_y n 8 $ybs bottom]
    hwire m1 [expr {$m * 7.0}] [expr {[gate_x [expr {$m * 2.0}] 2 0 $m] - $m * 0.145}] $yg 0.23
    via12 [expr {$m * 7.0}] $yg
    hwire m3 [expr {$m * $xport}] [expr {$m * 7.0}] $yg 0.4
}
hwire m3 -2.2 2.2 -14.6 0.4
hwire m3 -5.2 5.2 -15.6 0.6
tapstrip p -27.8 -16.305 27.8 -15.895

# cascodes: MCN in two halves, MCNA in the middle
set ybc -22.2
foreach m {-1 1} side {l r} {
    fingers MCN$side $nlvt n 5.25 2 [expr {$m * 4.0}] $ybc $m
    comb [expr {$m * 4.0}] 2 $m {1} [expr {$ybc + 5.0}]
    riser [expr {$m * 4.0}] [expr {$ybc + 5.0}] -15.6
    comb [expr {$m * 4.0}] 2 $m {0 2} [expr {$ybc + 0.25}]
}
riser -4.48 [expr {$ybc + 0.25}] -24.5
riser 3.52 [expr {$ybc + 0.25}] -24.5
fingers MCNA $nlvt n 1 2 0.0 $ybc 1
comb 0.0 2 1 {1} [expr {$ybc + 0.75}]
riser 0.0 [expr {$ybc + 0.75}] -14.6
comb 0.0 2 1 {0 2} [expr {$ybc + 0.25}]
riser 0.0 [expr {$ybc + 0.25}] -23.5
set yg [pad_y n 5.25 $ybc bottom]
hwire m1 -7.0 4.385 $yg 0.23
via12 -7.0 $yg
hwire m3 -$xport -7.0 $yg 0.4

# buses to the array and the gate track
hwire m3 -12.2 12.8 -23.5 0.4
hwire m3 -22.0 22.8 -24.5 0.6
hwire m3 -$xport -20.8 -25.5 0.4

# source array
set ringx 28.0
lassign [source_array n -29.6 -1 4.2 -24.5 -23.5 -25.5 $ringx] yRn yfarn
rect m1 -$ringx [expr {$yfarn - 1.05}] $ringx [expr {$yfarn + 1.05}]
set ringn_bot [expr {$yfarn - 2.3}]
ring p -$ringx $ringn_bot $ringx $ringn_top

# ---------------------------------------------------------------- P half
set ringp_bot 4.0
set ringpx 27.3

# switches: tp and tn from strips 0, 2 and 4, pmainx and pauxx from the others
set yts 17.3
foreach m {-1 1} side {l r} {
    fingers MSP$side $pfet p 12 4 [expr {$m * 5.5}] [expr {$yts - 12.0}] $m
    fingers MSPA$side $pfet p 3 2 [expr {$m * 2.0}] [expr {$yts - 3.0}] $m
    comb [expr {$m * 5.5}] 4 $m {0 2 4} [expr {$yts - 11.75}]
    riser [expr {$m * 5.5}] [expr {$yts - 11.75}] $ytp
    comb [expr {$m * 2.0}] 2 $m {0 2} [expr {$yts - 2.75}]
    riser [strip_x [expr {$m * 2.0}] 2 0 $m] [expr {$yts - 2.75}] $ysum
    comb [expr {$m * 5.5}] 4 $m {1 3} [expr {$yts - 0.25}]
    riser [strip_x [expr {$m * 5.5}] 4 1 $m] [expr {$yts - 0.25}] 19.7
    comb [expr {$m * 2.0}] 2 $m {1} [expr {$yts - 0.25}]
    riser [expr {$m * 2.0}] [expr {$yts - 0.25}] 18.7
    # data gates: dp on the tp side, dpb on the tn side
    set yg [pad_y p 12 [expr {$yts - 12.0}] top]
    hwire m1 [expr {$m * 7.5}] [expr {$m * 1.595}] $yg 0.23
    via12 [expr {$m * 7.5}] $yg
    hwire m3 [expr {$m * $xport}] [expr {$m * 7.5}] $yg 0.4
}
hwire m3 -2.2 2.2 18.7 0.4
hwire m3 -5.3 5.3 19.7 0.6
tapstrip n [expr {0.205 - $ringpx}] 18.995 [expr {$ringpx - 0.205}] 19.405

# cascodes: MCP in two halves, MCPA in the middle
set ytc 31.4
foreach m {-1 1} side {l r} {
    fingers MCP$side $pfet p 10.5 4 [expr {$m * 4.5}] [expr {$ytc - 10.5}] $m
    comb [expr {$m * 4.5}] 4 $m {1 3} [expr {$ytc - 10.25}]
    riser [strip_x [expr {$m * 4.5}] 4 1 $m] [expr {$ytc - 10.25}] 19.7
    comb [expr {$m * 4.5}] 4 $m {0 2 4} [expr {$ytc - 0.25}]
}
riser -4.5 [expr {$ytc - 0.25}] 33.8
riser 5.46 [expr {$ytc - 0.25}] 33.8
fingers MCPA $pfet p 4 2 0.0 [expr {$ytc - 4.0}] 1
comb 0.0 2 1 {1} [expr {$ytc - 3.75}]
riser 0.0 [expr {$ytc - 3.75}] 18.7
comb 0.0 2 1 {0 2} [expr {$ytc - 0.25}]
riser 0.0 [expr {$ytc - 0.25}] 32.8
set yg [pad_y p 10.5 [expr {$ytc - 10.5}] top]
hwire m1 -7.5 5.385 $yg 0.23
via12 -7.5 $yg
hwire m3 -$xport -7.5 $yg 0.4

# buses to the array and the gate track
hwire m3 -12.2 12.8 32.8 0.4
hwire m3 -22.0 22.8 33.8 0.6
hwire m3 -$xport -20.8 34.8 0.4

# source array in its well, resistors in their own ring above it
lassign [source_array p 41.9 1 7.0 33.8 32.8 34.8 $ringpx] yRp yfarp
set ringp_top [expr {41.9 + [unit_go p] + 3.5}]
ring n -$ringpx $ringp_bot $ringpx $ringp_top
rect nwell [expr {-$ringpx - 0.385}] [expr {$ringp_bot - 0.385}] [expr {$ringpx + 0.385}] [expr {$ringp_top + 0.385}]
set ringr_bot [expr {41.9 + [unit_go p] + 5.0}]
set ringr_top [expr {$yfarp + 2.3}]
ring p -$ringx $ringr_bot $ringx $ringr_top

# ---------------------------------------------------------------- band
# R_sum on each side, lying across the tp/tn and sump/sumn tracks
foreach m {-1 1} side {P N} {
    device RSUM$side sky130_fd_pr__res_high_po_5p73 {w 5 l 1.5 guard 0 wmin 0.35 wmax 0} [expr {$m * 16.0}] 0.0 90
    via12 [expr {$m * 18.3}] $ytp
    via12 [expr {$m * 13.7}] $ysum
}
# the switch risers meet the tp and tn tracks closer than the metal2 spacing, so join them
hwire m2 -5.7 -4.8 $ytp 0.4
hwire m2 4.8 5.7 $ytp 0.4

# ---------------------------------------------------------------- Q-enhancement pair
# Q row: MQ1 (A) and MQ2 (B) in units of four fingers, A B B A B A A B between two
# dummies, so each device's centroid is the row's centre and the row maps onto itself
# with A and B swapped about the axis. The dump row below repeats the pattern with
# MDU1 and MDU2. Drains meet on the tp and tn tracks between the rows.

set ringq_top $ringn_bot
set ringq_bot -116.0
set yq -95.7
set yd -105.3
set pattern {dummy a b b a b a a b dummy}
proc unit_x {k} { return [expr {($k - 4.5) * 3.2}] }

# tracks
set ytail -82.5
set yqs(a) -85.3
set yqs(b) -86.3
set yqg(a) -87.5
set yqg(b) -88.5
set yqd(a) -97.0
set yqd(b) -98.0
set yib -106.6
set yds(a) -110.6
set yds(b) -111.6
set ydump -114.0

for {set k 0} {$k < 10} {incr k} {
    set x [unit_x $k]
    set p [lindex $pattern $k]
    fingers QA$k $nlvt n 6 4 $x $yq 1
    fingers QD$k $nlvt n 6 4 $x $yd 1
    if {$p eq "dummy"} {
        # sources, drains and gates of both dummies to the ring
        set edge [expr {$x < 0 ? -$ringx : $ringx}]
        foreach ybot [list $yq $yd] {
            set ymid [expr {$ybot + 3.0}]
            comb $x 4 1 {0 1 2 3 4} $ymid
            if {$x < 0} {
                hwire m2 $edge [expr {$x + 1.61}] $ymid 0.32
            } else {
                hwire m2 [expr {$x - 1.12}] $edge $ymid 0.32
            }
            via1 $edge $ymid
            set yg [pad_y n 6 $ybot top]
            hwire m1 [expr {$x + 0.8}] [expr {$x + 1.61}] $yg 0.23
            via1 [expr {$x + 1.45}] $yg
            vwire m2 [expr {$x + 1.45}] $yg $ymid 0.32
        }
        continue
    }
    # Q row: sources up to qs, gates up to qg, drains down to tp or tn
    comb $x 4 1 {0 2 4} [expr {$yq + 5.75}]
    riser $x [expr {$yq + 5.75}] $yqs($p)
    set yg [pad_y n 6 $yq top]
    hwire m1 [expr {$x + 0.8}] [expr {$x + 1.61}] $yg 0.23
    via1 [expr {$x + 1.45}] $yg
    riser [expr {$x + 1.45}] $yg $yqg($p)
    comb $x 4 1 {1 3} [expr {$yq + 0.25}]
    riser [expr {$x - 0.48}] [expr {$yq + 0.25}] $yqd($p)
    # dump row: drains up to tp or tn, sources down to ds, gates to ibias
    comb $x 4 1 {1 3} [expr {$yd + 5.75}]
    riser [expr {$x - 0.48}] [expr {$yd + 5.75}] $yqd($p)
    comb $x 4 1 {0 2 4} [expr {$yd + 0.25}]
    riser $x [expr {$yd + 0.25}] $yds($p)
    set yg [pad_y n 6 $yd bottom]
    via1 [expr {$x + 1.45}] $yg
    riser [expr {$x + 1.45}] $yg $yib
}
set yg [pad_y n 6 $yd bottom]
hwire m1 [expr {[unit_x 1] - 0.865}] [expr {[unit_x 8] + 1.61}] $yg 0.23
tapstrip p [expr {0.205 - $ringx}] -97.805 [expr {$ringx - 0.205}] -97.395 0

# source and dump resistors, two on each side of the axis
foreach m {-1 1} side {1 2} p {a b} {
    set x [expr {$m * 6.5}]
    device RQ$side sky130_fd_pr__res_high_po_5p73 {w 10 l 1 guard 0 wmin 0.35 wmax 0} $x -84.0
    via12 $x $ytail
    via12 $x $yqs($p)
    device RDU$side sky130_fd_pr__res_high_po_5p73 {w 10 l 1 guard 0 wmin 0.35 wmax 0} $x -112.5
    via12 $x $yds($p)
    via12 $x $ydump
}

hwire m3 -$xport 11.5 $ytail 0.4
hwire m3 [expr {[unit_x 1] - 0.2}] [expr {[unit_x 7] + 0.2}] $yqs(a) 0.4
hwire m3 [expr {[unit_x 2] - 0.2}] [expr {[unit_x 8] + 0.2}] $yqs(b) 0.4
hwire m3 -31.9 [expr {[unit_x 7] - 0.2}] $yqd(a) 0.6
hwire m3 [expr {[unit_x 2] - 0.8}] 31.9 $yqd(b) 0.6
hwire m3 -$xport [expr {[unit_x 8] + 1.65}] $yib 0.4
hwire m3 [expr {[unit_x 1] + 1.25}] 36.0 $yqg(a) 0.4
hwire m3 -36.0 [expr {[unit_x 8] + 1.65}] $yqg(b) 0.4
hwire m3 [expr {[unit_x 1] - 0.2}] [expr {[unit_x 7] + 0.2}] $yds(a) 0.4
hwire m3 [expr {[unit_x 2] - 0.2}] [expr {[unit_x 8] + 0.2}] $yds(b) 0.4
hwire m3 -11.5 $xport $ydump 0.4

ring p -$ringx $ringq_bot $ringx $ringq_top

# gate coupling capacitors, bottom plates (qg) facing the pair
device CQ2 sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} -50.5 -97.0 h
device CQ1 sky130_fd_pr__cap_mim_m3_1 {w 30 l 30} 50.5 -97.0

# tank lines from the band down to the pair, and to the top plates
set xtank 31.4
foreach m {-1 1} y2 [list $yqd(a) $yqd(b)] {
    set x [expr {$m * $xtank}]
    vwire m4 $x [expr {$y2 - 0.5}] [expr {$ytp + 0.5}] 1.0
    via3 $x $ytp
    via3 $x $y2
    rect m4 [expr {$m * 30.9}] -99.0 [expr {$m * 35.5}] -95.0
}

# ---------------------------------------------------------------- gate resistors and power-up switches
# RQB snakes lie under the pair; each ends at its capacitor's bottom plate and at ibias.
set yrqb -122.0
set yhi [expr {$yrqb + 3.32}]
set yhl [expr {$yrqb - 3.32}]
# The snakes are flattened in place: left as cells, Magic writes an RPM layer for the
# top cell that disagrees with the snake's own along one of them ("CIF error").
foreach m {-1 1} side {2 1} {
    device RQB$side sky130_fd_pr__res_high_po_0p35 {w 0.35 l 33.68 guard 0 nx 9 snake 1} [expr {$m * 22.0}] $yrqb 90
    select cell RQB$side
    flatten -doinplace
    select clear
}
# heads: generator leaves them without metal
foreach {x y} [list -37.76 $yhi -6.24 $yhl 6.24 $yhi 37.76 $yhl] {
    rect mcon [expr {$x - 0.9}] [expr {$y - 0.085}] [expr {$x + 0.9}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.96}] [expr {$y - 0.145}] [expr {$x + 0.96}] [expr {$y + 0.145}]
    via1 $x $y
}
set yqgb -127.0
set yibb -127.8
foreach m {-1 1} yh [list $yhi $yhl] {
    # qg: plate to snake to switches
    set x [expr {$m * 37.76}]
    vwire m3 $x $yqgb -112.2 0.6
    via2 $x $yh
    hwire m3 $x [expr {$m * 3.7}] $yqgb 0.4
    # ibias: pair track to snake and switches
    set x [expr {$m * 5.5}]
    vwire m2 $x $yib $yibb 0.32
    via2 $x $yib
    via2 $x $yibb
}
hwire m2 -6.24 -5.5 $yhl 0.32
hwire m2 5.5 6.24 $yhi 0.32
hwire m3 -5.7 5.7 $yibb 0.4

# switches: MNU in a tap ring, MPU in a well under it; both four times the first width, because
# at ss_1v71_m40 the 2 um PMOS alone carried the pair's gates, which then trailed ibias_q by 60 ns
set ymn -132.5
set ymp -143.7
foreach m {-1 1} side {2 1} {
    set x [expr {$m * 2.5}]
    device MNU$side $nfet {w 4 l 0.15 nf 1 guard 0} $x $ymn
    device MPU$side $pfet {w 8 l 0.15 nf 1 guard 0} $x $ymp
    foreach y [list $ymn $ymp] {
        # outer strip qg, inner strip ibias
        rect m1 [expr {$m * 3.86}] [expr {$y - 0.1}] [expr {$m * 2.605}] [expr {$y + 0.1}]
        via1 [expr {$m * 3.7}] $y
        rect m1 [expr {$m * 2.395}] [expr {$y - 0.1}] [expr {$m * 1.14}] [expr {$y + 0.1}]
        via1 [expr {$m * 1.3}] $y
        hwire m2 [expr {$m * 1.3}] 0.0 $y 0.32
    }
    vwire m2 [expr {$m * 3.7}] $ymp $yqgb 0.32
    via2 [expr {$m * 3.7}] $yqgb
}
vwire m2 0.0 $ymp $yibb 0.32
via2 0.0 $yibb
foreach y [list [expr {$ymn + 2.275}] [expr {$ymn - 2.275}] [expr {$ymp + 4.32}] [expr {$ymp - 4.32}]] {
    hwire m1 -2.645 2.645 $y 0.23
}
# pu and pub out to the left
hwire m1 -5.0 -2.5 [expr {$ymn + 2.275}] 0.23
via12 -5.0 [expr {$ymn + 2.275}]
hwire m3 -$xport -5.0 [expr {$ymn + 2.275}] 0.4
hwire m1 -5.0 -2.5 [expr {$ymp + 4.32}] 0.23
via12 -5.0 [expr {$ymp + 4.32}]
hwire m3 -$xport -5.0 [expr {$ymp + 4.32}] 0.4

ring p -6.0 -136.4 6.0 -128.6
ring n -6.0 -149.8 6.0 -137.6
rect nwell -6.385 -150.185 6.385 -137.215
vwire m1 0.0 -128.6 $ringq_bot 0.5

# ---------------------------------------------------------------- supplies
# vdd in metal4 over the ring sides at x = 28, vss in metal4 just outside it
set xvdd 28.0
set xvss 29.6
set ytop [expr {$ringr_top + 0.5}]
foreach m {-1 1} {
    vwire m4 [expr {$m * $xvss}] -138.5 $ytop 1.0
    foreach y {-110.0 -104.0 -92.0 -75.0 -60.0 -40.0 -8.0 60.0 75.0 90.0} {
        via12 [expr {$m * $ringx}] $y
        hwire m3 [expr {$m * $ringx}] [expr {$m * $xvss}] $y 0.4
        via3 [expr {$m * $xvss}] $y
    }
    vwire m4 [expr {$m * $xvdd}] -150.3 $ytop 1.0
    foreach y {10.0 26.0 45.0} {
        via12 [expr {$m * $ringpx}] $y
        hwire m3 [expr {$m * $ringpx}] [expr {$m * $xvdd}] $y 0.4
        via3 [expr {$m * $xvdd}] $y
    }
    via1 [expr {$m * 26.0}] $yfarp
    hwire m2 [expr {$m * 26.0}] [expr {$m * $xvdd}] $yfarp 0.32
    via23 [expr {$m * $xvdd}] $yfarp
    via123 [expr {$m * 3.0}] -149.8
}
hwire m4 -28.5 28.5 -149.8 1.0

# ibias decoupling under CQ2: top plate to ibias, bottom plate to vss
device CDV sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} -53.0 -126.0 h
hwire m3 -33.25 -33.0 $yib 0.4
via3 -33.0 $yib
vwire m4 -33.0 -120.5 $yib 1.0
hwire m4 -43.0 -33.0 -120.0 1.0
vwire m4 -63.67 -138.5 -135.0 0.48
hwire m4 -63.91 -29.1 -138.0 1.0

# ---------------------------------------------------------------- ports
set ports {
    tp   m4 -31.4 -40.0
    tn   m4 31.4 -40.0
    sump m3 -33.0 -0.9
    sumn m3 33.0 -0.9
    vgn  m3 -33.0 -25.5
    vgp  m3 -33.0 34.8
    vcn  m3 -33.0 -22.475
    vcp  m3 -33.0 31.72
    dn   m3 33.0 -13.575
    dnb  m3 -33.0 -13.575
    dp   m3 -33.0 17.62
    dpb  m3 33.0 17.62
    tail m3 -33.0 -82.5
    dump m3 33.0 -114.0
    pu   m3 -33.0 -130.225
    pub  m3 -33.0 -139.38
    ibias m3 -33.0 -106.6
    vdd  m4 -28.0 80.0
    vss  m4 -29.6 -50.0
}
set index 1
foreach {name layer x y} $ports {
    set x1 [expr {$x > 0 ? $x - 0.3 : $x}]
    box values [grid $x1] [grid [expr {$y - 0.1}]] [grid [expr {$x1 + 0.3}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
    incr index
}

# ---------------------------------------------------------------- output
select top cell
gds write $out/core.gds
quit -noprompt
