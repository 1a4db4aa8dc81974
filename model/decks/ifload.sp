* model block: IF output impedance in each mode, LO held, RF idle
.include @HEADER@
.include @CELLS@
.include @HELD@
vprobe vlg_drive vlg_load dc 0
iprobe ifn ifp dc 0 ac 1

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

* the next stage is in the held netlist and is taken out again by the script
ac lin 1 110meg 110meg
let zif = v(ifp) - v(ifn)
wrdata ifload_hi.txt zif
destroy all
alter vhi dc = 0
ac lin 1 110meg 110meg
let zif = v(ifp) - v(ifn)
wrdata ifload_lo.txt zif
.endc
.end
