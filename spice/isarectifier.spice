* isarectifier: 900 MHz RF-to-DC harvester macro
.subckt isarectifier RFP RFN VDD VSS VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG

xrect RFP RFN VDD VSS isar_rect
xstore VDD VSS isar_store
xsense VDD VSS TAPC TAPL T0 T1 T2 T3 HYST isar_sense
xlim VDD VSS TAPL VREF IBIAS IBC LIMEN isar_limiter
xpg VDD VSS TAPC VREF IBC TEST PG HYST isar_pgcomp

* wire loads, estimated from the floorplan
* the rf feed is inside the drawn core's extraction (about 42 fF to each bridge node)
* domain and ground are wide straps, their capacitance is inside the store
* tap lines: 60 um of met1 at about 0.08 fF/um
cwtapc TAPC VSS 5f
cwtapl TAPL VSS 5f
cwvref VREF VSS 10f
cwibc IBC VSS 5f
cwhyst HYST VSS 5f
cwpg PG VSS 10f
.ends isarectifier
