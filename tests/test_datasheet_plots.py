import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_post import noise_files, step_waves, sweep_file, write, write_step
from komtrim.measure import LSB_V

spec = importlib.util.spec_from_file_location("datasheet_plots", Path(__file__).parent.parent / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def loop_file(folder, mode, dc_gain, pole):
    frequency = 1e3 * 10 ** (np.arange(127) / 20)
    gain = dc_gain / (1 + 1j * frequency / pole)
    write(folder / f"loop_{mode}_128.txt", ["frequency", "gain_db", "phase_deg"],
          [frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))])


def runs(root):
    folders = {bench: root / bench / "tt_gtrim_16.0_otrim_0.0" for bench in ("dcsweep", "step", "loop", "noise")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    codes = np.arange(256.0)
    sweep_file(folders["dcsweep"], (codes - 127.5) * LSB_V, 0.9)
    write_step(folders["step"], *step_waves(glitch=(0.04, 0.03)))
    loop_file(folders["loop"], "dm", 1000, 45e3)
    loop_file(folders["loop"], "cm", 1000, 4e3)
    noise_files(folders["noise"], lambda f: 40e-9 * np.sqrt(1 + 1e4 / f))
    return root


def test_crossover_of_one_pole():
    frequency = 1e3 * 10 ** (np.arange(127) / 20)
    gain = 1000 / (1 + 1j * frequency / 45e3)
    unity, margin = plots.crossover(frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain)))
    assert unity == pytest.approx(45e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_writes_every_plot_small(tmp_path):
    out = tmp_path / "doc"
    assert plots.main([str(runs(tmp_path / "spec")), str(out)]) == 0
    written = sorted(path.name for path in out.glob("*.png"))
    assert written == ["datasheet_loop.png", "datasheet_noise.png", "datasheet_step.png", "datasheet_transfer.png"]
    for path in out.glob("*.png"):
        assert path.stat().st_size < 80e3


def test_missing_run_writes_nothing(tmp_path, capsys):
    root = runs(tmp_path / "spec")
    (root / "loop" / "tt_gtrim_16.0_otrim_0.0" / "loop_cm_128.txt").unlink()
    out = tmp_path / "doc"
    assert plots.main([str(root), str(out)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not out.exists() or not list(out.glob("*.png"))
    root = runs(tmp_path / "other")
    (root / "noise" / "tt_gtrim_16.0_otrim_0.0").rename(root / "noise" / "ss_hot")
    assert plots.main([str(root), str(out)]) == 1
    assert "no typical run of noise" in capsys.readouterr().err
