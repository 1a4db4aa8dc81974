* offset: IF DC offset, RF idle, V_CTL and mode stepped in one run
.include harness.spice
.param a_rf=0

* high mode at maximum V_CTL, then minimum, then low mode at maximum
* Each step settles in about 40 ns, so each segment is 50 ns long.
vvdd vdd 0 {vdd}
vctl vdd ctl pwl(0 {vctl_max} 50n {vctl_max} 50.5n {vctl_min} 100n {vctl_min} 100.5n {vctl_max})
iref vdd iref {i_ref}
vhi hi 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 150n
wrdata offset.txt v(ifp) v(ifn)
echo "f_lo $&f_lo" > offset.stim
echo "step 50e-9" >> offset.stim
.endc
.end
