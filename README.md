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
  4 pF to backplane          RF 40k ‖ Cf 250f  T-network:    T-network:   │     ▲ ref = vbl - Rth·(Ithr + Itrim)
  7 pF to each neighbour     (tau_f 10 ns)     tau_f, tau_i  tau_i        │     │
                                                   ▲                      │  trim[3:0] ─► trimdac
                                                   └── baseline holder ◄──┘
 iref, ithr ─► bias (mirrors, filtered per amplifier; vbl replica; Ithr mirror; calibration capacitor)
```

The strip collects holes, so a hit is positive charge into `in`. The preamplifier and both
integrators invert, so the shaper output (`sh2`) falls from its baseline `vbl` by about 44 mV per fC,
and the discriminator's output is high while `sh2` is below its reference. The baseline holder keeps
`sh2` at `vbl` with a loop time constant of about 30 us.

## Results

Every figure below comes from the schematic (SPICE netlists of the cells with estimated wire loads),
from one run of `signoff run signoff/gerstrip.toml` and `signoff run signoff/gerstrip_crossings.toml`
on this commit. Nothing is drawn or extracted yet, and the Python model does not exist yet.

| Row | Limit | Result (schematic) | Worst corner | Status |
|---|---|---|---|---|
| Crosstalk, 2 fC | at most 15 % | 8.17 % at tt, 7.79 to 9.54 % over the corners | ff_cold | met |
| Crosstalk, stretch | at most 8 % | 9.54 % | ff_cold | missed (stretch) |
| Peaking time from the charge centroid | 18 to 30 ns | 22.6 ns at tt, 19.5 to 26.3 ns over the corners | ff_cold | met |
| Pulse errors, three strips, 2 fC | 0 | 0 at every corner |  | met |
| Wrong responses, whole-channel sequence | 0 | 0 | tt | met |
| Preamplifier phase margin, sensor load | at least 50 deg | 100 deg at tt, 97 deg worst | ss_hot | met |
| Integrator1 phase margin | at least 50 deg | 65 deg at tt, 64.8 deg worst | ss_cold | met |
| Integrator2 phase margin | at least 50 deg | 68 deg at tt, 67.2 deg worst | ss_hot | met |
| ENC (.noise estimate) | at most 2200 e | 2797 e | ss_hot | missed, pending |
| ENC, stretch | at most 1500 e | 2470 e | tt | missed (stretch) |
| Linearity 0.5 to 8 fC | within 5 % | 1.17 % | ss_cold | met |
| Threshold spread after trim (30 samples) | at most 0.07 fC rms | 0.016 fC | tt | met |
| Trim code needed (30 samples) | -0.5 to 15.5 | 2.9 to 13.7 | tt | met |
| Threshold spread before trim (30 samples) | reported | 0.155 fC rms | tt | reported |
| Supply current, one channel | at most 1.5 mA | 1.395 mA | tt | met |
| Model crosstalk against transistors | within 3 pp | no model yet |  | pending |
| Preamplifier Kv (project) | at least 150 | 211 at tt, 170 worst | ff_cold | met |
| Least headroom (project) | at least 100 mV | 122 mV at tt, 10 mV worst | ss_hot | missed, pending |
| Preamplifier margin, input open (project) | at least 50 deg | 38 deg at tt, 36 deg worst | ss_hot | missed, pending |
| Peaking time at crossed corners (project) | 18 to 30 ns | 28.2 ns and 17.8 ns | ss, 1.98 V, -40 C, res and cap low | missed, pending |
| Crosstalk at crossed corners (project) | at most 15 % | 9.56 % and 7.50 % |  | met |

The rows that are not met are listed with their reasons in `signoff/pending`, which `make check`
prints at its end.

## Pins

| Pin | Kind | Level |
|---|---|---|
| `in` | analog input | strip, positive charge, DC about 0.62 V at tt |
| `cal` | analog input | voltage step into 100 fF, 10 mV per fC |
| `out` | CMOS output | high while the shaper is past threshold |
| `trim3..trim0` | CMOS inputs | static trim code, 0 to 15; a higher code raises the threshold |
| `iref` | current input | 10 uA into a diode-connected NMOS |
| `ithr` | current input | global threshold current, 4.8 uA puts the trim range about 1.0 fC |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Commands

```
make run      # simulate the three-strip channel at tt, print crosstalk, peaking time and pulse counts
make check    # draw the layouts, install the Python packages in .venv, run the tests, run signoff on every configuration
make layout   # draw the preamplifier and first integrator into build/gds with gdstk
make pictures # render both layouts to doc/ with the klayout module
```

`make tables` regenerates the gm/ID and inverter delay tables in `tables/` with `tools/gmid.py`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench of `signoff/gerstrip.toml` at the corners and mismatch samples of the locked
specification and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

`signoff/gerstrip.limits.toml` is a locked copy of the specification's rows and corners and is never
edited here. `signoff/gerstrip_crossings.toml` holds the project's own rows at two corners that cross
the passives against the transistors.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the top `gerstrip_channel` that the benches include |
| `benches/` | ngspice testbenches, one per figure group |
| `gerstrip/` | product code: the crosstalk measurement, the sequence check and the trim procedure |
| `tables/` | generated gm/ID and inverter delay tables |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | the design review table and the design failures |
