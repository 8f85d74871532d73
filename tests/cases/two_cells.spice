* a small library in the kit's layout, for the cell extraction tests
.subckt cell_b A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt cell_a A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
