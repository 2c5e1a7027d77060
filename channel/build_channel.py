#!/usr/bin/env python3
"""Channel model generator."""
import argparse
import pathlib
import sys

import numpy as np
import scipy.optimize
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"

# Model one leg of the stripline pair
LENGTH = 0.25
Z0 = 50.0
DK = 3.8
TAN_DELTA = 0.025
DK_FREQ = 8e9
R_DC = 10.0
SKIN = 3.35e-3

# Bound the Djordjevic-Sarkar dielectric band
DS_LOW = 1e3
DS_HIGH = 1e12

# Size the lumped pieces per leg
VIA_C = 100e-15
VIA_L = 250e-12
PACKAGE_L = (300e-12, 500e-12, 300e-12)
PACKAGE_C = (150e-15, 200e-15, 100e-15)
COUPLING_C = 100e-9

# Size the ladder
SECTIONS = 80
SKIN_CORNERS = (20e6, 150e6, 1e9, 6e9, 40e9)
DEBYE_CORNERS = (100e6, 1e9, 10e9, 100e9)
FIT_LOW = 50e6
FIT_HIGH = 30e9

# Check the ladder densely against the analytic channel
DENSE_STEP = 10e6
DENSE_STOP = 16e9
SCAN_STOP = 60e9
NOTCH_DEPTH = 1.0
NOTCH_MIN = 20e9
DEVIATION_MAX = 0.75

C_LIGHT = 299792458.0


def velocity():
    return C_LIGHT / np.sqrt(DK)


def dielectric(freq):
    """Relative permittivity of the Djordjevic-Sarkar model, complex, DK and TAN_DELTA at DK_FREQ."""
    w = 2j * np.pi * np.asarray(freq, dtype=float)
    w1 = 2 * np.pi * DS_LOW
    w2 = 2 * np.pi * DS_HIGH
    span = np.log(10) * np.log10(DS_HIGH / DS_LOW)

    # Solve for the slope from the loss tangent at the reference frequency
    w0 = 2j * np.pi * DK_FREQ
    shape0 = np.log((w2 + w0) / (w1 + w0)) / span
    delta = -DK * TAN_DELTA / shape0.imag
    eps_inf = DK - delta * shape0.real
    return eps_inf + delta * np.log((w2 + w) / (w1 + w)) / span


def line_rlgc(freq):
    """Series impedance and shunt admittance per metre of one leg."""
    freq = np.asarray(freq, dtype=float)
    w = 2 * np.pi * freq
    inductance = Z0 / velocity()
    capacitance = 1 / (Z0 * velocity())

    # Blend DC and skin resistance, which keeps the impedance causal
    series = np.sqrt(R_DC ** 2 + 2j * SKIN ** 2 * freq) + 1j * w * inductance
    shunt = 1j * w * capacitance * dielectric(freq) / DK
    return series, shunt


def analytic_network(freq, coupling=True):
    """Single leg between 50 ohm ports as a scikit-rf network."""
    frequency = skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
    series, shunt = line_rlgc(frequency.f)
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    media = skrf.media.DefinedGammaZ0(frequency, gamma=gamma, z0=impedance, z0_port=Z0)
    port = skrf.media.DefinedGammaZ0(frequency, z0=Z0)

    via = (port.shunt_capacitor(VIA_C / 2) ** port.inductor(VIA_L)
           ** port.shunt_capacitor(VIA_C / 2))
    package = port.thru()
    for inductor, capacitor in zip(PACKAGE_L, PACKAGE_C):
        package = package ** port.inductor(inductor) ** port.shunt_capacitor(capacitor)
    network = via ** media.line(LENGTH, unit="m") ** via ** package
    if coupling:
        network = network ** port.capacitor(COUPLING_C)
    return network


def analytic_s21(freq, coupling=True):
    """Differential S21 of the uncoupled pair, equal to one leg's S21."""
    return analytic_network(freq, coupling).s[:, 1, 0]


def _skin_basis(w, corners):
    columns = [np.ones_like(w, dtype=complex), 1j * w]
    columns += [1j * w / (2 * np.pi * corner + 1j * w) for corner in corners]
    return np.array(columns).T


def _debye_basis(w, corners):
    columns = [1j * w]
    columns += [1j * w / (1 + 1j * w / (2 * np.pi * corner)) for corner in corners]
    return np.array(columns).T


def _solve(basis, target, real_scale, imag_scale):
    """Non-negative least squares on relative real and imaginary errors."""
    matrix = np.vstack([(basis.real.T / real_scale).T, (basis.imag.T / imag_scale).T])
    values, residual = scipy.optimize.nnls(
        matrix, np.concatenate([target.real / real_scale, target.imag / imag_scale]))
    return values, residual


def fit_branches():
    """Fit skin and Debye branch values per metre to the line's own RLGC."""
    freq = np.geomspace(FIT_LOW, FIT_HIGH, 300)
    w = 2 * np.pi * freq
    series, shunt = line_rlgc(freq)

    # Weight resistance and conductance above reactance because they set the loss
    series_scales = (series.real / 3, series.imag)
    shunt_scales = (shunt.real / 3, shunt.imag)

    # Move the corners on a log scale, values by NNLS for each trial
    def series_cost(log_corners):
        return _solve(_skin_basis(w, 10 ** log_corners), series, *series_scales)[1]

    def shunt_cost(log_corners):
        return _solve(_debye_basis(w, 10 ** log_corners), shunt, *shunt_scales)[1]

    skin_corners = 10 ** scipy.optimize.minimize(
        series_cost, np.log10(SKIN_CORNERS), method="Nelder-Mead",
        options={"maxiter": 4000, "xatol": 1e-4, "fatol": 1e-9}).x
    debye_corners = 10 ** scipy.optimize.minimize(
        shunt_cost, np.log10(DEBYE_CORNERS), method="Nelder-Mead",
        options={"maxiter": 4000, "xatol": 1e-4, "fatol": 1e-9}).x

    values = _solve(_skin_basis(w, skin_corners), series, *series_scales)[0]
    skin = {"r0": values[0], "l0": values[1],
            "branches": [(r, r / (2 * np.pi * f)) for r, f in zip(values[2:], skin_corners)
                         if r > 0]}
    values = _solve(_debye_basis(w, debye_corners), shunt, *shunt_scales)[0]
    debye = {"c0": values[0],
             "branches": [(1 / (2 * np.pi * f * c), c) for c, f in zip(values[1:], debye_corners)
                          if c > 0]}
    return skin, debye


def branch_rlgc(freq, skin, debye):
    """Series impedance and shunt admittance per metre of the fitted branches."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    series = skin["r0"] + 1j * w * skin["l0"]
    for r, l in skin["branches"]:
        series = series + 1j * w * l * r / (r + 1j * w * l)
    shunt = 1j * w * debye["c0"]
    for r, c in debye["branches"]:
        shunt = shunt + 1j * w * c / (1 + 1j * w * r * c)
    return series, shunt


def _line_elements(skin, debye, sections):
    """Per-section loss values, the T element's impedance and delay."""
    share = LENGTH / sections
    series = [(r * share, l * share) for r, l in skin["branches"]]
    shunt = [(r / share, c * share) for r, c in debye["branches"]]
    impedance = np.sqrt(skin["l0"] / debye["c0"])
    delay = np.sqrt(skin["l0"] * debye["c0"]) * share
    return skin["r0"] * share, series, shunt, impedance, delay


def ladder_s21(freq, sections=SECTIONS, coupling=True):
    """S21 of the generated netlist from ABCD matrices, to check it before ngspice."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    skin, debye = fit_branches()
    r0, series, shunt, impedance, delay = _line_elements(skin, debye, sections)
    one = np.ones_like(w, dtype=complex)
    zero = np.zeros_like(w, dtype=complex)

    # Build each piece's ABCD matrix
    z_loss = r0 + sum(1j * w * l * r / (r + 1j * w * l) for r, l in series)
    y_loss = sum(1j * w * c / (1 + 1j * w * r * c) for r, c in shunt)
    phase = w * delay / 2
    half_line = (np.cos(phase), 1j * impedance * np.sin(phase),
                 1j * np.sin(phase) / impedance, np.cos(phase))

    def series_piece(z):
        return one, z, zero, one

    def shunt_piece(y):
        return one, zero, y, one

    def cascade(total, piece):
        a, b, c, d = piece
        return (total[0] * a + total[1] * c, total[0] * b + total[1] * d,
                total[2] * a + total[3] * c, total[2] * b + total[3] * d)

    via = [shunt_piece(1j * w * VIA_C / 2), series_piece(1j * w * VIA_L),
           shunt_piece(1j * w * VIA_C / 2)]
    segment = [half_line, series_piece(z_loss), shunt_piece(y_loss), half_line]
    pieces = via + segment * sections + via
    for inductor, capacitor in zip(PACKAGE_L, PACKAGE_C):
        pieces += [series_piece(1j * w * inductor), shunt_piece(1j * w * capacitor)]
    if coupling:
        pieces.append(series_piece(1 / (1j * w * COUPLING_C)))

    total = (one, zero, zero, one)
    for piece in pieces:
        total = cascade(total, piece)
    a, b, c, d = total
    return 2 / (a + b / Z0 + c * Z0 + d)


def first_notch(freq, deviation, depth=NOTCH_DEPTH):
    """Frequency of the first local peak of the ladder's extra loss (dB) that reaches depth, or None."""
    freq = np.asarray(freq, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if freq.shape != deviation.shape or freq.size < 3 or not np.all(np.isfinite(deviation)):
        raise ValueError("need matching, finite frequency and deviation arrays")
    above = np.nonzero(deviation >= depth)[0]
    if above.size == 0:
        return None
    index = above[0]
    while index + 1 < freq.size and deviation[index + 1] >= deviation[index]:
        index += 1
    return float(freq[index])


def dense_check(sections=SECTIONS):
    """Worst loss difference from the analytic channel up to DENSE_STOP, and the first section notch.

    The lumped loss between the lines repeats every section, so the ladder has a
    stop band near 1 / (2 x section delay), a little lower with the loss loading it.
    """
    freq = np.arange(FIT_LOW, SCAN_STOP + DENSE_STEP / 2, DENSE_STEP)
    deviation = (20 * np.log10(np.abs(analytic_s21(freq)))
                 - 20 * np.log10(np.abs(ladder_s21(freq, sections))))
    band = freq <= DENSE_STOP
    worst = int(np.argmax(np.abs(deviation[band])))
    return float(abs(deviation[band][worst])), float(freq[band][worst]), first_notch(freq, deviation)


def netlist(sections=SECTIONS):
    """Text of channel/channel.sp."""
    skin, debye = fit_branches()
    r0, series, shunt, impedance, delay = _line_elements(skin, debye, sections)
    loss = -20 * np.log10(abs(analytic_s21([8e9])[0]))
    lines = [
        "* Channel model generated by channel/build_channel.py. Do not edit; change the script and rerun it.",
        "* 25 cm stripline, two vias, package and AC coupling",
        f"* Stripline per leg: Z0 {Z0:g} ohm, Dk {DK:g} and loss tangent {TAN_DELTA:g} at "
        f"{DK_FREQ / 1e9:g} GHz, R_dc {R_DC:g} ohm/m, skin {SKIN:g} ohm/m/sqrt(Hz)",
        f"* Analytic loss at 8 GHz {loss:.2f} dB, {sections} segments per leg",
        "",
        ".subckt channel in_p in_n out_p out_n vss",
        "Xleg_p in_p out_p vss channel_leg",
        "Xleg_n in_n out_n vss channel_leg",
        ".ends channel",
        "",
        ".subckt channel_leg in out vss",
        "Xvia_in in t0 vss channel_via",
        f"Thead t0 vss s0 vss z0={impedance:.6g} td={delay / 2:.6g} rel=10",
    ]
    for index in range(sections - 1):
        lines.append(f"Xseg{index + 1} s{index} s{index + 1} vss channel_segment")
    lines += [
        f"Xloss{sections} s{sections - 1} t{sections} vss channel_loss",
        f"Ttail t{sections} vss s{sections} vss z0={impedance:.6g} td={delay / 2:.6g} rel=10",
    ]
    lines.append(f"Xvia_out s{sections} p0 vss channel_via")
    for index, (inductor, capacitor) in enumerate(zip(PACKAGE_L, PACKAGE_C)):
        lines.append(f"Lpkg{index + 1} p{index} p{index + 1} {inductor:.6g}")
        lines.append(f"Cpkg{index + 1} p{index + 1} vss {capacitor:.6g}")
    lines += [
        "",
        "* Coupling capacitor at the receiver end, the only element that follows cfac",
        f"Ccouple p{len(PACKAGE_L)} out {{{COUPLING_C:g}*cfac}}",
        ".ends channel_leg",
        "",
        ".subckt channel_via a b vss",
        f"Ca a vss {VIA_C / 2:.6g}",
        f"L1 a b {VIA_L:.6g}",
        f"Cb b vss {VIA_C / 2:.6g}",
        ".ends channel_via",
        "",
        "* Lossless lines carry L0 and C0, so the lumped loss between them adds no LC dispersion",
        ".subckt channel_segment a b vss",
        "Xloss a x vss channel_loss",
        f"T1 x vss b vss z0={impedance:.6g} td={delay:.6g} rel=10",
        ".ends channel_segment",
        "",
        ".subckt channel_loss a x vss",
        "",
        "* Skin branches",
        f"R0 a k0 {r0:.6g}",
    ]
    for index, (r, l) in enumerate(series):
        node_in = f"k{index}"
        node_out = "x" if index == len(series) - 1 else f"k{index + 1}"
        lines.append(f"Rs{index + 1} {node_in} {node_out} {r:.6g}")
        lines.append(f"Ls{index + 1} {node_in} {node_out} {l:.6g}")
    lines += ["", "* Dielectric branches"]
    for index, (r, c) in enumerate(shunt):
        lines.append(f"Rd{index + 1} x d{index + 1} {r:.6g}")
        lines.append(f"Cd{index + 1} d{index + 1} vss {c:.6g}")
    lines += [
        ".ends channel_loss",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sections", type=int, default=SECTIONS)
    args = parser.parse_args()

    # Fit and compare with the analytic channel
    sys.stderr.write("fitting skin and dielectric branches\n")
    freq = np.array([1e9, 4e9, 8e9, 16e9])
    analytic = -20 * np.log10(np.abs(analytic_s21(freq)))
    ladder = -20 * np.log10(np.abs(ladder_s21(freq, args.sections)))
    for f, a, b in zip(freq, analytic, ladder):
        sys.stderr.write(f"  {f / 1e9:4.0f} GHz  analytic {a:6.2f} dB  netlist {b:6.2f} dB\n")

    # Check the sections on a dense grid
    worst, at, notch = dense_check(args.sections)
    sys.stderr.write(f"  worst difference {worst:.3f} dB at {at / 1e9:.2f} GHz up to {DENSE_STOP / 1e9:g} GHz, "
                     f"first section notch {'none' if notch is None else f'{notch / 1e9:.2f} GHz'}\n")
    if worst > DEVIATION_MAX or (notch is not None and notch <= NOTCH_MIN):
        sys.exit(f"{args.sections} sections do not meet {DEVIATION_MAX} dB to {DENSE_STOP / 1e9:g} GHz "
                 f"with the first notch above {NOTCH_MIN / 1e9:g} GHz")

    # Write the netlist
    NETLIST.write_text(netlist(args.sections))
    sys.stderr.write(f"wrote {NETLIST.relative_to(ROOT)}\n")


if __name__ == "__main__":
    main()
