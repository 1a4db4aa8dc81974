* startup_open: supply ramp with ctl left open and the LO running at 0.31 GHz
.include harness.spice
.param f_rf=0.2g a_rf=0

* ramp the supply and the reference together; ctl has no source
vvdd vdd 0 pwl(0 0 20n 0 220n {vdd})
iref vdd iref pwl(0 0 20n 0 220n {i_ref})
vhi hi 0 pwl(0 0 20n 0 220n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2u
let vsd = v(vdd) - v(xdut.xota.s1)
let vctl = v(vdd) - v(ctl)
wrdata startup.txt v(vdd) v(ifp) v(ifn) i(vvdd) vsd vctl
echo "f_lo $&f_lo" > startup.stim
echo "vdd $&supply" >> startup.stim
echo "vctl_min $&vctl_min" >> startup.stim
.endc
.end
