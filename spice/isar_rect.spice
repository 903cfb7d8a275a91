* isar_rect: adaptive fully cross-coupled rectifier
.subckt isar_rect RFP RFN VDD VSS

* bridge nmos
* Regular-Vt devices conduct less near the zero crossings, where both halves of the bridge
* are on at once; lvt ones cost 10 points of efficiency at -10 dBm for no gain in output.
* 4 um carries the 0.5 mA peaks at +10 dBm and keeps the port near 20 fF.
xmn1 RFP RFN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmn2 RFN RFP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* bridge pmos, gates decoupled
* twice the nmos width for the lower hole mobility
xmp1 RFP GP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xmp2 RFN GP2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625

* pumping capacitors
* 0.29 pF each, twenty times the pmos gate, so the gate keeps 95% of the rf swing
xcp3 RFN GP1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcp4 RFP GP2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* weak dc path of the pmos gates
* 3.4 Mohm to the opposite rf line sets the plain cross-coupled bias (vdd/2) while mn5/mn6
* are off; it is weak so that mn5/mn6 lift the gate with under 0.2 uA each, and with the
* pumping capacitor it settles in 1 us.
xr3 GP1 RFN VSS sky130_fd_pr__res_xhigh_po_0p35 l=600
xr4 GP2 RFP VSS sky130_fd_pr__res_xhigh_po_0p35 l=600

* sense divider
* A wide lvt diode drops about 0.5 V, a long nmos below it is the resistor; sense sits
* one diode under the domain and the branch draws under 0.6 uA at 1.8 V.
xmn3 VDD VDD SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xmn4 SENSE VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* feedback nmos
* Each clamps the trough of its pmos gate at sense less one lvt threshold, so the gate's dc
* rises with the domain once it passes about 1 V and reverse conduction falls.
xmn5 VDD SENSE GP1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmn6 VDD SENSE GP2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends isar_rect
