* model block: OTA against V_CTL, folding nodes held
.include @HEADER@
.include @CELLS@
.include @STIMULUS@

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
xbias vdd 0 iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vgc bias
xvamp vdd 0 ctl ct sr vbn vbp vcg vamp

* replica drain held by its follower, as in the mixer, since the V_CTL amplifier reads the replica
xrepf vdd 0 vbp vc rr vbr vbr repfollow
xota vdd 0 rfp rfn vrfb vcg oxp oxn vgc ota

* pins driven differentially, folding nodes held by ammeters
vrfp rfp 0 dc 0 ac 0.5
vrfn rfn 0 dc 0 ac 0.5 180
voxp oxp 0 dc 0.4
voxn oxn 0 dc 0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "vctl vsd_v iota_ma gm_ms" > ota_points.txt

* transconductance at 200 MHz, the bottom of the band, V_SD and current at each V_CTL, with the
* folding nodes at the mean voltage of the LO-running block run, since the cascode's drain voltage
* moves V_SD
@POINTS@
.endc
.end
