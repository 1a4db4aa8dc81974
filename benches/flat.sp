* flat: gain against RF frequency, high mode, maximum V_CTL
.include harness.spice

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* step the RF with the LO 110 MHz above it; 1.85 GHz sits where the RF path peaks
foreach rf 0.2e9 0.3e9 0.5e9 0.7e9 1.0e9 1.4e9 1.7e9 1.85e9 2.0e9
  alterparam f_rf=$rf
  reset
  tran 5p 60n
  wrdata flat_{$rf}.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lp) v(xdut.ln)
  echo "f_rf $&f_rf" > flat_{$rf}.stim
  echo "f_lo $&f_lo" >> flat_{$rf}.stim
  echo "f_if $&f_if" >> flat_{$rf}.stim
  destroy all
end
.endc
.end
