* LO buffer

.subckt lobuf vdd vss lop lon vbn vlob lp ln

* Input coupling and bias
* The pair is biased from vlob, which tracks the V_GS of a quad switch, so the tail keeps about
* 0.3 V at every corner. 0.49 pF with 10 kOhm (5 ns) clears the start-up offset of the LO
* coupling within about 20 ns and still switches the pair fully at 0.31 GHz.
xcinp gp lop sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcinn gn lon sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xrinp vlob gp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrinn vlob gn vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* Tail
* The 10 kOhm in series with the gate filters it against the 1.2 pF tail gate, so LO kickback
* stays off the shared vbn line.
xrtail vbn vbt vss sky130_fd_pr__res_high_po w=0.35 l=9.5
* 60 vbn units for 3 mA
* At ff with low resistors 2.5 mA gave only 0.37 V p-p at the quad gates, and the quad lost about 1 dB.
xmtail tail vbt vss vss sky130_fd_pr__nfet_01v8 w=240 l=1 nf=60 ad=34.8 as=36 pd=257 ps=268

* Pair
* 1.5 quad switches wide, so the tail sits about 0.07 V above the folding node at the crossover
xmpa outn gp tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xmpb outp gn tail vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* Loads, about 215 Ohm for 0.49 V p-p at the quad gates
xrla vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=2.5
xrlb vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=2.5

* Output coupling and quad gate bias
* 0.98 pF against about 0.07 pF of quad gate and wiring. 10 kOhm gives 10 ns, which droops
* the gate by about 0.035 V per half period at 0.31 GHz.
xcoutp lp outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcoutn ln outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbp vlob lp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrbn vlob ln vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* Wire-load estimates, output routing with the MIM bottom plate and the lines to the quad
cwoutp outp vss 20f
cwoutn outn vss 20f
cwlp lp vss 15f
cwln ln vss 15f

.ends lobuf
