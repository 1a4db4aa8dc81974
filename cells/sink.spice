* Folding sinks

.subckt sink dp dn vss vbq vbr

* Fixed part, 17 times the vbq diode for 1.7 mA
* The other 0.8 mA of I_Q/2 comes through the vbr mirror with the 100 uA follower bias current.
xmqp dp vbq vss vss sky130_fd_pr__nfet_01v8 w=119 l=0.35 nf=34 ad=17.3 as=18.3 pd=126.3 ps=133.4
xmqn dn vbq vss vss sky130_fd_pr__nfet_01v8 w=119 l=0.35 nf=34 ad=17.3 as=18.3 pd=126.3 ps=133.4

* Replica mirror, N = 8 times the vbr diode
* The sinks hang on the quad side of the coil, where their drain capacitance sits beside the quad's low
* input resistance. L = 0.35 with the W/L of L = 0.5 cuts that capacitance by 0.7, which buys more at
* 2 GHz than the lower output conductance of longer devices buys at low frequency.
xmrp dp vbr vss vss sky130_fd_pr__nfet_01v8 w=560 l=0.35 nf=160 ad=81.2 as=82.2 pd=596 ps=604
xmrn dn vbr vss vss sky130_fd_pr__nfet_01v8 w=560 l=0.35 nf=160 ad=81.2 as=82.2 pd=596 ps=604

* Wire-load estimates
cwp dp vss 20f
cwn dn vss 20f

.ends sink
