"""The cell count's reader on synthesis reports with known answers, and on
missing or garbled ones and failed runs, which must fail."""

import pytest

from model import logic_cells as lc


def report(cells=25446, short="3.21E+03", area="3207.745800", module="\\rx_logic", area_first=False):
    count = f"    {cells} {short} cells\n     1250   109.35   AND2x2_ASAP7_75t_R\n"
    chip = f"   Chip area for module '{module}': {area}\n     of which used for sequential elements: 855.262800 (26.66%)\n"
    head = """16. Printing statistics.

=== rx_logic ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
    25254        - wires
    25532        - wire bits
       17        - ports
"""
    return head + (chip + count if area_first else count + chip)


LEAN = dict(cells=9812, short="1.19E+03", area="1190.504000")


def test_known_report():
    cells, area = lc.synth_figures(report())
    assert cells == 25446
    assert area == pytest.approx(3207.7458)


def test_two_reports_either_order():
    big, lean = report(), report(**LEAN)
    assert [lc.synth_figures(t) for t in (big, lean)] == [(25446, pytest.approx(3207.7458)),
                                                          (9812, pytest.approx(1190.504))]
    assert [lc.synth_figures(t) for t in (lean, big)] == [(9812, pytest.approx(1190.504)),
                                                          (25446, pytest.approx(3207.7458))]
    # the area line ahead of the count line
    assert lc.synth_figures(report(area_first=True, **LEAN)) == (9812, pytest.approx(1190.504))


def test_missing_report(tmp_path):
    with pytest.raises(lc.CellCountError):
        lc.read_report(tmp_path / "synth_stat.txt")


@pytest.mark.parametrize("text", [
    report().replace(" cells\n", " cel1s\n"),
    report(area="3207.7x"),
    report(area="nan"),
    report(cells=0),
    report(module="\\rx_deser"),
    report(short="1.19E+03"),
    report() + "    120 15.0 cells\n",
    report().replace("   Chip area for module", "   Chip area for module '\\prbs7': 12.0\n   Chip area for module"),
    "",
])
def test_garbled_report(text):
    with pytest.raises(lc.CellCountError):
        lc.synth_figures(text)


def test_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(lc, "synth_command", lambda out: ["false"])
    assert lc.main(["logic_cells", str(tmp_path / "run")]) == 1


def test_run_without_report(tmp_path, monkeypatch):
    monkeypatch.setattr(lc, "synth_command", lambda out: ["true"])
    assert lc.main(["logic_cells", str(tmp_path / "run")]) == 1


def test_folder_with_an_old_report(tmp_path, monkeypatch):
    old = tmp_path / "run" / lc.REPORT
    old.parent.mkdir(parents=True)
    old.write_text(report())
    monkeypatch.setattr(lc, "synth_command", lambda out: ["true"])
    assert lc.main(["logic_cells", str(tmp_path / "run")]) == 1


def test_known_run(tmp_path, monkeypatch, capsys):
    def command(out):
        stat = out / lc.REPORT
        return ["sh", "-c", f"mkdir -p {stat.parent} && printf '%s' \"$0\" > {stat}", report(**LEAN)]
    monkeypatch.setattr(lc, "synth_command", command)
    assert lc.main(["logic_cells", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "cells = 9812" in printed
    assert "area_um2 = 1190.504" in printed
    assert any(line.startswith("cpu_min = ") for line in printed)
