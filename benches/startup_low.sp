* startup_low: supply ramp in low mode with the RF on and the LO at 0.31 GHz
.include harness.spice
.param f_rf=0.2g

* ramp the supply and the reference together, hi held low
vvdd vdd 0 pwl(0 0 20n 0 220n {vdd})
vctl vdd ctl pwl(0 0 20n 0 220n {vctl_max})
iref vdd iref pwl(0 0 20n 0 220n {i_ref})
vhi hi 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 20 ps steps give the same figures as 10 ps at tt and ss_cold in half the time
tran 20p 2.4u
wrdata startup_low.txt v(vdd) v(ifp) v(ifn)
echo "f_if $&f_if" > startup_low.stim
echo "vdd $&supply" >> startup_low.stim
.endc
.end
