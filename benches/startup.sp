* startup: supply ramp with the LO running at 0.31 GHz
.include harness.spice
.param f_rf=0.2g a_rf=0

* ramp the supply and the reference together
vvdd vdd 0 pwl(0 0 20n 0 220n {vdd})
vctl vdd ctl pwl(0 0 20n 0 220n {vctl_max})
iref vdd iref pwl(0 0 20n 0 220n {i_ref})
vhi hi 0 pwl(0 0 20n 0 220n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 3u
wrdata startup.txt v(vdd) v(ifp) v(ifn) i(vvdd)

* show that the LO tail reference has started: its replica voltage and the gate swing at the end
meas tran lo_ref_end_v avg v(xdut.xlobuf.xref.x) from=2.9u to=3u
meas tran lo_gate_pp_end_v pp v(xdut.lp) from=2.9u to=3u
echo "f_lo $&f_lo" > startup.stim
echo "vdd $&supply" >> startup.stim
.endc
.end
