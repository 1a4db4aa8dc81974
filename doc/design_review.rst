Design review
=============

The plan was reviewed by reading, before any design work, and each fault found then is listed below
with its fix and the bench that now covers it. The rows marked D were found while the first
transistor-level cut was brought up, and the rows marked G come from a second reading of the plan and
specification, about the model and the gain controller. The rows marked V come from a review of the
first circuit, in which its cells and benches were read and run, and the rows marked P from a reading
of the plans for the drawn core and the model. The rows marked A come from a review of revision A, in
which CI was run on a clean clone and further corners and a second mismatch draw were simulated, and
the rows marked B from a reading of the plan of revision B before it was built. The rows marked C come
from a review of revision B as built (C1 to C9), in which supply steps, a power-up in low mode and
changes of mode were run, from a reading of the plan of revision C (C10 to C13), and from the offset
read at the top of the band after revision C was built (C14). Every bench named here is a deck in
``benches/`` run by ``signoff run signoff/wanvgm.toml``. The figures without a row of the specification
are printed as stretch rows of the same configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A fixed cascode gate voltage leaves the input pair's V_SD to the pfet threshold, which spreads by
       about 0.17 V over the corners, so no single V_CTL range serves every corner.
     - Serious
     - ctl drives the source of a diode-connected copy of the cascode at a fixed 20 uA, whose gate is the
       cascode gate line. V_SD of the input device follows V_CTL at every corner.
     - technique bench: ``vsd_m1_max`` and ``vsd_m1_min`` at every corner; gain bench: ``gain_1g``,
       ``span`` and ``overlap`` at every corner.
   * - R2
     - A series low-mode switch across the IF nodes sits at the IF common mode and never turns on at
       ss_cold and 1.62 V.
     - Serious
     - pfet switches whose sources are held at vdd place R_lo and C_lo from there to each IF node, so each
       switch sees the full supply. See D2 for the shared source node.
     - gain bench (``span``, ``overlap``) at ss_cold and ff_hot; cmfb bench in both modes.
   * - R3
     - An undamped Q = 8 peaking coil peaks the gain by 4 to 9 dB near 2 GHz.
     - Serious
     - A res_high_po resistor across each coil damps it. The coil is 4 nH against the quad-side node.
     - rfpath bench (``rf_flat``, ``rf_peak``) and flat bench at every corner.
   * - R4
     - The IF swing at 1.62 V has only about 0.12 V of room below the common mode, so the output clips
       before the input reaches the IIP3 target.
     - Serious
     - Folding nodes near 0.33 V, quad V_DS of 0.2 V or more at the bottom of the swing, loads saturated
       at the top, IF common mode at VDD - 0.65 V.
     - iip3 bench at every corner; ``if_swing`` at ss_cold.
   * - R5
     - The triode device's own output conductance takes part of the input current, so gm1 of the first
       budget gave about 10.6 dB at the worst corner.
     - Serious
     - The gain budget carries gamma, and the input devices were sized for it (see D5 and D6).
     - mix and gain benches at every corner; technique bench ``gm1_max_ms`` and ``fold_ratio_max`` /
       ``fold_ratio_min`` at tt.
   * - R6
     - With the LO AC-coupled, every .op, .ac and .noise run sees a balanced quad with no RF-to-IF gain.
     - Serious
     - The cmfb, noise, rfpath and technique benches drive the quad gates of a core netlist through the
       LO buffer's output resistance, balanced and held each way.
     - cmfb bench (twelve cases, worst printed) with the cmstep transient cross-check.
   * - R7
     - R_lo from vdd lowers the DC load, so the offset jumps at each change of mode.
     - Serious
     - C_lo in series with R_lo blocks DC.
     - offset bench: ``offset_low_mode`` and ``offset_mode_step`` at tt, 30 samples.
   * - R8
     - The folding-node charge drawn through the quad at each LO crossover kicks the IF common mode by
       0.35 to 0.45 V p-p at 2 x LO.
     - Serious
     - IF node capacitance (C_if, the loads and the CMFB capacitors) of about 0.6 pF per side, a moderate
       gate swing, and a small quad-side folding capacitance.
     - mix bench ``cm_ripple`` at every corner; iip3 bench at ss_cold.
   * - D1
     - A quad gate swing of 0.4 V p-p passes only 0.73 of 2/pi of the folding current at tt.
     - Major
     - The LO buffer loads give about 0.49 V p-p.
     - mix bench at every corner; flat bench ``lo_edge`` (slowest edge at a quad gate at 2.11 GHz) at
       every corner.
   * - D2
     - Low-mode branches from vdd load the IF common mode, and the low-mode CMFB phase margin falls to
       31 to 36 deg at tt.
     - Major
     - The switch sources meet at a node tied to vdd through 48 kOhm, so the branches carry only
       differential current.
     - cmfb bench ``pm_deg`` (both modes) at every corner.
   * - D3
     - V_SD of the input device moves only 0.6 times as far as V_CTL, so a 0.05 to 0.25 V range gives an
       OTA current ratio below 3.
     - Major
     - The V_CTL range is 0.02 to 0.32 V, kept in ``benches/stimulus.spice``.
     - technique bench ``ota_ratio`` at tt.
   * - D4
     - An nfet diode holds the replica drain 0.4 V above the folding node, and cascode DIBL spoils the copy
       at minimum V_CTL.
     - Major
     - Flipped voltage followers hold the replica drain near 0.3 V.
     - technique bench ``quad_shift`` at tt.
   * - D5
     - A 24 um quad gives 10.6 dB at tt.
     - Serious
     - 48 um quad switches.
     - mix bench at every corner.
   * - D6
     - At the hot corners the gain is near 10 dB.
     - Serious
     - Input overdrive of 0.3 V and 468 um input devices.
     - mix, gain and power benches.
   * - D7
     - A V_CTL step moves the IF common mode by 0.45 V for about 100 ns.
     - Major
     - Cascode gate resistors of about 250 Ohm. About 40 mV remain, and vcg still takes about 100 ns to
       cross the whole range because only the 20 uA diode current slews it. That part is still open.
     - offset bench ``dcm_mv`` (printed); listed in ``signoff/pending`` as ``vctl_step``.
   * - D8
     - At maximum V_CTL the input device reaches saturation at the cold corners (V_DSsat less V_SD is
       -0.10 V at ff_cold and +0.02 V at tt), because its overdrive comes from a diode at a fixed current
       and falls with temperature. A threshold-plus-resistor bias was tried and gave less overdrive
       everywhere without closing the spread.
     - Major
     - Taken up as V5. The hvt gate bias flattened the spread over temperature, and the margin now sits
       near zero at tt and the cold corners. Still open.
     - technique bench ``triode_margin`` at every corner; listed in ``signoff/pending`` as ``triode_edge``.
   * - D9
     - At the crossing ff, 85 C, 1.62 V the conversion gain at 1 GHz is 11.7 dB.
     - Serious
     - Still open. A wider V_CTL range reached 12.3 dB but broke the triode margin at tt, so it was not
       kept. The V1 changes reached 13.0 dB on the schematic, and the hvt gate bias of V5 then took it to
       11.0 dB on the extracted core, because its overdrive is largest at the fast corners.
     - ``make crossings`` (sweeps/crossings.toml), recorded in the design notes; listed in
       ``signoff/pending`` as ``crossing_gain``.
   * - G1
     - The gain controller's single table indexed by frequency and gain holds one code for a gain inside
       the overlap, although hysteresis can leave the mixer in either mode there, so one of the two paths
       is about 6 dB wrong.
     - Serious
     - ``logic/gainctl.sv`` keeps one V_CTL table per mode, each covering the whole overlap (low -5 to
       11 dB, high 1 to 16 dB at tt), chooses the mode first with hysteresis (4.375 and 7.625 dB) and
       interpolates only in that mode's table, along frequency and then along gain. The tables are
       generated from the model by ``model/tables.py``.
     - logic bench (``logic_bench``): every half-dB overlap gain from above and from below, through
       d_cosim around the model; ``tests/test_gainctl_rtl.py`` against the Python mirror; planted fault
       ``gainctl_weights_swap``.
   * - G2
     - The flattening table comes from a one-pole, one-zero model that can only rise or only fall with
       frequency, while the transistors rise at 1.4 GHz and fall at 2 GHz. The controller then makes the
       gain less flat, and no row compares the model away from 1 GHz.
     - Serious
     - The model ``model/wanvgm.va`` carries a second-order RF response built from ddt() on internal
       nodes, fitted at both V_CTL extremes. It is compared with the transistors from 0.2 to 2 GHz at
       both extremes, and six table codes are set on the mixer with its extracted core at tt.
     - model bench: rows ``model_band`` (every corner) and ``table_transistors`` (tt).
   * - V1
     - At 2 GHz, high mode, maximum V_CTL the gain was 11.1 dB at ss_hot and 11.5 dB at ff_hot while every
       row at 1 GHz passed. The sinks' drain capacitance on the cascode drains and a small LO swing at the
       fast corners cost the band edge.
     - Serious
     - The sinks moved to the quad side of the coil with shorter devices, the input pair went to 128
       fingers and the LO buffer tail to 3 mA (design notes, band edge at the hot corners).
     - Row ``gain_band`` (flat bench, lowest gain from 0.2 to 2 GHz, at least 12 dB, every corner) and
       stretch row ``gain_1g_aim`` (13 dB at 1 GHz); ``make crossings`` at the four crossings. The aim
       and the crossing ff, 85 C, 1.62 V are listed in ``signoff/pending`` as ``gain_aim`` and
       ``crossing_gain``.
   * - V2
     - About a fifth of the folding current was lost in the sinks' output conductance.
     - Major
     - Weighed against the sinks' drain capacitance: longer sinks raised the fold ratio by 0.02 but cost
       3 dB at 2 GHz, so the sinks are shorter and sit on the quad side, where the quad's low input
       resistance makes their conductance matter less.
     - Stretch rows ``fold_ratio_max`` and ``fold_ratio_min`` (technique bench) at every corner.
   * - V3
     - The offset bench read its low-mode segment before it settled.
     - Major
     - V_CTL is stepped down and back up, each segment is held until it settles, and every reading
       prints its drift over its last window.
     - Row ``offset_drift`` (30 samples at tt, ss_hot and ss_cold).
   * - V4
     - No bench showed the stability of the two flipped voltage followers of the sink lines.
     - Major
     - Each follower is its own cell (``repfollow``, ``fixfollow``) whose gate line leaves and re-enters
       the top cell, so the core netlist can break it with Tian's probe.
     - Rows ``follower_rep_pm`` and ``follower_fix_pm`` (follower bench, both V_CTL extremes, every
       corner); stretch rows ``follower_rep_step`` and ``follower_fix_step`` (followstep bench, current
       steps into the gate lines).
   * - V5
     - The input device left triode at maximum V_CTL when cold (triode margin -0.10 V at ff_cold), and the
       IIP3 was -1.8 dBm at the crossing ss, -40 C, 1.62 V with low passives.
     - Major
     - The input-pair gate bias is an hvt diode, whose threshold moves more with temperature than the
       input device's, so the overdrive rises as the temperature falls, and the IIP3 is met at every
       corner. The sinks' headroom at the cold corners was checked for the larger OTA current. The
       wider cascodes of V1 brought the cold margin back to about zero, and more diode current cost
       the gain at ff_hot, so the triode edge is still open after three recorded attempts.
     - iip3 bench and stretch row ``triode_margin`` at every corner; ``make crossings``; listed in
       ``signoff/pending`` as ``triode_edge`` and ``iip3_aim``.
   * - V6
     - The sinks' place on the cascode drains was written down only in a diagram.
     - Minor
     - The design notes record where the sinks sit and why (they have since moved to the quad side).
     - None needed beyond the note.
   * - V7
     - ``benches/core.spice`` repeats the top cell's instances and could drift from it.
     - Major
     - A pytest test compares the two after mapping back the named probe splits.
     - ``tests/test_core_netlist.py``.
   * - P1
     - With the OTA extracted, the technique bench's device reads inside the OTA fail and its rows are void.
     - Serious
     - The OTA's probed nets (g1, g2, s1, s2) are labelled on metal, currents come from the bench's ammeters,
       and gm1 and V_DSsat come from a probe device in the deck held at M1's voltages.
     - Rows ``ota_ratio``, ``quad_shift`` and ``cm_shift`` with the extracted core.
   * - P2
     - Lowering the top of the V_CTL range to keep the input device in triode would cost the hot corners
       about 3 dB of gain.
     - Serious
     - The range stays 0.02 to 0.32 V at every corner. The overdrive tracks temperature instead (V5).
     - gain, iip3 and technique benches at every corner.
   * - P3
     - The model's block runs miss the droop that the switching quad and the folding network add at a
       high LO, so the model reads high at 2 GHz and a table made from it leaves the transistors low there.
     - Serious
     - The conversion comes from block runs of the LO buffer, quad, inductor, sinks and OTA with the LO
       running at every flat-bench RF point and both V_CTL extremes, with the IF loaded and with it held.
       The model carries a low-pass and tanh on the LO and a switched-capacitor conductance of the
       commutated folding nodes at the IF (4 f_LO cfold), which the held-IF run alone had hidden (design
       notes).
     - model bench: row ``model_band`` at every corner (worst 0.68 dB at ss_cold, model bench runs).
   * - P4
     - A slip in a block whose parameter the model takes from the block runs moves the model and the
       transistors together, so the model row cannot catch it.
     - Major
     - The model bench prints its fitted parameters, and rows bound the conversion (``model_conv``) and
       V_SD at maximum V_CTL (``model_vsd``) at every corner. A short one-sided transistor row,
       ``lo_conv`` (lofold bench), bounds the LO-running conversion at 1 GHz.
     - planted fault ``lobuf_coupling_small`` (LO buffer coupling capacitors drawn at half the side),
       which gives -4.34 dB at ff_hot against the row's -3.5 dB (lofold bench).
   * - P5
     - A logic bench that runs the model on committed parameters, with tables made from that same model,
       stays at zero failures after any change of the circuit, and a tt table is about 3 dB off at ss_hot.
     - Serious
     - At tt the model bench makes the tables afresh from its own block runs and compares them with the
       committed ones. At every corner it prints the error that the committed tables leave. The datasheet
       states that the tables are a calibration at tt.
     - model bench: row ``table_match`` (tt, within one code) and stretch row ``table_err`` at every
       corner (2.7 to 4.4 dB away from tt, model bench runs).
   * - A1
     - At ff, 85 C, 1.62 V with low passives the gain at 1 GHz was 11.0 dB and 10.8 dB over the band
       (extracted core), because the input overdrive and the top of the V_SD range came from two
       references that drift apart (triode margin -0.018 V at ss_cold to +0.123 V there).
     - Serious
     - That point is now the sign-off corner ff_hot_low. ctl is a gate input, and the V_CTL amplifier
       (``cells/vamp.spice``) drives vcg so that V_SD of the replica, and of M1 with it, follows the smaller
       of V_CTL and a clamp taken from a stacked replica of an M1 finger at vrfb (``cells/bias.spice``).
     - ``gain_1g``, ``gain_band`` and every binding row at ff_hot_low; row ``triode_margin`` (technique
       bench, 10 to 60 mV) at every corner; ``make crossings`` with ff at 85 C and 1.98 V (ff_hot_high).
   * - A2
     - ctl had to supply the 20 uA of the V_CTL diode, so a driver of 1 kOhm lowered the lowest gain by
       about 2 dB and a resistor-string converter moved V_CTL by 0.1 V.
     - Serious
     - ctl drives only the gate of the amplifier's input device, and a 2 MOhm pull-up to vdd makes an open
       pin the lowest gain.
     - Row ``ctl_driver`` (gain bench, ctl through 10 kOhm at minimum V_CTL, within 0.1 dB) at every
       corner; row ``startup_open`` (start-up with ctl open).
   * - A3
     - The LO swing was a fixed current into res_high_po loads and followed the resistor corner (0.42 to
       0.57 V p-p), which cost 1.7 dB of conversion at the fast hot corner and raised the IF common-mode
       ripple at ss_cold.
     - Major
     - The LO tail current is set by an on-chip voltage across a res_high_po replica of the load resistor.
     - Row ``lo_swing`` (flat bench, swing against its tt value within 10%), ``lo_conv`` and the stretch row
       ``cm_ripple`` at every corner.
   * - A4
     - The model's cubic term, offset and supply current were never fitted.
     - Major
     - The model bench fits aip3 at both V_CTL extremes, vos and idd from block runs at the corner of its
       run and writes them into the card.
     - Stretch row ``iip3_fit_err`` (model bench, the residual at the fit point) and row ``iip3_err`` at
       the points where nothing is fitted (see C2), at every corner; fitted vos and idd printed.
   * - A5
     - A faster vcg drive could let a V_CTL step outrun the replica-mirror follower and cut the quad off.
     - Serious
     - The amplifier's output current is 130 uA each way. The vstep bench shows that the follower keeps up
       at that rate, so no slower slew limit was needed.
     - vstep bench: rows ``vstep_quad`` (lowest quad current over its DC value, at least 0.5) and
       ``vstep_settle`` (at most 150 ns), stretch rows ``vstep_cm`` and ``vcg_slew``, at every corner.
   * - A6
     - The LO buffer's pair was sized for the 24 um quad, so its tail left saturation at each crossover.
     - Minor
     - The pair and tail were sized for the 48 um quad and the comments brought up to date.
     - Stretch row ``tail_headroom`` (lowest tail V_DS less V_DSsat), at every corner.
   * - B1
     - The plan first took the top of the V_CTL range and the LO tail from iref times a resistor, which
       drifts by about 80 mV and keeps the swing on the resistor corner.
     - Serious
     - The clamp is taken from a replica of M1's own saturation edge, and the LO tail from a voltage across a
       replica of the load resistor.
     - Rows ``triode_margin`` and ``lo_swing`` at every corner and at the crossings; ``startup_open``.
   * - B2
     - A fixed-current diode below the top of the range drifts by 20 to 25 mV over temperature and would
       repeat the triode-edge miss at the cold corners.
     - Serious
     - The clamp replica sits at vrfb, so the gate bias's drift drops out of the margin.
     - Row ``triode_margin``; ``iip3`` at ss_cold and ff_cold.
   * - B3
     - A triode margin of +40 mV at tt would cost 6 to 9 mW and break the power row.
     - Major
     - The margin is about +30 mV at tt and the amplifier and clamp take about 0.3 mA.
     - Row ``power`` and stretch row ``power_aim`` (48 mW) at tt, with the OTA current printed at every
       corner (stretch row ``ota_current``).
   * - B4
     - The same as A5.
     - Serious
     - See A5.
     - vstep bench at every corner.

   * - C1
     - The phase-margin reading folded the start phase of the loop gain into (-180, 180] and returned
       180 deg plus the phase at the crossing without bound, so a loop of the wrong sign read as a large
       margin (the test's two-pole loop 31.8 deg, its negative 211.8 deg). The lotail deck repeated the fold.
     - Serious
     - ``meas/margin.py`` refuses a loop gain whose phase at the lowest swept frequency lies outside
       +-90 deg. The lotail deck writes its two Tian runs and ``meas.post lotail`` reads them through the
       same code as the other loops.
     - ``tests/test_margin.py``: the negated two-pole loop, a loop starting near 180 deg and a start
       2 deg past -90 deg must fail, beside the known answers; rows ``cmfb_pm``, ``vamp_pm``,
       ``follower_rep_pm``, ``follower_fix_pm`` and ``lotail_pm`` at every corner.
   * - C2
     - The model's aip3 at maximum V_CTL was trimmed until the model's two-tone reading equalled the
       transistors', and ``iip3_err`` compared the two at that same point (0.002 dB).
     - Major
     - The model bench runs the transistors and the model at two points where nothing is fitted: high
       mode at V_CTL 0.14 V, 50 mV below the lowest clamp, and low mode at maximum V_CTL, tones at 1.00
       and 1.01 GHz. The fit point's residual is the stretch row ``iip3_fit_err``.
     - Row ``iip3_err`` (model bench) at every corner, its text naming both points.
   * - C3
     - The readings behind the binding rows had no tests: dropping ``key=max`` in the flatness
       deviation, writing span as hh - hl or dropping the factor 2 in lofold passed unnoticed.
     - Major
     - Known-answer tests on synthetic waveform files, with the worst picked in both orders and missing
       or garbled inputs that must fail. ``stimulus()`` names the values that each reading needs.
     - ``tests/test_readings.py`` (gain with span and overlap, mix, flat's ``dev_db`` and ``band_min``,
       power, lofold) and the cmfb tests in ``tests/test_loops.py`` (worst of the twelve cases).
   * - C4
     - The CMFB bench held the quad gates through an ideal 400 Ohm never derived from the LO buffer, and
       the technique bench's quad hold put the folding nodes away from their running-LO voltage.
     - Major
     - The balanced cases of the cmfb bench drive the quad gates from the real LO buffer, its inputs idle
       through 50 Ohm, and ``cmfb_pm`` is read from them; the held cases are printed as ``pm_held``. The
       technique and triode_mc benches hold the quad gates at vlob +-0.235 V, which puts the folding
       nodes within about 10 mV of their running-LO average at every corner. The hold of +-0.2 V had put
       them 14 to 32 mV below it, not above it, so the old margin read about 1 mV low.
     - Row ``cmfb_pm`` and stretch row ``pm_held`` (cmfb bench); rows ``triode_margin`` and
       ``triode_margin_mc``, at every corner.
   * - C5
     - The README and the datasheet named a run that had ended SIGNOFF FAIL and described pending rows
       that no longer existed.
     - Minor
     - Both are regenerated from one clean-clone run of ``.ci/run`` on the final revision, which they name,
       and describe ``signoff/pending`` as it stands.
     - The README's results table and the datasheet's generated tables.
   * - C6
     - A 40 mV supply step with 2 ns edges at maximum V_CTL, LO running, moved the IF common mode by up to
       0.52 V and the quad current to 0.66 to 1.40 of its DC value for several hundred ns, because M1's
       gates are held by the RF coupling capacitors while the replica and the clamp sat on vrfb.
     - Serious
     - Two 2 kOhm res_high_po from g1 and g2 to a new OTA port vgc, drawn in the OTA. The replica and the
       whole clamp stack take their gates from vgc, so they see M1's own gate common mode.
     - steps bench: rows ``step_quad`` (0.85 to 1.15), ``step_cm`` (at most 200 mV) and ``step_settle``
       (at most 150 ns), supply and ground each way, at every corner.
   * - C7
     - The clamp's one-finger replica and the V_CTL amplifier added about 3 mV sigma to the triode
       margin, so a part at -3 sigma at ff_cold sat near the saturation edge.
     - Major
     - The clamp stack is four top fingers over 28. Longer folding sources in the amplifier were tried
       twice and not kept (design notes, clamp stack over mismatch).
     - Row ``triode_margin_mc`` (triode_mc bench, 30 fixed-seed samples at every corner, mean less
       3 sigma at least 0, against a probe of M1's full size); row ``triode_margin`` unchanged.
   * - C8
     - In high mode the low-mode branches had no DC path, and after a power-up in low mode C_lo charged
       only through the 48 kOhm at ys (1.46 us at ss_cold to reach 0.5 dB of the final gain).
     - Major
     - About 100 kOhm of res_high_po from each switch drain to vdd, which costs 0.034 dB of high-mode gain.
     - Rows ``startup_low`` (at most 2000 ns) and ``mode_settle`` (at most 150 ns, each way, gain within
       0.5 dB and common mode within 10 mV), stretch row ``mode_cm``, at every corner.
   * - C9
     - vsd_track sampled only 0.04 and 0.1 V, where the error is below 1 mV, and its text said "below the
       clamp", while near the clamp V_SD sits n U_T ln 2 below V_CTL.
     - Minor
     - No change of circuit. The row's text names its two points, and the technique bench also reads
       V_SD 60 mV below each corner's own clamp in the same run.
     - Row ``vsd_track``; stretch row ``vsd_track_clamp`` at every corner.
   * - C10
     - A capacitor from vlg to vdd raised the common-mode peak of a supply step and slowed the CMFB loop.
     - Major
     - No capacitor on vlg.
     - Row ``step_cm``; ``cmfb_pm``, ``startup`` and ``startup_low`` at every corner.
   * - C11
     - A copy of M1's gate RC held to vss would move the replica against M1 for a step of the chip ground.
     - Serious
     - The replica and clamp gates take M1's own gate common mode through two equal resistors (C6).
     - steps bench with the chip ground stepped each way against the sources' return.
   * - C12
     - With the gates matched, the sinks still trailed the OTA through the replica-mirror follower, so
       the quad current dipped about 10% at the edge.
     - Serious
     - The replica follower runs at 100 uA with 1 pF of compensation (was 50 uA and 5 pF), and the fixed
       sinks shrink from 21 to 17 units so that I_Q/2 stays 2.5 mA.
     - Rows ``step_quad``, ``step_cm`` and ``step_settle``; ``follower_rep_pm``, ``follower_fix_pm`` and
       stretch rows ``follower_rep_step`` and ``follower_fix_step``, at every corner.
   * - C13
     - The new runs add processor time that a machine of two cores does not have.
     - Major
     - The triode-margin spread comes from operating points. The offset, gain and flat benches run at
       10 ps steps, the two-tone runs last 320 ns and read from 120 ns, and the new transients run at
       10 or 20 ps, each shown not to move its figures beyond their noise (design notes).
     - ``.ci/run`` prints the processor time of the whole run and of each configuration's sign-off.
   * - C14
     - Offset read only at LO 1.11 GHz; at 2.11 GHz, 42.8 mV at ss_cold.
     - Minor
     - None kept: four quad sizes met it, each missing lo_conv or iip3_err.
     - Row ``offset_top``, tt, ss_hot, ss_cold; pending.

The review of revision A also left notes that are not faults. Each was acted on as follows.

- The noise estimate now divides the held output noise by a conversion gain measured in the same
  noise bench with the LO running, so the commutation loss is in ``nf_dsb``.
- The MIM bottom plates are in the wire loads of the schematic cells (IF load, CMFB, LO buffer), at
  the 0.02 fF/um2 that Magic extracts under the OTA's MIM units rather than the note's 0.1 pF a unit
  (design notes, MIM bottom plates).
- ``make iref`` runs the gain and technique benches with iref 10% low and high at the five sign-off
  corners; the results are in the design notes.
- ``layout/merge_fingers.py`` keeps every MIM unit as its own instance and refuses ``m=``, and the OTA
  schematic writes its units as separate instances (``tests/test_merge_fingers.py``).
- The quad_conv and lofold benches still feed ideal currents and hold the IF; the whole-mixer rows see
  the loss between the quad's input resistance and the sinks' conductance, and no block row of that
  kind was added.
- The reset test drives X on every input during reset and checks every output against its reset value
  at every clock edge until the first request (``logic_reset``).
- The model bench prints which of its seven 1 GHz comparison points are fit points (the two V_CTL
  extremes), and the stretch row ``model_inner`` holds the error at the inner points alone.
