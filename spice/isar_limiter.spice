* isar_limiter: shunt limiter for the domain
.subckt isar_limiter VDD VSS TAPL VREF IBIAS IBC EN

* bias
* every mirror is built from 1 um wide units: narrower devices carry far less in subthreshold
xbd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* comparator bias, 1:1, never gated
xbc IBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* the pmos reference carries the whole bias; only EN stops it, so that the pmos copies are
* settled when the lockout releases
xbn pbd IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbs pb EN pbd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbp pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xbu pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* start-up of the nmos bias
* IBIAS carries about half a picofarad of gates, which the pin's 100 nA alone charges in about
* 3 us after a fast rise. While two copies sink less than the 0.1 to 0.2 uA that 10 Mohm passes,
* smb pulls IBIAS up. Costs 0.19 uA at 1.9 V.
xmn1 sm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmn2 sm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmr VDD sm VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1750
xmi1 smb sm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmi2 smb sm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmu IBIAS smb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* start-up of the pmos bias
* The gates on pb ride up with the domain on a fast rise, and the bias alone takes microseconds to
* pull them back, leaving every pmos copy off: no tail, no source on push, no output stage. While
* two copies carry less than 10 Mohm passes, su pulls pb down. Needs no bias of its own.
xsp1 sn pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsp2 sn pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xsr sn VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1750
xsi1 su sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xsi2 su sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xsu pb su sx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xsx sx EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* input stage
* lvt pmos pair keeps the tail in saturation with the input at 0.6 V at ss -40 C
* two units: x slews at 60 mV/us, so the shunt lets go within a microsecond when the field is lost
xt tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xt2 tail pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* large pair for offset: 8x2 um gives about 2 mV sigma at the input
xp1 x TAPL tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xp2 y VREF tail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xl1 y y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xl2 x y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* off: hold the first stage output high, so that the amplifier restarts with the gate low when
* the lockout releases. The pull-up is long, because x at the supply drives the pair backwards
* into the load diode.
xxo x ON xo VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xxs xo ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* output stage
* Four units of source let the amplifier move the gate at 0.1 V/us through cc, so that it takes
* over from the fast paths within a few microseconds instead of relaxing against the level path.
* The sink is limited by four short units to about four times the source, so that the fast
* attack still lifts the gate at once with x held high.
xo1 gate x ol VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xol1 ol IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xol2 ol IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xol3 ol IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xol4 ol IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo2a gate pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo2b gate pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo2c gate pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xo2d gate pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* miller compensation with nulling resistor
* The open domain is a second integrator, so the loop relies on the zero at 1/(rz cc), about
* 30 kHz, below the crossover at 10 uA. With cf the shunt alone holds the domain above about
* 100 kHz at high currents, so the crossover stays between 190 and 300 kHz from 100 uA to 2 mA.
xcc gate mid sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrz mid x VSS sky130_fd_pr__res_xhigh_po w=0.35 l=280

* fast attack, level
* The sink takes half the tail, so hit rises once the tap is above the reference. Ratios are
* counted in 1 um units, because wider devices fall in other model bins and do not scale.
xat1 atail pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xat2 atail pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa1a VSS TAPL atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa1b VSS TAPL atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa1c VSS TAPL atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa1d VSS TAPL atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa2a hit VREF atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa2b hit VREF atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa2c hit VREF atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xa2d hit VREF atail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xas hit IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* the pull on push is limited to three units, so that hit trims the gate rather than slamming it
xah push hit hl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xhl1 hl IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xhl2 hl IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xhl3 hl IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* fast attack, rate
* kick idles on a diode fed by a long copy of the bias and follows a fast rise of the domain
* through ck, so its sinks carry 2 ck dV/dt (16 uA at 10 V/us) long before the pairs can move
xck VDD kick sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xkb kick pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkd kick kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkp1 kp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkp2 kp kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* window
* The rate current is the tail of a pair that compares the tap with the reference, and only the
* excess of the reference side over half the tap side reaches push: the rate path acts once the
* tap is within about 25 mV of the reference (the domain above about 1.81 V), however large the
* rate current, so a fast cold start is not throttled far below regulation. An nmos pair with
* its gates at 0.6 V has no headroom for its tail at ss -40 C; the lvt pmos pair has.
xkpd kp kp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkpe kp kp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkt1 wt kp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xkt2 wt kp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xw1a wa TAPL wt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xw1b wa TAPL wt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xw2a cmp VREF wt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xw2b cmp VREF wt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwa1 wa wa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwa2 wa wa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwh cmp wa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* Two units of dead zone: a domain moving slower than about 0.1 V/us near regulation does not
* reach push, so the path does not ring with the loop's own settling (0.7 mA step at tt: 1.84 to
* 1.95 V for microseconds without it), while a start at 0.45 V/us is still caught.
xwt1 cmp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwt2 cmp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwc cmp cmp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwp1 push cmp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xwp2 push cmp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* off: hold hit low, so that the level path restarts from rest
xho hit OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* push
* The 100 nA source on push covers the rate path's idle at the reference, so push rests at the
* supply and the pull-up is dead in small signal: no idle current and no inner loop around the
* amplifier. Only the excess of the window or hit sinks over 100 nA reaches the gate, eight
* times over.
* The mirror must be standard threshold and at least 0.3 um long: push rests about 40 mV below
* the supply, and lvt or minimum-length devices leak enough there at ff 85 C to hold the shunt on.
xpz push pb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* off: hold push at the supply, so that the pull-up does not fire as the lockout releases
xpo push ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xad push push VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao1 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao2 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao3 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao4 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao5 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao6 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao7 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xao8 gate push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xap pon OFF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036

* anti-windup
* Below regulation x would rise to the pair's tail and leave the sink fully on once a fast path
* has lifted the gate. Two diodes stop it near 0.8 V, where it recovers in a few microseconds.
xc1 x x xc VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xc2 xc xc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* mid follows
* The same excess, three quarters of the gate's share and at most 400 nA, pulls mid down, so
* that a lift of the gate charges cc rather than pushing x up through it.
xaq1 pull push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xaq2 pull push pon VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xpd pull pull VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrm1 mid pull ml VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrm2 mid pull ml VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrm3 mid pull ml VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xml1 ml IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xml2 ml IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xml3 ml IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xml4 ml IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* shunt
xsh VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 nf=2 l=0.15 ad=1.45 as=2.9 pd=11.16 ps=22.32 nrd=0.029 nrs=0.029
* The gate follows a fast move of the domain through cf in both directions, which damps the fast
* paths and gives them a proportional part. Larger cf slows the first catch at 10 V/us.
xcf VDD gate sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* off and lockout hold the gate low; lvt and wide, so that OFF at 0.47 V still holds it while
* the domain crawls through 0.7 V at ss -40 C
xgo gate OFF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* lockout
* An inverter on the tap: the pmos sees 0.68 of the domain and the nmos 0.32, so the pmos
* overtakes between 1.1 and 1.5 V over the corners, because both thresholds move together.
* The source resistor keeps the nmos from overtaking again above 2 V and sets the idle current.
xdp1 dp TAPL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdp2 det TAPL dp VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdn det TAPL ds VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrd ds VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=700
* a few nA from the bias pull det down within microseconds when the domain falls fast, so a
* starved amplifier cannot hold the shunt on near 0.9 V
xdf det IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* the pmos of the first inverter is small and its nmos large, so that a slow ramp couples
* det to ground rather than up with the well
xi1 low det VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xi2 low det VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xi3 ok low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xi4 ok low VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* enable logic
* The pull-ups of low and OFF are lvt: at ss -40 C a standard pmos is off below 0.8 V, and OFF
* would then float too low to hold the gate.
xn1 OFF EN nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn2 nand ok VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn3 OFF EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn4 OFF ok VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn5 ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xn6 ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends isar_limiter
