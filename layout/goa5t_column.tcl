# goa5t column layout

# Device sizes in um, read against xschem/goa5t_bitcell.sch and the
# column schematic written by scripts/gen_column.tcl
array set size {
    P_W 1.0   P_L 0.35
    N_W 1.0   N_L 0.15
    N3_W 2.0  N3_L 0.15
    MPS_W 2.0    MPS_L 0.15
    MPW_W 0.6    MPW_L 0.5
    MNA_W 1.0    MNA_L 0.15
    MNB_W 1.0    MNB_L 0.15
    MCLAMP_W 2.0 MCLAMP_L 0.15
    MPCH_W 0.84  MPCH_L 0.15
    MEVAL_W 2.0  MEVAL_L 0.15
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out [expr {[info exists env(COLUMN_GDS)] ? $env(COLUMN_GDS) : "$root/build/layout/goa5t_column.gds"}]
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

cellname rename (UNNAMED) goa5t_column
snap internal

# Cell geometry from the size table
set Wp $size(P_W);  set Lp $size(P_L)
set Wn $size(N_W);  set Ln $size(N_L)
set W3 $size(N3_W); set L3 $size(N3_L)
set half3 [expr {$W3 / 2.0}]
set xc [expr {$half3 + 0.55}]

# x of the cell's vertical lines on metal2
set track(VDD) [expr {$xc - $half3 - 0.30}]
set track(WEB) [expr {$xc - 0.465}]
set track(BLB) $xc
set track(WE)  [expr {$xc + 0.465}]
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
        rect metal1 [expr {$mx - 0.145}] [expr {$npad - 0.03}] [expr {$mx + 0.145}] [expr {$vy + 0.16}]
        rect via1 [expr {$mx - 0.13}] [expr {$vy - 0.13}] [expr {$mx + 0.13}] [expr {$vy + 0.13}]
        rect metal2 [expr {$mx - 0.13}] [expr {$vy - 0.16}] [expr {$mx + 0.13}] [expr {$vy + 0.16}]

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
        set ve [expr {$go + $side * 0.35}]
        rect pdiff [expr {min($d0, $gi)}] $prow [expr {max($d0, $gi)}] $ptop
        rect pfet [expr {min($gi, $go)}] $prow [expr {max($gi, $go)}] $ptop
        rect pdiff [expr {min($go, $ve)}] $prow [expr {max($go, $ve)}] $ptop
        set qa [expr {$gi - $side * $gap}]
        set qb [expr {$qa - $side * $cut}]
        rect pdc [expr {min($qa, $qb)}] [expr {$prow + 0.06}] [expr {max($qa, $qb)}] [expr {$ptop - 0.06}]
        set va [expr {$go + $side * 0.12}]
        set vb [expr {$va + $side * $cut}]
        rect pdc [expr {min($va, $vb)}] [expr {$prow + 0.06}] [expr {max($va, $vb)}] [expr {$ptop - 0.06}]
        rect locali [expr {min($va, $vb)}] [expr {$prow - 0.02}] [expr {max($va, $vb)}] [expr {$height + 0.085}]
        rect mcon [expr {min($va, $vb)}] [expr {$height - 0.085}] [expr {max($va, $vb)}] [expr {$height + 0.085}]

        # gate contact above the row
        set ca [expr {$go - $side * 0.05}]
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
    set pe [expr {0.135 + $sd + $Lp + 0.35 + 0.18}]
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

# Vertical lines of the column on metal2
foreach net {VDD WEB BLB WE VSS} {
    rect metal2 [expr {$track($net) - 0.07}] -0.2 [expr {$track($net) + 0.07}] [expr {$top + 0.2}]
}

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
puts "column: wrote $out"
quit -noprompt
