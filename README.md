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

Every block is drawn (`layout/`, pictures in `doc/`), and the channel is a macro 100.0 um wide and
534.6 um long (53 459 um2) that abuts its neighbours on both long edges, where they share the `vdd`
and `vss` rails. Every channel bench simulates all seven blocks from their netlists extracted by
Magic, with the wiring between blocks as capacitance read from the macro's extraction
(`tools/wireloads.py`). Crosstalk also runs on three abutted channels extracted whole
(`gerstrip_array3`), with the wiring between blocks and between neighbours. The figures below come
from one run of `.ci/run` on a fresh clone with an empty HOME on commit fc63924, which took 49 min
on 8 cores with the configurations three at a time. The "Model" figures come from the Python
model (`gerstrip/model.py`), fitted at each corner by the `model` bench to an AC run of the
extracted preamplifier and integrators.

| Row | Limit | Every block extracted, worst (corner) | Status |
|---|---|---|---|
| Crosstalk, 2 fC | at most 15 % | 8.38 to 9.14 %, 9.14 % (ff_cold)[^hot] | met |
| Crosstalk on the array extracted whole | at most 15 % | 8.38 to 9.14 %, 9.14 % (ff_cold)[^hot] | met |
| Crosstalk, stretch | at most 8 % | 9.14 % (ff_cold)[^hot] | missed (stretch) |
| Peaking time from the charge centroid | 18 to 30 ns | 20.43 to 27.48 ns, 23.68 ns at tt | met |
| Pulse errors, three strips, 2 fC | 0 | 0 at every corner | met |
| Wrong responses, whole-channel sequence | 0 | 0 (tt) | met |
| Preamplifier phase margin, sensor load | at least 50 deg | 101.1 deg (ss_hot) | met |
| Integrator1 phase margin | at least 50 deg | 68.8 deg (ss_cold) | met |
| Integrator2 phase margin | at least 50 deg | 61.0 deg (ss_hot) | met |
| Baseline holder phase margin | at least 50 deg | 78.4 deg (ff_cold) | met |
| ENC (.noise estimate, three-strip sensor) | at most 2200 e at ss_hot | 2035 e | met |
| ENC, stretch | at most 1500 e at tt | 1748 e | missed (stretch) |
| Linearity 0.5 to 8 fC | within 5 % at ss_cold | 1.35 % | met |
| Threshold spread after trim to 1.30 fC (30 samples, tt) | at most 0.07 fC rms | 0.023 fC | met |
| Trim code needed (30 samples, tt) | -0.5 to 15.5 | 5.28 to 10.41 | met |
| Threshold spread before trim (30 samples, tt) | reported; project row at most 0.10 fC | 0.090 fC | met |
| Supply current, one channel, nominal threshold | at most 1.5 mA at tt | 1.432 mA | met |
| Model crosstalk against transistors | within 3 pp | 0.43 pp (ff_cold), 0.41 pp at tt | met |
| Coupling from `out` or a trim line to any `in`, `sh1`, `sh2` (array, project) | at most 0.01 fF | 0.0067 fF, `out_0` to channel 0's `sh2` | met |
| Coupling from an analog net to a neighbour's `in`, `sh1`, `sh2` (array, project) | at most 0.5 fF | none written; the extraction writes couplings down to 0.0010 fF | met |
| Preamplifier open-input margin (project) | at least 50 deg | 55.8 deg (ss_hot) | met |
| Preamplifier Kv (project) | at least 150 | 170.5 (ff_cold) | met |
| Preamplifier gain-bandwidth in the crosstalk band (project, model fit) | at least 3.5 GHz | 4.10 GHz (ss_hot) | met |
| Least headroom, trim code 15, nominal Ithr and Ithr for 4 fC (project) | at least 100 mV | 102 mV (ss_cold) | met |
| Baseline move on a code step (project) | under 1 mV | 0.067 mV (ff_cold) | met |
| Wrong responses after power-up (project) | 0 | 0 at every corner | met |
| Settling after power-up (project, stretch) | at most 50 us | 60.0 us (ss_hot), 30 to 42 us elsewhere | missed (stretch) |
| Hits with a second pulse under noise (project) | 0 | 0 at every corner | met |
| Threshold at code 8, Ithr 2.75 uA, untrimmed (project, reported) | none | 1.28 to 1.33 fC at the four corners; higher with fast transistors at 105 C | reported |
| Noise counts at the nominal 1.30 fC threshold, Rice's formula (project) | at most 10 kHz | 1.11 kHz (ss_hot), 41 Hz at tt | met |
| Supply current at the DAC's top code with trim 15 (project, reported) | none | 1.438 to 1.483 mA, 1.460 mA at tt | reported |

[^hot]: These corners do not include fast transistors at 105 C, which lie inside the specified
    ranges and give higher crosstalk than any corner listed.

At the crossed corners (`signoff/gerstrip_crossings.toml`, same run) the peaking time is 29.73 ns
with fast transistors and slow passives at 1.62 V and 105 C and 18.58 ns with slow transistors and
fast passives at 1.98 V and -40 C, crosstalk is 10.02 % and 8.12 %, the channel fires on the hit at
both, the least loop margin is 55.2 deg (open input) and the least headroom 110.1 mV. The fast side
keeps only 0.27 ns of peaking margin, so the peaking-time select is still listed.

The datasheet (`doc/datasheet.rst`) gives every row at every corner with its view and run, the
areas and the main curves, and `make datasheet` regenerates its tables and plots from finished
sign-off runs.

### The macro

The blocks sit in signal order in one column between the shared rails, `in` at the bond end at
the bottom and `out`, `trim3..0`, `cal`, `iref` and `ithr` at the top. The bias lines run down a
channel on the left, behind a grounded shield from `out` and the trim lines, and `sh1`, `sh2`, `ith`,
`vth` and the calibration line run on the right, the calibration line between grounded shields.
A substrate tap row runs under each rail. `layout/gerstrip_channel.py` also writes the LEF
abstract (`build/lef/gerstrip_channel.lef`) and the three-channel array, the middle channel mirrored.

| Block | Width x length (um) | Drawn area (um2) | Own configuration, worst |
|---|---|---|---|
| `gerstrip_preamp` | 66.1 x 101.3 | 6696 | 101.1 deg (ss_hot), sensor load |
| `gerstrip_integrator1` | 77.5 x 51.6 | 3999 | 69.0 deg (ss_hot) |
| `gerstrip_baseline` | 77.0 x 91.8 | 7066 | 78.9 deg (ff_cold) |
| `gerstrip_integrator2` | 56.3 x 51.6 | 2907 | 62.2 deg (ss_hot) |
| `gerstrip_discriminator` | 73.0 x 50.5 | 3687 | no pulse error at any corner |
| `gerstrip_trimdac` | 58.2 x 29.9 | 1742 | no pulse error at any corner |
| `gerstrip_bias` | 77.0 x 105.9 | 8154 | 1.425 mA of channel supply current (tt) |
| `gerstrip_channel` | 100.0 x 534.6 | 53 459 | crosstalk and coupling rows above |
| `gerstrip_array3` | 300.0 x 534.6 | 160 377 | |

The blocks fill 64 % of the macro. In the same run the array's extraction took 52 s, and its
transient 4 min 43 s to 6 min 20 s a corner (ff_cold the longest), beside two other configurations
on the 8 cores; run alone (`signoff run signoff/gerstrip_channel.toml`, 6 cores) the transients took
1 min 45 s to 2 min 24 s. The whole configuration took 8 min 2 s in the run of 9fc1aec and 13 min 53 s
in that of fc63924. The longest
configuration is `signoff/gerstrip.toml` (45 min 48 s in the run of fc63924, beside `signoff/gerstrip64.toml`'s 20 min 9 s), whose trim bench simulates 30 mismatch
samples of about 40 transients each on the extracted channel. The extracted channel holds 701
devices against about 200 in the schematics, because each finger and dummy is a device, so each
transient takes about 3.7 s.

### The readout slice

The readout slice (`rtl/gerstrip_slice.sv`) is hardened by the stock OpenROAD flow for sky130hd,
configured in `flow/`. `flow/run.sh` runs it from synthesis to the routed slice and KLayout's DRC on
two threads, in `build/flow` (in `$SIGNOFF_DIR/flow` under signoff), and prints the figures below
as `name = number`. Add `--report` to read them again from a finished run. The bench `flow` of
`signoff/gerstrip64.toml` runs the same script.

The routed slice is timed at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries with a 5 %
derate, early and late. `clk` runs at 100 MHz, `cfg_clk` at 50 MHz and `hit` clocks the toggle flop
as a clock of its own. The three clocks are asynchronous, and the toggle reaches `clk` only through
the two-flop synchroniser, which is not timed. Once the tree is built, the port delays count from
the registers' mean clock arrival. The count chain's input and output budgets add up to 12 ns, more
than the 10 ns period, so the link between two abutted slices is covered. Hold is repaired at the
receiving slice, so `sdo` leaves `shadow[15]` through its port buffer alone.

| Port | Edge | Clock | Delay, max and min (ns) |
|---|---|---|---|
| `sdi`, `sdo` | left and right, 20.74 um up | `clk` | input 6.0 and 0, output 6.0 and 0 |
| `cfg_in`, `cfg_out` | left and right, 54.74 um up | `cfg_clk` | input 12.0 and 0, output 12.0 and 0 |
| `expose`, `latch`, `shift`, `rst_n` | bottom | `clk` | input 5.0 and 0 |
| `update` | bottom | `cfg_clk` | input 10.0 and 0 |
| `clk`, `cfg_clk` | bottom | | |
| `hit` | top | `hit` | |
| `trim[3:0]`, `calen` | top | `cfg_clk` | output 10.0 and 0 |
| `vccd`, `vssd` | met5 straps across the slice | | |

| Figure | Slow library | Fast library | Limit |
|---|---|---|---|
| Worst setup slack | 0.747 ns | 3.447 ns | at least 0 |
| Worst hold slack | 0.507 ns | 0.116 ns | at least 0 |
| Routing DRC errors, KLayout DRC errors, antenna nets | 0, 0, 0 | | 0 in all |

The die is 100.0 um by 80.0 um (8000 um2) and holds 299 standard cells, 81 of them taps, at 40.6 %
utilisation. The worst setup path runs from `expose`, after its 5 ns budget, through the counter's
increment and full-scale compare at the slow library. These figures come from `signoff sim
signoff/gerstrip64.toml flow --corner tt` on a fresh clone with an empty HOME, where the flow's
steps took 83 s (`runtime_s`, the sum of the times that the steps log) and the whole script 1 min
51 s.

## Pins

| Pin | Kind | Level |
|---|---|---|
| `in` | analog input | strip, positive charge, DC about 0.62 V at tt, 1 pF to `vss` inside |
| `cal` | analog input | voltage step into 100 fF, 10 mV per fC |
| `out` | CMOS output | high while the shaper is past threshold |
| `trim3..trim0` | CMOS inputs | static trim code, 0 to 15; code 8 adds nothing and a higher code raises the threshold |
| `iref` | current input | 10 uA into a diode-connected NMOS |
| `ithr` | current input | global threshold current, 2.75 uA for the nominal 1.30 fC at code 8, 0 to 10.6 uA for about 0.1 to 4.2 fC at tt and 27 C. With fast transistors at 105 C the threshold is higher, and the top of the range can give no pulse below 8 fC. |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Commands

```
make run      # simulate the three-strip channel at tt, print crosstalk, peaking time and pulse counts
make check    # draw the layouts, install the Python packages in .venv, run the tests, run signoff on every configuration
make layout   # draw the seven blocks, the channel macro, its LEF and the three-channel array with gdstk
make pictures # render the layouts to doc/ with the klayout module
flow/run.sh   # harden the readout slice with the OpenROAD flow and print its slack, violations and size
```

`make tables` regenerates the gm/ID and inverter delay tables in `tables/` with `tools/gmid.py`.

`make trim-procedure` runs the tester's trim procedure on 1000 noisy model channels and writes its
printout to `doc/results/trim_procedure.txt`. It reads the ENC, the peaking time and the 30 samples'
threshold edges at tt from a finished sign-off run in `build/signoff/gerstrip`, so run `make
signoff` first (or point `RUNS=` at another folder of runs). Each channel is scanned in charge at codes 4, 8 and 15, the code for 1.30 fC is
taken from the fitted 50 % points, and a last S-curve is taken at that code. Add `--csv DIR` to
`python3 -m gerstrip.trimprocedure` for the per-channel table and a few S-curves.

`make datasheet` writes the datasheet's tables and plots (`doc/datasheet/`) from the same runs, with
matplotlib, and runs the trim procedure again into `build/datasheet/trim` for its plots.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It
runs every bench of `signoff/gerstrip.toml` at the corners and mismatch samples of the locked
specification and holds each figure to its limit. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

The `*.limits.toml` files are locked copies of the specification's rows and corners and are never
edited here. Each configuration includes its own:

| Configuration | Kind | What it signs off |
|---|---|---|
| `signoff/gerstrip.toml` | models | every channel row at the four corners, every block extracted, and the model |
| `signoff/gerstrip_crossings.toml` | models | the project's rows at two corners that cross the passives against the transistors |
| `signoff/gerstrip_channel.toml` | analog | the macro and the three-channel array: DRC, LVS, LEF, crosstalk on the array extracted whole, and the coupling rows |
| `signoff/gerstrip_preamp.toml`, `signoff/gerstrip_integrator1.toml`, `signoff/gerstrip_integrator2.toml`, `signoff/gerstrip_baseline.toml` | analog | each block drawn and extracted, with its loop margin |
| `signoff/gerstrip_discriminator.toml`, `signoff/gerstrip_trimdac.toml` | analog | each block drawn and extracted, on the three-strip bench |
| `signoff/gerstrip_bias.toml` | analog | the bias cell drawn and extracted, on the supply current |
| `signoff/gerstrip64.toml` | models | the 64-channel block: counting on three transistor channels with the slices co-simulated, the readout sequence, the threshold DAC and the bias bank, the readout logic's bench and the slice's flow |

`make signoff` runs the configurations three at a time (`SIGNOFF_JOBS`) and prints each one's
report whole, with the time it took, once it ends. `signoff/gerstrip64.limits.toml` locks the rows
of the 64-channel block. `signoff/checks/once.toml` holds two checks that are run once and
recorded rather than in CI: the seeded-noise check of the dark rate and the resolving-time scan.

## 64-channel block

The 64-channel block counts photons on 64 strips at the 100 um pitch. A bias bank copies the
block's 10 uA reference into every channel's `iref`, and a shared 8-bit threshold DAC copies its
current into every channel's `ithr`, so one code sets the threshold of the whole line and each
channel's trim removes its own offset. Each channel's `out` clocks a readout slice that counts its
hits in 16 bits while the next line is read out.

```
 10 uA ───────► gerstrip_biasbank ─ 64 × 10 uA ──────────► iref  ┐
 10 uA ───────► gerstrip_thrdac  ─ 64 × Ithr ────────────► ithr  ┤ 64 × gerstrip_channel ◄─ strip 0..63
                   ▲ dac7..dac0                    trim3..0 ─────►┘        │ out
                   │                                                       ▼
 cfg_in ─► DAC link (8) ─► slice 0 (5) ─► ... ─► slice 63 (5) ─► cfg_out   64 × gerstrip_slice
 clk, rst_n, expose, latch, shift ──────────────────────────────────────► sdo ◄─ slice 0 ◄─ ... ◄─ slice 63 ◄─ sdi
```

| Cell | Ports | Contents |
|---|---|---|
| `gerstrip_thrdac` | `dac7..dac0 iref ithr0..ithr63 vdd vss` | 255 binary-weighted sinks of 41.7 nA (10 uA / 240) from one 10 uA reference, summed into a master and copied 64 times by 32/2 pfet mirrors under lvt cascodes; the copies' gate line is filtered by 300 kOhm and the copies' gates |
| `gerstrip_biasbank` | `iref iref0..iref63 vdd vss` | 64 copies of the 10 uA reference, 20/2 pfet mirrors under lvt cascodes, the same line filter |
| `gerstrip_slice` | `hit clk rst_n expose latch shift sdi sdo cfg_clk cfg_in cfg_out update trim[3:0] calen` | hit capture, 16-bit counter, shadow register and count link; configuration link with holding registers |

The nominal threshold is 1.30 fC, about 4 sigma of the noise at ss_hot, which DAC code 66 (2.75 uA)
gives at trim code 8. Both current cells are fed by their reference currents alone, so they need no
start-up. The DAC's filtered gate line takes about 25 us to settle after a code load (in the
`readout` bench of the run below, on the DAC's schematic, the centre channel's `ithr` pin still
moves 1.2 mV between 25 and 29 us), so you load the DAC code before a scan and leave it.

The block's figures come from `signoff/gerstrip64.toml` in the `.ci/run` of commit fc63924 (the
channel blocks extracted, the DAC and the bank from their schematics, which are not drawn):

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| Hits not counted exactly once, counts from sub-threshold hits or neighbours (`count`) | 0 | 0 at every corner | met |
| Wrong words, wrong loads and code changes in the configuration, exposure and readout sequence (`readout`) | 0 | 0 (tt) | met |
| Logic bench failures, reset unknowns (`logic`) | 0 | 0, 0 | met |
| Slice setup and hold slack, slow and fast libraries, 5 % derate (`flow`) | at least 0 | 0.747 ns (slow), 0.116 ns (fast) | met |
| Slice routing, DRC and antenna violations (`flow`) | 0 | 0 | met |
| DAC full scale, code 255 (project) | 9.54 to 11.66 uA | 10.49 uA (ss_cold) to 10.63 uA (ff_cold) | met |
| DAC code steps that fall, 64 copies, 30 samples (project) | 0 | 0 in every sample, worst DNL 0.40 LSB | met |
| DAC copy spread at code 255, 30 samples (project) | at most 1.5 % rms | 0.69 to 1.17 % | met |
| The same at the input (project, reported) | none | 0.028 to 0.048 fC | reported |
| DAC gate line noise bandwidth (project) | at most 100 kHz | 48.1 kHz (ff_cold) | met |
| Bias bank mean, spread over 30 samples (project) | 9 to 11 uA, at most 2 % rms | 9.76 uA (ss_cold), 0.76 to 1.18 % | met |
| Least headroom of every DAC and bank device, code 255 (project) | at least 100 mV | 134.5 mV (ss_cold) | met |

The count bench runs three channels on the three-strip sensor with the DAC at code 66 and the bank
on their references, and the three slices co-simulated in Icarus through ngspice's `d_cosim`. The
centre strip gets seven windows of hits: single 2 fC hits, 0.5 fC hits that must not count, and one
pair of 2 fC hits at the corner's resolving time plus 10 %. The slices latch at the end of each
window and every count is compared, the neighbours' too.

A photon that arrives while `out` is still high gives no new edge, so the channel is a paralysable
counter. The resolving time, the least spacing at which two 2 fC hits both count, comes from a
spacing scan of pairs in 5 ns and then 1 ns steps (`signoff sim signoff/checks/once.toml resolving
--corner CORNER`, run once before commit fc63924 with its count deck, every channel block extracted, the DAC and the bank from their
schematics, recorded in `doc/results/resolving_time.txt`). The model's loss at a 1 MHz
Poisson rate is 1 - exp(-rate × resolving time) (`gerstrip.model.counting_loss`).

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Resolving time | 64 ns | 68 ns | 65 ns | 59 ns |
| Loss at 1 MHz, model | 6.20 % | 6.57 % | 6.29 % | 5.73 % |

The readout bench loads trim codes 7, 8 and 9, calibration enables and DAC code 66 through the
configuration chain of a three-slice cut, waits for the DAC, counts one exposure of 1, 3 and 2 hits,
latches and shifts the words out while two more hits arrive, and reads those in a second readout.
Every code is watched from the load on, and any change counts as an error.

## Readout logic

Each channel of the 64-channel block feeds a readout slice (`rtl/gerstrip_slice.sv`), and
`rtl/gerstrip_readout.sv` chains 64 slices behind the threshold DAC's configuration link.

### Driving the block

The block runs on two clocks that are asynchronous to each other, `clk` (100 MHz) for counting and
readout and `cfg_clk` (50 MHz) for the configuration. Drive every control from the rising edge of
its clock. Release `rst_n` after a rising edge of `clk` with `cfg_clk` stopped. Reset leaves the DAC
at code 255, the top of the threshold range, every trim code at 8 and calibration off.

1. Load the configuration. With `update` low, clock 328 bits into `cfg_in` on `cfg_clk`, the far end
   of the chain first (slice 63 down to slice 0, then the DAC code), and then hold `update` high for
   one more rising edge. The codes change only at that edge, so you can load while the block counts.
2. Expose. Hold `expose` high, and every slice counts its channel's hits in 16 bits, stopping at
   65535.
3. Latch. At the end of the line, hold `latch` high for one rising edge of `clk`. Every count moves
   to its shadow register, and the counters start on the next line at once.
4. Read out. Hold `shift` high for 1024 `clk` periods and sample `sdo` at each of those rising edges.
   Slice 0's word comes first, most significant bit first. The readout takes 10.24 us at 100 MHz,
   while the next line counts.

The datasheet's section "64-channel block" gives the ports, the bit order of both chains and the
timing.

### Logic bench

The `logic` bench of `signoff/gerstrip64.toml` compiles the slice and the chain with the
testbenches in `benches/logic/` in Icarus Verilog and prints two figures:

| Figure | What it counts |
|---|---|
| `failures` | wrong words read from `sdo`, wrong `sdi` bits after the chain, wrong codes after an update, codes that differ from the model on any clock, wrong `cfg_out` bits, wrong full-scale words, and each case that a run must meet but did not (a latch on a counted hit, a hit with `expose` low, a hit at full scale) |
| `reset_unknowns` | output bits of the chain and of one slice alone that are X or Z, during and after reset with the clocks idle and running, and `sdo` bits of the first readout after reset |

You can run it by hand, on the RTL or on a patched copy of it:

```
python3 -m gerstrip.logicbench                 # logs and images in build/logic
python3 -m gerstrip.logicbench --rtl DIR       # the RTL from DIR in place of rtl/
signoff sim signoff/gerstrip64.toml logic --corner tt
```

The reference model (`benches/logic/readout_model.sv`) is written from the block's description,
not from the RTL. It counts a hit on the third rising `clk` edge after the hit's rising edge, while
`expose` is high at that edge. The runs have fixed seeds:

| Run | Design | Seed | Stimulus |
|---|---|---|---|
| `chain4` | 4 slices | 1 | 12 exposures, then 65 534, 65 535, 65 536 and 65 540 hits into the four slices, then one more exposure |
| `chain3` | 3 slices | 3 | 16 exposures |
| `chain64` | 64 slices | 2 | 4 exposures |
| `reset64` | 64 slices, and one slice alone | none | reset with the clocks idle, then running |

In each exposure every slice gets hits 3 to 600 ns wide, with their rising edges at any phase of
`clk` and at least two clock periods apart, and `expose` toggles at random in every other
exposure. Most latches fall on a clock that counts a hit, and some have `shift` high as well. The
readout then shifts every word and 16 bits of `sdi` out, with pauses, while the next exposure
counts. Random configuration codes are loaded twice in each run, and during some readouts the
configuration chain shifts with `update` low. The four runs take about 20 s.

The testbenches assert `rst_n` after time zero. A `rst_n` that starts low gives the flops no
falling edge in Icarus, so the configuration registers, whose clock is idle, would stay unknown.

Two planted faults cover the figures. `latch_clears_counter` clears the counter on a latch and
gives 37 failures, and `shadow_without_reset` drops the shadow register's reset and gives 8 reset
unknowns. `signoff run signoff/gerstrip64.toml --only faults` plants both.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, the top `gerstrip_channel` that the benches include, and the block's threshold DAC and bias bank |
| `rtl/` | SystemVerilog of the readout slice and of the block's chain of slices |
| `flow/` | the slice's OpenROAD configuration, constraints and hooks, and `run.sh` |
| `benches/` | ngspice testbenches, one per figure group, and the readout logic's Icarus testbenches with the wrappers that the count and readout benches co-simulate (`benches/logic/`) |
| `gerstrip/` | product code: the channel model and its bench, the crosstalk measurement, the sequence check, the trim procedure and its S-curve fitter, the noise ranking and dark rate, the headroom search, the DAC and headroom benches of the block, the count, readout and resolving-time benches, the readout logic bench and the slice's flow script |
| `layout/` | gdstk scripts of the drawn blocks, of the channel macro with its LEF and the three-channel array, and the picture generator |
| `tools/` | the datasheet generator, the gm/ID table generator and the wire-load reader of the macro's extraction |
| `tables/` | generated gm/ID and inverter delay tables |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | the design review table, the design failures and generated results (`doc/results/`) |
