* segments closed into a ring, and one more whose ends share a net
.subckt ring A VSS
X1 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 r2 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X3 r3 r4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X4 r4 r5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X5 r5 r1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X6 A A VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends ring
