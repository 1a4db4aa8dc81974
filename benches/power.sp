* power: supply current with the LO running, high mode, maximum V_CTL
.include harness.spice

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 30n
wrdata power.txt i(vvdd)
echo "f_lo $&f_lo" > power.stim
echo "vdd $&supply" >> power.stim
.endc
.end
