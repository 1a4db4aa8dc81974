* Replica mirror follower

.subckt repfollow vdd vss vbp vc rr drive gate

* Flipped voltage follower that holds rr near the folding-node voltage
* A plain nfet diode would put the replica cascode drain about 0.4 V above the folding node, and the
* cascode DIBL would then move the replica V_SD1 by about 20 mV, a large error at minimum V_CTL.
* xmbr carries the replica current plus the 100 uA of xmpb, so the sinks get 8 x 100 uA extra.
* The sinks must follow M1's current through a 2 ns supply edge, so the loop runs at twice the bias
* line's current (xmcr and xmpb are two of its units) with little compensation. At 50 uA and 5 pF the
* quad current moved by 11 to 17% at the edge. 200 uA gained little more and cost 0.14 dB of gain at
* ff_hot_low.
* drive and gate are one net in the top cell; they are apart so that a bench can break the loop.
xmbr rr gate vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.35 nf=20 ad=10.15 as=11.2 pd=75 ps=82
xmcr drive vc rr vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpb drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.5

* Compensation, 1 pF beside about 3 pF of sink gates
xccr gate vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Wire-load estimate, the line to the sinks
cwvbr gate vss 20f

.ends repfollow
