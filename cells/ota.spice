* OTA transconductor

.subckt ota vdd rfp rfn vrfb vcg oxp oxn

* RF coupling, 8 pF, large against the input gate of the 468 um devices
xcin1 rfp g1 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcin2 rfn g2 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* Gate bias from vrfb, about 19 kOhm for a corner near 1 MHz
* The poly resistors of this cell sit over its nwell, so their body is vdd (the cell has no vss pin).
xrb1 vrfb g1 vdd sky130_fd_pr__res_high_po w=1 l=56
xrb2 vrfb g2 vdd sky130_fd_pr__res_high_po w=1 l=56

* Triode input pair, 104 fingers of 4.5 um, gm1 about 35 mS at V_SD = 0.24 V at tt
* The width sets gm1 at the hot corners, where the mobility is lowest, and the 0.3 V overdrive keeps
* the current I = gm1 (V_ov - V_SD/2) near 6.4 mA per side.
xm1 s1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=468 l=0.15 nf=104 ad=67.86 as=69.17 pd=498.2 ps=507.7
xm2 s2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=468 l=0.15 nf=104 ad=67.86 as=69.17 pd=498.2 ps=507.7

* Cascodes, 10 um fingers at 2 to 9 uA/um for gm3 well above gds1
* L = 0.18 cuts the DIBL to about 40% of L = 0.15 and still leaves vcg at 0.2 V at ss_cold.
xm3 oxp c3 s1 vdd sky130_fd_pr__pfet_01v8 w=960 l=0.18 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008
xm4 oxn c4 s2 vdd sky130_fd_pr__pfet_01v8 w=960 l=0.18 nf=96 ad=139.2 as=142.1 pd=987.8 ps=1008

* Cascode gate feed, about 250 Ohm
* The replica cascode sits on vcg directly, so these gates must follow vcg as fast, or a V_CTL step
* moves the quad current and kicks the IF common mode.
xrc3 vcg c3 vdd sky130_fd_pr__res_high_po w=2 l=1
xrc4 vcg c4 vdd sky130_fd_pr__res_high_po w=2 l=1

* Cross-coupled regulation, 8 pF against about 2.2 pF at each cascode gate (coupling 0.78)
xc5 s1 c4 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xc6 s2 c3 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* Wire-load estimates
cw1 s1 vdd 20f
cw2 s2 vdd 20f
cw3 oxp vdd 30f
cw4 oxn vdd 30f

.ends ota
