"""The DAC's settled-current check on tables with a known answer."""

import numpy as np
import pytest

from model import dac_static as ds
from model.dac import word
from model.measure import MeasureError


def table(direction=1.0, unit=0.7e-6, fault=None):
    """Differential current of every word: the signed code times a unit, or with
    segment a (m4 alone) of 8 units in place of 16."""
    current = {}
    for negative in (0, 1):
        for magnitude in range(64):
            units = magnitude - (8 if fault and magnitude >= 16 else 0)
            current[word(negative, magnitude)] = direction * unit * (-units if negative else units)
    return current


def test_every_carry_on_both_sides():
    pairs = ds.carry_codes()
    assert len(pairs) == 14
    assert (word(0, 15), word(0, 16)) in pairs and (word(1, 16), word(1, 15)) in pairs
    assert (word(1, 1), word(1, 0)) in pairs and (word(0, 0), word(0, 1)) in pairs


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_a_straight_dac_has_no_reversal_either_way_round(direction):
    assert ds.reversals(ds.carry_codes(), table(direction)) == []


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_half_a_segment_falls_at_15_16_on_both_sides(direction):
    fallen = ds.reversals(ds.carry_codes(), table(direction, fault=True))
    assert fallen == [(word(0, 15), word(0, 16)), (word(1, 16), word(1, 15))]


def test_a_flat_full_scale_is_refused():
    current = table()
    current[word(0, 63)] = current[word(1, 63)]
    with pytest.raises(MeasureError):
        ds.reversals(ds.carry_codes(), current)


def test_currents_read_as_dp_less_dn():
    text = "dacp0 = 2.0e-06\ndacn0 = 0.5e-06\ndacp1 = 1.0e-06\ndacn1 = 1.5e-06\n"
    assert ds.read_currents(text, 2) == pytest.approx(np.array([1.5e-6, -0.5e-6]))


@pytest.mark.parametrize("text", ["dacp0 = 2.0e-06\n", "dacp0 = 2.0e-06\ndacn0 = nope\n", ""])
def test_a_missing_or_garbled_current_fails(text):
    with pytest.raises(MeasureError):
        ds.read_currents(text, 1)


def test_deck_holds_one_dac_a_code_with_its_bits():
    class Corner:
        name, header, netlist = "tt", "h.spice", "n.spice"
    deck = ds.deck(Corner, [word(1, 37), word(0, 0)])
    assert deck.count(" ref_dac7\n") == 2
    assert "Xd0 p0 n0 clk ld vdd_ip vdd_ip 0 0 vdd_ip 0 vdd_ip vbn_dac vcas vdd_ip 0 ref_dac7" in deck
    assert "Xd1 p1 n1 clk ld 0 0 0 0 0 0 0 vbn_dac vcas vdd_ip 0 ref_dac7" in deck
