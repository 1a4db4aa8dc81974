* cmstep: common-mode current step with the LO running, cross-check of the loop margin
.include harness.spice
.param a_rf=0 i_step=100u

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

* pull the same current from both IF nodes at 30 ns
istepp ifp 0 pwl(0 0 30n 0 30.1n {i_step})
istepn ifn 0 pwl(0 0 30n 0 30.1n {i_step})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 60n
wrdata cmstep.txt v(ifp) v(ifn)
echo "f_lo $&f_lo" > cmstep.stim
echo "step 30e-9" >> cmstep.stim
.endc
.end
