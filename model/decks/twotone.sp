* model comparison: two tones 10 MHz apart, @VIEW@
.include @HEADER@
.include @CELLS@
.include @STIMULUS@

.param f_rf2={f_rf+10meg}

@DUT@

* two RF tones, 50 Ohm per side
vrfp rfp_tone1 0 dc 0 sin(0 {a_rf} {f_rf})
vrfp2 rfp_tone2 rfp_tone1 dc 0 sin(0 {a_rf} {f_rf2})
rrfp rfp_tone2 rfp {r_source}
vrfn rfn_tone1 0 dc 0 sin(0 {-a_rf} {f_rf})
vrfn2 rfn_tone2 rfn_tone1 dc 0 sin(0 {-a_rf} {f_rf2})
rrfn rfn_tone2 rfn {r_source}

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

* next stage, supplies and controls
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}
vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

.control
@OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
