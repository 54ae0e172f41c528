# ============================================================================
# div_balun.tcl   LO balun layout, drawn in Magic batch
# ============================================================================

# Coordinates are in um from each PCell's own origin. The pin and contact
# offsets below are those that the sky130A PCells draw for these sizes.

file mkdir build/layout
load div_balun -force
units microns
snap internal

source layout/procs.tcl

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# R1 (left) and R2 (right) in one guard ring, output ends on top
place R12 0     0   sky130_fd_pr__res_high_po_1p41 w 1.41 l 5.7 nx 2
place M3  0     8.6 sky130_fd_pr__nfet_01v8 w 4   l 0.15 nf 1 botc 0
place M2  -2.4  9.0 sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 topc 0
place M1  -4.95 9.0 sky130_fd_pr__pfet_01v8 w 1   l 0.15 nf 1 topc 0

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

# outn and outp: M3 drain and source straight down onto the resistor heads
rect metal1 -0.335 4.6 -0.105 6.5
rect metal1 -0.6   4.6 -0.105 4.9
rect metal1  0.105 4.6  0.335 6.5
rect metal1  0.105 4.6  0.6   4.9

# in: both gates from below
rect metal1 -5.095 7.1 -4.805 8.3
rect metal1 -2.545 7.1 -2.255 8.6
rect metal1 -5.095 7.1 -2.255 7.4

# drive: inverter drains over the top to the M3 gate
rect metal1 -4.845 9.6   -4.615 10.905
rect metal1 -2.735 9.3   -2.505 10.905
rect metal1 -4.845 10.605 0.145 10.905

# Sources tied to their own guard rings
rect locali -5.825 9.0  -5.085 9.3
rect locali -2.265 9.05 -0.705 9.3

# vss: guard rings joined in li, R2 foot to the resistor ring
rect locali 0.6   5.4   0.9   6.06
rect metal1 1.0   -4.3  2.33  -3.4
rect mcon   2.13  -4.2  2.3   -3.5

# vdd: pfet ring and R1 foot
rect mcon   -5.825 8.8  -5.655 9.4
rect metal1 -6.6   8.74 -5.625 9.46
rect metal1 -6.6   -4.3 -6.3   9.46
rect metal1 -6.6   -4.3 -1.0   -3.4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin in   1 metal1 -4.5  7.1  -3.0  7.4
pin outp 2 metal1  0.105 5.0  0.335 6.0
pin outn 3 metal1 -0.335 5.0 -0.105 6.0
pin vdd  4 metal1 -6.6  0.0  -6.3  1.0
pin vss  5 metal1  1.7  -4.3  2.33 -3.4

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

select top cell
drc check
drc catchup
puts "div_balun drc errors: [drc list count total]"

cd build/layout
writeall force div_balun {*}[cellname list children div_balun]
gds write div_balun.gds
quit -noprompt
