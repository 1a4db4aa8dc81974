* Replica mirror follower

.subckt repfollow vdd vss vbp vc rr drive gate

* Flipped voltage follower that holds rr near the folding-node voltage
* A plain nfet diode would put the replica cascode drain about 0.4 V above the folding node, and the
* cascode DIBL would then move the replica V_SD1 by about 20 mV, a large error at minimum V_CTL.
* xmbr carries the replica current plus the 50 uA of xmpb, so the sinks get 8 x 50 uA extra.
* drive and gate are one net in the top cell; they are apart so that a bench can break the loop.
xmbr rr gate vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.35 nf=20 ad=10.15 as=11.2 pd=75 ps=82
xmcr drive vc rr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpb drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* Compensation, 5 pF with about 3 pF of sink gates keeps the loop well damped
xccr gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Wire-load estimate, the line to the sinks
cwvbr gate vss 20f

.ends repfollow
