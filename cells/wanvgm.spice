* Wanvgm variable-gain downconverter
.include bias.spice
.include vamp.spice
.include ota.spice
.include lpk.spice
.include repfollow.spice
.include fixfollow.spice
.include sink.spice
.include quad.spice
.include lobuf.spice
.include ifload.spice
.include cmfb.spice

.subckt wanvgm vdd vss rfp rfn lop lon ifp ifn ctl hi iref
xbias vdd vss iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vgc bias
xvamp vdd vss ctl ct sr vbn vbp vcg vamp
xrepf vdd vss vbp vc rr vbr vbr repfollow
xfixf vdd vss vbp vc vbq vbq fixfollow
xota vdd vss rfp rfn vrfb vcg oxp oxn vgc ota
xsink fp fn vss vbq vbr sink
xlpk oxp oxn fp fn vss lpk
xquad fp fn lp ln ifp ifn vss quad
xlobuf vdd vss lop lon vbn vlob lp ln lobuf
xload vdd vss ifp ifn vlg hi ifload
xcmfb vdd vss ifp ifn vcm vbn vlg cmfb
.ends wanvgm
