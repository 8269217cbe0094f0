import importlib.util
import math
from pathlib import Path

import pytest

TOOLS = Path(__file__).parent.parent / "tools"
CASES = Path(__file__).parent / "cases" / "vocm"


def load(name):
    spec = importlib.util.spec_from_file_location(name, TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sensitivity = load("vocm_sensitivity")
samples = load("vocm_samples")


def test_a_size_reads_as_a_number_or_a_quoted_product():
    params = "w=4 l=16 mult='2*3' nf=1"
    assert sensitivity.value(params, "w") == 4
    assert sensitivity.value(params, "mult") == 6
    assert sensitivity.value(params, "ad") == 1.0
    # a name that only ends like the one asked for is not it
    assert sensitivity.value("sw=9 w=2", "w") == 2


def test_a_threshold_sigma_falls_with_the_root_of_the_area():
    small = sensitivity.mos_sigma("pfet_01v8", "w=2 l=8 mult=1")
    large = sensitivity.mos_sigma("pfet_01v8", "w=4 l=16 mult=1")
    assert small == pytest.approx(5.856e-3 / 4)
    assert large == pytest.approx(small / 2)
    # mult counts as area, as the kit divides by sqrt(l w mult)
    assert sensitivity.mos_sigma("pfet_01v8", "w=2 l=8 mult=4") == pytest.approx(large)


def test_the_nfet_sigma_carries_the_kit_geometry_factors():
    plain = 3.356e-3 / math.sqrt(8 * 7)
    assert sensitivity.mos_sigma("nfet_01v8", "w=7 l=8") == pytest.approx(plain, rel=1e-12)
    assert sensitivity.mos_sigma("nfet_01v8", "w=3.5 l=4") > 3.356e-3 / math.sqrt(14)


def test_a_resistor_sigma_is_relative_and_falls_with_its_units():
    one, ohms = sensitivity.res_sigma("1p41", "l=10 mult=1")
    four, quarter = sensitivity.res_sigma("1p41", "l=10 mult=4")
    assert 0 < one < 0.05
    assert four == pytest.approx(one / 2)
    assert quarter == pytest.approx(ohms / 4)


def test_the_vcm_scale_is_read_from_the_opamp_instance():
    assert sensitivity.vcm_scale("xopc a b c d komtrim_opamp scale=3\n") == "3"
    assert sensitivity.vcm_scale("xopc a b c d komtrim_opamp\n") == "1"


def test_instrumenting_adds_a_source_per_tap_resistor_and_lists_each_device():
    cells, devices = sensitivity.instrument((CASES / "cells.spice").read_text(), "3")
    names = {(cell, name): (source, kind) for cell, name, source, kind, *_ in devices}
    assert names[("komtrim_tia", "mca")] == ("xmca.msky130_fd_pr__pfet_01v8", "mos")
    assert names[("komtrim_tia", "rt1")] == ("vm_rt1", "res")
    # only the tap string of the tia is instrumented among its resistors
    assert ("komtrim_tia", "rf1") not in names
    assert "vm_rt1 r_rt1 b dc 0" in cells
    # the VCM op-amp copy carries its scale in its sizes
    assert ("komtrim_opamp_vcm", "m1") in names
    assert "mult={3*2}" in cells


def test_the_deck_steps_each_source_and_puts_it_back():
    run = "title\nxopc a b c d komtrim_opamp scale=3\n.control\nop\n.endc\n.end\n"
    text = sensitivity.deck(run, [("xdut.xtia", "xmca.msky130_fd_pr__pfet_01v8"), ("xdut.xtia", "vm_rt1")], 2e-3)
    assert "\nxopc a b c d komtrim_opamp_vcm\n" in text
    assert "alter @m.xdut.xtia.xmca.msky130_fd_pr__pfet_01v8[delvto] = $&shift" in text
    assert "alter @m.xdut.xtia.xmca.msky130_fd_pr__pfet_01v8[delvto] = $nominal" in text
    assert "alter v.xdut.xtia.vm_rt1 dc=0.002" in text
    assert "alter v.xdut.xtia.vm_rt1 dc=0\n" in text
    assert text.rstrip().endswith(".end")


def test_a_highop_sample_gives_its_voc(tmp_path):
    (tmp_path / "run.log").write_text("something\nhighop_voc_v = 0.90125\n")
    assert samples.sample_voc(tmp_path, "highop") == (0.90125, 0.90125, 0.90125)


def test_a_highop_sample_without_its_figure_is_an_error(tmp_path):
    (tmp_path / "run.log").write_text("no figure here\n")
    with pytest.raises(TypeError):
        samples.sample_voc(tmp_path, "highop")
