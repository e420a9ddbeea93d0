Design review
=============

The plan was reviewed twice before and during the first build, and its input common-mode feedback and drawn core once more, each time by reading it against the specification and working concrete cases through it. The tables keep every case that held, with the run or test that now covers it. Figures in the first two tables are from ``signoff run signoff/saptca.toml`` on the schematic at the time of each fix, unless a row says otherwise, and the third table's from the extracted OTA and CMFB.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Only capacitors reach ``vcmfb``, so after power-up the CMFB starts far from its charge and keeps two thirds of its error each period with refresh capacitors of half the sense size. The input common-mode shift and the high output suffer.
     - serious
     - ``preset`` ties the outputs to ``vcm`` and ``vcmfb`` to ``vbn``. The CMFB runs from the ungated phases. The refresh capacitors were raised to the sense size, so each period halves the error. The transfer bench reads the first period whose output common mode is within 2 mV of the one before.
     - ``transfer``: ``ocm_mv``, ``period_pos`` and ``period_neg`` at every corner (period 2 at tt and ss_hot, 4 at ff_hot, 5 at ss_cold). A run from an empty CMFB, made once from a copy of ``transfer`` with ``preset`` held low, settled only by the tenth or eleventh transfer (``doc/notes/cmfb-refresh.md``).
   * - R2
     - The input pair has no drain headroom at 125 C with the input common mode 27 mV high.
     - serious
     - ``vbnc`` comes from a replica on a PTAT drop, which puts X at 0.44 V at ss_hot and 0.45 V at ff_hot.
     - ``ota_ac``: ``x_mv`` and the row ``input_pair_headroom`` (M1 at least 30 mV out of triode at the reset level; 68 mV worst, at ss_cold).
   * - R3
     - The PMOS loads have no headroom at ss_hot.
     - serious
     - gm7/gm1 near 0.7, ``vbpc`` from a replica that sets M7's VSD on a PTAT drop.
     - ``ota_ac``: row ``load_headroom`` (61 mV worst, at ss_cold). ``transfer`` at dC = +0.5 pF at ss_hot. The crossing run at ss, 125 C with resistors low has not been made yet.
   * - R4
     - A strong-inversion beta multiplier doubles the current at the hot corners.
     - serious
     - The multiplier runs in weak inversion on ``res_high_po``.
     - ``startup``: ``iref_ua`` (7.56 uA at tt, 5.44 at ss_cold, 8.07 at ss_hot, 10.97 at ff_hot, 0.72 to 1.45 of typical). ``ota_ac`` at ff_hot (71.7 dB).
   * - R5
     - The finite-gain budget used the nominal beta.
     - serious
     - Gain held at 67 dB or more at 125 C with beta 0.109.
     - ``ota_ac`` (71.7 dB at ff_hot, 72.3 dB at ss_hot) and ``transfer`` at every corner. The gain across the transfer's output swing fell to 54 dB at ff_hot until the cascodes were widened (``doc/notes/gain-at-swing-ends.md``).
   * - R6
     - The flicker allocation was impossible with a small input pair.
     - serious
     - Input pair of 150/0.5 um per side. Its input capacitance (0.47 to 0.51 pF, ``ota_ac`` ``cin_ff``) is carried in every bench through the real devices.
     - ``noise`` at 125 C at every corner (305 to 348 uV), with the input pair's share of the output noise power in ``pair_share_pct`` (82 %).
   * - R7
     - Regular-threshold switches are nearly off at mid-rail at ss_cold, and ``exn`` stops short of ``vcm``.
     - serious
     - Low-threshold transmission gates of 3/0.15 and 9/0.35 um.
     - ``switches``: row ``switch_resistance`` (3.6 kOhm worst over 0.5 to 1.2 V, at ss_cold). ``transfer``: row ``exn_reset_error`` (0.017 mV worst).
   * - R8
     - The start-up figure could not fail on a stuck bias.
     - serious
     - Settling is judged against an operating point solved with ``.nodeset`` at the intended state, and a bias that never settles reads the run's length (30 us).
     - ``tests/test_measure.py`` (a stuck bias reads 30 us), and the planted fault ``tests/faults/no_startup.patch``, which holds the start-up injector off and must fail ``bias_settle``.
   * - R9
     - ``exn`` and the excitation were 2 ns and one time constant apart, which dropped both inputs by over 0.2 V.
     - serious
     - ``vex`` rises on the ``ph2`` edge, and ``exn`` falls through a 1 kOhm resistor matched to the excitation's time constant.
     - ``transfer``: ``icm_peak_mv`` (24 mV at tt, 41 mV at ss_cold).
   * - R10
     - The run-time estimate counted too few runs.
     - serious
     - Runs start from the preset state and read within six periods.
     - The CI log's duration, given in the README.
   * - m1
     - The needed output range was misadded as 0.68 to 1.16 V.
     - minor
     - 0.63 to 1.17 V with the shorting residue.
     - ``transfer`` at dC = +-0.5 pF at every corner.
   * - m2
     - With capacitors low, ``Cf`` falls with ``Ccan``, so the input common-mode shift is 27 mV, not 26 mV.
     - minor
     - Budget corrected. Each ``Ccan`` and ``Cf`` is one plate.
     - ``transfer``: ``icm_shift_mv`` (25.7 mV at ff_hot before the input common-mode feedback of S1, under 1 mV with it).
   * - m3
     - gm3/Cx is about 320 MHz with cascodes of L = 1 um.
     - minor
     - Budget corrected. The cascodes were later widened for gain, which lowered it.
     - ``ota_ac``: ``pole2_mhz`` (234 to 328 MHz), with the phase margin above 88 degrees.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Each sensor arm sees Vex less the input common-mode shift dVi, so a shift of 25 mV is a gain error of 2.7 % to 3.0 % at the capacitor corners, which the end-point slope keeps.
     - serious
     - An auto-zeroed input common-mode feedback, ``saptca_icmfb``, senses the inputs through 0.15 pF each and drives them through 0.5 pF each (0.6 pF since R11), so the shift stays under about 1 mV. dVi/Vex is carried in the model (R17).
     - ``transfer`` at every corner (0.11 % to 0.47 %, shift 1.06 mV at worst, against 2.5 % to 3.3 % before) and at the six crossings (0.08 % to 0.47 %). ``loop``: row ``icm_phase_margin`` (90 deg). ``icmfb_ac``: row ``auto_zero_phase_margin`` (52.9 deg worst). The attempts are in ``doc/notes/capacitor-corner-transfer.md``.
   * - S2
     - A signed input common-mode shift passes the row at any negative value.
     - serious
     - ``icm_shift_mv`` is the larger magnitude of the two runs. The signed value is printed as ``icm_shift_signed_mv``.
     - ``tests/test_measure.py``, both orders of unequal shifts.
   * - S3
     - With only 1 TOhm on ``vcmfb``, nothing senses the output common mode at DC in the ``.ac`` and ``.noise`` benches, so the outputs can rail and the noise read low.
     - serious
     - Those benches drive ``vcmfb`` from a follower of the output common mode less ``vcm - vbn``, through an inductor, because junction leakage drags a 1 TOhm node away at 125 C.
     - Rows ``ac_output_cm``, ``loop_output_cm`` and ``noise_output_cm`` (within 20 mV of ``vcm``; 8.7 mV worst).
   * - S4
     - The sequencer ends preset after two periods, before the bias has to be settled, leaving up to 90 mV of output common-mode error when ``ready`` rises.
     - serious
     - ``rtl/saptca_seq.sv`` holds preset over the first six of the eight reset periods, and ``rst_n`` may rise only once the supply is at its final value.
     - ``logic_bench`` counts exactly six preset periods and eight reset periods after each release of ``rst_n``, and the planted fault ``tests/faults/preset_off_by_one.patch`` is caught there. ``powerup``, the sequencer as kit cells with the transistor channel: rows ``ready_time`` (19.0 us at every corner), ``held_transfers`` and ``first_transfer_error`` (0.24 to 0.42 %), with the OTA and the CMFB extracted.

Changes after review
--------------------

The input common-mode feedback of S1 adds a block, ``saptca_icmfb``, and four capacitors to the plan's channel. It takes 45 uA, and its capacitors lower the transfer-phase feedback factor by about 8 %, which the gain and noise figures above include. The change and the plan for the drawn core were reviewed in turn, below.

Review of the input common-mode feedback and the drawn core
-----------------------------------------------------------

Figures are from the CI run of ``signoff run signoff/saptca.toml``, with the OTA and the CMFB extracted from their layouts and the other blocks as schematics, unless a row names another run. The crossings are ``signoff/saptca_crossings.toml`` in the same run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The input common-mode feedback compared ``s`` with ``vbn``, so its output rested near 0.70 V, and with a sensor 10 % above nominal at ff_hot it clipped and the transfer error reached 1.7 %.
     - serious
     - The amplifier compares ``s`` with ``vcm``, so its output rests at 0.9 V. The drive capacitors went from 0.5 to 0.6 pF, which keeps 40 % of the range below mid-rail at ff_hot (``doc/notes/icmfb-range.md``). The low-threshold PMOS mirror and second stage keep its gain at ss_cold (``doc/notes/icmfb-mirror-threshold.md``).
     - ``transfer``: rows ``icmfb_output_low`` (0.51 V at ff_hot) and ``icmfb_output_high`` (1.21 V at ss_cold), 0.50 to 1.22 V at the crossings. With the sensor's arms 10 % off nominal at the opposite capacitor corner (``signoff sim ... --at cs=...``), the shift stays under 1.5 mV and the error at 0.54 %, but the output reaches 0.18 V at ff_hot.
   * - R12
     - ``icmfb_ac`` held ``vbn`` at an ideal 0.68 V.
     - serious
     - The bench takes ``vbn`` from ``saptca_bias`` and prints it.
     - ``icmfb_ac``: ``vbn_v`` 0.651 to 0.716 V, row ``auto_zero_phase_margin`` 51.3 degrees worst at the corners and 48.1 degrees at the crossings.
   * - R13
     - The headroom figures of ``ota_ac`` read device parameters, which an extracted OTA renumbers.
     - serious
     - ``ota_ac`` drives single-finger copies of M0a, M1 and M7 from the OTA's own node voltages and reads their Vdsat, so the margins come from node voltages. The device-parameter figures moved to ``ota_op`` and the input pair's noise share to ``noise_pair``, both in ``signoff/saptca_schematic.toml``, which simulates every block as its schematic.
     - ``ota_ac`` on the extracted OTA: ``input_pair_headroom`` 69.3 mV and ``load_headroom`` 65.8 mV worst, at ss_cold. ``ota_op`` on the schematic reads 69.2 and 65.6 mV there.
   * - R14
     - One drawn core would hide the loops that the benches break.
     - serious
     - ``saptca_ota`` and ``saptca_cmfb`` are drawn as two leaves and placed and joined by the core's script. ``signoff/saptca.toml`` lists the two leaves with their layouts, and ``saptca_core`` stays a schematic parent.
     - ``loop`` on the two extracted leaves: ``phase_margin`` 88.5 degrees and ``cm_phase_margin`` 76.4 degrees worst. ``signoff/saptca_core.toml`` (kind analog): zero DRC errors in Magic and KLayout, an LVS match, and ``core_dc_gain`` 72.0 to 73.6 dB.
   * - R15
     - The output common mode sat about 25 mV from 0.9 V after preset at ss_cold.
     - serious
     - The tail and load replicas now copy their devices' finger widths, and the sink of the ``vbp`` replica sits at the tail's drain level, so the CMFB's steady control lands within 3.3 mV of ``vbn`` (``doc/notes/cmfb-preset-residue.md``).
     - ``transfer``: row ``output_common_mode`` (within 10 mV), 0.5 to 3.3 mV at the corners and 1.5 to 3.6 mV at the crossings, with ``ocm_period1_mv`` to ``ocm_period6_mv`` printed for every period after preset.
   * - R16
     - The transfer budget took beta at its typical value and left out the input common-mode residue.
     - serious
     - Budget with the capacitors low: beta is 0.100 with 0.6 pF drive capacitors, and 72.0 dB of balanced gain (``ota_ac`` at ff_hot) costs 0.25 %, 65 dB at the swing ends about 0.56 %. The residue at the sampling instant is held to 1 mV, 0.11 %.
     - ``transfer`` at ff_hot: 0.47 % with ``icm_shift_mv`` 0.85 mV, and at the crossing ``ff_hot_low_supply``: 0.46 % with 0.47 mV. The largest residue is 0.87 mV, at ``ff_hot_low_supply_passives_high``.
   * - R17
     - A model without dVi/Vex and the coupling across ``Cf`` would miss the transistors by up to 0.44 points.
     - serious
     - The model ``model/saptca_model.sv`` carries dVi/Vex, with dVi the signed mean of the transfer bench's two runs, and an effective ``Cf`` to which the extracted OTA's capacitance from each input to the output it feeds back from adds and that to the other output subtracts. Its gain, input capacitance, crossover and tail current come from ``ota_ac`` and ``loop`` at the same corner. The extracted coupling nets -0.7 aF on ``Cf``, under 0.001 points, and dVi/Vex is worth 0.09 points at ff_hot.
     - ``model`` (``tools/model_bench.py``) and the row ``model_agreement``: 0.039 points at tt, 0.024 at ss_cold, 0.046 at ss_hot and 0.125 at ff_hot, at commit 2daa661. ``tests/test_model_bench.py`` checks each term of the model against a known answer.
   * - R18
     - Wires drawn by the core's script would never be simulated.
     - serious
     - The core's inputs and outputs are the OTA leaf's own pins, and the script draws only the joins between the leaves. Their capacitance from the extraction of the assembled core (outp 5.6 fF, outn 6.5 fF, ``vbn`` 0.7 fF) is carried in ``saptca_channel`` and ``benches/channel_open.spice``, because an ideal element in the core's own netlist would fail its LVS. The 0.7 fF on ``vcmfb`` has no net at that level and is left out.
     - ``signoff/saptca_flat.toml``, the transfer with the flat extracted core: 0.2344 % at tt and 0.4691 % at ff_hot, against 0.2344 % and 0.4693 % with the two leaves. ``make pex`` prints both. The extracted OTA couples its inputs to its outputs by 0.016 fF in all.
   * - R19
     - The single NMOS auto-zero switch was nearly off at 0.9 V at ss_cold.
     - serious
     - A low-threshold transmission gate (3/0.15 and 9/0.35 um) driven from the ``rst`` port, with dummies sized over the corners and 1 kOhm and 0.3 pF between it and the amplifier's output, so that its charge splits evenly (``doc/notes/auto-zero-charge.md``).
     - ``switches``: ``ron_az_max_kohm`` 3.6 kOhm worst over 0.5 to 1.2 V (2.7 kOhm at 0.9 V) at ss_cold, in the row ``switch_resistance``. ``auto_zero_phase_margin`` as for R12.
   * - R20
     - The swing budget took ``Cf`` at its nominal value, so the low output end at the fast, hot, 1.62 V crossing with capacitors low had no room.
     - serious
     - The swing budget takes the kit's low ``Cf`` (0.885 pF, 0.254 V a side). Lowering ``vbnc`` to put X at 0.41 V cost 3 dB of gain and raised the transfer error at both hot fast conditions, so X stays at 0.44 V (``doc/notes/input-pair-drain-level.md``).
     - At ff_hot and ``ff_hot_low_supply``: ``input_pair_headroom`` 91.4 and 85.9 mV, ``load_headroom`` 116.6 and 99.3 mV, transfer error 0.47 % and 0.46 %.

.. list-table:: Minor findings
   :header-rows: 1
   :widths: 6 36 29 29

   * - Case
     - Finding
     - Fix
     - Covered by
   * - m4
     - The auto-zero followed the raw ``ph1``, so a held reset would leave it in the ``ph2`` halves.
     - The auto-zero gate is driven from ``saptca_icmfb``'s ``rst`` port, which the channel takes from its own ``rst`` port, the sequencer's gated reset.
     - ``powerup``: the held reset auto-zeroes throughout, and the first transfer after ``ready`` is within 0.42 % of ideal at every corner.
   * - m5
     - No bench gave the untrimmed offset.
     - The ``offset`` bench at dC = 0 with 30 fixed-seed samples, and the row ``output_offset_sigma`` at 8 mV against a Pelgrom estimate of 5.9 mV (``doc/notes/offset-samples.md``).
     - 6.18 mV extracted. The schematic reads 8.75 mV with its own 30 samples, which is not judged. Over 300 samples, run once, the two views read 6.93 and 6.67 mV.
   * - m6
     - The sampled reset noise is absent from ``.noise``.
     - The datasheet states it beside the ``.noise`` estimate, with their root-sum-square, all marked as estimates.
     - ``doc/datasheet.rst``, Noise: 319 uV rms differential by hand at 125 C, 472 uV rms root-sum-square with the ``.noise`` estimate at ff_hot.
   * - m7
     - The thinnest margins are noise and supply current, and the drawn core must not spend them.
     - The OTA's wiring at X and the outputs is short and symmetric. Its extraction holds 52 fF on each X and 93 to 96 fF on each output, most of it inside the generators' fingers.
     - ``output_noise`` 347.6 uV extracted at ff_hot, 125 C (351.0 uV on the schematic in ``signoff/saptca_schematic.toml``), ``supply_current`` 0.341 mA at tt.

Review after the core was drawn
-------------------------------

The whole specification had signed off with the OTA and the CMFB extracted, with three open cases. This review reran the landed benches, read the netlists, layout scripts, measurements and datasheet, and traced the open cases in copies of the benches. Figures in this table are from the CI run of ``.ci/run`` at commit f912cf5 (``signoff run`` of every configuration, OTA and CMFB extracted, the other blocks as schematics), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - At ss_cold the inputs' common mode rose 39 mV above its reset level at the start of the transfer, because the ``exn`` pull-down's gate sat two inverters behind ``xfer`` and ``exn`` floated up with the inputs for 0.9 ns. No row read the excursion.
     - serious
     - An 8 um finger of the pull-down is gated by ``xfer`` itself and starts ``exn``'s fall with the excitation, and a skewed chain with a low-threshold input stage turns on the other four fingers 0.2 ns later, which keep the time constant (``doc/notes/exn-timing.md``). A project row ``icm_peak`` holds ``transfer.icm_peak_mv`` to 30 mV. What is left at the capacitor corners is ``Ccan``'s charge error against the sensor, which the input common-mode feedback returns.
     - ``icm_peak``: 12.3 mV at tt and 20.3 to 21.3 mV at the other corners, 20.0 to 21.3 mV at the seven crossings. With the old drive and the converged benches it read 28.0 mV at tt and 39.0 mV at ss_cold.
   * - R22
     - The input common-mode residue alternated between periods (+0.04 and -0.57 mV at tt and 30.7 C), because the default transient steps of about 0.2 ns resolved the auto-zero's gate chain, 40 ps a stage, out of order in alternate periods. The tempsweep stepped by up to 0.08 points between neighbouring temperatures for the same reason.
     - serious
     - Every transient bench (``transfer``, ``offset``, ``powerup``, ``startup``, ``ota_slew``, ``core_ac``, and the model bench's and tempsweep's transfer through ``benches/transfer.sp``) runs with ``.options method=gear reltol=1e-4``, at about the same cost per simulated microsecond. 2 and 5 fF added on ``rstd`` and ``rstt`` move the residue by 0.058 mV at most (ff_hot), under the 0.5 mV that would call for a new gate drive, so the drive is unchanged (``doc/notes/icmfb-alternation.md``).
     - Twelve periods at tt and 30.7 C within 0.019 mV of each other, and no alternation at the tempsweep's fifteen temperatures (commit 7e04363). ``make tempsweep`` at commit f912cf5: -0.143 to -0.168 %, neighbours within 0.010 points. A tenfold tighter reltol moves no row figure of ``transfer``, ``offset``, ``powerup``, ``startup``, ``model`` or ``core_ac`` by more than a tenth of its margin at tt and ff_hot, at commit 7e04363 and again at f912cf5, and neither does halving the step, run on the transfer at those two commits and on the other five at c5e280c (``doc/notes/step-convergence.md``).
   * - R23
     - The routed sequencer counted wrong at ff_hot (``ready`` at 15.0 us), because the trapezoidal method stepped over its clock tree and a flop's latch in one 0.28 ns step.
     - serious
     - The power-up bench resolves its edges as above and runs the flow's routed netlist, which is what would be taped out. The plain synthesis stays reachable with ``make seq-spice SEQ_NETLIST=build/seq/saptca_seq.v`` (``doc/notes/routed-sequencer-ff-hot.md``).
     - ``powerup`` with the routed netlist: ``ready_time`` 19.001 to 19.002 us, ``held_transfers`` 0 and ``first_transfer_error`` 0.20 to 0.44 % at every corner. The same deck without the ``.options`` line reads 15.0 us at ff_hot again.
   * - R24
     - The output common mode was read in the first period within 2 mV of the one before, while it was still moving, and the schematic CMFB read 7 mV more than the extracted one at ff, 1.62 V, 125 C with passives low.
     - serious
     - ``ocm_mv`` is read in the first period within 0.2 mV of the one before, over ten transfer periods, and a run that never settles fails. The transfer error keeps the 2 mV rule, from which it moves by under 0.002 points. The schematic's difference was the default time step, which stalled the CMFB's correction at arbitrary levels. With the converged settings the two views settle within 0.3 mV of each other at that crossing (``doc/notes/cmfb-schematic-extracted.md``).
     - ``output_common_mode``: 0.9 to 1.8 mV at the corners and 0.7 to 2.5 mV at the crossings, read in periods 3 to 6. ``tests/test_measure.py`` covers a known settling period, a run that never settles, too short a run and both orders of the two runs. The schematic reads -0.5 to 3.9 mV at the crossings (commit 19001da).
   * - R25
     - The OTA's tail, cascode and load rows had no end dummies, so M7's units took both row ends and M8's neither.
     - serious
     - A one-finger dummy of the row's own size at each end of every matched row, tied to the row's rail. The OTA grew from 71.0 to 75.2 um in width and the core script places the CMFB from the OTA's width (``doc/notes/layout-end-dummies.md``).
     - ``signoff/saptca_core.toml``: zero DRC errors in Magic and KLayout and an LVS match, and the layout fault still caught. ``output_offset_sigma`` 6.00 mV over 30 samples. The kit's mismatch model has no term for a unit's place in its row, so the samples cannot show the systematic part that the dummies remove.

.. list-table:: Minor findings
   :header-rows: 1
   :widths: 6 36 29 29

   * - Case
     - Finding
     - Fix
     - Covered by
   * - m8
     - The datasheet's Y pole was 149 MHz where gm5/(2 pi Cy) gives 159 MHz, and the non-dominant pole took gm3 where the gain formula takes gm3 + gmb3.
     - The datasheet gives the Y pole with and without gmb5 and the non-dominant pole as (gm3 + gmb3)/(2 pi Cx), both from ``ota_op``.
     - ``doc/datasheet.rst``, OTA: 158 and 196 MHz for Y and 454 MHz for X at tt (``ota_op`` on the schematic, ``doc/notes/noise-stretch.md``).
   * - m9
     - The datasheet quoted the input noise at 30 MHz, which no bench prints.
     - The entry quotes ``in_noise_nv``, which the ``noise`` bench prints at 1 MHz.
     - ``noise`` at 125 C: 9.37 nV/rtHz at tt and 9.07 nV/rtHz at ff_hot.
   * - m10
     - The gain, loop and noise benches set the CMFB's operating point with a behavioural follower behind a 1 GH inductor, an ideal element beside the block.
     - Kept as a bench technique. An ``.ac`` or ``.noise`` run has no clock, so the switched CMFB cannot set ``vcmfb``, and 1 TOhm alone is dragged by volts by junction leakage at 125 C. The follower sets ``vcmfb`` to the output common mode less ``vcm - vbn``, where the switched CMFB settles, and the inductor keeps it out of every frequency the benches read. Each bench prints its output common mode.
     - ``core_ac`` in ``signoff/saptca_core.toml`` runs the assembled core with its real CMFB clocked: 75.0 dB at tt, 74.4 dB at ss_cold and 73.6 dB at ff_hot, against 75.1, 74.4 and 73.6 dB from ``ota_ac`` with the follower. Rows ``ac_output_cm``, ``loop_output_cm`` and ``noise_output_cm`` (0.4 mV at most).
   * - m11
     - The sampled reset noise and the ``.noise`` estimate add to 455 to 472 uV by root-sum-square.
     - Stated in the datasheet as it is. The wider input pair lowers the ``.noise`` term, and the larger input capacitance raises the sampled term slightly.
     - ``doc/datasheet.rst``, Noise: the ``.noise`` estimate, the sampled noise and their root-sum-square at tt and ff_hot.
   * - m12
     - The stretch rows were missed: 71.99 dB at ff_hot against 72 dB, and 305 to 351 uV against 250 uV.
     - The noise was split into the term that the load sets and the rest first (``doc/notes/noise-stretch.md``). The input pair went from 150/0.5 to 300/0.5 um a side, which halves its flicker power and raises gm/Id. A capacitor on each output and longer loads were tried and not kept.
     - ``dc_gain_stretch`` met at every corner, 73.6 dB at ff_hot. ``output_noise_stretch`` missed, 276.8 to 314.8 uV, after three recorded attempts: 250 uV needs about twice the gm1 at the crossover that the settling budget requires, which the supply current row cannot give. Listed in ``signoff/pending``.
   * - m13
     - On a fresh clone ``make sim`` and ``make noise`` stopped because neither built the layout that it simulates.
     - Both depend on ``layout``, and ``.ci/run`` runs ``make sim CORNER=ss VDD=1.62 TEMP=-40`` before ``make check``.
     - The CI log of commit f912cf5, which starts with that command on a fresh clone.
   * - m14
     - A larger output load alone does not reach 250 uV, since about 207 uV does not move with the load.
     - The split shows that term to be the input pair's flicker noise, integrated from 100 Hz with the kit's slope of 0.84, and the levers were chosen from it.
     - ``doc/notes/noise-stretch.md``: thermal power fits A/(CL + 1.47 pF) within 0.1 uV over 2 to 6 pF, the flicker term 217 to 201 uV.

Review after the whole channel was drawn
----------------------------------------

Every leaf of the channel was drawn and every row signed off with all of it extracted, with 0.87 % of transfer error at ff_hot. This review read the netlists, the layout and the notes, and worked the plan's changes through by hand: a held far end for the auto-zero gate, an on-chip output load for the noise stretch row, and ``exn``'s edge in the product's path. Figures in this table come from ``signoff run`` of every configuration at commit d8a5bbd (every leaf extracted, the benches' ``rst``, ``xfer`` and ``ready`` driven through the routed sequencer's kit cells), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The plan gave the transfer phase 30 loop time constants, so the noise note rejected any output load that took the ss_cold crossover below 9.95 MHz, and the noise stretch row was judged out of reach at 314.4 uV. A 0.05 % settling error needs 7.6 time constants, and with the crossover free to fall the white term is the load's kT/C noise.
     - serious
     - An on-chip MIM load ``Cl`` of 5 pF on each output in the leaf ``saptca_loads``, a cross-quad with dummy plates, placed above the core (``doc/notes/output-load.md``). The settling rule is a crossover of 3 MHz or more at ss_cold with the later converter's array, 3.4 pF in place of the bench's 2 pF, on each output.
     - ``output_noise_stretch``: 216.1, 198.7, 198.7 and 236.7 uV at tt, ss_cold, ss_hot and ff_hot, against 314.4 uV at ff_hot before. ``loop_crossover_array``: 3.23 MHz at ss_cold. ``load_pair_mismatch`` in ``signoff/saptca_loads.toml``.
   * - R32
     - A second gate in the auto-zero loop, of the auto-zero gate's size, would add 3.6 kOhm at ss_cold and cost the loop 15 to 20 degrees, taking the 49.0 degrees at the crossing ss, 1.62 V, -40 C with passives low to about 30.
     - serious
     - The gate at ``az`` is ten times the gate at ``s`` and opens after it, so its charge lands on the far end and ``o``. With ``xri`` it is 0.97 kOhm at ss_cold. A nand and nor drive fixes the order of the three gates at every corner (``doc/notes/icmfb-held-far-end.md``).
     - ``auto_zero_phase_margin``: 61.2, 61.6, 62.0 and 56.4 deg at tt, ss_cold, ss_hot and ff_hot, and 51.3 deg at worst over the crossings (49.0 deg before). ``icmfb_leaf_phase_margin``: 61.9, 55.5 and 54.5 deg at tt, ss_cold and ff_hot.
   * - R33
     - The transfer bench tied ``xfer`` to ``ph2``, while in the product it comes through the routed sequencer's input buffer, and2 and output buffer, 0.94 ns behind ``ph2`` at ss_cold, and ``exn``'s first finger sat on ``xfer``. With ``rst`` and ``xfer`` that late the input common-mode peak read 78.6 to 86.5 mV, and no bench read it.
     - serious
     - The first finger takes its edge from ``ph2`` through an enable on ``ready``, and the channel gains the ``ready`` port. The transfer, offset and loop benches drive ``rst``, ``xfer`` and ``ready`` through the routed netlist's own cells at their wiring load (``benches/sequencer_path.spice``), and the power-up bench reads the peak after ``ready`` (``doc/notes/exn-edge.md``).
     - ``icm_peak``: 12.2 to 27.3 mV (ss_hot) at the corners and 23.0 mV at worst at the crossings. ``powerup_icm_peak``: 12.7 to 27.5 mV. With the old switch leaf and the sequencer's cells in the path, 72.5 mV at ss_cold on the schematic (``doc/notes/exn-edge.md``).
   * - R34
     - With the far end held, 0.51 fF in the capacitor leaf and 0.26 fF in the joins still coupled ``s`` to ``o``, at about 1.1 mV of input shift per fF at ff_hot, which left the residue at 1.4 to 1.7 mV against the 1 mV allowed.
     - serious
     - A grounded shield between ``s`` and ``o`` in the capacitor leaf and the joins, 0.087 fF in all. A residue budget of 1.3 mV, and a project row ``icm_residue`` of 1.5 mV at every corner and crossing. The auto-zero gate's n dummy was then sized in the channel as the sequencer drives it, which centres the residue between the capacitor corners.
     - ``icm_residue``: 0.13 to 0.60 mV at the corners and 1.45 mV at worst at the crossings (ff, 1.62 V, 125 C, passives high). ``transfer_error``: 0.36 % at ff_hot (0.87 % before), and ``transfer_error_mismatch`` 0.14 to 0.52 % over the sixteen samples.

Minor findings of this review:

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Finding
     - Fix
     - Covered by
   * - m15
     - The mismatch row's eight samples ran only at tt, and at ff_hot the transfer bench with eight samples read 0.790 to 0.950 %.
     - The locked row now runs its samples at tt and ff_hot, and the held far end restored the margin.
     - ``transfer_error_mismatch``: 0.14 to 0.52 % over the sixteen samples.
   * - m16
     - The output common mode was held to 10 mV only without mismatch. Over eight samples at ff_hot it read -10.55 to +6.00 mV.
     - M0b carries three quarters of the tail, which raises the CMFB's gain by 1.5 (``doc/notes/output-common-mode-mismatch.md``). A row ``output_common_mode_mismatch`` holds the samples at tt and ff_hot.
     - ``output_common_mode_mismatch``: -4.21 to +4.56 mV over the sixteen samples.
   * - m17
     - The converter's noise terms summed over their budget.
     - With ``Cl`` the channel's ``.noise`` term falls, which the converter's plan takes up.
     - Not built here. The converter stands in ``signoff/pending``.
   * - m18
     - ``xfer``'s 14 fF took most of the 20 fF that the flow assumes on each output.
     - ``xfer`` now drives only the three pull-down fingers behind its chain, and the first finger hangs on ``ph2``. The converter is to take ``xfer`` through its own buffer.
     - ``benches/sequencer_path.spice`` loads ``xfer`` with the channel's own pin and join, 1.4 fF of join from the flat extraction.
   * - m19
     - The start-up branch's current was printed by a schematic bench and gated by no row.
     - A project row ``startup_branch_current`` holds it to 5 % of the reference current.
     - ``startup_branch_current`` in ``signoff/saptca_schematic.toml``: 0.51 % at tt and 1.74 % at ff_hot.
   * - m20
     - The README had grown to 36 kB, with the datasheet's narrative beside the results.
     - The README keeps the IP, its diagram, its picture, the results, how to run it and the tools. The model, the sequencer and the layout moved to the datasheet.
     - ``README.md`` and ``doc/datasheet.rst``.
   * - m21
     - ``make tempsweep`` ran its fifteen temperatures one after another, 38 minutes on 8 cores.
     - ``tools/tempsweep.py`` runs them as one ``signoff sim`` sweep on every core.
     - ``doc/tempsweep.csv``: fifteen temperatures in 822 s on six cores at commit d8a5bbd, partly beside the end of a CI run. ``tests/test_model_bench.py`` checks the sweep's command and the split of its output by temperature.
   * - m22
     - The noise table took Cf as 1 pF at ff_hot, and the excitation's edge and timing were not stated.
     - Each corner takes its own Cf and Ctot, and the operating conditions state the edge.
     - ``doc/datasheet.rst``, Operating conditions and Noise.
