* Switching quad

.subckt quad fp fn lp ln ifp ifn vss

* Switches M7 to M10
* W = 48 um halves the quad input resistance against the cascode-side capacitance. The folding node
* takes the four inner diffusion strips of each device and the IF node the five others,
* to keep the quad-side folding capacitance small.
xm7 ifp lp fp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32
xm8 ifn ln fp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32
xm9 ifp ln fn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32
xm10 ifn lp fn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=8.7 as=6.96 pd=62.9 ps=50.32

* Wire-load estimates for the quad routing
cwfp fp vss 10f
cwfn fn vss 10f
cwifp ifp vss 10f
cwifn ifn vss 10f

.ends quad
