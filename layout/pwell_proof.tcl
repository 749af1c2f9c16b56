# Isolated p-well nfet

file mkdir build/layout
cd build/layout

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

cellname create pwell_proof
load pwell_proof
box values 0 0 0 0

# Place the device with its own p-tap ring
set device [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.0 l 0.3 nf 1 guard 1]
getcell $device child 0 0 parent 0 0
identify xm1

# Fill the hole of the n-well ring with p-well
paint_box pwell -1.8 -2.55 1.8 2.55

# Draw the buried layer and the n-well ring over its edge
paint_box dnwell -2.6 -3.35 2.6 3.35
paint_box nwell -3.4 -4.15 3.4 -2.55
paint_box nwell -3.4 2.55 3.4 4.15
paint_box nwell -3.4 -2.55 -1.8 2.55
paint_box nwell 1.8 -2.55 3.4 2.55

# Tap the ring all round
paint_box ntapc -2.9 -3.65 2.9 -3.35
paint_box ntapc -2.9 3.35 2.9 3.65
paint_box ntapc -2.9 -3.35 -2.6 3.35
paint_box ntapc 2.6 -3.35 2.9 3.35

# Bring the terminals out on metal
port_label b metal1 -0.2 -1.67 0.2 -1.51
port_label iso metal1 -0.2 3.35 0.2 3.65
port_label d metal2 -4.0 -0.1 -0.24 0.1
port_label s metal2 0.24 -0.1 4.0 0.1
port_label g metal2 -0.1 1.075 0.1 4.4

# Widen the lower gate pad to the metal2 minimum area
paint_box metal2 -0.1 -2.0 0.1 -1.075

gds write pwell_proof.gds

# Extract for netgen
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o pwell_proof.spice
puts "pwell_proof: wrote build/layout/pwell_proof.gds and pwell_proof.spice"
quit -noprompt
