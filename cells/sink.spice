* Folding sinks

.subckt sink dp dn vss vbq vbr

* Fixed part, 21 times the vbq diode for 2.1 mA
* The other 0.4 mA of I_Q/2 comes through the vbr mirror with the follower bias current.
xmqp dp vbq vss vss sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=42 ad=30.45 as=31.9 pd=222.2 ps=232.8
xmqn dn vbq vss vss sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=42 ad=30.45 as=31.9 pd=222.2 ps=232.8

* Replica mirror, N = 8 times the vbr diode, up to 11 uA/um at maximum V_CTL
* L = 0.5 lowers the output conductance at 0.3 V of V_DS by about a tenth against L = 0.3.
xmrp dp vbr vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.4 pd=846.4 ps=857
xmrn dn vbr vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.4 pd=846.4 ps=857

* Wire-load estimates
cwp dp vss 20f
cwn dn vss 20f

.ends sink
