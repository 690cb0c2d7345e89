"""Model crosstalk against the transistors"""

import os
import sys
from pathlib import Path

import numpy as np

from gerstrip import model
from gerstrip.crosstalk import CrosstalkError, measure_file
from gerstrip.ngspice import SimulationError, run, signoff_netlist
from gerstrip.waveform import WaveformError, read_waveform

DETECTOR = 18e-12
SHAPER_POLES = 5
STEP = 10e-12
WINDOW = 150e-9

AC_BENCH = """
.include {root}/benches/probe.spice
.include {root}/cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Ithr vdd ithr 2.75u
Vhigh high 0 {{vdd}}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
Rcal cal 0 50

* sensor, neighbours at AC ground
Cdet in 0 {detector}

* channel from its blocks, the preamplifier's loop opened at fb
Xbias iref ithr cal in ith vbp vpi vcas vbn vbnt vbl vth vdd 0 gerstrip_bias
Xpre in pre pre_fb vbp vpi vcas vbn vdd 0 gerstrip_preamp
Xint1 pre sh1 sh1 hold vbp vpi vcas vbn vdd 0 gerstrip_integrator1
Xint2 sh1 sh2 sh2 vbp vpi vcas vbn vdd 0 gerstrip_integrator2
Xbl sh2 vbl hold vbp vbn vdd 0 gerstrip_baseline
Xdac t3 t2 t1 t0 ith vbnt vdd 0 gerstrip_trimdac
Xdisc sh2 vth ith out vbp vdd 0 gerstrip_discriminator
Cl out 0 20f
Xp_pre pre pre_fb tian_probe

* wiring between the blocks, as in the channel
Xwire in pre sh1 sh2 hold vbl ith vth out t3 t2 t1 t0 cal iref ithr vbp vpi vcas vbn vbnt 0
+ gerstrip_wireloads

.control
set num_threads=1
op
alter @v.xp_pre.vprobe[acmag] = 1
ac dec 40 1e5 1e9
let feedback = i(v.xp_pre.vprobe)
set wr_singlescale
set wr_vecnames
wrdata preamp_ac.dat v(in) v(pre) v(pre_fb) feedback v(sh2)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def write_ac_deck(path):
    root = Path.cwd()
    path.write_text("gerstrip preamplifier open loop\n" + signoff_netlist()
                    + AC_BENCH.format(root=root, detector=DETECTOR))


def write_xtalk_deck(path):
    root = Path.cwd()
    deck = (root / "benches" / "xtalk.sp").read_text().splitlines()
    body = [line.replace(".include cells/", f".include {root}/cells/") for line in deck[1:]]
    path.write_text("gerstrip crosstalk, three strips, for the model\n" + signoff_netlist() + "\n"
                    + "\n".join(body) + "\n")


def complex_columns(path, names):
    waveform = read_waveform(path)
    columns = {}
    index = 1
    while index < len(waveform.names):
        name = waveform.names[index]
        if index + 1 >= len(waveform.names) or waveform.names[index + 1] != name:
            raise BenchError(f"{path}: {name} is not a complex vector")
        columns[name.lower()] = waveform.data[:, index] + 1j * waveform.data[:, index + 1]
        index += 2
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return waveform.data[:, 0], columns


def fit_preamp(path):
    """Preamplifier and integrators from the open-loop run.

    The probe's current is all that flows through RF and Cf, and it all leaves the input node
    through the detector and the preamplifier's own input capacitance.
    """
    names = ("v(in)", "v(pre)", "v(pre_fb)", "feedback", "v(sh2)")
    frequency, columns = complex_columns(path, names)
    v_in, v_out, v_fb, i_fb, v_sh2 = (columns[name] for name in names)
    gain = -v_out / v_in
    feedback = (v_fb - v_in) / i_fb

    kv, tau_p0 = model.fit_open_loop(frequency, gain)
    rf, cf = model.fit_feedback(frequency, feedback)
    cin = model.fit_capacitance(frequency, i_fb / v_in) - DETECTOR
    if cin < 0:
        raise BenchError(f"input capacitance fits below the detector's ({cin * 1e12:.3f} pF)")
    shaper = model.fit_poles(frequency, v_sh2 / v_out, SHAPER_POLES, model.CROSSTALK_BAND_HZ)
    return {
        "preamp": model.Preamp(rf=rf, tau_f=rf * cf, kv=kv, tau_p0=tau_p0, cin=cin),
        "shaper": shaper,
        "frequency": frequency,
        "zin": feedback / (1 + gain),
    }


def bench_pulse(times):
    """The three-strip bench's hit (1 ns with 0.25 ns edges) as unit charge per second."""
    edges = [0, 0.25e-9, 0.75e-9, 1e-9]
    current = np.interp(times, edges, [0, 1, 1, 0], left=0, right=0)
    return current / np.trapezoid(current, times)


def strip_responses(preamp, shaper, times):
    """Shaper outputs of the left, hit and right channels for unit charge into the hit strip.

    Each channel turns its input current into -ZF(s) / P(s) at integrator2's output, the
    preamplifier inverting and P the fitted integrators.
    """
    pulse = bench_pulse(times - STEP)

    def channel(index):
        return lambda s: (-model.feedback_impedance(s, preamp) / model.polynomial(s, shaper)
                          * model.strip_currents(s, preamp, model.Sensor())[..., index])

    return [model.pulse_response(channel(index), times, pulse) for index in range(3)]


def predict(preamp, shaper):
    times = np.arange(1, int(WINDOW / STEP) + 1) * STEP
    left, hit, right = strip_responses(preamp, shaper, times)
    centroid = STEP + 0.5e-9
    hit_peak = model.peak(times, hit)
    crosstalk, neighbour_peak = model.crosstalk(hit_peak, model.peak(times, left),
                                                model.peak(times, right))
    return {
        "times": times,
        "traces": (left, hit, right),
        "hit": hit_peak,
        "neighbour": neighbour_peak,
        "crosstalk_pct": crosstalk,
        "peaking_ns": (hit_peak.time - centroid) * 1e9,
        "gain_mv_fc": abs(hit_peak.value) * 1e-15 * 1e3,
    }


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    np.savetxt(path, rows, fmt="%.6e", header=" ".join(names), comments="")


def save_curves(workdir, preamp, frequency, transistor_zin, prediction):
    """Input impedance and model pulses for the datasheet."""
    model_zin = model.input_impedance(2j * np.pi * frequency, preamp)
    write_table(workdir / "zin.dat", ("frequency", "transistors_ohm", "model_ohm"),
                (frequency, np.abs(transistor_zin), np.abs(model_zin)))
    left, hit, right = prediction["traces"]
    write_table(workdir / "model_pulses.dat", ("time", "left", "hit", "right"),
                (prediction["times"], left * 1e-15, hit * 1e-15, right * 1e-15))


def main():
    if sys.argv[1:]:
        print(f"modelbench: error: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"])

        # Fit the preamplifier and shaper
        ac_deck = workdir / "preamp_ac.sp"
        write_ac_deck(ac_deck)
        print("# running the preamplifier with its loop open", flush=True)
        run(ac_deck)
        fit = fit_preamp(workdir / "preamp_ac.dat")
        preamp, shaper = fit["preamp"], fit["shaper"]
        low, high = (frequency / 1e6 for frequency in model.CROSSTALK_BAND_HZ)
        print(f"# fitted in {low:g} to {high:g} MHz: RF {preamp.rf / 1e3:.2f} kOhm, "
              f"Cf {preamp.cf * 1e15:.1f} fF, Cin {preamp.cin * 1e12:.3f} pF")

        # Predict the three strips
        prediction = predict(preamp, shaper)
        save_curves(workdir, preamp, fit["frequency"], fit["zin"], prediction)

        # Run the transistors
        xtalk_deck = workdir / "xtalk.sp"
        write_xtalk_deck(xtalk_deck)
        print("# running the three-strip transient", flush=True)
        run(xtalk_deck)
        measured = measure_file(workdir / "xtalk.dat", vdd)
    except (KeyError, ValueError, OSError, SimulationError, WaveformError, CrosstalkError,
            model.ModelError, BenchError) as error:
        print(f"modelbench: error: {error}", file=sys.stderr)
        return 1

    transistor_gain = abs(measured.hit.value) / (measured.charge * 1e15) * 1e3
    print(f"kv = {preamp.kv:.2f}")
    print(f"tau_p0_ns = {preamp.tau_p0 * 1e9:.3f}")
    print(f"gbw_ghz = {preamp.kv / (2 * np.pi * preamp.tau_p0) / 1e9:.3f}")
    print(f"model_gain_mv_fc = {prediction['gain_mv_fc']:.3f}")
    print(f"transistor_gain_mv_fc = {transistor_gain:.3f}")
    print(f"model_peaking_ns = {prediction['peaking_ns']:.3f}")
    print(f"transistor_peaking_ns = {measured.peaking_ns:.3f}")
    print(f"model_crosstalk_pct = {prediction['crosstalk_pct']:.4f}")
    print(f"transistor_crosstalk_pct = {measured.crosstalk_pct:.4f}")
    print(f"crosstalk_error_pp = {abs(prediction['crosstalk_pct'] - measured.crosstalk_pct):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
