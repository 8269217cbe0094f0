import numpy as np
import pytest

from komtrim import post
from komtrim.measure import LSB_V, MeasurementError


def write(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as text:
        text.write(" ".join(names) + "\n")
        np.savetxt(text, rows)


def sweep_file(folder, vod, common, settle=0.0, codes=256):
    """The staircase that the dc sweep deck writes: three samples a code, the first one unsettled."""
    time, code, outp, outn = [], [], [], []
    for value in range(codes):
        for step, error in ((1, settle * 10), (2, settle), (3, 0.0)):
            time.append((value + step / 3) * 3e-6 - (1e-9 if step == 3 else 0))
            code.append(value)
            common_value = common[value] if np.ndim(common) else common
            outp.append(common_value + vod[value] / 2 + error)
            outn.append(common_value - vod[value] / 2)
    write(folder / "dcsweep.txt", ["time", "v(code)", "v(outp)", "v(outn)"], [time, code, outp, outn])


def ideal_sweep(folder, gain=1.0, common=0.9):
    codes = np.arange(256.0)
    sweep_file(folder, gain * (codes - 127.5) * LSB_V, common)


def test_dcsweep_figures(tmp_path):
    ideal_sweep(tmp_path, gain=1.01, common=0.905)
    figures = post.dcsweep(tmp_path)
    assert figures["span_v"] == pytest.approx(1.01 * 255 * LSB_V)
    assert figures["vocm_min_v"] == pytest.approx(0.905)
    assert figures["vocm_max_v"] == pytest.approx(0.905)
    assert figures["dnl_max_lsb"] < 1e-6


def test_dcsweep_common_mode_extremes_either_order(tmp_path):
    codes = np.arange(256.0)
    vod = (codes - 127.5) * LSB_V
    for common in (0.9 + 0.01 * np.sin(codes / 40), 0.9 - 0.01 * np.sin(codes / 40)):
        sweep_file(tmp_path, vod, common)
        figures = post.dcsweep(tmp_path)
        assert figures["vocm_min_v"] == pytest.approx(common.min())
        assert figures["vocm_max_v"] == pytest.approx(common.max())


def test_dcsweep_swapped_outputs_fail(tmp_path):
    codes = np.arange(256.0)
    vod = (codes - 127.5) * LSB_V
    sweep_file(tmp_path, -vod, 0.9)
    with pytest.raises(MeasurementError, match="inverted"):
        post.dcsweep(tmp_path)


def test_dcsweep_short_or_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        post.dcsweep(tmp_path)
    sweep_file(tmp_path, np.zeros(256), 0.9, codes=200)
    with pytest.raises(MeasurementError, match="code 200"):
        post.dcsweep(tmp_path)
    (tmp_path / "dcsweep.txt").write_text("time v(code) v(outp) v(outn)\n0 0 0.9 garbled\n")
    with pytest.raises(MeasurementError):
        post.dcsweep(tmp_path)


def test_dcsweep_unsettled_code_fails(tmp_path):
    codes = np.arange(256.0)
    sweep_file(tmp_path, (codes - 127.5) * LSB_V, 0.9, settle=0.2 * LSB_V)
    with pytest.raises(MeasurementError, match="still moving"):
        post.dcsweep(tmp_path)
    sweep_file(tmp_path, (codes - 127.5) * LSB_V, 0.9, settle=0.001 * LSB_V)
    assert post.dcsweep(tmp_path)["dnl_max_lsb"] < 1e-6


def step_waves(tau=20e-9, early=0.0, dip=0.05):
    time = np.arange(0, 5130e-9, 0.2e-9)
    clock = np.where(((time - 250e-9) % 250e-9 < 125e-9) & (time >= 250e-9), 1.8, 0.0)
    vod = np.full(time.size, -0.6)
    sump = np.full(time.size, 0.6)
    for (register, apply), start, stop in zip(post.STEPS, (-0.6, 0.6), (0.6, -0.6)):
        # the switches move 1 ns after the edge, as the drivers' delay has them
        after = time >= apply + 1e-9
        vod[after] = stop + (start - stop) * np.exp(-(time[after] - apply - 1e-9) / tau)
        sump[after] = 0.6 - dip * np.exp(-(time[after] - apply - 1e-9) / tau)
        slip = (time >= register + 1e-9) & (time < apply)
        vod[slip] += early
    return time, clock, vod, sump


def write_step(folder, time, clock, vod, sump):
    write(folder / "step.txt", ["time", "v(outp)", "v(outn)", "v(clk)", "v(xdut.xanalog.sump)", "v(xdut.xanalog.sumn)"],
          [time, 0.9 + vod / 2, 0.9 - vod / 2, clock, sump, 1.2 - sump])


def test_step_figures(tmp_path):
    write_step(tmp_path, *step_waves(tau=20e-9, early=0.0, dip=0.05))
    figures = post.step(tmp_path)
    assert figures["settle_ns"] == pytest.approx(1 + 20 * np.log(1.2 / (LSB_V / 2)), rel=0.01)
    assert figures["sum_dip_mv"] == pytest.approx(50, rel=0.01)
    assert figures["early_mv"] < 1e-6


def test_step_catches_an_early_code(tmp_path):
    write_step(tmp_path, *step_waves(early=0.01))
    assert post.step(tmp_path)["early_mv"] == pytest.approx(10, rel=1e-3)


def test_step_needs_the_clock_edges(tmp_path):
    time, clock, vod, sump = step_waves()
    write_step(tmp_path, time, np.roll(clock, 200), vod, sump)
    with pytest.raises(MeasurementError, match="CLK edge"):
        post.step(tmp_path)


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert post.main(["step", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert post.main(["nobench", str(tmp_path)]) == 2
