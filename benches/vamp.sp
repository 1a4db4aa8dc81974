* vamp: loop gain of the V_CTL amplifier, broken at the cascode gate line by Tian's probe
.include held.spice
vprobe vlg_drive vlg_load dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* balance the quad at its gate bias
op
set vbase = $&v(vlob)
destroy all
alter vlp dc = $vbase
alter vln dc = $vbase

* both V_CTL extremes
foreach control $&vctl_max $&vctl_min
  alter vctl dc = $control
  alter @vcgprobe[acmag] = 1
  ac dec 20 1k 20g
  wrdata vamp_{$control}_v.txt v(vcg_drive) i(vcgprobe)
  destroy all
  alter @vcgprobe[acmag] = 0
  alter @icgprobe[acmag] = 1
  ac dec 20 1k 20g
  wrdata vamp_{$control}_i.txt v(vcg_drive) i(vcgprobe)
  destroy all
  alter @icgprobe[acmag] = 0
end
.endc
.end
