* noise: IF output noise with the LO held in each state, over the conversion gain with the LO running
.include held.spice
.include ../cells/lobuf.spice
vprobe vlg_drive vlg_load dc 0

* LO buffer, linked to the core only for the conversion run
* Its tail bias is the core's vbn line. While the LO is held,
* every link is open, so the noise runs see the held core alone.
.param r_link=1e12
.csparam a_rf={a_rf}
.csparam r_source={r_source}
xlobuf vdd 0 lop lon vbn_link vlob_link lp_link ln_link lobuf
rlinkvbn vbn vbn_link {r_link}
rlinkvlob vlob vlob_link {r_link}
rlinkp lp_link lp {r_link}
rlinkn ln_link ln {r_link}

* square LO, 50 Ohm per side
vlop lop_emf 0 dc 0 pulse({-lo_pp/2} {lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlop lop_emf lop {r_source}
vlon lon_emf 0 dc 0 pulse({lo_pp/2} {-lo_pp/2} 0 {lo_ramp} {lo_ramp} {0.5/f_lo-lo_ramp} {1/f_lo})
rlon lon_emf lon {r_source}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vbase = $&v(vlob)
destroy all

* each held state in turn
foreach swing 0.2 -0.2
  let up = $vbase + $swing
  let down = $vbase - $swing
  alter vlp dc = $&up
  alter vln dc = $&down
  noise v(ifp,ifn) vrf lin 1 110meg 110meg
  setplot noise1
  let input = inoise_spectrum
  let output = onoise_spectrum
  echo "held {$swing} inoise $&input onoise $&output" >> noise.txt
  destroy all
end

* conversion gain with the LO buffer on the quad gates and the holding sources open
alterparam r_link=1m
alterparam r_lo_out=1e12
reset
let emf = 2 * a_rf
let side = -a_rf
alter @vrf[sin] = [ 0 $&emf $&f_rf ]
alter @vrfc[sin] = [ 0 $&side $&f_rf ]
tran 5p 60n
wrdata noise_conv.txt v(ifp) v(ifn) v(rf_emf_p) v(rf_emf_n)
echo "f_rf $&f_rf" > noise.stim
echo "f_lo $&f_lo" >> noise.stim
echo "f_if $&f_if" >> noise.stim
echo "r_source $&r_source" >> noise.stim
.endc
.end
