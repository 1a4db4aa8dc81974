* steps: 40 mV steps of the supply and of the chip ground, LO running
.include core.spice
.include ../cells/lobuf.spice
.param v_step=40m t_edge=2n t_first=100n t_segment=250n t_step=10p
.param t_supply_up={t_first} t_supply_down={t_first+t_segment}
.param t_ground_up={t_first+2*t_segment} t_ground_down={t_first+3*t_segment}
.param t_end={t_first+4*t_segment}
.csparam t_supply_up={t_supply_up}
.csparam t_supply_down={t_supply_down}
.csparam t_ground_up={t_ground_up}
.csparam t_ground_down={t_ground_down}
.csparam t_end={t_end}
.csparam t_step={t_step}

* The chip's own ground vssc moves against node 0, where the RF, LO and next-stage sources return.
xcore vdd vdd vdd_load vssc rfp rfn lp ln ifp ifn ctl hi iref vlob fold_p fold_n fold_p fold_n vlg vlg vbr vbr vbq vbq vcg vcg vbn core
xlobuf vdd vssc lop lon vbn vlob lp ln lobuf

* the load supply carries the quad current
vload vdd vdd_load dc 0

* supply up and down, then ground up and down
vvdd vdd vssc pwl(0 {vdd} {t_supply_up} {vdd} {t_supply_up+t_edge} {vdd+v_step}
+ {t_supply_down} {vdd+v_step} {t_supply_down+t_edge} {vdd})
vgnd vssc 0 pwl(0 0 {t_ground_up} 0 {t_ground_up+t_edge} {v_step}
+ {t_ground_down} {v_step} {t_ground_down+t_edge} 0)

* controls on the chip's own rails
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi vssc {vdd}

* RF idle through 50 Ohm, square LO through 50 Ohm
rrfp rfp 0 {r_source}
rrfn rfn 0 {r_source}
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

* next stage
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) vload#branch
tran $&t_step $&t_end
wrdata steps.txt v(ifp) v(ifn) i(vload)
echo "f_lo $&f_lo" > steps.stim
echo "t_supply_up $&t_supply_up" >> steps.stim
echo "t_supply_down $&t_supply_down" >> steps.stim
echo "t_ground_up $&t_ground_up" >> steps.stim
echo "t_ground_down $&t_ground_down" >> steps.stim
.endc
.end
