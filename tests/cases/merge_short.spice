* a chain of three keeps all three
.subckt short A B VSS
X1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X3 n2 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
C1 n1 n2 1f
.ends short
