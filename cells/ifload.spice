* IF load
.subckt ifload vdd vss ifp ifn vlg hi

* current loads
* 1000/0.6 gives a current difference near 7 uA sigma without source resistors, so all of V_SD is left for swing
xm11 ifp vlg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.6 nf=50 ad=145 as=150.8 pd=1014 ps=1055
xm12 ifn vlg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.6 nf=50 ad=145 as=150.8 pd=1014 ps=1055

* low-gain branches
* The switch sources meet at ys, which xr15 ties to vdd. Each switch still gets the full supply as V_SG,
* but the branches carry only differential current, so the common-mode loop is the same in both modes.
* xr15 is about 48k, large against the IF common-mode resistance
xr15 vdd ys vss sky130_fd_pr__res_high_po w=0.69 l=100
* 100/0.15 keeps the on-resistance small against R_lo at ss_cold
xm13 d13 hi ys vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xm14 d14 hi ys vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* R_lo about 390 Ohm, a 6.2 dB step at tt together with the switch
xr13 d13 m13 vss sky130_fd_pr__res_high_po w=5.73 l=4.6
xr14 d14 m14 vss sky130_fd_pr__res_high_po w=5.73 l=4.6
* keep-alive resistors, about 100k
* They hold the switch drains at vdd in high mode, so C_lo stays charged and a change of mode starts
* from the state that an operating point gives. In low mode they sit across the switches.
xr16 vdd d13 vss sky130_fd_pr__res_high_po w=0.69 l=208
xr17 vdd d14 vss sky130_fd_pr__res_high_po w=0.69 l=208
* C_lo 20 pF blocks DC and is 72 Ohm at 110 MHz
xc13 ifp m13 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc14 ifn m14 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* ripple filter
* C_if 66 fF sets Z_d to 0.9k at 110 MHz, because the loads and the cmfb Miller capacitors carry the rest of the node capacitance
xc15 ifp vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xc16 ifn vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* wire-load estimates, IF routing across the load array and the load gate line
cwifp ifp vss 20f
cwifn ifn vss 20f
cwvlg vlg vss 15f

* C_lo bottom plates, about 0.02 fF/um2 as Magic extracts under the OTA's MIM units, which the kit's
* MIM model leaves out
cwm13 m13 vss 0.2p
cwm14 m14 vss 0.2p

.ends ifload
