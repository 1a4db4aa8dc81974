# Wanvgm

Wanvgm is a variable-gain, double-balanced downconverter mixer for the broadband receiver of a cable or
fixed-network access chip, built from the SKY130 1.8 V devices. It takes RF from 0.2 to 2 GHz with a
square high-side LO and delivers a 110 MHz IF into a next stage of 2 kOhm and 1 pF, both differential.
The gain moves continuously with V_CTL and in one step of about 6 dB with the mode bit.

A pfet triode-input OTA sets the gain. Its input devices work in triode, so their gm is beta times V_SD.
An amplifier drives the cascode gate line so that V_SD of a replica of the input device, and of the
input device with it, follows V_CTL up to a clamp. The clamp comes from a stacked replica of one input
finger at the input gate bias, so it sits a few tens of mV inside the triode edge at every corner. The
OTA current folds into the sources of an
nfet quad whose own current is fixed: the folding sinks carry the quad current plus a copy of the OTA
current, which a replica biased at the same V_CTL provides. The quad current, the IF common mode and
the IF DC offset therefore stay put as you move the gain.

The replica and the clamp take their gate bias from the midpoint of the input gates (vgc, two 2 kOhm
resistors in the OTA), so they see the input devices' own gate voltage when the supply or the chip
ground steps, and the replica mirror's follower is fast enough for the sinks to keep up with the OTA
current at a 2 ns edge. In high mode the low-mode branches are held at vdd through about 100 kOhm, so
a change of mode and a power-up in low mode start from a defined state.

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
 vss ─┴─── bias: iref mirrors, replica of M1 and M3 on vcg and vgc, V_RFB (hvt diode), V_LOB, V_CM
```

The OTA and the quad are drawn in Magic and the whole mixer simulates their extraction. The other
blocks are hand-written schematics with junction areas and estimated wire loads.

## Results

The figures below come from the sign-off run `signoff run signoff/wanvgm.toml` inside `.ci/run` on a
clean clone of revision 2a0d875 with an empty HOME, which ended SIGNOFF OPEN: 51 of 52 rows met, 3 of 3
planted faults caught, and the one missed row, `offset_top`, is open in `signoff/pending`. In every
run the OTA and the quad are their extraction (`build/reduced/`, Magic's netlist with its parallel
fingers merged) and every other block is its schematic. signoff labels such a mixed run "on the
schematic" in its table, and its notes name the blocks that were simulated from the schematic. The
worst case is taken over the five corners of the limits (tt; ss at 1.62 V, 85 C and -40 C; ff at
1.62 V and 85 C with low passives (ff_hot_low); ff at 1.98 V and -40 C), and the offsets over 30
fixed-seed mismatch samples at tt, ss_hot and ss_cold.

| figure | limit | tt | worst | view, bench |
|---|---|---|---|---|
| conversion gain at 1 GHz, high mode, maximum V_CTL | at least 12 dB | 16.0 dB | 14.0 dB (ff_hot_low) | extracted core, mix, gain |
| lowest gain from 0.2 to 2 GHz, high mode, maximum V_CTL | at least 12 dB | 15.4 dB | 13.8 dB (ff_hot_low) | extracted core, flat |
| gain span, highest to lowest setting | at least 14 dB | 23.1 dB | 21.2 dB (ss_cold) | extracted core, gain |
| overlap between the modes | at least 1 dB | 12.2 dB | 11.3 dB (ss_cold) | extracted core, gain |
| gain flatness, 0.2 to 2 GHz against 0.5 GHz | at most 3 dB | 0.81 dB | 1.44 dB (ss_hot) | extracted core, flat |
| IIP3 at maximum gain, per tone (pin voltage referred to 100 Ohm differential; the datasheet's Linearity section gives the available-power figure) | at least -2 dBm | +2.4 dBm | +1.0 dBm (ss_cold) | extracted core, iip3 |
| IF DC offset, abs(mean) + 3 sigma, maximum V_CTL, LO 1.11 GHz | at most 40 mV | 27.3 mV | 29.7 mV (ss_cold) | extracted core, offset |
| IF DC offset, abs(mean) + 3 sigma, minimum V_CTL, LO 1.11 GHz | at most 40 mV | 26.5 mV | 29.0 mV (ss_cold) | extracted core, offset |
| offset change between the V_CTL extremes, every sample, LO 1.11 GHz | at most 10 mV | 0.79 mV | 0.81 mV (ss_hot) | extracted core, offset |
| drift of an offset reading over its last window, every sample, LO 1.11 GHz | at most 0.1 mV | 0.024 mV | 0.044 mV (ss_hot) | extracted core, offset |
| IF DC offset, abs(mean) + 3 sigma, maximum V_CTL, LO 2.11 GHz (RF 2 GHz), missed and open | at most 40 mV | 37.9 mV | 42.8 mV (ss_cold) | extracted core, offset_top |
| drift of that reading over its last window, every sample, LO 2.11 GHz | at most 0.1 mV | 0.004 mV | 0.015 mV (ss_hot) | extracted core, offset_top |
| CMFB phase margin, quad balanced by the LO buffer, both modes, both V_CTL extremes | at least 50 deg | 94 deg | 88 deg (ff_hot_low) | extracted core, cmfb |
| follower loop phase margins, both V_CTL extremes | at least 50 deg | 81 deg | 79 deg (ss_hot) | extracted core, follower |
| V_CTL amplifier loop phase margin, both V_CTL extremes | at least 50 deg | 93 deg | 92 deg (ff_hot_low) | extracted core, vamp |
| LO tail reference loop phase margin | at least 50 deg | 78 deg | 77 deg (ff_cold) | schematic, lotail |
| triode margin of the input device at maximum V_CTL | 10 to 60 mV | 31 mV | 15 mV (ff_cold), 57 mV (ff_hot_low) | extracted core, technique |
| triode margin over 30 mismatch samples, mean less 3 sigma | at least 0 | 23 mV | 6.6 mV (ff_cold) | extracted core, triode_mc |
| V_SD of the input device against V_CTL at 0.04 and 0.1 V | at most 10 mV | 3.7 mV | 5.2 mV (ss_cold) | extracted core, technique |
| gain change with ctl driven through 10 kOhm | at most 0.1 dB | 0.051 dB | 0.056 dB (ff_hot_low) | extracted core, gain |
| full V_CTL step either way: settling | at most 150 ns | 79 ns | 111 ns (ss_hot) | extracted core, vstep |
| full V_CTL step either way: lowest quad current over DC | at least 0.5 | 0.96 | 0.93 (ff_cold) | extracted core, vstep |
| 40 mV supply and ground steps: quad current over DC, farthest from 1 | 0.85 to 1.15 | 1.093 | 1.115 (ss_cold) | extracted core, steps |
| 40 mV supply and ground steps: IF common-mode excursion | at most 200 mV | 157 mV | 174 mV (ss_hot) | extracted core, steps |
| 40 mV supply and ground steps: settling | at most 150 ns | 33 ns | 40 ns (ss_hot) | extracted core, steps |
| change of mode each way: gain and common mode settled | at most 150 ns | 10.9 ns | 10.9 ns (every corner, the reading's resolution) | extracted core, mode_settle |
| quad gate swing against its tt value | 0.9 to 1.1 | 1.01 | 1.051 (ss_hot) | extracted core, flat |
| total power from 1.8 V, bias reference included | at most 52 mW | 43.4 mW | | extracted core, power |
| slowest 10-90% edge at a quad gate, LO at 2.11 GHz | at most 118 ps | 82 ps | 88 ps (ss_hot) | extracted core, flat |
| start-up, supply at 90% to IF common mode and current settled | at most 2000 ns | 894 ns | 1061 ns (ss_hot) | extracted core, startup |
| start-up in low mode, until the IF amplitude is within 0.5 dB | at most 2000 ns | 600 ns | 809 ns (ss_cold) | extracted core, startup_low |
| start-up with ctl open, until V_SD is below its lowest setting | at most 2000 ns | 1158 ns | 1374 ns (ss_hot) | extracted core, startup_open |
| DSB noise figure, an estimate from .noise with the LO held and a measured conversion (stretch) | at most 14 dB | 11.0 dB | 11.7 dB (ss_hot) | extracted core, noise |
| IIP3 at the lowest gain (stretch; pin voltage referred to 100 Ohm differential; the datasheet's Linearity section gives the available-power figure) | at least +5 dBm | +9.0 dBm | +6.9 dBm (ss_cold) | extracted core, iip3 |
| model against the transistors, gain at 1 GHz against V_CTL, both modes | at most 1 dB | 0.28 dB | 0.67 dB (ff_hot_low) | model and extracted core, model |
| model against the transistors, 0.2 to 2 GHz at both V_CTL extremes | at most 1 dB | 0.45 dB | 0.45 dB (tt) | model and extracted core, model |
| model IIP3 against the transistors' where nothing is fitted (V_CTL 0.14 V high mode, maximum V_CTL low mode) | at most 1 dB | 0.65 dB | 0.93 dB (ff_hot_low) | model and extracted core, model |
| six table codes on the transistors, against the request | at most 1.22 dB | 0.31 dB | | extracted core, model |
| failed checks of the controller's bench around the model | 0 | 0 | | model, logic |
| controller outputs unknown after reset | 0 | 0 | | Icarus, logic_reset |
| controller setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 4.63 ns, 0.097 ns | | routed, flow |
| controller routing and antenna violations | 0 | 0 | | routed, flow |
| OTA current, maximum over minimum V_CTL | at least 3 | 3.77 | | extracted core, technique |
| quad current change over the V_CTL range | at most 15% | 0.52% | | extracted core, technique |
| IF common-mode change over the V_CTL range | at most 10 mV | 0.12 mV | | extracted core, technique |

At ff_hot_low the IM3 of the iip3 bench rises 4.1 dB per dB between its levels, because the
third-order terms of the triode input and the cascode nearly cancel there, so no pair of levels is
cubic. The IIP3 printed for that corner (+1.97 dBm) is the lowest level-by-level extrapolation, a lower
bound of the intercept. At the other four corners the fit found a cubic pair.

The drawn core is judged alone by `signoff run signoff/wanvgm_core.toml` (the same clean-clone run of
revision 2a0d875, SIGNOFF PASS), with zero DRC errors and an LVS match for both cells.

| cell | area | wiring capacitance | row | worst (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| ota | 32489 um2 (266 x 115 um, the four 8 pF capacitors take most of it) | 3718 fF | ota_gm, at least 15 mS | 28.2 mS (ss_hot) |
| quad | 327 um2 (18.2 x 18.0 um) | 71 fF | quad_conv, at least 0.75 of 2/pi | 0.989 (ss_hot) |

![OTA layout](doc/layout_ota.png)

![quad layout](doc/layout_quad.png)

The OTA's input pair (128 fingers of 4.5 um a side) and cascodes (120 fingers of 10 um a side) sit in
four interdigitated rows, input rows outside and cascode rows inside, in groups of four fingers with
dummies at the row ends. The coupling and cross-coupled capacitors sit on both sides, mirrored about
the pair. The quad is two rows of four groups (ABCD over DCBA, the second row turned through 180
degrees), with dummies at the row ends and a substrate ring.

The gain against RF frequency at each corner and the IF output of the mix run at tt are drawn below
(`make plots` after a sign-off run).

![gain against frequency](doc/gain_vs_frequency.png)

![IF output](doc/if_output.png)

Every figure not met yet stands in `signoff/pending`, which CI prints. The
[Wanvgm datasheet](doc/datasheet.md) gives the same results for an integrator, with the use of the
gain control, the controller and the model, and more curves.

## Model and gain controller

`model/wanvgm.va` is a Verilog-A model with the top cell's ports, which a system bench can run in place
of the transistors (`make model` compiles it with OpenVAF into `build/wanvgm.osdi`; load it with
`pre_osdi` and instance it as `wanvgm_va` with a card such as `model/wanvgm_tt.model`). It holds
gm1 = beta V_SD, with V_SD following V_CTL up to a clamp through a smooth minimum, gamma = gm3 / (gm3 +
beta (V_ov - V_SD)), a second-order RF response built from ddt() on internal nodes, a low-pass and tanh
commutation on the LO, the switched-capacitor conductance of the commutated folding nodes at the IF,
the IF load of each mode, a cubic conductance of the IF load and a cubic input term that follows V_SD and
the triode margin, an output offset and the supply current. Its
ctl pin is a pull-up resistor to vdd. The model bench (`model/bench.py`, a command bench of
`signoff/wanvgm.toml`) fits its parameters at each corner from block runs of the OTA, the held-LO RF
path, the IF load and the LO-running fold and quad, and from runs of the whole mixer: two tones at both
V_CTL extremes for the input cubic term, a two-tone run of the IF side in each mode for the IF load's
cubic term, and the RF idle for the offset and the supply current. It then runs
the model and the whole mixer side by side at 1 GHz against V_CTL in both modes, over the band at both
V_CTL extremes, and with two tones at V_CTL 0.14 V in high mode and at maximum V_CTL in low mode,
where nothing is fitted. Every V_CTL point of the bench is placed within
vctl_min and vctl_max of `benches/stimulus.spice`.

`logic/gainctl.sv` turns a requested gain (1/8 dB steps) and an RF band code ((f_RF - 200 MHz) / 50 MHz)
into an 11-bit V_CTL code and the mode. It keeps one table per mode, each covering the whole overlap,
chooses the mode with hysteresis and interpolates bilinearly in that mode's table only. The tables in
`logic/gainctl_table.svh` are generated by `model/tables.py` from the model's gain surface at tt
(`model/surface_tt.csv`, made by `model/surface.py` from the committed card), so they are a calibration
at the typical corner. The model bench makes them afresh at tt and compares them code by code, and at
every corner prints the error that they leave. The logic bench (`logic/bench.py`) runs the controller in
Icarus through ngspice's d_cosim around the model, and `flow/run.sh` places and routes it with the stock
OpenROAD flow on sky130hd at the slow and fast corners.

## Getting started

You need the tools of this machine's image (ngspice, Magic, Netgen, KLayout, OpenVAF, Icarus Verilog,
Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, and `signoff`) and
Python 3 with pip. Two commands set up and check the project:

```
make mix     # installs the Python packages, builds the layouts and runs the mix bench at tt
make test    # runs the tests of the measurement scripts
```

`signoff` is the project's sign-off tool, and the project needs it to run any bench and to check the
layouts. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list. In the clean-clone run of revision 2a0d875 the drawn core gives
SIGNOFF PASS and the mixer SIGNOFF OPEN: its row `offset_top`, the offset with the LO at 2.11 GHz, is
missed at ss_cold and stands in `signoff/pending`, beside the findings that are still open (stretch
aims, a crossing beyond the limits' corners, the processor-time aim and the blocks not drawn yet) as
the project's own rows. The
layouts also need Magic, Netgen and KLayout, and `make pictures` needs KLayout's Python
(`$PYTHON_EXE`).

Other targets:

| target | what it does |
|---|---|
| `make layout` | the GDS of the OTA and the quad into `build/gds/`, and their merged extraction into `build/reduced/` |
| `make sim BENCH=gain CORNER=ss_cold` | one bench at one corner |
| `make signoff` | every row at every corner with the mismatch samples, then the drawn core alone |
| `make pictures` | the two layout pictures above, from the built GDS |
| `make pending` | the open items |
| `make plots` | the curves above and the datasheet's, from the last sign-off run (installs matplotlib) |
| `make datasheet` | the datasheet's tables, from the last sign-off runs of the mixer and the drawn core |
| `make model` | the Verilog-A model compiled into `build/wanvgm.osdi` |
| `make model-card`, `make surface`, `make tables` | the tt model card from the model bench, the model's gain surface, and the controller's tables from it (each committed) |
| `make model-cards RUN=build/signoff/wanvgm` | the model cards of the five sign-off corners, `model/wanvgm_CORNER.model`, from the model bench of one sign-off run (committed) |
| `make flattening` | the model's gain over the band before and after the table's flattening, recorded in `doc/records/flattening_tt.csv` |
| `make logic`, `make logic-test` | the controller in Icarus, its tests against the Python mirror, and the reset test |
| `make flow` | the controller through the stock OpenROAD flow, work folders in `build/flow/` |
| `make crossings` | the shortest benches at four crossings of the supply, temperature and passive ranges, outside CI (results in `doc/design_notes.md`) |
| `make iref` | the gain and technique benches with iref 10% low and 10% high at the five sign-off corners, outside CI (results in `doc/design_notes.md`) |

## Ports

The top cell is `wanvgm` in `cells/wanvgm.spice`.

| port | kind | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; vss is also the substrate |
| rfp, rfn | RF input | 0.2 to 2 GHz, AC-coupled on chip, driven through 50 Ohm per side |
| lop, lon | LO input | square wave, 0.31 to 2.11 GHz, 0.6 V p-p EMF per side through 50 Ohm, AC-coupled on chip |
| ifp, ifn | IF output | 110 MHz, DC-coupled, common mode VDD - 0.65 V |
| ctl | control | held at VDD - V_CTL by a source referred to vdd. A gate input: the amplifier draws no DC current, and a 2 MOhm pull-up to vdd takes V_CTL / 2 MOhm (0.21 uA at most). An open pin gives V_CTL = 0, below the lowest gain setting |
| hi | logic | high (VDD) selects the high-gain mode |
| iref | bias | 50 uA sunk into the cell from a source tied to vdd |

V_CTL runs from 0.04 V (lowest gain) to 0.42 V (highest gain), the same range at every corner. V_SD of
the input devices follows V_CTL up to the clamp, which lies between about 0.19 V (ss_cold) and 0.29 V
(ff_hot_low), so the gain is flat over the top of the range at every corner. The top lies about 0.13 V
above the highest clamp because the amplifier chooses between V_CTL and the clamp smoothly, over a few
n U_T. The range is kept once, in `benches/stimulus.spice`, with the other stimulus values.

## Using the gain control

In high mode the gain at 1 GHz runs from 16.0 dB down to -1.7 dB over the V_CTL range at tt, and in
low mode from 10.6 dB to -7.1 dB (gain bench, extracted core). Switch modes inside the overlap. The
offset changes by less than 0.12 mV at a change of mode, because the low-mode branches are AC-coupled
(offset bench, offset_mode_step), and the gain and the IF common mode settle within one reading of two
IF periods after the change, with a common-mode glitch of at most 46 mV (mode_settle bench). A full V_CTL step either way settles within 111 ns at every corner,
and the quad current stays above 0.93 of its DC value while it does (vstep bench). ctl is a gate
input, so a 10 kOhm driver moves the gain by at most 0.056 dB (gain bench, ctl_driver).

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit per block, with the reason for each device size beside it; `wanvgm.spice` holds only instances |
| `layout/` | one Magic script per drawn cell (ota, quad), which places the kit's device generators and wires them, and the finger merger for the extraction |
| `benches/` | ngspice decks, one per bench, the shared stimulus file and the core netlist for held-LO runs |
| `meas/` | Python measurements that a meas line cannot make: Fourier over whole periods, the IIP3 fit, Tian's loop gain and the phase margin (every loop bench, lotail too, is read through the same code) |
| `tests/` | pytest tests of `meas/`, of the finger merger, of the table generator, the controller, the logic bench's parsing and the datasheet's table generator, a test that holds `benches/core.spice` to the top cell, inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `model/` | the Verilog-A model, its bench with the block-run decks and fits, the card of each sign-off corner, the gain surface, and the table generator |
| `logic/` | the gain controller, its generated tables, its logic bench and the reset test |
| `flow/` | the OpenROAD flow of the controller: configuration, constraints and the script that prints its figures |
| `signoff/` | the configurations of the whole mixer and of the drawn core, their locked limits and the pending list |
| `doc/` | the datasheet with its table generator, the design review table, the design notes, the curves and the layout pictures with their scripts, and `records/` for sweeps that CI does not run |
