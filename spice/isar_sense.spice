* isar_sense: sense string with trim and hysteresis legs
.subckt isar_sense VDD VSS TAPC TAPL T0 T1 T2 T3 HYST

* top section, 1.88 Mohm
* One instance stands for the six units of the layout, because every xhigh_po instance is costly
* in a transient; the heads it drops are under 0.1% of the section. Every resistor is 0.69 um wide
* so that head resistance and edge bias track through the string.
xrtop VDD top6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=599.64

* upper legs, shorted while their bit is low
* hysteresis leg: 43 kohm is 70 mV of threshold at code 8
* The 1.2 um taken from each hysteresis leg is added to the top section, so the string's length
* and both taps' ratios stay as they were with power-good low and with it high.
xruh top6 upper3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.8
xru3 upper3 upper2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=12.395
xru2 upper2 upper1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.2
xru1 upper1 upper0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.105
xru0 upper0 TAPC VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.555

* lower legs, shorted while their bit is high
xrl0 TAPC lower0 VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.555
xrl1 lower0 lower1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.105
xrl2 lower1 lower2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=6.2
xrl3 lower2 lower3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=12.395
xrlh lower3 mid VSS sky130_fd_pr__res_xhigh_po_0p69 l=13.8

* fixed part down to the limiter tap
* The limiter tap sits at 0.3216, so the domain is held near 1.865 V at rest and its overshoots
* on a fast start stay under 1.95 V. Moving length from here to the bottom leaves the comparator's
* tap and every threshold as they were.
xrmid mid TAPL VSS sky130_fd_pr__res_xhigh_po_0p69 l=8.87
* one instance for three units, as above
xrbot TAPL VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=306.25

* leg switches
* lvt for on-resistance near 3% of each leg at 1.62 V, ss -40 C; width halves as the leg doubles
xsuh top6 HYST upper3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsu3 upper3 T3B upper2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xsu2 upper2 T2B upper1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsu1 upper1 T1B upper0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xsu0 upper0 T0B TAPC VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125
xsl0 TAPC T0 lower0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125
xsl1 lower0 T1 lower1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xsl2 lower1 T2 lower2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsl3 lower2 T3 lower3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xslh lower3 HYSTB mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* complementary drives
* long channels keep static leakage near 1 nA at ff 85 C
xit0n T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit0p T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit1n T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit1p T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit2n T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit2p T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit3n T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xit3p T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xihn HYSTB HYST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xihp HYSTB HYST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* comparator tap lead
* 110 fF from the domain pulls the tap ahead of a fast fall by about 60 ns, which the comparator's
* own lag takes back. It adds no dc path, so the trimmed ratio stays exact.
xcspeed VDD TAPC sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* limiter tap bypass
* 7 and 15 units of 0.37 pF and a trim unit of 37 fF set 0.3216 at the tap with the string's own
* and the limiter's capacitance, so the tap follows the domain capacitively above 30 kHz at the
* string's ratio. Without the trim unit the tap sat 1.5% high for 10 us after a fast start, which
* held the comparator's tap high too and let power-good fall 13 mV late. Units are separate
* instances because the mim model ignores mult.
xcbt0 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbt1 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbt2 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbt3 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbt4 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbt5 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbt6 VDD TAPL sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb0 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb1 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb2 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb3 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb4 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb5 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb6 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb7 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb8 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb9 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb10 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb11 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb12 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb13 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb14 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
xcbb15 TAPL VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends isar_sense
