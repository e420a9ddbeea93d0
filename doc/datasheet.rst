Saptca charge amplifier
=======================

Saptca converts the charge of a differential capacitive pressure or acceleration sensor into a differential voltage. It is built at transistor level in SKY130 on one 1.8 V rail. The sensor's common plate is driven by the excitation, its two stators sit on the inputs of a telescopic cascode OTA with 1 pF feedback capacitors, and two 2 pF cancellation capacitors driven by the inverted excitation remove the sensor's nominal charge. After each transfer

    Vod = -dC * (Vex - dVi) / Cf * 1 / (1 + 1 / (A * beta))

where dC is the imbalance of the sensor's arms, Vex the 0.9 V excitation, Cf the feedback capacitor, A the OTA's gain, beta the feedback factor of the transfer phase and dVi the inputs' common-mode shift. An auto-zeroed input common-mode feedback holds dVi under 1 mV, so the gain error that the cancellation capacitors' tolerance would leave is removed. The OTA's PMOS loads are high-swing cascode current sources sized for gm7/gm1 near 0.7, and its output common mode is held by a switched-capacitor CMFB.

A sequencer holds the channel in reset for eight clock periods after ``rst_n`` rises, presets the CMFB over the first six, and then passes the phases through.

Figures are marked by their source: *extracted* figures come from ``signoff run signoff/saptca.toml`` in CI, with the OTA and the CMFB simulated from their extracted layouts (capacitance only) and the bias, switches and input common-mode feedback from their schematics, *schematic* figures from ``signoff/saptca_schematic.toml`` or a named ``signoff sim ... --schematic`` run, and *model* figures from the real-number model. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C, low).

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
     - 0.341 mA at tt (extracted)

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
     - 0.23 %
     - 0.47 %, ff_hot
     - extracted
   * - Transfer error, eight mismatch samples at tt
     - at most 1.0 %
     - 0.13 to 0.23 %
     - 0.23 %
     - extracted
   * - Input common-mode shift in transfer
     - at most 30 mV
     - 0.04 mV
     - 0.85 mV, ff_hot
     - extracted
   * - Supply current
     - at most 0.40 mA
     - 0.341 mA
     -
     - extracted
   * - OTA DC gain
     - at least 64 dB
     - 73.7 dB
     - 72.0 dB, ff_hot
     - extracted
   * - Differential-loop phase margin
     - at least 60 deg
     - 88.5 deg
     - 88.5 deg, tt
     - extracted
   * - Common-mode loop phase margin
     - at least 60 deg
     - 84.1 deg
     - 76.4 deg, ss_cold
     - extracted
   * - Output noise, 100 Hz to 100 MHz at 125 C, estimate from ``.noise``
     - at most 400 uV rms
     - 324.3 uV
     - 347.6 uV, ff_hot
     - extracted
   * - Bias settling after a 10 us supply ramp
     - at most 5 us
     - 0 us
     - 0.52 us, ss_cold
     - extracted
   * - Untrimmed output offset, sigma of 30 samples at tt
     - at most 8 mV (project)
     - 6.18 mV
     -
     - extracted
   * - First transfer after ``ready``, dC of +0.5 pF
     - at most 1 % (project)
     - 0.26 %
     - 0.42 %, ss_cold
     - extracted, sequencer synthesised to kit cells
   * - Model against transistors
     - at most 0.25 points
     - 0.04
     - 0.13, ff_hot
     - model and extracted

Each row, its runs and the review case that it closes are in ``doc/design_review.rst``, and the full set of rows is in the README.

OTA
---

Each measured entry stands beside its hand formula. The formulas take the operating point's own small-signal values from ``ota_op`` (``signoff run signoff/saptca_schematic.toml``, schematic), and the measured entries come from the OTA's own benches in ``signoff/saptca.toml`` (extracted), both at tt and ff_hot. The OTA is loaded as in the transfer phase: 2 pF on each output, ``Cf`` into the input network and the CMFB's sense capacitors, about CL = 3.1 pF in all.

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
     - 73.7 dB
     - 73.7 dB
     - 72.0 dB
     - 72.0 dB
   * - unity-gain frequency
     - gm1 / (2 pi CL)
     - 116.6 MHz
     - 102.8 MHz
     - 133.9 MHz
     - 121.9 MHz
   * - non-dominant pole
     - (gm3 + gmb3) / (2 pi Cx)
     - 420 MHz
     - 259 MHz
     - 498 MHz
     - 301 MHz
   * - input noise, white
     - sqrt(16 kT / (3 gm1) (1 + gm7/gm1))
     -
     -
     - 4.3 nV/rtHz
     - 7.1 nV/rtHz
   * - input offset sigma
     - sqrt(2) sqrt(AVTn^2 / (W1 L1) + (gm7/gm1)^2 AVTp^2 / (W7 L7))
     - 0.64 mV
     - 0.67 mV
     -
     -
   * - slew rate, differential
     - Itail / CL
     - 73.5 V/us
     - 62.2 V/us
     - 108.8 V/us
     - 92.2 V/us
   * - input common-mode range
     - VGS1 + Vdsat0 to VX + VGS1 - Vdsat1
     - 0.79 to 0.95 V
     - 0.65 to 0.93 V
     - 0.80 to 0.99 V
     - 0.62 to 0.96 V
   * - output range
     - VX + Vdsat3 to VY - Vdsat5
     - 0.43 to 1.50 V
     - 0.53 to 1.28 V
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
     - 2272 uS, 80.8 uS
     - 2608 uS, 90.0 uS
   * - gm3, gmb3, gds3
     - 2114 uS, 419 uS, 12.7 uS
     - 2405 uS, 457 uS, 18.3 uS
   * - gm5, gmb5, gds5
     - 1685 uS, 409 uS, 5.09 uS
     - 1886 uS, 468 uS, 7.06 uS
   * - gm7, gds7, gm7/gm1
     - 1578 uS, 26.9 uS, 0.69
     - 1758 uS, 26.6 uS, 0.67
   * - Cx (gate of M3, junctions and gate-drain of M1), plus 52 fF of extracted wiring
     - 750 fF + 52 fF
     - 717 fF + 52 fF
   * - Itail
     - 228 uA
     - 337 uA
   * - VX, VY, tail
     - 344, 1602, 196 mV
     - 453, 1711, 260 mV
   * - VGS1, Vdsat1, Vdsat0, Vdsat3, Vdsat5
     - 679, 69, 107, 89, 104 mV
     - 642, 102, 155, 132, 144 mV

The gain formula meets the measurement within 0.1 dB. The unity-gain frequency reads 12 % below gm1 / (2 pi CL) because CL also carries the OTA's own drain junctions and wiring. The non-dominant pole is measured as the frequency where the open-loop phase reaches -135 degrees (``ota_ac`` ``pole2_mhz``). It lies below gm3/Cx because the PMOS cascode node Y adds a pole near gm5/Cy (149 MHz at tt with Cy = 1.69 pF) with a zero close beside it, which still takes some phase.

The input noise is read from the ``.noise`` run at ff_hot and 125 C (``noise``, extracted) at 30 MHz, where the flicker noise has fallen below 1 nV/rtHz. It lies 1.6 times above the formula, which counts only the input pair and the loads' channel noise with the long-channel factor of 2/3. The input pair carries 82 % of the output noise power over the band (``noise_pair``, schematic).

The offset's measured entry is the output offset's sigma over 30 fixed-seed samples (``offset``, extracted, 6.18 mV) divided by the noise gain of 9.25. A run of 300 samples (``signoff sim signoff/saptca.toml offset --corner tt --samples 300``, extracted) reads 6.93 mV, or 0.75 mV at the input. The formula takes the kit's threshold-matching constants, AVTn = 3.356 mV um and AVTp = 5.856 mV um for one device, with W1 L1 = 75 um2 and W7 L7 = 300 um2 (``doc/notes/offset-samples.md``).

The slew rate is read from ``ota_slew`` (extracted), a 200 mV differential step into the open-loop OTA, as the steepest differential slope while both outputs are within 0.6 to 1.2 V. Itail is the core's own supply current in ``ota_ac``.

The common-mode ranges are read from ``ota_range`` (extracted) as the span over which the DC gain stays above half its value at the reset level. For the input, the inputs are moved together from ``vicm``. For the output, a differential input drives the outputs apart, so the measured range is set by whichever side reaches its edge first, the low one. The formulas give the points where the tail, M1, M3 and M5 each reach the edge of saturation. The OTA's gain falls by half before M1 leaves saturation and after the tail does, which the measured input range shows. At ff_hot the outputs of a full-scale transfer (0.65 to 1.15 V with ``Cf`` at its low corner) reach the measured output range, which is where the transfer error of 0.47 % comes from.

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
     - 324.3 uV rms
     - 347.6 uV rms
   * - sampled reset noise, sqrt(2 kT Ctot) / Cf, with Ctot = 9.25 pF
     - 319 uV rms
     - 319 uV rms
   * - root-sum-square of the two
     - 455 uV rms
     - 472 uV rms

All three are estimates. The specification's limit of 400 uV rms is held by the ``.noise`` estimate. The sampled reset noise is calculated by hand from the capacitance that the inputs carry when the reset opens, and is differential (225 uV rms on each output).

.. image:: output_noise.png

``doc/output_noise.png``, the output noise density at ff_hot and 125 C (``signoff sim signoff/saptca.toml noise --corner ff_hot``, extracted).

Loop and transfer
-----------------

.. image:: loop_gain.png

``doc/loop_gain.png``, the differential loop gain in the transfer phase by Tian's double injection at the OTA's outputs (``signoff sim signoff/saptca.toml loop --corner tt``, extracted). It crosses unity at 11.0 MHz with 88.5 degrees of phase margin.

.. image:: transfer_temperature.png

``doc/transfer_temperature.png``, the magnitude of the transfer error over temperature. The line is the model at tt and 1.8 V at fifteen temperatures (``make tempsweep``, ``doc/tempsweep.csv``), each with its parameters from block benches at that temperature, and the points are the transistor channel at the four corners (extracted, ``signoff sim signoff/saptca.toml transfer --corner tt,ss_cold,ss_hot,ff_hot --samples 0`` at commit 7e04363). The model reads 0.04 to 0.07 points below the transistors at tt over the fifteen temperatures, and 0.12 points at ff_hot, because it takes the OTA's gain at the balanced operating point, while the transistors lose gain at the ends of the swing.

Start-up
--------

The bias settles within 0.52 us of the end of a 10 us supply ramp at every corner (``startup``, extracted core as load). In the power-up bench (``powerup``, extracted, the sequencer synthesised by Yosys into sky130_fd_sc_hd cells) ``rst_n`` rises at 10.25 us, ``preset`` falls at 17.0 us, ``ready`` rises at 19.0 us with no transfer before it, and the first transfer after it lies within 0.24 to 0.42 % of ideal at the four corners. Its output common mode reads 9.8 to 13.8 mV from ``vcm``, because the excitation keeps running through the held reset, and the third transfer after ``ready`` is back within 2 mV (``doc/notes/held-reset-common-mode.md``). With the flow's routed netlist in place of the synthesis, ``ready`` rises four periods early at ff_hot, because the counter's flops miscount there. That case is open.

Layout
------

.. image:: saptca_core.png

``doc/saptca_core.png``, the drawn core (100.9 by 106.7 um): the OTA on the left with its rows from the ground rail up (tail, common-centroid input pair with dummies, NMOS cascodes, PMOS cascodes, loads), and the CMFB on the right. ``signoff/saptca_core.toml`` passes DRC in Magic and KLayout and LVS in netgen, and the extracted core's open-loop gain is 73.6 dB at tt, 73.2 dB at ss_cold and 72.0 dB at ff_hot.
