* followstep: current steps into the follower gate lines, cross-check of their loop margins
.include held.spice
vprobe vlg_drive vlg_load dc 0
.param i_step_br=10u i_step_bq=10u

* replica line at 20 ns, fixed line at 220 ns
istepbr 0 vbr_drive pwl(0 0 20n 0 21n {i_step_br})
istepbq 0 vbq_drive pwl(0 0 220n 0 221n {i_step_bq})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vbase = $&v(vlob)
destroy all
alter vlp dc = $vbase
alter vln dc = $vbase
tran 20p 420n
wrdata followstep.txt v(vbr_load) v(vbq_load)
echo "step_br 20e-9" > followstep.stim
echo "stop_br 220e-9" >> followstep.stim
echo "step_bq 220e-9" >> followstep.stim
echo "stop_bq 420e-9" >> followstep.stim
.endc
.end
