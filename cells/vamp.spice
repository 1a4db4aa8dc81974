* V_CTL amplifier

.subckt vamp vdd vss ctl ct sr vbn vbp out

* Pull-up, about 2 MOhm
* An open ctl pin sits at vdd, which is the lowest gain. Through a 10 kOhm driver it moves V_CTL
* by 0.5%.
xrpu vdd ctl vss sky130_fd_pr__res_high_po w=0.35 l=2100

* Tail, 160 uA from the vbn line
* The pair's gm against about 37 pF on vcg at minimum V_CTL sets the loop's unity gain near 5 MHz,
* so a full step settles within about 110 ns. vcg then moves at up to 14 mV/ns, which the replica
* follower still follows (vstep bench).
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=1 nf=2 ad=1.86 as=3.71 pd=13.38 ps=26.76

* Input pair, nfet because the inputs sit 0.04 to 0.42 V below vdd
* ctl and the clamp top ct share one side, so the higher of the two nodes wins, which is the
* smaller of V_CTL and the clamp. At 0.2 uA a square the pair is in weak inversion, which keeps that
* selection about 3 n U_T wide.
xmia fa ctl tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
xmic fa ct tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96
xmib fb sr tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=105.8 ps=126.96

* Folding sources, about 130 uA each from vbp
* They carry half the tail and about 45 uA of cascode current, which also caps the output current
* each way. At 90 uA the cascodes ran on a few uA and a step took 240 ns.
xmfa fa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xmfb fb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64

* Folded cascodes
xmca oa vpc fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcb out vpc fb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Cascode gate, a dense pfet diode on 12.5 uA
* Its V_SG exceeds the cascodes' by about the V_SD that the folding sources need.
xmpc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
xmnc vpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output mirror, about 45 uA
* Simple, not cascoded, so vcg can fall to about 0.15 V at ss_cold.
xmma oa oa vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmmb out oa vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends vamp
