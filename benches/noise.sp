* noise: IF output noise with the LO held in each state, for a DSB estimate
.include held.spice
vprobe vlg_drive vlg_load dc 0

.control
set num_threads=1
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
  let density = inoise_spectrum
  echo "held {$swing} inoise $&density" >> noise.txt
  destroy all
end
.endc
.end
