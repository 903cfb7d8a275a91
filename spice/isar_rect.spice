* isar_rect: adaptive fully cross-coupled rectifier
.subckt isar_rect RFP RFN VDD VSS

* port coupling
* The board's match is a dc path between the port lines. Series capacitors free the bridge
* nodes, so the bridge latches with no current when the field is gone. 1 pF is twenty times
* the bridge node, so under 5% of the swing is lost.
xcc1 RFP BP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 RFN BN sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bridge nmos
xmn1 BP BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.72 as=0.9 pd=5.44 ps=6.8 nrd=0.0725 nrs=0.0725
xmn2 BN BP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.72 as=0.9 pd=5.44 ps=6.8 nrd=0.0725 nrs=0.0725

* bridge pmos, gates decoupled
xmp1 BP GP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.44 as=1.8 pd=9.44 ps=11.8 nrd=0.03625 nrs=0.03625
xmp2 BN GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.44 as=1.8 pd=9.44 ps=11.8 nrd=0.03625 nrs=0.03625

* pumping capacitors
* About 35 fF against 20 fF of gate, so the gate takes about 0.6 of the opposite node's swing.
* The full swing on top of the lifted trough would put the gate 3.3 V above the drain at -10 dBm.
xcp3 BN GP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4 BP GP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* weak dc path of the pmos gates
* 8.7 Mohm to the opposite node gives the plain cross-coupled bias while mn5/mn6 are off,
* and costs 0.13 uA against the clamp when the bridge is latched at 1.8 V. The 50 um end
* segments are drawn as such: the kit's model puts half a body's capacitance on each end,
* and one 1200 um body would put 22 fF on the gate and on the bridge node.
xr3a GP1 r3a VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
xr3b r3a r3b VSS sky130_fd_pr__res_xhigh_po_0p35 l=1100
xr3c r3b BN VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
xr4a GP2 r4a VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
xr4b r4a r4b VSS sky130_fd_pr__res_xhigh_po_0p35 l=1100
xr4c r4b BP VSS sky130_fd_pr__res_xhigh_po_0p35 l=50

* sense divider
* 16 Mohm, 0.11 uA at 1.8 V, so the latched bridge with its divider stays near 0.2 uA. Sense
* sits at 0.93 of the domain, so the clamp below holds the gate trough near 1.05 V at 1.8 V and
* near 0.4 V at 1.0 V. A lower ratio lifts the mid-power efficiency but lets the bridge conduct
* in reverse at 1.8 V under weak rf, which at ff loses more than the macro's quiescent current.
xr5 VDD SENSE VSS sky130_fd_pr__res_xhigh_po_0p35 l=200
xr6 SENSE VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=2600

* feedback nmos
* Each clamps the trough of its pmos gate at sense less one lvt threshold. At high domain and
* weak field the pmos then turns on only near the peak of its drain, which cuts reverse conduction.
xmn5 VDD SENSE GP1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.36 as=0.72 pd=2.36 ps=4.72 nrd=0.145 nrs=0.145
xmn6 VDD SENSE GP2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.36 as=0.72 pd=2.36 ps=4.72 nrd=0.145 nrs=0.145
.ends isar_rect
