* lofold: folding current to IF current with the LO running, 1 GHz, maximum V_CTL
.include ../cells/bias.spice
.include ../cells/vamp.spice
.include ../cells/repfollow.spice
.include ../cells/fixfollow.spice
.include ../cells/ota.spice
.include ../cells/sink.spice
.include ../cells/lpk.spice
.include ../cells/quad.spice
.include ../cells/lobuf.spice
.include stimulus.spice

* differential RF current into the cascode drains, per side
.param a_inj=0.1m
.csparam a_inj={a_inj}

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
xbias vdd 0 iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vgc bias
xvamp vdd 0 ctl ct sr vbn vbp vcg vamp
xrepf vdd 0 vbp vc rr vbr vbr repfollow
xfixf vdd 0 vbp vc vbq vbq fixfollow
xota vdd 0 rfp rfn vrfb vcg oxp oxn vgc ota
xsink fp fn 0 vbq vbr sink
xlpk oxp oxn fp fn 0 lpk
xquad fp fn lp ln ifp ifn 0 quad
xlobuf vdd 0 lop lon vbn vlob lp ln lobuf

* RF pins idle on their source resistance
rrfp rfp 0 {r_source}
rrfn rfn 0 {r_source}

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

iinjp 0 oxp dc 0 sin(0 {a_inj} {f_rf})
iinjn 0 oxn dc 0 sin(0 {-a_inj} {f_rf})

* IF nodes held at the common mode
vifp ifp 0 {vdd-0.65}
vifn ifn 0 {vdd-0.65}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 60n
wrdata lofold.txt i(vifp) i(vifn)
echo "f_rf $&f_rf" > lofold.stim
echo "f_if $&f_if" >> lofold.stim
echo "a_inj $&a_inj" >> lofold.stim
.endc
.end
