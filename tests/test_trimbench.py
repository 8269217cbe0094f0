import re

import pytest

from komtrim import ngspice, trimbench
from komtrim.measure import LSB_V


def target(tmp_path, monkeypatch, values):
    """An AnalogTarget whose ngspice run is replaced by the given printed values; the deck is kept."""
    decks = []

    def run(deck, folder, name, wanted):
        decks.append(deck)
        missing = [key for key in wanted if key not in values]
        if missing:
            raise ngspice.SimulationError(f"no value for {', '.join(missing)}")
        return {key: values[key] for key in wanted}

    monkeypatch.setattr(ngspice, "run", run)
    return trimbench.AnalogTarget(".temp 27\n", "cells.spice", tmp_path, 125, 1.62), decks


def settled(vod, moved_lsb=0.0):
    values = {}
    for code, value in vod.items():
        values[f"vod_{code}"] = value
        values[f"early_{code}"] = value - moved_lsb * LSB_V
    return values


def test_the_staircase_holds_each_code_and_reads_it_at_the_end(tmp_path, monkeypatch):
    vod = {0: -0.5957, 128: 0.0023, 255: 0.5957}
    analog, decks = target(tmp_path, monkeypatch, settled(vod))
    assert [analog.read(code) for code in (0, 128, 255)] == [vod[0], vod[128], vod[255]]
    deck = decks[0]
    points = [float(number) for number in re.search(r"^vcode code 0 pwl\((.+)\)$", deck, re.M)[1].split()]
    times, codes = points[0::2], points[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert codes == [0, 0, 128, 128, 255, 255]
    assert times[1::2] == pytest.approx([3e-6, 6e-6, 9e-6])
    for code, end in ((0, 3e-6), (128, 6e-6), (255, 9e-6)):
        assert float(re.search(rf"^meas tran vod_{code} find vod at=(\S+)$", deck, re.M)[1]) == pytest.approx(end)
    assert re.search(r"^\.temp 125$", deck, re.M) and ".param vdd=1.62" in deck


def test_one_run_serves_the_three_codes_of_a_trim_setting(tmp_path, monkeypatch):
    analog, decks = target(tmp_path, monkeypatch, settled({0: -0.6, 128: 0.0, 255: 0.6}))
    for code in (0, 128, 255):
        analog.read(code)
    analog.write(20, -3)
    analog.read(0)
    assert len(decks) == 2 and ".param gtrim=20 otrim=-3" in decks[1]


def test_a_reading_that_still_moves_is_refused(tmp_path, monkeypatch):
    analog, _ = target(tmp_path, monkeypatch, settled({0: -0.6, 128: 0.0, 255: 0.6}, moved_lsb=0.05))
    with pytest.raises(ngspice.SimulationError, match="still moves by 0.05 LSB"):
        analog.read(128)


def test_a_missing_reading_fails(tmp_path, monkeypatch):
    values = settled({0: -0.6, 128: 0.0, 255: 0.6})
    del values["early_255"]
    analog, _ = target(tmp_path, monkeypatch, values)
    with pytest.raises(ngspice.SimulationError, match="early_255"):
        analog.read(0)
