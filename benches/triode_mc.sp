* triode_mc: triode margin of the input device at maximum V_CTL, operating point
.include held.spice
vprobe vlg_drive vlg_load dc 0

* hold the quad gates at vlob +- lo_hold
* This puts the folding nodes within about 10 mV of their average with the LO running at 1.11 GHz
* (0.33 to 0.40 V over the five corners), where the cascode's DIBL sets V_SD of M1 as in the mixer.
.param lo_hold=0.235
.csparam lo_hold={lo_hold}

* read V_DSsat from a probe of M1's own size
* The probe has M1's 128 fingers and sits at M1's own gate, drain and supply, so its mismatch draw is
* as small as M1's. A probe of one finger draws a threshold several mV wide of its own, which would
* hide the spread of the clamp and the V_CTL amplifier.
egate probe_g 0 xcore.xota.g1 0 1
edrain probe_d 0 xcore.xota.s1 0 1
esource probe_s 0 vdd_ota 0 1
xprobe probe_d probe_g probe_s probe_s sky130_fd_pr__pfet_01v8 w=576 l=0.15 nf=128 ad=83.5 as=84.8 pd=613 ps=624

.control
set num_threads=1

* read vlob, then hold the quad
op
set vbase = $&v(vlob)
destroy all
let up = $vbase + lo_hold
let down = $vbase - lo_hold
alter vlp dc = $&up
alter vln dc = $&down

* read the margin at maximum V_CTL
op
let vsd = v(vdd) - v(xcore.xota.s1)
let vdsat = @m.xprobe.msky130_fd_pr__pfet_01v8[vdsat]
let margin = vdsat - vsd
let clamp = v(vdd) - v(xcore.ct)
let replica = v(vdd) - v(xcore.sr)
let fold = (v(fold_p) + v(fold_n)) / 2
echo "margin_v = $&margin"
echo "vsd_v = $&vsd"
echo "vdsat_v = $&vdsat"
echo "clamp_v = $&clamp"
echo "replica_vsd_v = $&replica"
echo "fold_v = $&fold"
.endc
.end
