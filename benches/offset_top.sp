* offset_top: IF DC offset at the top of the RF band, LO 2.11 GHz, RF idle, high mode, maximum V_CTL
.include harness.spice
.param a_rf=0
* RF 2 GHz, so the LO runs at 2.11 GHz, the highest LO of the band
.param f_rf=2.0g

* The readings are the last two windows of 8 LO periods of the hold; 80 ns brings mismatch samples at
* tt, ss_hot and ss_cold within 0.1 mV of their settled offset.
.param hold_top=80n
.csparam end_top={hold_top}

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&end_top
wrdata offset_top.txt v(ifp) v(ifn)

* write the segment end for the readings
echo "f_lo $&f_lo" > offset_top.stim
echo "end_top $&end_top" >> offset_top.stim
.endc
.end
