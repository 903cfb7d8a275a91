* a divider whose tap drives a gate, and chains with a body or width of their own
.subckt tapped VDD VSS S G
X1 VDD t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X2 t1 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X3 t2 t3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X4 t3 S VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X5 S u1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X6 u1 u2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X7 u2 u3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X8 u3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X9 VDD S G VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 G b1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X11 b1 b2 VDD sky130_fd_pr__res_xhigh_po_0p35 l=50
X12 b2 b3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X13 b3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X14 G w1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X15 w1 w2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=50
X16 w2 w3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X17 w3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
C1 t2 VSS 1f
C2 u2 u1 1f
.ends tapped
