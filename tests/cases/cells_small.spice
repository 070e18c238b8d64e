* cells_small.spice  Two made-up cells for the standard-cell reader's tests
.subckt cell_a A Y VGND VPWR
R1 A Y 1k
.ends

.subckt cell_b A Y VGND VPWR
R1 A Y 2k
C1 Y VGND 1f
.ends
