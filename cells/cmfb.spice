* IF common-mode feedback
.subckt cmfb vdd vss ifp ifn vcm vbn vlg

* sense divider
* 20k units, two in series per side. The third leg to vdd lifts the sense node by a third of the
* headroom, so the nfet pair and its tails stay saturated at ss_cold.
xr1 ifp sp vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr2 sp vs vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr3 ifn sn vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr4 sn vs vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr5 vdd su vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr6 su vs vss sky130_fd_pr__res_high_po w=1.41 l=84.5

* reference divider
* same units and ratio, so vs equals vr exactly when the IF common mode equals vcm
xr7 vcm vr vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr8 vdd ru vss sky130_fd_pr__res_high_po w=1.41 l=84.5
xr9 ru vr vss sky130_fd_pr__res_high_po w=1.41 l=84.5

* input pair with split tail
* xr10 (9k) between the sources cuts the loop gain-bandwidth by about 3.5. It carries no DC current,
* so it costs no headroom, and each tail keeps its full current for slewing the load gate line.
* 10/0.5 pair, weak inversion with a small gate load on the sense node
xm1 da vs sa vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2 db vr sb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xr10 sa sb vss sky130_fd_pr__res_high_po w=1.41 l=36.9
* half a vbn unit each, 24 uA
xm3 sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror to the load gate line
* 160/0.35, short so da stays above the pair sources at ss_cold, wide for matching
xm4 da da vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* dummy diode gives xm2 the V_DS of xm1
xm5 db db vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* xr11 (10k) drops about 0.24 V so xm6 works at the V_SD of xm4, which removes the mirror's CM offset
xm6 d6 da vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
xr11 d6 vlg vss sky130_fd_pr__res_high_po w=1.41 l=41.2
* same half unit as the tails, against xm6
xm7 vlg vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitors
* 0.1 pF each roughly doubles the gate-drain capacitance of the loads. They split the poles of vlg and
* the IF common mode, and they are counted in the IF node capacitance in place of part of C_if.
xc2 ifp vlg sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3 ifn vlg sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* wire-load estimates, sense and reference nodes, and the Miller capacitors' bottom plates on vlg
cwvs vs vss 5f
cwvr vr vss 5f
cwvlg vlg vss 2f

.ends cmfb
