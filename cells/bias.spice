* Bias and replica

.subckt bias vdd vss iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vgc

* Reference diode, 50 uA at 12.5 uA/um
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr0 iref vbn vss sky130_fd_pr__res_high_po w=1 l=2

* Pfet mirror line, 50 uA at 2 uA/um so V_SG stays near 1.25 V at ss_cold
xm0p vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* Low-density nfet line, 50 uA at 2.5 uA/um so its copies hold down to about 0.15 V of V_DS
xmpl vbl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnl vbl vbl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* Input-pair gate bias, three hvt fingers of the input size at 120 uA
* The hvt threshold rises faster than the input device's as the temperature falls, so the input
* overdrive rises when cold. That lifts M1's triode margin at maximum V_CTL at ff_cold from -0.09 V
* with a plain diode to about zero. About 0.3 V of overdrive at tt.
xmpr vrfb vrfb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=13.5 l=0.15 nf=3 ad=2.61 as=2.61 pd=19.16 ps=19.16
xmnr vrfb vbl vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* Replica half-OTA, 1/8 of M1 and M3 with the same fingers
* The V_CTL amplifier holds sr at vdd - V_CTL, so V_SD of M1 follows V_CTL. The gates sit on vgc, the
* common mode of M1's own gates, so that a supply or ground step moves the replica with M1.
xmr1 sr vgc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=16 ad=10.44 as=11.6 pd=76.6 ps=85.2
xmr3 rr vcg sr vdd sky130_fd_pr__pfet_01v8 w=150 l=0.18 nf=15 ad=21.75 as=21.75 pd=154 ps=154

* Clamp top at the triode edge of M1
* Four M1 fingers at the input gate bias over 28 more, a stacked replica as in a high-swing cascode bias:
* V_SD of the top finger settles a fixed share of its overdrive below its saturation edge, so the
* clamp follows the gate bias at every corner. The lvt device holds the lower fingers' drain about
* 0.3 V below ct, since their DIBL at a full V_SD would move ct by tens of mV with the supply.
* Four top fingers rather than one take the margin's mismatch spread at ff_cold from 3.1 to 2.3 mV sigma.
xmx ct vgc vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=2.9 pd=19.16 ps=21.3
xmf df vgc ct ct sky130_fd_pr__pfet_01v8 w=126 l=0.15 nf=28 ad=18.27 as=19.58 pd=134.1 ps=149.1
* xmh follows vgc too, because on vrfb it would move df against the lower fingers' gates by the
* whole supply step while M1's gates hold.
xmh vss vgc df vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=171.6 ps=171.6

* Follower gate line, 50 uA in a copy of the follower devices over about 6 kOhm
* rr and rq then sit near 0.3 V, the designed folding-node voltage.
xmpx vc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnx vc vc vx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrx vx vss vss sky130_fd_pr__res_high_po w=1 l=24

* V_LOB generator, 0.25 V plus a quad switch V_GS
* One vbn unit, 50 uA
xmlobn vlob_pg vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L = 1 um for mirror accuracy
xmlobpd vlob_pg vlob_pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Stack current
* Twice the diode for about 95 uA. Its V_SD falls to 0.36 V at 1.62 V and -40 C, still above V_DSsat.
xmlobps vlob vlob_pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Quad switch copy over the folding-node resistor
* 4 um at 95 uA is about the current density of a quad switch at its 1.25 mA crossover current.
* Its source sits near the folding-node voltage, so the body effect matches too.
xmlobq vlob vlob vlob_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.6 kOhm sets 0.25 V here, which puts the folding nodes at 0.33 V on average with the LO running
xrlob vlob_s vss vss sky130_fd_pr__res_high_po w=1.41 l=10.2

* Decoupling, 1.8 pF
xclob vlob vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* V_CM generator, VDD - 0.65 V
* An nfet diode from vdd at the vbn density holds V_GS near 0.99 V at every corner, body effect
* included. The divider passes 0.652 of it, so vcm sits 0.645 V below vdd whatever the resistor
* corner. The cmfb reference divider (60k from vcm to vdd) is part of the upper leg, so vcm must
* not be loaded by anything else.
xm40 vdd vdd xu vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one vbn unit, 50 uA
xm41 xu vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* upper leg, five 20k units
xr40 vdd vu1 vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr41 vu1 vu2 vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr42 vu2 vu3 vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr43 vu3 vu4 vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr44 vu4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=84.5
* lower leg, one 20k unit
xr45 vcm xu vss sky130_fd_pr__res_high_po w=1.41 l=84.5

* Wire-load estimates, the bias lines to the OTA and the LO buffer
cwvcg vcg vss 30f
cwvrfb vrfb vss 15f
cwvgc vgc vss 15f
cwvlob vlob vss 10f
.ends bias
