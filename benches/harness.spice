* Wanvgm test harness
.include ../cells/wanvgm.spice
.include stimulus.spice

* second RF tone, off unless a bench sets tone2=1
.param tone2=0 f_rf2=1.01g

* mixer
xdut vdd 0 rfp rfn lop lon ifp ifn ctl hi iref wanvgm

* RF sources, 50 Ohm per side
vrfp rfp_tone1 0 dc 0 sin(0 {a_rf} {f_rf})
vrfp2 rfp_tone2 rfp_tone1 dc 0 sin(0 {tone2*a_rf} {f_rf2})
rrfp rfp_tone2 rfp {r_source}
vrfn rfn_tone1 0 dc 0 sin(0 {-a_rf} {f_rf})
vrfn2 rfn_tone2 rfn_tone1 dc 0 sin(0 {-tone2*a_rf} {f_rf2})
rrfn rfn_tone2 rfn {r_source}

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

* next stage
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}
