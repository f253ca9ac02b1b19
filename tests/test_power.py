"""Supply meters of the top by block"""

import numpy as np
import pytest

from mpclk import spice
from mpclk.benches import common


def test_every_instance_of_the_top_is_metered():
    text, meters = common.metered_top()
    instances = [words[0].lower() for words in map(str.split, text.splitlines()) if words and words[0][0] in "xX"]
    assert sorted(instances) == sorted([*meters, "xring"])
    assert len(meters) == 23
    for instance in meters:
        line = next(line for line in text.splitlines() if line.lower().startswith(instance + " "))
        assert f" vdd_{instance} " in line and " vdd " not in line
        assert f"Vmeter_{instance} vdd vdd_{instance} 0" in text
    assert text.startswith(".subckt mpclk_metered ref_in clk_ref ")
    assert text.rstrip().endswith(".ends mpclk_metered")


def waves_for(meters, currents, time):
    waves = {"time": time}
    for instance, name in meters.items():
        waves[name] = np.full(time.size, currents.get(instance, 0.0))
    return waves


def test_block_power_adds_each_group_over_the_window():
    _, meters = common.metered_top()
    time = np.linspace(0, 10e-9, 101)
    currents = {"xtail": 1e-3, "xbuf0": 0.1e-3, "xbuf7": 0.3e-3, "xdivdummy3": 0.05e-3, "xdiv": 0.2e-3}
    power = common.block_power(waves_for(meters, currents, time), meters, 0.7, (2e-9, 8e-9))
    assert power["tail_and_ring"] == pytest.approx(0.7e-3)
    assert power["buffers"] == pytest.approx(0.7 * 0.4e-3)
    assert power["divider"] == pytest.approx(0.7 * 0.25e-3)
    assert power["bias"] == 0.0


def test_block_power_follows_a_current_that_changes_in_the_window():
    _, meters = common.metered_top()
    time = np.linspace(0, 10e-9, 1001)
    waves = waves_for(meters, {}, time)
    waves[meters["xcp"]] = np.where(time < 5e-9, 1e-3, 3e-3)
    power = common.block_power(waves, meters, 0.5, (0.0, 10e-9))
    assert power["cp"] == pytest.approx(0.5 * 2e-3, rel=1e-3)


def test_block_power_refuses_a_missing_meter_or_an_empty_window():
    _, meters = common.metered_top()
    time = np.linspace(0, 10e-9, 101)
    waves = waves_for(meters, {}, time)
    del waves[meters["xdd"]]
    with pytest.raises(spice.SimulationError):
        common.block_power(waves, meters, 0.7, (0, 10e-9))
    with pytest.raises(spice.SimulationError):
        common.block_power(waves_for(meters, {}, time), meters, 0.7, (20e-9, 30e-9))


def test_a_metered_top_names_every_block_supply_at_the_start():
    class Bench:
        vdd = 0.7
    deck = common.top_deck(Bench(), 47, 1e-9, preset=True, cp_enable=False, point="* start", metered=True)
    _, meters = common.metered_top()
    for instance in meters:
        assert f"v(xdut.vdd_{instance})=0.7" in deck
    plain = common.top_deck(Bench(), 47, 1e-9, preset=True, cp_enable=False, point="* start")
    assert "vdd_x" not in plain
