* lotail: loop gain of the LO buffer's tail reference, broken at its gate line by Tian's probe
.include ../cells/bias.spice
.include ../cells/vamp.spice
.include ../cells/repfollow.spice
.include ../cells/lobuf.spice
.include stimulus.spice

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
xbias vdd 0 iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vrfb bias
xvamp vdd 0 ctl ct sr vbn vbp vcg vamp
xrepf vdd 0 vbp vc rr vbr vbr repfollow

* reference alone, its tail diode loaded by the tail gate as in lobuf
xref vdd 0 vbn drive gate nd loref
xtail tail nd 0 0 sky130_fd_pr__nfet_01v8 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=638
vtail tail 0 dc 0.35
vprobe drive gate dc 0 ac 1
iprobe 0 drive dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* voltage injection, then current injection, read by meas.post lotail
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 20g
wrdata lotail_ref_v.txt v(drive) i(vprobe)
destroy all
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 20g
wrdata lotail_ref_i.txt v(drive) i(vprobe)
destroy all

* replica voltage, the V_GS that sets the swing
op
let x_v = v(xref.x)
echo "vx_v = $&x_v"
.endc
.end
