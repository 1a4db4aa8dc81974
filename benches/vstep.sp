* vstep: full V_CTL step each way with the LO running
.include core.spice
.include ../cells/lobuf.spice
.param f_rf=0.2g a_rf=0
.param t_down=60n t_up=360n t_end=660n t_edge=1n
.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_end={t_end}

xcore vdd vdd vdd_load 0 rfp rfn lp ln ifp ifn ctl hi iref vlob fold_p fold_n fold_p fold_n vlg vlg vbr vbr vbq vbq vcg vcg vbn core
xlobuf vdd 0 lop lon vbn vlob lp ln lobuf

* the load supply carries the quad current
vload vdd vdd_load dc 0

* supplies and controls
vvdd vdd 0 {vdd}
vctl vdd ctl pwl(0 {vctl_max} {t_down} {vctl_max} {t_down+t_edge} {vctl_min} {t_up} {vctl_min} {t_up+t_edge} {vctl_max})
iref vdd iref {i_ref}
vhi hi 0 {vdd}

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
tran 10p $&t_end
let vsd = v(vdd) - v(xcore.xota.s1)
wrdata vstep.txt v(ifp) v(ifn) vsd i(vload) v(vcg)
echo "f_lo $&f_lo" > vstep.stim
echo "t_down $&t_down" >> vstep.stim
echo "t_up $&t_up" >> vstep.stim
.endc
.end
