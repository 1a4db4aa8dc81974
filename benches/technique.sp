* technique: OTA current, quad current and IF common mode at both V_CTL extremes
.include held.spice
vprobe vlg_drive vlg_load dc 0

* hold the quad gates at vlob +- lo_hold
* This puts the folding nodes within about 10 mV of their average with the LO running at 1.11 GHz,
* where the cascode's DIBL sets V_SD of M1 as in the mixer. A hold of 0.2 V put them 14 to 32 mV low.
.param lo_hold=0.235
.csparam lo_hold={lo_hold}

* probe finger of the input device
* One 4.5 um finger of M1, outside every cell, with its gate, drain, source and body held at g1, s1 and
* the OTA supply of the core's M1. It carries one finger's share of the M1 current at the same bias,
* so gm1 is fingers times its gm and its V_DSsat is that of M1. Device reads inside the drawn OTA would
* not survive extraction, which renames its devices one a finger. fingers must follow xm1 in the ota cell.
.param fingers=128

* a V_CTL point below the clamp at every corner, for the tracking of V_SD
.param vctl_track=0.1
.csparam vctl_track={vctl_track}
.csparam fingers={fingers}
egate probe_g 0 xcore.xota.g1 0 1
edrain probe_d 0 xcore.xota.s1 0 1
esource probe_s 0 vdd_ota 0 1
xprobe probe_d probe_g probe_s probe_s sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

.control
set num_threads=1
op
set vbase = $&v(vlob)
destroy all
let up = $vbase + lo_hold
let down = $vbase - lo_hold
alter vlp dc = $&up
alter vln dc = $&down
alter @vrf[acmag] = 1

* maximum V_CTL
ac lin 1 200meg 200meg
let gm1 = fingers * @m.xprobe.msky130_fd_pr__pfet_01v8[gm]
let ratio = abs(i(vfoldp) - i(vfoldn)) / abs(gm1 * (v(xcore.xota.g1) - v(xcore.xota.g2)))
let gm1_ms = gm1 * 1000
set ratio_max = "$&ratio"
set gm1_max = "$&gm1_ms"
destroy all
op
let ota = i(vota) * 1000
let quad = i(vload) * 1000
let common = (v(ifp) + v(ifn)) / 2
let vsd = v(vdd) - v(xcore.xota.s1)
let margin = @m.xprobe.msky130_fd_pr__pfet_01v8[vdsat] - vsd
* compare the probe with half the OTA supply current, which M1 carries
let probe = fingers * abs(i(esource)) * 1000
let match_ratio = probe / (ota / 2)
set match_max = "$&match_ratio"
set margin_max = "$&margin"
set ota_max = "$&ota"
set quad_max = "$&quad"
set cm_max = "$&common"
set vsd_max = "$&vsd"
destroy all

* minimum V_CTL
alter vctl dc = $&vctl_min
ac lin 1 200meg 200meg
let gm1 = fingers * @m.xprobe.msky130_fd_pr__pfet_01v8[gm]
let ratio = abs(i(vfoldp) - i(vfoldn)) / abs(gm1 * (v(xcore.xota.g1) - v(xcore.xota.g2)))
let gm1_ms = gm1 * 1000
set ratio_min = "$&ratio"
set gm1_min = "$&gm1_ms"
destroy all
op
let ota = i(vota) * 1000
let quad = i(vload) * 1000
let common = (v(ifp) + v(ifn)) / 2
let vsd = v(vdd) - v(xcore.xota.s1)
set ota_min = "$&ota"
set quad_min = "$&quad"
set cm_min = "$&common"
set vsd_min = "$&vsd"
destroy all

* V_SD against V_CTL below the clamp
alter vctl dc = $&vctl_track
op
let vsd = v(vdd) - v(xcore.xota.s1)
set vsd_track = "$&vsd"
destroy all

* read V_SD 60 mV below this corner's clamp
* The clamp is V_SD at maximum V_CTL, read above. Near the clamp the amplifier's pair shares its
* current between ctl and the clamp, so V_SD falls below both.
let vctl_clamp = $vsd_max - 0.06
alter vctl dc = $&vctl_clamp
op
let vsd = v(vdd) - v(xcore.xota.s1)
set vsd_clamp = "$&vsd"
destroy all

* figures
let track_low = abs($vsd_min - vctl_min)
let track_mid = abs($vsd_track - vctl_track)
let track = 1000 * max(track_low, track_mid)
let ota_ratio = $ota_max / $ota_min
let quad_shift = 100 * abs($quad_max / $quad_min - 1)
let cm_shift = 1000 * abs($cm_max - $cm_min)
let track_clamp = 1000 * abs($vsd_clamp - ($vsd_max - 0.06))
echo "ota_max_ma = $ota_max"
echo "ota_min_ma = $ota_min"
echo "ota_ratio = $&ota_ratio"
echo "quad_max_ma = $quad_max"
echo "quad_min_ma = $quad_min"
echo "quad_shift_pct = $&quad_shift"
echo "cm_max_v = $cm_max"
echo "cm_min_v = $cm_min"
echo "cm_shift_mv = $&cm_shift"
echo "vsd_max_v = $vsd_max"
echo "vsd_min_v = $vsd_min"
echo "vsd_track_v = $vsd_track"
echo "vsd_track_mv = $&track"
echo "vsd_clamp60_v = $vsd_clamp"
echo "vsd_track_clamp60_mv = $&track_clamp"
echo "triode_margin_v = $margin_max"
echo "gm1_max_ms = $gm1_max"
echo "gm1_min_ms = $gm1_min"
echo "fold_ratio_max = $ratio_max"
echo "fold_ratio_min = $ratio_min"
echo "probe_match = $match_max"
.endc
.end
