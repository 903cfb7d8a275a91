* five segments between A and B, with parasitics
.subckt chain A B VSS
X1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 n2 n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35
+ l=30
X4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X5 B n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X6 B A sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C1 n2 VSS 1e-15
C2 n3 VSS 2e-15
C3 n2 n3 0.5f
C4 A VSS 3e-15
C5 n1 VSS 4e-15
.ends chain
