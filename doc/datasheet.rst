Saptca charge amplifier
=======================

Saptca converts the charge of a differential capacitive pressure or acceleration sensor into a differential voltage. It is built at transistor level in SKY130 on one 1.8 V rail. The sensor's common plate is driven by the excitation, its two stators sit on the inputs of a telescopic cascode OTA with 1 pF feedback capacitors, and two 2 pF cancellation capacitors driven by the inverted excitation remove the sensor's nominal charge. After each transfer

    Vod = -dC * (Vex - dVi) / Cf * 1 / (1 + 1 / (A * beta))

where dC is the imbalance of the sensor's arms, Vex the 0.9 V excitation, Cf the feedback capacitor, A the OTA's gain, beta the feedback factor of the transfer phase and dVi the inputs' common-mode shift. An auto-zeroed input common-mode feedback holds dVi to 0.6 mV or less at every corner, where it removes the gain error that the cancellation capacitors' tolerance would leave. Its auto-zero gate is series-shunt-series, so that the gate's far end sits at ``vcm`` through the transfer and feeds none of the amplifier's swing back to its sense node. The OTA's PMOS loads are high-swing cascode current sources sized for gm7/gm1 near 0.65, and its output common mode is held by a switched-capacitor CMFB that controls three quarters of the tail. Each output carries an on-chip 5 pF MIM load, which sets the output noise's white term.

A sequencer holds the channel in reset for eight clock periods after ``rst_n`` rises, presets the CMFB over the first six, and then passes the phases through and raises ``ready``. ``exn``'s fall takes its edge from ``ph2`` itself, enabled by ``ready``, so the sequencer's gate delay on ``xfer`` does not reach it.

Figures are marked by their source: *extracted* figures come from ``signoff run signoff/saptca.toml`` in the CI run at commit d8a5bbd, with every leaf (OTA, CMFB, bias, switches, input common-mode feedback amplifier, capacitor leaf and loads) simulated from its extracted layout (capacitance only), the channel's joins as estimated loads from the flat extraction, and ``rst``, ``xfer`` and ``ready`` driven through the routed sequencer's kit cells as transistors, unless a section names an earlier run, *schematic* figures from ``signoff/saptca_schematic.toml`` or a named ``signoff sim ... --schematic`` run, and *model* figures from the real-number model. signoff marks the rows of benches with the kit's standard cells as schematic, because those cells have no drawn layout here. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C, low).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``inp``, ``inn``
     - analog
     - OTA inputs, where the sensor's stators connect
   * - ``outp``, ``outn``
     - analog out
     - differential output, 0.9 V common mode, 5 pF on-chip load each (``saptca_loads``), 2 pF off-chip in the benches
   * - ``vcm``
     - analog in
     - 0.9 V output common-mode reference
   * - ``ph1``, ``ph2``
     - in
     - non-overlapping 1 MHz phases, reset and transfer, each high for 480 ns with 20 ns gaps
   * - ``rst``, ``xfer``
     - in
     - the gated phases that drive the switch network and the auto-zero, from ``saptca_seq``
   * - ``preset``
     - in
     - sets the outputs to ``vcm`` and the CMFB to its steady charge, from ``saptca_seq``
   * - ``ready``
     - in
     - the sequencer's ``ready``, which enables ``exn``'s pull-down on the edge of ``ph2``; it changes only while ``ph1`` is high

The sequencer ``saptca_seq`` takes ``ph1``, ``ph2`` and ``rst_n`` and gives ``rst``, ``xfer``, ``preset`` and ``ready``. ``rst_n`` must rise only once the supply has reached its final value.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 125 C
   * - sensor
     - two 2 pF arms moving oppositely by up to 0.25 pF each (dC up to +-0.5 pF), 3 pF from each input to ground
   * - excitation
     - 0 to 0.9 V through 1 kOhm, with 1 ns edges, rising as ``ph2`` rises and falling as ``ph1`` rises, each edge starting together with that clock edge at the channel's pins
   * - clock
     - 1 MHz, two phases with 1 ns edges
   * - load
     - 2 pF on each output, beside the on-chip 5 pF
   * - supply current
     - 0.339 mA at tt (extracted)

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 20 18

   * - Figure
     - Limit
     - tt
     - Worst, at
     - Source
   * - Transfer error, dC of +-0.5 pF, end-point slope against the kit's Cf
     - at most 1.0 %
     - 0.17 %
     - 0.36 %, ff_hot
     - extracted
   * - Transfer error, eight mismatch samples at tt and at ff_hot
     - at most 1.0 %
     - 0.14 to 0.27 %
     - 0.52 %, ff_hot
     - extracted
   * - Input common-mode shift in transfer
     - at most 30 mV, 1.5 mV (project)
     - 0.49 mV
     - 0.60 mV, ss_hot; 1.45 mV at the crossings
     - extracted
   * - Input common-mode peak in transfer, sequencer's cells in the path
     - at most 30 mV
     - 12.2 mV
     - 27.3 mV, ss_hot
     - extracted
   * - Supply current
     - at most 0.40 mA
     - 0.340 mA
     -
     - extracted
   * - OTA DC gain
     - at least 64 dB, stretch 72 dB
     - 75.1 dB
     - 73.6 dB, ff_hot
     - extracted
   * - Differential-loop phase margin
     - at least 60 deg
     - 89.3 deg
     - 89.3 deg, tt
     - extracted
   * - Differential-loop crossover, 3.4 pF on each output in place of 2 pF
     - at least 3 MHz (project)
     -
     - 3.23 MHz, ss_cold
     - extracted
   * - Common-mode loop phase margin
     - at least 60 deg
     - 86.8 deg
     - 80.4 deg, ss_cold
     - extracted
   * - Input common-mode feedback phase margin, transfer and auto-zero
     - at least 60 and 45 deg
     - 90.1 and 61.2 deg
     - 89.9 and 56.4 deg, ff_hot
     - extracted
   * - Output noise, 100 Hz to 100 MHz at 125 C, estimate from ``.noise``
     - at most 400 uV rms, stretch 250 uV rms
     - 216.1 uV
     - 236.7 uV, ff_hot
     - extracted
   * - Output noise as above, on the schematic
     - at most 400 uV rms
     - 216.1 uV
     - 236.8 uV, ff_hot
     - schematic (``signoff/saptca_schematic.toml``)
   * - Bias settling after a 10 us supply ramp
     - at most 5 us
     - 0 us
     - 0.47 us, ss_cold
     - extracted
   * - Output common mode after preset, settled
     - within 10 mV (project)
     - -0.06 mV
     - 1.40 mV, ss_hot
     - extracted
   * - Output common mode, eight mismatch samples at tt and at ff_hot
     - within 10 mV (project)
     - -4.12 to 4.49 mV
     - 4.56 mV, ff_hot
     - extracted
   * - Untrimmed output offset, sigma of 30 samples at tt
     - at most 8 mV (project)
     - 6.85 mV
     -
     - extracted
   * - First transfer after ``ready``, dC of +0.5 pF
     - at most 1 % (project)
     - 0.14 %
     - 0.35 %, ss_cold
     - extracted, sequencer as the flow's routed kit cells
   * - Model against transistors
     - at most 0.25 points
     - 0.105
     - 0.136, ss_cold
     - model and extracted

Each row, its runs and the review case that it closes are in ``doc/design_review.rst``, and the full set of rows is in the README.

OTA
---

Each measured entry stands beside its hand formula. The formulas take the operating point's own small-signal values from ``ota_op`` (``signoff/saptca_schematic.toml``, schematic), and the measured entries come from the OTA's own benches in ``signoff/saptca.toml`` (extracted), both at tt and ff_hot and both from the CI run at commit f912cf5, except the slew rate, which no row reads and which comes from ``signoff sim signoff/saptca.toml ota_slew`` at commit 704af0e. The OTA is loaded as in the transfer phase: 2 pF on each output, ``Cf`` into the input network and the CMFB's sense capacitors, about CL = 3.1 pF in all. Each input device is 300/0.5 um, drawn as two units of 150/0.5 um in a common-centroid row.

.. list-table::
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Entry
     - Hand formula
     - Hand, tt
     - Measured, tt
     - Hand, ff_hot
     - Measured, ff_hot
   * - DC gain
     - gm1 ((gm3 + gmb3) ro3 ro1 || (gm5 + gmb5) ro5 ro7)
     - 75.1 dB
     - 75.1 dB
     - 73.6 dB
     - 73.6 dB
   * - unity-gain frequency
     - gm1 / (2 pi CL)
     - 125.5 MHz
     - 110.1 MHz
     - 145.3 MHz
     - 131.6 MHz
   * - non-dominant pole
     - (gm3 + gmb3) / (2 pi Cx)
     - 454 MHz
     - 200 MHz
     - 541 MHz
     - 231 MHz
   * - input noise at 1 MHz, 125 C
     - white part, sqrt(16 kT / (3 gm1) (1 + gm7/gm1))
     - 4.4 nV/rtHz
     - 9.37 nV/rtHz
     - 4.1 nV/rtHz
     - 9.07 nV/rtHz
   * - input capacitance
     - Cgg of M1
     - 677 fF
     - 969 fF
     - 660 fF
     - 957 fF
   * - input offset sigma
     - sqrt(2) sqrt(AVTn^2 / (W1 L1) + (gm7/gm1)^2 AVTp^2 / (W7 L7))
     - 0.49 mV
     - 0.62 mV
     -
     -
   * - slew rate, differential
     - Itail / CL
     - 72.9 V/us
     - 61.2 V/us
     - 108.0 V/us
     - 91.7 V/us
   * - input common-mode range
     - VGS1 + Vdsat0 to VX + VGS1 - Vdsat1
     - 0.75 to 0.93 V
     - 0.62 to 0.90 V
     - 0.75 to 0.97 V
     - 0.57 to 0.93 V
   * - output range
     - VX + Vdsat3 to VY - Vdsat5
     - 0.43 to 1.50 V
     - 0.52 to 1.28 V
     - 0.58 to 1.57 V
     - 0.66 to 1.14 V

The operating point behind the formulas, from ``ota_op``:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Value
     - tt
     - ff_hot
   * - gm1, gds1 (each side)
     - 2445 uS, 73.4 uS
     - 2831 uS, 79.7 uS
   * - gm3, gmb3, gds3
     - 2101 uS, 416 uS, 12.6 uS
     - 2391 uS, 454 uS, 18.3 uS
   * - gm5, gmb5, gds5
     - 1674 uS, 407 uS, 5.05 uS
     - 1876 uS, 465 uS, 7.00 uS
   * - gm7, gds7, gm7/gm1
     - 1568 uS, 26.4 uS, 0.64
     - 1748 uS, 26.1 uS, 0.62
   * - Cx (gate of M3, junctions and gate-drain of M1), plus 71.5 fF of extracted wiring
     - 811 fF + 71.5 fF
     - 765 fF + 71.5 fF
   * - Cy (source of M5, drain of M7)
     - 1686 fF
     - 1605 fF
   * - Itail
     - 226 uA
     - 335 uA
   * - VX, VY, tail
     - 344, 1601, 196 mV
     - 453, 1710, 261 mV
   * - VGS1, Vdsat1, Vdsat0, Vdsat3, Vdsat5
     - 645, 58, 107, 89, 104 mV
     - 599, 84, 155, 131, 144 mV

The gain formula meets the measurement within 0.1 dB. The unity-gain frequency reads 12 % below gm1 / (2 pi CL) because CL also carries the OTA's own drain junctions and wiring. The non-dominant pole is measured as the frequency where the open-loop phase reaches -135 degrees (``ota_ac`` ``pole2_mhz``). It lies well below (gm3 + gmb3)/(2 pi Cx) because the PMOS cascode node Y adds a pole near gm5/(2 pi Cy), 158 MHz at tt and 196 MHz with gmb5, with a zero close beside it, which still takes some phase. The doubled input pair's drain junctions raised Cx, so the measured pole moved from 259 to 200 MHz at tt, and the phase margin stays at 88 degrees.

The input noise is the ``noise`` bench's ``in_noise_nv``, read at 1 MHz from the ``.noise`` run at 125 C (extracted). At 1 MHz the input pair's flicker noise and the loads' share still add to the white term, so it lies about twice above the formula, which counts only the input pair and the loads' channel noise with the long-channel factor of 2/3. The input pair carries 79 to 80 % of the output noise power over the band (``noise_pair``, schematic).

The offset's measured entry is the output offset's sigma over 30 fixed-seed samples (``offset``, extracted, 6.00 mV) divided by the noise gain of 9.73. The formula takes the kit's threshold-matching constants, AVTn = 3.356 mV um and AVTp = 5.856 mV um for one device, with W1 L1 = 150 um2 and W7 L7 = 300 um2 (``doc/notes/offset-samples.md``). A run of 300 samples was made only with the earlier 150/0.5 um pair, where it read 6.93 mV extracted.

The slew rate is read from ``ota_slew`` (extracted), a 200 mV differential step into the open-loop OTA, as the steepest differential slope while both outputs are within 0.6 to 1.2 V. Itail is the core's own supply current in ``ota_ac``.

The common-mode ranges are read from ``ota_range`` (extracted) as the span over which the DC gain stays above half its value at the reset level. For the input, the inputs are moved together from ``vicm``. For the output, a differential input drives the outputs apart, so the measured range is set by whichever side reaches its edge first, the low one. The formulas give the points where the tail, M1, M3 and M5 each reach the edge of saturation. The OTA's gain falls by half before M1 leaves saturation and after the tail does, which the measured input range shows. At ff_hot the outputs of a full-scale transfer (0.65 to 1.15 V with ``Cf`` at its low corner) reach the measured output range, which is where the transfer error of 0.46 % comes from.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in transient. The output noise is therefore an estimate from ``.noise`` with the channel held in the transfer phase, integrated from 100 Hz to 100 MHz. The charge that each reset samples onto the feedback capacitors does not appear in it.

The white term of the estimate is the load's kT/C noise, raised by 1/beta and by the loads' share, 2 (4kT/3) (1 + gm7/gm1) / (beta (CL + C0)), so it falls only as the load grows. Each output therefore carries an on-chip MIM load ``Cl`` of 5 pF (4.4 pF with the capacitors low at ff_hot) beside the bench's 2 pF, and the loop's crossover falls with it to 3.2 MHz at ss_cold with the later converter's array (Loop and transfer, below). The flicker term comes from the 300/0.5 um input pair.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Estimate, at 125 C
     - tt
     - ff_hot
   * - ``.noise``, 100 Hz to 100 MHz (``noise``, extracted, with ``Cl``)
     - 216.1 uV rms
     - 236.7 uV rms
   * - ``.noise`` before ``Cl``, 2 pF on each output (the CI run at commit b2a3ad0)
     - 293.0 uV rms
     - 314.4 uV rms
   * - the kit's Cf, and Ctot, the capacitance on each input when the reset opens
     - 0.998 pF, 9.78 pF
     - 0.877 pF, 9.35 pF
   * - sampled reset noise, sqrt(2 kT Ctot) / Cf
     - 329 uV rms
     - 366 uV rms
   * - root-sum-square of the ``.noise`` estimate and the sampled noise
     - 393 uV rms
     - 436 uV rms

All are estimates. The specification's limit of 400 uV rms and its stretch value of 250 uV rms are both held by the ``.noise`` estimate at every corner, 198.7 uV at ss_cold and ss_hot, and that estimate is what the row ``output_noise`` judges. On the schematic it reads 236.8 uV at ff_hot (``signoff/saptca_schematic.toml``). With the sampled reset noise added, the total at ff_hot is 436 uV rms, which exceeds the 400 uV limit, while at tt it is 393 uV. The sampled noise is a hand calculation and differential (232 and 259 uV rms on each output). At ff_hot the kit's Cf is 12 % low, while Ctot falls by only 4 % because the sensor and the pads do not move, so the sampled noise rises. Ctot is the denominator of the model's beta (Real-number model, below), read from the model bench at commit 61097d4 (``signoff sim signoff/saptca.toml model``, tt at 125 C and ff_hot, extracted), plus 0.09 pF of input wiring outside the OTA (``signoff extract`` of the channel less that of the core, at the same commit, with the wiring between the two inputs counted twice). The design of the load and its figures are in ``doc/notes/output-load.md``.

.. image:: output_noise.png

``doc/output_noise.png``, the output noise density at ff_hot and 125 C (``signoff sim signoff/saptca.toml noise --corner ff_hot`` at commit d8a5bbd, extracted).

Loop and transfer
-----------------

.. image:: loop_gain.png

``doc/loop_gain.png``, the differential loop gain in the transfer phase by Tian's double injection at the OTA's outputs (``signoff sim signoff/saptca.toml loop --corner tt`` at commit d8a5bbd, extracted, with ``Cl`` and the bench's 2 pF on each output). It crosses unity at 4.47 MHz with 89.3 degrees of phase margin.

The crossover is 3.71 MHz at ss_cold and 5.22 MHz at ff_hot, and 3.23 MHz at ss_cold with the later converter's array, 3.4 pF on each output in place of the bench's 2 pF (``loop_array``, row ``loop_crossover_array``, at least 3 MHz). The transfer phase of 480 ns then holds 9.7 loop time constants, a settling error of 6e-5 against the 0.05 % that the transfer error's budget allocates. Slewing takes no part of it, because the largest current that the loop asks of each side is under half the tail's.

The input common-mode feedback returns the inputs to their reset level within 0.60 mV at the four corners and 1.45 mV at the seven crossings (``icm_residue``), and the inputs' largest excursion in the transfer phase, which the input pair's common-mode room must carry, is 27.3 mV at ss_hot (``icm_peak``). That excursion comes in the first 2 ns of the phase, while ``exn`` follows the excitation through the first finger of its pull-down alone, before the sequencer's ``xfer`` turns on the other three fingers. ``exn``'s first finger takes its edge from ``ph2`` through an enable on ``ready``, because the sequencer's gates put ``xfer`` up to 1.2 ns behind ``ph2`` (``doc/notes/exn-edge.md``). With a 0.1 ns excitation edge, or with the edge half a nanosecond ahead of ``ph2``'s or a nanosecond behind it, the peak exceeds the specification's 30 mV. The transfer bench with only its excitation source changed, run on a copy of commit 61097d4 with every leaf extracted, reads 41.7 to 56.5 mV over the four corners with the fast edge, and 58.6 and 41.4 mV at ss_hot with the early and the late edge. Halving the step moved none of them by more than 0.14 mV (``doc/notes/step-convergence.md``).

The amplifier's auto-zero gate is series-shunt-series. When the reset ends, the gate at ``s`` opens first, a gate ten times its size then parts the far end from ``o``, and a shunt holds the far end at ``vcm`` for the whole transfer, so the 2.7 fF from ``s`` to the far end sees no swing of ``o``. A nand and nor drive keeps the order at every corner, and the order reverses when the reset starts. The gate at ``az`` and ``xri`` together are 0.97 kOhm at ss_cold, and the auto-zero loop keeps 56.4 degrees at ff_hot and 51.3 degrees at the crossing ss, 1.62 V, -40 C with passives low (``doc/notes/icmfb-held-far-end.md``). A grounded shield holds what couples ``s`` to ``o`` in the capacitor leaf and the joins to 0.087 fF.

.. image:: transfer_temperature.png

``doc/transfer_temperature.png``, the magnitude of the transfer error over temperature. The line is the model at tt and 1.8 V at fifteen temperatures (``make tempsweep``, ``doc/tempsweep.csv``), each with its parameters from block benches at that temperature, and the points are the transistor channel at the four corners (extracted, the CI run at commit d8a5bbd). Over the fifteen temperatures the model reads -0.265 to -0.301 %, and 0.069 to 0.107 points below the transistors (the model bench's ``agreement_pp`` in the same sweep), because it takes the OTA's gain at the balanced operating point, while the transistors lose gain at the ends of the swing.

Start-up
--------

The bias settles within 0.47 us of the end of a 10 us supply ramp at every corner (``startup``, extracted, loaded by the core, switches, amplifier, capacitor leaf and loads). In the power-up bench (``powerup``, extracted, the sequencer as the flow's routed netlist of sky130_fd_sc_hd cells) ``rst_n`` rises at 10.25 us, ``preset`` falls at 17.0 us, ``ready`` rises at 19.0 us with no transfer before it, and the first transfer after it lies within 0.14 to 0.35 % of ideal at the four corners, the offset included, with the inputs' common mode within 27.5 mV of its reset level (``powerup_icm_peak``). Its output common mode reads 9.1 to 12.8 mV from ``vcm``, because the excitation keeps running through the held reset (``doc/notes/held-reset-common-mode.md``, which traced it with the earlier input pair and tail, and found the third transfer after ``ready`` back within 2 mV; the bench here reads only the first). The CI run at commit d8a5bbd gives these figures. The routed netlist once read ``ready`` four periods early at ff_hot, which was the default time step stepping over its clock tree (``doc/notes/routed-sequencer-ff-hot.md``).

Real-number model
-----------------

``model/saptca_model.sv`` is a real-number model of the channel for Verilator, which stands in for the transistors in logic simulation around the sequencer.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``rst``
     - in
     - reset phase, the outputs shorted (vod is 0)
   * - ``xfer``
     - in
     - transfer phase
   * - ``preset``
     - in
     - acts as ``rst`` while high
   * - ``dc``
     - in, real
     - sensor imbalance in farads (+0.5e-12 gives about -0.45 V)
   * - ``vod``
     - out, real
     - outp less outn, in volts

During a transfer vod moves towards::

    Vod = -dC * (Vex - dVi) / Cf' / (1 + 1 / (A * beta))
    beta = Cf' / (Cf' + Cs + Ccan + Cp + Cin + Csense + Cdrive)
    Cf' = Cf + (C(inp,outn) + C(inn,outp) - C(inp,outp) - C(inn,outn)) / 2

as a single pole at the differential loop's crossover fc, with the time constant 1/(2 pi fc). Its rate is limited to Itail / (CL + Cf' (1 - beta)), with the whole tail current steered to one side, and it is clipped at the output range. Between the phases vod holds. The parameters are read from the file named by the plusarg ``+params=PATH``, one ``name value`` pair a line in SI units. The model stops with ``$fatal`` when the plusarg, the file or a parameter is missing, or when a line is not a name and a number. Lines that begin with ``#`` are skipped. ``model/saptca_tt.params`` holds the parameters of one run of the model bench at tt, for logic simulation.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``gain``
     - A, the OTA's DC gain at the balanced operating point
     - ``ota_ac``, ``dc_gain_db``
   * - ``cin``
     - Cin, the OTA's input capacitance
     - ``ota_ac``, ``cin_ff``
   * - ``tail_current``
     - Itail
     - ``ota_ac``, ``itail_ua`` (the core's own supply current)
   * - ``output_range``
     - largest Vod, where a cascode's drain reaches its source, 2 min(Y - vcm, vcm - X)
     - ``ota_ac``, ``x_mv`` and ``y_mv``
   * - ``crossover``
     - fc
     - ``loop``, ``loop_ugf_mhz``
   * - ``icm_shift``
     - dVi, signed, the mean of the two runs, which is what the end-point slope sees
     - ``transfer``, ``icm_shift_mean_mv``
   * - ``cf``, ``ccan``, ``cicm_sense``, ``cicm_drive``
     - the kit's MIM capacitors at the corner, 1, 2, 0.15 and 0.6 pF nominal, Cf and Ccan each as the capacitor leaf's two plates
     - ``sw_cap_mim_ca`` and ``sw_cap_mim_dw``, as ``cf_kit`` in ``channel_bench.spice``
   * - ``c_inp_outn``, ``c_inp_outp``, ``c_inn_outp``, ``c_inn_outn``
     - the wiring capacitance from the inputs to the outputs in the OTA and the capacitor leaf
     - the extracted ``saptca_ota`` and ``saptca_caps`` in ``$SIGNOFF_NETLIST``
   * - ``cs``, ``cpad``, ``vex``
     - 2 pF, 3 pF and 0.9 V
     - the transfer bench's sensor, pads and excitation
   * - ``cload``
     - the transfer bench's 2 pF and the on-chip load, 5 pF nominal
     - the bench, and ``cl``, the kit's MIM at the corner as the loads leaf's four plates

The ``model`` bench of ``signoff/saptca.toml`` (``tools/model_bench.py``) runs ``ota_ac``, ``loop`` and ``transfer`` at the run's corner with every leaf extracted (its note names them), writes the parameters, builds the model with its testbench ``model/saptca_model_tb.sv``, and compares the two transfer errors, each the end-point slope at dC of +-0.5 pF against -Vex/Cf of the kit. The testbench drives ``rst``, ``xfer`` and ``preset`` with the transfer bench's phases and reads vod 10 ns before ``xfer`` falls in the first settled period. ``agreement_pp`` is the difference of the signed errors, and the row ``model_agreement`` holds it to 0.25 points. The bench exits non-zero when a simulation, the build or the model fails.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model error
     - Transistor error, extracted
     - agreement_pp
     - Bench time
   * - tt
     - -0.271 %
     - -0.166 %
     - 0.105 pp
     - 492 s
   * - ss_cold
     - -0.246 %
     - -0.110 %
     - 0.136 pp
     - 517 s
   * - ss_hot
     - -0.253 %
     - -0.148 %
     - 0.105 pp
     - 470 s
   * - ff_hot
     - -0.379 %
     - -0.357 %
     - 0.022 pp
     - 502 s

These come from the CI run at commit d8a5bbd, each bench on one thread of an 8-core machine that also ran other simulations beside it, so the bench times are long. The model reads the error 0.02 to 0.14 points more negative than the transistors. It takes dVi, 0.13 to 0.60 mV, from the transfer bench. It takes the OTA's gain at the balanced operating point, while the transistors lose gain as the outputs swing 0.20 to 0.25 V each way, which is not modelled. Its load is the bench's 2 pF and the kit's ``Cl``. The extracted coupling from the inputs to the outputs nets 1.54 fF on Cf, mostly the capacitor leaf's top-plate stubs over their own bottom plates, about 0.15 points, and the model and the transistors carry it alike. Each bench runs ``ota_ac``, ``loop`` and ``transfer`` again at its corner, and its transfer drives ``rst`` and ``xfer`` through the sequencer's kit cells, whose netlists ``tools/model_bench.py`` includes from the kit where a deck instantiates them.

``make tempsweep`` runs the model bench at tt and 1.8 V at fifteen temperatures from -40 to 125 C, as one ``signoff sim`` sweep on every core, and writes the model's error at each to ``doc/tempsweep.csv``, with the failure in place of ``ok`` where a run fails. At commit d8a5bbd it reads -0.265 to -0.301 %, lowest near 70 C, and neighbouring temperatures differ by 0.012 points at most. The sweep took 822 s on six cores, partly beside the end of a CI run, against 38 minutes for the fifteen runs one after another before. The steps of up to 0.08 points that it once showed came from the default time step, which resolved the auto-zero's gate chain out of order in alternate periods (``doc/notes/icmfb-alternation.md``).

With the planted fault ``tests/faults/vbnc_resistor_short.patch``, which draws the resistor under the ``vbnc`` replica a tenth of its length, the OTA's gain falls to 16.5 to 17.2 dB at every corner in the CI run at commit b2a3ad0, which ``dc_gain`` catches. With ``tests/faults/no_startup.patch`` the bias settles only after 6.0 to 30 us. At commit 2daa661, with the narrower input pair, the model bench read -89 % from the model and -54 % from the transistors at tt under it, so ``model_agreement`` fails as well, because a single pole at the 81 kHz crossover that ``loop`` then measures is far from settled when vod is read.

Sequencer
---------

``rtl/saptca_seq.sv`` gates the channel's reset and transfer phases after power-up. It counts ph1 periods from the release of ``rst_n``, holds ``rst`` high and ``xfer`` low for eight of them with ``preset`` high over the first six, and then passes ``ph1`` to ``rst`` and ``ph2`` to ``xfer`` and raises ``ready``. While ``rst_n`` is low, ``rst`` and ``preset`` are high and ``ready`` is low. ``rst_n`` must rise only once the supply is at its final value, because the six preset periods are what covers the bias settling (5 us at most). ``ready`` changes only on a rising edge of ph1, while ph1 is high and ph2 low, so neither gated phase can glitch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ph1``, ``ph2``
     - in
     - the channel's phases, ph1 being the only register clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``rst``
     - out
     - the channel's reset phase, high through the hold, then ph1
   * - ``xfer``
     - out
     - the channel's transfer phase, low through the hold, then ph2
   * - ``preset``
     - out
     - high while ``rst_n`` is low and over the first six periods after it rises
   * - ``ready``
     - out
     - high once the phases are passed

The testbench ``tb/saptca_seq_tb.sv`` runs the sequencer around the real-number model ``model/saptca_model.sv`` in Verilator (``tools/logic_bench.sh``, row ``logic_bench``). It releases ``rst_n`` twice, once during ph2 and once during ph1 after a reset in mid-transfer, and counts the preset and hold periods after each release. It checks every edge of ``rst``, ``xfer`` and ``ready`` against the phases, and reads the model's output 470 ns into each reset and transfer at dC of -0.5, -0.2, 0, +0.3, +0.5, +0.1 and -0.05 pF, where it must lie within 1 % of -dC Vex / Cf or 2 mV, whichever is larger. The model's parameters come from ``model/saptca_tt.params``, the model bench's parameters from one run at tt, unless ``SAPTCA_MODEL_PARAMS`` names another file. The reset test ``tb/saptca_seq_reset_tb.sv`` runs in Icarus (``tools/reset_test.sh``, row ``logic_reset``). It starts the phases and ``rst_n`` unknown, pulls ``rst_n`` low with the phases running, and counts the outputs that are unknown or floating at any phase edge from then on.

``tools/flow.sh`` (``make flow``) takes the sequencer through the stock OpenROAD-flow-scripts flow on sky130hd in ``build/flow``, with the configuration and constraints in ``flow/``, and prints the violations and the worst slack over its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries with a 5 % derate. The constraints give every output 20 ns from the phase edge that moves it, which is the phases' gap. ``rst_n`` is not timed, because after its release only the count's lowest bit has a next value unlike its reset value, so a release on a ph1 edge delays the count by one period at most and a metastable bit has a whole period to settle. The stock flow redefines the clock without its 480 ns high time after global routing, so ``flow/constraints.tcl`` reads the constraints again there, after the clock tree and before the final timing. The flow leaves the sequencer's gate netlist of kit cells in ``build/flow/results/sky130hd/saptca_seq/base/6_final.v``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - outputs unknown after reset
     - 0
     - ``signoff sim signoff/saptca.toml reset_test``
   * - cells of the gate netlist
     - 41, of them 6 flip-flops
     - ``build/flow/.../6_final.v``
   * - routing, antenna, slew, capacitance and fanout violations
     - 0
     - ``signoff sim signoff/saptca.toml flow``
   * - worst setup slack, slow and fast
     - 17.36 and 18.98 ns
     - same run
   * - worst hold slack, slow and fast
     - 1.06 and 0.20 ns
     - same run

The table's figures come from the runs that landed the sequencer. Its RTL and flow have not changed since, and the CI run at commit d8a5bbd reads the same worst figures: no violation, 17.36 ns of setup slack and 0.20 ns of hold slack.

Layout
------

.. image:: saptca_channel.png

``doc/saptca_channel.png``, the drawn channel, 256.23 by 233.80 um (59,907 um2): the capacitor leaf at the lower left and the core to its right, with the inputs joined straight across the gap between them, the switches, the input common-mode feedback amplifier and the bias stacked above the capacitor leaf, and the output loads above the core. ``signoff/saptca_channel.toml`` passes DRC in Magic and KLayout and LVS in netgen, and its transfer with the whole channel extracted flat agrees with the leaves extracted one by one within 0.005 points at tt, ss_cold and ff_hot (CI run at commit d8a5bbd).

Every leaf is drawn by a short Magic Tcl script in ``layout/`` from the kit's device generators, and the procedures that the scripts share (boxes, vias, taps, a generator device placed by its centre, multi-finger units, pins, and Magic's DRC count with the gds write that ends each script) are in ``layout/draw.tcl``, with the single-finger transistors and inverter columns of the switch and amplifier scripts in ``layout/fets.tcl``. ``saptca_core.tcl`` places the OTA and the CMFB and draws only their joins, and ``saptca_channel.tcl`` places the core and the five other leaves and draws only the joins between them. Each leaf is judged alone by a configuration of kind analog (DRC in Magic and KLayout, LVS in netgen, and one row on a bench that holds the leaf alone), and ``signoff/saptca_channel.toml`` judges the assembled channel.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size, um
     - Matching
     - Row on the leaf alone
   * - ``saptca_ota``
     - 75.2 x 106.65
     - tail interdigitated M0a M0b M0b M0a in 4, 12, 12 and 4 fingers, so that M0b carries three quarters of it, the input pair a common-centroid row M1 M2 M2 M1, cascodes and loads interdigitated the same way, a one-finger dummy of the row's size at each end of every row, each row in its own ring of taps
     - with the CMFB in ``saptca_core.toml``
   * - ``saptca_cmfb``
     - 25.85 x 36.0
     - the four capacitors one column of equal plates with the sense pair in the middle, the switches a mirror-symmetric array
     - with the OTA in ``saptca_core.toml``
   * - ``saptca_caps``
     - 128.93 x 58.22
     - two rows ``Ccn1 Cfn1 Cfp1 Ccp1`` over ``Ccp2 Cfp2 Cfn2 Ccn2``, so that the Cf pair and the Ccan pair share one centroid, the drive and sense pairs one plate above and one below the input channel, a ring of dummy plates on vss round it all, the inputs on metal4 between vss shields over a vss metal3 plane, crossed once at the axis, bottom plates on the outputs, ``exn`` and ``o``
     - ``cf_pair_mismatch``, Cf pair from the currents at 1 MHz
   * - ``saptca_bias``
     - 126.0 x 104.0
     - the mirror units in one row with dummies, ``xr1`` the middle stripe of three with the outer two on vss, each replica in a group with the device it copies, in the same orientation
     - ``bias_leaf_settle``, settling after a 10 us ramp with the channel's gate loads
   * - ``saptca_switches``
     - 70.0 x 24.0
     - the input reset gates mirrored about the cell's axis with the output short on it and the preset gates mirrored outside them, the ``exn`` driver on the west flank (its first finger on ``ph2`` beside its enable on ``ready``) and the phase buffers on the east
     - ``switch_leaf_resistance``, worst on-resistance from 0.5 to 1.2 V
   * - ``saptca_icmfb``
     - 105.55 x 23.0
     - the input pair interdigitated ``xa1a xa2a xa2b xa1b`` between dummies, the mirror and the bias units each in a row with end dummies, the auto-zero gate at ``s`` beside its dummy, the gate at ``az`` in ten fingers, the shunt and their drive on the west, the zero resistor folded under the Miller capacitor
     - ``icmfb_leaf_phase_margin``, auto-zero loop at unity gain
   * - ``saptca_loads``
     - 104.46 x 71.2
     - the two loads in a cross-quad of eight 21.2 by 29.1 um plates, ``outp`` upper west and lower east, in a ring of dummy plates on vss, the tracks crossed once at the axis
     - ``load_pair_mismatch``, the two loads from the currents at 1 MHz

Every MIM plate of the capacitor leaf keeps only a 1.5 um stub of the generator's narrowest top contact, because Magic counts metal4 over the bottom plate as wiring between the plate's own terminals (note "MIM top-plate contact in the extraction"). Cf and Ccan are each two plates, so that each pair can share a centroid.

In the channel the capacitor leaf's input pins face the OTA's across a 12 um gap at the same heights, so the two input nets are straight metal2 lines of equal length with nothing beside them. Both inputs also turn north in a strip along the capacitor leaf's west edge to the switches' reset gates, and reach the channel's own input pins on the south edge in the gap. The outputs, the CMFB's phases and ``vcm`` cross over the OTA in one metal4 bundle at 59 to 68 um, above its cascode rows and clear of its input rows, with a vss line between the outputs and the phases. The bias lines come down the gap to the OTA's west pins on metal3, ``vbn`` goes down the core's own gap to its riser, and no clock, ``exn`` or excitation line runs beside an input. The output loads stand above the core, and their joins come down the core's east side on metal3 to the output lines. The input common-mode feedback's ``o`` crosses its ``s`` once, on metal4 over a ``vss`` metal3 plate that covers the whole ``s`` line (note "On-chip output loads"). Two joins failed LVS in the first drawing (note "Joins of the drawn channel").

The channel's own estimated loads for the joins stand in ``benches/channel_joins.spice``: each net's capacitance in the flat extraction of the drawn channel less the leaves' own extractions, plus the 0.03 fF from ``sense`` to ``icmo``, which the input common-mode feedback feeds straight back. The benches of ``signoff/saptca.toml`` add them to the leaves extracted one by one, and the flat channel's bench (``benches/transfer_flat.sp``) sets them to zero.

The figures below come from the CI run at commit d8a5bbd and from ``signoff extract`` of each configuration at that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - channel area
     - 256.23 by 233.80 um, 59,907 um2
     - ``signoff/saptca_channel.toml``
   * - leaf areas
     - core 11,204, capacitor leaf 7,506, bias 13,104, switches 1,680, amplifier 2,428, loads 7,406 um2
     - each leaf's configuration
   * - wiring capacitance
     - channel 3289 fF, core 1098 fF, capacitor leaf 330 fF, bias 931 fF, switches 222 fF, amplifier 327 fF, loads 196 fF
     - ``wiring_fF`` of each configuration
   * - added by the channel's joins
     - 60.0 fF on outp, 49.4 fF on outn, 6.5 and 6.6 fF on the inputs, 26.8 fF on ``vbn``, 33 fF on each CMFB phase
     - flat channel less the leaves, ``benches/channel_joins.spice``
   * - Cf pair, extracted, at tt
     - 999.7 fF each against 998.2 fF on the schematic
     - ``caps_ratio``
   * - inputs to the wrong output, capacitor leaf
     - 0.007 fF each
     - ``caps_ratio``
   * - ``s`` to ``o``, and ``s`` to the auto-zero gate's far end
     - 0.11 fF, and 2.7 fF to a far end that the shunt holds at ``vcm`` in the transfer
     - ``build/extracted/saptca_channel.spice``

``signoff/saptca_core.toml`` judges the assembled core and holds the planted layout fault ``tests/faults/ota_input_gate.patch``, which puts one unit of M1 on the ``inn`` track and is caught by LVS. ``signoff/saptca_caps.toml`` holds ``tests/faults/caps_half_open.patch``, which leaves one half plate of Cfp off ``inp`` and is caught by the capacitor leaf's LVS.

.. image:: saptca_core.png

``doc/saptca_core.png``, the drawn core (105.05 by 106.65 um): the OTA on the left and the CMFB on the right. ``signoff/saptca_core.toml`` passes DRC and LVS, and the extracted core's open-loop gain is 75.0 dB at tt, 74.4 dB at ss_cold and 73.6 dB at ff_hot.