* four fingers of one device, two of them with drain and source swapped, and a dummy
.subckt pair VDD VSS IN OUT
X0 OUT IN tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=2.6 w=1 l=2
X1 tail IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.2 ps=1.8 w=1 l=2
X2 OUT IN tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=2.6 w=1 l=2
X3 tail IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.4 as=0.2 ps=1.8 w=1 l=2
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=2
X5 tail VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
C0 OUT tail 1.5e-15
C1 IN VSS 0.7e-15
.ends pair
