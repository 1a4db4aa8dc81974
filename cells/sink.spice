* Folding sinks

.subckt sink dp dn vss vbq vbr

* Fixed part, 9 times the vbq diode for 0.9 mA
* The other 1.6 mA of I_Q/2 comes through the vbr mirror with the 200 uA follower bias current.
xmqp dp vbq vss vss sky130_fd_pr__nfet_01v8 w=63 l=0.35 nf=18 ad=9.14 as=10.15 pd=66.9 ps=74.1
xmqn dn vbq vss vss sky130_fd_pr__nfet_01v8 w=63 l=0.35 nf=18 ad=9.14 as=10.15 pd=66.9 ps=74.1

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
