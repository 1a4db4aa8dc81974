* mode_settle: change of mode each way with the LO and RF running, maximum V_CTL
.include harness.spice
.param t_low=80n t_high=330n t_end=580n t_edge=2n
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_end={t_end}

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}

* switch to low mode and back
vhi hi 0 pwl(0 {vdd} {t_low} {vdd} {t_low+t_edge} 0 {t_high} 0 {t_high+t_edge} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 20 ps steps give the same figures as 10 ps at tt and ss_cold in about 60% of the time
tran 20p $&t_end
wrdata mode_settle.txt v(ifp) v(ifn)
echo "f_if $&f_if" > mode_settle.stim
echo "f_lo $&f_lo" >> mode_settle.stim
echo "t_low $&t_low" >> mode_settle.stim
echo "t_high $&t_high" >> mode_settle.stim
.endc
.end
