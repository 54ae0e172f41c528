# ============================================================================
# ring_div.tcl   ring divider layout, drawn in Magic batch
# ============================================================================

# Coordinates are in um from each PCell's own origin. The pin and contact
# offsets below are those that the sky130A PCells draw for these sizes.
# The stages stand in three equal columns, PMOS above and NMOS below the
# loop tracks, with the mirrors in a fourth column on the left.

file mkdir build/layout
load ring_div -force
units microns
snap internal

source layout/procs.tcl

# Guard ring segment at (x, y) down or up to a metal1 rail edge
proc tie {x y rail} {
    rect mcon   {*}[at $x $y 0.3 0.085]
    rect metal1 [expr {$x - 0.36}] [expr {$y - 0.145}] [expr {$x + 0.36}] [expr {$y + 0.145}]
    rect metal1 [expr {$x - 0.36}] $y [expr {$x + 0.36}] $rail
}

# Stage columns, rows and loop tracks
set pitch 4.9
set xs    [list 0 $pitch [expr {2 * $pitch}]]
set xbias -3.4
set xm2   [expr {$xbias - 2.2}]
set xr1   -8.0
set ypsw  3.2
set ynsw  -2.5
set ygp   7.28
set ygn   -5.2
set yvdd  14.65
set yvss  -9.6
set track {n1 0.8 n2 0.0 ring -0.8}
set wm4   1.2  ;# width of M4, stage 1's own starving device; its drain edge stays put

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Stages: starving PMOS, switches with the node gate loads beside them,
# starving NMOS. Stage 3's starving devices are wider and keep the same
# drain edge, so only their far ends move.
foreach k {0 1 2} pst {M17 M18 M19} psw {M12 M13 M14} pc {M23 M24 M25} \
        nc {M20 M21 M22} nsw {M9 M10 M11} wp {4 4 5.5} {
    set x [lindex $xs $k]
    place $pst $x [expr {$ygp + $wp / 2 + 0.32}] sky130_fd_pr__pfet_01v8 w $wp l 0.25 nf 4
    place $psw $x $ypsw sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 topc 0 botc 1
    place $pc  [expr {$x + 2.4}] 2.5 sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf 1 topc 0 botc 1
    place $nc  [expr {$x + 2.4}] $ynsw sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 topc 1 botc 0
    place $nsw $x $ynsw sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 topc 1 botc 0
}
place M4 0 [expr {$ygn - 0.12 - $wm4 / 2}] sky130_fd_pr__nfet_01v8 w $wm4 l 0.25 nf 1 topc 1 botc 0
foreach k {1 2} nst {M5 M6} wn {2.25 2.5} {
    place $nst [lindex $xs $k] [expr {$ygn - $wn / 2 - 0.275}] sky130_fd_pr__nfet_01v8 w $wn l 0.25 nf 4
}

# Injection device under stage 1, its diode beside it
place M15 0.27 -15.1 sky130_fd_pr__nfet_01v8 w 8 l 0.15 nf 2
place M16 $xbias -13.0 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 topc 1 botc 0

# Mirror diodes beside the starving rows
place M3 $xbias [expr {$ygp + 2.14}] sky130_fd_pr__pfet_01v8 w 4 l 0.25 nf 1 topc 0 botc 1
place M1 $xbias [expr {$ygn - 1.12}] sky130_fd_pr__nfet_01v8 w 2 l 0.25 nf 1 topc 1 botc 0
place M2 $xm2   [expr {$ygn - 1.12}] sky130_fd_pr__nfet_01v8 w 2 l 0.25 nf 1 topc 1 botc 0

# Injection feed, kept below M15 and away from the ring nodes
place R1 $xr1 -8.875 sky130_fd_pr__res_high_po_0p35 w 0.35 l 19
place C1 0.27 -23.5  sky130_fd_pr__cap_mim_m3_1 w 5 l 5

# One well over every PMOS
rect nwell -4.6 0.28 13.6 14.2

# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

# Three tracks of one length on metal2, each spanning all columns
foreach {node y} $track {
    rect metal2 -0.2 [expr {$y - 0.14}] [expr {2 * $pitch + 1.31}] [expr {$y + 0.14}]
}

foreach k {0 1 2} input {ring n1 n2} output {n1 n2 ring} {
    set x [lindex $xs $k]

    # Input: both switch gates
    rect metal1 [expr {$x - 0.145}] -1.495 [expr {$x + 0.145}] 1.175
    via1 $x [dict get $track $input]

    # Output: both switch drains and the two gate loads
    rect metal1 [expr {$x + 1.0}]   -1.995 [expr {$x + 1.23}] 1.975
    rect metal1 [expr {$x + 0.105}]  1.745 [expr {$x + 2.63}] 1.975
    rect metal1 [expr {$x + 0.105}] -1.995 [expr {$x + 2.63}] -1.765
    via1 [expr {$x + 1.115}] [dict get $track $output]

    # Gate loads: source and drain onto their own rings
    foreach side {-1 1} {
        rect locali [expr {$x + 2.4 + 0.31 * $side}] 2.5 [expr {$x + 2.4 + 1.05 * $side}] 2.9
        rect locali [expr {$x + 2.4 + 0.31 * $side}] -2.7 [expr {$x + 2.4 + 1.05 * $side}] -2.3
    }

    # Rings joined in li down each column
    rect locali [expr {$x + 0.8}]  3.0  [expr {$x + 1.45}] 3.3
    rect locali [expr {$x + 0.8}] -3.2  [expr {$x + 1.45}] -2.9
    rect locali [expr {$x + 0.05}] 5.85 [expr {$x + 0.35}] 6.77
    rect locali [expr {$x + 0.05}] -4.7 [expr {$x + 0.35}] -4.1
}

# ----------------------------------------------------------------------------
# Starving devices
# ----------------------------------------------------------------------------

# vpbias and itune: one metal1 line each along the gate row
rect metal1 [expr {$xm2 - 0.3}] [expr {$ygp - 0.115}] [expr {2 * $pitch + 1.65}] [expr {$ygp + 0.115}]
rect metal1 -7.0 [expr {$ygn - 0.115}] [expr {2 * $pitch + 1.65}] [expr {$ygn + 0.115}]

foreach k {0 1 2} wp {4 4 5.5} {
    set x  [lindex $xs $k]
    set h  [expr {$wp / 2}]
    set yc [expr {$ygp + $h + 0.32}]

    # Gate pads alternate, so the top row is brought round the right side
    rect metal1 [expr {$x - 0.415}] [expr {$yc + $h + 0.205}] [expr {$x + 1.65}] [expr {$yc + $h + 0.435}]
    rect metal1 [expr {$x + 1.42}]  $ygp [expr {$x + 1.65}] [expr {$yc + $h + 0.435}]

    # ps: drains down to the switch source
    foreach dx {-0.54 0.54} {
        via1 [expr {$x + $dx}] 7.9
    }
    rect metal2 [expr {$x - 0.73}] 7.77 [expr {$x + 0.73}] 8.03
    rect metal2 [expr {$x - 0.41}] 5.1  [expr {$x - 0.03}] 8.03
    via1 [expr {$x - 0.22}] 5.1

    # vdd: sources to the rail and the ring
    set ys [expr {$yc + $h - 0.3}]
    foreach dx {-1.08 0 1.08} {
        via1 [expr {$x + $dx}] $ys
    }
    rect metal2 [expr {$x - 1.27}] [expr {$ys - 0.13}] [expr {$x + 1.27}] [expr {$ys + 0.13}]
    rect metal2 [expr {$x - 0.19}] $ys [expr {$x + 0.19}] $yvdd
    foreach side {-1 1} {
        rect locali [expr {$x + 1.0 * $side}] [expr {$yc - 0.2}] [expr {$x + 1.735 * $side}] [expr {$yc + 0.2}]
    }
}

# Stage 1: M4 alone, its drain also taking M15 from below
via1 0.27 -5.685
rect metal2 -0.41 -5.815 0.46 -5.555
rect metal2 -0.41 -5.815 -0.03 -3.4
via1 -0.22 -3.4
rect locali -0.925 -5.78 -0.185 -5.58
tie 0 [expr {-5.95 - $wm4}] $yvss

foreach k {1 2} wn {2.25 2.5} {
    set x  [lindex $xs $k]
    set h  [expr {$wn / 2}]
    set yc [expr {$ygn - $h - 0.275}]

    # Bottom gate pads round the right side to the itune line
    rect metal1 [expr {$x - 0.955}] [expr {$yc - $h - 0.39}] [expr {$x + 1.65}] [expr {$yc - $h - 0.16}]
    rect metal1 [expr {$x + 1.42}]  [expr {$yc - $h - 0.39}] [expr {$x + 1.65}] $ygn

    # ns: drains up to the switch source
    set yd [expr {$yc + $h - 0.25}]
    foreach dx {-0.54 0.54} {
        via1 [expr {$x + $dx}] $yd
    }
    rect metal2 [expr {$x - 0.73}] [expr {$yd - 0.13}] [expr {$x + 0.73}] [expr {$yd + 0.13}]
    rect metal2 [expr {$x - 0.41}] $yd [expr {$x - 0.03}] -3.4
    via1 [expr {$x - 0.22}] -3.4

    # vss: sources to the rail and the ring
    set ys [expr {$yc - $h + 0.25}]
    foreach dx {-1.08 0 1.08} {
        via1 [expr {$x + $dx}] $ys
    }
    rect metal2 [expr {$x - 1.27}] [expr {$ys - 0.13}] [expr {$x + 1.27}] [expr {$ys + 0.13}]
    rect metal2 [expr {$x - 0.19}] $yvss [expr {$x + 0.19}] $ys
    via1 $x $yvss
    foreach side {-1 1} {
        rect locali [expr {$x + 1.0 * $side}] [expr {$yc - 0.2}] [expr {$x + 1.735 * $side}] [expr {$yc + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Mirrors
# ----------------------------------------------------------------------------

# M3: diode onto the vpbias line, source to vdd
rect metal1 [expr {$xbias + 0.155}] [expr {$ygp - 0.1}] [expr {$xbias + 0.385}] [expr {$ygp + 0.6}]
via1 [expr {$xbias - 0.27}] [expr {$ygp + 2.14 + 1.9}]
rect metal2 [expr {$xbias - 0.46}] [expr {$ygp + 2.14 + 1.9}] [expr {$xbias - 0.08}] $yvdd
rect locali [expr {$xbias - 0.925}] [expr {$ygp + 2.0}] [expr {$xbias - 0.185}] [expr {$ygp + 2.4}]

# M1: diode onto the itune line. M2: drain up to vpbias.
rect metal1 [expr {$xbias + 0.155}] [expr {$ygn - 0.6}] [expr {$xbias + 0.385}] $ygn
via1 [expr {$xm2 + 0.27}] [expr {$ygn - 0.8}]
rect metal2 [expr {$xm2 + 0.08}] [expr {$ygn - 0.8}] [expr {$xm2 + 0.46}] $ygp
via1 [expr {$xm2 + 0.27}] $ygp
foreach x [list $xbias $xm2] {
    rect locali [expr {$x - 0.925}] [expr {$ygn - 1.4}] [expr {$x - 0.185}] [expr {$ygn - 1.0}]
    tie $x [expr {$ygn - 1.12 - 1.63}] $yvss
}

# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

# M15: both gate rows joined on the right, ginj along the bottom to R1
rect metal1 0.395 -10.94 1.3 -10.71
rect metal1 1.07  -19.49 1.3 -10.71
rect metal1 [expr {$xr1 - 0.125}] -19.49 1.7 -19.26
foreach side {-1 1} {
    rect locali [expr {0.27 + 0.46 * $side}] -15.3 [expr {0.27 + 1.195 * $side}] -14.9
}
tie 0.27 -10.315 $yvss

# ns1: M15 drain up to M4
via1 0.27 -12.1
rect metal2 0.08 -12.1 0.46 -5.685

# ginj: C1 bottom plate up to the gate row
rect metal3 1.3 -21.0 1.8 -19.125
via2 1.55 -19.375
via1 1.55 -19.375
rect metal1 1.07 -19.565 1.68 -19.185

# M16: diode, source to its ring, iinj over to the R1 head
rect metal1 [expr {$xbias - 0.145}] -10.995 [expr {$xbias + 0.385}] -10.765
rect metal1 [expr {$xbias + 0.155}] -11.3   [expr {$xbias + 0.385}] -10.765
rect locali [expr {$xbias - 0.925}] -13.2 [expr {$xbias - 0.185}] -12.8
tie $xbias -10.37 $yvss
via1 [expr {$xbias + 0.27}] -12.4
rect metal2 [expr {$xr1 - 0.19}] -12.53 [expr {$xbias + 0.46}] -12.27
rect metal2 [expr {$xr1 - 0.19}] -12.53 [expr {$xr1 + 0.19}] 1.62
via1 $xr1 1.62

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

rect metal2 -4.6 [expr {$yvdd - 0.25}] 12.0 [expr {$yvdd + 0.25}]
rect metal1 -7.45 [expr {$yvss - 0.25}] 12.0 [expr {$yvss + 0.25}]

# R1's own ring onto the vss rail
rect mcon [expr {$xr1 + 0.655}] [expr {$yvss - 0.2}] [expr {$xr1 + 0.825}] [expr {$yvss + 0.2}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

rect metal4 -0.73 -25.5 1.27 -23.5
pin inj   1 metal4 -0.73  -25.5  1.27  -23.5
pin itune 2 metal1 -7.0   -5.315 -6.5  -5.085
pin iinj  3 metal2 [expr {$xr1 - 0.19}] -2.0 [expr {$xr1 + 0.19}] -1.0
pin ring  4 metal2 10.4   -0.94  11.0  -0.66
pin vdd   5 metal2 11.0   14.4   12.0  14.9
pin vss   6 metal1 11.0   -9.85  12.0  -9.35

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "ring_div drc errors: [drc list count total]"

cd build/layout
writeall force ring_div {*}[cellname list children ring_div]
gds write ring_div.gds
quit -noprompt
