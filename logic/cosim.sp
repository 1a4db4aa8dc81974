* gain controller in d_cosim driving the mixer model, band @BAND@
.param vdd=@VDD@
.include @STIMULUS@
.include @CARD@
.param f_run=@F_RF@ f_run_lo={f_run+f_if}
.csparam f_run={f_run}

* mixer model
ndut vdd 0 rfp rfn lop lon ifp ifn ctl hi iref wvm

* RF sources, 50 Ohm per side
vrfp rfp_emf 0 dc 0 sin(0 {a_rf} {f_run})
rrfp rfp_emf rfp {r_source}
vrfn rfn_emf 0 dc 0 sin(0 {-a_rf} {f_run})
rrfn rfn_emf rfn {r_source}

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_run_lo-lo_ramp} {1/f_run_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_run_lo-lo_ramp} {1/f_run_lo})
rlon lon_emf lon {r_source}

* next stage and supplies
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}
vvdd vdd 0 {vdd}
iref vdd iref {i_ref}

* clock, reset and requests
asource [@INPUTS@] requests
.model requests d_source(input_file="@SOURCE@")

* controller
acontroller [@INPUTS@] [@OUTPUTS@] controller
.model controller d_cosim simulation="ivlng" sim_args=["@VVP@"]

* V_CTL below vdd from the code
acode [@CODE@] [@LEVELS@] code_dac
.model code_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5)
bctl ctl 0 v = @VCTL@

* mode at the supply level
ahi [hi_out] [hi] hi_dac
.model hi_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 5p @STOP@
let ifd = v(ifp) - v(ifn)
let rfd = v(rfp) - v(rfn)
wrdata @WAVES@ ifd rfd
eprvcd @WATCH@ > @EVENTS@
echo "f_rf $&f_run" > @STIM@
echo "f_if $&f_if" >> @STIM@
.endc
.end
