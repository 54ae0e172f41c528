# ============================================================================
# shm.tcl   subharmonic mixer layout, drawn in Magic batch
# ============================================================================

# Coordinates are in um from each PCell's own origin. The pin and contact
# offsets below are those that the sky130A PCells draw for these sizes.
# The cell is mirrored about x = 0, with rfp, lop and outn on the left.

file mkdir build/layout
load shm -force
units microns
snap internal

source layout/procs.tcl

# Mirror a placed MIM about its own centre
proc flip {instance} {
    select cell $instance
    sideways
    select clear
}

# Metal3 to metal4 contact with its pads
proc via3 {x y} {
    rect metal3 {*}[at $x $y 0.25 0.25]
    rect metal4 {*}[at $x $y 0.25 0.25]
    rect via3   {*}[at $x $y 0.16 0.16]
}

# Row centres
set ym 36.5
set y7 47.0
set y5 58.0
set yl 74.0
set yf 87.79

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Filter capacitors, two strips of ten fingers each, rings shared
foreach {instance y} {CF5a 4.13 CF5b 12.39 CF6a 20.65 CF6b 28.91} {
    place $instance 0 $y sky130_fd_pr__nfet_01v8 w 7 l 10 nf 10 topc 1 botc 0
}

# Tail source and its diode just above the filter strips
place MT 0     $ym sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 20 topc 1 botc 0
place MB 9.435 $ym sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf 1  topc 1 botc 0

# Doubler pair, ABBA halves between dummies
foreach {instance x} {D7a -5.95 D7b 5.95} {
    place $instance $x $y7 sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1
}
foreach {instance x} {M7a -3.87 M8a -1.29 M8b 1.29 M7b 3.87} {
    place $instance $x $y7 sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 3
}

# RF pair, ABBA halves between dummies
foreach {instance x} {D5a -7.44 D5b 7.44} {
    place $instance $x $y5 sky130_fd_pr__nfet_01v8 w 5 l 0.25 nf 1
}
foreach {instance x} {M5a -4.95 M6a -1.65 M6b 1.65 M5b 4.95} {
    place $instance $x $y5 sky130_fd_pr__nfet_01v8 w 5 l 0.25 nf 4
}

# Loads and filter resistors, ABAB halves in series
place RL 0 $yl sky130_fd_pr__res_high_po_1p41 w 1.41 l 15.5 nx 4
place RF 0 $yf sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.5  nx 4

# Input coupling and gate feeds, mirrored
place CC7 -22 49   sky130_fd_pr__cap_mim_m3_1 w 16 l 16
place CC8  22 49   sky130_fd_pr__cap_mim_m3_1 w 16 l 16
place CC5 -22 66.5 sky130_fd_pr__cap_mim_m3_1 w 15 l 15
place CC6  22 66.5 sky130_fd_pr__cap_mim_m3_1 w 15 l 15
place CS7 -42 46   sky130_fd_pr__cap_mim_m3_1 w 4.5 l 4.5
place CS8  42 46   sky130_fd_pr__cap_mim_m3_1 w 4.5 l 4.5
foreach instance {CC8 CC6 CS8} {
    flip $instance
}
place RS7 -11 47   sky130_fd_pr__res_high_po_0p69 w 0.69 l 3
place RS8  11 47   sky130_fd_pr__res_high_po_0p69 w 0.69 l 3
place RG7 -35 52.1 sky130_fd_pr__res_high_po_0p35 w 0.35 l 20
place RG8  35 52.1 sky130_fd_pr__res_high_po_0p35 w 0.35 l 20
place RG5 -38 76   sky130_fd_pr__res_high_po_1p41 w 1.41 l 32
place RG6  38 76   sky130_fd_pr__res_high_po_1p41 w 1.41 l 32

# Doubler bias divider
place RB1 48   72.5 sky130_fd_pr__res_high_po_0p35 w 0.35 l 40
place RB2 50.5 55.1 sky130_fd_pr__res_high_po_0p35 w 0.35 l 14

# CT, 40 x 40 um, over the filter strips and the tail source. The PCell
# stops at 30 um, so the plates and the contact are painted here.
rect metal3        -20.2   -1.7   20.2   38.7
rect metal4        -19.805 -1.305 19.805 38.305
rect mimcap        -20     -1.5   20     38.5
rect mimcapcontact -19.8   -1.3   19.8   38.3

# ----------------------------------------------------------------------------
# Filter capacitors and tail source
# ----------------------------------------------------------------------------

# vss: every source and drain strip onto a bar, bars to the side rails
foreach y {4.13 12.39 20.65 28.91} {
    rect metal2 -52.3 [expr {$y - 0.2}] 52.3 [expr {$y + 0.2}]
    for {set k 0} {$k <= 10} {incr k} {
        via1 [expr {-51.45 + 10.29 * $k}] $y
    }
}
rect metal2 -50.25 3.93  -49.75 46.45
rect metal2  49.75 3.93   50.25 46.45
rect metal2 -25.25 1.0   -24.75 [expr {$ym - 0.8}]

# Ring tie
rect mcon   -52.105 3.83 -51.935 4.43
rect metal1 -52.165 3.77 -51.875 4.49
via1 -52.02 4.13

# outn and outp: gate bars out to the side verticals
foreach {y side} {4.13 -1 12.39 -1 20.65 1 28.91 1} {
    set gate [expr {$y + 3.62}]
    rect metal1 [expr {$side < 0 ? -53.75 : -51.285}] [expr {$y + 3.505}] \
                [expr {$side < 0 ? 51.285 : 53.75}] [expr {$y + 3.735}]
    rect metal1 {*}[at [expr {53.5 * $side}] $gate 0.25 0.25]
    via1 [expr {53.5 * $side}] $gate
    via2 [expr {53.5 * $side}] $gate
}
rect metal3 -53.75 7.5   -53.25 86.75
rect metal3  53.25 24.02  53.75 86.75

# MT: sources on vss, drains on src, one gate bar with MB
rect metal2 -25.25 [expr {$ym - 1.2}] 10.1 [expr {$ym - 0.8}]
rect metal2 -7.4   [expr {$ym + 0.4}] 7.4  [expr {$ym + 0.8}]
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {-7.9 + 0.79 * $k}]
    if {$k % 2 == 0} {
        via1 $x [expr {$ym - 1.0}]
    } else {
        via1 $x [expr {$ym + 0.6}]
    }
}
via1 9.83 [expr {$ym - 1.0}]
rect metal1 -7.735 [expr {$ym + 2.005}] 9.665 [expr {$ym + 2.235}]
rect metal1  8.925 [expr {$ym + 1.63}]  9.3   [expr {$ym + 2.235}]

# CT bottom plate onto vss
rect metal3 -25.25 20.4 -20.2 20.9
via2 -25 20.65

# src: MT drains up to the doubler sources, CT top plate on the way
rect metal2 -0.25 [expr {$ym + 0.4}] 0.25 40.45
via2 0 40.2
rect metal3 -0.25 39.95 0.25 46.45
via3 0 41.0
rect metal4 -0.25 38.0 0.25 41.25
via2 0 [expr {$y7 - 0.8}]

# ----------------------------------------------------------------------------
# Doubler pair
# ----------------------------------------------------------------------------

rect metal2 -4.85 [expr {$y7 - 1.0}] 4.85 [expr {$y7 - 0.6}]
rect metal2 -4.85 [expr {$y7 + 0.6}] 4.85 [expr {$y7 + 1.0}]

# Gate bars: gate7 on the inner rows, gate8 on the outer ones
rect metal2 -7.6  [expr {$y7 + 3.7}] 4.06 [expr {$y7 + 4.0}]
rect metal2 -7.6  [expr {$y7 - 4.0}] 4.06 [expr {$y7 - 3.7}]
rect metal2 -1.48 [expr {$y7 + 4.3}] 7.6  [expr {$y7 + 4.6}]
rect metal2 -1.48 [expr {$y7 - 4.6}] 7.6  [expr {$y7 - 4.3}]
rect metal2 -7.6 40.85 -7.3 [expr {$y7 + 4.0}]
rect metal2  7.3 40.85  7.6 [expr {$y7 + 4.6}]

foreach {x gate} {-3.87 7 -1.29 8 1.29 8 3.87 7} {
    foreach dx {-0.72 0.24} {
        via1 [expr {$x + $dx}] [expr {$y7 - 0.8}]
    }
    foreach dx {-0.24 0.72} {
        via1 [expr {$x + $dx}] [expr {$y7 + 0.8}]
    }
    set rise [expr {$gate == 7 ? 3.85 : 4.45}]
    rect metal1 [expr {$x - 0.16}] [expr {$y7 + 2.66}] [expr {$x + 0.16}] [expr {$y7 + $rise}]
    via1 $x [expr {$y7 + $rise}]
    rect metal1 [expr {$x - 0.625}] [expr {$y7 - 2.89}] [expr {$x + 0.625}] [expr {$y7 - 2.66}]
    rect metal1 [expr {$x - 0.16}] [expr {$y7 - $rise}] [expr {$x + 0.16}] [expr {$y7 - 2.66}]
    via1 $x [expr {$y7 - $rise}]
}

# Dummies: gate, source and drain onto the ring
foreach x {-5.95 5.95} {
    foreach side {-1 1} {
        rect metal1 [expr {$x - 0.335}] [expr {$y7 + 2.3 * $side}] [expr {$x + 0.335}] [expr {$y7 + 3.43 * $side}]
        rect mcon   [expr {$x - 0.2}]   [expr {$y7 + 3.2 * $side}] [expr {$x + 0.2}]   [expr {$y7 + 3.37 * $side}]
    }
}

# tail up to the RF pair
via2 0 [expr {$y7 + 0.8}]
rect metal3 -0.25 [expr {$y7 + 0.55}] 0.25 [expr {$y5 - 0.95}]
via2 0 [expr {$y5 - 1.2}]

# ----------------------------------------------------------------------------
# RF pair
# ----------------------------------------------------------------------------

rect metal2 -6.2 [expr {$y5 - 1.4}] 6.2 [expr {$y5 - 1.0}]
rect metal2 -6.2 [expr {$y5 + 0.4}] 6.2 [expr {$y5 + 0.8}]
rect metal2 -6.2 [expr {$y5 + 1.4}] 6.2 [expr {$y5 + 1.8}]

# Gate bars: gate5 on the inner rows, gate6 on the outer ones
rect metal2 -9.2  [expr {$y5 + 3.7}] 5.95 [expr {$y5 + 4.0}]
rect metal2 -9.2  [expr {$y5 - 4.0}] 4.33 [expr {$y5 - 3.7}]
rect metal2 -1.03 [expr {$y5 + 4.3}] 9.2  [expr {$y5 + 4.6}]
rect metal2 -2.65 [expr {$y5 - 4.6}] 9.2  [expr {$y5 - 4.3}]
rect metal2 -9.2 [expr {$y5 - 4.0}] -8.9 [expr {$y5 + 4.0}]
rect metal2  8.9 [expr {$y5 - 4.6}]  9.2 [expr {$y5 + 4.6}]

foreach {x gate} {-4.95 5 -1.65 6 1.65 6 4.95 5} {
    foreach dx {-1.08 0 1.08} {
        via1 [expr {$x + $dx}] [expr {$y5 - 1.2}]
    }
    set drain [expr {$gate == 5 ? 1.6 : 0.6}]
    foreach dx {-0.54 0.54} {
        via1 [expr {$x + $dx}] [expr {$y5 + $drain}]
    }
    set rise [expr {$gate == 5 ? 3.85 : 4.45}]
    rect metal1 [expr {$x - 0.415}] [expr {$y5 + 2.66}] [expr {$x + 0.955}] [expr {$y5 + 2.89}]
    rect metal1 [expr {$x + 0.65}]  [expr {$y5 + 2.66}] [expr {$x + 0.97}]  [expr {$y5 + $rise}]
    via1 [expr {$x + 0.81}] [expr {$y5 + $rise}]
    rect metal1 [expr {$x - 0.955}] [expr {$y5 - 2.89}] [expr {$x + 0.415}] [expr {$y5 - 2.66}]
    rect metal1 [expr {$x - 0.97}]  [expr {$y5 - $rise}] [expr {$x - 0.65}] [expr {$y5 - 2.66}]
    via1 [expr {$x - 0.81}] [expr {$y5 - $rise}]
}

foreach x {-7.44 7.44} {
    foreach side {-1 1} {
        rect metal1 [expr {$x - 0.385}] [expr {$y5 + 2.3 * $side}] [expr {$x + 0.385}] [expr {$y5 + 3.43 * $side}]
        rect mcon   [expr {$x - 0.2}]   [expr {$y5 + 3.2 * $side}] [expr {$x + 0.2}]   [expr {$y5 + 3.37 * $side}]
    }
}

# drain5 and drain6 up through the loads to the filter resistors
via2 -2.835 [expr {$y5 + 1.6}]
via2 -0.945 [expr {$y5 + 0.6}]
rect metal3 -3.085 [expr {$y5 + 1.35}] -2.585 86.25
rect metal3 -1.195 [expr {$y5 + 0.35}] -0.695 86.25

# ----------------------------------------------------------------------------
# Loads and filter resistors
# ----------------------------------------------------------------------------

# Halves joined on top: A = segments 1 and 3, B = segments 2 and 4
foreach {y jump} [list [expr {$yl + 8.4}] A [expr {$yl + 9.2}] B \
                       [expr {$yf + 1.1}] A [expr {$yf + 1.9}] B] {
    set from [expr {$jump eq "A" ? -2.835 : -0.945}]
    set to   [expr {$from + 3.78}]
    rect metal2 [expr {$from - 0.19}] [expr {$y - 0.2}] [expr {$to + 0.19}] [expr {$y + 0.2}]
    via1 $from $y
    via1 $to   $y
}

# Drains at the feet of segments 1 and 2
foreach x {-2.835 -0.945} {
    foreach y [list [expr {$yl - 8.75}] 86.0] {
        via1 $x $y
        via2 $x $y
    }
}

# vdd at the feet of the load segments 3 and 4
rect metal2 0.755 [expr {$yl - 9.4}] 6.5 [expr {$yl - 9.0}]
via1 0.945 [expr {$yl - 9.2}]
via1 2.835 [expr {$yl - 9.2}]
via2 6.25  [expr {$yl - 9.2}]
rect metal3 6.0 [expr {$yl - 9.45}] 6.5 95.5

# outn and outp at the feet of filter segments 3 and 4, over in metal4
foreach x {0.945 2.835} {
    via1 $x 85.5
    rect metal2 [expr {$x - 0.19}] 85.37 [expr {$x + 0.19}] 86.185
    via2 $x 86.0
    via3 $x 86.5
}
rect metal4 -53.75 86.25 1.195 86.75
rect metal4  2.585 86.25 53.75 86.75
via3 -53.5 86.5
via3  53.5 86.5

# ----------------------------------------------------------------------------
# LO and RF inputs
# ----------------------------------------------------------------------------

# gate7 and gate8 buses under the coupling capacitors
rect metal2 -43.25 40.85 -7.3  41.35
rect metal2  7.3   40.85 43.25 41.35
foreach side {-1 1} {
    # RS foot to the bus, RS head to the CC bottom plate
    via1 [expr {11 * $side}] 44.0
    rect metal2 [expr {11 * $side - 0.19}] 40.85 [expr {11 * $side + 0.19}] 44.13
    via1 [expr {11 * $side}] 49.5
    via2 [expr {11 * $side}] 49.5
    rect metal3 [expr {13.1 * $side}] 49.25 [expr {10.75 * $side}] 49.75
    # RG foot on the bus
    via1 [expr {35 * $side}] 41.1
    # CS top plate down to the bus, bottom plate out to the vss rail
    via2 [expr {43 * $side}] 41.1
    via3 [expr {43 * $side}] 41.8
    rect metal3 [expr {43 * $side - 0.25}] 40.85 [expr {43 * $side + 0.25}] 42.05
    rect metal4 [expr {43 * $side - 0.25}] 41.55 [expr {43 * $side + 0.25}] 44.2
    rect metal3 [expr {45.18 * $side}] 46.0 [expr {50.25 * $side}] 46.5
    via2 [expr {50 * $side}] 46.25
    # CC5 and CC6 bottom plates onto the RF pair gate verticals
    rect metal3 [expr {13.57 * $side}] 60.5 [expr {8.8 * $side}] 61.0
    via2 [expr {9.05 * $side}] 60.75
    # RG5 and RG6 feet onto the same plates
    via1 [expr {38 * $side}] 59.4
    rect metal2 [expr {38.2 * $side}] 59.2 [expr {30.4 * $side}] 59.6
    via2 [expr {31 * $side}] 59.4
    rect metal3 [expr {31.25 * $side}] 59.15 [expr {30.4 * $side}] 59.65
    # lop, lon, rfp and rfn from the top plates to the cell edge
    rect metal4 [expr {56 * $side}] 51.5 [expr {30 * $side}] 52.5
    rect metal4 [expr {56 * $side}] 66.0 [expr {29.5 * $side}] 67.0
}

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

# gdbl: RG7, RG8 and RB2 heads, RB1 foot
rect metal1 -35.125 62.95 50.625 63.25
via1 48 51.5
rect metal2 47.81 51.37 48.19 63.23
via1 48 63.1

# bias_lo: RB2 foot over to the MB gate
rect metal1 50.35 39.6 50.65 46.2
rect metal1 9.3   39.6 50.65 39.9
rect metal1 9.3   [expr {$ym + 2.005}] 9.6 39.9

# ib: RG5, RG6 and RB1 heads
rect metal2 -38.2 92.45 48.19 92.95
foreach x {-38 38 48} {
    via1 $x 92.7
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin rfp  1 metal4 -56.0  66.0 -55.0  67.0
pin rfn  2 metal4  55.0  66.0  56.0  67.0
pin lop  3 metal4 -56.0  51.5 -55.0  52.5
pin lon  4 metal4  55.0  51.5  56.0  52.5
pin outp 5 metal3  53.25 40.0  53.75 41.0
pin outn 6 metal3 -53.75 40.0 -53.25 41.0
pin ib   7 metal2 -1.0   92.45  1.0  92.95
pin vdd  8 metal3  6.0   94.5   6.5  95.5
pin vss  9 metal2 -25.25 1.0  -24.75  2.0

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "shm drc errors: [drc list count total]"

cd build/layout
writeall force shm {*}[cellname list children shm]
gds write shm.gds
quit -noprompt
