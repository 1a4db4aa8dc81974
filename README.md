# Wanvgm

Wanvgm is a variable-gain, double-balanced downconverter mixer for the broadband receiver of a cable or
fixed-network access chip, built from the SKY130 1.8 V devices. It takes RF from 0.2 to 2 GHz with a
square high-side LO and delivers a 110 MHz IF into a next stage of 2 kOhm and 1 pF, both differential.
The gain moves continuously with V_CTL and in one step of about 6 dB with the mode bit.

A pfet triode-input OTA sets the gain. Its input devices work in triode, so their gm is beta times V_SD,
and V_CTL sets V_SD through a diode copy of the cascode. The OTA current folds into the sources of an
nfet quad whose own current is fixed: the folding sinks carry the quad current plus a copy of the OTA
current, which a replica biased at the same V_CTL provides. The quad current, the IF common mode and
the IF DC offset therefore stay put as you move the gain.

```
 vdd ─┬─────────────────────────────┬───────────────────────────────────┐
      │                             │                                   │
 ctl ─┼─► bias: V_CTL diode ─► vcg  ifload  M11, M12 pfet loads ◄── cmfb ◄── ifp, ifn
      │                             │  low mode: M13, M14 switch R_lo + C_lo
 rfp ─C─► ota  M1, M2 triode pair   │
 rfn ─C─►      M3, M4 cascodes (vcg)├──► ifp, ifn ──► next stage 2 kOhm ∥ 1 pF
      │        C5, C6 cross-coupled │
      │         │ oxp, oxn ── sink  quad  M7..M10 ◄──C── lobuf ◄── lop, lon
      │    lpk  series L, Q = 8     │
      │         │ fp, fn ───────────┘
 vss ─┴─── bias: iref mirrors, replica of M1 and M3 on vcg, V_RFB, V_LOB, V_CM
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads,
no layout yet), from the sign-off run `signoff run signoff/wanvgm.toml` of this revision. The worst case
is taken over the five corners of the limits (tt; ss at 1.62 V, 85 C and -40 C; ff at 1.98 V, 85 C and
-40 C), and the offsets over 30 fixed-seed mismatch samples at tt, ss_hot and ss_cold.

| figure | limit | tt | worst | view, bench |
|---|---|---|---|---|
| conversion gain at 1 GHz, high mode, maximum V_CTL | at least 12 dB | 16.0 dB | 13.1 dB (ss_hot) | schematic, mix, gain |
| gain span, highest to lowest setting | at least 14 dB | 22.8 dB | 18.7 dB (ff_cold) | schematic, gain |
| overlap between the modes | at least 1 dB | 11.0 dB | 5.3 dB (ff_cold) | schematic, gain |
| gain flatness, 0.2 to 2 GHz against 0.5 GHz | at most 3 dB | 1.8 dB | 2.4 dB (ss_hot) | schematic, flat |
| IIP3 at maximum gain, per tone | at least -2 dBm | +1.8 dBm | 0.0 dBm (ss_cold) | schematic, iip3 |
| IF DC offset, abs(mean) + 3 sigma, maximum V_CTL | at most 40 mV | 30.3 mV | 33.1 mV (ss_cold) | schematic, offset |
| IF DC offset, abs(mean) + 3 sigma, minimum V_CTL | at most 40 mV | 29.7 mV | 32.4 mV (ss_cold) | schematic, offset |
| offset change between the V_CTL extremes, every sample | at most 10 mV | 0.6 mV | 0.64 mV (ss_cold) | schematic, offset |
| CMFB phase margin, both modes, both V_CTL extremes, three LO states | at least 50 deg | 98 deg | 90.5 deg (ff_hot) | schematic, cmfb |
| total power from 1.8 V, bias reference included | at most 52 mW | 39.4 mW | | schematic, power |
| slowest 10-90% edge at a quad gate, LO at 2.11 GHz | at most 118 ps | 69 ps | 73 ps (ss_hot) | schematic, flat |
| start-up, supply at 90% to IF common mode and current settled | at most 2000 ns | 868 ns | 1232 ns (ss_cold) | schematic, startup |
| DSB noise figure, an estimate from .noise with the LO held (stretch) | at most 14 dB | 10.2 dB | 12.8 dB (ss_hot) | schematic, noise |
| IIP3 at the lowest gain (stretch) | at least +5 dBm | +8.0 dBm | not found at ff_cold | schematic, iip3 |
| OTA current, maximum over minimum V_CTL | at least 3 | 3.58 | | schematic, technique |
| quad current change over the V_CTL range | at most 15% | 1.5% | | schematic, technique |
| IF common-mode change over the V_CTL range | at most 10 mV | 0.34 mV | | schematic, technique |

The gain against RF frequency at each corner and the IF output of the mix run at tt are drawn below
(`make plots` after a sign-off run; it needs matplotlib).

![gain against frequency](doc/gain_vs_frequency.png)

![IF output](doc/if_output.png)

The model, the gain controller, the drawn core and the datasheet are not built yet. They, and every
figure not met yet, stand in `signoff/pending`, which CI prints.

## Getting started

You need the tools of this machine's image (ngspice, the SKY130 PDK under `$PDK_ROOT`, and `signoff`)
and Python 3 with pip. Two commands set up and check the project:

```
make mix     # installs the Python packages and runs the mix bench at tt
make test    # runs the tests of the measurement scripts
```

`signoff` is the project's sign-off tool, and the project needs it to run any bench. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, which is the state of this revision.

Other targets:

| target | what it does |
|---|---|
| `make sim BENCH=gain CORNER=ss_cold` | one bench at one corner |
| `make signoff` | every row at every corner with the mismatch samples, about 5 minutes on 8 cores |
| `make pending` | the open items |
| `make plots` | the two curves above, from the last sign-off run |
| `make crossings` | the shortest benches at four crossings of the supply, temperature and passive ranges, outside CI (results in `doc/design_notes.md`) |

## Ports

The top cell is `wanvgm` in `cells/wanvgm.spice`.

| port | kind | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; vss is also the substrate |
| rfp, rfn | RF input | 0.2 to 2 GHz, AC-coupled on chip, driven through 50 Ohm per side |
| lop, lon | LO input | square wave, 0.31 to 2.11 GHz, 0.6 V p-p EMF per side through 50 Ohm, AC-coupled on chip |
| ifp, ifn | IF output | 110 MHz, DC-coupled, common mode VDD - 0.65 V |
| ctl | control | held at VDD - V_CTL by a source referred to vdd, which supplies 20 uA |
| hi | logic | high (VDD) selects the high-gain mode |
| iref | bias | 50 uA sunk into the cell from a source tied to vdd |

V_CTL runs from 0.02 V (lowest gain) to 0.32 V (highest gain), the same range at every corner. The
range is kept once, in `benches/stimulus.spice`, with the other stimulus values.

## Using the gain control

In high mode the gain at 1 GHz runs from about 16 dB down to about -0.7 dB over the V_CTL range at tt,
and in low mode from about 10 dB to about -6.6 dB (gain bench). Switch modes inside the overlap. The
offset changes by less than 1 mV at a change of mode, because the low-mode branches are AC-coupled.
A step across the whole V_CTL range takes about 100 ns to settle, because the V_CTL diode slews the
cascode gate line with its own 20 uA.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit per block, with the reason for each device size beside it; `wanvgm.spice` holds only instances |
| `benches/` | ngspice decks, one per bench, the shared stimulus file and the core netlist for held-LO runs |
| `meas/` | Python measurements that a meas line cannot make: Fourier over whole periods, the IIP3 fit, Tian's loop gain and the phase margin |
| `tests/` | pytest tests of `meas/`, with their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design notes and the curves |
