* model comparison: whole mixer, @VIEW@
.include @HEADER@
.include @CELLS@
.include @STIMULUS@

@DUT@

* RF sources, 50 Ohm per side
vrfp rfp_emf 0 dc 0 sin(0 {a_rf} {f_rf})
rrfp rfp_emf rfp {r_source}
vrfn rfn_emf 0 dc 0 sin(0 {-a_rf} {f_rf})
rrfn rfn_emf rfn {r_source}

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
