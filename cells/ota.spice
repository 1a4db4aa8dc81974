* OTA transconductor

.subckt ota vdd vss rfp rfn vrfb vcg oxp oxn vgc

* RF coupling, 8 pF, large against the input gate of the 576 um devices
* Six 25.6 um MIM units each, top plate on the RF pin, as separate instances so that each unit
* gets its own mismatch draw.
xcin1a rfp g1 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin1b rfp g1 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin1c rfp g1 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin1d rfp g1 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin1e rfp g1 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin1f rfp g1 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin2a rfn g2 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin2b rfn g2 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin2c rfn g2 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin2d rfn g2 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin2e rfn g2 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xcin2f rfn g2 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6

* Gate bias from vrfb, about 19 kOhm for a corner near 1 MHz
xrb1 vrfb g1 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=37.9
xrb2 vrfb g2 vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=37.9

* Gate common mode for the replica and clamp, 2 kOhm from each gate
* The bias cell copies M1's gate bias from vgc, which follows g1 and g2 through a step of vdd or vss
* as M1's own gates do. The replica gates' own capacitance to vdd drags vgc along at a supply edge,
* and 5 kOhm let it trail g1 by about 7 mV during a 2 ns edge, so the pair is 2 kOhm. For the RF
* signal it sits beside the bias resistors, and the input corner moves from about 1 MHz to 11 MHz.
xrg1 g1 vgc vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=2.48
xrg2 g2 vgc vss sky130_fd_pr__res_high_po_0p69 w=0.69 l=2.48

* Triode input pair, 128 fingers of 4.5 um, gm1 about 43 mS at V_SD = 0.24 V at tt
* The width sets gm1 at the hot corners, where the mobility is lowest, and the 0.3 V overdrive keeps
* the current I = gm1 (V_ov - V_SD/2) near 7.4 mA per side.
xm1 s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=0.15 nf=128 ad=83.5 as=84.8 pd=613 ps=624
xm2 s2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=576 l=0.15 nf=128 ad=83.5 as=84.8 pd=613 ps=624

* Cascodes, 120 fingers of 10 um at 2 to 9 uA/um for gm3 well above gds1
* L = 0.18 cuts the DIBL to about 40% of L = 0.15 and still leaves vcg at 0.2 V at ss_cold.
* 96 fingers left 0.48 of gm1 at the fold at ff_hot, where the hvt gate bias gives the most overdrive
* and so the most gds1. 120 fingers gained 0.7 dB there and 1 dB at ss_hot.
xm3 oxp c3 s1 vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.18 nf=120 ad=174 as=177.6 pd=1235 ps=1260
xm4 oxn c4 s2 vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.18 nf=120 ad=174 as=177.6 pd=1235 ps=1260

* Cascode gate feed, about 250 Ohm
* The replica cascode sits on vcg directly, so these gates must follow vcg as fast, or a V_CTL step
* moves the quad current and kicks the IF common mode.
xrc3 vcg c3 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=3.2
xrc4 vcg c4 vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=3.2

* Cross-coupled regulation, 8 pF against about 2.8 pF at each cascode gate (coupling 0.74)
xc5a s1 c4 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc5b s1 c4 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc5c s1 c4 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc5d s1 c4 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc5e s1 c4 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc5f s1 c4 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc6a s2 c3 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc6b s2 c3 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc6c s2 c3 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc6d s2 c3 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc6e s2 c3 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6
xc6f s2 c3 sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6

.ends ota
