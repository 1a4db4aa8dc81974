* ota_gm: OTA transconductance from the RF pins to the cascode drains, maximum V_CTL
.include ../cells/ota.spice
.include ../cells/bias.spice
.include ../cells/vamp.spice
.include ../cells/repfollow.spice
.include stimulus.spice

* folding-node voltage with the LO running
.param v_fold=0.33

xdut vdd_ota 0 rfp rfn vrfb vcg oxp oxn vgc ota
xbias vdd 0 iref vcg vrfb vlob vcm vbn vbp vc rr sr ct vgc bias
xvamp vdd 0 ctl ct sr vbn vbp vcg vamp

* replica drain held by its follower, as in the mixer, since the V_CTL amplifier reads the replica
xrepf vdd 0 vbp vc rr vbr vbr repfollow

* supplies and controls
vvdd vdd 0 {vdd}
vota vdd vdd_ota dc 0
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}

* RF drive, differential, 50 Ohm per side
vrfp rfp_emf 0 dc 0 ac 0.5
vrfn rfn_emf 0 dc 0 ac 0.5 180
rrfp rfp_emf rfp {r_source}
rrfn rfn_emf rfn {r_source}

* cascode drains held at the folding node, each through its own ammeter, the replica's too
voxp oxp 0 dc {v_fold}
voxn oxn 0 dc {v_fold}
vrr rr 0 dc {v_fold}

.control
set num_threads=1
op
let ota = i(vota) * 1000
echo "i_ota_ma = $&ota"
destroy all

* differential current out of the drains over the differential pin voltage
ac lin 1 1g 1g
let gm = 1000 * abs(i(voxp) - i(voxn)) / abs(v(rfp) - v(rfn))
echo "gm_ms = $&gm"
destroy all
ac lin 1 200meg 200meg
let gm = 1000 * abs(i(voxp) - i(voxn)) / abs(v(rfp) - v(rfn))
echo "gm_200mhz_ms = $&gm"
destroy all
ac lin 1 2g 2g
let gm = 1000 * abs(i(voxp) - i(voxn)) / abs(v(rfp) - v(rfn))
echo "gm_2ghz_ms = $&gm"
.endc
.end
