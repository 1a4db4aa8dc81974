* mix: whole mixer, RF 1 GHz to IF 110 MHz
.include harness.spice
.param vctl={vctl_max}

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl}
iref vdd iref {i_ref}
vhi hi 0 {mode_hi*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run from the operating point
tran 5p 60n
wrdata mix.txt v(ifp) v(ifn) v(rfp) v(rfn)
echo "f_rf $&f_rf" > mix.stim
echo "f_lo $&f_lo" >> mix.stim
echo "f_if $&f_if" >> mix.stim
.endc
.end
