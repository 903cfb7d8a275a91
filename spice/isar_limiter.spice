* isar_limiter: shunt limiter for the domain
.subckt isar_limiter VDD VSS TAPL VREF IBIAS IBC EN

* bias
* long devices so the subthreshold mirrors copy by width
xbd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* comparator bias, 1:1, never gated
xbc IBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* half the bias into the pmos reference
xbn pbd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xbs pb OFF pbd VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xbp pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* input stage
* lvt pmos pair keeps the tail in saturation with the input at 0.6 V at ss -40 C
xt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=WT l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* large pair for offset: 8x2 um gives about 2 mV sigma at the input
xp1 x TAPL tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xp2 y VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xl1 y y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl2 x y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* off: hold the first stage output low
xxo x OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* output stage
* sink sized for the load current at the mirror's gate voltage, short to keep node x light
xo1 gate x VSS VSS sky130_fd_pr__nfet_01v8 w=W6 l=L6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xo2 gate pb VDD VDD sky130_fd_pr__pfet_01v8 w=W7 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* miller compensation with nulling resistor
xcc gate mid sky130_fd_pr__cap_mim_m3_1 w=WC l=WC
xrz mid x VSS sky130_fd_pr__res_xhigh_po w=0.35 l=LZ

* fast attack
* second pair with an 11 mV offset: its sink takes 58% of the tail
xat atail pb VDD VDD sky130_fd_pr__pfet_01v8 w=WA l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xa1 VSS TAPL atail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xa2 hit VREF atail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xas hit IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=WS l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* hit drives a pmos mirror that pushes the shunt gate up and pulls node x down
xah push hit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xad push push VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xao gate push pon VDD sky130_fd_pr__pfet_01v8 w=WP l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xap pon OFF VDD VDD sky130_fd_pr__pfet_01v8 w=WP l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xax x hit VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* shunt
* 20 um at 0.15 um carries 2 mA with 1.05 V on the gate at ss -40 C
xsh VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* off and lockout hold the gate low
xgo gate OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* lockout detector
* a pmos and an nmos diode in series conduct only above about 1 V
xdp dh dh VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=LD ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdn dh dg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=LD ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdg dg dg dh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xdm low dg VSS VSS sky130_fd_pr__nfet_01v8 w=WM l=LD ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
xdu low VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=LU ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* enable logic
* long devices limit the crowbar current while low moves slowly
xi1 ok low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xi2 ok low VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn1 OFF EN nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn2 nand ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn3 OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn4 OFF ok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends isar_limiter
