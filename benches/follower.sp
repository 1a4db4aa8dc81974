* follower: loop gain of the two flipped voltage followers, broken at their gate lines by Tian's probe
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

* replica and fixed lines at both V_CTL extremes
foreach control $&vctl_max $&vctl_min
  alter vctl dc = $control
  alter @vbrprobe[acmag] = 1
  ac dec 20 1k 20g
  wrdata follower_br_{$control}_v.txt v(vbr_drive) i(vbrprobe)
  destroy all
  alter @vbrprobe[acmag] = 0
  alter @ibrprobe[acmag] = 1
  ac dec 20 1k 20g
  wrdata follower_br_{$control}_i.txt v(vbr_drive) i(vbrprobe)
  destroy all
  alter @ibrprobe[acmag] = 0
  alter @vbqprobe[acmag] = 1
  ac dec 20 1k 20g
  wrdata follower_bq_{$control}_v.txt v(vbq_drive) i(vbqprobe)
  destroy all
  alter @vbqprobe[acmag] = 0
  alter @ibqprobe[acmag] = 1
  ac dec 20 1k 20g
  wrdata follower_bq_{$control}_i.txt v(vbq_drive) i(vbqprobe)
  destroy all
  alter @ibqprobe[acmag] = 0
end
.endc
.end
