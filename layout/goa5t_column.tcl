# goa5t column layout

# Device sizes in um, read against xschem/goa5t_bitcell.sch and the
# column schematic written by scripts/gen_column.tcl
array set size {
    P_W 3.0   P_L 0.29
    N_W 1.5   N_L 0.2
    N3_W 2.5  N3_L 0.15
    MPS_W 2.0    MPS_L 0.15
    MPW_W 1.8    MPW_L 0.5
    MNA_W 1.0    MNA_L 0.15
    MNB_W 1.0    MNB_L 0.15
    MCLAMP_W 4.0 MCLAMP_L 0.15
    MPCH_W 0.84  MPCH_L 0.15
    MEVAL_W 2.0  MEVAL_L 0.15
}

# Cell name, goa5t_column15 for the core's column 15
set topcell [expr {[info exists env(COLUMN_CELL)] ? $env(COLUMN_CELL) : "goa5t_column"}]
set root [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[info exists env(COLUMN_GDS)] ? $env(COLUMN_GDS) : "$root/build/layout/$topcell.gds"}]
file mkdir [file dirname $out]

# Layout rules used below (um)
set sd 0.29        ;# source and drain length, as the schematic's ad = 0.29 W
set cut 0.17
set gap 0.055      ;# contact to gate
set pcgap 0.19     ;# poly contact to n-diffusion, 0.235 to p-diffusion

# Row transform: each cell row is drawn in its own y, mirrored on odd rows
set rowbase 0.0
set rowflip 0

proc rect {layer x1 y1 x2 y2} {
    global rowbase rowflip
    if {$rowflip} {
        set ya [expr {$rowbase - $y2}]
        set yb [expr {$rowbase - $y1}]
    } else {
        set ya [expr {$rowbase + $y1}]
        set yb [expr {$rowbase + $y2}]
    }
    box values [format %.3fum $x1] [format %.3fum $ya] [format %.3fum $x2] [format %.3fum $yb]
    paint $layer
}

# Stack mcon, via1 and their pads on a point of local interconnect
proc via2m2 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via1only {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
cellname rename (UNNAMED) $topcell
snap internal

# Cell geometry from the size table
set Wp $size(P_W);  set Lp $size(P_L)
set Wn $size(N_W);  set Ln $size(N_L)
set W3 $size(N3_W); set L3 $size(N3_L)
set half3 [expr {$W3 / 2.0}]
set xc [expr {$half3 + 0.55}]

# x of the cell's vertical lines on metal2
set track(VDD) [expr {$xc - $half3 - 0.30}]
# WE and WEB sit 0.8 um either side of BLB to keep their coupling to BLB low
set track(WEB) [expr {$xc - 0.8}]
set track(BLB) $xc
set track(WE)  [expr {$xc + 0.8}]
set track(VSS) [expr {$xc + $half3 + 0.475}]

# y of each layer of the cell, BLB contact on y = 0 and VDD on y = height
set drain3 [expr {0.14 + $L3 + 0.285}]
set npad [expr {$drain3 + $pcgap}]
set nrow [expr {$npad + $cut + $pcgap}]
set prow [expr {$nrow + $Wn + 0.52}]
set ptop [expr {$prow + $Wp}]
set height [expr {$ptop + 0.72}]
set wlvia [expr {round((0.27 + $npad - 0.17) * 100.0) / 200.0}]

proc bitcell {} {
    global xc half3 W3 L3 Wn Ln Wp Lp sd cut gap pcgap track
    global drain3 npad nrow prow ptop height wlvia

    # N3 between BLB and X, gate WL
    set x1 [expr {$xc - $half3}]
    set x2 [expr {$xc + $half3}]
    rect ndiff $x1 -0.14 $x2 0.14
    rect nfetlvt $x1 0.14 $x2 [expr {0.14 + $L3}]
    rect ndiff $x1 [expr {0.14 + $L3}] $x2 $drain3
    rect ndc [expr {$x1 + 0.06}] -0.085 [expr {$x2 - 0.06}] 0.085
    rect locali [expr {$x1 - 0.02}] -0.085 [expr {$x2 + 0.02}] 0.085
    set xcut [expr {0.14 + $L3 + $gap}]
    rect ndc [expr {$x1 + 0.06}] $xcut [expr {$x2 - 0.06}] [expr {$xcut + $cut}]
    rect locali [expr {$x1 - 0.02}] $xcut [expr {$x2 + 0.02}] [expr {$xcut + $cut}]
    via2m2 $track(BLB) 0.0
    rect metal2 [expr {$track(BLB) - 0.14}] -0.185 [expr {$track(BLB) + 0.14}] 0.185
    rect via2 [expr {$track(BLB) - 0.14}] -0.14 [expr {$track(BLB) + 0.14}] 0.14

    # WL poly with its contact and metal1 strap
    set padx [expr {$x1 - $pcgap - $cut}]
    rect poly [expr {$padx - 0.08}] 0.14 [expr {$x2 + 0.13}] [expr {0.14 + $L3}]
    rect poly [expr {$padx - 0.08}] 0.125 [expr {$padx + $cut + 0.08}] 0.395
    rect pc $padx 0.175 [expr {$padx + $cut}] 0.345
    rect locali $padx 0.095 [expr {$padx + $cut}] [expr {$wlvia + 0.085}]
    rect mcon $padx [expr {$wlvia - 0.085}] [expr {$padx + $cut}] [expr {$wlvia + 0.085}]
    rect metal1 [expr {$padx - 0.06}] [expr {$wlvia - 0.115}] [expr {$track(VSS) + 0.2}] [expr {$wlvia + 0.115}]

    # Substrate tap on the BLB edge, shared with the mirrored row
    set tapx [expr {$x2 + 0.27}]
    rect psd $tapx -0.2 [expr {$tapx + 0.41}] 0.2
    rect psc [expr {$tapx + 0.12}] -0.085 [expr {$tapx + 0.29}] 0.085
    rect locali [expr {$tapx + 0.12}] -0.165 [expr {$tapx + 0.29}] 0.165
    via2m2 $track(VSS) 0.0

    # N2 (Q to X, gate WEB) and N1 (QB to X, gate WE), mirrored about xc
    set ntop [expr {$nrow + $Wn}]
    foreach side {-1 1} {
        set gi [expr {$xc + $side * 0.14}]
        set go [expr {$xc + $side * (0.14 + $Ln)}]
        set de [expr {$xc + $side * (0.14 + $Ln + $sd)}]
        rect ndiff [expr {min($gi, $go)}] $nrow [expr {max($gi, $go)}] $ntop
        rect nfetlvt [expr {min($gi, $go)}] $nrow [expr {max($gi, $go)}] $ntop
        rect ndiff [expr {min($go, $de)}] $nrow [expr {max($go, $de)}] $ntop
        set ca [expr {$go + $side * $gap}]
        set cb [expr {$ca + $side * $cut}]
        rect ndc [expr {min($ca, $cb)}] [expr {$nrow + 0.06}] [expr {max($ca, $cb)}] [expr {$ntop - 0.06}]
        rect locali [expr {min($ca, $cb) - 0.08}] [expr {$nrow + 0.06}] [expr {max($ca, $cb) + 0.08}] [expr {$ntop - 0.06}]

        # gate poly to a contact below the row
        set pa [expr {$xc + $side * 0.33}]
        set pb [expr {$xc + $side * 0.60}]
        rect poly [expr {min($gi, $go)}] [expr {$npad - 0.08}] [expr {max($gi, $go)}] [expr {$ntop + 0.13}]
        rect poly [expr {min($gi, $pb)}] [expr {$npad - 0.08}] [expr {max($gi, $pb)}] [expr {$npad + $cut + 0.08}]
        set c1 [expr {$xc + $side * 0.38}]
        set c2 [expr {$xc + $side * 0.55}]
        rect pc [expr {min($c1, $c2)}] $npad [expr {max($c1, $c2)}] [expr {$npad + $cut}]
        rect locali [expr {min($c1, $c2)}] [expr {$npad - 0.08}] [expr {max($c1, $c2)}] [expr {$npad + $cut + 0.08}]
        set mx [expr {($c1 + $c2) / 2.0}]
        rect mcon [expr {min($c1, $c2)}] $npad [expr {max($c1, $c2)}] [expr {$npad + $cut}]
        set vy [expr {$npad + $cut + 0.15}]
        set vx [expr {$side < 0 ? $track(WEB) : $track(WE)}]
        rect metal1 [expr {min($mx - 0.145, $vx - 0.16)}] [expr {$npad - 0.03}] [expr {max($mx + 0.145, $vx + 0.16)}] [expr {$vy + 0.16}]
        rect via1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$vx + 0.13}] [expr {$vy + 0.13}]
        rect metal2 [expr {$vx - 0.13}] [expr {$vy - 0.16}] [expr {$vx + 0.13}] [expr {$vy + 0.16}]

        # storage node from the N row up to the P row
        set sa [expr {min($ca, $cb)}]
        set sb [expr {max($ca, $cb)}]
        set pq [expr {$xc + $side * (0.135 + $sd - $gap)}]
        set pq2 [expr {$pq - $side * $cut}]
        rect locali $sa [expr {$ntop - 0.06}] $sb [expr {$prow + 0.06}]
        rect locali [expr {min($sa, $pq2)}] [expr {$ntop + 0.19}] [expr {max($sb, $pq2)}] [expr {$prow + 0.06}]
        rect locali [expr {min($pq, $pq2) - 0.08}] [expr {$prow + 0.06}] [expr {max($pq, $pq2) + 0.08}] [expr {$ptop - 0.06}]
    }

    # X contact between the drivers, tied down to N3
    rect ndiff [expr {$xc - 0.14}] $nrow [expr {$xc + 0.14}] $ntop
    rect ndc [expr {$xc - 0.085}] [expr {$nrow + 0.06}] [expr {$xc + 0.085}] [expr {$ntop - 0.06}]
    rect locali [expr {$xc - 0.085}] $xcut [expr {$xc + 0.085}] [expr {$ntop + 0.02}]

    # P1 (Q to VDD, gate QB) and P2 (QB to VDD, gate Q), mirrored about xc
    foreach side {-1 1} {
        set d0 [expr {$xc + $side * 0.135}]
        set gi [expr {$d0 + $side * $sd}]
        set go [expr {$gi + $side * $Lp}]
        set ve [expr {$xc + $side * (max(0.895, abs($go - $xc) + $gap) + $cut + 0.06)}]
        rect pdiff [expr {min($d0, $gi)}] $prow [expr {max($d0, $gi)}] $ptop
        rect pfet [expr {min($gi, $go)}] $prow [expr {max($gi, $go)}] $ptop
        rect pdiff [expr {min($go, $ve)}] $prow [expr {max($go, $ve)}] $ptop
        set qa [expr {$gi - $side * $gap}]
        set qb [expr {$qa - $side * $cut}]
        rect pdc [expr {min($qa, $qb)}] [expr {$prow + 0.06}] [expr {max($qa, $qb)}] [expr {$ptop - 0.06}]
        set va [expr {$xc + $side * max(0.895, abs($go - $xc) + $gap)}]
        set vb [expr {$va + $side * $cut}]
        rect pdc [expr {min($va, $vb)}] [expr {$prow + 0.06}] [expr {max($va, $vb)}] [expr {$ptop - 0.06}]
        rect locali [expr {min($va, $vb)}] [expr {$prow - 0.02}] [expr {max($va, $vb)}] [expr {$height + 0.085}]
        rect mcon [expr {min($va, $vb)}] [expr {$height - 0.085}] [expr {max($va, $vb)}] [expr {$height + 0.085}]

        # gate contact above the row
        set ca [expr {$xc + $side * 0.725}]
        set cb [expr {$ca - $side * $cut}]
        set cy [expr {$ptop + 0.235}]
        rect poly [expr {min($gi, $go)}] [expr {$prow - 0.13}] [expr {max($gi, $go)}] [expr {$cy + $cut + 0.08}]
        rect poly [expr {min($ca, $cb) - 0.05}] [expr {$cy - 0.08}] [expr {max($ca, $cb) + 0.05}] [expr {$cy + $cut + 0.08}]
        rect pc [expr {min($ca, $cb)}] $cy [expr {max($ca, $cb)}] [expr {$cy + $cut}]
        if {$side < 0} {
            # P1 gate to QB through metal1
            rect locali [expr {min($ca, $cb)}] [expr {$cy - 0.08}] [expr {max($ca, $cb)}] [expr {$cy + $cut + 0.08}]
            rect mcon [expr {min($ca, $cb)}] $cy [expr {max($ca, $cb)}] [expr {$cy + $cut}]
            set qbx [expr {$xc + 0.135 + $sd - $gap - $cut / 2.0}]
            set qby [expr {$ptop - 0.345}]
            rect metal1 [expr {min($ca, $cb) - 0.06}] [expr {$cy - 0.03}] [expr {$qbx + 0.115}] [expr {$cy + $cut + 0.03}]
            rect metal1 [expr {$qbx - 0.115}] [expr {$qby - 0.145}] [expr {$qbx + 0.115}] [expr {$cy + $cut + 0.03}]
            rect mcon [expr {$qbx - 0.085}] [expr {$qby - 0.085}] [expr {$qbx + 0.085}] [expr {$qby + 0.085}]
        } else {
            # P2 gate to Q through local interconnect
            set qx [expr {$xc - 0.135 - $sd + $gap}]
            rect locali $qx [expr {$ptop - 0.06}] [expr {$qx + $cut}] [expr {$cy + $cut}]
            rect locali $qx $cy [expr {max($ca, $cb)}] [expr {$cy + $cut}]
            rect locali [expr {min($ca, $cb)}] [expr {$cy - 0.08}] [expr {max($ca, $cb)}] [expr {$cy + $cut + 0.08}]
        }
    }

    # N-well, its tap and the VDD rail on the shared top edge
    set pe [expr {max(0.895, 0.135 + $sd + $Lp + $gap) + $cut + 0.06 + 0.18}]
    rect nwell [expr {$xc - $pe}] [expr {$prow - 0.18}] [expr {$xc + $pe}] [expr {$height + 0.2}]
    rect nsd [expr {$xc - 0.205}] [expr {$height - 0.2}] [expr {$xc + 0.205}] [expr {$height + 0.2}]
    rect nsc [expr {$xc - 0.085}] [expr {$height - 0.085}] [expr {$xc + 0.085}] [expr {$height + 0.085}]
    rect locali [expr {$xc - 0.165}] [expr {$height - 0.085}] [expr {$xc + 0.165}] [expr {$height + 0.085}]
    rect mcon [expr {$xc - 0.085}] [expr {$height - 0.085}] [expr {$xc + 0.085}] [expr {$height + 0.085}]
    rect metal1 [expr {$track(VDD) - 0.16}] [expr {$height - 0.145}] [expr {$track(VSS) + 0.2}] [expr {$height + 0.145}]
    via1only $track(VDD) $height
}

# Draw the 16 rows, WL0 at the bottom
for {set r 0} {$r < 16} {incr r} {
    if {$r % 2} {
        set rowbase [expr {($r + 1) * $height}]
        set rowflip 1
    } else {
        set rowbase [expr {$r * $height}]
        set rowflip 0
    }
    bitcell
}
set rowbase 0.0
set rowflip 0
set top [expr {16 * $height}]

# Vertical lines of the column. BLB runs alone on metal3, away from the
# WE and WEB lines on metal2 that would otherwise double its capacitance.
foreach net {VDD WEB WE VSS} {
    rect metal2 [expr {$track($net) - 0.07}] -0.2 [expr {$track($net) + 0.07}] [expr {$top + 0.2}]
}
rect metal3 [expr {$track(BLB) - 0.165}] -0.2 [expr {$track(BLB) + 0.165}] [expr {$top + 0.2}]

# Vertical-gate device for the periphery: gate centred on x, drain and
# source strips left and right, gate contact below or above
proc vmos {fet diff contact x ybot w l padside} {
    global sd cut gap
    set ytop [expr {$ybot + $w}]
    set gl [expr {$x - $l / 2.0}]
    set gr [expr {$x + $l / 2.0}]
    rect $diff [expr {$gl - $sd}] $ybot $gl $ytop
    rect $fet $gl $ybot $gr $ytop
    rect $diff $gr $ybot [expr {$gr + $sd}] $ytop
    foreach {a b} [list [expr {$gl - $gap - $cut}] [expr {$gl - $gap}] [expr {$gr + $gap}] [expr {$gr + $gap + $cut}]] {
        rect $contact $a [expr {$ybot + 0.06}] $b [expr {$ytop - 0.06}]
        rect locali $a [expr {$ybot - 0.02}] $b [expr {$ytop + 0.02}]
    }
    if {$padside eq "below"} {
        set cy [expr {$ybot - 0.45}]
    } else {
        set cy [expr {$ytop + 0.28}]
    }
    rect poly $gl [expr {min($cy, $ybot - 0.13)}] $gr [expr {max($cy + $cut, $ytop + 0.13)}]
    rect poly [expr {min($gl, $x - 0.135)}] [expr {$cy - 0.08}] [expr {max($gr, $x + 0.135)}] [expr {$cy + $cut + 0.08}]
    rect pc [expr {$x - 0.085}] $cy [expr {$x + 0.085}] [expr {$cy + $cut}]
    rect locali [expr {$x - 0.085}] [expr {$cy - 0.08}] [expr {$x + 0.085}] [expr {$cy + $cut + 0.08}]
    rect mcon [expr {$x - 0.085}] $cy [expr {$x + 0.085}] [expr {$cy + $cut}]
    return [list [expr {$gl - $gap - $cut / 2.0}] [expr {$gr + $gap + $cut / 2.0}] [expr {$cy + $cut / 2.0}]]
}

# Join a contact strip at x to metal1 at y
proc tap1 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Metal1 run from x1 to x2 at y, wide enough for vias and contacts at its ends
proc run1 {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

proc via1at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Periphery tracks below the array. WE steps in to make room for WRITE1B.
set track(RDB) [expr {$xc - 0.9}]
set arrayWE $track(WE)
set track(WE) [expr {$xc + 0.465}]
set track(W1B) [expr {$xc + 0.9}]
set track(BL) $track(BLB)

# BLB clamp, gate RDB
set ybot [expr {-0.7 - $size(MCLAMP_W)}]
lassign [vmos nfet ndiff ndc $track(RDB) $ybot $size(MCLAMP_W) $size(MCLAMP_L) below] left right pad
via1at $track(RDB) $pad
rect metal1 [expr {$track(RDB) - 0.16}] [expr {$pad - 0.13}] [expr {$track(RDB) + 0.16}] [expr {$pad + 0.13}]
tap1 $right -1.2
run1 $right $track(BLB) -1.2
via1at $track(BLB) -1.2
tap1 $left [expr {$ybot + 0.5}]
run1 $left $track(VSS) [expr {$ybot + 0.5}]
via1at $track(VSS) [expr {$ybot + 0.5}]
set clampbot $ybot

# Shared inverter, lvt NMOS gated by BLB
set ytop [expr {$clampbot - 0.9}]
set ybot [expr {$ytop - $size(MEVAL_W)}]
lassign [vmos nfetlvt ndiff ndc $track(BLB) $ybot $size(MEVAL_W) $size(MEVAL_L) above] left right pad
via1at $track(BLB) $pad
rect metal1 [expr {$track(BLB) - 0.16}] [expr {$pad - 0.13}] [expr {$track(BLB) + 0.16}] [expr {$pad + 0.13}]
set blbend $pad
tap1 $left [expr {$ytop - 0.4}]
run1 $left $track(VSS) [expr {$ytop - 0.4}]
via1at $track(VSS) [expr {$ytop - 0.4}]
set blstart [expr {$ybot + 0.4}]
tap1 $right $blstart
run1 $right $track(BL) $blstart
via1at $track(BL) $blstart

# WE pull-down stack, MNB (gate RDB) below MNA (gate WRITE1B)
set ytop [expr {$ybot - 0.9}]
set ybot [expr {$ytop - $size(MNA_W)}]
lassign [vmos nfet ndiff ndc $track(RDB) $ybot $size(MNB_W) $size(MNB_L) below] vssx pdx padb
via1at $track(RDB) $padb
rect metal1 [expr {$track(RDB) - 0.16}] [expr {$padb - 0.13}] [expr {$track(RDB) + 0.16}] [expr {$padb + 0.13}]
set xa [expr {$track(RDB) + $size(MNB_L) / 2.0 + $sd + $size(MNA_L) / 2.0}]
lassign [vmos nfet ndiff ndc $xa $ybot $size(MNA_W) $size(MNA_L) above] unused wex pada
run1 $xa $track(W1B) $pada
via1at $track(W1B) $pada
set w1bend $pada
tap1 $wex [expr {$ytop - 0.22}]
run1 $wex $track(WE) [expr {$ytop - 0.22}]
via1at $track(WE) [expr {$ytop - 0.22}]
tap1 $vssx [expr {$ybot + 0.2}]
run1 $vssx $track(VSS) [expr {$ybot + 0.2}]
via1at $track(VSS) [expr {$ybot + 0.2}]

# Substrate tap of the periphery
set ytap [expr {$ybot - 0.95}]
rect psd 0.3 [expr {$ytap - 0.15}] [expr {$track(VSS) + 0.2}] [expr {$ytap + 0.15}]
rect psc 0.42 [expr {$ytap - 0.085}] [expr {$track(VSS) + 0.08}] [expr {$ytap + 0.085}]
rect locali 0.34 [expr {$ytap - 0.085}] [expr {$track(VSS) + 0.16}] [expr {$ytap + 0.085}]
tap1 $track(VSS) $ytap
run1 $track(VSS) $track(VSS) $ytap
via1at $track(VSS) $ytap

# BL precharge, gate PCH_B
set nwtop [expr {$ytap - 0.45}]
set ytop [expr {$nwtop - 0.2}]
set ybot [expr {$ytop - $size(MPCH_W)}]
set xpch [expr {$track(RDB) + 0.5}]
lassign [vmos pfet pdiff pdc $xpch $ybot $size(MPCH_W) $size(MPCH_L) below] left right pchpad
rect metal1 [expr {$xpch - 0.145}] [expr {$pchpad - 0.15}] [expr {$xpch + 0.145}] [expr {$pchpad + 0.15}]
tap1 $left [expr {$ytop - 0.145}]
run1 $left $track(VDD) [expr {$ytop - 0.145}]
via1at $track(VDD) [expr {$ytop - 0.145}]
set blend [expr {$ybot + 0.145}]
tap1 $right $blend
run1 $right $track(BL) $blend
via1at $track(BL) $blend

# WE pull-ups: weak MPW (gate RDB) and strong MPS (gate WRITE1B)
set ytop [expr {$pchpad - 0.75}]
set ybot [expr {$ytop - $size(MPW_W)}]
lassign [vmos pfet pdiff pdc $track(RDB) $ybot $size(MPW_W) $size(MPW_L) below] vddw wew padw
via1at $track(RDB) $padw
rect metal1 [expr {$track(RDB) - 0.16}] [expr {$padw - 0.13}] [expr {$track(RDB) + 0.16}] [expr {$padw + 0.13}]
set ybots [expr {$ytop - $size(MPS_W)}]
lassign [vmos pfet pdiff pdc $track(W1B) $ybots $size(MPS_W) $size(MPS_L) below] wes vdds pads
via1at $track(W1B) $pads
rect metal1 [expr {$track(W1B) - 0.16}] [expr {$pads - 0.13}] [expr {$track(W1B) + 0.16}] [expr {$pads + 0.13}]
# Cross MPW's channel with the VDD run just above its gate pad, and with the
# WE run above that. Below MPW, the VDD run would meet the gate pad of MPS
# once MPW is wider than 0.6 um. Keep MPW no wider than MPS: Magic's DRC is
# clean with MPW at 2.0 um and finds 9 errors at 2.2 um.
set yvdd [expr {$ybot + 0.1}]
set yweup [expr {$yvdd + 0.4}]
tap1 $wew $yweup
tap1 $wes $yweup
run1 $wew $wes $yweup
via1at $track(WE) $yweup
tap1 $vddw $yvdd
tap1 $vdds $yvdd
run1 [expr {min($vddw - 0.01, $track(VDD))}] $vdds $yvdd
via1at $track(VDD) $yvdd
set weend $yweup

# Standard cells: RD inverter, WRITE1B NAND, WEB AND with inverted DIN.
# Their pins line up with the tracks when the row starts at sx.
set sx [expr {$xc - 1.55}]
set srow [expr {$pads - 0.115 - 0.14 - 2.96 - 0.05}]
set srow [expr {round($srow * 200.0) / 200.0}]
rect nwell -0.1 [expr {$srow + 2.5}] [expr {$track(VSS) + 0.3}] $nwtop
foreach {cell x} {inv_1 0 tapvpwrvgnd_1 1.38 nand2_1 1.84 and2b_1 3.22} {
    box values 0um 0um 0um 0um
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [format %.3fum [expr {$sx + $x}]] [format %.3fum $srow]
}
rect metal1 [expr {min($track(VDD) - 0.16, $sx)}] [expr {$srow + 2.48}] [expr {max($track(VDD) + 0.16, $sx + 5.98)}] [expr {$srow + 2.96}]
rect metal1 [expr {min($track(VSS) - 0.16, $sx)}] [expr {$srow - 0.24}] [expr {max($track(VSS) + 0.16, $sx + 5.98)}] [expr {$srow + 0.24}]
via1at $track(VDD) [expr {$srow + 2.72}]
via1at $track(VSS) $srow

# RD in, RDB out
rect mcon [expr {$sx + 0.4}] [expr {$srow + 1.11}] [expr {$sx + 0.57}] [expr {$srow + 1.28}]
rect metal1 [expr {$sx + 0.34}] [expr {$srow + 1.045}] [expr {$sx + 0.63}] [expr {$srow + 1.345}]
set rdpin [list [expr {$sx + 0.34}] [expr {$srow + 1.045}] [expr {$sx + 0.63}] [expr {$srow + 1.345}]]
rect mcon [expr {$sx + 0.8}] [expr {$srow + 1.915}] [expr {$sx + 0.97}] [expr {$srow + 2.085}]
rect metal1 [expr {$track(RDB) - 0.16}] [expr {$srow + 1.855}] [expr {$sx + 1.03}] [expr {$srow + 2.145}]
via1at $track(RDB) [expr {$srow + 2.0}]
set rdbend [expr {$srow + 2.0}]

# DIN from the NAND's B to the AND's A_N
rect mcon [expr {$sx + 2.015}] [expr {$srow + 1.105}] [expr {$sx + 2.185}] [expr {$srow + 1.275}]
rect metal1 [expr {$sx + 1.985}] [expr {$srow + 0.45}] [expr {$sx + 2.215}] [expr {$srow + 1.335}]
rect metal1 [expr {$sx + 1.985}] [expr {$srow + 0.45}] [expr {$sx + 3.63}] [expr {$srow + 0.68}]
rect mcon [expr {$sx + 3.43}] [expr {$srow + 0.815}] [expr {$sx + 3.6}] [expr {$srow + 0.985}]
rect metal1 [expr {$sx + 3.4}] [expr {$srow + 0.45}] [expr {$sx + 3.63}] [expr {$srow + 1.045}]
set dinpin [list [expr {$sx + 1.985}] [expr {$srow + 0.45}] [expr {$sx + 3.63}] [expr {$srow + 0.68}]]

# WR from the NAND's A to the AND's B
rect mcon [expr {$sx + 2.865}] [expr {$srow + 1.115}] [expr {$sx + 3.035}] [expr {$srow + 1.285}]
rect metal1 [expr {$sx + 2.835}] [expr {$srow + 1.055}] [expr {$sx + 3.065}] [expr {$srow + 1.93}]
rect metal1 [expr {$sx + 2.835}] [expr {$srow + 1.67}] [expr {$sx + 5.1}] [expr {$srow + 1.93}]
rect mcon [expr {$sx + 4.865}] [expr {$srow + 1.715}] [expr {$sx + 5.035}] [expr {$srow + 1.885}]
set wrpin [list [expr {$sx + 2.835}] [expr {$srow + 1.67}] [expr {$sx + 5.1}] [expr {$srow + 1.93}]]

# WRITE1B up to the write driver
rect mcon [expr {$sx + 2.375}] [expr {$srow + 2.115}] [expr {$sx + 2.545}] [expr {$srow + 2.285}]
rect metal1 [expr {$track(W1B) - 0.16}] [expr {$srow + 2.07}] [expr {$track(W1B) + 0.16}] [expr {$srow + 2.33}]
via1at $track(W1B) [expr {$srow + 2.2}]
set w1bstart [expr {$srow + 2.2}]

# WEB from the AND up the right side and over to its track
set xweb [expr {$sx + 5.72}]
rect mcon [expr {$xweb - 0.085}] [expr {$srow + 2.115}] [expr {$xweb + 0.085}] [expr {$srow + 2.285}]
rect metal1 [expr {$xweb - 0.16}] [expr {$srow + 2.07}] [expr {$xweb + 0.16}] [expr {$srow + 2.33}]
via1at $xweb [expr {$srow + 2.2}]
run1 $track(WEB) $xweb -0.45
via1at $track(WEB) -0.45
via1at $xweb -0.45
rect metal2 [expr {$xweb - 0.07}] [expr {$srow + 2.2}] [expr {$xweb + 0.07}] -0.45

# Periphery tracks on metal2
proc track2 {x y1 y2} {
    rect metal2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
}
track2 $track(VDD) 0 [expr {$srow + 2.72}]
track2 $track(VSS) 0 $srow
track2 $track(WEB) 0 -0.45
track2 $track(BLB) 0 $blbend
track2 $track(BL) $blstart $blend
track2 $arrayWE 0 -0.35
rect metal2 [expr {$track(WE) - 0.07}] -0.49 [expr {$arrayWE + 0.07}] -0.35
track2 $track(WE) -0.35 $weend
track2 $track(RDB) $rdbend [expr {$clampbot - 0.45 + 0.085}]
track2 $track(W1B) $w1bstart $w1bend

# Port labels on metal
proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
for {set r 0} {$r < 16} {incr r} {
    if {$r % 2} {
        set y [expr {($r + 1) * $height - $wlvia}]
    } else {
        set y [expr {$r * $height + $wlvia}]
    }
    pin WL$r metal1 0.2 [expr {$y - 0.05}] 0.3 [expr {$y + 0.05}]
}
set track(WE) $arrayWE
pin BLB metal3 [expr {$track(BLB) - 0.1}] [expr {$top - 0.3}] [expr {$track(BLB) + 0.1}] [expr {$top - 0.1}]
foreach net {VDD WEB WE VSS} {
    pin $net metal2 [expr {$track($net) - 0.07}] [expr {$top - 0.3}] [expr {$track($net) + 0.07}] [expr {$top - 0.1}]
}
pin BL metal2 [expr {$track(BL) - 0.07}] [expr {$blend + 0.3}] [expr {$track(BL) + 0.07}] [expr {$blend + 0.5}]
pin PCH_B metal1 [expr {$xpch - 0.1}] [expr {$pchpad - 0.05}] [expr {$xpch + 0.1}] [expr {$pchpad + 0.05}]
pin RD metal1 {*}$rdpin
pin DIN metal1 {*}$dinpin
pin WR metal1 {*}$wrpin

select top cell
puts "column: cell [format %.3f $height] um high, array [format %.3f $top] um"
drc style drc(full)
drc check
drc catchup
box values -10um -30um 20um 80um
puts "column: DRC [drc list count total] errors"
foreach {why boxes} [drc listall why] {
    puts "  $why"
    foreach b [lrange $boxes 0 3] { puts "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]" }
}

gds write $out
puts "column: wrote $topcell to $out"
quit -noprompt
