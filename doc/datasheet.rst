Saptca charge amplifier
=======================

Saptca converts the charge of a differential capacitive pressure or acceleration sensor into a differential voltage. It is built at transistor level in SKY130 on one 1.8 V rail. The sensor's common plate is driven by the excitation, its two stators sit on the inputs of a telescopic cascode OTA with 1 pF feedback capacitors, and two 2 pF cancellation capacitors driven by the inverted excitation remove the sensor's nominal charge. After each transfer

    Vod = -dC * (Vex - dVi) / Cf * 1 / (1 + 1 / (A * beta))

where dC is the imbalance of the sensor's arms, Vex the 0.9 V excitation, Cf the feedback capacitor, A the OTA's gain, beta the feedback factor of the transfer phase and dVi the inputs' common-mode shift. An auto-zeroed input common-mode feedback holds dVi to 0.5 mV at tt and to 3.7 to 4.5 mV at the capacitor corners, where it removes most of the gain error that the cancellation capacitors' tolerance would leave. The OTA's PMOS loads are high-swing cascode current sources sized for gm7/gm1 near 0.65, and its output common mode is held by a switched-capacitor CMFB.

A sequencer holds the channel in reset for eight clock periods after ``rst_n`` rises, presets the CMFB over the first six, and then passes the phases through.

Figures are marked by their source: *extracted* figures come from ``signoff run signoff/saptca.toml`` in the CI run at commit b2a3ad0, with every leaf (OTA, CMFB, bias, switches, input common-mode feedback amplifier and capacitor leaf) simulated from its extracted layout (capacitance only) and the channel's joins as estimated loads from the flat extraction, unless a section names an earlier run, *schematic* figures from ``signoff/saptca_schematic.toml`` or a named ``signoff sim ... --schematic`` run, and *model* figures from the real-number model. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C, low).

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
     - differential output, 0.9 V common mode, 2 pF load each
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
     - 0 to 0.9 V through 1 kOhm, rising with ``ph2`` and falling with ``ph1``
   * - clock
     - 1 MHz, two phases with 1 ns edges
   * - load
     - 2 pF on each output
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
     - 0.16 %
     - 0.87 %, ff_hot
     - extracted
   * - Transfer error, eight mismatch samples at tt
     - at most 1.0 %
     - 0.10 to 0.24 %
     - 0.24 %
     - extracted
   * - Input common-mode shift in transfer
     - at most 30 mV
     - 0.52 mV
     - 4.50 mV, ff_hot
     - extracted
   * - Input common-mode peak in transfer
     - at most 30 mV (project)
     - 12.4 mV
     - 21.7 mV, ff_hot
     - extracted
   * - Supply current
     - at most 0.40 mA
     - 0.339 mA
     -
     - extracted
   * - OTA DC gain
     - at least 64 dB, stretch 72 dB
     - 75.1 dB
     - 73.6 dB, ff_hot
     - extracted
   * - Differential-loop phase margin
     - at least 60 deg
     - 88.1 deg
     - 88.1 deg, tt
     - extracted
   * - Common-mode loop phase margin
     - at least 60 deg
     - 83.1 deg
     - 75.3 deg, ss_cold
     - extracted
   * - Output noise, 100 Hz to 100 MHz at 125 C, estimate from ``.noise``
     - at most 400 uV rms, stretch 250 uV rms
     - 293.0 uV
     - 314.4 uV, ff_hot (stretch missed)
     - extracted
   * - Output noise as above, on the schematic
     - at most 400 uV rms
     - 296.5 uV
     - 318.1 uV, ff_hot
     - schematic (``signoff/saptca_schematic.toml``)
   * - Bias settling after a 10 us supply ramp
     - at most 5 us
     - 0 us
     - 0.40 us, ss_cold
     - extracted
   * - Output common mode after preset, settled
     - within 10 mV (project)
     - 0.3 mV
     - 1.7 mV, ss_hot
     - extracted
   * - Untrimmed output offset, sigma of 30 samples at tt
     - at most 8 mV (project)
     - 6.00 mV
     -
     - extracted
   * - First transfer after ``ready``, dC of +0.5 pF
     - at most 1 % (project)
     - 0.11 %
     - 0.71 %, ff_hot
     - extracted, sequencer as the flow's routed kit cells
   * - Model against transistors
     - at most 0.25 points
     - 0.11
     - 0.11, ss_cold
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

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Estimate, at 125 C
     - tt
     - ff_hot
   * - ``.noise``, 100 Hz to 100 MHz (``noise``, extracted)
     - 294.2 uV rms
     - 314.8 uV rms
   * - sampled reset noise, sqrt(2 kT Ctot) / Cf, with Ctot = 9.73 pF
     - 327 uV rms
     - 327 uV rms
   * - root-sum-square of the two
     - 440 uV rms
     - 454 uV rms

All three are estimates. The specification's limit of 400 uV rms is held by the ``.noise`` estimate, and its stretch value of 250 uV rms is missed by 44.8 uV at ff_hot. The input pair's flicker noise gives about 170 uV of the ``.noise`` estimate at ff_hot and the thermal noise of the pair and the loads about 264 uV, which a larger load cannot lower within the transfer's settling budget (``doc/notes/noise-stretch.md``). The sampled reset noise is calculated by hand from the capacitance that the inputs carry when the reset opens, and is differential (231 uV rms on each output).

.. image:: output_noise.png

``doc/output_noise.png``, the output noise density at ff_hot and 125 C (``signoff sim signoff/saptca.toml noise --corner ff_hot`` at commit f912cf5, extracted).

Loop and transfer
-----------------

.. image:: loop_gain.png

``doc/loop_gain.png``, the differential loop gain in the transfer phase by Tian's double injection at the OTA's outputs (``signoff sim signoff/saptca.toml loop --corner tt`` at commit f912cf5, extracted). It crosses unity at 11.3 MHz with 88.0 degrees of phase margin.

.. image:: transfer_temperature.png

``doc/transfer_temperature.png``, the magnitude of the transfer error over temperature. The line is the model at tt and 1.8 V at fifteen temperatures (``make tempsweep``, ``doc/tempsweep.csv``), each with its parameters from block benches at that temperature, and the points are the transistor channel at the four corners (extracted, the CI run at commit f912cf5). Over the fifteen temperatures the model reads 0.06 to 0.10 points below the transistors at tt (the model bench's ``agreement_pp`` in each run of ``make tempsweep``), and 0.16 points at ff_hot, because it takes the OTA's gain at the balanced operating point, while the transistors lose gain at the ends of the swing.

Start-up
--------

The bias settles within 0.40 us of the end of a 10 us supply ramp at every corner (``startup``, extracted, loaded by the core, switches, amplifier and capacitor leaf). In the power-up bench (``powerup``, extracted, the sequencer as the flow's routed netlist of sky130_fd_sc_hd cells) ``rst_n`` rises at 10.25 us, ``preset`` falls at 17.0 us, ``ready`` rises at 19.0 us with no transfer before it, and the first transfer after it lies within 0.02 to 0.71 % of ideal at the four corners, the offset included. Its output common mode reads several mV from ``vcm`` (7.6 to 10.4 mV in the CI run at commit f912cf5), because the excitation keeps running through the held reset, and the third transfer after ``ready`` is back within 2 mV (``doc/notes/held-reset-common-mode.md``, with the earlier input pair). The routed netlist once read ``ready`` four periods early at ff_hot, which was the default time step stepping over its clock tree (``doc/notes/routed-sequencer-ff-hot.md``).

Layout
------

.. image:: saptca_channel.png

``doc/saptca_channel.png``, the drawn channel, 256.23 by 233.80 um (59,907 um2): the capacitor leaf at the lower left and the core to its right, with the inputs joined straight across the gap between them, and the switches, the input common-mode feedback amplifier and the bias stacked above the capacitor leaf. ``signoff/saptca_channel.toml`` passes DRC in Magic and KLayout and LVS in netgen, and its transfer with the whole channel extracted flat agrees with the leaves extracted one by one within 0.004 points at tt, ss_cold and ff_hot (CI run at commit b2a3ad0).

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Leaf
     - Area
     - Matching
   * - core (OTA and CMFB)
     - 11,204 um2
     - OTA rows from the ground rail up (tail, common-centroid input pair, NMOS cascodes, PMOS cascodes, loads), each interdigitated with a dummy at both ends, the CMFB's capacitors one column of equal plates and its switches mirror-symmetric
   * - ``saptca_caps``
     - 7,506 um2
     - Cf and Ccan pairs common-centroid in two rows about one input channel, a ring of dummy plates, inputs on metal4 between vss shields, bottom plates on the outputs, ``exn`` and ``o``
   * - ``saptca_bias``
     - 13,104 um2
     - mirror units in one row with end dummies, the beta multiplier's resistor between two dummy stripes on vss, each replica beside the device it copies
   * - ``saptca_switches``
     - 1,680 um2
     - input reset gates mirrored about the cell's axis with the output short on it, the ``exn`` driver and the phase buffers on the flanks
   * - ``saptca_icmfb``
     - 1,804 um2
     - input pair interdigitated between dummies, the auto-zero gate beside its dummy, the zero resistor under the Miller capacitor

.. image:: saptca_core.png

``doc/saptca_core.png``, the drawn core (105.05 by 106.65 um): the OTA on the left and the CMFB on the right. ``signoff/saptca_core.toml`` passes DRC and LVS, and the extracted core's open-loop gain is 75.0 dB at tt, 74.4 dB at ss_cold and 73.6 dB at ff_hot.