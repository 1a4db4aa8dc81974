* Switching quad

.subckt quad fp fn lp ln ifp ifn vss

* Switches M7 to M10
* W = 48 um halves the quad input resistance against the cascode-side capacitance.
* Each switch is drawn as two groups of four 6 um fingers in a common-centroid array. The folding node
* takes the two inner diffusion strips of each group and the IF node the three others, to keep the
* quad-side folding capacitance small, so ad and pd count six strips and as and ps four.
xm7 ifp lp fp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=10.44 as=6.96 pd=75.48 ps=50.32
xm8 ifn ln fp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=10.44 as=6.96 pd=75.48 ps=50.32
xm9 ifp ln fn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=10.44 as=6.96 pd=75.48 ps=50.32
xm10 ifn lp fn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=10.44 as=6.96 pd=75.48 ps=50.32

.ends quad
