* Wanvgm stimulus

* gain control, V_CTL below vdd
.param vctl_max=0.42 vctl_min=0.04

* frequencies
.param f_rf=1.0g f_if=110meg f_lo={f_rf+f_if}

* RF drive, per tone, 100 Ohm differential reference
.param p_rf_dbm=-40
.param a_rf={sqrt(200*pow(10, (p_rf_dbm-30)/10))/2}
.param r_source=50

* LO drive, EMF per side, 40 ps 10-90% edges
.param lo_pp=0.6 lo_ramp=50p

* quad gate swing p-p at tt, LO 1.11 GHz (flat bench, lobuf schematic), the reference of the lo_swing row
.param lo_swing_tt=0.507

* IF next stage, differential
.param r_next=2k c_next=1p

* bias reference sunk into iref
.param i_ref=50u

* mode, 1 for high gain
.param mode_hi=1

* values that the control blocks and the measurement scripts read
.csparam f_rf={f_rf}
.csparam f_if={f_if}
.csparam f_lo={f_lo}
.csparam vctl_max={vctl_max}
.csparam vctl_min={vctl_min}
.csparam supply={vdd}
.csparam lo_swing_tt={lo_swing_tt}

* output resistance of the LO buffer seen by a quad gate, for benches that hold the LO
.param r_lo_out=400
