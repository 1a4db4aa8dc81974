* quad_conv: quad alone, RF current into the folding nodes to IF current, LO through the LO buffer
.include ../cells/quad.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/vamp.spice
.include ../cells/repfollow.spice
.include stimulus.spice

* folding-node drive, the sink current I_Q/2 and the RF current per side
.param i_sink=2.5m a_fold=0.2m

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}

xbias vdd 0 iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vrfb bias
xvamp vdd 0 ctl ct sr vbn vbp vcg vamp

* replica drain held by its follower, as in the mixer, since the V_CTL amplifier reads the replica
xrepf vdd 0 vbp vc rr vbr vbr repfollow
xlobuf vdd 0 lop lon vbn vlob lp ln lobuf
xquad fp fn lp ln ifp ifn 0 quad

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

* sinks and differential RF current, each RF source read through its own zero-volt source
isinkp fp 0 dc {i_sink}
isinkn fn 0 dc {i_sink}
irfp 0 rfp_in dc 0 sin(0 {a_fold} {f_rf})
vrfp rfp_in fp dc 0
irfn 0 rfn_in dc 0 sin(0 {-a_fold} {f_rf})
vrfn rfn_in fn dc 0

* IF nodes held at the common mode
vifp ifp 0 {vdd-0.65}
vifn ifn 0 {vdd-0.65}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run from the operating point
tran 5p 60n
wrdata quad_conv.txt i(vifp) i(vifn) i(vrfp) i(vrfn)
echo "f_rf $&f_rf" > quad_conv.stim
echo "f_lo $&f_lo" >> quad_conv.stim
echo "f_if $&f_if" >> quad_conv.stim
.endc
.end
