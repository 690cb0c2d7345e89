# gerstrip

gerstrip is one readout channel for a silicon strip of an industrial X-ray line-scan sensor, a hard
macro in SKY130 with 1.8 V devices. A transimpedance preamplifier takes the strip's charge, a CR-RC2
shaper of two integrators forms a pulse that peaks in about 23 ns, and a continuous-time
discriminator with a 4-bit trimmed threshold gives a CMOS hit pulse. The figure that sets the design
is crosstalk into the two neighbouring strips, which couple through 7 pF each. It is set by the
preamplifier's input impedance in the signal band, so the preamplifier's input device carries 825 uA
and most of it comes from an injector, which leaves the cascode branch light and fast.

```
           cal ──┤100 fF├──┐
 strip ── in ──────────────┴─► preamp ──► integrator1 ──► integrator2 ──┬──► discriminator ──► out
  4 pF to backplane          RF 40k ‖ Cf 250f  T-network:    T-network:   │     ▲ ref = vth - Rth·(Ithr + Itrim)
  7 pF to each neighbour     (tau_f 10 ns)     tau_f, tau_i  tau_i        │     │
                                                   ▲                      │  trim[3:0] ─► trimdac
                                                   └── baseline holder ◄──┘
 iref, ithr ─► bias (mirrors, filtered below 100 kHz; vbl and its follower vth; Ithr mirror; calibration capacitor)
```

The strip collects holes, so a hit is positive charge into `in`. The preamplifier and both
integrators invert, so the shaper output (`sh2`) falls from its baseline `vbl` by about 44 mV per fC,
and the discriminator's output is high while `sh2` is below its reference. The baseline holder keeps
`sh2` at `vbl` with a loop time constant of about 5 us. The threshold hangs from `vth`, a follower of
`vbl` to which the discriminator returns the threshold current, so a code or Ithr change leaves the
held baseline alone. While `out` is high the threshold drops to 60 % of itself, which gives a
hysteresis that tracks the threshold.

## Results

The preamplifier and both integrators are drawn (`layout/`, pictures in `doc/`), and every channel
bench simulates their netlists extracted by Magic, with the other four blocks as schematics with
estimated wire loads. The table below was made before integrator2 was drawn, with the preamplifier
and integrator1 extracted and integrator1's pins still inside the block. The "Extracted core" column comes from one run of `make check` (`.ci/run` in a fresh
clone) on commit 274f65f, whose circuits, benches and model are those of this commit. Note that signoff labels these figures "on the schematic", because five blocks
are still schematics; its notes list which blocks were extracted. The "Schematic" column comes from
`signoff sim signoff/gerstrip.toml BENCH --schematic` on the same netlists, for the benches that the
drawn blocks touch most. The "Model" figures come from the Python model (`gerstrip/model.py`), fitted
at each corner by the `model` bench to an AC run of the extracted preamplifier and integrators.

| Row | Limit | Extracted core, worst (corner) | Schematic, worst | Status |
|---|---|---|---|---|
| Crosstalk, 2 fC | at most 15 % | 9.95 % (ff_cold), 8.70 % at tt | 9.66 % (ff_cold) | met |
| Crosstalk, stretch | at most 8 % | 9.95 % | 9.66 % | missed (stretch) |
| Peaking time from the charge centroid | 18 to 30 ns | 19.98 to 27.88 ns, 23.43 ns at tt | 19.38 to 27.23 ns | met |
| Pulse errors, three strips, 2 fC | 0 | 0 at every corner | 0 | met |
| Wrong responses, whole-channel sequence | 0 | 0 (tt) | not run | met |
| Preamplifier phase margin, sensor load | at least 50 deg | 101.1 deg (ss_hot) | 98.4 deg | met |
| Integrator1 phase margin | at least 50 deg | 72.6 deg (ss_hot) | 73.6 deg | met |
| Integrator2 phase margin | at least 50 deg | 65.5 deg (ss_hot) | 65.5 deg | met |
| Baseline holder phase margin | at least 50 deg | 78.9 deg (ff_cold) | 79.2 deg | met |
| ENC (.noise estimate) | at most 2200 e at ss_hot | 1961 e | 1959 e | met |
| ENC, stretch | at most 1500 e at tt | 1686 e | not run | missed (stretch) |
| Linearity 0.5 to 8 fC | within 5 % at ss_cold | 1.32 % | not run | met |
| Threshold spread after trim (30 samples, tt) | at most 0.07 fC rms | 0.020 fC | not run | met |
| Trim code needed (30 samples, tt) | -0.5 to 15.5 | 5.08 to 10.56 | not run | met |
| Threshold spread before trim (30 samples, tt) | reported; project row at most 0.10 fC | 0.080 fC | not run | met |
| Supply current, one channel | at most 1.5 mA at tt | 1.448 mA | not run | met |
| Model crosstalk against transistors | within 3 pp | 0.11 pp (tt), model against the extracted core | not run | met |
| Preamplifier open-input margin (project) | at least 50 deg | 55.2 deg (ss_hot) | 54.9 deg | met |
| Preamplifier Kv (project) | at least 150 | 168.4 (ff_cold) | 169.0 | met |
| Preamplifier gain-bandwidth in the crosstalk band (project, model fit) | at least 3.5 GHz | 4.07 GHz (ss_hot), model fit | not run | met |
| Least headroom, trim code 15 (project) | at least 100 mV | 102 mV (ss_cold) | not run | met |
| Baseline move on a code step (project) | under 1 mV | 0.14 mV (ss_hot) | not run | met |
| Wrong responses after power-up (project) | 0 | 0 at every corner | not run | met |
| Settling after power-up (project, stretch) | at most 50 us | 59.0 us (ss_hot), 29 to 41 us elsewhere | not run | missed (stretch) |
| Hits with a second pulse under noise (project) | 0 | 0 at every corner | not run | met |
| Threshold at code 8, untrimmed (project, reported) | none | 1.00 to 1.07 fC | not run | reported |

The datasheet (`doc/datasheet.rst`) gives every row at every corner with its view and run, the area
and the main curves, and `make datasheet` regenerates its tables and plots from finished sign-off runs.

At the crossed corners (`signoff/gerstrip_crossings.toml`, extracted core, same run), the peaking
time is 29.53 ns with fast transistors and slow passives at 1.62 V and 105 C, and 18.23 ns with slow
transistors and fast passives at 1.98 V and -40 C. Crosstalk is 10.03 % and 7.51 %, the least loop
margin 54.6 deg (open input), the holder's margin at least 79.5 deg, and the least headroom 125.5 mV.
Every crossed row is met, but the low crossing keeps only 0.2 ns of peaking margin, so the
peaking-time select is still listed.

The drawn blocks pass their own configurations (SIGNOFF PASS, zero DRC errors, LVS match). The
preamplifier and the holder keep to the channel macro's rules for a block: at most 78 um wide, so
that the 100 um column keeps room for rails and channels, with every pin at the edge that faces its
wiring. Integrator1 is 77.6 um wide, but its pins are still inside the block.

| Block | Area | Loop margin, extracted, worst corner |
|---|---|---|
| `gerstrip_preamp` | 6519 um2 | 101.1 deg (ss_hot), sensor load |
| `gerstrip_integrator1` | 3999 um2 | 71.5 deg (ss_hot), driven by the preamplifier, loaded by integrator2 |
| `gerstrip_integrator2` | 2907 um2 | 62.2 deg (ss_hot), driven by integrator1, loaded by the discriminator |
| `gerstrip_bias` | 8154 um2 | no loop; 1.449 mA of channel supply current at tt with the bias cell drawn |

The integrators' figures come from `signoff run` of their own configurations after integrator2 was
drawn and integrator1's pins were brought to its edges (before: integrator1 72.6 deg, integrator2
65.5 deg on its schematic). With both integrators drawn, `signoff sim` of the `xtalk` bench gives
the figures below. The other rows have not been run again since integrator2 was drawn.

| Corner | Crosstalk | Peaking time | Before, integrator2 as a schematic |
|---|---|---|---|
| tt | 8.70 % | 23.58 ns | 8.70 %, 23.43 ns |
| ss_hot | 8.41 % | 28.03 ns | not run |
| ss_cold | 8.36 % | 26.08 ns | not run |
| ff_cold | 10.01 % | 20.08 ns | not run |
| ff, 1.62 V, 105 C, res and cap high (crossed) | 10.03 % | 29.68 ns | 10.03 %, 29.53 ns |
| ss, 1.98 V, -40 C, res and cap low (crossed) | 8.09 % | 18.33 ns | 7.51 %, 18.23 ns |

The rise at the low crossing comes from drawing integrator2, because integrator1's new routing
alone leaves 7.51 % and 18.23 ns there. At the crossed corners the `loop` bench gives integrator2
67.2 and 59.4 deg and integrator1 74.4 and 69.9 deg.

Both integrators keep the pins on their edges for the channel column: the bias inputs, one `vdd`
and one `vss` pin on the left edge, and `vdd` and `vss` rails that also reach the right edge.

| Block | Box (um) | Bottom edge | Top edge | Right edge |
|---|---|---|---|---|
| `gerstrip_integrator1` | -34.7 1.0 42.8 52.6 | `in` (metal 2) | `hold` (metal 3) | `out` (metal 3), `fb` (metal 2) |
| `gerstrip_integrator2` | -13.54 1.0 42.8 52.6 | none | `out` (metal 3), `fb` (metal 2) | `in` (metal 2) |
| `gerstrip_bias` | 0 0 77.0 105.9 | `vbnt` (metal 2) | `iref`, `ithr`, `cal` (metal 3) | `inj`, `ith`, `vth` (metal 3) |

The rows and items that are not met or not built are listed with their reasons in
`signoff/pending`, which `make check` prints at its end. The whole of `.ci/run` took 12 min 45 s on
8 cores, of which the channel's specification run took 9 min 31 s and its faults 1 min 17 s.

## Pins

| Pin | Kind | Level |
|---|---|---|
| `in` | analog input | strip, positive charge, DC about 0.62 V at tt, 1 pF to `vss` inside |
| `cal` | analog input | voltage step into 100 fF, 10 mV per fC |
| `out` | CMOS output | high while the shaper is past threshold |
| `trim3..trim0` | CMOS inputs | static trim code, 0 to 15; code 8 adds nothing and a higher code raises the threshold |
| `iref` | current input | 10 uA into a diode-connected NMOS |
| `ithr` | current input | global threshold current, 2.35 uA for 1.0 fC at trim code 8, 0 to 10.6 uA for about 0 to 4 fC |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Commands

```
make run      # simulate the three-strip channel at tt, print crosstalk, peaking time and pulse counts
make check    # draw the layouts, install the Python packages in .venv, run the tests, run signoff on every configuration
make layout   # draw the seven blocks, the channel macro, its LEF and the three-channel array with gdstk
make pictures # render the layouts to doc/ with the klayout module
```

`make tables` regenerates the gm/ID and inverter delay tables in `tables/` with `tools/gmid.py`.

`make trim-procedure` runs the tester's trim procedure on 1000 noisy model channels and writes its
printout to `doc/results/trim_procedure.txt`. It reads the ENC, the peaking time and the 30 samples'
threshold edges at tt from a finished sign-off run in `build/signoff/gerstrip`, so run `make
signoff` first (or point `RUNS=` at another folder of runs). Each channel is scanned in charge at codes 4, 8 and 15, the code for 1.0 fC is
taken from the fitted 50 % points, and a last S-curve is taken at that code. Add `--csv DIR` to
`python3 -m gerstrip.trimprocedure` for the per-channel table and a few S-curves.

`make datasheet` writes the datasheet's tables and plots (`doc/datasheet/`) from the same runs, with
matplotlib, and runs the trim procedure again into `build/datasheet/trim` for its plots.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench of `signoff/gerstrip.toml` at the corners and mismatch samples of the locked
specification and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

`signoff/gerstrip.limits.toml` is a locked copy of the specification's rows and corners and is never
edited here. `signoff/gerstrip_crossings.toml` holds the project's own rows at two corners that cross
the passives against the transistors. `signoff/gerstrip_preamp.toml`,
`signoff/gerstrip_integrator1.toml` and `signoff/gerstrip_integrator2.toml` sign off the drawn blocks (DRC, LVS, extraction and their loop
margin). `signoff/gerstrip_bias.toml` signs off the bias cell the same way, with the channel's supply
current as its row.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `gerstrip_channel` that the benches include |
| `benches/` | ngspice testbenches, one per figure group |
| `gerstrip/` | product code: the channel model and its bench, the crosstalk measurement, the sequence check, the trim procedure and its S-curve fitter, the noise ranking and the headroom search |
| `layout/` | gdstk scripts of the drawn blocks and their picture generator |
| `tables/` | generated gm/ID and inverter delay tables |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | the design review table, the design failures and generated results (`doc/results/`) |
