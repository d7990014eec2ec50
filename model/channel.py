"""Board channel of the lane: a coupled differential stripline.

The transmitter drives the pair purely differentially and the pair is
symmetric, so the differential response is exactly that of the odd mode: one
single-ended line with the odd-mode RLGC, between 50 ohm ports, has
S21 = SDD21 and S11 = SDD11 of the pair between 100 ohm differential ports.

Per unit length (odd mode, e^{jwt} convention):

    Z(f) = sqrt(R_dc^2 + 2j K_s^2 f) + j w L        series
    Y(f) = j w C eps(f) / eps'(f_ref)                shunt, G = Re Y

The square root is the skin effect: R_dc at DC, (1 + j) K_s sqrt(f) at high
frequency (resistance and internal inductance), and analytic in the right
half plane, so causal.  eps(f) is the Djordjevic-Sarkar (wideband Debye)
permittivity: a loss tangent nearly flat over the band and the dispersion
that causality asks for.  L and C give Z_odd = 50 ohm at f_ref.

    gamma = sqrt(Z Y),   Zc = sqrt(Z / Y),   P = exp(-gamma l)
    Gamma = (Zc - Z0) / (Zc + Z0)
    S11 = Gamma (1 - P^2) / (1 - Gamma^2 P^2)
    S21 = (1 - Gamma^2) P / (1 - Gamma^2 P^2)

SPICE model: a vector fit of the line's 2-port with the delay tau taken out of
S21 and S12, behind which an ideal lossless line (T, 50 ohm, TD = tau) puts
the delay back.  The fit keeps the exact DC point, so at DC each line is its
series resistance R_dc l and nothing else.

Without the delay line the far end sees the channel tau earlier.  The wave
travelling back reaches the near end through a delay of 2 tau instead, so that
a reflection at the far end, sent back again by the transmitter, still arrives
2 tau after its bit, and the port-2 reflection is exact (S22 = S11), where
behind the delay line its phase slips by 2 tau.
"""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

C_LIGHT = 299_792_458.0
MU0 = 4e-7 * np.pi

# ---- Stackup --------------------------------------------------------------
Z_ODD = 50.0        # odd-mode impedance: 100 ohm differential
Z_PORT = 50.0       # port reference per side (100 ohm differential)
F_REF = 1e9         # laminate data sheet frequency
DK = 4.0            # FR-4 class laminate: eps' at F_REF
DF = 0.02           # loss tangent at F_REF
DS_M1, DS_M2 = 4, 12  # Djordjevic-Sarkar band, 10 kHz .. 1 THz (log10 Hz)

RHO_CU = 1.72e-8    # copper, ohm m
W_TRACE = 127e-6    # 5 mil
T_TRACE = 17.5e-6   # 0.5 oz
K_CROWD = 1.4       # edge crowding and the planes' return current

LENGTH = 0.3953     # m (15.56 in): sets SDD21(8 GHz) = -16.0 dB

R_DC = RHO_CU / (W_TRACE * T_TRACE)                       # ohm/m
# Skin: both faces of the strip carry the current, Rs = sqrt(pi f mu0 rho).
K_SKIN = K_CROWD * np.sqrt(np.pi * MU0 * RHO_CU) / (2 * W_TRACE)  # ohm/m/sqrt(Hz)
L_EXT = Z_ODD * np.sqrt(DK) / C_LIGHT                     # H/m
C_LINE = np.sqrt(DK) / (Z_ODD * C_LIGHT)                  # F/m at F_REF

# ---- SPICE fit ------------------------------------------------------------
FIT_F_MAX = 50e9    # the pulse has nothing left of the channel above this
FIT_POLES_REAL = 2
FIT_POLES_CMPLX = 4
SUBCKT = "channel"
LINE_SUBCKT = "channel_line"


class SpiceError(RuntimeError):
    """ngspice failed, aborted or left no output."""


class PulseMismatch(AssertionError):
    """Two pulse responses disagree beyond the tolerance."""


# ---- Line physics ---------------------------------------------------------
def permittivity(f):
    """Djordjevic-Sarkar complex relative permittivity eps' - j eps''."""
    w1, w2 = 2 * np.pi * 10.0**DS_M1, 2 * np.pi * 10.0**DS_M2
    span = DS_M2 - DS_M1

    def shape(w):
        return np.log10((w2 + 1j * w) / (w1 + 1j * w))

    ref = shape(2 * np.pi * F_REF)
    d_eps = -DK * DF * span / ref.imag          # matches tan d at F_REF
    eps_inf = DK - d_eps / span * ref.real      # matches eps' at F_REF
    return eps_inf + d_eps / span * shape(2 * np.pi * np.asarray(f, float))


def series_impedance(f):
    """Z = R + j w L per metre, skin effect included."""
    f = np.asarray(f, float)
    return np.sqrt(R_DC**2 + 2j * K_SKIN**2 * f) + 2j * np.pi * f * L_EXT


def shunt_admittance(f):
    """Y = G + j w C per metre; G is the dielectric loss."""
    f = np.asarray(f, float)
    return 2j * np.pi * f * C_LINE * permittivity(f) / DK


def rlgc(f):
    """Per-metre R, L, G, C of the odd mode at f (arrays)."""
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    z, y = series_impedance(f), shunt_admittance(f)
    with np.errstate(divide="ignore", invalid="ignore"):
        l_tot = np.where(w > 0, z.imag / w, L_EXT + K_SKIN**2 / (2 * np.pi * R_DC))
        c_tot = np.where(w > 0, y.imag / w, C_LINE * permittivity(0).real / DK)
    return z.real, l_tot, y.real, c_tot


def line_s(f, length=LENGTH, z0=Z_PORT):
    """S11 and S21 of one odd-mode line between z0 ports (symmetric, reciprocal)."""
    f = np.asarray(f, float)
    dc = f == 0
    fs = np.where(dc, 1.0, f)                   # DC is filled in below
    z, y = series_impedance(fs), shunt_admittance(fs)
    zc = np.sqrt(z / y)
    p = np.exp(-np.sqrt(z * y) * length)
    gam = (zc - z0) / (zc + z0)
    den = 1 - gam**2 * p**2
    s11 = gam * (1 - p**2) / den
    s21 = (1 - gam**2) * p / den
    r = R_DC * length                           # DC: a series resistance only
    s11 = np.where(dc, r / (r + 2 * z0), s11)
    s21 = np.where(dc, 2 * z0 / (r + 2 * z0), s21)
    return s11, s21


def network(freqs, length=LENGTH):
    """The channel as a 2-port differential network (SDD, 100 ohm ports)."""
    s11, s21 = line_s(freqs, length)
    s = np.empty((len(s11), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 0, 1] = s[:, 1, 0] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freqs, float), unit="hz"),
                        s=s, z0=2 * Z_PORT, name="channel_sdd")


def sdd21_db(f, length=LENGTH):
    return 20 * np.log10(np.abs(line_s(f, length)[1]))


# ---- Vector fit and netlist -----------------------------------------------
def fit_frequencies():
    """DC (kept exactly by the fit), log spacing to 1 GHz, then linear."""
    return np.concatenate([[0.0], np.logspace(5, 9, 41)[:-1],
                           np.linspace(1e9, FIT_F_MAX, 197)])


def fit_delay():
    """Group delay at the top of the fit band: the fastest part of the line.

    What is left once it is removed is causal and smooth enough for a few poles.
    """
    f = np.array([1 - 1e-4, 1 + 1e-4]) * FIT_F_MAX
    ph = np.unwrap(np.angle(line_s(f)[1]))
    return -(ph[1] - ph[0]) / (2 * np.pi * (f[1] - f[0]))


def fit_line():
    """Vector fit of one line with the delay taken out; returns (fit, tau)."""
    f = fit_frequencies()
    tau = fit_delay()
    s11, s21 = line_s(f)
    s21 = s21 * np.exp(2j * np.pi * f * tau)
    s = np.empty((len(f), 2, 2), complex)
    # S22 is kept as S11: behind the delay line its phase slips by 2 tau, on a
    # reflection of -29 dB at most; without the line it is exact.  The fit smooths
    # the ripple of S11 (the far end seen 2 tau later), within 0.012; S21 it
    # follows within 1e-3.
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 0, 1] = s[:, 1, 0] = s21
    nw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z_PORT)
    vf = VectorFitting(nw)
    vf.vector_fit(n_poles_real=FIT_POLES_REAL, n_poles_cmplx=FIT_POLES_CMPLX,
                  init_pole_spacing="lin", fit_constant=True, fit_proportional=False)
    # A non-passive fit can make energy in a long transient: refuse it.
    if not vf.is_passive():
        raise RuntimeError("channel fit is not passive")
    return vf, tau


def _line_subckt(vf, tau, delay=True, c_state=1e-12):
    """State-space realisation of the fitted 2-port, then the delay line where `delay`,
    else a delay of 2 tau on the wave back to port 1.

    Port k: V sense, reference resistor z0 to ground and a Norton source
    2 b_k / sqrt(z0) (b_k the outgoing wave).  Node wk holds the incoming wave
    in volts, sqrt(z0) a_k = (V_k + z0 I_k) / 2.  Each pole p gets a state node
    with C = c_state and conductance |Re p| C, driven by |p| C wk, so the state
    voltage is |p| / (s - p) times the wave (unity DC gain, volts-sized).
    """
    z0 = Z_PORT
    g_out = 2 / z0                   # outgoing voltage wave -> Norton current
    poles, res, d = vf.poles, vf.residues, vf.constant_coeff
    lines = [f".subckt {LINE_SUBCKT} in out",
             f"* odd-mode line, {len(poles)} fitted poles (order "
             f"{VectorFitting.get_model_order(poles)}), delay {tau * 1e12:.3f} ps"
             + ("" if delay else " left out")]
    ports = ["in", "mid" if delay else "out"]
    for k, node in enumerate(ports, 1):
        lines += [f"* port {k}",
                  f"Vs{k} {node} s{k} 0",
                  f"Rp{k} s{k} 0 {z0:.12g}",
                  f"Rw{k} w{k} 0 1",
                  f"Gw{k} 0 w{k} {node} 0 0.5",
                  f"Fw{k} 0 w{k} Vs{k} {z0 / 2:.12g}"]
    for j in (1, 2):                 # states driven by the wave entering port j
        lines.append(f"* states of port {j}")
        for n, p in enumerate(poles, 1):
            gc = abs(p) * c_state
            gs = -p.real * c_state
            if p.imag == 0:
                x = f"x{n}p{j}"
                lines += [f"Cx{n}p{j} {x} 0 {c_state:.12g}",
                          f"Rx{n}p{j} {x} 0 {1 / gs:.12g}",
                          f"Gx{n}p{j} 0 {x} w{j} 0 {gc:.12g}"]
            else:
                xr, xi = f"x{n}rp{j}", f"x{n}ip{j}"
                gw = p.imag * c_state
                lines += [f"Cx{n}rp{j} {xr} 0 {c_state:.12g}",
                          f"Rx{n}rp{j} {xr} 0 {1 / gs:.12g}",
                          f"Gx{n}rp{j} 0 {xr} w{j} 0 {gc:.12g}",
                          f"Gy{n}rp{j} 0 {xr} {xi} 0 {-gw:.12g}",
                          f"Cx{n}ip{j} {xi} 0 {c_state:.12g}",
                          f"Rx{n}ip{j} {xi} 0 {1 / gs:.12g}",
                          f"Gy{n}ip{j} 0 {xi} {xr} 0 {gw:.12g}"]
    for i in (1, 2):                 # outgoing wave of port i
        lines.append(f"* outgoing wave of port {i}")
        for j in (1, 2):
            ij = (i - 1) * 2 + (j - 1)
            # without the delay line the wave from port 2 to port 1 is built on node b12
            # (1 ohm, the wave in volts) and reaches port 1 through a delay of 2 tau
            node, gain = ("b12", 1.0) if (i, j) == (1, 2) and not delay else (f"s{i}", g_out)
            lines.append(f"Gd{i}{j} 0 {node} w{j} 0 {gain * d[ij]:.12g}")
            for n, p in enumerate(poles, 1):
                r = res[ij, n - 1] / abs(p)
                if p.imag == 0:
                    lines.append(f"Go{n}p{j}{i} 0 {node} x{n}p{j} 0 {gain * r.real:.12g}")
                else:         # r x + conj(r x) = 2 (Re r x_r - Im r x_i)
                    lines += [f"Go{n}rp{j}{i} 0 {node} x{n}rp{j} 0 {2 * gain * r.real:.12g}",
                              f"Go{n}ip{j}{i} 0 {node} x{n}ip{j} 0 {-2 * gain * r.imag:.12g}"]
    if delay:
        lines += ["* the delay taken out of the fit",
                  f"Tdl mid 0 out 0 Z0={z0:.12g} TD={tau:.12g} rel=10"]
    else:
        lines += ["* the wave back to port 1, 2 tau late",
                  "Rb12 b12 0 1",
                  "Eb12 b12s 0 b12 0 2",
                  f"Rb12s b12s b12a {z0:.12g}",
                  f"Tb12 b12a 0 b12d 0 Z0={z0:.12g} TD={2 * tau:.12g} rel=10",
                  f"Rb12d b12d 0 {z0:.12g}",
                  f"Gb12 0 s1 b12d 0 {g_out:.12g}"]
    lines.append(f".ends {LINE_SUBCKT}")
    return lines


def write_spice(path, delay=True):
    """Write `.subckt channel inp inn outp outn` (ideal R and C, no corner scaling). Without
    `delay` the far end sees the channel fit_delay() earlier, and only the wave back to the
    near end is delayed, by twice that."""
    vf, tau = fit_line()
    r_dc = R_DC * LENGTH
    lines = ["* daybreak-flash board channel: differential stripline, "
             f"{LENGTH * 1e3:.1f} mm, SDD21(8 GHz) = {sdd21_db(8e9):.2f} dB",
             f"* written by model/channel.py; odd-mode model on each line, "
             f"DC series {r_dc:.4f} ohm per line",
             "* ideal R and C: the board is the bench's, it takes no corner scaling",
             *_line_subckt(vf, tau, delay),
             "",
             f".subckt {SUBCKT} inp inn outp outn",
             "* differential drive of a symmetric pair: each side is the odd mode",
             f"Xlp inp outp {LINE_SUBCKT}",
             f"Xln inn outn {LINE_SUBCKT}",
             f".ends {SUBCKT}", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def element_count(path):
    """Element cards in a netlist (comments, dot cards and subckt calls aside)."""
    n = 0
    for line in Path(path).read_text().splitlines():
        s = line.strip()
        if s and s[0] not in "*.+xX":
            n += 1
    return n


# ---- Pulse responses ------------------------------------------------------
T_EDGE = 10e-12     # 0-100 % edge of the test pulse
T_START = 100e-12   # pulse start
DT = 0.5e-12        # output grid of both pulse responses


def pulse_input(t, ui=62.5e-12, amp=1.0, t_edge=T_EDGE, t0=T_START):
    """The trapezoid of the SPICE source: 50 % points one UI apart."""
    return amp * np.interp(t, [t0, t0 + t_edge, t0 + ui, t0 + ui + t_edge],
                           [0, 1, 1, 0], left=0, right=0)


def pulse_fft(ui=62.5e-12, amp=1.0, t_edge=T_EDGE, dt=DT, n=1 << 16, length=LENGTH):
    """Differential pulse response at the load from an FFT of S21.

    Source and load are matched (50 ohm per side), so the received
    differential voltage is S21 / 2 times the source EMF `amp`.
    Returns (t, v) on a grid of step dt.
    """
    t = np.arange(n) * dt
    f = np.fft.rfftfreq(n, dt)
    h = line_s(f, length)[1] / 2
    return t, np.fft.irfft(np.fft.rfft(pulse_input(t, ui, amp, t_edge)) * h, n)


def _spiceinit(workdir):
    Path(workdir, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")


ERROR_PATTERN = re.compile(r"error|aborted|timestep too small", re.IGNORECASE)


def check_log(log):
    """Raise SpiceError where ngspice reports a failure (it can exit 0 anyway)."""
    bad = [ln for ln in log.splitlines() if ERROR_PATTERN.search(ln)]
    if bad:
        raise SpiceError("ngspice: " + " | ".join(bad[:5]))


def read_wrdata(path):
    """Columns of an ngspice wrdata file (single scale); raises if missing or empty."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SpiceError(f"ngspice left no output in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SpiceError(f"ngspice output {path} holds {data.shape[0]} rows")
    return data.T


def run_ngspice(deck, workdir, timeout=300):
    """Run `deck` (text) in batch in workdir; returns the log text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _spiceinit(workdir)
    (workdir / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, env=env,
                          capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / "deck.log").write_text(log)
    check_log(log)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exit {proc.returncode}")
    return log


def pulse_deck(netlist, ui=62.5e-12, amp=1.0, t_edge=T_EDGE, t_stop=15e-9,
               v_cm=0.5, out="pulse.txt"):
    """Transient bench: 1-UI differential pulse, 50 ohm per side at both ends."""
    pw = ui - t_edge
    return "\n".join([
        "* channel pulse response",
        f'.include "{Path(netlist).resolve()}"',
        f"Vsp sp 0 PULSE({v_cm} {v_cm + amp / 2} {T_START} {t_edge} {t_edge} {pw} 1)",
        f"Vsn sn 0 PULSE({v_cm} {v_cm - amp / 2} {T_START} {t_edge} {t_edge} {pw} 1)",
        "Rsp sp inp 50", "Rsn sn inn 50",
        f"Xch inp inn outp outn {SUBCKT}",
        "Rlp outp vcm 50", "Rln outn vcm 50",
        f"Vcm vcm 0 {v_cm}",
        ".control",
        "set wr_singlescale",
        f"tran 1p {t_stop} 0 1p",
        f"wrdata {out} v(outp)-v(outn)",
        ".endc", ".end", ""])


def pulse_spice(netlist, workdir, ui=62.5e-12, amp=1.0, t_edge=T_EDGE,
                t_stop=15e-9, dt=DT):
    """The netlist's pulse response in ngspice, resampled to step dt: (t, v)."""
    run_ngspice(pulse_deck(netlist, ui, amp, t_edge, t_stop), workdir)
    ts, vs = read_wrdata(Path(workdir, "pulse.txt"))[:2]
    if ts[-1] < 0.99 * t_stop:
        raise SpiceError(f"transient stopped at {ts[-1]:.4g} s")
    t = np.arange(0, t_stop, dt)
    return t, np.interp(t, ts, vs)


def cursors(t, v, ui=62.5e-12, n_post=3):
    """Peak time and [main, post 1..n_post] cursors, sampled from the peak."""
    k = int(np.argmax(v))
    t_pk = t[k]
    if 0 < k < len(v) - 1:           # parabola through the top three samples
        a, b, c = v[k - 1], v[k], v[k + 1]
        den = a - 2 * b + c
        if den != 0:
            t_pk += 0.5 * (a - c) / den * (t[1] - t[0])
    return t_pk, np.interp(t_pk + ui * np.arange(n_post + 1), t, v)


def compare_pulses(ref, test, ui=62.5e-12, n_post=3, tol=0.02, max_skew=None):
    """Compare pulse `test` (t, v) with `ref` (t, v); raise PulseMismatch.

    Cursors are read from each pulse's own peak; each of main and post-cursors
    must agree within tol of the reference main cursor, and the peaks within
    max_skew (a quarter UI unless given), so a pulse a UI late is caught.
    """
    max_skew = ui / 4 if max_skew is None else max_skew
    t_ref, c_ref = cursors(*ref, ui, n_post)
    t_tst, c_tst = cursors(*test, ui, n_post)
    err = (c_tst - c_ref) / c_ref[0]
    report = {"main": c_ref[0], "cursors_ref": c_ref, "cursors_test": c_tst,
              "error": err, "skew": t_tst - t_ref, "t_peak": t_ref}
    if not np.all(np.isfinite(c_tst)) or c_ref[0] <= 0:
        raise PulseMismatch(f"no usable pulse: {report}")
    if abs(t_tst - t_ref) > max_skew:
        raise PulseMismatch(f"peak moved {(t_tst - t_ref) * 1e12:.1f} ps")
    if np.max(np.abs(err)) > tol:
        raise PulseMismatch("cursor errors " + ", ".join(f"{e:+.2%}" for e in err))
    return report


# ---- Plot and command line ------------------------------------------------
def plot_loss(path, f_mark=8e9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(0, 20e9, 401)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(f / 1e9, sdd21_db(f), lw=1.5)
    ax.plot(f_mark / 1e9, sdd21_db(f_mark), "o", color="C3")
    ax.annotate(f"{sdd21_db(f_mark):.2f} dB at {f_mark / 1e9:g} GHz",
                (f_mark / 1e9, sdd21_db(f_mark)), xytext=(10, 10),
                textcoords="offset points")
    ax.set(xlabel="frequency (GHz)", ylabel="SDD21 (dB)", xlim=(0, 20),
           title=f"channel: {LENGTH * 1e3:.1f} mm stripline, 100 ohm diff.")
    ax.grid(True, alpha=0.4)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spice", help="write the channel subcircuit here")
    ap.add_argument("--plot", help="write a PNG of SDD21 here")
    ap.add_argument("--check", action="store_true",
                    help="compare the SPICE pulse with the FFT pulse")
    args = ap.parse_args(argv)
    if args.spice:
        write_spice(args.spice)
        print(f"{args.spice}: {element_count(args.spice)} elements in "
              f"{LINE_SUBCKT}, one per side")
    if args.plot:
        plot_loss(args.plot)
        print(f"{args.plot}: SDD21(8 GHz) = {sdd21_db(8e9):.3f} dB")
    if args.check:
        with tempfile.TemporaryDirectory(prefix="chan") as tmp:
            sp = write_spice(Path(tmp, "channel.sp"))
            rep = compare_pulses(pulse_fft(), pulse_spice(sp, tmp))
        print("main %.4f V, cursors fft %s spice %s, error %s, skew %.2f ps" % (
            rep["main"], np.round(rep["cursors_ref"], 4),
            np.round(rep["cursors_test"], 4), np.round(rep["error"], 4),
            rep["skew"] * 1e12))
    if not (args.spice or args.plot or args.check):
        ap.print_help()


if __name__ == "__main__":
    main()
