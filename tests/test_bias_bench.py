"""Bias bench"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mpclk import spice  # noqa: E402
from mpclk.benches import bias  # noqa: E402


def test_spread_is_half_the_range_over_its_middle():
    print("spread of 99, 101 and 100.5")
    assert bias.spread_pct([99.0, 101.0, 100.5]) == pytest.approx(1.0)


def test_flat_values_have_no_spread():
    print("spread of a constant")
    assert bias.spread_pct(np.full(34, 43.6e-6)) == 0.0


def test_spread_refuses_a_missing_current():
    print("spread with a zero current")
    with pytest.raises(spice.SimulationError):
        bias.spread_pct([43.6e-6, 0.0, 43.5e-6])


def test_tempco_from_the_ends_over_the_middle():
    print("tempco of a current rising 165 ppm over 165 C")
    temps = np.arange(-40, 126, 5)
    values = 100.0 * (1 + 1e-6 * (temps - 25))
    assert bias.tempco_ppm(temps, values) == pytest.approx(1.0)


def test_tempco_of_a_ptat_blend():
    print("tempco of 43.6 uA flat plus a PTAT part of 15.4 uA at 25 C")
    temps = np.array([-40.0, 25.0, 125.0])
    ptat = 15.4 * (temps + 273.15) / 298.15
    expected = 15.4 * 165 / 298.15 / (43.6 + 15.4) / 165 * 1e6
    assert bias.tempco_ppm(temps, 43.6 + ptat) == pytest.approx(expected)
    assert bias.tempco_ppm(temps, np.full(3, 43.6)) == 0.0


def test_tempco_needs_the_middle_temperature():
    print("tempco without a 25 C point")
    with pytest.raises(spice.SimulationError):
        bias.tempco_ppm([-40, 0, 125], [1.0, 1.0, 1.1])


def test_deck_sweeps_the_whole_range_and_writes_every_probe():
    print("reading the bias deck")
    deck = bias.deck()
    assert "dc temp -40 125 5" in deck
    assert "write {raw} band flat ptat leg cp mid" in deck
    assert "save all @n.xbias.nbandflat[ids] @n.xbias.nbandptat[ids] @n.xbias.nsumdiode[ids]" in deck
