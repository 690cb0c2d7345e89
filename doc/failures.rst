Design failures
===============

Each entry is a failure met while designing the channel, its cause and its fix. Unless an entry
says otherwise, a figure comes from ``signoff sim signoff/gerstrip.toml BENCH --corner CORNER`` at tt
(or the corner named), and the mismatch figures from the 30 samples of the trim bench. Entries up to
"Preamplifier unstable with the input open" are on the schematic. Later entries are on the schematic
until the layout entries, and on the extracted preamplifier and integrator1 after them; a few
figures come from hand-run decks, and say so.

Shared bias lines ring
----------------------

The first whole channel rang at about 13 MHz, and the crosstalk bench read 26.8 % with the hit
pulse buried in the ringing. The amplifiers shared unfiltered bias gates, so the second integrator's
70 mV swing coupled through the gate capacitance of its load and sink into the shared lines and
back into the preamplifier, closing a loop with the shaper's gain. Each amplifier now filters its
own bias gates with a res_high_po and a MOS capacitor. The crosstalk fell to 7.2 %. The
preamplifier's open-loop gain still shows a bump of about 2 near 1 MHz from the same path.

Bias noise in the signal band
-----------------------------

With 50 kOhm and 1 pF filters on every bias gate, the noise bench gave 2850 e at tt. The filter
resistor's noise sits on the injector's and the load's gates up to the 3 MHz filter pole, and the
injector's 5 mS turns it into drain current at the input device, which is series noise. The
preamplifier's injector and load gates now have 300 kOhm with 7 pF and 3 pF (poles near 80 and
180 kHz), which gave 1930 e at tt before the baseline holder was in place.

Integrator phase margins
------------------------

The integrators first crossed near 380 to 480 MHz with 40 to 47 deg of margin, set by the follower
and cascode poles. 50 fF of MIM at each high-impedance node moved the crossings to 130 to 180 MHz
and the margins to 65 to 73 deg, and 100 fF in the preamplifier raised its open-input margin from
23 to 35 deg.

MOS varactor overflows the operating point
------------------------------------------

The kit's ``sky130_fd_pr__cap_var_lvt`` evaluates ``log(cosh(...))`` of its gate voltage, and
during the operating-point solve that argument reached several hundred, which ngspice reports as
an error and which voids the run. Node sets on the T-network nodes cleared it at tt only. Once the
baseline holder was added (its integrating node is fed by nanoamperes and swings far during the
solve), every bench failed this way. The holder's integrating capacitor is now MIM, and the
T-network capacitors are pfet_01v8 gates over an n-well held at vss (accumulation). These track
the gate oxide less than the varactor did: the C-V bench gives 382 fF per unit at tt, 372 fF at
ss_hot and 389 fF at ff_cold, against 400, 358 and 430 fF for the varactor.

Threshold sinks below their saturation margin
---------------------------------------------

The headroom bench read 65 mV on the trim DAC's bottom sinks and 77 mV on the threshold mirror at
tt, against the 100 mV that the project asks of every sink. The cascode gate ``vbnc`` was made by a
1/1.3 diode, and the first channel raised it with a 0.5/1.3 diode (0.5/2.5 had been planned). That
still left the DAC's cascode 10 mV at ss_hot, because ``ith`` falls with the lvt Vgs of the ``vbl``
level while a plain diode follows a standard nfet. ``vbnc`` is now a 7/1 diode at the cascodes'
current density over 30 kOhm, so it tracks the cascodes' Vgs over temperature and leaves each sink
0.3 V (88 mV on the DAC's cascode at ss_hot, ``headroom``, schematic).

Trim search in the control language
-----------------------------------

The first threshold-edge search kept its bisection limits in vectors of the ``const`` plot, which
ngspice could not read back after the transient plots were destroyed. Every edge came out empty.
The limits are now control-language variables.

Trim code changes upset the baseline
------------------------------------

The whole-channel sequence gave three wrong responses after the trim code changed. The DAC's
switches kicked the shared ``vbn`` line by 10 mV, every follower sink moved, and the shaper output
swung by 500 mV, which the baseline holder removes only over tens of microseconds. The DAC now has
its own sink reference ``vbnt``.

Trim range too narrow
---------------------

The first full mismatch run (30 samples at tt) gave an untrimmed spread of 0.159 fC rms against a
trim step of 0.037 fC, so four samples needed codes outside 0 to 15. The DAC's reference diode was
narrowed to raise the step to about 0.063 fC, and Ithr was lowered to 4.8 uA to keep the range
centred.

Flat trim fit passes on another machine
---------------------------------------

On a fresh clone elsewhere, ``tests/test_trim.py::test_falling_or_flat_threshold_fails`` failed:
numpy 2.5.5, which ``requirements.txt`` did not pin, fitted a slope of 8.0e-19 fC per code to a flat
line, and the fit accepted any slope above zero. The fit now refuses a slope under a quarter of the
designed trim step (0.063 fC per code), and every Python package is pinned to an exact version.

Threshold replica starved by the threshold current
--------------------------------------------------

Once the threshold resistor hung from ``vth``, a replica of ``vbl``, the 2 fC hit stopped firing the
discriminator at tt (``xtalk``, schematic: a 92 mV peak, no pulse). The replica's diode took the
same 20 uA as the ``vbl`` diode, less the 10 uA of threshold current, so ``vth`` sat 33 mV under
``vbl`` and the threshold rose to about 1.5 fC. The replica's source now gives 30 uA, which leaves
its diode at the ``vbl`` diode's 20 uA in the middle of the trim range.

Preamplifier unstable with the input open
-----------------------------------------

With the strip unbonded, the preamplifier's feedback factor rises from Cf over 18 pF to about 0.45,
and the loop crosses near 1.4 GHz, close to the follower and cascode poles. The first channel read
36 to 42 deg (``loop``, schematic, every corner). Three attempts are recorded, all from ``loop`` and
``xtalk`` at tt on the schematic:

1. 100 fF of MIM at the high-impedance node (first channel): 23 to 35 deg.
2. 200 fF there: 49.8 deg, but crosstalk rose from 8.3 % to 9.2 %, because the lower gain-bandwidth
   raises the input impedance.
3. 1 pF of MIM from ``in`` to ``vss``, with 100 fF at the high-impedance node: 55.8 deg at tt,
   53.7 deg at ss_hot, 55.5 deg at ss_cold and 59.6 deg at ff_cold, crosstalk 8.2 % at tt. It costs
   about 3 % of ENC (2179 to 2251 e at ss_hot). This is the design now.

Holder noise and offset
-----------------------

The first holder fed ``hold`` from a fixed 3.7 uA sink on the unfiltered ``vbn`` and divided its pair
current 25:1 through single 0.5 x 8 um devices. The sink alone took 27.5 % of the output noise power
at ss_hot, and the divider's mismatch gave 0.155 fC of spread before trim. The holder is now an
nfet_01v8 pair of 40 um2 per side with lvt cascodes gated by ``vbl`` and a long PMOS mirror, with no
division. Its correction is an nfet sink degenerated by 100 kOhm against a fixed 2.3 uA pfet source
degenerated by 200 kOhm, whose gate is filtered at about 60 kHz. Along the way:

- Drain-induced barrier lowering in the pair gave 4.7 mV of input offset per volt between its output
  and the mirror diode (2.2 mV at ss_cold). The lvt cascodes cut that to 0.3 mV per volt.
- The pair on ``sh2`` directly cost integrator2 7 deg of margin (``loop`` at tt). A 100 kOhm and
  0.85 pF filter on ``sense`` restored it.
- An 80 kOhm sink still took 6.6 % of the noise power at ss_hot. The sink is now 100 kOhm and the
  source 200 kOhm (240 kOhm left the source's replica sink 67 mV of room at ss_hot).

The holder's share of the noise power at ss_hot fell to 5.8 %, and the spread before trim to
0.084 fC rms (``trim``, 30 samples at tt, schematic). The correction spans -2.2 to +2.3 uA, more
than the few tenths of a microampere planned, because 30 samples need about +/-1.3 uA. Note that a
kit device with ``m=`` takes one mismatch draw for all its fingers, so the preamplifier's 32-finger
input device spreads like one 0.75 um2 finger and the input offset that the holder must correct is
pessimistic.

Holder power-up
---------------

At power-up the holder's integrating node starts at ``vss`` and its correction current is a few
nanoamperes, so the baseline would take about a millisecond to settle. A separate lvt pair now
pushes up to 3 uA into the integrating node while ``sense`` is more than about 40 mV above ``vbl``.
Three versions failed first:

- A PMOS boost pair put its tail at 0.11 V at ss_cold, and 500 kOhm bias filters kept ``vbp`` 19 mV
  off at 20 us, so settling took 57 us after the ramp (``startup`` at ss_cold). The boost became an
  NMOS lvt pair and the bias filters 300 kOhm.
- An lvt boost output mirror leaked 2.1 nA into the integrating node at ss_hot and moved ``sh2`` by
  6.7 mV. The mirror is now standard-threshold.
- The boost also answered the falling edge of a calibration step, which sends ``sh2`` up for 50 ns,
  and left the baseline 10 mV low, so ``channel`` at tt gave two wrong responses. A timer (25 nA into
  3.4 pF, then an inverter) now turns the boost off 23 to 36 us after the supply starts to rise. A
  first timer of 1.7 pF and 50 nA expired at 14 us and stretched settling at ss_cold past 70 us.
  Opening the boost's tail at expiry kicked ``vbl`` by 5 mV at ff_cold, so the tail keeps running.

The timer node discharges only to about a junction drop when the supply falls, so a quick power
cycle shortens the boost. No bench covers that case.

Threshold level follows the code
--------------------------------

The threshold current used to flow out of ``vbl`` itself, so a code step from 0 to 15 moved the held
baseline by 12.3 mV. A replica diode for the threshold's top (``vth``) spread 14 mV rms against
``vbl`` over 30 operating-point samples at tt, because its 0.6 um2 lvt diode mismatched, and it sat
33 mV low with the threshold current drawn from it. A two-stage buffer then swung ``vth`` by
+/-250 mV on a code step, the discriminator fired, and ``vbl`` moved 21 mV (``vblstep`` at tt). A
plain follower still moved 5 to 11 mV over the codes and put its input 0.12 V from ``vdd`` at
ss_cold. ``vth`` is now a flipped voltage follower of the ``vbl`` branch, with 80 um2 lvt devices
and isolated-well lvt cascodes, and a 100 kOhm and 1.7 pF filter sits between the diode and ``vbl``.
``vth - vbl`` stays within -1.0 to +0.8 mV at codes 0, 8 and 15 at every corner, and ``vbl`` moves at
most 0.69 mV on a code step (``vblstep``, schematic).

Injector reference
------------------

The injectors' reference was one 0.5 x 0.5 um pfet_01v8, whose sink left saturation at ss_cold
(``vpi`` 0.120 V). The injectors and the reference are now pfet_01v8_lvt at L 1. At the old
reference width the lvt injectors carried 7.5 % more current (746 against 694 uA at tt), so the
reference was widened to 1.54 um.

Bias noise
----------

The bias reference diode reached the input through the unfiltered ``vbn`` and the amplifiers' 3 MHz
filters (9.7 % of the noise power at ss_hot). Every line that leaves the bias cell now passes
300 kOhm into lvt gate capacitance, with poles of 38 to 77 kHz over the corners (AC run of the bias
cell). The bias cell's share of the noise power at ss_hot is now 0.18 %.

Layout rule failures
--------------------

The first drawings of the preamplifier and integrator1 failed these checks of
``signoff run signoff/gerstrip_preamp.toml`` and ``signoff/gerstrip_integrator1.toml``:

- The follower's p-tap ring left 0.125 um gaps at its corners in local interconnect and metal 1
  (li.3, m1.2). Full-length strips now run down the sides.
- RF's p+ implant came 0.245 um from the bottom p-tap rail, against 0.38 um (psdm.1). The RF bodies
  were raised 0.3 um.
- The ``fb`` wire on metal 4 passed 0.095 um under Cf's top plate, against 0.4 um for wide metal
  (met4.5b). It now enters the plate from the side.
- The 20 um tall filter capacitors had p-diffusion more than 15 um from an n-tap (LU.3). Vertical
  n-tap strips now run between the capacitor columns.
- A metal 1 bridge between two ``XCFI`` gate strips crossed the n-tap strip between them and shorted
  ``vpif`` to ``vdd``. LVS showed 3 pfet groups against 4. The bridge now runs on metal 2.
- The 1 pF input capacitor, placed over the filter capacitors, broke three MIM rules (capm.2b,
  capm.11, capm.8). It was moved up 0.4 um and the via2 under it dropped.
- In integrator1 two metal 3 via pads were under 0.3 um apart, a supply via pad was 0.045 um from a
  source stub on metal 2, and 0.30 um series bridges left 0.01 um metal 1 notches. The pads were
  moved, the stub dropped and the bridges widened to 0.34 um.

Discriminator stalls and kicks the shaper
-----------------------------------------

The cross-coupled half-size loads held the pair's off side at 0.12 V between hits, and each hit had
to recharge that node first: with one mismatch sample at tt, a 2.4 fC calibration pulse gave no
output against a 1.7 fC threshold (hand-run transient). The cross-coupled devices were removed, the
tail raised to 30 uA and the first inverter's trip lowered to about 0.5 V. The 52/0.5 lvt pair gave
3.8 mV sigma of comparator offset over 20 seeds at tt, so it became 208/0.5 (2.05 mV). An
intermediate 104/1 pair left the tail 101 mV at ss_cold, because lvt pfets at L 1 have a higher
threshold. With the large pair wired straight to ``sh2``, the step of ``ref`` when ``out`` rose
coupled into ``sh2`` (2.6 mV near the peak), which cut the peaking time at ff_cold from 19.5 to
18.7 ns and integrator2's margin at tt from 68.4 to 64.4 deg. A 5.2 kOhm res_high_po now sits
between ``sh2`` and the pair's gate.

Trim DAC cascode and its gate
-----------------------------

With ``vbnc`` from the bias cell, the DAC's cascode read -22.8 mV of headroom at ss_hot once the
threshold current was returned to ``vth``. The discriminator's sense diode now holds ``ith`` at
0.75 V or more, and the DAC makes its own cascode gate with the switch under the cascode. A single
0.42/20 diode for that gate left a node singular while the circuit was off, and the three-strip
``xtalk`` bench lost its operating point at ss_hot and ss_cold. Two L 10 devices in series converge.

Threshold replica mismatch
--------------------------

Even with no net current, the plain replica diodes for ``vbl`` and ``vth`` spread 14.6 mV sigma
against each other (20 seeds at tt, hand-run), which is 0.29 fC, and eight of 30 trim samples had
their code-0 edge below the search's 0.2 fC bracket. With the flipped follower the spread before
trim is 0.080 fC over 30 samples, and the search now brackets from 0.05 fC with one more bisection
step.

Multipulse bench counted noise firings
--------------------------------------

The first multipulse bench counted every pulse within 100 ns of a hit. At tt a 1 fC hit counted two,
the second 98 ns after the hit, when the hit's own signal was about 1 % of its peak. A trrandom
stream can't be replayed in one run, so the bench now runs a second channel on the same noise without
hits and subtracts its pulses.

Holder and follower sinks at the hot crossing
---------------------------------------------

At ff, 1.62 V, 105 C with res and cap high, the headroom bench on the crossed corner read 23.6 mV
on the holder's correction sink and 96 mV on the ``vth`` follower's sink (``signoff run
signoff/gerstrip_crossings.toml``). ``hold`` is lowest there, and the follower's sink now carried the
full 20 uA once the discriminator returned the threshold current. The correction sink became 6/2
over 80 kOhm (was 2/2 over 100 kOhm) and the follower's sink 6/5 (was 1.5/5). The least margin at
that corner became 125 mV, and ENC at ss_hot rose from 1950 to 1961 e (``signoff sim``, extracted
core).

Model fit of the shaper
-----------------------

The first model bench fitted the integrators as the inverse of a cubic in s, with s in rad/s. The
least-squares columns spanned 26 decades, so the constant term came out near zero and the model
peaked at the end of its window with 1.4 % crosstalk against 8.7 % on transistors (``signoff sim
signoff/gerstrip.toml model --corner tt``, extracted core). With s scaled to the band's middle the
cubic still missed the integrators' phase by 20 deg at 30 MHz and read 8.9 % with a peaking time of
20.9 ns. A fifth-order fit over 1 to 100 MHz stays within 5 % of the AC response there and gives
8.59 % and 23.42 ns against 8.70 % and 23.42 ns (same run).

Trim scan at code 0 in the noise
--------------------------------

The tester's trim procedure first scanned codes 0, 8 and 15 like the transistor edge search. At code
0 the model's threshold is 0.50 fC, under two noise sigma at tt, and noise alone fired in 30 % of
the gates without charge, so 928 of 1000 model channels had no usable 50 % point there
(``make trim-procedure``, model). The tester now scans codes 4, 8 and 15.

Threshold set by Ithr alone
---------------------------

The threshold was Rth times the sum of Ithr and the trim current, with Rth 4.15 kOhm and fifteen
unit sinks of about 0.73 uA, so code 8 already added 5.8 uA and Ithr 4.8 uA gave 1.0 fC. At code 8
Ithr of 0, 2.65 and 10.6 uA gave 0.612, 0.836 and 1.482 fC (``threshold`` with ``--at
ithr=0,2.65u,10.6u`` at tt, on a copy of the previous commit), so a shared Ithr DAC could not reach
4 fC, and a large Ithr would have cut into the trim cascodes' headroom through the sense diode's
overdrive.

The trim is now signed. Eight always-on units of the DAC feed a pfet mirror that returns their
current to ``ith``, so code 8 adds nothing, code 0 takes eight units away and code 15 adds seven.
The units are 0.55/14 sinks of about 0.17 uA (were 1.1/6.5), and Rth is four 4.42 kOhm units in
series, 17.7 kOhm. XRin became one such unit (4.42 kOhm, was 5.12 kOhm), so that Rth and XRin can
be matched in one row of equal segments. Ithr of 2.35 uA gives 1.0 fC at code 8 at tt, and every
bench now drives that. Along the way:

- Three units of 5.42 kOhm (16.3 kOhm) gave only 3.68 fC at 10.6 uA (``threshold --at``, tt),
  because the threshold in fC grows about 6 % less than the drop across Rth between 1 and 4 fC.
  Four units of 4.42 kOhm give 4.00 fC there.
- At a quarter of the old current the DAC's two L 10 diodes set its cascode gate at 0.84 V, which
  left the unit sinks 33 mV of headroom at tt (hand-run operating point). The copy into the diodes
  is now three times the reference load (XMrefcopy 3/4 against XMrefload 1/4).
- The first fixed mirror, 4/8 lvt devices, left its copy -5.2 mV of headroom at ff, 1.62 V, 105 C
  with res and cap high at 1 fC, because the sense diode's Vsg falls there (``headroom`` of
  ``signoff/gerstrip_crossings.toml``). At 8/4 the copy keeps 155.9 mV there (same bench).
- The new 4 fC case of the headroom bench read 100.9 mV on the Ithr mirror's XN7 at ss, 1.98 V,
  -40 C with res and cap low. Its cascode XN8 is now 6.8 um (was 3.4), which gives 139.3 mV.
- The baseline now moves 0.032 mV on a code step at ss_hot, which signoff took for a figure
  printed in volts. The ``vblstep`` bench lists ``vbl_step_mv`` as printed in its unit.

The rows, all from ``signoff sim signoff/gerstrip.toml BENCH`` on the extracted preamplifier and
integrator1 with the other blocks as schematics, before on the previous commit and after on this
one:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure (bench, corner)
     - Before
     - After
   * - Threshold spread after trim (``trim``, 30 samples, tt)
     - 0.0197 fC
     - 0.0186 fC
   * - Trim code needed (``trim``, 30 samples, tt)
     - 5.08 to 10.56
     - 5.78 to 10.05
   * - Threshold spread before trim (``trim``, 30 samples, tt)
     - 0.0801 fC
     - 0.0699 fC
   * - Trim step, mean of the 30 samples' fitted slopes (``trim``, tt)
     - 0.0663 fC per code
     - 0.0679 fC per code
   * - Trim range, code 0 to 15, mean of the 30 samples (``trim``, tt)
     - 0.994 fC
     - 1.019 fC
   * - Threshold at code 8 and Ithr 0, 2.65 and 10.6 uA (``threshold --at``, tt)
     - 0.612, 0.836, 1.482 fC
     - 0.079, 1.112, 4.034 fC
   * - Threshold at code 8, nominal Ithr (``threshold``, every corner)
     - 1.000 to 1.074 fC
     - 0.999 (tt) to 1.046 fC (ss_cold)
   * - Least headroom (``headroom``, every corner)
     - 102.0 mV (ss_cold)
     - 102.0 mV (ss_cold); at 4 fC and code 15 the DAC keeps at least 134.6 mV (ff_cold)
   * - Baseline move on a code step (``vblstep``)
     - 0.14 mV (ss_hot)
     - 0.032 mV (ss_hot), 0.020 mV (tt)
   * - Supply current (``supply``, tt)
     - 1.448 mA
     - 1.424 mA
   * - Pulse errors, three strips (``xtalk``, every corner)
     - 0
     - 0
   * - Hits with a second pulse (``multipulse``, tt and ss_hot)
     - 0
     - 0

The trim step is the slope of the straight line through each sample's edges at codes 0, 8 and 15,
as the trim bench fits it, averaged over the 30 samples. The threshold at Ithr 0 is the
discriminator's own offset and overdrive, as no current flows through Rth.

The peaking time moved with the threshold change: 23.43 to 24.08 ns at tt, 27.88 to 26.48 ns at
ss_hot, 25.98 to 26.83 ns at ss_cold and 19.98 to 20.28 ns at ff_cold (``xtalk``), and at the
crossed corners 29.53 ns (unchanged) and 18.23 to 18.63 ns. The shaper did not change. ``ref`` now
hangs from 17.7 kOhm and follows the pair's common source through XMref's gate, so the comparator
fires about 1 ns later (70.8 against 71.8 ns at tt), and the hysteresis step that couples back into
``sh2`` lands nearer the flat top of the pulse, where it moves the sample of the largest excursion.
Crosstalk moved by at most 0.02 points at the locked corners, and from 7.51 to 8.07 % at ss, 1.98 V,
-40 C, where the previous circuit's ``sh2`` was still settling by about 0.5 mV when the hit came,
which hid part of the neighbour's excursion. With XRin put back at 5.12 kOhm both figures moved by
0.05 ns and 0.01 points at most (``xtalk``, tt and the low crossing), so XRin is not the cause.

Integrators drawn for the channel column
----------------------------------------

The first drawing of integrator1 was 77.6 um wide with n-wells on its left and right edges, and
its ports were labels on metal 1 and metal 2 inside the block. In the channel column each block must
be at most 78 um wide with its n-wells 0.7 um inside its edges and a pin on metal 2 or 3 on the edge
that faces its net. No device changed. The right column of bias filter capacitors moved 1.5 um left
and the left one 0.5 um, which made the implant gaps between them 0.17 um (nsdm.1, psdm.1), so the
gaps are now filled with implant. ``hold`` rises on metal 4 to the top edge, ``in`` drops on metal 2
to the bottom edge, ``fb`` and ``out`` run to the right edge, and ``vss`` runs along the bottom and up
the right edge to the filter capacitors' p-tap. ``out`` first ran on metal 3 0.9 um above the node
capacitor's bottom plate (capm.2b_a, capm.11) and now runs 1.3 um above it.

Integrator2 takes integrator1's amplifier and bias filters unchanged (``layout/integrator.py``). Its
Ri of 111.6 um is drawn as four series segments of 27.9 um in one bank with RA and RB and a dummy at
each end, and XCA as two rows of two fingers. The follower's third sink finger fits in the lower row
under the follower's guard ring.

The routing costs integrator1 1.1 to 1.3 deg of margin, mostly from the 50 um ``hold`` riser. On metal 3
``hold`` carried 9.6 fF (3.1 fF before), on metal 4 it carries 8.0 fF, which returned 0.3 deg at tt.
Integrator2 extracted reads 3.3 deg under its schematic. On copies of its extracted netlist with one
group of capacitors removed, the loop bench at tt gains 0.85 deg without those of ``in``, ``fb`` and
``out``, 0.6 deg without those of Ri's three joints, 0.6 deg without those of ``d1`` and 0.2 deg
without those of ``sum``, and loses 1.9 deg without those of ``hz`` (``signoff sim`` on a scratch
configuration that names the edited netlist as the extracted one).

.. list-table:: Loop margin in deg, ``signoff run`` of each block's configuration, the block extracted
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Integrator1, first drawing
     - 73.18
     - 72.61
     - 73.10
     - 74.56
   * - Integrator1, pins on its edges
     - 71.93
     - 71.48
     - 71.78
     - 73.22
   * - Integrator2, schematic (integrator1's configuration, first drawing)
     - 66.14
     - 65.46
     - 69.53
     - 67.80
   * - Integrator2, drawn
     - 62.97
     - 62.17
     - 65.11
     - 65.11

At tt, ``signoff sim signoff/gerstrip.toml xtalk`` gave 8.70 % of crosstalk and 23.43 ns of peaking
time with the first drawing of integrator1 and integrator2 as a schematic, and 8.70 % and 23.58 ns
with both integrators drawn.

Preamplifier wider than the channel pitch
-----------------------------------------

The preamplifier was drawn 100.1 um wide, with ``in``, ``out`` and ``fb`` along one long edge and
the bias inputs on metal 1 inside the block. The channel macro stacks its blocks in one 100 um
column that also carries the rails and the bias and signal channels, so a block may be at most
78 um wide, with ``in`` at the bond edge, ``out`` and ``fb`` at the opposite edge and the bias inputs
on the left. The drawing is now turned a quarter turn (66.1 um by 101.3 um), with every device and
wire of the old drawing in place, so the input device and the feedback network keep their
arrangement. Short stubs bring the pins to the edges: ``in`` on the metal 3 of Cf's bottom plate,
the bias inputs on metal 3 from their filter heads, ``out`` on metal 3 over the follower, and ``fb``
on metal 4 along the rail side, 0.6 um from the node capacitor's plate because of the wide-metal
spacing (met4.5b). The ``fb`` run adds 7.5 fF to ``vss`` and ``out`` 2.5 fF, and ``fb`` to ``in``
grows from 12.30 to 12.46 fF (extracted). The planted fault that leaves out the feedback via was
rewritten against the turned script and is still caught by LVS.

On the extracted preamplifier, with the holder still a schematic (the channel runs leave out the
holder's layout key):

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Before
     - After
   * - ``preamp_phase_margin``, tt, ss_hot, ss_cold, ff_cold
     - ``signoff run signoff/gerstrip_preamp.toml``
     - 104.35, 101.08, 110.71, 112.86 deg
     - 104.24, 100.97, 110.60, 112.81 deg
   * - ``preamp_open_pm_deg``, tt, ss_hot, ff_cold
     - ``signoff sim signoff/gerstrip.toml loop``
     - 56.60, 55.22, 59.64 deg
     - 56.01, 54.69, 59.00 deg
   * - ``preamp_kv``, tt, ff_cold
     - the same
     - 210.48, 168.43
     - 210.43, 168.41
   * - Crosstalk, tt, ff_cold
     - ``signoff sim signoff/gerstrip.toml xtalk``
     - 8.700, 9.952 %
     - 8.715, 9.423 %

At ff_cold the crosstalk bench fell by 0.53 pp although the neighbour's lowest point moved by only
0.05 mV. Its hit comes at 50 ns, while the neighbours still settle by about 1 mV from the operating
point, and the bench takes the mean of that window as the baseline, so the figure follows small
changes of the start. Copies of both runs' decks with the hit moved to 300 ns, hand-run on the
same netlists, read 9.860 % before and 9.877 % after.

Baseline holder drawn
---------------------

The holder is drawn without a change to its schematic (77.0 um by 91.8 um). The pair (XMA, XMB) is
six rows of 2.5 um, dummy, B, A, A, B, dummy, which LVS merges into one device a side, and the
mirror is a cross-coupled quad of its four 1 by 20 um devices with a dummy row at each end of both
columns. Every dummy has its gate and both ends on one net, so LVS drops it and the extraction keeps
its capacitance.

The first mirror was six rows of 0.5 um, each holding one side's two devices in series. In that
width bin of pfet_01v8 each half conducts 1.80e-10 S at 9 nA against 1.55e-10 S for the 1 um device
at 18 nA (operating point of the loop bench at tt), so the holder's loop gain at 1 Hz fell from
11118 to 6248, and the preamplifier's Kv, which the loop bench reads at 10 kHz where the holder's
loop still has gain, from 211.7 to 205.6 (``signoff sim signoff/gerstrip_baseline.toml loop
--corner tt``, with and without ``--schematic``). The mirror now keeps the schematic's width, which
gives 10428 and 207.4 (``signoff run signoff/gerstrip_baseline.toml``, tt). The half-width pair rows
and the correction sink's two 3 um fingers still give 1.6 % and 2.4 % less transconductance than the
schematic's devices (operating point at ff_cold), which moves the holder's crossover at tt from 20.2
to 19.2 kHz. The rest of the change in Kv was not traced further.

The first drawing also failed these checks of ``signoff run signoff/gerstrip_baseline.toml``:

- The implants of the two cascodes and of the n-well row's small pfets left gaps of 0.08 to 0.3 um
  (nsdm.1, psdm.1), and the n-well row's vertical tap overlapped the tap rail, with contacts 0.1 um
  apart (licon.2, ct.2). The gaps are filled and the tap starts 0.31 um above the rail.
- Via pads wider than their wires left notches of 0.04 to 0.05 um in metal 1 and metal 3 at the
  boost gate diode and the filter capacitor's gate (m1.2, m3.2).
- The timer capacitor, two 10 um fingers in one row 20 um tall, had diffusion 17.9 um from a tap
  (LU.2). It is now two single fingers between three tap columns.
- LVS found the timer source reaching ``vdd`` only through the n-well. A metal 1 strap now joins its
  tap row to the rail.

With every other block a schematic, ``baseline_phase_margin`` reads 80.10, 81.31, 79.29 and
79.16 deg on the schematic (``signoff sim signoff/gerstrip_baseline.toml loop --schematic``) and
79.77, 80.99, 79.05 and 78.89 deg drawn (``signoff run signoff/gerstrip_baseline.toml``), at tt,
ss_hot, ss_cold and ff_cold.

In the channel, with the preamplifier turned and the holder drawn (``signoff sim
signoff/gerstrip.toml BENCH``), against the run of commit 274f65f:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Crosstalk, tt, ff_cold
     - 8.700, 9.952 %
     - 8.720, 9.945 %
   * - Peaking time, tt, ff_cold
     - 23.43, 19.98 ns
     - 23.43, 19.98 ns
   * - ``preamp_pm_deg``, tt, ff_cold
     - 104.36, 112.88 deg
     - 104.26, 112.82 deg
   * - ``preamp_open_pm_deg``, tt, ss_hot, ff_cold
     - 56.60, 55.22, 59.64 deg
     - 56.01, 54.69, 59.00 deg
   * - ``preamp_kv``, tt, ff_cold
     - 210.48, 168.43
     - 206.23, 166.06
   * - ``baseline_pm_deg``, tt, ff_cold
     - 79.87, 78.90 deg
     - 79.54, 78.62 deg
   * - ENC, tt, ss_hot
     - 1686, 1961 e
     - 1689, 1964 e
   * - Least headroom, tt
     - 206.5 mV
     - 206.5 mV
   * - Settling after power-up, tt, ss_hot
     - 40.73, 58.98 us
     - 42.02, 60.00 us
   * - ``vbl`` step, tt
     - 0.101 mV
     - 0.099 mV

The hand-run copy of the ff_cold crosstalk deck with the hit at 300 ns reads 9.886 %, against
9.860 % before both changes. With the holder's pair now four devices with their own mismatch, the
trim bench (30 samples at tt, run while the preamplifier's bond edge was still 0.5 um closer to its
input capacitor) gives 0.073 fC of spread before trim against 0.080 fC, 0.019 fC after trim against
0.020 fC, and ideal codes of 5.91 to 10.19 against 5.08 to 10.56.

Discriminator, trim DAC and bias cell drawn
-------------------------------------------

The first drawing of the trim DAC failed LVS (``signoff run signoff/gerstrip_trimdac.toml``): "the
device at (39.79, 21.61) reaches the rest of its net only through the well or substrate". The
source of the cascode gate's diode stack was tied to the middle substrate tap row, whose metal 1
stopped short of the bottom ``vss`` rail, so that source reached ``vss`` only through the
substrate. The middle rail now drops to the bottom rail on metal 3 along the right edge.

The bias cell was drawn while its Ithr cascode XN8 was still 3.4 um wide. Once the threshold change
had made it 6.8 um, the macro's run failed LVS of the bias cell with "XN8 is nfet_01v8 W=6.8 L=1
in the schematic and W=3.4 L=1 in the layout". The finger is now 6.8 um tall in the same slot, under
the cascoded cells' well, and the bias cell keeps its 77.0 um by 105.9 um box.

Channel macro assembly
----------------------

These failures came from ``signoff run signoff/gerstrip_channel.toml --only drc,lvs,lef`` on the
first assemblies of the seven drawn blocks.

- LVS of the channel found the discriminator's ``vdd`` net apart from the port. The discriminator
  and the trim DAC label ``vdd`` and ``vss`` on both edges, and the script tied only the last pin
  it read of each port, the right one. In one channel the right rail then met the left rail through
  no block. Every supply pin of a block is now tied to the rail on its side, so blocks with pins on
  both edges also join the rails along the column.
- DRC of the array found 18 metal 3 spacing errors (met3.2) where the bias lines leave the bias
  cell. Its pins are 0.7 um apart and go to tracks 0.7 um apart, so the full 0.5 um pads of the
  vias onto neighbouring tracks sat 0.28 um apart corner to corner. The track vias now have pads
  0.33 um wide, the least that encloses the cut.
- The LEF check found ``out`` and ``trim3..0`` off their metal: the pin boxes were 0.5 um wide on
  0.3 um tracks, and the tracks ran 0.15 um past the macro's top edge. Each pin is now as wide as
  its wire, and every wire that leaves the macro stops at its edge.

Discriminator silent at the hot crossing
----------------------------------------

With every block drawn, the three-strip bench at ff, 1.62 V, 105 C with res and cap high gave one
pulse error: the hit channel's ``out`` never rose, although ``sh2`` fell 87.6 mV for 2 fC against
a threshold of about 44 mV (``signoff sim signoff/gerstrip_crossings.toml xtalk``). With the
discriminator as a schematic it fired. A probe of the same deck showed why: ``sh2`` rests near
0.54 V there, so the lvt pair's sources sit only about 0.18 V above its gates, while the nfet load
diodes held its drains at 0.67 to 0.70 V. The pair kept 20 to 36 mV across it (41 mV on the
schematic), too little gain for the slower extracted second stage to reach the inverter's trip
point. The crossing had no row on pulse errors, so the run did not fail.

The first fix made the 8/2 loads and their 4/2 copies nfet_01v8_lvt. The pair then kept 64 to
114 mV at that corner and the channel fired, but ``.ci/run`` on a fresh clone failed the project row
``threshold_spread_before_trim`` with 0.1048 fC against 0.10 (30 samples at tt), and the peaking
time at the low crossing fell to 17.975 ns. Every change of a device's model redraws all 30
samples, so the discriminator alone was run over 200 seeds (hand-run DC sweeps of ``in`` at tt, trip
point at ``out`` = 0.9 V): 2.69 mV of trip spread with the 8/2 loads, 3.16 mV with them lvt, 2.42 mV
with lvt 16/4 loads and 2.43 mV with nfet_01v8 32/2 loads. On the same bench at ff, 1.62 V, 105 C
the pair kept 76 to 129 mV with the 8/2 loads, 166 to 233 mV with them lvt and 161 to 204 mV with
32/2 loads.

The loads are now nfet_01v8 32/2 and the copies 16/2, as four and two 8 um fingers in the same
interdigitated row, which made the discriminator 6 um taller (73.0 um by 50.5 um). At the crossed
corners the channel fires and the peaking time is 18.575 and 29.725 ns (``signoff sim
signoff/gerstrip_crossings.toml xtalk``), and the crossing configuration has a row
``function_crossed`` on the bench's pulse errors.

The larger loads slow the first stage, so the comparator needs more overdrive within the pulse. At
code 8 and Ithr 2.35 uA the threshold rose from 1.04 to 1.15 fC at tt (row ``threshold_code8`` of
``.ci/run`` on a fresh clone, 1.14 to 1.17 fC over the corners), while the discriminator's DC trip
point stayed within 0.4 mV on average (the 200-seed runs above). Ithr of 1.95, 2.0 and 2.05 uA gives
0.984, 1.004 and 1.024 fC (``signoff sim signoff/gerstrip.toml threshold --at``, tt), so every
bench now drives 2.0 uA. Ithr of 0, 2.65 and 10.6 uA gives 0.129, 1.255 and 4.190 fC.
At 2.0 uA the crossed peaking times are 18.68 and 29.73 ns, and the threshold at code 8 reads 0.98
to 1.03 fC over the locked corners (``.ci/run`` on a fresh clone).

Crosstalk at ff_cold moves with the operating point
---------------------------------------------------

In fresh-clone runs of ``.ci/run`` the crosstalk row at ff_cold read 9.95 % on the landed core,
then 9.94 % with every block drawn (lvt discriminator loads), 9.13 % with 32/2 loads and Ithr
2.35 uA and 8.11 % with Ithr 2.0 uA, while the other corners moved by less than 0.05 points, and the array extracted whole reads 9.10 % there. At ff_cold the
neighbours' ``sh2`` are still settling when the bench's hit comes at 50 ns, and the measurement
takes each trace's baseline as its mean before the hit, so any change of the channels' operating
point moves the excursion that it reads. In the two discriminator runs the neighbour's lowest point
moved from 9.11 to 8.76 mV below its level at 49 ns while the hit's peak stayed at 94 mV (hand
analysis of the runs' waveforms). The model row follows (1.45 pp at ff_cold). A later hit would
lengthen the bench at every corner, so the item stands in ``signoff/pending`` as
``xtalk_settling``.

Delay cells on the slice's ports
--------------------------------

On the first run of the slice's flow (``flow/run.sh``) every port of the slice had a
``clkdlybuf4s15_1`` as its port buffer, so ``sdo`` and ``cfg_out`` left their flops through a delay
cell (0.56 ns on ``cfg_out`` at the slow library) and every input entered through one. The flow's
port buffering takes its own pick of buffer unless it is named. The configuration now names
``sky130_fd_sc_hd__buf_2`` (``BUFFER_PORTS_ARGS``), and ``sdo`` leaves ``shadow[15]`` through that
buffer alone.

Trim outputs unconstrained
--------------------------

With a false path to ``trim3..0`` and ``calen``, ``check_setup`` on the routed slice reported five
outputs without an output delay and five unconstrained endpoints. These outputs now have output
delays on ``cfg_clk`` of half its period (10 ns), which they meet by 8.35 ns.

Clock groups doubled by the post-CTS hook
-----------------------------------------

The post-CTS hook reads the slice's SDC again so that the port delays count from the built tree,
and the written constraints then held the asynchronous groups twice (``group1`` and ``group2``).
The groups are now named, so the second read replaces the first.

Slices that never counted on transistors
----------------------------------------

The first run of the count bench (``signoff sim signoff/gerstrip64.toml count --corner tt``) read
zero counts in every slice, although the centre channel's ``out`` rose to 1.80 V on each 2 fC hit.
The bench held ``rst_n`` low from time zero, and Icarus gives a level that starts low no falling
edge, so the toggle flops, which only ``out`` clocks, stayed unknown and no toggle was seen. The
count and readout benches now assert reset 5 ns after time zero, as the logic bench does. The next
run counted every hit.

Noise counts from the pair's static offset
------------------------------------------

The first form of the dark rate took the threshold as the static offset between the pair's inputs
(``sense`` against ``ref``), which reads 0.75 fC at Ithr 2.0 uA where the pulse scan of the
``threshold`` bench gives 1.00 fC, because a pulse must overdrive the comparator to fire it. On a
seeded-noise transient (``doc/results/dark_rate_check.txt``) Rice's formula with that offset
predicted about 160 firings in 100 us, and with the pulse-scanned threshold 42, against 8 counted.
The dark-rate row now takes the nominal threshold in charge, which the trim sets for shaped pulses,
and is an upper bound by about five times at that level of noise.
