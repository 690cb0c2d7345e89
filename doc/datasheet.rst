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
     - global threshold current, 2.75 uA for the nominal 1.30 fC at code 8, 0 to 10.6 uA for about
       0.1 to 4.2 fC at tt and 27 C. With fast transistors at 105 C the threshold is higher, and the
       top of the range can give no pulse below 8 fC.
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

The channel is specified from 1.62 to 1.98 V and from -40 to 105 C, with a sensor of 4 pF to the
backplane and 7 pF to each neighbour, and with 20 fF on ``out``. Every row is held at the corners of
the specification. These corners do not include fast transistors at 105 C, which lie inside the
specified ranges and give higher crosstalk than any corner listed. Two further corners of the
project cross the passives against the transistors, because the shaper's poles follow the resistors
and the gate oxide while its amplifiers follow the transistors.

.. include:: datasheet/rows.rst
   :start-after: .. section conditions
   :end-before: .. section areas

Using the channel
-----------------

Bias and threshold
   Drive ``iref`` with 10 uA and ``ithr`` with 2.75 uA for the nominal threshold of 1.30 fC, about
   4 sigma of the noise at ss_hot. In the 64-channel block this is DAC code 66. The bias cell
   mirrors both currents and filters every line that it sends to an amplifier below 100 kHz.
   ``ithr`` is global, so it moves the threshold of every channel that it feeds. At code 8 the
   threshold follows ``ithr`` alone, from 0.13 fC with no current to 4.19 fC at 10.6 uA
   (tt, 27 C). With fast transistors at 105 C the discriminator's input pair runs short of voltage
   as Ithr rises, so the threshold at a given Ithr is higher than at 27 C, and at trim code 15 with
   10.6 uA an 8 fC hit can give no pulse.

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
   fitted 50 % point is nearest 1.30 fC from the line through the 50 % points. A last scan at the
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

64-channel block
----------------

The 64-channel block makes a photon counter of 64 channels placed side by side at the 100 um pitch.
A bias bank copies one 10 uA reference into the ``iref`` of every channel, and a shared 8-bit
threshold DAC sources a copy of its output current into the ``ithr`` of every channel. One DAC code
therefore sets the threshold of the whole line, and each channel's trim code removes its own offset.
The ``out`` of each channel drives a readout slice, which counts the channel's hits in 16 bits. The
slices are linked in two serial chains. The count chain carries the latched counts to ``sdo``, and
the configuration chain carries the DAC code and every slice's trim code and calibration-enable bit
in from ``cfg_in``.

::

    10 uA ─► gerstrip_biasbank ─── iref0..iref63, 10 uA each ───► iref ──┐
    10 uA ─► gerstrip_thrdac ───── ithr0..ithr63, one copy each ─► ithr ──┤
                ▲ dac7..dac0                                             ▼
                │                             strip k ─► in   gerstrip_channel k
                │                                                 out │      ▲ trim3..trim0,
                │                                                 hit ▼      │ calen
                │     clk, rst_n, expose, latch, shift ─►      gerstrip_slice k
                │                                               (k = 0 .. 63)
    cfg_in ─► DAC link (8 bits) ─► slice 0 (5) ─► slice 1 (5) ─► ... ─► slice 63 (5) ─► cfg_out

    sdo ◄─ slice 0 (16 bits) ◄─ slice 1 (16) ◄─ ... ◄─ slice 63 (16) ◄─ sdi

The slice is written in SystemVerilog (``rtl/gerstrip_slice.sv``), and ``rtl/gerstrip_readout.sv``
chains 64 slices behind the DAC's configuration link. The slice is hardened with the OpenROAD flow
for sky130hd in a die 100 um wide, so 64 slices abut in a row beside the channels, and it runs from
its own ``vccd`` and ``vssd``. The threshold DAC and the bias bank are transistor schematics
(``cells/gerstrip_thrdac.spice``, ``cells/gerstrip_biasbank.spice``) and are not drawn yet.

Ports
~~~~~

The block's digital interface is listed below. Every slice shares ``clk``, ``rst_n``, ``expose``,
``latch``, ``shift``, ``cfg_clk`` and ``update``.

.. list-table:: Digital interface of the block
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - Counting and readout clock, 100 MHz.
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. It clears every counter and shadow register and sets the
       configuration chain and its holding registers to their reset codes.
   * - ``expose``
     - input
     - Hits are counted while it is high at the counting edge of ``clk``.
   * - ``latch``
     - input
     - High at one rising edge of ``clk`` to copy every counter into its shadow register.
   * - ``shift``
     - input
     - While high, each rising edge of ``clk`` moves the count chain one bit toward ``sdo``.
   * - ``sdi``
     - input
     - Serial input of the count chain, behind slice 63's word.
   * - ``sdo``
     - output
     - Serial counts, slice 0 first, most significant bit first.
   * - ``cfg_clk``
     - input
     - Configuration clock, 50 MHz, asynchronous to ``clk``.
   * - ``cfg_in``
     - input
     - Serial configuration data, taken at the rising edge of ``cfg_clk``.
   * - ``cfg_out``
     - output
     - Last bit of the configuration chain (slice 63's ``calen`` link bit).
   * - ``update``
     - input
     - High at one rising edge of ``cfg_clk`` to copy every link into its holding register.

.. list-table:: ``gerstrip_slice``, one for each channel
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - ``hit``
     - input
     - The channel's ``out``. Its rising edge toggles a flop clocked by ``hit`` itself.
   * - ``clk``, ``rst_n``, ``expose``, ``latch``, ``shift``
     - input
     - Shared controls, as for the block.
   * - ``sdi``
     - input
     - Count chain, from ``sdo`` of the next slice (the block's ``sdi`` at slice 63).
   * - ``sdo``
     - output
     - Count chain, bit 15 of the shadow register, to ``sdi`` of the previous slice (the block's
       ``sdo`` at slice 0).
   * - ``cfg_clk``, ``update``
     - input
     - Shared configuration clock and update strobe.
   * - ``cfg_in``
     - input
     - Configuration chain, from ``cfg_out`` of the previous slice (the DAC's link at slice 0).
   * - ``cfg_out``
     - output
     - Configuration chain, the ``calen`` bit of the slice's link, to ``cfg_in`` of the next slice
       (the block's ``cfg_out`` at slice 63).
   * - ``trim[3:0]``
     - output
     - Trim code from the holding register, to the channel's ``trim3`` to ``trim0``. Reset to 8.
   * - ``calen``
     - output
     - Calibration enable from the holding register. Reset to 0. The channel macro has no input
       for it yet.
   * - ``vccd``, ``vssd``
     - supply
     - The slice's own digital supply, 1.8 V.

.. list-table:: ``gerstrip_thrdac``, one for the block
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - ``dac7`` to ``dac0``
     - input
     - DAC code from the configuration chain's holding register, ``dac7`` the most significant
       bit. Reset to 255.
   * - ``iref``
     - input
     - 10 uA reference current.
   * - ``ithr0`` to ``ithr63``
     - output
     - 64 cascoded PMOS copies of the DAC's current, each sourcing into one channel's ``ithr``.
       Code 0 gives no current, and code 255 is designed to give about 10.6 uA, which sets about
       4.2 fC at trim code 8 on the channel.
   * - ``vdd``, ``vss``
     - supply
     - Analog supply.

.. list-table:: ``gerstrip_biasbank``, one for the block
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - ``iref``
     - input
     - 10 uA reference current.
   * - ``iref0`` to ``iref63``
     - output
     - 64 cascoded copies of the reference, each sourcing 10 uA into one channel's ``iref``.
   * - ``vdd``, ``vss``
     - supply
     - Analog supply.

Configuration chain
~~~~~~~~~~~~~~~~~~~

The configuration chain is 328 bits long (8 + 5 x 64). The DAC's 8-bit link is at its head, next
to ``cfg_in``, and the 5-bit links of slice 0 to slice 63 follow in that order. Each rising edge of
``cfg_clk`` with ``update`` low moves the whole chain one bit toward ``cfg_out`` and takes a new bit
from ``cfg_in``, so the first bit that you send travels the farthest. A full load takes 328 cycles
of ``cfg_clk``, 6.56 us at 50 MHz.

.. list-table:: Links of the configuration chain
   :header-rows: 1
   :widths: 16 40 22 22

   * - Link
     - Bits, from the ``cfg_in`` side to the ``cfg_out`` side
     - Chain positions
     - Reset code
   * - DAC
     - ``dac0``, ``dac1`` ... ``dac7``
     - 0 to 7
     - 255
   * - Slice k
     - ``trim0``, ``trim1``, ``trim2``, ``trim3``, ``calen``
     - 8 + 5k to 12 + 5k
     - trim 8, ``calen`` 0

Send the links in the reverse of their order in the chain, and each link most significant bit
first. The stream therefore begins with slice 63 (``calen``, ``trim3``, ``trim2``, ``trim1``,
``trim0``), goes on through slice 62 to slice 0 in the same way, and ends with the DAC code from
``dac7`` to ``dac0``. For a chain of two slices with DAC code 48, slice 0 at trim 9 with
calibration off and slice 1 at trim 6 with calibration on, the 18 bits go in this order:

::

    sent first                                              sent last
    slice 1              slice 0              DAC
    calen  trim3..trim0  calen  trim3..trim0  dac7..dac0
    1      0 1 1 0       0      1 0 0 1       0 0 1 1 0 0 0 0

Once the last bit is in, set ``update`` high for one rising edge of ``cfg_clk``. That edge copies
every link into its holding register, which drives the codes. The links do not shift while
``update`` is high, so the level on ``cfg_in`` at that edge is ignored. Because the codes change
only at the update edge, you can shift the chain during an exposure or a readout without moving a
threshold. A new code takes effect at the update edge, so give ``update`` between exposures.

``cfg_out`` shows the bit at the far end of the chain. While you shift a new load in, the previous
one comes out at ``cfg_out``, sampled at each rising edge of ``cfg_clk``, in the order in which it
was sent. You can use this to check the chain before you give ``update``.

``rst_n`` sets every link and every holding register to its reset code. Code 255 puts the threshold
at the top of its range, so the block stays quiet until you load a code, and trim 8 adds nothing to
the threshold.

Counting and the count chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A slice counts the rising edges of its channel's ``out``. The edge toggles a flop clocked by the
``hit`` input itself, a two-flop synchroniser carries the toggle into the ``clk`` domain, and an
edge detector turns each change into one count. A hit is counted at the third rising edge of ``clk``
after its rising edge if ``expose`` is high at that edge, whatever the width of its pulse. A hit
whose counting edge finds ``expose`` low is dropped.

Two hits need at least two ``clk`` periods (20 ns at 100 MHz) between their rising edges. Closer
hits can be lost, because when both rising edges fall between the same two rising edges of ``clk``
the flop toggles back before it is sampled and neither hit is counted.

The 16-bit counter stops at 65535 and never wraps, so a word of 65535 means 65535 hits or more.

A rising edge of ``clk`` with ``latch`` high copies every counter into its shadow register and
restarts each counter from that edge's own increment. A hit counted at the latch edge therefore
opens the next line's count, and no hit is lost between lines. ``latch`` takes precedence over
``shift`` at the same edge.

After the latch edge, ``sdo`` already shows bit 15 of slice 0. Each rising edge of ``clk`` with
``shift`` high moves the count chain one bit toward ``sdo``, and you sample ``sdo`` at that same
edge. The words come out with slice 0 first, most significant bit first, then slice 1 and so on to
slice 63. Shift edges 1 to 16 sample bits 15 to 0 of slice 0, edges 17 to 32 those of slice 1,
and edge 1024 samples bit 0 of slice 63. A full readout takes 1024 shift cycles, 10.24 us at 100 MHz
with ``shift`` held high. With ``shift`` low the chain holds, so you can pause the readout. Bits on
``sdi`` enter behind slice 63's word and reach ``sdo`` after the 1024 bits of the block.

Readout timing
~~~~~~~~~~~~~~

A line period holds an exposure, the latch that ends it and the readout of that line, which runs
while the next exposure counts. With ``expose`` held high, the hits of every ``clk`` edge fall into
exactly one line.

.. list-table:: One line period
   :header-rows: 1
   :widths: 16 40 44

   * - Step
     - Control
     - Length
   * - Exposure
     - ``expose`` high
     - The line period
   * - Latch
     - ``latch`` high at one rising edge of ``clk``
     - One ``clk`` period
   * - Readout
     - ``shift`` high
     - 1024 ``clk`` periods, 10.24 us at 100 MHz, during the next exposure

The line period must be at least 1025 ``clk`` periods (10.25 us at 100 MHz), because the next latch
overwrites the shadow registers. In the drawing below, ``L`` is the latch edge and the shift edges
are numbered from 1, and ``s0[15]`` is bit 15 of slice 0's word.

::

    edge             L        1        2        3                 1023     1024
    clk     /‾‾‾\____/‾‾‾\____/‾‾‾\____/‾‾‾\____/‾‾‾\____   ...   /‾‾‾\____/‾‾‾\____/‾‾‾\____
    expose  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    latch   _/‾‾‾‾‾‾‾‾\______________________________________________________________________
    shift   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________
    sdo     ══════════X s0[15]═X s0[14]═X s0[13]═X s0[12]═  ...   ═X s63[0]═X sdi   ═════════

Every input except ``hit`` changes after a rising edge of its clock and never before it. The
slice is timed with the budgets below, counted from the rising edge at the slice's flops. Each
minimum is 0 ns, so no input may change ahead of the edge. The controls get half a ``clk`` period,
which leaves the other half for their spread along the row of 64 slices.

.. list-table:: Timing of the ports
   :header-rows: 1
   :widths: 30 18 52

   * - Port
     - Clock edge
     - Timing
   * - ``expose``, ``latch``, ``shift``
     - rising ``clk``
     - Change after the edge and settle within 5.0 ns.
   * - ``rst_n``
     - rising ``clk``
     - Assert at any time. Release it after a rising edge of ``clk``, settled within 5.0 ns, with
       ``cfg_clk`` stopped, because the release is not timed against ``cfg_clk``.
   * - ``sdo``
     - rising ``clk``
     - Changes after the latch edge and after each shift edge, and is sampled at the next rising
       edge. The slice leaves 6.0 ns of the period for the wire and the receiver.
   * - ``update``
     - rising ``cfg_clk``
     - Change after the edge and settle within 10.0 ns.
   * - ``cfg_in``, ``cfg_out``
     - rising ``cfg_clk``
     - ``cfg_in`` changes after the edge and settles before the next one. ``cfg_out`` changes
       after the edge and is sampled at the next one.
   * - ``hit``
     - none
     - Asynchronous to both clocks, with rising edges at least two ``clk`` periods apart.

Threshold DAC and bias bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's 10 uA reference flows into 48 unit sinks, so a unit carries 10/48 uA. The code switches
255 matched units, in binary groups, into a master of five copy cells, and each of the 64 copies
sources 255/240 of 10 uA at code 255 (41.7 nA a code). Every copy is a 32/2 pfet mirror under an
lvt cascode, and the mirrors' gate line runs through 300 kOhm, which with the copies' gates keeps
its noise bandwidth under 50 kHz. Its noise reaches every channel alike. The bias bank is built
the same way with 20/2 mirrors at 10 uA. Neither cell biases itself, so neither needs a start-up.

A code load settles slowly through the line's filter: in the ``readout`` bench of ``.ci/run`` on
commit fc63924 (channel blocks extracted, the DAC's schematic) the centre channel's ``ithr`` pin was 621.1 mV 25 us after the load and 622.2 mV at 29.4 us, against 535 mV
at 5 us. Load the DAC code once before a scan.

Each channel draws more from ``vdd`` as the threshold rises, because the threshold current flows
through its mirrors. At the DAC's top code with trim 15 a channel draws 1.460 mA at tt and 1.483 mA
at ff_cold with its references, against 1.432 mA at the nominal threshold (rows ``supply_current``
and ``supply_current_top`` of ``signoff/gerstrip.toml``, same run). 64 channels then draw 93.4 mA at
tt at the top code, the DAC's and the bank's copies included. The two cells' own master and
cascode branches add under 0.1 mA (the DAC's master carries 53 uA at code 255).

The figures below come from ``signoff run signoff/gerstrip64.toml`` in ``.ci/run`` on the DAC's and
the bank's schematics, the mismatch rows at tt with 30 samples:

.. list-table:: Threshold DAC and bias bank, schematic
   :header-rows: 1
   :widths: 46 24 30

   * - Figure
     - Limit
     - Result
   * - DAC full scale, mean of the 64 copies at code 255
     - 9.54 to 11.66 uA
     - 10.49 uA (ss_cold) to 10.63 uA (ff_cold), 10.60 uA at tt
   * - DAC code steps at which any copy's current falls, 30 samples
     - 0
     - 0 in every sample
   * - Worst DNL, 30 samples
     - none
     - 0.40 LSB
   * - Copy spread at code 255, rms over mean, 30 samples
     - at most 1.5 %
     - 0.69 to 1.17 %
   * - The same as a threshold spread at the input
     - reported
     - 0.028 to 0.048 fC
   * - Noise bandwidth of the copies' gate line
     - at most 100 kHz
     - 38.5 to 48.1 kHz
   * - Bias bank mean
     - 9 to 11 uA
     - 9.76 uA (ss_cold) to 9.99 uA
   * - Bias bank copy spread, 30 samples
     - at most 2 %
     - 0.76 to 1.18 %
   * - Least headroom of every DAC and bank device, code 255, into the channels' diodes
     - at least 100 mV
     - 134.5 mV (ss_cold)

Counting
~~~~~~~~

The nominal threshold is 1.30 fC at DAC code 66 and trim code 8, about 4 sigma of the noise at
ss_hot. The noise counts at that threshold come from Rice's formula with the rms noise and the
zero-crossing rate of the spectrum at the discriminator's pair (row ``dark_rate``, noise bench of
``signoff/gerstrip.toml``). ``counting.png`` gives the noise counts and the share of 2 fC hits that
cross the threshold against the threshold, from the same spectra. The figures below come from the
noise bench in ``.ci/run`` of commit fc63924, with every channel block extracted. At ff_cold the
bench's operating point converged only through ngspice's transient operating point.

.. list-table:: Noise at the discriminator's pair and counts at 1.30 fC, every block extracted
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Noise at the pair, rms
     - 1553 e (0.249 fC)
     - 1801 e (0.288 fC)
     - 1257 e (0.201 fC)
     - 1259 e (0.202 fC)
   * - Zero-crossing rate
     - 69.7 MHz
     - 57.0 MHz
     - 81.2 MHz
     - 79.4 MHz
   * - Nominal threshold in sigmas
     - 5.23
     - 4.51
     - 6.46
     - 6.44
   * - Noise counts, Rice's formula (row ``dark_rate``, at most 10 kHz)
     - 41 Hz
     - 1.11 kHz
     - 0.036 Hz
     - 0.038 Hz
   * - 2 fC hits that cross, Gaussian noise
     - 99.76 %
     - 99.24 %
     - 99.97 %
     - 99.97 %

The limit of 10 kHz is a tenth of the counts of a strip behind an object that passes 10 % of a
1 MHz flux, so the noise counts add under 5 % to that strip's Poisson noise. The rate at ss_hot
holds it with a margin of nine times. The noise at the pair is lower than the ENC at ``sh2``
(2035 e at ss_hot), because the pair's input resistor and gate capacitance filter the noise above
the shaper's band.

.. figure:: datasheet/counting.png

   Noise counts and the share of 2 fC hits counted against the threshold, at tt and ss_hot. The
   grey line is the nominal threshold.

A seeded-noise transient on the channel's schematic at tt counted 8 firings in 100 us where the
formula predicted 42 for the same noise, with the threshold at 2.8 sigma
(``doc/results/dark_rate_check.txt``). A noise excursion needs more overdrive than a shaped pulse
of the same height, so the formula overstates the rate, by about five times there.

A hit that arrives while ``out`` is still high gives no new edge and stretches the pulse, so the
channel is a paralysable counter whose dead time is the resolving time below. The least spacing at
which two 2 fC hits both count comes from a scan of pairs (``signoff sim signoff/checks/once.toml
resolving``, run once before commit fc63924, recorded in ``doc/results/resolving_time.txt``). The
model's loss at a Poisson rate n is 1 - exp(-n x resolving time).

.. list-table:: Resolving time of two 2 fC hits, channel blocks extracted, DAC and bank schematic
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Resolving time
     - 64 ns
     - 68 ns
     - 65 ns
     - 59 ns
   * - Loss at 1 MHz, model
     - 6.20 %
     - 6.57 %
     - 6.29 %
     - 5.73 %

The ``count`` bench holds one pair at the corner's resolving time plus 10 % beside single 2 fC hits
and 0.5 fC hits, on three channels with the slices co-simulated, and counts no error at any corner.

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
- With fast transistors at 105 C, at 1.62 V and at 1.98 V, the discriminator's pair keeps little
  voltage across it. The threshold then rises against a trim made at 27 C, more at higher Ithr, and
  at trim code 15 with 10.6 uA an 8 fC hit gives no pulse. No row covers it.
- The boost timer of the baseline holder does not discharge on a supply dropout and runs out on a
  supply ramp slower than about 25 us. The ``startup`` bench covers only a 10 us ramp from 0 V.
- The 64-channel block is not assembled as one netlist or layout. Its parts are simulated in
  three-channel cuts, the threshold DAC and the bias bank are not drawn, and the top logic that
  holds the DAC's configuration link and would gate the calibration pulse with each slice's
  ``calen`` is not hardened. The channel macro has no input for ``calen`` yet.
- At ff_cold the neighbours' ``sh2`` still settle when the crosstalk bench's hit comes, so the
  crosstalk read there moves with the channels' operating point.
