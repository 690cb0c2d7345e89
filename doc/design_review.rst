Design review
=============

The plan was reviewed before design by working concrete cases through it, and the changed plan was
reviewed again, by reading, hand calculation and a few small runs, once the first channel worked.
A third review read the landed core and the plan for the channel macro and the 64-channel block
(R13 to R25). Each failing case is kept here with its severity, the fix and the run that covers it.
A run named here is a bench in ``signoff/gerstrip.toml`` (the locked rows and the project rows),
``signoff/gerstrip_crossings.toml`` or ``signoff/gerstrip_channel.toml`` (the three abutted
channels extracted whole). "Open" means that the covering run or part is not built or its row is
not met yet, and it stands in ``signoff/pending``. Figures up to R12 come from the schematic, those
of the L rows from the extracted preamplifier and integrator1, and those from R13 on from every
block drawn and extracted, each from the bench named in its row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An uncascoded load gives Kv of 80 to 260, and below Kv = 2 pi GBW tau_f the input impedance is
       RF/Kv. RF 80 kOhm with Cf 125 fF then gives 14 to 17 % crosstalk.
     - crosstalk fails
     - RF 40 kOhm and Cf 250 fF. The preamplifier's load carries only 150 uA of the 825 uA, the rest
       comes from an injector, so the load is long and Kv is about 210 at tt.
     - ``loop`` prints ``preamp_kv`` and ``preamp_gbw_ghz`` (project row ``preamp_kv``, at least 150);
       ``xtalk`` at every corner
   * - R2
     - Feedback networks inside the cells leave no node where a loop can be opened.
     - loop and model benches can't work
     - Every amplifier has an ``fb`` port. The loop bench builds the channel from its blocks with a
       Tian probe between ``out`` and ``fb`` of each amplifier.
     - ``loop``; ``probe_check`` runs the same probe on a loop of known margin (project row
       ``probe_check``, at most 1 deg of error)
   * - R3
     - The reference's neighbour current leaves out the neighbour's own capacitances and input
       impedance, so the model reads several points high.
     - model_crosstalk fails
     - The model solves the three-strip node equations with the fitted input impedance and the
       preamplifier's fitted input capacitance, and convolves the bench's 1 ns current pulse. Kv and
       tau_p0 are fitted from 1 to 100 MHz. The reference's form stays for the worked-example test.
     - ``model`` at every corner (row ``model_crosstalk``); ``tests/test_model.py`` checks the
       node-equation form at Kv 1654, tau_p0 53 ns (hit 0.329 at 23.7 ns, neighbour 0.0296 at
       13.4 ns)
   * - R4
     - The kit's resistor and MIM corners spread RC by 1.36 to 0.72, which moves the peaking time out
       of 18 to 30 ns.
     - peaking_time fails
     - All three shaper poles use MOS capacitors (pfet gates in accumulation, see D3), which track
       the gate oxide, not the MIM corner. Peaking time is measured from the pulse's charge centroid.
     - ``xtalk`` at every corner; ``moscap`` prints the capacitance of one unit at 0.65 V at every
       corner
   * - R5
     - Standard-threshold input and follower devices put the high-impedance node near the supply at
       ss_cold, and the load leaves saturation.
     - crosstalk, peaking_time, linearity and function fail at ss_cold
     - Input devices, cascodes and followers are ``nfet_01v8_lvt``, the followers with their body at
       their source.
     - ``headroom`` at every corner (project row ``headroom``, at least 100 mV)
   * - R6
     - A ``pfet_01v8`` pair at a 0.6 V common mode turns its tail off at ss and -40 C.
     - function fails at ss_cold
     - The discriminator's and the baseline holder's pairs are ``pfet_01v8_lvt`` of at least 26 um2.
       The threshold sinks have low-voltage cascodes.
     - ``headroom``; ``xtalk`` at ss_cold; ``trim`` at tt
   * - R7
     - With the input open the preamplifier loop crosses near 0.5 GHz or above and needs the
       follower's pole above 1 GHz.
     - margin gone
     - The follower has its own 130 uA, and 100 fF at the high-impedance node slows the open loop.
       That left 36 to 42 deg, so 1 pF of MIM now sits from ``in`` to ``vss``, which lowers the
       feedback factor with the strip unbonded to about 0.2 at a cost of about 3 % of ENC.
     - ``loop`` prints ``preamp_open_pm_deg`` (project row ``preamp_open_phase_margin``, at least
       50 deg, also at both crossed corners); ``supply`` at tt
   * - C1
     - The corners cross passives against transistors in only one direction. Fast transistors with
       high resistance and capacitance can take the peaking time over 30 ns, and slow transistors with
       low passives can take it under 18 ns.
     - peaking_time fails at a crossing
     - Both crossings are corners of their own, run on the crosstalk bench.
     - ``signoff/gerstrip_crossings.toml``, on the extracted core: ``xtalk`` (rows
       ``peaking_time_crossed`` and ``crosstalk_crossed``), ``loop`` (every margin, the open-input one
       too) and ``headroom`` at ff, 1.62 V, 105 C with res and cap high, and at ss, 1.98 V, -40 C with
       res and cap low. Peaking time reads 29.5 and 18.2 ns, so both are met but the low side keeps
       0.2 ns, under the 0.5 ns that would let the peaking-time select go (open, ``peaking_select``).
   * - D1
     - Shared bias lines close a loop from the second integrator's output back into the preamplifier
       through the gate capacitance of the loads. The first channel rang at 13 MHz and read 27 %
       crosstalk.
     - crosstalk and function fail
     - Each amplifier filters its own bias gates (res_high_po with a MOS capacitor).
     - ``xtalk`` and ``channel``; the Kv curve of ``loop`` still shows a 2x bump near 1 MHz
   * - D3
     - The kit's ``cap_var_lvt`` overflows its ``log(cosh)`` term during the operating point once the
       baseline holder is in the loop, and ngspice reports an error that voids every run.
     - every bench fails
     - The T-network capacitors are pfet gates in accumulation over an n-well at vss, and the holder's
       capacitor was MIM at first and is now an lvt nfet gate in inversion. The T-network capacitors
       track the gate oxide by about -2.5 % and +1.8 % instead of -10 % and
       +8 %, so the peaking-time spread is wider than the plan's.
     - ``moscap`` at every corner (project row ``mos_capacitance``); ``xtalk`` and the crossings
   * - D4
     - A trim code change kicks the shared ``vbn`` line through the DAC's sink gates, and the shaper
       answers with a 500 mV disturbance that the slow baseline holder takes microseconds to remove.
     - function_typical fails
     - The DAC has its own sink reference ``vbnt`` in the bias cell.
     - ``channel`` at tt, which changes the code twice
   * - D2
     - Noise of the bias filter resistors and reference diodes reaches the input device's drain
       through the injector and load gates, which is series noise in the signal band. The first
       filters gave 2850 e at tt.
     - enc fails
     - The preamplifier's injector and load gates have 300 kOhm filters with 7 pF and 3 pF.
     - ``noise`` at ss_hot and tt
   * - F1
     - On a fresh clone on another machine, numpy 2.5.5 fitted a slope of 8.0e-19 fC per code to a
       flat threshold line, and the trim fit accepted any slope above zero.
     - CI fails on another machine
     - The fit refuses a slope under a quarter of the designed trim step, and every Python package is
       pinned.
     - ``tests/test_trim.py``; ``.ci/run`` on a fresh clone with an empty HOME
   * - N1
     - A ``.noise`` breakdown at ss_hot put 27.5 % of the output noise power in the holder's fixed
       3.7 uA sink, 19.2 % in the preamplifier's input device, 15 % in integrator1's resistor at its
       summing node and 9.7 % in the bias reference diode. ENC read 2797 e.
     - enc fails
     - A degenerated correction sink and source of about 2 uA (R9), 300 kOhm bias filters with poles
       of 38 to 77 kHz, and integrator1's input network at half its impedance.
     - ``noise`` at ss_hot (1961 e after the last holder change, ``signoff sim``; 1950 e in the
       whole run) and tt (1677 e), which prints its five largest contributors
   * - B1
     - The holder closes a loop around both integrators whose margin was never measured.
     - instability of the baseline
     - A Tian probe at the holder's ``sense`` input.
     - ``loop`` prints ``baseline_pm_deg``: 81.4 to 83.1 deg over the corners (row
       ``baseline_phase_margin``), 81.9 and 83.0 deg at the crossed corners
   * - B2
     - At power-up the holder's integrating node starts at ``vss`` and its correction is a few
       nanoamperes, so the baseline takes about a millisecond to settle.
     - start-up too slow for a test
     - A boost pair that pushes up to 3 uA into the integrating node while ``sense`` is far above
       ``vbl``, turned off by a timer after 23 to 36 us.
     - ``startup``: no wrong response after a 10 us ramp at any corner (row ``startup_errors``);
       settling 34 to 60 us (stretch row ``startup_settling``, missed at ss_hot)
   * - B3
     - Review of the changed plan: the boost timer does not discharge on a supply dropout, so after a
       100 us dropout the boost runs 6.5 us at tt and not at all at ss, -40 C, and a ramp slower than
       about 25 us outlasts it (review's own runs of the timer).
     - start-up slow after a dropout or a slow ramp
     - None yet: a power-on reset for the timer is the fix proposed.
     - Open (``boost_timer_reset`` in ``signoff/pending``); ``startup`` covers the 10 us ramp only
   * - Z1
     - ``Vshort`` and ``Vshortp`` in the bias cell were ideal sources inside the IP, which LVS refuses.
     - the bias cell can't be drawn
     - The nets are named instead.
     - The bias cell's netlist; no bench can show it
   * - R8
     - Hysteresis of about 2.4 mV against about 19 mV rms of noise at ``sh2``.
     - one hit counts several times
     - While ``out`` is high, four of the ten threshold sink units move from the bottom of Rth to
       ``vth``, so the hysteresis is 40 % of the threshold at every code and Ithr, about one noise
       sigma at code 8.
     - ``multipulse``: seeded input noise sized from ``.noise``, four hits at 2 fC and four at 1 fC,
       no hit with a second pulse at any corner (row ``multiple_pulses``)
   * - R8a
     - Review of the changed plan: on the ``.noise`` spectrum, a comparator with 40 % hysteresis gives
       a second pulse on 6.1 % of 2 fC hits at tt and 7.4 % at ss_hot (review's own model, 2621 hits),
       and 84 to 90 % at code 0. Eight hits a corner can't show such a rate, and the bench's flat
       input noise lacks the fast series noise.
     - hits counted twice
     - None yet: a release level tied to the baseline, or a re-arm hold-off, is the fix proposed.
       The tester's trim procedure on the model (white series noise, ideal comparator, 40 %
       hysteresis) counts a second pulse on 0.12 % of the injections within one noise sigma of the
       threshold at the chosen codes and on 0.42 % at code 8 (``make trim-procedure``). That model
       lacks the fast series noise of the review's, so it does not settle the rate.
     - Open (``hysteresis_rate`` in ``signoff/pending``)
   * - R9
     - The holder's 3.7 uA sink on the unfiltered ``vbn`` was the largest noise source.
     - enc fails
     - An nfet sink degenerated by 80 kOhm against a 2.3 uA pfet source degenerated by 200 kOhm
       with its gate filtered near 60 kHz. The range is -2.2 to +2.3 uA rather than a few tenths,
       because 30 mismatch samples need about +/-1.3 uA (see M1).
     - ``noise`` at ss_hot, as N1
   * - R10
     - The holder's 25:1 divider mismatch gave 0.155 fC of spread before trim.
     - threshold_spread fails in production
     - A pair of 40 um2 per side with lvt cascodes and a long mirror, no division.
     - ``trim``, 30 samples: 0.070 fC before trim (row ``threshold_spread_before_trim``), 0.019 fC
       after, ideal codes 5.8 to 10.0 (since T1)
   * - R11
     - The threshold current flowed out of ``vbl``, which moved 12.3 mV from code 0 to 15.
     - trim scan reads wrong until the holder settles
     - ``vth``, a flipped follower of the ``vbl`` branch, is the top of Rth, and the discriminator
       returns a copy of the threshold current to it, so it carries no net current. ``vbl`` passes
       100 kOhm and 1.7 pF.
     - ``vblstep``: 0.020 mV at tt and 0.032 mV at ss_hot since the trim became signed (row
       ``vbl_step``, T1)
   * - R12
     - The injector reference was one 0.5 x 0.5 um pfet whose sink left saturation at ss_cold.
     - supply and Kv at ss_cold
     - The reference is a 1.54/1 pfet_01v8_lvt and the injectors are pfet_01v8_lvt at L 1.
     - ``headroom``, which now lists every bias sink and source and the holder's correction, and
       finds the drawn blocks' devices in their extracted netlists by their nets: 102 mV at least
       over the corners, 125 mV at least at the crossed corners (after the last holder change,
       ``signoff sim``)
   * - H1
     - Review of the changed plan: at ff, 1.62 V, 105 C the discriminator's lvt pair keeps only 23 to
       34 mV across it, so the trip moves 7.5 mV (about 0.15 fC) from the programmed threshold
       (review's own DC run). Drawn, the discriminator did not fire at all there with res and cap
       high.
     - threshold drifts about 2 codes from a room-temperature trim; no pulse at the hot crossing
     - The loads and their copies are 32/2 and 16/2 (were 8/2 and 4/2), which lowers the pair's
       drains.
     - Open (``discriminator_pair_hot`` in ``signoff/pending``). With fast transistors at 105 C, at
       1.62 V and at 1.98 V, the discriminator's pair keeps little voltage across it. The threshold
       then rises against a trim made at 27 C, more at higher Ithr, and at trim code 15 with
       10.6 uA an 8 fC hit gives no pulse. No row covers it. Row ``function_crossed`` of
       ``signoff/gerstrip_crossings.toml`` runs the nominal threshold only; ``threshold`` prints
       the untrimmed threshold at code 8 at every locked corner
   * - H2
     - Fast transistors at 105 C, inside the specified ranges but at no listed corner, raise the
       threshold at a given Ithr and the crosstalk above every listed corner.
     - documents overclaimed
     - The documents name the conditions.
     - No row; ``discriminator_pair_hot``
   * - L1
     - The drawn preamplifier couples 12.3 fF from ``fb`` to ``in``, 5 % on top of Cf, and the drawn
       blocks add about 0.8 ns of peaking time.
     - peaking time off centre
     - The T-network capacitor unit was trimmed so that the extracted peaking time sits between the
       crossed corners; Cf itself was not shrunk.
     - ``xtalk`` on the extracted core at every corner (19.98 to 27.83 ns) and at the crossings
   * - L2
     - The headroom bench named devices inside the blocks, and a drawn block's extracted netlist
       numbers its devices afresh, so every run of it voided.
     - headroom unchecked on the extracted core
     - The bench finds each device by its model and nets in the netlist being simulated.
     - ``headroom``; ``tests/test_headroom.py``
   * - L3
     - The planted supply fault patched the preamplifier's schematic, which no bench reads once the
       preamplifier is drawn, so the fault went uncaught. A slip in integrator2's schematic went
       uncaught in the same way once integrator2 was drawn (1.448 mA with and without it,
       ``supply`` at tt).
     - a fault that proves nothing
     - The bias cell's two circuit faults are now made in its schematic and its layout script
       alike, so its extracted netlist carries them: XPV's length typed 0.15 for 1 um (1.83 mA,
       ``supply`` at tt), because the first slip, 800 for 80 um, is too wide to draw, and XP2's
       width typed 15.4 for 1.54 um (2.23 GHz, ``model`` at tt).
     - faults check of ``signoff/gerstrip.toml`` (rows ``supply_current`` and
       ``preamp_band_gbw``) and of ``signoff/gerstrip_bias.toml`` (row ``supply_current``)
   * - M1
     - A kit device with ``m=`` takes one mismatch draw for all its fingers, so the 32-finger input
       device spreads like one 0.75 um2 finger.
     - offsets pessimistic, holder range and noise larger than needed
     - None: the pessimism is kept, and the holder is sized for it.
     - ``trim``, 30 samples
   * - T1
     - A shared 8-bit DAC is to drive ``ithr``. With code 8 adding 5.8 uA of trim current, Ithr from 0
       to 10.6 uA moved the threshold only from 0.61 to 1.48 fC, and a large Ithr took the sense
       diode's overdrive out of the trim cascodes' headroom.
     - threshold range too narrow for the shared DAC
     - The trim is signed about code 8 (eight fixed units against the code's units, returned to
       ``ith`` through a pfet mirror), the units are a quarter of their old current, and Rth is
       17.7 kOhm, so Ithr alone sets the threshold at code 8: 2.35 uA for 1.0 fC with the
       discriminator a schematic, 2.0 uA with every block drawn.
     - ``threshold --at ithr=0,2.65u,10.6u`` at tt: 0.08, 1.11 and 4.03 fC; ``headroom`` adds Ithr
       10.6 uA at code 15 at every corner; ``trim``, 30 samples
   * - R13
     - ``make run`` on a fresh clone failed with "layout of gerstrip_preamp: there is no file
       build/gds/gerstrip_preamp.gds", because ``run`` simulated the drawn blocks without drawing
       them.
     - the README's first command fails
     - ``run`` depends on ``layout``, which now also draws the macro.
     - ``make run`` inside ``.ci/run`` on a fresh clone with an empty HOME
   * - R14
     - The noise bench put 18 pF from ``in`` to ground, while the sensor has both neighbours'
       preamplifiers present, whose input noise reaches the hit strip through 7 pF each. With three
       channels on the three-strip sensor, ENC read 2015 e at ss_hot and 1731 e at tt, against 1961 e
       and 1686 e.
     - ENC read 2.8 % low
     - The noise bench is the three-strip sensor with both neighbours as whole channels, and keeps
       its figure ``enc_e``.
     - ``noise`` at ss_hot and tt: 2035 e and 1749 e with every block drawn and the macro's wire
       loads (``signoff run signoff/gerstrip.toml``)
   * - R15
     - On the extracted core the noise ranking named fingers ("x1.xint1.x26.x0 7.45 %"), so no
       device could be named.
     - noise work blind
     - The ranking groups extracted devices back to their schematic devices by their nets, sums
       their fingers and prints the five largest under their names in ``cells/``.
     - ``noise``, whose printout at ss_hot starts "xh.xpre.XM1 37.47 %, xh.xint1.XRC 14.57 %";
       ``tests/test_noiseshare.py``
   * - R16
     - ``gerstrip_trimdac`` had a port ``vbnc`` and ``gerstrip_discriminator`` a port ``vbn`` that
       nothing inside used.
     - dead pins in a drawn block
     - Both ports were dropped before the blocks were drawn.
     - LVS of both blocks in their own configurations and in the macro
   * - R17
     - gdstk wrote the build time into each GDS, so every rebuilt layout differed from the run that
       the datasheet names.
     - the datasheet's inputs never match
     - Every GDS carries a fixed timestamp.
     - ``tests/test_layout.py``: two builds of every block, of the macro, the array and the LEF
       compared byte for byte
   * - R18
     - At the 1.0 fC threshold, 3.1 sigma of the noise at ss_hot, Rice's formula gives 83 to 206 kHz
       of noise counts a channel at ss_hot (review's hand calculation).
     - dark counts swamp low flux
     - The nominal threshold moves to 1.30 fC (Ithr 2.75 uA, DAC code 66), about 4 sigma of the
       noise at ss_hot, and the trim aims at it. The noise bench takes sigma and the zero-crossing
       rate from the spectrum at the discriminator's pair (R27) and gives the noise counts at the
       nominal threshold from Rice's formula.
     - Project row ``dark_rate`` of ``signoff/gerstrip.toml`` (at most 10 kHz, every corner): 1.11 kHz
       at ss_hot and 41 Hz at tt in ``.ci/run`` of fc63924; the seeded-noise check in
       ``doc/results/dark_rate_check.txt`` counted 8 firings where the formula gave 42, so the row is
       an upper bound
   * - R19
     - A coupling budget of 0.5 fF is about 50 times too loose for a CMOS net: 0.5 fF from the hit's
       ``out`` into a neighbour's ``in`` injects 0.9 fC, about 45 % crosstalk.
     - crosstalk fails on the drawn array
     - Coupling is budgeted by swing: at most 0.01 fF from ``out`` or a trim line of any channel to
       any channel's ``in``, ``sh1`` or ``sh2``, at most 0.5 fF from an analog net to a neighbour's.
       ``in`` and ``cal`` run on the macro's right side between grounded shields, ``out`` and the
       trim lines on its left behind a grounded shield, and the shared rails lie between channels.
     - ``coupling`` of ``signoff/gerstrip_channel.toml`` on the extracted array: 0.0067 fF from
       ``out_0`` to channel 0's ``sh2``, no coupling between channels above the 0.0010 fF that the
       extraction writes
   * - R20
     - With the trim bits, the calibration bit and the DAC code in the count chain, each shift of a
       readout changes every channel's threshold.
     - counts wrong on every line
     - The configuration has a chain of its own (the DAC's 8 bits, then 5 bits a slice), and
       holding registers drive the codes and take the chain only on ``update``. The count chain
       shifts only the shadow registers.
     - ``logic`` of ``signoff/gerstrip64.toml`` compares every code with its model on every clock
       while counts are read and while the configuration chain shifts with ``update`` low; the
       transistor bench ``readout`` (row ``block_function_typical``) loads the codes through the
       chain, counts during the shift and counts every code change after the load as an error
   * - R21
     - The threshold was Rth·(Ithr + Itrim) with code 8 adding 5.8 uA, so Ithr from 0 to 19 uA gave
       only 0.55 to 2.34 fC and overdrove the ``ith`` diode.
     - threshold range, headroom and spread fail
     - The trim is signed about code 8 and Rth is 17.7 kOhm, so Ithr alone sets the threshold (T1).
       The shared DAC gives 10/240 uA a code from its reference and 64 copies of 32/2 pfet mirrors
       under lvt cascodes.
     - as T1; rows ``thrdac_copy_spread`` (at most 1.5 %, 30 samples: 0.69 to 1.17 %),
       ``thrdac_monotonic`` (0 in every sample) and ``thrdac_headroom`` (134.5 mV at ss_cold) of
       ``signoff/gerstrip64.toml``, on the DAC's schematic, ``.ci/run`` of fc63924
   * - R22
     - ``out`` is high about 47 ns at 2 fC, a paralysable dead time that loses 4.6 % of photons at a
       1 MHz Poisson rate, so "every hit counted at 1 MHz" cannot hold.
     - count-rate claim false
     - The resolving time (the least spacing at which two 2 fC hits both count) is stated at every
       corner from a spacing scan, and the model gives the loss at 1 MHz from it. The count bench
       holds a pair at the corner's resolving time plus 10 %.
     - ``resolving`` of ``signoff/checks/once.toml`` (``doc/results/resolving_time.txt``): 59 ns
       (ff_cold) to 68 ns (ss_hot), a loss of 5.7 to 6.6 % at 1 MHz; the pair in ``count`` of
       ``signoff/gerstrip64.toml`` (row ``count_errors``, 0 at every corner)
   * - R23
     - The preamplifier was drawn 100.1 um wide, over a 100 um pitch that must also hold half of two
       shared rails, shields and tap rows.
     - minor: the pitch can't hold it
     - The preamplifier was turned to 66.1 um wide, and the widest block is now 77.5 um.
     - The macro is 100.0 um wide (``lef`` of ``signoff/gerstrip_channel.toml``;
       ``tests/test_layout.py``)
   * - R24
     - A latch that copies and clears the counter loses a hit that lands in the latch clock.
     - minor: lost counts
     - On latch the slice loads the counter with that clock's increment.
     - ``logic`` of ``signoff/gerstrip64.toml`` latches on a clock that counts a hit in most
       exposures; the fault ``latch_clears_counter`` gives 37 failures
   * - R25
     - Each channel draws Ithr plus about 2.5 times (Ithr + Itrim) from ``vdd``, about 1.51 mA at the
       DAC's top code with trim 15.
     - minor: supply at the top threshold
     - The supply bench also runs at Ithr 10.6 uA with trim 15, and the datasheet states it.
     - Project row ``supply_current_top`` of ``signoff/gerstrip.toml`` (reported): 1.438 to
       1.483 mA, 1.460 mA at tt, in ``.ci/run`` of fc63924
