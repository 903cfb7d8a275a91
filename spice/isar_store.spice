* isar_store: domain storage capacitor
.subckt isar_store VDD VSS
* 200 pF of 30 x 30 um units, 2 fF/um2 typical
xc0 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=111
.ends isar_store
