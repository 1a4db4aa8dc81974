* model block: RF pins to quad current, LO held, at the V_CTL extremes
.include @HEADER@
.include @CELLS@
.include @HELD@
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

foreach vc @EXTREMES@
  alter vctl dc = $vc
  ac dec 40 100meg 4g
  let fold = (i(vfoldp) - i(vfoldn)) / 2
  let pins = v(rfp) - v(rfn)
  wrdata rfpath_{$vc}.txt fold pins
  destroy all
end
.endc
.end
