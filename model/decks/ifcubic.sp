* model block: two folding-current tones to the IF voltage with the LO running and the IF loaded, in each mode
.include @HEADER@
.include @CELLS@
.include @STIMULUS@

.param a_inj=0.2m
.param f_rf2={f_rf+10meg}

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

* two differential current tones into the cascode drains
iinjp 0 oxp dc 0 sin(0 {a_inj} {f_rf})
iinjp2 0 oxp dc 0 sin(0 {a_inj} {f_rf2})
iinjn 0 oxn dc 0 sin(0 {-a_inj} {f_rf})
iinjn2 0 oxn dc 0 sin(0 {-a_inj} {f_rf2})

* IF load, high mode, and next stage
vhi hi 0 {vdd}
xload vdd 0 ifp ifn vlg hi ifload
xcmfb vdd 0 ifp ifn vcm vbn vlg cmfb
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
