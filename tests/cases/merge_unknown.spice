* an element this script cannot read
.subckt odd A B
X1 A n1 B sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 n1 B B sky130_fd_pr__res_xhigh_po_0p35 l=10
E1 A B n1 B 1
.ends odd
