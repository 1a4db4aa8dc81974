* flat: gain against RF frequency, high mode, maximum V_CTL
.include harness.spice

vvdd vdd 0 {vdd}
vctl vdd ctl {vctl_max}
iref vdd iref {i_ref}
vhi hi 0 {vdd}

* probe finger of the LO buffer tail
* One 10 um finger of xmtail with its gate and drain held at the tail's nets, so its V_DSsat is the
* tail's. Device reads inside lobuf would not survive signoff's renumbering or a later extraction,
* while the labelled nets nd and tail do. Its size must follow xmtail.
egate tail_probe_g 0 xdut.xlobuf.nd 0 1
edrain tail_probe_d 0 xdut.xlobuf.tail 0 1
xtailprobe tail_probe_d tail_probe_g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lp) v(xdut.ln) v(xdut.xlobuf.tail) @m.xtailprobe.msky130_fd_pr__nfet_01v8[vdsat]

* step the RF with the LO 110 MHz above it; 1.85 GHz sits where the RF path peaks
foreach rf 0.2e9 0.3e9 0.5e9 0.7e9 1.0e9 1.4e9 1.7e9 1.85e9 2.0e9
  alterparam f_rf=$rf
  reset
  tran 10p 60n
  let tail_vdsat = @m.xtailprobe.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata flat_{$rf}.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lp) v(xdut.ln) v(xdut.xlobuf.tail) tail_vdsat
  echo "f_rf $&f_rf" > flat_{$rf}.stim
  echo "f_lo $&f_lo" >> flat_{$rf}.stim
  echo "f_if $&f_if" >> flat_{$rf}.stim
  echo "lo_swing_tt $&lo_swing_tt" >> flat_{$rf}.stim
  destroy all
end
.endc
.end
