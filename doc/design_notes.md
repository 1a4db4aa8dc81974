# Design notes

Each entry is a failure met while the transistor-level circuit was brought up and given margin, with
its cause and its fix. Figures come from schematic ngspice runs through `signoff sim`, named with their bench and
corner.

## Quad gate swing of 0.4 V p-p lost gain

With 0.4 V p-p at each quad gate the quad passed only 0.73 of the ideal 2/pi of the folding current
to the IF (block run of quad and lobuf at tt, 1.11 GHz LO, ideal current sinks). The switching
window of a 24 um switch at 1.25 mA is wider than the plan's estimate. The lobuf loads were raised
to 215 Ohm for about 0.49 V p-p, which gives 0.89 of 2/pi at tt and keeps the 10-90% edge at the
quad gates at 81 ps at ss_hot against a quarter period of 118 ps at 2.11 GHz.

## Low-mode branches loaded the common-mode loop

With the low-mode switches' sources on vdd, each R_lo and C_lo branch loaded the IF common mode and
put a pole-zero pair between 1.5 and 24 MHz into the CMFB loop. The low-mode phase margin fell to
31 to 36 deg at tt (cmfb block run). The two switch sources now meet at a node that a 48 kOhm
res_high_po ties to vdd. Each switch still sees the full supply as V_SG, so R2 stays fixed, but the
branches carry only differential current and the loop is the same in both modes.

## pfet thresholds higher than planned

The pfet_01v8 threshold at L = 0.15 um is about 0.78 V at tt and 0.97 V at ss and -40 C on this
PDK, far above the plan's hand figures. The cascode V_SG also rises with its current, so V_SD of
the input device moves only 0.6 times as far as V_CTL. The V_CTL range was widened to 0.02 to
0.32 V to keep the OTA current ratio above 3 (technique bench).

## Replica mirror through an nfet diode

An nfet diode on the replica drain held that drain about 0.4 V above the folding node. The
cascode's drain-induced barrier lowering then moved the replica's V_SD by tens of mV at minimum
V_CTL, so the replica no longer copied the OTA. The replica and fixed sink lines are driven by
flipped voltage followers that hold the replica drain near 0.3 V, the folding-node voltage.

## Conversion gain of 10.6 dB with a 24 um quad

The first full mix run gave 10.6 dB at tt (mix bench). The quad's input resistance of about
80 Ohm shared the folding current with the cascode-side capacitance of the sinks and cascodes. The
quad switches were doubled to 48 um, and the V_LOB copy device to 4 um so that it keeps the quad's
current density. The gain rose to 12.7 dB at tt but stayed near 10 dB at ss_hot and ff_hot.

## Low gain at the hot corners

At 85 C the mobility falls, so gm1 = beta V_SD falls at the same V_SD. The input devices also
ran at 0.4 V of overdrive, which cost current (I = gm1 (V_ov - V_SD/2)) and raised gds1, so the
cascode took only 0.67 of the input current at ss_hot. The input-pair bias diode now runs at
120 uA for 0.3 V of overdrive at tt, and the input devices were widened to 468 um. The gain rose
to 16.1 dB at tt and 13.2 dB at ss_hot, and the supply current fell to 21.9 mA (mix and power
benches).

## Common-mode glitch at a V_CTL step

A step of V_CTL moved the IF common mode by 0.45 V for about 100 ns (offset bench, tt, with the
waveforms written out). The OTA cascode gates followed vcg through 2 kOhm and about 10 pF while the
replica gate sat on vcg directly, so the sinks changed their current before the OTA did. The
cascode gate resistors are now about 250 Ohm, and the glitch is about 40 mV and settles within about
40 ns. The vcg line itself still takes about 100 ns to cross the whole V_CTL range, because only the
20 uA V_CTL diode current slews it. The offset bench therefore holds each setting for 50 ns instead
of 20 ns.

## Input device at the triode edge when cold

At maximum V_CTL, V_SD of the input device reaches its V_DSsat at the cold corners (technique bench,
triode_margin). Its gate bias is a pfet diode at a fixed current, whose overdrive falls with
temperature while the V_CTL diode keeps V_SD near 0.24 to 0.29 V. A bias of a near-threshold diode
plus 50 uA through about 4.4 kOhm was tried: the overdrive fell at every corner, the OTA current ratio
fell to 3.0 at tt, and the spread from tt to ff_cold stayed about 0.11 V, so it was taken back. The
miss stays open. It bends the IM3 slope at ff_cold, where the IIP3 fit now finds its cubic region
between -32 and -27 dBm.

## Runs at the crossings of the ranges

`make crossings` runs the mix, gain, flat, iip3, cmfb, startup and technique benches once at four
corners that the sign-off does not hold: ff at 85 C and 1.62 V (ff_hot_low), ss at -40 C and 1.62 V
with low resistors and capacitors (ss_cold_passive_low), ff at 85 C and 1.98 V with high resistors
and capacitors (ff_hot_passive_high), and ss at 85 C and 1.98 V (ss_hot_high). The configuration is
`sweeps/crossings.toml`, which adds these corners to the sign-off configuration.

| figure | limit | worst at the crossings | where |
|---|---|---|---|
| conversion gain at 1 GHz | at least 12 dB | 11.7 dB, missed | ff_hot_low |
| span | at least 14 dB | 19.3 dB | ff_hot_passive_high |
| overlap | at least 1 dB | 8.2 dB | ff_hot_low |
| flatness | at most 3 dB | 2.6 dB | ff_hot_low |
| IIP3 at maximum gain | at least -2 dBm | -1.8 dBm | ss_cold_passive_low |
| CMFB phase margin | at least 50 deg | 90 deg | ff_hot_low |
| start-up | at most 2000 ns | 994 ns | ss_cold_passive_low |
| OTA current ratio | at least 3 | 3.02 | ff_hot_passive_high |
| slowest quad gate edge at 2.11 GHz | at most 118 ps | 73 ps | ss_hot_high |

The gain miss at ff_hot_low is open and listed in `signoff/pending`. The hot corners lose gain
through the mobility, and at the low supply V_SD of the input device is 16 mV lower than at 1.98 V.
Raising the top of the V_CTL range to 0.35 V gave 12.3 dB there, but it put the input device at the
edge of saturation at tt and cut the IIP3 margin at the cold corners, so the range was kept at
0.32 V. In held-LO runs the quad's input resistance (about 90 Ohm with the IF load behind it) and
the sinks' output conductance (2.5 mS per side) take about a quarter of the folding current, which
is where the next gain is to be found.

## Band edge at the hot corners

At 2 GHz, high mode, maximum V_CTL the gain was 11.1 dB at ss_hot (flat bench, schematic), although
1 GHz passed with 13.1 dB. The sinks then hung on the cascode drains (oxp, oxn), where their 1010 um of
drain per side sat on the cascode side of the coil, and at the fast corners the LO buffer gave only
0.37 V p-p at the quad gates. Single changes, each run with `signoff sim signoff/wanvgm.toml flat
--corner ss_hot` on the schematic, gave the lowest gain over the band below.

| change | 1 GHz | 2 GHz |
|---|---|---|
| first circuit | 13.12 dB | 11.08 dB |
| sinks at L = 1 um, same W/L | 12.03 dB | 7.87 dB |
| sinks at L = 0.35 um, same W/L | 13.03 dB | 11.75 dB |
| sinks on the quad side of the coil | 12.94 dB | 11.91 dB |
| coil 5 nH instead of 4 nH | 13.36 dB | 11.21 dB |
| short sinks on the quad side | 13.03 dB | 12.49 dB |
| short sinks on the quad side, input pair 128 fingers | 13.60 dB | 13.17 dB |
| the same, LO buffer tail 3 mA | 13.69 dB | 13.31 dB |

The longer sinks show that the sinks' drain capacitance, not their conductance, was the loss: the fold
ratio rose only from 0.68 to 0.70 (technique bench, ss_hot). The last line was kept. At the crossing
ff, 85 C, 1.62 V (`signoff sim sweeps/crossings.toml flat --corner ff_hot_low`) the 3 mA tail raised the
gate swing from 0.37 to 0.44 V p-p and the 2 GHz gain from 11.8 to 12.6 dB. The sinks now sit on the
quad side (fp, fn) as the plan first drew them, so the coil carries the OTA current as well, about 40 mV
of DC drop in its series resistance. Power at tt rose from 39.4 to 45.5 mW (power bench).

## Gate bias that tracks temperature

The fixed-current gate-bias diode gave an overdrive that fell with temperature, so at maximum V_CTL the
input device reached saturation at ff_cold (triode margin -0.09 V with the wider pair, technique bench)
and the IIP3 fit found no cubic region there. Three gate biases were tried after the threshold-plus-resistor
bias of the first circuit, each run with the technique bench at tt, ff_cold and ss_hot on the schematic.

| gate bias | OTA current at tt | triode margin tt / ff_cold / ss_hot |
|---|---|---|
| pfet diode, L = 0.15 um, 4.5 um, 120 uA (before) | 15.2 mA | +0.03 / -0.09 / +0.11 V |
| pfet diode, L = 0.5 um | 34.8 mA | +0.41 / +0.31 / +0.46 V |
| hvt pfet diode, 4.5 um | 23.5 mA | +0.17 / +0.18 / +0.25 V |
| hvt pfet diode, 13.5 um | 14.5 mA | +0.02 / +0.01 / +0.09 V |

The hvt threshold moves more with temperature than the input device's, so the margin no longer
falls from tt to ff_cold, and the OTA draws 20.9 mA at ff_cold against 14.5 mA at tt. The 13.5 um hvt
diode was kept. It gave an IIP3 of +1.5 dBm at ff_cold and +0.3 dBm at ss_cold (iip3 bench), where the
plain diode found no cubic region at ff_cold, and it lowered the power at tt to 43.9 mW. The wider
cascodes that came later (see Gain at ff_hot with the hvt gate bias) raised V_SD by about 10 mV, so the margin is
back near zero when cold (-0.018 V at ss_cold, 0.000 V at ff_cold, technique bench, extracted core).
More hvt diode current, 12% and 25%, moved the edge away only by cutting the gain at ff_hot to 12.2
and 11.7 dB (gain bench), so the edge stays listed in `signoff/pending` as triode_edge. The sinks
keep at least 0.18 V above their V_DSsat at tt, ss_cold and ff_cold (a headroom deck run once with
`--schematic`, reading the devices' vdsat).

## Follower loops without a probe point

The replica mirror and the fixed sink line are flipped voltage followers inside the bias cell, which
signoff replaces whole, so no bench could break their loops. Each follower is now a cell of its own
(repfollow, fixfollow) whose gate line leaves and re-enters the top cell, and benches/core.spice splits
it so the follower bench can insert Tian's probe. The margins are 85 to 89 deg at tt, ff_cold and
ss_hot (follower bench), and a 10 uA step into each gate line overshoots by less than 6%.

## Where the sinks sit

The first circuit put the sinks on the cascode drains, not on the quad side of the coil where the plan
drew them, so the coil carried only the quad current and resonated with the cascode-side node. That
placement is what cost the band edge (see above), so the sinks are back on the quad side.

## Gain at ff_hot with the hvt gate bias

The hvt gate bias gives its largest overdrive at the fast corners, where the hvt threshold sits
further above the input device's. At ff_hot the triode device's own conductance then took more of
gm1, the fold ratio fell from 0.59 to 0.48 (technique bench, schematic) and the gain at 1 GHz fell to
11.9 dB on the extracted core (gain bench). Widening the cascodes from 96 to 120 fingers raised gm3
against gds1 and gave 12.6 dB there (12.9 dB on the schematic against 12.2 dB). A larger cross-coupling
capacitor (10 pF instead of 8 pF) gained nothing, and a 3.5 mA LO tail gained 0.3 dB, so neither was
kept. The replica cascode follows at 15 fingers, an eighth of 120.

## Bias resistor cut off when the pair widened

With 128 input fingers the OTA no longer matched its schematic (`signoff extract signoff/wanvgm_core.toml
ota`): the far end of each gate bias resistor was left unconnected. The script placed the resistor
at a fixed offset from the centre, and its end pad met the gate spine only while the rows were 104
fingers long. The resistor is now placed from the spine's position, so its end pad lies under the
spine's via for any row length.

## Extracted core ten times slower

Magic extracts one device a finger, 512 in the OTA, and the flat bench at ss_hot took 6 min 15 s on
that netlist against 37 s on the schematic. `layout/merge_fingers.py` merges fingers that share
their gate, body and channel nets into one device of nf fingers, with the summed width and junction
areas, and keeps every wiring capacitor. signoff checks that the merged netlist matches the
schematic before it simulates it. The merged netlist ran the same bench in 38 s and read 13.68 and
13.05 dB at 1 and 2 GHz against 13.73 and 13.25 dB from the per-finger netlist (flat bench, ss_hot,
with 96 cascode fingers), so it is slightly pessimistic at the band edge.

## IIP3 fit bent by settling

At the cold corners the IM3 of the lowest input level read about 56 dB below the tones and rose only
1.3 dB per dB to the next level, so no pair of levels passed as cubic (iip3 bench, ss_cold, extracted
core). The two-tone phasors used a plain rectangle over 200 ns, which let the run's slow settling
into the IM3 bins. The two-tone readings now use the Hann window of the IF measurement, whose leakage
two bins away is nil for whole periods. At ss_cold the slopes became 3.1 and 3.3 dB per dB and the
intercept -1.45 dBm.

At ff_cold the Hann readings then showed IM3 rising 4.2 to 4.4 dB per dB between every pair of levels,
a cancellation of the third-order terms of the triode input and the cascode. No pair is cubic there,
and the intercept extrapolated from each level is 7.1, 3.7 and 0.5 dBm at -32, -27 and -22 dBm per
tone. Where IM3 rises faster than cubic between every uncompressed pair, the cubic asymptote lies
above each of these, so the fit now returns the lowest of them as a lower bound and prints the
steepest slope seen. A floor below 2.5 dB per dB still fails the fit. The level of -17 dBm was
dropped, because it lies only about 5 dB below the 1 dB point, where compression already bends the
tones.

## Offset readings before they settled

The offset bench read its low-mode segment 50 ns after the step, while the offset still moved by
0.3 mV in the last 10 ns at tt and 0.8 mV at ss_cold. The bench now steps V_CTL down and back up before
the change of mode. Runs with long holds and the waveforms written out (15 mismatch samples at tt and
ss_cold, 8 at ss_hot, schematic) set the holds to 60, 110, 230 and 150 ns. The step back to maximum
V_CTL is the slow one, 200 to 270 ns, because only the 20 uA V_CTL diode pulls vcg down. With these
holds the largest drift between the last two windows was 0.033 mV over 90 samples, against the
offset_drift row's 0.1 mV.

## Crossings of this revision

`make crossings` was run once more on this revision, with the OTA and the quad extracted and their
fingers merged. The worst figure of each row at the four crossings is below.

| figure | limit | worst at the crossings | where |
|---|---|---|---|
| conversion gain at 1 GHz | at least 12 dB | 11.0 dB, missed | ff_hot_low |
| lowest gain from 0.2 to 2 GHz | at least 12 dB | 10.8 dB, missed | ff_hot_low |
| span | at least 14 dB | 19.9 dB | ff_hot_passive_high |
| overlap | at least 1 dB | 8.8 dB | ff_hot_low |
| flatness | at most 3 dB | 0.93 dB | ss_hot_high |
| IIP3 at maximum gain | at least -2 dBm | -0.62 dBm where a fit was found (ss_cold_passive_low); none at ff_hot_passive_high | |
| CMFB phase margin | at least 50 deg | 91 deg | ff_hot_low |
| start-up | at most 2000 ns | 1068 ns | ss_cold_passive_low |
| OTA current ratio | at least 3 | 3.46 | ff_hot_passive_high |
| slowest quad gate edge at 2.11 GHz | at most 118 ps | 81 ps | ss_hot_high |

The gain at ff_hot_low is the miss listed as crossing_gain. It was 11.7 dB in the first circuit,
13.0 dB on the schematic after the band-edge changes, and fell to 11.0 dB with the hvt gate bias,
whose overdrive is largest at the fast corners. At ff_hot_passive_high the IM3 rose only 1.4 and
2.2 dB per dB, near the floor of the run (about 64 dB below the tones at -32 dBm), so the fit found
no pair of levels and no bound. The level-by-level extrapolations there are -0.3, +3.6 and +5.7 dBm
at -32, -27 and -22 dBm per tone. The reading was bent by the LO start-up, and the fit finds +6.73 dBm
there with longer runs (see IIP3 window inside the LO start-up).

## IIP3 window inside the LO start-up

At the crossing ff, 85 C, 1.98 V with high passives the IM3 of the 220 ns two-tone runs read 64 dB
below the tones at -32 dBm and rose only 1.43 and 2.18 dB per dB, so the fit found no pair (iip3 bench,
`signoff sim sweeps/crossings.toml iip3 --corner ff_hot_passive_high`, extracted core). Single runs
of that deck at -32 and -27 dBm per tone, read with the bench's own Hann window, found the cause.

| run | IM3 at -32 dBm | IM3 at -27 dBm | IM3 slope | empty bins at -32 dBm |
|---|---|---|---|---|
| 220 ns, 5 ps step, window from 20 ns (as before) | -64.1 dBc | -61.9 dBc | 1.43 | -81 dBc |
| 220 ns, 1 ps step | -64.1 dBc | -62.0 dBc | 1.42 | -81 dBc |
| 420 ns, 5 ps step, window from 20 to 220 ns | -64.1 dBc | -61.9 dBc | 1.43 | -81 dBc |
| 420 ns, 5 ps step, window from 220 to 420 ns | -78.7 dBc | -68.1 dBc | 3.11 | -116 dBc |
| 420 ns, 10 ps step, window from 220 to 420 ns | -78.4 dBc | -67.9 dBc | 3.11 | -108 dBc |

The time step does not set the floor. The run starts from an operating point with the LO sources
at zero, and the gain then rises by about 0.025 dB over the first 100 ns as the bias settles around
the running LO. That slow change of the tones leaks into the IM3 bins, and a 400 ns Hann window from
20 ns still read a slope of 2.77. Each two-tone run now lasts 420 ns at a 5 ps step, and only its last
200 ns are read. `meas/post.py` refuses a two-tone window that starts less than 200 ns into the run.
The 10 ps step would have kept the old run time, but it moved the intercept by 0.12 dB, so 5 ps was
kept. With IM3 at -21 dBm clear of the floor, the level of -6 dBm at the lowest gain was dropped. It
was never the chosen pair, and the intercept at the lowest gain is the same to 0.001 dB with or
without it at all nine corners.

The intercepts below come from `signoff sim sweeps/crossings.toml iip3 -j 2` (extracted core) on the
bias of revision A, before the V_CTL amplifier and the clamp, with the pair of levels that the fit used. Moving the window 40 ns earlier changed no IM3 reading at
maximum gain by more than 0.4 dB at any corner.

| corner | IIP3 at maximum gain | IM3 slope | pair | before | IIP3 at lowest gain | IM3 slope |
|---|---|---|---|---|---|---|
| tt | +1.29 dBm | 3.03 | -32, -27 dBm | +1.42 dBm | +8.76 dBm | 2.99 |
| ss_hot | +1.91 dBm | 3.04 | -32, -27 dBm | +1.13 dBm | +10.84 dBm | 3.00 |
| ss_cold | -1.71 dBm | 3.07 | -32, -27 dBm | -1.45 dBm | +6.71 dBm | 3.00 |
| ff_hot_low | +4.14 dBm | 2.99 | -32, -27 dBm | +4.39 dBm | +12.06 dBm | 3.01 |
| ff_cold | +0.37 dBm, lower bound | 5.55 | none cubic | +0.54 dBm, lower bound | +7.54 dBm | 3.01 |
| ff_hot_high | +2.23 dBm, lower bound | 3.98 | none cubic | -0.47 dBm, lower bound | +12.15 dBm | 3.02 |
| ss_cold_passive_low | -1.08 dBm | 3.02 | -32, -27 dBm | -0.62 dBm | +6.95 dBm | 3.00 |
| ff_hot_passive_high | +6.73 dBm | 3.10 | -27, -22 dBm | no fit | +11.46 dBm | 3.01 |
| ss_hot_high | +4.93 dBm | 3.04 | -32, -27 dBm | +3.48 dBm | +10.66 dBm | 3.02 |

The settling had also bent the cubic pairs that passed before. At ss_cold the intercept fell from
-1.45 to -1.71 dBm, 0.29 dB above the iip3 row. At ff_cold and ff at 85 C and 1.98 V no pair is cubic
even in the settled window. There the fifth- and seventh-order products at 80, 130, 70 and 140 MHz are
as large as IM3 at -32 dBm (at ff_cold, 80 MHz reads -102 dBV against -105 dBV at 90 MHz in a 400 ns
window), so the third-order term nearly cancels and IM3 does not rise at 3 dB per dB. A relative
tolerance of 1e-5, vntol of 1e-8 V with abstol of 1e-14 A, or a 2 ps step moved that IM3 by about 1 dB
at ff_hot_high and left its slope from -32 to -27 dBm at 1.7, so it is the circuit and not the
simulator. The fit returns the lowest extrapolation over the levels as a lower bound there, as
before.

The table above was run with the level of -6 dBm still in place. Without it the bench gives the same
figures at tt, ff_cold and ff_hot_passive_high. On a machine shared with other runs, with the old and
the new bench side by side, it took 194 s at tt against 127 s before and 201 s at ff_cold against
114 s.

## Noise figure without the commutation loss

The noise estimate raised the held figure by 10 log10(pi^2 / 8), which assumes that the quad passes
exactly 2 / pi of the held gain to the IF. The lofold bench gives -1.0 dB against that at tt and
-2.75 dB at the fast hot corner. The noise bench now links the LO buffer to the quad gates of the
same netlist for a 60 ns transient and reads the conversion gain from the RF EMF to the IF as the mix
bench does. The DSB figure is the held output noise, with the source's share moved to 290 K, over
twice the source noise times that conversion gain squared. At tt it gives 10.0 dB against 9.5 dB
before (noise bench, extracted core, bias of revision A), with a conversion of 16.8 dB from the EMF against 21.3 dB of
held gain at 110 MHz, 0.52 dB below the ideal 2 / pi.

## MIM arrays merged into one instance

`layout/merge_fingers.py` wrote the six MIM units of each OTA capacitor as one instance with m=6. The
copies then shared one mismatch draw, so the array's sigma was that of one unit, and m on a
subcircuit can be dropped by ngspice. The merger now merges MOS fingers only, keeps every MIM unit as
its own instance and refuses an instance that carries m=. The merged OTA still matches its schematic
(the check that `signoff sim` runs on a given extraction, netgen: circuits match uniquely) with 24
units, and the mix bench at tt reads 17.11 dB on it. The OTA schematic now writes the units as six
instances as well.

## Model read high at 2 GHz from the held-IF conversion

The first model took its folding-to-IF conversion from a block run with the IF nodes held by voltage
sources. That Norton current rises by 1.1 dB from 0.2 to 2 GHz at tt, maximum V_CTL, while the IF voltage
of the same block with the IF load and the next stage stays within 0.3 dB, so the model read 1.6 dB
high at 2 GHz (model bench, tt, band comparison). With the LO running the IF sees an extra conductance
of 0.05, 0.16 and 0.38 mS at LO 0.31, 1.11 and 2.11 GHz, close to 4 f_LO times about 40 fF: each LO
transition recharges the folding nodes from the IF. The model now carries that switched-capacitor
conductance (cfold, fitted at both V_CTL extremes from the held-IF and loaded runs), and its conversion
is fitted to the loaded block run. The band error fell to 0.46 dB at tt.

## OTA block run with the folding nodes at the wrong voltage

The OTA block run first held the cascode drains at 0.45 V. In the running mixer they sit near 0.40 V at
maximum V_CTL, and the cascode's drain voltage moves V_SD of the input device through its DIBL: at
ff_hot and minimum V_CTL, 0.29 V instead of 0.45 V raised gm by 0.9 dB. The model then read 1 dB low at
minimum V_CTL at the fast corners. The OTA run now holds each V_CTL point at the mean folding-node
voltage of the LO-running block run, and gain_err_db fell from 1.04 to 0.52 dB at ff_cold.

## Transconductance fit with a fixed gm3

With gamma = gm3 / (gm3 + beta (V_ov - V_SD)) and a fixed gm3, the fit of the OTA's gm against V_CTL
missed by up to 1 dB and drove V_ov to its bound (tt). beta and V_ov now come from the DC current,
I = beta (V_ov - V_SD / 2) V_SD per side (0.166 A/V2 and 0.30 V at tt, within 2%), and gm3 follows
the cascode current as I / (n U_T), with the input coupling's divider (0.89) as the one other fitted
factor. The fit is within 0.31 dB at tt and 0.47 dB at ss_cold.

## IF readings folded the LO's products

The IF tone was read on a grid of 64 points per IF period, 7.04 GS/s, onto which products near 7 GHz
fold. With the IF held by voltage sources the conversion at 1.7 GHz read 1.7 dB high, and in the
whole mixer the reading moved by up to 0.1 dB near 1.7 GHz with the window's position (model bench,
tt). Every IF reading now uses 1280 points per IF period, about 140 GS/s.

## Revision B: bias runs before ff_hot_low became a sign-off corner

Before revision B the sign-off corner ff_hot was ff, 85 C and 1.98 V. It is now the crossing
ff_hot_high, and the sign-off corner ff_hot_low is ff, 85 C and 1.62 V with low resistors and
capacitors. The notes above that name ff_hot mean the old corner. On revision A the gain at
ff_hot_low was 11.0 dB at 1 GHz (technique bench there: V_SD of M1 0.211 V at maximum V_CTL, triode
margin +0.123 V, fold ratio 0.47).

## Clamp at the triode edge

The V_CTL amplifier follows the smaller of V_CTL and a clamp, and the clamp must keep the triode
margin of M1 (its V_DSsat less its V_SD at maximum V_CTL) between +10 and +60 mV at every corner and
crossing. Candidates were run in a scratch deck beside the bias cell at the five sign-off corners and the
four crossings, each against a probe finger of M1 at vrfb.

| clamp top | margin spread over the nine corners |
|---|---|
| pfet follower from vrfb at a fixed current, drain at a fixed voltage | 110 to 180 mV |
| one M1 finger over N wider fingers at vrfb (stacked replica), lower drain held by an nfet follower | 80 to 96 mV |
| the same stack, lower drain held by an ideal source 0.25 V below its source | 24 mV |
| the same stack, lower drain held by an lvt pfet on vrfb (kept) | 43 mV |

The fixed-current follower failed because its current density does not follow M1's, and its V_SD
moved with the supply, so its DIBL shifted the top by tens of mV. The stack runs at the current of
one M1 finger and so follows M1's density. Its lower fingers still need their drain held near 0.3 V
below their source, which an lvt pfet with its gate on vrfb does. Seven lower fingers put the margin
at +30 mV at tt, +55 mV at ss_hot, +32 mV at ss_cold, +56 mV at ff_hot_low and +14 mV at ff_cold
(technique bench, extracted core). What is left of the spread is the temperature dependence of
V_DSsat, which no replica at the same gate voltage removes.

## V_SD that missed V_CTL below the clamp

With the amplifier's input pair at 1 uA a square, V_SD of M1 sat 8 to 22 mV below V_CTL = 0.15 V
(technique bench variant, schematic), because the clamp device on the reference side still carried
current 35 to 65 mV away from its crossover. At 0.2 uA a square (100/0.5 devices) the pair is in weak
inversion and the selection narrows to a few n U_T: V_SD is within 5 mV of V_CTL at 0.1 V and within
2 mV at minimum V_CTL at every corner (row vsd_track). The same selection leaves V_SD a few mV below the
clamp unless V_CTL is well above it, so the top of the V_CTL range is 0.42 V, about 0.13 V above the
highest clamp.

The replica's V_SD also stood 2 to 7 mV above M1's, because the replica cascode drain sat at about
0.3 V while the folding nodes sit near 0.4 V, and the cascode's DIBL follows its drain. The resistor of
the follower gate line went from 6 to 8 kOhm, which lifts rr to about 0.33 to 0.42 V, and the gap fell
to 0 to 5 mV.

## V_CTL steps that took 240 ns

The first amplifier had a 40 uA tail. Its loop crossed unity at only 1.4 to 2 MHz at minimum V_CTL (vamp
bench), because the cascode gate line then sees about 37 pF: the source of M3 follows vcg only in part,
so the cross-coupled capacitors load it. A full step took more than 300 ns to settle (vstep bench, tt).
With a 160 uA tail the steps took 150 to 240 ns, because the folding sources were sized for 2 uA/um and
gave only 86 to 92 uA each, so the cascodes and the output mirror ran on 3 to 9 uA. With 130 uA folding
sources the steps settle in 53 to 111 ns at the five corners. The cascode gate line then moves at up to
about 14 mV/ns, faster than the 4 mV/ns that the plan set to protect the replica-mirror follower, but the
quad current never falls below 0.92 of its DC value during a step (vstep bench), so the follower keeps
up and needs no more current.

## Start-up with ctl open

An open ctl pin lags the supply ramp, since only the 2 MOhm pull-up charges its gate capacitance, so
V_CTL starts near 1 V and falls with a time constant of about 250 ns. V_SD of M1 falls below its lowest setting 0.94 to 1.40 us after the supply reaches 90%
(startup_open bench, five corners), and the mixer then sits below its lowest gain with V_CTL near zero.

## LO swing that followed the resistor corner

The LO tail was a fixed 3 mA into res_high_po loads, so the gate swing followed the resistor corner,
from 0.83 to 1.18 of its tt value (flat bench, five corners and four crossings). The tail current is
now set inside lobuf by a small loop (loref): an nfet held at the vbn density, near its
zero-temperature-coefficient point, gives a V_GS of 0.88 to 0.92 V over the corners, and a pfet pass
device holds the top of an 11-unit replica of the load resistor at that voltage. Half the pass current
feeds a diode that the tail mirrors 60 times, and each load is four units of the replica's resistor,
so the swing is about 0.68 V_GS and the resistor corner drops out. The swing now stays within 0.95 to
1.04 of its tt value (row lo_swing). Failures met on the way, each in whole-mixer design decks at LO
1.11 GHz on the bias of revision A:

- With the tail mirror at L = 0.5 um, the diode at about 0.8 V and the tail at about 0.35 V moved the
  ratio from 58 to 65 over the corners. L = 1 um fixed it.
- A diode of 5 um fingers against a tail of 10 um fingers made the ratio 6% high, spread by 6% over
  the corners, from narrow-width effects. The diode now uses the tail's finger width.
- The loop had no compensation and a margin of -14 to -27 deg. A 1 pF Miller capacitor across the pass
  device gives 77 to 79 deg (lotail bench, Tian's probe at the pass device's gate). The capacitor must
  sit on the gate side of the probe, because on the drive side it forms a local loop of its own and
  the reading is meaningless.
- With a bottom-plate estimate of 0.1 pF per 30 um unit on the outputs, the gate edges slowed from 76
  to 88 ps at tt and the IF common-mode ripple rose (see the next section for the estimate kept). A 72 um pair made it worse (96.5 ps at ss_hot, ripple 81.2 mV at ff_cold), so the
  pair is one quad switch wide, 48 um, which still leaves the tail at least 0.047 V above its V_DSsat at
  the crossover (tail_headroom, ff_hot_low).

A tt swing of 0.466 V instead of 0.507 V brought the ripple to 71.2 mV at worst but cost 0.3 dB of gain
at ff_hot_low, so the larger swing was kept and cm_ripple stays listed.

## MIM bottom plates

The kit's MIM model has no bottom plate, so the schematic cells carry it in their wire loads. An
estimate of 0.1 pF for each 30 um unit on the C_lo branches of the IF load put 20 pF in series with
1.1 pF on each IF node in high mode, where the low-mode switches are open, and the gain at 1 GHz fell by
1.7 dB at tt (gain bench). Magic's extraction of the drawn OTA gives 76.6 fF from g1 to vss under its
six 25.6 um coupling units, about 0.02 fF/um2, five times less. The wire loads of the IF load, the CMFB
and the LO buffer now use that figure (0.2 pF under each C_lo), and the gain at tt is 16.0 dB (gain
bench, extracted core).

## Crossings of revision B

`make crossings` was run once on revision B, with the OTA and the quad extracted and every other block
from its schematic, at ff at 85 C and 1.98 V (ff_hot_high, the sign-off corner ff_hot of revision A),
ss at -40 C and 1.62 V with low passives (ss_cold_passive_low), ff at 85 C and 1.98 V with high
passives (ff_hot_passive_high) and ss at 85 C and 1.98 V (ss_hot_high). ff at 85 C and 1.62 V with low
passives is now the sign-off corner ff_hot_low. Every row was met at the four crossings.

| figure | limit | worst at the crossings | where |
|---|---|---|---|
| conversion gain at 1 GHz | at least 12 dB | 15.2 dB | ff_hot_high |
| lowest gain from 0.2 to 2 GHz | at least 12 dB | 15.0 dB | ss_hot_high |
| span | at least 14 dB | 22.5 dB | ss_cold_passive_low |
| overlap | at least 1 dB | 10.2 dB | ss_cold_passive_low |
| flatness | at most 3 dB | 1.03 dB | ss_hot_high |
| IIP3 at maximum gain | at least -2 dBm | +1.76 dBm (IM3 slope 3.02, a cubic pair at every crossing) | ss_cold_passive_low |
| CMFB phase margin | at least 50 deg | 89 deg | ss_cold_passive_low |
| V_CTL amplifier phase margin | at least 50 deg | 89 deg | ff_hot_high |
| LO tail loop phase margin | at least 50 deg | 77 deg | (all nine corners) |
| start-up | at most 2000 ns | 1006 ns | ff_hot_passive_high |
| triode margin at maximum V_CTL | 10 to 60 mV | 32 to 56 mV | ss_cold_passive_low, ff_hot_high |
| V_SD against V_CTL below the clamp | at most 10 mV | 5.2 mV | ss_cold_passive_low |
| gain change with a 10 kOhm ctl driver | at most 0.1 dB | 0.063 dB | ss_cold_passive_low |
| full V_CTL step: settling, lowest quad current | at most 150 ns, at least 0.5 | 108 ns, 0.92 | ff_hot_passive_high, ff_hot_high |
| quad gate swing against tt | 0.9 to 1.1 | 0.966 to 1.057 | ff_hot_high, ss_hot_high |
| slowest quad gate edge at 2.11 GHz | at most 118 ps | 89 ps | ss_hot_high |
| OTA current ratio | at least 3 | 3.32 | ss_cold_passive_low |
| IF common-mode ripple (stretch) | at most 70 mV | 69.5 mV | ff_hot_passive_high |

The largest IF common-mode excursion after a V_CTL step was 75 mV at ff_hot_high (vstep bench, a
printed figure with no limit).

## iref at 10% low and high

iref is exact at every corner, but the gate bias, the quad current, the LO tail and the V_CTL
amplifier all scale with it. `make iref` ran the gain and technique benches at the five sign-off
corners with 45 uA and 55 uA into iref (extracted core). Every row of those benches was met.

| figure | limit | 45 uA, worst | 55 uA, worst |
|---|---|---|---|
| gain at 1 GHz | at least 12 dB | 13.85 dB (ff_hot_low) | 14.38 dB (ff_hot_low) |
| span | at least 14 dB | 21.1 dB (ss_cold) | 21.5 dB (ss_cold) |
| overlap | at least 1 dB | 11.1 dB (ss_cold) | 11.6 dB (ss_cold) |
| triode margin at maximum V_CTL | 10 to 60 mV | 12 to 54 mV | 15 to 58 mV |
| OTA current ratio | at least 3 | 3.23 (ss_cold) | 3.37 (ss_cold) |
| quad current change | at most 15% | 4.6% (ff_cold) | 3.9% (ff_hot_low) |
| IF common-mode change | at most 10 mV | 0.74 mV (ff_cold) | 1.30 mV (ss_hot) |

The OTA current at maximum V_CTL moves from 13.1 to 15.1 mA at tt between the two, because the
input-pair overdrive follows the gate-bias diode current.

## Low-mode branches without a DC state

In high mode the low-mode switches are off, and the switch drains (d13, d14), R_lo and the inner
plates of C_lo had no DC path. The state that a change of mode started from was then set by leakage
on silicon and by the operating point in a simulation. After a power-up in low mode, C_lo charged only
through the 48 kOhm at ys, and the IF amplitude reached 0.5 dB of its final value 1464 ns after the
supply reached 90% at ss_cold (startup_low bench run for 4 us, extracted core). In the 2.4 us run of
that bench the amplitude still drifted by 0.28 dB/us at the end, and the reading refused it.

A res_high_po of about 100 kOhm (xr16, xr17) now ties each switch drain to vdd. It keeps C_lo charged
in high mode and adds a second charging path in low mode. Its cost in high mode is 0.033 to 0.034 dB
of gain at 1 GHz, and the low-mode gain does not move (gain bench, extracted core). The CMFB phase
margin moved by less than 0.1 deg at every corner (cmfb bench), and the noise estimate at tt stays at
10.7 dB (noise bench).

| corner | hh_db before | hh_db after | startup_low | mode_settle | IF common-mode peak at a change of mode |
|---|---|---|---|---|---|
| tt | 16.014 dB | 15.980 dB | 436 ns | 10.9 ns | 46 mV |
| ss_hot | 15.055 dB | 15.022 dB | 445 ns | 10.9 ns | 42 mV |
| ss_cold | 16.897 dB | 16.863 dB | 364 ns | 10.9 ns | 31 mV |
| ff_hot_low | 14.130 dB | 14.098 dB | 264 ns | 10.9 ns | 37 mV |
| ff_cold | 18.531 dB | 18.497 dB | 400 ns | 10.9 ns | 42 mV |

The power-up in low mode is now set by the start-up of the rest of the mixer, so no faster path was
added. A change of mode settles within the resolution of its reading each way (one IF period plus
the two-period window), 10.9 ns from high to low and 6.4 ns from low to high at every corner. The
common-mode peak is a glitch of about 3 ns from the edge on hi.

## Clamp stack over mismatch

With one top finger over seven, the triode margin of M1 at maximum V_CTL over 30 samples had a sigma
of 2.8 to 3.7 mV, and the mean less 3 sigma was only 3.9 mV at ff_cold (triode_mc bench, extracted
core).

| attempt | sigma at ff_cold | mean less 3 sigma at ff_cold | result |
|---|---|---|---|
| one top finger over seven | 3.11 mV | 3.9 mV | before |
| four top fingers over 28, lvt drain holder four times wider | 2.30 mV | 6.3 mV | kept |
| the same, and the amplifier's folding sources at L = 1 um, W = 140 um | 132 mV | -640 mV | not kept, since the sources gave 80 uA, no more than half the tail, and the amplifier railed |
| the same, and the folding sources at L = 1 um, W = 220 um | 2.17 mV | 6.7 mV | not kept, since a V_CTL step at ff_hot_low then settled in 117 ns instead of 98 ns (vstep bench) |

The larger stack takes about 0.3 mW more (power bench, 43.3 mW at tt). With the kept stack the margin
over 30 samples is as follows (triode_mc bench, extracted core).

| corner | mean | sigma | mean less 3 sigma |
|---|---|---|---|
| tt | 30.9 mV | 2.59 mV | 23.1 mV |
| ss_hot | 57.1 mV | 2.72 mV | 48.9 mV |
| ss_cold | 33.5 mV | 2.72 mV | 25.4 mV |
| ff_hot_low | 55.8 mV | 2.19 mV | 49.2 mV |
| ff_cold | 13.2 mV | 2.30 mV | 6.3 mV |

With the kept stack, the stack against M1's V_DSsat, the amplifier (clamp against replica) and the
replica against M1 each still add 1.2 to 1.8 mV sigma. The bench reads V_DSsat from a probe of M1's
full size (128 fingers) at M1's own bias. A probe of one finger, as in the technique bench, draws a
threshold several mV wide of its own, which would hide this spread.

## Folding nodes held below their running-LO voltage

The technique bench held the quad gates at vlob +- 0.2 V. That put the folding nodes at 0.31 to
0.37 V, 14 to 32 mV below their average with the LO running at 1.11 GHz (0.325 V at ff_hot_low to
0.401 V at ss_hot, in a whole-mixer run of 80 ns at maximum V_CTL, extracted core). The triode margin
moves by 3 to 5 mV for each 0.1 V of folding-node voltage, through the cascode's DIBL. The technique
and triode_mc benches now hold the gates at vlob +- 0.235 V, which lands within about 10 mV of the
running values at every corner. The nominal margin then reads 14.6 mV at ff_cold and 57.1 mV at
ff_hot_low (technique bench).

## V_SD near the clamp

The amplifier's input pair selects the smaller of V_CTL and the clamp in weak inversion, so V_SD falls
below V_CTL as V_CTL nears the clamp. The row vsd_track is read at 0.04 V and 0.1 V only, where it
holds within 5.2 mV. At 60 mV below each corner's own clamp, V_SD misses V_CTL by 9.2 mV at ss_cold to
15.9 mV at ff_hot_low (technique bench, stretch row vsd_track_clamp). No circuit change was made for
this.

## Supply and ground steps

The steps bench steps the supply by 40 mV and back, then the chip ground against the return of the
RF, LO and next-stage sources by 40 mV and back, each with 2 ns edges, at maximum V_CTL in high mode
with the LO running at 1.11 GHz. On revision B (extracted core, segments stretched to 600 ns so that
each step could settle) the quad current swung from 0.70 to 1.34 of its DC value at tt and from 0.66
to 1.40 at ss_cold, the IF common mode moved by up to 517 mV, and the slowest step took 464 ns to
settle (ss_cold). M1's gates are held by the 8 pF RF coupling capacitors, so M1's V_SG follows a
step of vdd, while the replica and the clamp took their gates from vrfb, which moves with vdd. The
OTA current then moved and the sinks' copy did not, until M1's gate RC of about 150 ns had settled.

Each input gate now has a res_high_po to a new OTA port vgc, and the replica (xmr1) and the whole
clamp stack (xmx, xmf and xmh) take their gates from it, so they see M1's own gate common mode for a
step of either rail. vrfb still biases g1 and g2 through the 19 kOhm resistors. A gate RC copy held
to vss was not used, because a ground step would then move the replica against M1.

With the gates matched, the sinks still trailed the OTA through the replica-mirror follower, and the
error sat in the 2 ns of the edge. The follower now runs at 100 uA with 1 pF of compensation, and the
fixed sinks shrink from 21 to 17 units so that I_Q/2 stays 2.5 mA. The replica gates' capacitance to
vdd also drags vgc along at an edge, and with 5 kOhm resistors vgc trailed M1's gates by up to 7 mV
during the edge (design deck at tt with probes on both gates), so the resistors are 2 kOhm. The input
corner moves from about 1 MHz to 11 MHz.

| configuration (steps bench) | quad current over DC, lowest and highest | common-mode excursion | slowest settling |
|---|---|---|---|
| revision B, tt | 0.695, 1.339 | 517 mV | 427 ns |
| revision B, ss_cold | 0.657, 1.399 | 515 mV | 464 ns |
| gates on vgc through 5 kOhm, follower at 50 uA and 5 pF, tt | 0.893, 1.135 | 248 mV | 31 ns |
| the same, ss_cold | 0.877, 1.168 | 262 mV | 28 ns |
| gates through 5 kOhm, follower at 200 uA and 1 pF, tt | 0.925, 1.104 | 176 mV | 35 ns |
| gates through 2 kOhm, follower at 200 uA and 1 pF, worst of the five corners | 0.945, 1.090 (ss_cold) | 126 mV (ss_hot) | 43 ns (ss_hot) |
| gates through 2 kOhm, follower at 50 uA and 1 pF, worst of ss_hot, ss_cold and ff_hot_low | 0.935 (ss_hot), 1.097 (ss_cold) | 147 mV (ss_hot) | 38 ns (ss_hot) |
| gates through 2 kOhm, follower at 100 uA and 1 pF, tt | 0.950, 1.076 | 119 mV | 35 ns |
| the same, worst of the five corners | 0.942 (ss_hot), 1.092 (ss_cold) | 134 mV (ss_hot) | 41 ns (ss_hot) |

The follower at 200 uA cost 0.14 dB of gain at ff_hot_low against revision B (mix bench, 13.98 dB
against 14.13 dB), and at 100 uA it costs 0.05 dB (14.08 dB) for nearly the same step figures, so
100 uA was kept. The ground steps set the worst quad current at every corner, and the worst common
mode at every corner but ff_cold. The follower margins stay at 79.4 deg or more (follower bench, five
corners), and the replica margin read from a current step falls from 56.9 deg to 54.9 deg at worst
(followstep bench, ff_cold). The power at tt is 43.1 mW (power bench). The noise figure estimate at
tt rises from 10.7 to 11.0 dB (noise bench). Every run named here simulated the OTA and the quad
from their extraction and every other block from its schematic.

The bench is one transient of 1.1 us at 10 ps steps, about 67 s of one core at tt. At 5 ps steps
(111 s) no figure moved by more than 0.03% of the quad current or 0.2 mV of common mode, and the
settling times not at all (tt).

## Loop gains of the wrong sign

The phase-margin reading folded the start phase of the loop gain into (-180, 180] and returned 180 deg
plus the phase at the crossing without any bound. A loop of the wrong sign, from a sign slip in a cell
or a probe put in backwards, therefore read as a large margin: the ideal two-pole loop of the margin
test reads 31.8 deg, and its negative read 211.8 deg. cmfb_pm, vamp_pm, the two follower margins and
lotail_pm could not fail for a reversed loop, and the lotail deck repeated the same fold in its own
control script.

`meas/margin.py` now refuses a loop gain whose phase at the lowest swept frequency lies outside +-90
deg. The lotail deck writes its two probe runs with wrdata, and `meas.post lotail` reads them through
the same Tian combination and margin as the other loops. The tests run the negated two-pole loop, a
loop with two poles below the sweep (start near -180 deg) and a start 2 deg past -90 deg, and each
must fail.

| run | before | after |
|---|---|---|
| lotail, tt | 78.12 deg, 20.15 MHz | 78.12 deg, 20.14 MHz |
| lotail, ff_hot_low | 78.89 deg, 19.76 MHz | 78.89 deg, 19.75 MHz |

Both are from `signoff sim signoff/wanvgm.toml lotail`, whose cells are all schematic. The small
change of the crossing comes from interpolating it on log scales instead of ngspice's linear meas.
Under the new check the cmfb, vamp, follower and lotail benches still read every margin at the five
sign-off corners, 77.0 to 104.2 deg (`signoff sim signoff/wanvgm.toml lotail vamp follower cmfb`,
extracted core).

## Model IIP3 where nothing is fitted

The row iip3_err compared the model with the transistors at maximum V_CTL in high mode, where aip3_max
is trimmed until the model's two-tone reading equals the transistors'. It read 0.002 dB and could not
fail. The model bench now runs the transistors and the model at two points that no parameter is fitted
to, with tones at 1.00 and 1.01 GHz read by the iip3 bench's fit. The first is high mode at V_CTL 0.14
V, 50 mV below the lowest clamp (about 0.19 V at ss_cold), with tones at -22 and -17 dBm. The second
is low mode at maximum V_CTL, with tones at -27 and -22 dBm. iip3_err is the larger error of the two,
and the residual at the fit point is the stretch row iip3_fit_err.

The model reads low at both points at every corner, and the row is missed (model bench, the five
sign-off corners, extracted core, `signoff sim signoff/wanvgm.toml model --corner
tt,ff_hot_low,ss_hot,ss_cold,ff_cold -j 2` on revision e366185). All intercepts are in dBm per tone.

| corner | fit point, transistors | 0.14 V, transistors | 0.14 V, model | low mode, transistors | low mode, model | iip3_err |
|---|---|---|---|---|---|---|
| tt | 2.35 | 7.60 | 6.37 | 4.42 | 2.65 | 1.77 dB |
| ss_hot | 1.17 | 7.95 | 7.84 | 4.79 | 1.49 | 3.30 dB |
| ss_cold | 0.91 | 4.98 | 4.09 | 3.81 | 1.23 | 2.58 dB |
| ff_hot_low | 1.85, bound | 10.26, bound | 8.84 | 3.94, bound | 2.07 | 1.87 dB |
| ff_cold | 1.82 | 7.95 | 5.33 | 4.22 | 2.06 | 2.63 dB |

At ff_hot_low the transistors' IM3 rises 3.5 to 4.4 dB per dB at all three points, so their figures
there are the fit's lower bounds. The fit-point residual is at most 0.002 dB.

The model has one cubic term, at its input, with its intercept interpolated linearly in V_CTL between
the two extremes, so it reads nearly the same intercept in both modes. The transistors read 2.1 to 3.6
dB more in low mode than in high mode at the same V_CTL, which points to IM3 made on the IF side,
whose swing is 5.5 dB smaller in low mode at tt. The attempts so far are below. The second and the
third are hand calculations from the transistors' figures at tt (intercepts of 9.09, 7.60, 2.35 and
4.42 dBm, tone gains of -1.5, 11.3, 16.0 and 10.5 dB at 0.04 V, 0.14 V, 0.42 V and low mode), with the
intercepts of the input and the IF side added as a cascade, and not model runs.

| attempt | 0.14 V, error | low mode, error |
|---|---|---|
| the model as built, input term only (model bench, tt) | -1.23 dB | -1.77 dB |
| fixed input term and an IF-side term, both fitted at the two V_CTL extremes | -1.95 dB | +1.64 dB |
| IF-side term sized from the low-mode point, input term linear in V_CTL between the extremes | -2.15 dB | 0 dB, fitted |

The third shows why no law through the two extremes will do: with the IF-side share taken out, the
input term of the transistors is 9.3, 11.6 and 5.6 dBm at 0.04, 0.14 and 0.42 V, a peak in mid-range.
A model that meets the row needs its intercept fitted at more V_CTL points and an IF-side term from a
block run of its own, for example the loaded block run with two folding-current tones.

## Processor time of the model and iip3 benches

The two-tone runs of the iip3 bench and the model bench lasted 420 ns, of which the last 200 ns were
read. Read again with the window ending 100 ns earlier, the 420 ns runs of the iip3 bench gave the
same intercepts within 0.01 dB at tt and ff_hot_low, while windows starting at 40 to 60 ns moved them
by up to 0.46 dB. Both benches now run 320 ns and read from 120 ns. The lowest-gain intercept used the
levels -21, -16 and -11 dBm, every pair of them cubic. The level of -21 dBm was dropped. With both
changes the figure moved by 0.043 dB at tt and 0.005 dB at ff_hot_low, about the 0.05 dB by which it
moves with the window's position. The model bench takes the band comparison's transistor gains at 1
GHz at both V_CTL extremes from the runs at 1 GHz against V_CTL, which are the same runs.

The Norton runs of the model bench were cut from 60 to 45 ns as well, because their IF currents move
by less than 0.01 dB after 45 ns. That broke the model: cfold rose from 40 to 104 fF at tt and
model.band_err_db from 0.47 to 1.45 dB (model bench, tt). The folding-node capacitance is fitted from
the phase of the Norton current against the loaded run's IF voltage, and each phasor is taken over a
window that ends at the end of its run, so both runs must be equally long. The Norton runs are 60 ns
again.

| run | figure | before | after |
|---|---|---|---|
| iip3, tt | iip3_dbm, iip3_min_dbm | 2.347, 8.876 dBm | 2.348, 8.919 dBm |
| iip3, ff_hot_low | iip3_dbm, iip3_min_dbm | 1.853, 11.496 dBm | 1.851, 11.501 dBm |
| iip3, tt and ff_hot_low | processor time | 530 s | 330 s |
| model, tt | transistors' intercept at maximum V_CTL, aip3_max | 2.347 dBm, 0.6183 V | 2.348 dBm, 0.6184 V |
| model, ff_hot_low | transistors' intercept at maximum V_CTL, aip3_max | 1.853 dBm, 0.5781 V | 1.851 dBm, 0.5780 V |
| model, tt and ff_hot_low | wall time of each corner | 699 and 572 s | 663 and 569 s |

aip3_min moved by 0.02% at tt and 0.2% at ff_hot_low. Every other figure that both runs print is the
same to the printed digits. The model bench now runs eight transistor two-tone runs where it ran four,
so its time is about what it was: 1241 s of processor time at tt and ff_hot_low before, and 2906 s for
all five corners after. The wall times are of single-threaded runs, two at a time, on a machine shared
with other runs, and move by about 15% with its load. Processor time was measured with /usr/bin/time
-v on `signoff sim`.

## Step margins after the larger clamp stack

The supply and ground steps and the clamp over mismatch were designed apart and then joined. With
both, the clamp stack of four top fingers over 28 and its lvt drain holder hang on vgc, and their
gate capacitance (about 0.9 pF, an estimate from the drawn areas) slows vgc against M1's gates at a
2 ns edge. The worst quad current over its DC value at a step rose from 1.092 to 1.115 (ss_cold) and
the worst common-mode excursion from 134 to 174 mV (ss_hot), against the limits of 1.15 and 200 mV.
Settling stayed at 40 ns (steps bench, five corners, extracted core, both versions). Both rows are
met, and no change was made for it. A smaller pair of gate resistors is the lever if the margin is
needed, at the cost of a higher input corner and noise.

## Common-mode loop with the LO buffer on the quad

The cmfb bench held the quad gates through an ideal source behind 400 Ohm in every case. The balanced
cases now drive the quad gates from the LO buffer itself, linked to the core for those cases only and
with its inputs idle through 50 Ohm, and the row's margin is read from them. At tt the balanced margin
is 93.7 deg and the held one 96.8 deg (cmfb bench, extracted core). No circuit change was needed.

## Processor time of the offset, gain and flat benches

The offset bench ran its 430 ns at 5 ps steps, about 47 s of one core a sample and 4,470 s over its
90 samples. At 10 ps steps four samples at ss_cold read every offset within 0.01 mV and every drift
within 0.002 mV of the 5 ps run, in 26 s a sample (offset bench, `--samples 4`, extracted core). The
gain and flat benches run at 10 ps steps too. At ss_cold the gains moved by at most 0.01 dB (gain)
and 0.02 dB (flat, at 2 GHz), the slowest quad gate edge by 0.7 ps, and the two benches took 65 s
instead of 88 s of one core.

## Crossings of revision C

`make crossings` ran the mix, gain, flat, iip3, cmfb, startup, technique, vamp, vstep, lotail, steps,
startup_low, mode_settle and triode_mc benches at the four crossings (ff_hot_high, ss_cold_passive_low,
ff_hot_passive_high, ss_hot_high) on the merged revision C, with the OTA and the quad extracted. Every
row that gates CI was met there. The worst of each new row and of the binding rows:

| row | worst at the crossings | limit |
|---|---|---|
| gain_1g | 15.18 dB (ff_hot_high) | at least 12 dB |
| gain_band | 15.01 dB (ss_hot_high) | at least 12 dB |
| span, overlap | 22.48 dB, 10.18 dB (ss_cold_passive_low) | at least 14 dB, 1 dB |
| flat | 1.00 dB (ss_hot_high) | at most 3 dB |
| iip3 | +1.76 dBm (ss_cold_passive_low) | at least -2 dBm |
| cmfb_pm | 87.8 deg (ss_cold_passive_low) | at least 50 deg |
| startup | 1213 ns (ff_hot_passive_high) | at most 2000 ns |
| triode_margin | 33 to 57 mV | 10 to 60 mV |
| step_quad | 1.098 (ss_hot_high) | 0.85 to 1.15 |
| step_cm | 181 mV (ss_hot_high) | at most 200 mV |
| step_settle | 51 ns (ff_hot_passive_high) | at most 150 ns |
| startup_low | 718 ns (ss_hot_high) | at most 2000 ns |
| mode_settle | 15.5 ns (ff_hot_high) | at most 150 ns |
| triode_margin_mc | 26.3 mV, mean less 3 sigma (ss_cold_passive_low) | at least 0 |

The stretch row cm_ripple read 73.3 mV at ff_hot_passive_high against its 70 mV budget (69.5 mV on
revision B). It is met at the five sign-off corners and is listed in signoff/pending for that crossing.

## Model IIP3 with an IF-load cubic and an input law

The model now has two cubic terms, and iip3_err is met at the five sign-off corners.

The first is the IF load's cubic conductance, gif3 in high mode and gif3 + glo3 in low mode, across the
IF pins. It is fitted from a block run of its own. The IF block (sink, lpk, quad, lobuf, ifload and
cmfb, with the bias cells) is driven by two folding-current tones of 0.2 and 0.4 mA per side at 1.00
and 1.01 GHz into the cascode drains, with the LO running, the next stage on the IF, and the bias of
maximum V_CTL, once in each mode. A cubic conductance g3 across the model's loaded IF impedance Z gives
V(2a - b) = -(3/4) g3 Z(2a - b) V(a)^2 V(b)*, and g3 is the part of that ratio in phase with it, taken
over both drives and both products. In high mode the ratio's phase stays within 3 deg at every drive
and product (tt), so the IF block reads as a plain cubic conductance. Per volt cubed of IF swing the
low-mode branches make about three times as much IM3 as the high-mode load (glo3 of 285 uA/V^3 against
gif3 of 93 uA/V^3 at tt).

The second is the input term, now a signed 1 / aip3^2 that follows a law in V_SD and the triode margin:

| share | form | sign |
|---|---|---|
| cascode | kcas (3 kin^2 / 16) a3/a1 of a square-law triode device whose V_SD the cascode's n U_T log moves | expands |
| triode edge | 1 / (aedge (V_ov - V_SD))^2 | compresses |

kcas and aedge are fitted through the transistors' intercepts at the two V_CTL extremes in high mode,
the points that aip3_min and aip3_max used. A two-tone reading gives no sign, so the first model run
has the input term off and reads the rest of the model's third order. The signs of the two totals are
then chosen so that both scales of the law come out positive, and two more model runs take the rest
again with the law in place, because the RF response and the IF load pass the two shares with unequal
phases. At every corner the total expands at minimum V_CTL and compresses at maximum V_CTL. At maximum
V_CTL the IF load alone reads 1.90 dBm at tt, below the transistors' 2.42 dBm, so the input term there
is expanding and takes back part of the IF load's IM3. The law then peaks in mid-range, where the edge
share has fallen and the cascode's has not yet grown.

The row's two check points are not used by any fit. The IF block runs in low mode are runs of the IF
block driven by current, not of the whole mixer.

| attempt | tt | ss_hot | ss_cold | ff_hot_low | ff_cold |
|---|---|---|---|---|---|
| the model as built, one input cubic interpolated in V_CTL (before) | 1.77 dB | 3.30 dB | 2.58 dB | 1.87 dB | 2.63 dB |
| 1: IF cubic from the high-mode block run only, input law with both shares compressing | 4.19 dB | 2.44 dB | 2.50 dB | not run | not run |
| 2: IF cubic from the block run in each mode, input law with an expanding cascode share | 0.65 dB | 0.73 dB | 0.53 dB | 0.93 dB | 0.18 dB |

In the first attempt the IF load held no low-mode term and nearly all of the IM3 at maximum V_CTL, so
the model read 2.4 to 4.2 dB high in low mode and 1.5 to 2.4 dB low at 0.14 V. Its ff corners were
stopped before their model runs.

The figures of the second attempt are below (model bench, extracted core, `signoff sim
signoff/wanvgm.toml model --corner tt,ss_hot,ss_cold,ff_hot_low,ff_cold -j 3`). All intercepts are in
dBm per tone. The transistors read slightly differently from the table in "Model IIP3 where nothing is
fitted" because the blocks of revision C have changed since that run.

| corner | fit point, transistors | 0.14 V, transistors | 0.14 V, model | low mode, transistors | low mode, model | iip3_err |
|---|---|---|---|---|---|---|
| tt | 2.42 | 7.68 | 8.33 | 4.39 | 4.41 | 0.65 dB |
| ss_hot | 1.22 | 7.99 | 7.27 | 4.70 | 4.84 | 0.73 dB |
| ss_cold | 0.92 | 5.02 | 5.55 | 3.78 | 3.83 | 0.53 dB |
| ff_hot_low | 1.97, bound | 10.31, bound | 9.38 | 4.04, bound | 3.49 | 0.93 dB |
| ff_cold | 1.85 | 8.01 | 7.86 | 4.22 | 4.04 | 0.18 dB |

At ff_hot_low the transistors' IM3 still rises 3.6 to 4.4 dB per dB at all three points, so their
figures there are lower bounds, and glo3 reads -21 uA/V^3 (the low-mode branches expand a little). In
the same run the gain rows read 0.21 to 0.67 dB (model), 0.29 to 0.45 dB (model_band), -3.82 to -1.02
dB (model_conv) and 0.186 to 0.285 V (model_vsd), and the fit-point residual is at most 0.002 dB.

The IF block run in both modes is four transients of 320 ns, about 110 s of one core at tt, and the two
extra model two-tone runs take a few seconds each. The five corners took 3644 s of processor time
against 2906 s before, about 730 s a corner.

## Controller tables behind revision C

With the committed tables, table_match read 31 codes at tt in the same run. The tables and the gain
surface were made from the tt card of revision B, and the blocks of revision C have moved the model's
fit since then (rif from 4837 to 4714 Ohm, f0_max from 3.52 to 3.38 GHz at tt). The input cubic does not
touch the model's small-signal gain. The five model cards were copied from the run above (`make
model-cards`), and the surface, the tables and the flattening record were made again from the new tt
card (`make surface tables flattening`). The rows, T_UP and T_DOWN are unchanged. The stated accuracy
falls from 0.320 to 0.310 dB, and the flattening record shows a worst error of 0.022 dB over 133 points.

With the new tables the model bench was run again at tt (`signoff sim signoff/wanvgm.toml model
--corner tt`, extracted core). It wrote the same tt card, and table_match reads 0 codes and
table_transistors 0.311 dB (at most 1.22 dB). The controller's bench (`signoff sim
signoff/wanvgm.toml logic`) shows 0 failures in 111 requests with the new tt card and tables, with a
worst error of 0.075 dB.

## Processor time of revision C

`.ci/run` on a clean clone of revision 091b4f9 took 1,582 s of wall time on 8 cores and 9,986 s of
processor time (user and system time of every child), 9,803 s of it in the mixer's sign-off and 87 s
in the drawn core's. That is about 83 minutes on a machine of two cores, against the aim of 9,000 s.
The shares below are the wall times of the single-threaded runs in the run folder, which add up to
9,637 s.

| bench | runs | seconds | share |
|---|---|---|---|
| model | 5 | 4,187 | 43% |
| offset | 90 | 2,328 | 24% |
| iip3 | 5 | 772 | 8% |
| steps | 5 | 423 | 4% |
| startup_low | 5 | 348 | 4% |
| flow | 1 | 287 | 3% |
| startup | 5 | 242 | 3% |
| vstep, startup_open, flat, mode_settle, gain | 25 | 708 | 7% |
| the other seventeen benches | 184 | 342 | 4% |

The offset, gain, flat and iip3 benches now take about 1,500 s less than on revision B, and the new
benches about 1,050 s more. The model bench grew from 3,580 s to 4,187 s, because its IF-side two-tone
block runs in both modes, which the iip3_err row at unfitted points needs, cost about 110 s of one core
a corner. The IF block run is the place to look for the rest of the aim. The aim stands in
signoff/pending.

## Offset at the top of the band

The offset rows were read only at the stimulus file's LO of 1.11 GHz. The offset_top bench reads the
same offset with RF 2 GHz and the LO at 2.11 GHz, held 80 ns at maximum V_CTL in high mode. There it is
42.8 mV at ss_cold against the 40 mV limit, 39.4 mV at ss_hot and 37.9 mV at tt (|mean| + 3 sigma of the
30 samples, `signoff sim signoff/wanvgm.toml offset_top --corner tt,ss_hot,ss_cold --samples 30`,
extracted core). The circuit is unchanged, and the row is listed in signoff/pending.

**Cause.** Each of the following was run on copies of the offset_top deck of sample 7 at ss_cold, which
reads 32.75 mV at LO 2.11 GHz. In each copy the mismatch was switched off inside one cell
(mismatch_factor = 0 in that subcircuit):

| mismatch switched off in | offset |
|---|---|
| nothing | 32.75 mV |
| every cell | -0.01 mV |
| the quad | 0.74 mV |
| the OTA | 32.79 mV |
| the sinks and both followers | 32.70 mV |
| the IF load | 32.04 mV |
| the CMFB | 32.59 mV |

With no mismatch anywhere, a 5 mV source was put in series with the gate of one quad switch. The offset
read -5.95 mV at LO 0.31 GHz, -10.37 mV at 1.11 GHz and -16.48 mV at 2.11 GHz. The same 5 mV on one
device of the LO buffer's pair gave -0.006 mV. The crossover timing does not carry the offset:

| change, with the 5 mV on the switch, LO 2.11 GHz | offset |
|---|---|
| none | -16.48 mV |
| faster gate edges (buffer loads halved, tail doubled; crossing slope 17.4 to 21.3 mV/ps) | -16.34 mV |
| a 1.25 times larger gate swing | -16.38 mV |
| 300 fF more on each folding node | -16.74 mV |
| 80 fF less on each folding node | -16.39 mV |
| peaking coil of 2 nH instead of 4 nH | -14.90 mV |

The currents into folding node fp were then read, each multiplied by the sign of the LO and averaged.
The DC split error between the two switches was 22.9 uA at LO 2.11 GHz. Of that, 12.6 uA came through
the peaking coil from the OTA side and 6.8 uA through the sinks. At LO 0.31 GHz the split error was
9.8 uA: 2.8 uA from the coil and 6.4 uA from the sinks. The IF's differential DC resistance, read from
the same runs, is about 0.83 kOhm.

The mechanism is this. A switch's threshold offset moves the folding node by a few millivolts in its
own LO half and not in the other, so the node carries a square wave at the LO frequency, in phase with
the LO. Two conductances at the folding node turn that square wave into a current at the LO frequency,
which the quad commutes to DC:
- the sinks' output conductance, which is flat in frequency;
- the coil towards the OTA's output capacitance, whose resistive part grows towards their series
  resonance above the band.

The lever is the quad's threshold mismatch. A longer switch lowers it, through the kit's area term and
its short-channel term.

**Attempts.** Each attempt changed the quad (schematic and layout/quad.tcl), and the V_LOB copy
(xmlobq) took the switches' length. Figures are from the whole mixer with the OTA and the quad
extracted, `signoff sim` at all five corners; offset_top is at ss_cold over 30 samples.

| attempt | offset_top | rows missed, and margins lost |
|---|---|---|
| 1: L 0.2 um, W 48 um | 33.1 mV | lo_conv -3.76 dB at ff_hot_low (limit -3.5 dB) missed; flat 1.89 dB and gain_band 13.28 dB at ss_hot, met |
| 2: L 0.2 um, W 56 um | 33.1 mV | iip3_err 1.78 dB at ff_hot_low: model 6.99 dBm, transistors 8.77 dBm at V_CTL 0.14 V |
| 3: L 0.18 um, W 56 um | 33.7 mV | iip3_err 1.82 dB at ff_hot_low |
| 4: L 0.2 um, W 48 um, V_LOB raised by its resistor (l 10.2 to 12.2 um) | 32.6 mV | iip3_err 1.72 dB at ff_hot_low missed; flat 2.05 dB at ss_hot, met |

In attempt 2 every other row that was run at the five corners was met, and most had more margin than
now. table_match read nothing, because the controller's tables were not made again for that quad. The
margins:

- offset_max 23.7 mV;
- gain_band 15.25 dB at ff_hot_low;
- lo_conv -3.13 dB;
- rf_flat 1.54 dB and rf_peak 1.85 dB at ff_cold.

That attempt raised the cm_ripple at the crossing ff_hot_passive_high from 73.4 to 78.7 mV. A width of
64 um would have raised it to 82.8 mV, over a tenth above the listed miss. Both figures come from run
copies of the mix deck.

The model bench runs the IIP3 check at ff_hot_low. There, at V_CTL 0.14 V in high mode, the transistors'
IM3 now rises 3.1 dB per dB, and the model's input law reads 1.7 to 1.8 dB less linear than the
transistors in attempts 2 to 4. The law is fitted only at the two V_CTL extremes. Before, the same check
passed on a lower bound, with the IM3 slope at 3.6 to 4.4 dB per dB.

A longer switch needs more V_GS, and at ff_hot_low that must come out of the folding node's headroom or
the gate bias's:
- V_LOB's copy left at 0.15 um with the 56 um quad lowers the folding nodes, and lo_conv falls to
  -3.90 dB at ff_hot_low.
- Raising V_LOB with the original quad cuts the offset by only 1.6% (10.2 to 12.2 um) and 3.6% (to
  14.2 um), on run copies of sample set ss_cold.

**The layout script.** layout/quad.tcl divides the finger width with Tcl's integer arithmetic. Fingers of
7 um then put the gate bars over the strips and short every port, which the LVS in `signoff extract`
reported. Widths of 6 and 8 um draw correctly, and the drawn quad uses 6 um. That script is unchanged.

**Processor time.** The offset_top bench adds 90 runs of 80 ns. Each takes about 6 s of one core when
run alone, and the 90 took 714 s in the clean-clone run of revision 2a0d875 with every core busy. That
whole run took 1,767 s of wall time on 8 cores and 11,685 s of processor time (11,490 s in the mixer's
sign-off). The model and offset benches took 4,507 s and 2,659 s there, against 4,187 s and 2,328 s in
the run of revision 091b4f9 with the same decks, so that machine ran about a tenth slower. The aim stays
in signoff/pending.
