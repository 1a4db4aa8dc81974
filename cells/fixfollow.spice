* Fixed sink line follower

.subckt fixfollow vdd vss vbp vc drive gate

* Flipped voltage follower at 100 uA, so xmbq sees the sink V_DS too
* drive and gate are one net in the top cell; they are apart so that a bench can break the loop.
xmbq rq gate vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.35 nf=2 ad=1.0 as=2.0 pd=8 ps=16
xmcq drive vc rq vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpq drive vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* Wire-load estimate, the line to the sinks
cwvbq gate vss 20f

.ends fixfollow
