* gain: the four corners of the control range at 1 GHz
.include harness.spice

vvdd vdd 0 {vdd}
vctl vdd ctl_source {vctl_max}
rctl ctl_source ctl 1m
iref vdd iref {i_ref}
vhi hi 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "f_rf $&f_rf" > gain.stim
echo "f_lo $&f_lo" >> gain.stim
echo "f_if $&f_if" >> gain.stim

* high mode at both V_CTL extremes
tran 10p 60n
wrdata gain_hh.txt v(ifp) v(ifn) v(rfp) v(rfn)
destroy all
alter vctl dc = $&vctl_min
tran 10p 60n
wrdata gain_hl.txt v(ifp) v(ifn) v(rfp) v(rfn)
destroy all

* low mode at both V_CTL extremes
alter vhi dc = 0
tran 10p 60n
wrdata gain_ll.txt v(ifp) v(ifn) v(rfp) v(rfn)
destroy all
alter vctl dc = $&vctl_max
tran 10p 60n
wrdata gain_lh.txt v(ifp) v(ifn) v(rfp) v(rfn)
destroy all

* high mode at minimum V_CTL, ctl driven through 10 kOhm
alter vhi dc = $&supply
alter vctl dc = $&vctl_min
alter rctl = 10k
tran 10p 60n
wrdata gain_hl_driver.txt v(ifp) v(ifn) v(rfp) v(rfn)
.endc
.end
