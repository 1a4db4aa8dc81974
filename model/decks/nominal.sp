* model block: whole mixer with the LO running and the RF idle, @VIEW@
.include @HEADER@
.include @CELLS@
.include @STIMULUS@

@DUT@

* RF pins idle on their source resistance
rrfp rfp 0 {r_source}
rrfn rfn 0 {r_source}

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

* next stage
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}

* vvdd feeds the vdd pin alone, so iref and ctl hang from a copy of it
vvdd vdd 0 {vdd}
vref vref 0 {vdd}
vctl vref ctl {vctl_max}
iref vref iref {i_ref}
vhi hi 0 {vdd}

.control
@OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames

* high mode, maximum V_CTL
tran 5p 60n
wrdata @NAME@.txt v(ifp) v(ifn) i(vvdd)
echo "f_lo $&f_lo" > @NAME@.stim
echo "vctl $&vctl_max" >> @NAME@.stim
.endc
.end
