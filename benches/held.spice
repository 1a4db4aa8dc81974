* Core with the quad held through the LO buffer's output resistance
.include core.spice

xcore vdd vdd_ota vdd_load 0 rfp rfn lp ln ifp ifn ctl hi iref vlob fold_p fold_n quad_p quad_n vlg_drive vlg_load vbr_drive vbr_load vbq_drive vbq_load vcg_drive vcg_load vbn core

* ammeters on the OTA and load supplies and in the folding path
vota vdd vdd_ota dc 0
vload vdd vdd_load dc 0
vfoldp fold_p quad_p dc 0
vfoldn fold_n quad_n dc 0

* follower lines, closed by Tian probes that a loop bench gives AC values
vbrprobe vbr_drive vbr_load dc 0 ac 0
ibrprobe 0 vbr_drive dc 0 ac 0
vbqprobe vbq_drive vbq_load dc 0 ac 0
ibqprobe 0 vbq_drive dc 0 ac 0

* cascode gate line, closed by a Tian probe
vcgprobe vcg_drive vcg_load dc 0 ac 0
icgprobe 0 vcg_drive dc 0 ac 0

* quad gate drive, set from the operating point of vlob by the control block
vlp lp_drive 0 dc 0.9
rlp lp_drive lp {r_lo_out}
vln ln_drive 0 dc 0.9
rln ln_drive ln {r_lo_out}

* RF source, differential, off unless a bench gives it an AC value
vrf rf_emf_p rf_emf_n dc 0 ac 0
vrfc rf_emf_n 0 dc 0
rrfp rf_emf_p rfp {r_source}
rrfn rf_emf_n rfn {r_source}

* supplies and controls
vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

* next stage
rnext ifp ifn {r_next}
cnext ifp ifn {c_next}
