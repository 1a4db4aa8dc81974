* cmfb: common-mode loop gain, broken at the load-gate line by Tian's probe
.include held.spice
.include ../cells/lobuf.spice
vprobe vlg_drive vlg_load dc 0 ac 1
iprobe 0 vlg_drive dc 0 ac 0

* LO buffer, linked to the core only for the balanced cases
* The link resistors open or close the buffer's bias and outputs with one parameter, so the held cases
* see the core alone and the balanced cases see the quad gates as the buffer drives them.
.param r_link=1e12
xlobuf vdd 0 lop lon vbn_link vlob_link lp_link ln_link lobuf
rlinkvbn vbn vbn_link {r_link}
rlinkvlob vlob vlob_link {r_link}
rlinkp lp_link lp {r_link}
rlinkn ln_link ln {r_link}

* LO inputs idle through 50 Ohm
rlop lop 0 {r_source}
rlon lon 0 {r_source}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* find the quad gate bias
op
set vbase = $&v(vlob)
destroy all

* quad held each way through the holding sources, both modes, both V_CTL extremes
foreach mode 1 0
  let vhigh = $mode * supply
  alter vhi dc = $&vhigh
  foreach control $&vctl_max $&vctl_min
    alter vctl dc = $control
    foreach swing 0.2 -0.2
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

* quad balanced by the LO buffer itself, holding sources open
alterparam r_link=1m
alterparam r_lo_out=1e12
reset
foreach mode 1 0
  let vhigh = $mode * supply
  alter vhi dc = $&vhigh
  foreach control $&vctl_max $&vctl_min
    alter vctl dc = $control
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 20 1k 20g
    wrdata cmfb_{$mode}_{$control}_lobuf_v.txt v(vlg_drive) i(vprobe)
    destroy all
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 20 1k 20g
    wrdata cmfb_{$mode}_{$control}_lobuf_i.txt v(vlg_drive) i(vprobe)
    destroy all
  end
end
.endc
.end
