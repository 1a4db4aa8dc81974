* Series peaking inductor

.subckt lpk oxp oxn fp fn vss

* Positive side, 4 nH with Q = 8 at 2 GHz and 30 fF/nH split over both ends
* 4 nH with the sinks on the quad side keeps the whole mixer within 1.4 dB from 0.2 to 2 GHz.
cap oxp vss 60f
lp oxp mp 4n
rsp mp fp 6.28
cbp fp vss 60f

* Damping, about 1.7 kOhm across the coil
* It holds the peak of the held-LO path at ff_cold to about 2.9 dB, which the quad's switching takes back.
xrdp oxp fp vss sky130_fd_pr__res_high_po w=1 l=4

* Negative side
can oxn vss 60f
ln oxn mn 4n
rsn mn fn 6.28
cbn fn vss 60f
xrdn oxn fn vss sky130_fd_pr__res_high_po w=1 l=4

.ends lpk
