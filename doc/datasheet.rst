gerstrip datasheet
==================

gerstrip is one readout channel for a silicon strip of an industrial X-ray line-scan sensor, a hard
macro in SKY130 with 1.8 V devices. Each strip is bonded to its own channel, which answers a hit of a
few femtocoulombs with one CMOS pulse on ``out``.

A transimpedance preamplifier (RF 40 kOhm with Cf 250 fF, 10 ns) takes the strip's charge. A
CR-RC2 shaper of two integrators follows, each with an input T-network of MOS capacitors, and a
baseline holder keeps the shaper output ``sh2`` at the level ``vbl``. A continuous-time
discriminator compares ``sh2`` with a threshold that hangs from ``vth``, a follower of ``vbl``, so
neither a trim code nor ``ithr`` moves the held baseline. ``ithr`` sets the threshold at trim code 8,
a 4-bit trim DAC adds or takes away up to eight of its units about that code, and the bias cell
makes every gate voltage from two input currents.

The strip collects holes, so a hit is positive charge into ``in``. The preamplifier and both
integrators invert, so ``sh2`` falls from its baseline, and ``out`` is high while ``sh2`` is below
the threshold. While ``out`` is high the threshold drops to 60 % of itself, which gives a hysteresis
that tracks the threshold at every code.

Crosstalk into the two neighbouring strips, which couple to the hit strip through 7 pF each, sets
the design. It depends on the preamplifier's input impedance in the signal band. The input device
therefore carries 825 uA, and most of that current comes from an injector that leaves the cascode
branch light and fast.

Every block is drawn, and the channel is a macro 100 um wide that abuts its neighbours on both long
edges, where they share the ``vdd`` and ``vss`` rails. The strip is bonded to ``in`` at one end, and
``out``, the trim code, ``cal``, ``iref`` and ``ithr`` leave at the other.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Pin
     - Kind
     - Level
   * - ``in``
     - analog input
     - strip, positive charge, 1 pF to ``vss`` inside
   * - ``cal``
     - analog input
     - voltage step into 100 fF, 10 mV per fC
   * - ``out``
     - CMOS output
     - high while the shaper is past the threshold
   * - ``trim3`` to ``trim0``
     - CMOS inputs
     - static trim code, 0 to 15, code 8 adds nothing and a higher code raises the threshold
   * - ``iref``
     - current input
     - 10 uA into a diode-connected NMOS
   * - ``ithr``
     - current input
     - global threshold current, 2.0 uA for 1.0 fC at code 8, 0 to 10.6 uA for about 0.1 to 4.2 fC
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

The channel is specified from 1.62 to 1.98 V and from -40 to 105 C, with a sensor of 4 pF to the
backplane and 7 pF to each neighbour, and with 20 fF on ``out``. Every row is held at the corners of
the specification. Two further corners of the project cross the passives against the transistors,
because the shaper's poles follow the resistors and the gate oxide while its amplifiers follow the
transistors.

.. include:: datasheet/rows.rst
   :start-after: .. section conditions
   :end-before: .. section areas

Using the channel
-----------------

Bias and threshold
   Drive ``iref`` with 10 uA and ``ithr`` with 2.0 uA for a threshold of 1.0 fC. The bias cell
   mirrors both currents and filters every line that it sends to an amplifier below 100 kHz.
   ``ithr`` is global, so it moves the threshold of every channel that it feeds. At code 8 the
   threshold follows ``ithr`` alone, from 0.13 fC with no current to 4.19 fC at 10.6 uA
   (tt, 27 C).

Trim code
   ``trim3`` to ``trim0`` are static. The DAC holds eight fixed units against the code's units, so
   code 8 adds nothing, code 0 takes eight units from the threshold current and code 15 adds seven.
   The threshold rises with the code. The DAC has its own sink reference, and a code step moves the
   held baseline by less than the limit of row ``vbl_step``.

Calibration
   A voltage step on ``cal`` injects 100 fF times the step into ``in`` (10 mV per fC). A rising step
   gives a hit of the sensor's polarity. The falling edge injects the opposite charge, which sends
   ``sh2`` up for about 50 ns and gives no pulse.

Power-up
   At power-up the baseline holder pushes its integrating node up with a boost pair, which a timer
   turns off some tens of microseconds after the supply starts to rise. Wait for the baseline to
   settle (row ``startup_settling``) before you trim or take data.

Trim procedure
   The tester trims each channel once at 27 C. It scans the charge on ``cal`` at codes 4, 8 and 15,
   counts the pulses on ``out``, fits an error function to each S-curve, and takes the code whose
   fitted 50 % point is nearest 1.0 fC from the line through the 50 % points. A last scan at the
   chosen code confirms it. At code 4 the threshold is close to the noise, so noise alone fires in
   part of the injections and that scan gives no 50 % point for some channels. Those channels are
   trimmed from codes 8 and 15. ``python3 -m gerstrip.trimprocedure`` runs this procedure on noisy
   model channels.

Results
-------

Each configuration in ``signoff/`` is signed off by its own run of ``signoff run``, and the tables
below name the run and its verdict. The column "View" says what was simulated:

extracted
   The channel benches simulate every block from its netlist extracted by Magic, with the wiring
   between the blocks as capacitance taken from the macro's extraction. In a block's own
   configuration, that block is extracted and the blocks around it are schematics. In
   ``signoff/gerstrip_channel.toml`` three abutted channels are extracted whole, with the wiring
   between blocks and between neighbours.

schematic
   A bench that contains no drawn block (the MOS capacitor's C-V run and the check of the loop
   probe).

model
   The Python model of the channel, fitted to the extracted channel at each corner by the ``model``
   bench. "Model against extracted" compares the model's crosstalk with a transistor run of the
   same three strips.

A status of "missed (stretch)" marks a stretch goal, which gates nothing. "Reported" rows have no
limit.

.. include:: datasheet/rows.rst
   :start-after: .. section results
   :end-before: .. section model

The model's fitted parameters are tabulated below.

.. include:: datasheet/rows.rst
   :start-after: .. section model
   :end-before: .. section conditions

Area
----

Every area is a drawn area as signoff measures it, the box of the cell. The device area beside it is
summed from the block's schematic (W times L times fingers and multiplier for transistors, W times L
for MIM capacitors, and W times L plus both heads for poly resistors), and the "Devices" column
gives its share of the drawn area. The macro places the seven blocks in one column between the
shared rails, the shields and the side channels that carry the wiring.

.. include:: datasheet/rows.rst
   :start-after: .. section areas
   :end-before: .. section trim

.. figure:: gerstrip_channel.png
   :width: 160

   Layout of ``gerstrip_channel``, 100 um wide, rendered by ``make pictures`` from
   ``layout/gerstrip_channel.py``. The bond end with ``in`` is at the bottom.

.. figure:: gerstrip_array3.png
   :width: 480

   Layout of ``gerstrip_array3``, three channels abutted, the middle one mirrored.

.. figure:: gerstrip_preamp.png
   :width: 480

   Layout of ``gerstrip_preamp``, rendered by ``make pictures`` from ``layout/gerstrip_preamp.py``.

.. figure:: gerstrip_integrator1.png
   :width: 480

   Layout of ``gerstrip_integrator1``, rendered by ``make pictures`` from
   ``layout/gerstrip_integrator1.py``.

.. figure:: gerstrip_baseline.png
   :width: 480

   Layout of ``gerstrip_baseline``, rendered by ``make pictures`` from
   ``layout/gerstrip_baseline.py``.

.. figure:: gerstrip_integrator2.png
   :width: 480

   Layout of ``gerstrip_integrator2``, rendered by ``make pictures`` from
   ``layout/gerstrip_integrator2.py``.

.. figure:: gerstrip_discriminator.png
   :width: 480

   Layout of ``gerstrip_discriminator``, rendered by ``make pictures`` from
   ``layout/gerstrip_discriminator.py``.

.. figure:: gerstrip_trimdac.png
   :width: 480

   Layout of ``gerstrip_trimdac``, rendered by ``make pictures`` from ``layout/gerstrip_trimdac.py``.

.. figure:: gerstrip_bias.png
   :width: 480

   Layout of ``gerstrip_bias``, rendered by ``make pictures`` from ``layout/gerstrip_bias.py``.

Curves
------

Every plot below is generated by ``make datasheet`` from ``signoff run signoff/gerstrip.toml``
(the run and commit are named under the results) or from the trim procedure on the model, as listed
here.

.. include:: datasheet/rows.rst
   :start-after: .. section plots
   :end-before: .. section end

.. figure:: datasheet/pulses.png

   Hit and neighbour pulses for a hit into the middle of three strips at every corner, bench
   ``xtalk`` on the extracted channels (solid), with the model's pulses for the same charge from bench
   ``model`` (dashed), ``signoff run signoff/gerstrip.toml``. Each trace is ``sh2`` less its level
   before the hit. The lower panel shows the neighbour with the larger excursion.

.. figure:: datasheet/zin.png

   Magnitude of the preamplifier's input impedance at every corner, bench ``model`` of
   ``signoff run signoff/gerstrip.toml``: the extracted channel, computed from its open-loop run (solid),
   and the fitted model (dashed). The model is fitted in the shaded band, which carries the crosstalk.
   Above about 200 MHz the amplifier's further poles make the transistors' curve peak, which the
   one-pole model does not follow. There the 18 pF of the sensor (about 30 Ohm at 300 MHz) sets the
   input node.

.. figure:: datasheet/noise.png

   The five largest shares of the output noise power at the two noise corners, bench ``noise`` of
   ``signoff run signoff/gerstrip.toml`` on the extracted channels. The ENC in each title is the row
   ``enc`` or ``enc_stretch`` of the same run. Each bar is a schematic device of ``cells/``, its
   extracted fingers and segments found by their nets and summed.

.. figure:: datasheet/linearity.png

   Peak of ``sh2`` below its baseline against the injected charge at the linearity corner, with the
   least-squares line through zero and the deviation from it, bench ``linearity`` of
   ``signoff run signoff/gerstrip.toml`` on the extracted channel.

Trim on the model
-----------------

The trim procedure runs on 1000 model channels with seed 1. The channels are drawn with the mean and
spread of the offset and code slope of the 30 mismatch samples of the ``trim`` bench at tt, and
with the noise and peaking time of the rows ``enc_stretch`` and ``peaking_time`` at tt, all from
``signoff run signoff/gerstrip.toml``. These are model results. ``make trim-procedure`` records the
procedure's printout for the same run in ``doc/results/trim_procedure.txt``.

.. include:: datasheet/rows.rst
   :start-after: .. section trim
   :end-before: .. section plots

.. figure:: datasheet/scurves.png

   S-curves of two model channels at codes 4, 8, 15 and the chosen code, with their fitted error
   functions. Pulses per injection can exceed one where noise gives a second pulse on the tail.

.. figure:: datasheet/trim.png

   50 % points of the model channels at code 8 before trim, and at the chosen codes after trim.
   A channel whose S-curve could not be fitted is left out of its histogram, and the legend counts
   those kept.

Not met and not built
---------------------

The rows and items that are open are listed with their reasons in ``signoff/pending``, which
``make check`` prints at its end. A run whose verdict is not PASS has its failing items listed under
its table above. The open items are these:

- The 2-bit peaking-time select is not built. The crossed corners keep the peaking time inside its
  limits, but the low crossing keeps less margin than would let the select be dropped.
- The stretch goals for crosstalk, ENC at tt and settling after power-up are missed.
- With the 40 % hysteresis, a comparator model on the ``.noise`` spectrum gives a second pulse on
  several percent of 2 fC hits (Design review, case R8a). The ``multipulse`` bench, with eight hits
  a corner, cannot resolve such a rate, and no rate bench or fix exists yet.
- With fast transistors at 1.62 V and 105 C the discriminator's pair keeps little voltage across
  it, which moves the untrimmed threshold against a trim made at 27 C. No row covers it yet.
- The boost timer of the baseline holder does not discharge on a supply dropout and runs out on a
  supply ramp slower than about 25 us. The ``startup`` bench covers only a 10 us ramp from 0 V.
- The 64-channel block (threshold DAC, bias bank, readout slices and their chains) is not built,
  and with it the dark rate at the nominal threshold, the resolving time of two hits and the supply
  current at the DAC's top code are not stated yet.
