* Folding sinks

.subckt sink dp dn vss vbq vbr

* Fixed part, 21 times the vbq diode for 2.1 mA
* The other 0.4 mA of I_Q/2 comes through the vbr mirror with the follower bias current.
xmqp dp vbq vss vss sky130_fd_pr__nfet_01v8 w=147 l=0.35 nf=42 ad=21.3 as=22.3 pd=156 ps=163
xmqn dn vbq vss vss sky130_fd_pr__nfet_01v8 w=147 l=0.35 nf=42 ad=21.3 as=22.3 pd=156 ps=163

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
