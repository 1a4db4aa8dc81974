* Mixer core without the LO buffer
.include ../cells/bias.spice
.include ../cells/vamp.spice
.include ../cells/ota.spice
.include ../cells/lpk.spice
.include ../cells/repfollow.spice
.include ../cells/fixfollow.spice
.include ../cells/sink.spice
.include ../cells/quad.spice
.include ../cells/ifload.spice
.include ../cells/cmfb.spice
.include stimulus.spice

* Quad gates come from the bench, through the LO buffer's output resistance or from an LO buffer
* on vbn. The supplies of the OTA and of the IF load, the folding path, the load-gate line, the
* cascode gate line and the two follower lines are split so that a bench can probe them.
.subckt core vdd vdd_ota vdd_load vss rfp rfn lp ln ifp ifn ctl hi iref vlob fold_p fold_n quad_p quad_n vlg_drive vlg_load vbr_drive vbr_load vbq_drive vbq_load vcg_drive vcg_load vbn
xbias vdd vss iref vcg_load vrfb vlob vcm vbn vbp vc rr sr ct vgc bias
xvamp vdd vss ctl ct sr vbn vbp vcg_drive vamp
xrepf vdd vss vbp vc rr vbr_drive vbr_load repfollow
xfixf vdd vss vbp vc vbq_drive vbq_load fixfollow
xota vdd_ota vss rfp rfn vrfb vcg_load oxp oxn vgc ota
xsink fold_p fold_n vss vbq_load vbr_load sink
xlpk oxp oxn fold_p fold_n vss lpk
xquad quad_p quad_n lp ln ifp ifn vss quad
xload vdd_load vss ifp ifn vlg_load hi ifload
xcmfb vdd vss ifp ifn vcm vbn vlg_drive cmfb
.ends core
