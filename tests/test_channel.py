"""The board channel: its loss at 8 GHz, its SPICE netlist against the FFT of its
S21, and inputs the checks must refuse."""

import numpy as np
import pytest
import skrf

from model import channel as ch
from model.channel import PulseMismatch, SpiceError

UI = 62.5e-12


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return ch.write_spice(tmp_path_factory.mktemp("chan") / "channel.sp")


@pytest.fixture(scope="module")
def pulses(netlist, tmp_path_factory):
    spice = ch.pulse_spice(netlist, tmp_path_factory.mktemp("pulse"), ui=UI)
    return ch.pulse_fft(ui=UI), spice


# ---- (a) loss ---------------------------------------------------------------
def test_sdd21_at_8ghz():
    assert ch.sdd21_db(8e9) == pytest.approx(-16.0, abs=0.3)
    nw = ch.network(np.array([1e9, 8e9]))
    assert np.real(nw.z0[0, 0]) == 100.0
    assert 20 * np.log10(abs(nw.s[1, 1, 0])) == pytest.approx(-16.0, abs=0.3)


def test_odd_mode_is_the_differential_response():
    # Two identical uncoupled lines driven differentially give SDD21 = S21.
    f = np.array([1e9, 8e9])
    s11, s21 = ch.line_s(f)
    s = np.zeros((2, 4, 4), complex)
    for a, b in ((0, 2), (1, 3)):          # ports 0-2 and 1-3 are the two lines
        s[:, a, a] = s[:, b, b] = s11
        s[:, a, b] = s[:, b, a] = s21
    four = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    four.se2gmm(p=2)
    assert np.allclose(four.s[:, 1, 0], s21)
    assert np.allclose(four.s[:, 0, 0], s11)


def test_loss_grows_with_frequency_and_dc_is_series_r():
    f = np.array([0.0, 1e9, 8e9, 16e9])
    r, l, g, c = ch.rlgc(f)
    assert r[0] == pytest.approx(ch.R_DC) and g[0] == 0
    assert np.all(np.diff(r) > 0) and np.all(np.diff(g) > 0)
    # skin effect: R ~ sqrt(f) well above the DC corner
    assert r[3] / r[2] == pytest.approx(np.sqrt(2), rel=0.02)
    assert np.sqrt(l[1] / c[1]) == pytest.approx(ch.Z_ODD, rel=0.02)
    assert np.all(np.diff(ch.sdd21_db(f)) < 0)


# ---- (b) SPICE against FFT ----------------------------------------------------
def test_spice_pulse_matches_fft(pulses):
    ref, spice = pulses
    rep = ch.compare_pulses(ref, spice, ui=UI, n_post=3, tol=0.02)
    assert rep["main"] > 0.1                  # a pulse through 16 dB, not noise
    assert np.all(np.abs(rep["error"]) <= 0.02)


def test_netlist_rules(netlist):
    text = netlist.read_text()
    assert ".subckt channel inp inn outp outn" in text
    low = "\n".join(ln for ln in text.lower().splitlines() if not ln.startswith("*"))
    for banned in ("rscale", "cscale", "ltra", "txl", "cpl"):
        assert banned not in low
    nets = {tok for line in low.splitlines() if line and line[0] not in "*."
            for tok in line.split()[1:]}
    assert "eq" not in nets
    assert 0 < ch.element_count(netlist) < 400


def test_common_mode_reaches_the_receiver(netlist, tmp_path):
    # 0.50 V through 50 ohm per side into a 1 Mohm receiver: only R_dc l in series.
    deck = "\n".join([
        "* channel common mode", f'.include "{netlist}"',
        "Vtx tx 0 0.5", "Rsp tx inp 50", "Rsn tx inn 50",
        "Xch inp inn outp outn channel",
        "Rlp outp 0 1e6", "Rln outn 0 1e6",
        ".control", "dc Vtx 0.49 0.5 0.01", "wrdata cm.txt v(outp) v(outn)",
        ".endc", ".end", ""])
    ch.run_ngspice(deck, tmp_path)
    data = ch.read_wrdata(tmp_path / "cm.txt")
    want = 0.5 * 1e6 / (1e6 + 50 + ch.R_DC * ch.LENGTH)
    assert data[1][-1] == pytest.approx(want, abs=1e-6)
    assert data[3][-1] == pytest.approx(want, abs=1e-6)


def test_spice_ac_loss(netlist, tmp_path):
    # The fitted netlist has a valid ac: its SDD21 at 8 GHz is the model's.
    deck = "\n".join([
        "* channel ac", f'.include "{netlist}"',
        "Vsp sp 0 dc 0.5 ac 0.5", "Vsn sn 0 dc 0.5 ac -0.5",
        "Rsp sp inp 50", "Rsn sn inn 50",
        "Xch inp inn outp outn channel",
        "Rlp outp 0 50", "Rln outn 0 50",
        ".control", "set wr_singlescale", "ac lin 5 4g 8g",
        "wrdata ac.txt vm(outp,outn)", ".endc", ".end", ""])
    ch.run_ngspice(deck, tmp_path)
    data = ch.read_wrdata(tmp_path / "ac.txt")
    # matched both ends: Vout = SDD21 * Vemf / 2, Vemf = 1
    assert data[0][-1] == pytest.approx(8e9)
    assert 20 * np.log10(2 * data[1][-1]) == pytest.approx(ch.sdd21_db(8e9), abs=0.05)


def test_netlist_without_the_delay_line(netlist, tmp_path):
    # the same pulse, tau earlier: matched at both ends, the ports' reflections play no part
    bare = ch.write_spice(tmp_path / "bare.sp", delay=False)
    assert "Tdl" in netlist.read_text() and "Tdl" not in bare.read_text()
    tau = ch.fit_delay()
    assert tau == pytest.approx(2.56e-9, abs=0.05e-9)
    t, v = ch.pulse_spice(netlist, tmp_path / "delayed", ui=UI, t_stop=6e-9)
    t_bare, v_bare = ch.pulse_spice(bare, tmp_path / "bare", ui=UI, t_stop=6e-9 - tau)
    difference = np.max(np.abs(v_bare - np.interp(t_bare + tau, t, v)))
    assert difference < 2e-4 * np.max(v)


def exact_pulse(c_near, c_far, dt=0.25e-12, n=1 << 16):
    """The line's pulse between 50 ohm ends, each with a shunt capacitance, from its
    chain matrix: every reflection at its true time."""
    t = np.arange(n) * dt
    f = np.fft.rfftfreq(n, dt)
    fs = np.where(f == 0, 1.0, f)
    z, y = ch.series_impedance(fs), ch.shunt_admittance(fs)
    g, zc = np.sqrt(z * y) * ch.LENGTH, np.sqrt(z / y)
    a, b, c = np.cosh(g), zc * np.sinh(g), np.sinh(g) / zc
    near, far = 2j * np.pi * f * c_near, 1 / 50 + 2j * np.pi * f * c_far
    h = 1 / (a + b * far + 50 * (near * a + c + (near * b + a) * far))
    h[0] = 50 / (100 + ch.R_DC * ch.LENGTH)
    return t, np.fft.irfft(np.fft.rfft(ch.pulse_input(t, UI, 1.0, ch.T_EDGE, ch.T_START)) * h, n)


def test_reflections_keep_their_time_without_the_delay_line(netlist, tmp_path):
    # 150 fF at the transmitter and 300 fF at the receiver: the receiver's reflection,
    # sent back by the transmitter, arrives 2 tau after the pulse
    bare = ch.write_spice(tmp_path / "bare.sp", delay=False)
    tau = ch.fit_delay()
    responses = []
    for path, stop in ((netlist, 9.5e-9), (bare, 9.5e-9 - tau)):
        deck = ch.pulse_deck(path, ui=UI, t_stop=stop).replace("Rlp outp vcm 50", "Rlp outp vcm 50\nCtp inp 0 150f\n"
                                                               "Ctn inn 0 150f\nClp outp 0 300f\nCln outn 0 300f")
        ch.run_ngspice(deck, tmp_path / path.stem)
        responses.append(ch.read_wrdata(tmp_path / path.stem / "pulse.txt")[:2])
    t, v = exact_pulse(150e-15, 300e-15)
    after = np.arange(0, 6.9e-9, 0.25e-12)
    exact = np.interp(after + tau, t, v)
    delayed = np.interp(after + tau, *responses[0])
    early = np.interp(after, *responses[1])
    echo = (after > 2 * tau - 0.5e-9) & (after < 2 * tau + 1.5e-9)
    assert np.max(np.abs(exact[echo])) > 0.2e-3                    # there is an echo to place
    assert np.max(np.abs(early - exact)[echo]) < 0.06e-3
    assert np.max(np.abs(early - exact)) < np.max(np.abs(delayed - exact))
    assert np.max(np.abs(early - exact)) < 0.25e-3


# ---- (c) the checks refuse bad input ----------------------------------------
def test_compare_catches_scaled_pulse(pulses):
    ref, (t, v) = pulses
    with pytest.raises(PulseMismatch):
        ch.compare_pulses(ref, (t, 2 * v), ui=UI)
    with pytest.raises(PulseMismatch):
        ch.compare_pulses(ref, (t, 1.03 * v), ui=UI)


def test_compare_catches_shifted_pulse(pulses):
    ref, (t, v) = pulses
    with pytest.raises(PulseMismatch):
        ch.compare_pulses(ref, (t + UI, v), ui=UI)
    with pytest.raises(PulseMismatch):
        ch.compare_pulses(ref, (t - UI, v), ui=UI)


def test_compare_catches_flat_or_broken_pulse(pulses):
    ref, (t, v) = pulses
    with pytest.raises(PulseMismatch):
        ch.compare_pulses(ref, (t, np.zeros_like(v)), ui=UI)
    with pytest.raises(PulseMismatch):
        ch.compare_pulses(ref, (t, np.full_like(v, np.nan)), ui=UI)


def test_missing_or_empty_output_raises(tmp_path):
    with pytest.raises(SpiceError):
        ch.read_wrdata(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SpiceError):
        ch.read_wrdata(tmp_path / "empty.txt")


def test_error_in_log_raises():
    with pytest.raises(SpiceError):
        ch.check_log("Circuit: x\nError: unknown subckt: xch\n")
    with pytest.raises(SpiceError):
        ch.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    with pytest.raises(SpiceError):
        ch.check_log("run simulation(s) aborted\n")
    ch.check_log("Note: No compatibility mode selected!\nNo. of Data Rows : 10\n")


def test_failing_deck_raises(tmp_path):
    # ngspice can exit 0 on an error: the log decides.
    deck = "* broken\nXch a b c d nosuch\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        ch.run_ngspice(deck, tmp_path)


@pytest.mark.parametrize("text", [None, "", "0 0\n1e-12 0\n"])
def test_pulse_spice_refuses_missing_empty_or_short_output(netlist, tmp_path,
                                                           monkeypatch, text):
    def fake_run(deck, workdir):          # ngspice "ran" and left this behind
        if text is not None:
            (tmp_path / "pulse.txt").write_text(text)
        return "No. of Data Rows : 2\n"
    monkeypatch.setattr(ch, "run_ngspice", fake_run)
    with pytest.raises(SpiceError):
        ch.pulse_spice(netlist, tmp_path, ui=UI)
