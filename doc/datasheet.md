# Wanvgm datasheet

Wanvgm is a variable-gain, double-balanced downconverter mixer for SKY130, built from the 1.8 V
devices. It takes RF from 0.2 to 2 GHz with a square high-side LO at RF plus 110 MHz, and it delivers
a 110 MHz IF into a next stage of 2 kOhm and 1 pF, both differential. You set the gain continuously
with V_CTL and in one step of about 6 dB with the mode input hi. The IF common mode, the quad current
and the IF DC offset stay put as you move the gain.

The RF transconductor is a pfet OTA whose input pair works in triode, so its gm is beta times V_SD.
An amplifier drives the cascode gate line so that V_SD of a replica of the input device, and of the
input device with it, follows V_CTL up to a clamp taken from a stacked replica of one input finger at
the input gate bias. The clamp keeps the input devices a few tens of mV inside the triode edge at every
corner. The OTA current folds into the sources of an
nfet quad whose own current is fixed. The folding sinks carry the quad current plus a copy of the OTA
current, which a replica biased at the same V_CTL provides, so the quad and the IF load see the same
DC currents at every gain setting.

A gain controller (`gainctl`, SystemVerilog) turns a gain request in 1/8 dB and an RF band code into
a mode and a V_CTL code, from tables that flatten the gain over the RF band. A Verilog-A model
(`wanvgm_va`) with the same pins stands in for the transistors in your system bench.

## Block diagram

```
 vdd ─┬─────────────────────────────┬───────────────────────────────────┐
      │                             │                                   │
 ctl ─┼─► vamp: V_CTL, clamp ─► vcg ifload  M11, M12 pfet loads ◄── cmfb ◄── ifp, ifn
      │                             │  low mode: M13, M14 switch R_lo + C_lo
 rfp ─C─► ota  M1, M2 triode pair   │
 rfn ─C─►      M3, M4 cascodes (vcg)├──► ifp, ifn ──► next stage 2 kOhm ∥ 1 pF
      │        C5, C6 cross-coupled │
      │         │ oxp, oxn          quad  M7..M10 ◄──C── lobuf ◄── lop, lon
      │    lpk  series L, Q = 8     │
      │         │ fp, fn ───────────┤
      │    sink  I_Q/2 + 8 I_rep ◄── repfollow (vbr), fixfollow (vbq)
 vss ─┴─── bias: iref mirrors, replica of M1 and M3 on vcg, V_RFB (hvt diode), V_LOB, V_CM
```

The OTA and the quad form the drawn core. The peaking coil (lpk) is a model of a 4 nH inductor with a Q of 8,
damped by a kit resistor, and it is placed outside the drawn core. The LO buffer (lobuf), the IF load
(ifload), the common-mode loop (cmfb), the sinks, the two sink-line followers, the V_CTL amplifier
(vamp) and the bias are schematics with junction areas and estimated wire loads.

## Ports

The top cell is `wanvgm` in `cells/wanvgm.spice`, with its ports in this order.

| Port | Kind | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the substrate |
| rfp, rfn | RF input | 0.2 to 2 GHz, AC-coupled on chip (8 pF), gates biased inside |
| lop, lon | LO input | square wave at RF plus 110 MHz, AC-coupled on chip |
| ifp, ifn | IF output | 110 MHz, DC-coupled, common mode held near VDD - 0.65 V |
| ctl | control | held at VDD - V_CTL by a source referred to vdd. A gate input: the amplifier draws no DC current, and a 2 MOhm pull-up to vdd takes V_CTL / 2 MOhm (0.21 uA at most). An open pin gives V_CTL = 0, below the lowest gain setting |
| hi | logic | VDD selects the high-gain mode, vss the low-gain mode |
| iref | bias | 50 uA sunk into the cell from a source tied to vdd |

## Operating conditions

Every figure of this datasheet was simulated with the drive and load below. The values are kept once
in `benches/stimulus.spice`.

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| RF source | 50 Ohm per side, differential |
| LO source | square wave, 0.6 V p-p EMF per side through 50 Ohm, 40 ps 10-90% edges |
| LO frequency | 0.31 to 2.11 GHz (high-side, RF plus 110 MHz) |
| IF load | 2 kOhm and 1 pF, differential |
| V_CTL | 0.04 V (lowest gain) to 0.42 V (highest gain), the same range at every corner |
| Bias reference | 50 uA into iref |

The sign-off holds every row at the five corners below. The offset rows are run over 30 fixed-seed
mismatch samples at tt, ss_hot and ss_cold.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |

The sign-off corners do not hold every crossing of the supply and temperature ranges. Four more
(ff at 85 C and 1.98 V, ss at -40 C with low passives, ff at 85 C and 1.98 V with high passives, and ss
at 85 C and 1.98 V) were run once with `make crossings`, and their results are in the design notes.

## Performance

Conversion gain is the differential IF voltage at 110 MHz over the differential RF voltage at the rfp
and rfn pins, with the IF loaded as above. Input power in dBm refers the differential pin voltage to
100 Ohm, and the IIP3 is given per tone.

In every run of the sign-off the OTA and the quad are simulated from their extraction (Magic, wiring
capacitance only, with the parallel fingers merged), and every other block from its schematic. signoff
labels such a mixed run "on the schematic", and the table below calls it "extracted core". Typical is
the value at tt. Worst is the value nearest the limit over the corners (and samples) of the row, with
the place where it was found, and for a row with no limit it is the range of the values. The offset
rows are the mean plus and minus 3 sigma of the samples, so the figure nearest the limit is
abs(mean) + 3 sigma. Each offset row names the LO frequency at which it is read. The offset with the
LO at 2.11 GHz, the top of the band (row `offset_top`), is above 40 mV at ss_cold, and that row is
open in the pending list below.

The tables and curves of this datasheet come from one run: `.ci/run` on a clean clone of revision
2a0d875 with an empty HOME. In it `signoff run signoff/wanvgm.toml` ended SIGNOFF OPEN, because the
`offset_top` row is missed and open in the pending list, and `signoff run signoff/wanvgm_core.toml`
ended SIGNOFF PASS. Its run folders were copied to `build/signoff/` and read by `make datasheet` and
`make plots`.

<!-- begin signoff table, generated by doc/datasheet_table.py: do not edit -->
The table below was made by doc/datasheet_table.py from the sign-off run in `build/signoff/wanvgm`.

| Row | What it is | Limit | Typical (tt) | Worst | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| `mix_tt` | whole mixer in one transient: RF 1.00 GHz to IF 110 MHz, high mode, maximum V_CTL, at typical | at least 12 dB | 15.99 dB | 15.99 dB (tt) | extracted core | mix | met |
| `mix` | whole mixer in one transient: RF 1.00 GHz to IF 110 MHz, high mode, maximum V_CTL, every corner | at least 12 dB | 15.99 dB | 14.05 dB (ff_hot_low) | extracted core | mix | met |
| `gain_1g` | conversion gain at 1 GHz, high mode, maximum V_CTL (extracted core) | at least 12 dB | 15.99 dB | 14.04 dB (ff_hot_low) | extracted core | gain | met |
| `span` | gain at 1 GHz, high mode at maximum V_CTL less low mode at minimum V_CTL (extracted core) | at least 14 dB | 23.11 dB | 21.21 dB (ss_cold) | extracted core | gain | met |
| `overlap` | low mode at maximum V_CTL less high mode at minimum V_CTL, at 1 GHz (extracted core) | at least 1 dB | 12.22 dB | 11.34 dB (ss_cold) | extracted core | gain | met |
| `flat` | largest \|G(f) - G(0.5 GHz)\| from 0.2 to 2 GHz, high mode, maximum V_CTL (extracted core) | at most 3 dB | 0.8138 dB | 1.438 dB (ss_hot) | extracted core | flat | met |
| `iip3` | IIP3 at maximum gain, tones at 1.00 and 1.01 GHz, per tone, 100 Ohm differential reference | at least -2 dBm | 2.421 dBm | 1 dBm (ss_cold) | extracted core | iip3 | met |
| `offset_max` | differential IF DC offset, untrimmed, high mode, maximum V_CTL: \|mean\| + 3 sigma (extracted core), LO 1.11 GHz; mean ± 3 sigma of 30 mismatch samples | -40 to 40 mV | 27.3 mV (mean + 3 sigma) | 29.72 mV (ss_cold, mean + 3 sigma) | extracted core | offset | met |
| `offset_min` | differential IF DC offset, untrimmed, high mode, minimum V_CTL: \|mean\| + 3 sigma (extracted core), LO 1.11 GHz; mean ± 3 sigma of 30 mismatch samples | -40 to 40 mV | 26.46 mV (mean + 3 sigma) | 29 mV (ss_cold, mean + 3 sigma) | extracted core | offset | met |
| `offset_shift` | change of the IF DC offset between the V_CTL extremes in high mode, in every sample (extracted core), LO 1.11 GHz; every one of 30 mismatch samples | -10 to 10 mV | -0.7931 mV (sample 7) | -0.8057 mV (ss_hot, sample 7) | extracted core | offset | met |
| `cmfb_pm` | phase margin of the IF common-mode loop, worst over both modes and the V_CTL extremes | at least 50 deg | 94.44 deg | 88.26 deg (ff_hot_low) | extracted core | cmfb | met |
| `power` | total power from the supply, LO running, high mode, maximum V_CTL, bias reference included | at most 52 mW | 43.39 mW | 43.39 mW (tt) | extracted core | power | met |
| `startup` | from the supply reaching 90% to the IF common mode and supply current settled, LO running | at most 2000 ns | 893.5 ns | 1061 ns (ss_hot) | extracted core | startup | met |
| `model` | largest \|model - transistors\| of the gain at 1 GHz against V_CTL, both modes | at most 1 dB | 0.277 dB | 0.6683 dB (ff_hot_low) | model and extracted core | model | met |
| `logic_bench` | failed checks of the self-checking gain-control bench around the mixer model | at most 0 | 0 | 0 (tt) | RTL around the model | logic | met |
| `logic_reset` | outputs still unknown after reset, in Icarus | at most 0 | 0 | 0 (tt) | RTL in Icarus | logic_reset | met |
| `logic_setup` | worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 ns | 4.632 ns | 4.632 ns (tt) | routed gates, OpenROAD | flow | met |
| `logic_hold` | worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 ns | 0.09661 ns | 0.09661 ns (tt) | routed gates, OpenROAD | flow | met |
| `logic_route` | DRC and antenna violations left in the routed logic | at most 0 | 0 | 0 (tt) | routed gates, OpenROAD | flow | met |
| `ota_ratio` | OTA current at maximum over minimum V_CTL, high mode, LO held | at least 3 | 3.769 | 3.769 (tt) | extracted core | technique | met |
| `quad_shift` | change of the quad current between the V_CTL extremes, the replica's budget | at most 15 % | 0.5245 % | 0.5245 % (tt) | extracted core | technique | met |
| `cm_shift` | change of the IF common mode between the V_CTL extremes | at most 10 mV | 0.12 mV | 0.12 mV (tt) | extracted core | technique | met |
| `cmfb_loop_gain` | low-frequency gain of the IF common-mode loop, worst of the twelve loop cases (four with the quad balanced by the LO buffer, eight held) | at least 30 dB | 47.97 dB | 39.22 dB (ff_hot_low) | extracted core | cmfb | met |
| `offset_top` | differential IF DC offset at the top of the RF band (RF 2 GHz), untrimmed, high mode, maximum V_CTL: \|mean\| + 3 sigma (extracted core), LO 2.11 GHz; mean ± 3 sigma of 30 mismatch samples | -40 to 40 mV | 37.85 mV (mean + 3 sigma) | 42.78 mV (ss_cold, mean + 3 sigma) | extracted core | offset_top | missed, open |
| `offset_top_drift` | change of the top-of-band offset reading between the last two windows of 8 LO periods of its hold, in every sample, LO 2.11 GHz; every one of 30 mismatch samples | -0.1 to 0.1 mV | 0.003994 mV (sample 8) | 0.01472 mV (ss_hot, sample 8) | extracted core | offset_top | met |
| `offset_drift` | largest change of an offset reading between the last two windows of 8 LO periods of its segment, in every sample, LO 1.11 GHz; every one of 30 mismatch samples | -0.1 to 0.1 mV | 0.0241 mV (sample 8) | 0.04416 mV (ss_hot, sample 8) | extracted core | offset | met |
| `gain_band` | lowest gain of the flat bench from 0.2 to 2 GHz, high mode, maximum V_CTL | at least 12 dB | 15.35 dB | 13.83 dB (ff_hot_low) | extracted core | flat | met |
| `triode_margin` | V_DSsat less V_SD of the input device at maximum V_CTL, where the clamp holds it: in triode, and no more than 60 mV short of the edge | 0.01 to 0.06 V | 0.03118 V | 0.05715 V (ff_hot_low) | extracted core | technique | met |
| `lo_edge` | slowest 10-90% edge at either quad gate at LO 2.11 GHz, whole mixer | at most 118 ps | 82.27 ps | 88.14 ps (ss_hot) | extracted core | flat | met |
| `lo_swing` | quad gate swing p-p at RF 1 GHz, LO 1.11 GHz, over its tt value in the stimulus file | 0.9 to 1.1 | 1.01 | 1.051 (ss_hot) | extracted core | flat | met |
| `lotail_pm` | phase margin of the LO buffer's tail reference loop, broken at its gate line | at least 50 deg | 78.12 deg | 77.01 deg (ff_cold) | extracted core | lotail | met |
| `follower_rep_pm` | phase margin of the replica-mirror follower loop, broken at its gate line, worst of both V_CTL extremes | at least 50 deg | 80.72 deg | 79.37 deg (ss_hot) | extracted core | follower | met |
| `follower_fix_pm` | phase margin of the fixed sink-line follower loop, broken at its gate line, worst of both V_CTL extremes | at least 50 deg | 88.23 deg | 87.83 deg (ss_hot) | extracted core | follower | met |
| `vsd_track` | largest \|V_SD of the input device - V_CTL\| at V_CTL = 0.04 V (minimum) and 0.1 V only, both well below the clamp at every corner | at most 10 mV | 3.672 mV | 5.219 mV (ss_cold) | extracted core | technique | met |
| `ctl_driver` | change of the gain at 1 GHz, high mode, minimum V_CTL, when ctl is driven through 10 kOhm instead of directly | at most 0.1 dB | 0.05107 dB | 0.05577 dB (ff_hot_low) | extracted core | gain | met |
| `vamp_pm` | phase margin of the V_CTL amplifier loop, broken at the cascode gate line, worst of both V_CTL extremes | at least 50 deg | 92.96 deg | 91.78 deg (ff_hot_low) | extracted core | vamp | met |
| `vstep_quad` | lowest quad current over its DC value after a full V_CTL step either way, LO running | at least 0.5 | 0.956 | 0.933 (ff_cold) | extracted core | vstep | met |
| `vstep_settle` | time after a full V_CTL step either way until V_SD of the input device (2% of the step), the quad current (2%) and the IF common mode (10 mV) stay settled | at most 150 ns | 78.71 ns | 111 ns (ss_hot) | extracted core | vstep | met |
| `startup_open` | from the supply reaching 90% with ctl left open until V_SD of the input device stays below its lowest setting and the IF common mode has settled | at most 2000 ns | 1158 ns | 1374 ns (ss_hot) | extracted core | startup_open | met |
| `model_band` | largest \|model - transistors\| of the gain from 0.2 to 2 GHz at both V_CTL extremes, high mode | at most 1 dB | 0.4499 dB | 0.4499 dB (tt) | model and extracted core | model | met |
| `model_conv` | the model's fitted folding-to-IF conversion at 1 GHz, maximum V_CTL, against 2/pi (kfold and the tanh commutation; the commutated folding nodes load the IF apart from it) | -4.5 to 0.5 dB | -1.325 dB | -3.818 dB (ff_hot_low) | model and extracted core | model | met |
| `model_vsd` | V_SD of the input device at maximum V_CTL, from the model's OTA block run | 0.18 to 0.3 V | 0.2173 V | 0.1861 V (ss_cold) | model and extracted core | model | met |
| `iip3_err` | larger \|model - transistors\| of the IIP3 at two points where nothing is fitted, tones at 1.00 and 1.01 GHz, both read by the iip3 bench's fit: high mode at V_CTL 0.14 V, below the clamp at every corner, at -22 and -17 dBm per tone, and low mode at maximum V_CTL, at -27 and -22 dBm per tone | at most 1 dB | 0.6528 dB | 0.929 dB (ff_hot_low) | model and extracted core | model | met |
| `lo_conv` | folding current to IF current with the LO running, 1 GHz, maximum V_CTL, against 2/pi | at least -3.5 dB | -1.015 dB | -3.181 dB (ff_hot_low) | extracted core | lofold | met |
| `table_match` | largest code difference between the committed tables and tables made afresh from this run's block runs | at most 1 | 0 | 0 (tt) | model and extracted core | model | met |
| `table_transistors` | largest \|transistor gain - request\| of six committed table codes on the mixer with its extracted core: 1 dB over the 0.22 dB that the first tables stated (the tables of revision C state 0.31 dB) | at most 1.22 dB | 0.3107 dB | 0.3107 dB (tt) | model and extracted core | model | met |
| `triode_margin_mc` | V_DSsat less V_SD of the input device at maximum V_CTL, mean less 3 sigma of 30 fixed-seed samples, from an operating point with the quad gates held so that the folding nodes sit at their running-LO voltage, against a probe of M1's full size; mean ± 3 sigma of 30 mismatch samples | at least 0 V | 0.02338 V (mean - 3 sigma) | 0.006587 V (ff_cold, mean - 3 sigma) | extracted core | triode_mc | met |
| `startup_low` | from the supply reaching 90% in low mode, RF 0.2 GHz at -40 dBm and LO 0.31 GHz running, until the IF amplitude, read over two IF periods at each IF period, stays within 0.5 dB of its final value | at most 2000 ns | 600 ns | 809.1 ns (ss_cold) | extracted core | startup_low | met |
| `mode_settle` | time after a change of mode (2 ns edge on hi), worse of high to low and low to high, until the gain, read over two IF periods at each IF period, stays within 0.5 dB and the IF common mode within 10 mV of their final values | at most 150 ns | 10.91 ns | 10.91 ns (tt) | extracted core | mode_settle | met |
| `step_quad` | quad current over its DC value after a 40 mV step of the supply and of the chip ground, each way, with 2 ns edges, high mode, maximum V_CTL, LO running: the lowest or highest ratio of the four steps, whichever lies farther from 1 | 0.85 to 1.15 | 1.093 | 1.115 (ss_cold) | extracted core | steps | met |
| `step_cm` | largest IF common-mode excursion from the settled value of its segment after the same four steps | at most 200 mV | 157 mV | 174.3 mV (ss_hot) | extracted core | steps | met |
| `step_settle` | time after each of the same four steps until the quad current (2% of its DC value) and the IF common mode (10 mV) stay settled, worst of the four | at most 150 ns | 33.33 ns | 39.64 ns (ss_hot) | extracted core | steps | met |

The rows below are aims, printed by every run. They gate nothing.

| Row | What it is | Limit | Typical (tt) | Worst | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| `nf_dsb` | DSB noise figure at maximum gain, an estimate from .noise | at most 14 dB | 10.97 dB | 11.72 dB (ss_hot) | extracted core | noise | met |
| `iip3_min` | IIP3 at the lowest gain setting, tones at 1.00 and 1.01 GHz | at least 5 dBm | 9.009 dBm | 6.892 dBm (ss_cold) | extracted core | iip3 | met |
| `vsd_m1_max` | V_SD of the input device at maximum V_CTL | none | 0.2169 V | 0.1859 V (ss_cold) to 0.284 V (ff_hot_low) | extracted core | technique | measured |
| `vsd_m1_min` | V_SD of the input device at minimum V_CTL | none | 0.03937 V | 0.03851 V (ff_cold) to 0.03971 V (ff_hot_low) | extracted core | technique | measured |
| `fold_ratio_max` | folding current over gm1 times the gate voltage at 200 MHz, maximum V_CTL (gamma and losses) | none | 0.7059 | 0.5131 (ff_hot_low) to 0.7342 (ss_cold) | extracted core | technique | measured |
| `fold_ratio_min` | folding current over gm1 times the gate voltage at 200 MHz, minimum V_CTL | none | 0.4463 | 0.3676 (ff_hot_low) to 0.4907 (ss_cold) | extracted core | technique | measured |
| `cm_ripple` | peak IF common-mode ripple in the mix run, against the 0.07 V budget | at most 70 mV | 46.64 mV | 53.63 mV (ss_hot) | extracted core | mix | met |
| `if_swing` | per-side IF amplitude at -12 dBm, near the budgeted 1 dB point | none | 0.3266 V | 0.2594 V (ff_hot_low) to 0.4304 V (ff_cold) | extracted core | iip3 | measured |
| `offset_low_mode` | IF DC offset in low mode at maximum V_CTL: \|mean\| + 3 sigma, LO 1.11 GHz; mean ± 3 sigma of 30 mismatch samples | -40 to 40 mV | 27.2 mV (mean + 3 sigma) | 27.2 mV (tt, mean + 3 sigma) | extracted core | offset | met |
| `offset_mode_step` | change of the IF DC offset from high to low mode, in every sample, LO 1.11 GHz; every one of 30 mismatch samples | none | -0.111 mV (sample 7) to 0.07452 mV (sample 8) | -0.111 mV (tt, sample 7) to 0.07452 mV (tt, sample 8) | extracted core | offset | measured |
| `pm_balanced` | common-mode loop phase margin with the quad balanced by the LO buffer, its inputs idle through 50 Ohm, both modes and V_CTL extremes (the figure of the cmfb_pm row) | at least 50 deg | 94.44 deg | 88.26 deg (ff_hot_low) | extracted core | cmfb | met |
| `pm_held` | common-mode loop phase margin with the quad gates held at vlob +-0.2 V through 400 Ohm, an assumed drive resistance, both modes and V_CTL extremes | at least 50 deg | 97.51 deg | 90.24 deg (ff_hot_low) | extracted core | cmfb | met |
| `pm_step` | phase margin read from the overshoot of a common-mode current step, LO running (76 deg means no overshoot) | at least 50 deg | 72.03 deg | 71.15 deg (ss_hot) | extracted core | cmstep | met |
| `rf_flat` | RF pins to quad current, largest deviation from 0.5 GHz over 0.2 to 2 GHz, LO held | at most 1 dB | 0.4094 dB | 2.033 dB (ff_cold) | extracted core | rfpath | missed |
| `rf_peak` | RF pins to quad current, highest point below 4 GHz over the 0.5 GHz value, LO held | at most 2 dB | 0.4269 dB | 2.529 dB (ff_cold) | extracted core | rfpath | missed |
| `probe_match` | current of the technique bench's probe finger times the finger count of M1 over half the OTA current, maximum V_CTL, as gm1 and V_DSsat are taken from that finger | 0.97 to 1.03 | 1 | 0.9892 (ss_cold) | extracted core | technique | met |
| `tail_headroom` | lowest V_DS - V_DSsat of the LO buffer tail over the last LO period at LO 1.11 GHz, from a probe finger | at least 0 V | 0.1335 V | 0.04975 V (ff_hot_low) | extracted core | flat | met |
| `follower_rep_step` | replica follower margin read from the overshoot of a 10 uA step into its gate line (76 deg means no overshoot) | at least 50 deg | 61.87 deg | 55.16 deg (ff_cold) | extracted core | followstep | met |
| `follower_fix_step` | fixed follower margin read from the overshoot of a 10 uA step into its gate line (76 deg means no overshoot) | at least 50 deg | 73.24 deg | 73.24 deg (tt) | extracted core | followstep | met |
| `vstep_cm` | largest IF common-mode excursion after a full V_CTL step either way | none | 67.88 mV | 50.48 mV (ff_hot_low) to 81.02 mV (ff_cold) | extracted core | vstep | measured |
| `vcg_slew` | fastest change of the cascode gate line over one LO period during the V_CTL steps | none | 0.01283 V/ns | 0.01004 V/ns (ss_cold) to 0.01409 V/ns (ff_cold) | extracted core | vstep | measured |
| `ota_current` | OTA supply current at maximum V_CTL, high mode, LO held | none | 14.04 mA | 12.92 mA (ss_cold) to 24.78 mA (ff_hot_low) | extracted core | technique | measured |
| `power_aim` | total power at typical, with 4 mW of margin under the power row | at most 48 mW | 43.39 mW | 43.39 mW (tt) | extracted core | power | met |
| `gain_band_aim` | lowest gain from 0.2 to 2 GHz, high mode, maximum V_CTL, with 1 dB of margin over the gain_band row | at least 13 dB | 15.35 dB | 13.83 dB (ff_hot_low) | extracted core | flat | met |
| `gain_1g_aim` | conversion gain at 1 GHz, high mode, maximum V_CTL, with 1 dB of margin over the gain_1g row | at least 13 dB | 15.99 dB | 14.04 dB (ff_hot_low) | extracted core | gain | met |
| `iip3_fit_err` | \|model - transistors\| of the IIP3 at maximum gain, high mode, tones at 1.00 and 1.01 GHz at -27 and -22 dBm, one of the two points through which the input law is trimmed to the transistors' reading, so only the trim's residual | none | 0.001364 dB | 0.000126 dB (ss_hot) to 0.00175 dB (ss_cold) | model and extracted core | model | measured |
| `model_if_cubic` | cubic conductance of the model's IF load in high mode, from the IF block driven by two folding-current tones at 1.00 and 1.01 GHz with the LO running, maximum V_CTL | none | 93.37 uA/V3 | 66.51 uA/V3 (ff_cold) to 169 uA/V3 (ss_hot) | model and extracted core | model | measured |
| `model_lo_cubic` | cubic conductance that the low-mode branches add to the model's IF load, from the same IF block run in low mode | none | 284.7 uA/V3 | -21.34 uA/V3 (ff_hot_low) to 284.7 uA/V3 (tt) | model and extracted core | model | measured |
| `model_inner` | largest \|model - transistors\| of the gain at 1 GHz at the five compared V_CTL points inside the range, both modes | none | 0.277 dB | 0.2135 dB (ss_cold) to 0.6683 dB (ff_hot_low) | model and extracted core | model | measured |
| `model_vos` | the model's fitted IF offset behind its load, from the whole mixer with the LO running and the RF idle, high mode, maximum V_CTL | none | -0.01992 mV | -0.02826 mV (ss_cold) to -0.005781 mV (ff_hot_low) | model and extracted core | model | measured |
| `model_idd` | the model's fitted supply current, the vdd pin of the whole mixer with the LO running, high mode, maximum V_CTL | none | 24.06 mA | 22.25 mA (ss_cold) to 35.81 mA (ff_hot_low) | model and extracted core | model | measured |
| `table_err` | largest \|model gain - request\| of the committed tt tables with this corner's model | none | 0.03813 dB | 0.03813 dB (tt) to 3.697 dB (ff_cold) | model and extracted core | model | measured |
| `mode_cm` | largest IF common-mode excursion after a change of mode either way | none | 45.84 mV | 31.23 mV (ss_cold) to 45.84 mV (tt) | extracted core | mode_settle | measured |
| `vsd_track_clamp` | \|V_SD of the input device - V_CTL\| at V_CTL 60 mV below this corner's clamp, the clamp being V_SD at maximum V_CTL in the same run | none | 11.88 mV | 9.198 mV (ss_cold) to 15.94 mV (ff_hot_low) | extracted core | technique | measured |

These rows are still open in the pending list of the sign-off:

- `offset_top`: the IF DC offset at the top of the band (RF 2 GHz, LO 2.11 GHz) reads 42.8 mV at ss_cold against 40 mV (|mean| + 3 sigma of 30 samples; 37.9 mV at tt, 39.4 mV at ss_hot; offset_top bench, extracted core, clean-clone sign-off run of revision 2a0d875); it comes from the quad's threshold mismatch and grows with the LO frequency; four attempts on the quad's size met it (32.6 to 33.7 mV) but each missed another row, lo_conv or iip3_err at ff_hot_low, and none was kept (design notes, offset at the top of the band)

These items of the pending list are still open:

- `rf_flat_budget`: the RF path from the pins to the quad current, LO held, deviates 2.03 dB from its 0.5 GHz value and peaks 2.53 dB below 4 GHz at ff_cold (stretch rows rf_flat and rf_peak, rfpath bench, extracted core, clean-clone sign-off run of revision 091b4f9) against the plan's 1 dB and 2 dB, since the sinks moved to the quad side; the whole mixer's flatness row is met at every corner (1.44 dB at ss_hot)
- `cm_ripple_crossing`: the peak IF common-mode ripple of the mix run reads 73.3 mV at the crossing ff_hot_passive_high (ff, 85 C, 1.98 V, high passives; make crossings on revision C, extracted core) against the plan's 70 mV budget (stretch row cm_ripple, 69.5 mV on revision B); it is met at the five sign-off corners
- `cpu_aim`: the clean-clone CI run of revision 2a0d875 took 11,685 s of processor time (11,490 s in the mixer's sign-off) against the aim of 9,000 s, 97 minutes on two cores; the model bench takes 4,507 s of it and the offset bench 2,659 s, and the offset_top bench adds 714 s; the same benches took 4,187 s and 2,328 s in the run of revision 091b4f9, so this run's machine was about a tenth slower; cuts already made and measured: offset, gain and flat at 10 ps steps, two-tone runs of 320 ns, one low-gain level fewer (design notes, processor time)
- `drawn_blocks`: only the OTA and the quad are drawn; the IF load, the CMFB, the sinks and followers, the LO buffer, the bias and the V_CTL amplifier are schematics with estimated wire loads, so the offset rows are judged on schematic loads
<!-- end signoff table -->

The row `cm_shift` is missing from that run's table because signoff took its figure, 0.16 mV at tt
(technique bench log of the same run), for one that lacks its unit's prefix. The technique bench now
declares the figure as printed in mV.

The gain against RF frequency at each corner, in high mode at maximum V_CTL, is drawn below from the
flat bench of the sign-off run (extracted core).

![gain against frequency](gain_vs_frequency.png)

The IF output of the mix bench at tt, with RF at 1.00 GHz and -40 dBm, is drawn below from the same
run.

![IF output](if_output.png)

## Linearity

The IIP3 rows refer the differential pin voltage per tone to 100 Ohm differential, P = V^2 / (2 x
100 Ohm), with V the peak differential voltage of one tone at rfp and rfn. A system budget usually
counts the available power of the source instead. With 50 Ohm per side the source is 100 Ohm
differential, and a differential EMF of peak E makes available E^2 / (8 x 100 Ohm). The input is a
gate behind the on-chip coupling capacitor, so its impedance is high against 50 Ohm and the pins carry
nearly all of the EMF. For the same tone the available power is therefore

P_available = P_pin - 20 log10(V_pin / E) - 6.02 dB.

The ratio V_pin / E is measured in each iip3 run at its lowest input level, where the input is linear,
and the table below gives both figures. A matched 100 Ohm input would make the two equal. This input
is not matched, so its available-power intercept lies about 6 dB below the pin figure.

<!-- begin iip3 table, generated by doc/datasheet_table.py: do not edit -->
| Corner | Case | IIP3, pin reference | Pin over EMF | IIP3, available power |
|---|---|---|---|---|
| tt | maximum gain | +2.42 dBm | -0.50 dB | -3.10 dBm |
| tt | lowest gain | +9.01 dBm | -0.55 dB | +3.54 dBm |
| ss_hot | maximum gain | +1.29 dBm | -0.48 dB | -4.25 dBm |
| ss_hot | lowest gain | +10.92 dBm | -0.53 dB | +5.43 dBm |
| ss_cold | maximum gain | +1.00 dBm | -0.50 dB | -4.52 dBm |
| ss_cold | lowest gain | +6.89 dBm | -0.55 dB | +1.42 dBm |
| ff_hot_low | maximum gain | +1.97 dBm | -0.51 dB | -3.54 dBm |
| ff_hot_low | lowest gain | +11.54 dBm | -0.56 dB | +6.08 dBm |
| ff_cold | maximum gain | +1.89 dBm | -0.53 dB | -3.60 dBm |
| ff_cold | lowest gain | +7.72 dBm | -0.57 dB | +2.27 dBm |
<!-- end iip3 table -->

The iip3 bench fits the intercept from two tones at 1.00 and 1.01 GHz at three levels at maximum gain
(-32, -27 and -22 dBm per tone) and two at the lowest gain (-16 and -11 dBm), and it checks that IM3
rises 2.5 to 3.5 dB per dB between the levels it uses. Each two-tone run lasts 320 ns and only its last
200 ns are read, because the gain is still settling from the start of the LO during the first 100 ns. Where the third-order terms of the triode
input and the cascode nearly cancel (ff_hot_low in the run above), IM3 rises faster than 3 dB per dB at
maximum gain. The bench then reports the lowest extrapolation over
the levels, which is a lower bound of the intercept. The spectrum below is one level of the iip3 run
at tt.

![two-tone spectrum](two_tone.png)

Each stem is one 5 MHz bin of a Hann-windowed FFT over the last 200 ns, which holds whole periods of
every product. The bins next to each tone are the window's own skirt.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise
figure is an estimate. The noise bench holds the quad in each of its two states through the LO
buffer's output resistance and runs .noise at 110 MHz against a 100 Ohm differential source. A held
quad passes the white noise of the RF path as the switching quad does, so the held IF output noise
stands for the output noise with the LO running. In the same netlist, a 60 ns transient then links
the LO buffer to the quad gates and measures the conversion gain from the RF EMF at 1 GHz to the IF.
The DSB figure is the held output noise, with the source's share taken at 290 K, over twice the
source noise times the square of that conversion gain. The commutation loss of the quad is therefore
in the figure. The worse of the two held states is reported as `nf_dsb`, a stretch row of the table
above (11.0 dB at tt in the run above). The estimate leaves out the noise that the switching quad adds
at its crossovers.

## Using the gain control

V_CTL runs from 0.04 V to 0.42 V, and higher V_CTL gives more gain up to the clamp, which lies between
about 0.19 V (ss_cold) and 0.29 V (ff_hot_low). Above the clamp the gain stays flat, so the top of the
range gives the highest gain at every corner, and the tables end where the gain stops rising. In high mode (hi at VDD) and in
low mode (hi at vss) the gain sweeps the same way, and the low-mode branches lower the IF load for a
step of about 6 dB. The two modes overlap by the `overlap` row of the table, the gain of low mode at
maximum V_CTL less that of high mode at minimum V_CTL, so every gain inside the overlap can be reached
in either mode. The curves below come from the model bench at each corner, with the transistors (OTA
and quad extracted) and the model side by side.

![gain against V_CTL](gain_vs_vctl.png)

Change modes only inside the overlap, with V_CTL set for the same gain in the new mode. The low-mode
branches are AC-coupled, so a change of mode leaves the DC load, the IF common mode and the offset in
place (stretch row `offset_mode_step`). In high mode each low-mode switch drain is held at vdd through
about 100 kOhm, so the branches are charged before a change of mode, and the gain and IF common mode
settle within the `mode_settle` row after it, each way. A power-up in low mode settles within the
`startup_low` row. The offset also stays put as V_CTL moves (row `offset_shift`).
The spread over the mismatch samples is drawn below.

![offset over the mismatch samples](offset_spread.png)

A full step of V_CTL either way settles within the `vstep_settle` row (150 ns at most), and the quad
current stays above half its DC value while it does (`vstep_quad`). Allow this time before you rely on
the new gain. ctl is a gate input, so a driver of 10 kOhm moves the gain by less than the `ctl_driver`
row's 0.1 dB. An open ctl pin is pulled to vdd, which gives V_CTL = 0 and less gain than the lowest
setting, and the mixer reaches that state within the `startup_open` row after power-up.

The common-mode loop holds the IF common mode in both modes and at both ends of the V_CTL range. Its
row margin is read with the quad gates driven by the LO buffer itself with its inputs idle, and the
margin with the quad held in either state is printed beside it. Its loop gain at tt is drawn below.

A step of 40 mV with 2 ns edges on the supply, or on the chip ground against the return of the RF, LO
and next-stage sources, moves the quad current by less than the `step_quad` row allows and the IF
common mode by less than `step_cm`, and both settle within `step_settle`. The replica and the clamp
take their gate from the common mode of the input gates, so they follow the input devices through such
a step.

![common-mode loop gain](cmfb_loop.png)

## Gain controller

`gainctl` keeps one table of V_CTL codes for each mode over a grid of requested gain and RF frequency,
and each table covers the whole overlap. For each request it chooses the mode first, with hysteresis
inside the overlap, and then interpolates bilinearly in that mode's table only, along frequency at the
two nearest gains and then along gain. It rounds once at the end. The code drives V_CTL through a
VDD-referred converter that you provide. ctl draws no DC current beyond its 2 MOhm pull-up, so a
resistor-string converter of up to 10 kOhm can drive it.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | clock, constrained at 20 ns |
| rst_n | input | 1 | asynchronous reset, active low |
| req_valid | input | 1 | a request is taken at a rising clock edge while busy is low |
| gain_req | input | 9, signed | requested gain in 1/8 dB (96 asks for 12 dB) |
| band | input | 6 | RF band code, (f_RF - 200 MHz) / 50 MHz |
| ctl_code | output | 11 | V_CTL code, V_CTL = V_CTL,min + code (V_CTL,max - V_CTL,min) / 2047 |
| hi | output | 1 | mode, to the hi pin |
| busy | output | 1 | high while a request is interpolated |

A request is taken at the rising edge at which req_valid is high and busy is low. busy then stays high
for five clock cycles, and ctl_code and hi change together at the edge at which busy falls. A request
that arrives while busy is high is dropped. After reset, ctl_code is 0 and hi is low, which is the
lowest gain, and busy is low. A request below the low-mode table or above the high-mode table is
clamped to the end of that table. The band code runs from 0 (200 MHz) to 36 (2 GHz), and higher codes
read as 36.

<!-- begin controller table, generated by doc/datasheet_table.py: do not edit -->
From the committed tables in logic/gainctl_table.svh and the model bench of the sign-off run.

| Parameter | Value |
|---|---|
| V_CTL code | 11 bits, 40 to 420 mV, 0.1856 mV a code |
| Request | 9 bits signed, 1/8 dB a step |
| Band code | 6 bits, 0 to 36, higher codes read as 36 |
| Low-mode table | -6 to 10 dB, 10 columns |
| High-mode table | -1 to 15 dB, 10 columns |
| Change to high mode | request above 6.375 dB |
| Change to low mode | request below 2.625 dB |
| Stated accuracy at tt, against the tt model | 0.31 dB |

| Corner | Largest \|model gain - request\| |
|---|---|
| tt | 0.03813 dB |
| ss_hot | 2.621 dB |
| ss_cold | 2.664 dB |
| ff_hot_low | 3.239 dB |
| ff_cold | 3.697 dB |
<!-- end controller table -->

The tables are a calibration at the typical corner. Above the clamp the gain no longer rises with V_CTL,
so each table ends at the highest gain that every band column reaches. `make surface` runs the model with
its tt parameters over a grid of V_CTL and RF frequency, and `make tables` turns that surface into
`logic/gainctl_table.svh`. The stated accuracy is the interpolation's worst error over every band code
and every 1/8 dB request, plus 0.15 dB for the surface grid, both against the tt model. On the
transistors the tables are held only to the `table_transistors` row. Near 2 GHz a request can miss by
more than the stated accuracy at tt (for example a 0 dB request at band code 36 in low mode). At the
other corners the model bench runs the committed tables with that corner's model, and the table above
gives the largest error that it prints (stretch row `table_err`). At tt six codes of the tables are also
run on the transistors (row `table_transistors`), and tables made afresh from the run's own block runs
are compared with the committed ones (row `table_match`). The controller does not track the corner, so
outside tt the gain that a request gives moves with the process, supply and temperature by about that
error.

The curves below show the flattening on the model at tt. The dashed lines hold V_CTL at the code that
the table gives at 1 GHz, and the solid lines take the code of each band.

![flattening](flattening.png)

They come from `make flattening`, which writes `doc/records/flattening_tt.csv`.

## Layout

The OTA and the quad are drawn in Magic from the kit's device generators. The OTA's input pair and
cascodes sit in four interdigitated rows, input rows outside and cascode rows inside, in groups of
four fingers with dummies at the row ends. The coupling and cross-coupled capacitors sit on both
sides, mirrored about the pair. The quad is two rows of four groups in a common centroid (ABCD over
DCBA, the second row turned through 180 degrees), with dummies at the row ends and a substrate ring.

![OTA layout](layout_ota.png)

![quad layout](layout_quad.png)

The drawn core is also signed off alone by `signoff run signoff/wanvgm_core.toml` (DRC, LVS, the
extraction, and one row for each cell at tt, ss_hot and ff_cold). The wiring capacitance is the total
that Magic extracts in the cell.

<!-- begin core table, generated by doc/datasheet_table.py: do not edit -->
From the drawn-core run in `build/signoff/wanvgm_core`.

| Cell | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|
| ota | 32489 um2 | 3718 fF | pass: no violation | pass: 34 devices and 9 ports match |
| quad | 326.9 um2 | 71.44 fF | pass: no violation | pass: 4 devices and 7 ports match |

| Row | What it is | Limit | Typical (tt) | Worst |
|---|---|---|---|---|
| `ota_gm` | drawn OTA alone: differential transconductance from its RF pins to its cascode drains at 1 GHz, maximum V_CTL, drains held at the folding-node voltage | at least 15 mS | 29.97 mS | 28.15 mS (ss_hot) |
| `quad_conv` | drawn quad alone: IF current at 110 MHz over the RF current into its folding nodes at 1 GHz, as a share of the ideal 2/pi, LO 1.11 GHz through the LO buffer, IF held at its common mode | at least 0.75 | 0.994 | 0.9893 (ss_hot) |
<!-- end core table -->

## Model

The Verilog-A model `wanvgm_va` (`model/wanvgm.va`) holds the gain against V_CTL and mode, with the
cascode's share of the input current in its equations, a resonant second-order RF response, an
LO-frequency-dependent conversion, the IF load of each mode, a cubic term and an output offset. It
commutates with tanh of the low-passed LO voltage, because OpenVAF compiles only continuous-time
models. Its pins are those of the top cell, in the same order.

Build it with `make model`, which compiles `build/wanvgm.osdi` with OpenVAF. Each card holds the
parameters of one sign-off corner as a `.model wvm wanvgm_va` card, generated by the model bench from
the block runs at that corner. Every run of the model bench writes the card of its own corner
(`spec/model/CORNER/wanvgm_CORNER.model` in the run folder), and `make model-cards RUN=...` copies the
five of one sign-off run into `model/`. The tt card is the one that the logic bench and the controller's
tables use.

| card | corner |
|---|---|
| `model/wanvgm_tt.model` | tt, 1.8 V, 27 C |
| `model/wanvgm_ss_hot.model` | ss, 1.62 V, 85 C, high passives |
| `model/wanvgm_ss_cold.model` | ss, 1.62 V, -40 C, high passives |
| `model/wanvgm_ff_hot_low.model` | ff, 1.62 V, 85 C, low passives |
| `model/wanvgm_ff_cold.model` | ff, 1.98 V, -40 C, low passives |

A system bench loads the model as below.

```
.include model/wanvgm_tt.model
nmix vdd 0 rfp rfn lop lon ifp ifn ctl hi iref wvm

.control
pre_osdi build/wanvgm.osdi
.endc
```

Drive the pins as the transistors are driven (see Operating conditions). The model agrees with the
transistors within the rows `model` (gain at 1 GHz against V_CTL, both modes) and `model_band` (gain
from 0.2 to 2 GHz at both V_CTL extremes, high mode), each with the parameters of its own corner.

The model holds two cubic terms. The IF load's cubic conductance across the IF pins (gif3 in high mode,
gif3 + glo3 in low mode) is fitted from a two-tone block run of the IF side, driven by folding-current
tones at 1.00 and 1.01 GHz with the LO running, in each mode. The input term is a signed cubic that
follows a law in V_SD and the triode margin (kcas for the cascode's share, aedge for the share of the
triode edge), fitted through the transistors' intercepts at both V_CTL extremes in high mode, read by
the fit of the iip3 bench. The row `iip3_err` compares the model's IIP3 with the transistors' at two
points that no fit uses: high mode at V_CTL 0.14 V (below the lowest clamp at every corner) and low
mode at maximum V_CTL. The residual at the fit point is printed as `iip3_fit_err`. Where the
transistors' IM3 rises faster than 3 dB per dB, their figure is a lower bound. The offset (vos) and the
supply current (idd) come from a run of the whole mixer with the LO running and the RF idle, high mode,
maximum V_CTL. The ctl pin is a 2 MOhm pull-up to vdd (rctl), and V_SD follows V_CTL up to the clamp
(vsd_clamp, 1 V where no clamp is reached). The model carries no noise. Use the transistors, or the
figures of this datasheet, for noise.

## Regenerating this datasheet

The tables and curves come from one sign-off run. After `make signoff`, run

```
make datasheet    # python3 doc/datasheet_table.py build/signoff/wanvgm --core build/signoff/wanvgm_core
make plots        # python3 doc/plots.py build/signoff/wanvgm
```

The first command rewrites the tables between their markers in this file, and the second redraws the
curves from the run and from `doc/records/flattening_tt.csv`. Give another run folder with
`RUN=FOLDER`. Both stop with an error when a run file is missing, and a row that the run did not
measure is printed as missing.
