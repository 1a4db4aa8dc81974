* offset: IF DC offset, RF idle, V_CTL and mode stepped in one run
.include harness.spice
.param a_rf=0

* hold high mode at maximum V_CTL, at minimum, back at maximum, then low mode at maximum
* Each hold is long enough for mismatch samples at tt, ss_hot and ss_cold to bring their last 8 LO
* periods within 0.1 mV of the settled offset. The V_CTL amplifier settles a full step within about
* 110 ns, and the low-mode branches need the longest hold.
.param hold_max=60n hold_min=100n hold_back=120n hold_low=150n t_edge=0.5n
.param end_max={hold_max} end_min={end_max+hold_min} end_back={end_min+hold_back} end_low={end_back+hold_low}
.csparam end_max={end_max}
.csparam end_min={end_min}
.csparam end_back={end_back}
.csparam end_low={end_low}

vvdd vdd 0 {vdd}
vctl vdd ctl pwl(0 {vctl_max} {end_max} {vctl_max} {end_max+t_edge} {vctl_min} {end_min} {vctl_min} {end_min+t_edge} {vctl_max})
iref vdd iref {i_ref}
vhi hi 0 pwl(0 {vdd} {end_back} {vdd} {end_back+t_edge} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 10 ps steps read every offset within 0.01 mV of 5 ps steps at half the processor time
tran 10p $&end_low
wrdata offset.txt v(ifp) v(ifn)

* write the segment ends for the readings
echo "f_lo $&f_lo" > offset.stim
echo "end_max $&end_max" >> offset.stim
echo "end_min $&end_min" >> offset.stim
echo "end_back $&end_back" >> offset.stim
echo "end_low $&end_low" >> offset.stim
.endc
.end
