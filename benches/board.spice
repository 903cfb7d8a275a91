* board: rf source and l-match, microcontroller load, reference, bias and tester

* rf source and l-match
* The source is a 50 ohm differential generator of available power pin (dBm), split into two
* 25 ohm halves about a centre tied to ground through 100 Mohm, as behind a balun. Its
* amplitude is cut to zero at tcut to model a lost field.
* The match is a series inductor (half in each line) and a shunt capacitor across the macro's
* port. The inductor is an 0402 wirewound part of Q = 40 at 900 MHz, modelled by its series
* resistance; the capacitor is C0G of Q = 500.
* Tuned once at tt, with the macro's wire loads, for the largest output current at -10 dBm
* with the domain at 1.8 V, then fixed for every corner and power. The tuning is sharp, and a detuned match can leave the
* bridge oscillating with the inductor, so keep the two values as a pair. make match-tolerance
* gives the output against the shunt and the carrier (extracted core, tt): 1.540 V at 80 fF,
* 0.728 V at 68.7 fF and 1.237 V at 91.3 fF.
.subckt isar_rf RFP RFN VSS params: pin=-10 freq=900e6 tcut=1 lmatch=255n cmatch=80f
bsp sp mid v = {sqrt(8*50*1e-3*pwr(10, pin/10))/2}*sin(2*pi*{freq}*time)*(time < {tcut} ? 1 : 0)
bsn sn mid v = -{sqrt(8*50*1e-3*pwr(10, pin/10))/2}*sin(2*pi*{freq}*time)*(time < {tcut} ? 1 : 0)
rmid mid VSS 100meg
rsp sp ap 25
rsn sn an 25
lp ap bp {lmatch/2}
rlp bp pp {6.283185307179586*freq*lmatch/2/40}
ln an bn {lmatch/2}
rln bn pn {6.283185307179586*freq*lmatch/2/40}
cm pp cmr {cmatch}
rcm cmr pn {1/(6.283185307179586*freq*cmatch*500)}
* port current probes, for the power delivered into the macro
vport pp RFP 0
vportn pn RFN 0
.ends isar_rf

* microcontroller load
* The load is switched by a kit nmos on the low side, gated by power-good, so it draws
* nothing while power-good is low.
.subckt isar_mcu VDD VSS PG params: rload=100k
rl VDD sw {rload}
xmsw sw PG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends isar_mcu

* bandgap reference
* A reference that starts as a real one does: zero until the domain reaches 0.6 V, full value
* from 1.0 V, linear between, behind 10 kohm.
.subckt isar_vref VDD VSS VREF params: vref=0.6
bref r VSS v = {vref}*min(max((v(VDD, VSS) - 0.6)/0.4, 0), 1)
rref r VREF 10k
.ends isar_vref

* ptat bias current
* The current reaches the macro's pin through a kit pmos mirror on the domain. Its core
* starts with the reference, from zero at 0.6 V to full value at 1.0 V.
.subckt isar_ibias VDD VSS IBIAS params: ibias=100n
bib d VSS i = {ibias}*min(max((v(VDD, VSS) - 0.6)/0.4, 0), 1)
xmdiode d d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmout IBIAS d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends isar_ibias

* production tester
* The tester forces the domain through its 10 ohm force line.
.subckt isar_tester VDD VSS params: vforce=1.8
vf f VSS {vforce}
rf f VDD 10
.ends isar_tester
