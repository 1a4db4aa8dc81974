* rfpath: RF pins to quad current, LO held, high mode, maximum V_CTL
.include held.spice
vprobe vlg_drive vlg_load dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vbase = $&v(vlob)
destroy all
let up = $vbase + 0.2
let down = $vbase - 0.2
alter vlp dc = $&up
alter vln dc = $&down
alter @vrf[acmag] = 1
ac dec 40 100meg 4g
let fold = i(vfoldp) - i(vfoldn)
let pins = v(rfp) - v(rfn)
wrdata rfpath.txt fold pins
.endc
.end
