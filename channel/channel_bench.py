#!/usr/bin/env python3
"""Channel bench."""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))

from bench import ngspice  # noqa: E402
import build_channel  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
START = 100e-12
AMPLITUDE = 0.8
STOP = 10e-9
STEP = 0.5e-12
FFT_POINTS = 2 ** 16

DECK = """channel bench
.include header.spice
.include {netlist}
Vs_p sp 0 dc 0 ac 0.5 pulse(0 {half} {start} {edge} {edge} {flat} 1)
Vs_n sn 0 dc 0 ac -0.5 pulse(0 {minus} {start} {edge} {edge} {flat} 1)
Rs_p sp in_p 50
Rs_n sn in_n 50
{driver_pads}
Xchannel in_p in_n out_p out_n 0 channel
Rl_p out_p 0 50
Rl_n out_n 0 50
{receiver_pads}
.control
ac lin 3000 10meg 30g
let vd = v(out_p) - v(out_n)
wrdata ac.txt vd
tran {step} {stop} 0 {step}
let vd = v(out_p) - v(out_n)
wrdata tran.txt vd
.endc
.end
"""

PADS = """Cpad_{side}_p {p} 0 200f
Cpad_{side}_n {n} 0 200f"""


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


def read_ac(path):
    """Frequency and differential S21 from the .ac table of a 1 V differential source."""
    table = ngspice.read(path, ["frequency", "vd"])
    if table["frequency"].size < 10 or not np.iscomplexobj(table["vd"]):
        raise ngspice.SpiceError(f"{pathlib.Path(path).name}: too few rows or no complex column")
    return table["frequency"], 2 * table["vd"]


def read_tran(path):
    table = ngspice.read(path, ["time", "vd"])
    if table["time"].size < 10 or len(table) != 2:
        raise ngspice.SpiceError(f"{pathlib.Path(path).name}: too few rows or extra columns")
    return table["time"], table["vd"]


def loss_db(freq, s21, at):
    """Insertion loss in positive dB at one frequency, interpolated in dB."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(at, freq, -20 * np.log10(np.abs(s21))))


def trapezoid_spectrum(freq, start=START, width=UI, edge=EDGE, amplitude=AMPLITUDE):
    """Spectrum of a pulse with linear edges, width measured at half height."""
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def fft_pulse(transfer, step, points=FFT_POINTS, **pulse):
    """Output of a matched 50 ohm system for the pulse, from S21 on the rfft grid."""
    freq = np.fft.rfftfreq(points, step)
    spectrum = np.asarray(transfer) / 2 * trapezoid_spectrum(freq, **pulse)
    return np.arange(points) * step, np.fft.irfft(spectrum, points) / step


def model_transfer(step, points=FFT_POINTS):
    """Analytic S21 on the rfft grid."""
    freq = np.fft.rfftfreq(points, step)
    transfer = np.zeros(len(freq), dtype=complex)
    band = freq <= 200e9
    transfer[1:][band[1:]] = build_channel.analytic_s21(freq[1:][band[1:]])

    # Take DC through the line alone because the run is far shorter than the coupling time constant
    transfer[0] = build_channel.analytic_s21([1.0], coupling=False)[0].real
    return transfer


def pulse_error_pct(reference, simulated):
    """Worst absolute difference as a share of the reference's peak."""
    reference = np.asarray(reference, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if reference.shape != simulated.shape or not reference.size:
        raise ValueError("pulses differ in length")
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ValueError("reference pulse is empty")
    return float(100 * np.max(np.abs(simulated - reference)) / peak)


def simulate(folder, pads=False, amplitude=AMPLITUDE):
    """Run the deck and return the .ac and transient tables."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    driver = PADS.format(side="drv", p="in_p", n="in_n") if pads else ""
    receiver = PADS.format(side="rx", p="out_p", n="out_n") if pads else ""
    (folder / "header.spice").write_text(ngspice.corner_header("tt"))
    deck = DECK.format(netlist=build_channel.NETLIST, half=amplitude / 2, minus=-amplitude / 2, start=START,
                       edge=EDGE, flat=UI - EDGE, step=STEP, stop=STOP,
                       driver_pads=driver, receiver_pads=receiver)
    ngspice.run(("channel_bench.sp", deck), folder, ["ac.txt", "tran.txt"])
    return read_ac(folder / "ac.txt"), read_tran(folder / "tran.txt")


def plot(freq, s21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model = build_channel.analytic_s21(freq)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(s21)), label="netlist (ngspice .ac)")
    axes.plot(freq / 1e9, -20 * np.log10(np.abs(model)), "--", label="analytic")
    loss = loss_db(freq, s21, 8e9)
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.plot([8], [loss], "o", color="black")
    axes.annotate(f"{loss:.1f} dB at 8 GHz", (8, loss), textcoords="offset points",
                  xytext=(8, -14))
    axes.set_xlim(0, 30)
    axes.set_title("make channel: ngspice .ac of channel/channel.sp")
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    log(f"wrote {path}")


def cursors(folder):
    """Pulse response with pads at both ends for a 0.4 V open-circuit bit."""
    _, (time, vd) = simulate(folder / "pads", pads=True, amplitude=0.4)
    grid = np.arange(0, STOP, 1e-12)
    pulse = np.interp(grid, time, vd)
    main = int(np.argmax(pulse))
    print(f"peak {1e3 * pulse[main]:.1f} mV at {grid[main] * 1e12:.0f} ps")
    print("cursor   mV")
    for index in range(-2, 11):
        sample = main + int(round(index * UI / 1e-12))
        print(f"{index:6d} {1e3 * pulse[sample]:6.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", help="write the insertion loss against the analytic channel to this PNG")
    parser.add_argument("--cursors", action="store_true")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel")

    # Simulate the netlist
    log(f"running ngspice in {folder}")
    (freq, s21), (time, vd) = simulate(folder)
    loss = loss_db(freq, s21, 8e9)
    log(f"loss at 8 GHz {loss:.2f} dB")

    # Compare the netlist's S21 with the analytic one on the dense grid
    deviation = 20 * np.log10(np.abs(build_channel.analytic_s21(freq))) - 20 * np.log10(np.abs(s21))
    band = freq <= build_channel.DENSE_STOP
    worst = float(np.max(np.abs(deviation[band])))
    notch = build_channel.first_notch(freq, deviation)
    log(f"worst S21 difference {worst:.3f} dB up to {build_channel.DENSE_STOP / 1e9:g} GHz, first section notch "
        + ("none" if notch is None else f"{notch / 1e9:.2f} GHz"))

    # Compare the transient pulse with the analytic channel
    log("computing the FFT pulse from the analytic S21")
    points_time, reference = fft_pulse(model_transfer(STEP), STEP)
    window = points_time <= min(time[-1], STOP)
    simulated = np.interp(points_time[window], time, vd)
    error = pulse_error_pct(reference[window], simulated)
    log(f"pulse peak {1e3 * reference.max():.1f} mV (FFT), {1e3 * simulated.max():.1f} mV (ngspice)")

    if args.plot:
        plot(freq, s21, args.plot)
    if args.cursors:
        cursors(folder)

    print(f"loss_8ghz_db = {loss:.3f}")
    print(f"pulse_fft_error_pct = {error:.3f}")
    print(f"s21_error_db = {worst:.3f}")


if __name__ == "__main__":
    with ngspice.cost():
        main()
