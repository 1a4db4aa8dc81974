* iip3: two tones at 1.00 and 1.01 GHz, at maximum and minimum gain
.include harness.spice
.param tone2=1
.param p_rf_dbm=-22


vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "f_rf $&f_rf" > iip3.stim
echo "f_lo $&f_lo" >> iip3.stim
echo "f_if $&f_if" >> iip3.stim

* maximum gain at three levels well below the 1 dB point
* The gain settles by about 0.025 dB in the first 100 ns after the LO starts (ff, 85 C, 1.98 V, high
* passives, extracted core), which a window from 20 ns read as IM3 64 dB below the tones. Each run
* therefore lasts 320 ns, and only its last 200 ns are read.
foreach level -32 -27 -22
  alterparam p_rf_dbm=$level
  reset
  tran 5p 320n
  wrdata iip3_max_{$level}.txt v(ifp) v(ifn) v(rfp) v(rfn)
  destroy all
end

* one tone near the budgeted 1 dB point, for the IF swing
alterparam tone2=0
alterparam p_rf_dbm=-12
reset
tran 5p 60n
wrdata iip3_swing.txt v(ifp) v(ifn) v(rfp) v(rfn)
destroy all

* lowest gain: low mode, minimum V_CTL
alterparam tone2=1
foreach level -16 -11
  alterparam p_rf_dbm=$level
  reset
  alter vctl dc = $&vctl_min
  alter vhi dc = 0
  tran 5p 320n
  wrdata iip3_min_{$level}.txt v(ifp) v(ifn) v(rfp) v(rfn)
  destroy all
end
.endc
.end
