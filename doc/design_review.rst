Design review
=============

The plan was reviewed before design by working concrete cases through it. Each failing case is kept
here with its severity, the fix and the run that covers it. A run named here is a bench in
``signoff/gerstrip.toml`` (the locked rows and the project rows) or ``signoff/gerstrip_crossings.toml``.
"Open" means the covering run exists but its row is not met yet, and the row stands in
``signoff/pending``. Every figure in the table comes from the schematic, from the bench named in its
row.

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
     - The model solves the three-strip node equations with the fitted input impedance.
     - Not built yet: the model and its bench are pending (``signoff/pending``).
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
     - ``signoff/gerstrip_crossings.toml``: rows ``peaking_time_crossed`` and ``crosstalk_crossed`` at
       ff, 1.62 V, 105 C with res and cap high, and at ss, 1.98 V, -40 C with res and cap low. Open:
       the schematic gives 28.2 ns and 17.8 ns, so the low crossing misses by 0.2 ns. A miss here
       counts toward the peaking-time select as a miss at a locked corner does.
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
       capacitor is MIM. They track the gate oxide by about -2.5 % and +1.8 % instead of -10 % and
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
