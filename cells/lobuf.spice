* LO buffer

.subckt lobuf vdd vss lop lon vbn vlob lp ln

* Input coupling and bias
* The pair is biased from vlob, which tracks the V_GS of a quad switch, so the tail node sits near
* 0.3 V at every corner. 0.49 pF with 10 kOhm (5 ns) clears the start-up offset of the LO
* coupling within about 20 ns and still switches the pair fully at 0.31 GHz.
xcinp gp lop sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcinn gn lon sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xrinp vlob gp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrinn vlob gn vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* Tail reference
* The tail carries 30 times V_GS over the replica, which is 44 loads, so each output swings about
* 0.68 V_GS whatever the resistor corner.
xref vdd vss vbn e e nd loref

* Tail, 60 copies of the reference diode, 2.9 mA at tt
* 5 uA/um at L = 1 um keeps V_DSsat near 0.14 V at ss_cold. The fingers must be as wide as the
* diode's: with a diode of 5 um fingers the ratio came out 6% high and moved by 6% across the corners.
xmtail tail nd vss vss sky130_fd_pr__nfet_01v8 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=638

* Pair, one quad switch wide
* At the crossover the tail keeps 0.16 V above its V_DSsat at ss_cold and 0.05 V at ff_hot_low
* (flat bench, tail_headroom). A wider pair adds headroom but slows the gate edges.
xmpa outn gp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xmpb outp gn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* Loads, 215 Ohm of four replica units each
xrln1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrln2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrln3 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrln4 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrlp1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrlp2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrlp3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrlp4 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=2.53

* Output coupling and quad gate bias
* 0.98 pF against about 0.2 pF of quad gates and wiring passes 0.83 of the output swing. 10 kOhm
* gives 12 ns, which droops the gate by about 0.035 V per half period at 0.31 GHz.
xcoutp lp outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcoutn ln outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbp vlob lp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrbn vlob ln vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* Wire-load estimates
* The kit's MIM model has no bottom plate, so about 0.02 fF/um2 is added on the metal 3 plate (10 fF
* on each output, 5 fF on each LO pin) besides the routing. That is what Magic extracts under the
* OTA's MIM units.
cwoutp outp vss 30f
cwoutn outn vss 30f
cwlp lp vss 15f
cwln ln vss 15f
cwlop lop vss 5f
cwlon lon vss 5f

.ends lobuf

* LO tail reference
* The loop holds x at the V_GS of xmsense at the density of the vbn diode, near its
* zero-temperature-coefficient point (0.88 to 0.92 V over the corners), and drives V_GS/R into the
* replica. xmref and xmsense must stay one size, because x only follows vbn through their match.
* drive and gate are one net in lobuf and apart so that a bench can break the loop.
.subckt loref vdd vss vbn drive gate nd

* Sense device and its reference, half a vbn unit each (25 uA)
xmref drive vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsense sense x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sense mirror, 1 uA/um so xmsense keeps 0.4 V of V_DS at ss_cold
xmpd sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmpm drive sense vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74

* Pass device, 95 uA at tt
* 2 uA/um keeps it saturated with 0.7 V of V_SD at 1.62 V.
xmpass x gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* Miller compensation, 1 pF
* Without it the loop rings (negative margin). The bottom plate faces x, the low-impedance side.
xcc gate x sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Replica, eleven load units
xrr1 x r1 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr10 r9 r10 vss sky130_fd_pr__res_high_po w=1.41 l=2.53
xrr11 r10 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.53

* Tail diode, fed half the pass current
xmcopy nd gate vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wire-load estimates, with the 10 fF bottom plate of xcc on x
cwx x vss 20f
cwnd nd vss 10f

.ends loref
