Design review
=============

The plan was reviewed twice before and during the first build, each time by reading it against the specification and working concrete cases through it. The table keeps every case that held, with the run or test that now covers it. Figures are from ``signoff run signoff/saptca.toml`` on the schematic unless a row says otherwise.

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
     - An auto-zeroed input common-mode feedback, ``saptca_icmfb``, senses the inputs through 0.15 pF each and drives them through 0.5 pF each, so the shift stays under about 1 mV. dVi/Vex is to be carried in the model when it is built.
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
     - The sequencer is not built yet. Its preset is to cover the first six of the eight reset periods, and ``rst_n`` may rise only once the supply is at its final value.
     - Listed in ``signoff/pending`` with the rule, to be shown by one simulated power-up of the channel with the sequencer.

Changes after review
--------------------

The input common-mode feedback of S1 adds a block, ``saptca_icmfb``, and four capacitors to the plan's channel. It takes 45 uA, and its capacitors lower the transfer-phase feedback factor by about 7 %, which the gain and noise figures above include. This change has not had an independent review of its own, so that review is listed in ``signoff/pending``.

Three findings on the input common-mode feedback itself are closed, with figures from ``signoff sim`` of each bench at the four corners:

- R11: the amplifier compared ``s`` with ``vbn``, so its output rested near 0.70 V and clipped at ff_hot with a sensor 10 % above nominal. It now compares ``s`` with ``vcm``, and its output rests within a few millivolts of 0.9 V. ``transfer`` prints the output's extremes in the transfer phase, held by the rows ``icmfb_output_low`` (at least 0.25 V) and ``icmfb_output_high`` (at most 1.55 V). They read 0.44 V at ff_hot and 1.27 V at ss_cold.
- R19: with ``s`` near 0.9 V, the single low-threshold NMOS auto-zero switch was nearly off at ss_cold. It is now a low-threshold transmission gate of 2.7 kOhm at 0.9 V at ss_cold, read by ``switches`` as ``ron_az_max_kohm`` (3.6 kOhm at worst over 0.5 to 1.2 V), and ``auto_zero_phase_margin`` is 52.9 degrees or more. Its dummies and the isolation of its far end are in ``doc/notes/auto-zero-charge.md``.
- R12: ``icmfb_ac`` held ``vbn`` at an ideal 0.68 V. It now takes ``vbn`` from ``saptca_bias`` and prints it as ``vbn_v`` (0.651 to 0.716 V).
