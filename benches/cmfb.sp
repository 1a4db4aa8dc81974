* cmfb: common-mode loop gain, broken at the load-gate line by Tian's probe
.include held.spice
vprobe vlg_drive vlg_load dc 0 ac 1
iprobe 0 vlg_drive dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the quad gate bias
op
set vbase = $&v(vlob)
destroy all

* both modes, both V_CTL extremes, quad balanced and held each way
foreach mode 1 0
  let vhigh = $mode * supply
  alter vhi dc = $&vhigh
  foreach control $&vctl_max $&vctl_min
    alter vctl dc = $control
    foreach swing 0 0.2 -0.2
      let up = $vbase + $swing
      let down = $vbase - $swing
      alter vlp dc = $&up
      alter vln dc = $&down
      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      ac dec 20 1k 20g
      wrdata cmfb_{$mode}_{$control}_{$swing}_v.txt v(vlg_drive) i(vprobe)
      destroy all
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 1
      ac dec 20 1k 20g
      wrdata cmfb_{$mode}_{$control}_{$swing}_i.txt v(vlg_drive) i(vprobe)
      destroy all
    end
  end
end
.endc
.end
