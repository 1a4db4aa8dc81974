* offset: IF DC offset, RF idle, V_CTL and mode stepped in one run
.include harness.spice
.param a_rf=0

* high mode at maximum V_CTL, then minimum, then low mode at maximum
vvdd vdd 0 {vdd}
vctl vdd ctl pwl(0 {vctl_max} 20n {vctl_max} 20.5n {vctl_min} 40n {vctl_min} 40.5n {vctl_max})
iref vdd iref {i_ref}
vhi hi 0 pwl(0 {vdd} 40n {vdd} 40.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 60n
wrdata offset.txt v(ifp) v(ifn)
echo "f_lo $&f_lo" > offset.stim
echo "step 20e-9" >> offset.stim
.endc
.end
