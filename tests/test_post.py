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


def step_waves(tau=20e-9, early=0.0, dip=0.05, glitch=(0.0, 0.0), kick=0.0):
    time = np.arange(0, 5130e-9, 0.2e-9)
    clock = np.where(((time - 250e-9) % 250e-9 < 125e-9) & (time >= 250e-9), 1.8, 0.0)
    vod = np.full(time.size, -0.6)
    sump = np.full(time.size, 0.6)
    for (register, apply), start, stop, size in zip(post.STEPS, (-0.6, 0.6), (0.6, -0.6), glitch):
        # the switches move 1 ns after the edge, as the drivers' delay has them
        after = time >= apply + 1e-9
        vod[after] = stop + (start - stop) * np.exp(-(time[after] - apply - 1e-9) / tau)
        sump[after] = 0.6 - dip * np.exp(-(time[after] - apply - 1e-9) / tau)
        slip = (time >= register + 1e-9) & (time < apply)
        vod[slip] += early
        if size or kick:
            # feedthrough the right way, then a half sine the wrong way, then the step
            direction = np.sign(stop - start)
            vod[after] = stop + (start + early - stop) * np.exp(-np.clip(time[after] - apply - 6e-9, 0, None) / tau)
            vod[(time >= apply) & (time < apply + 1e-9)] = start + early
            spike = (time >= apply + 0.2e-9) & (time < apply + 0.6e-9)
            vod[spike] += direction * kick
            bump = (time >= apply + 1e-9) & (time < apply + 5e-9)
            vod[bump] -= direction * size * np.sin(np.pi * (time[bump] - apply - 1e-9) / 4e-9)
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


def test_step_glitch_of_known_size(tmp_path):
    write_step(tmp_path, *step_waves(glitch=(0.04, 0.04), kick=0.004))
    figures = post.step(tmp_path)
    assert figures["glitch_mv"] == pytest.approx(40, rel=0.01)
    assert figures["glitch_rise_mv"] == pytest.approx(40, rel=0.01)
    assert figures["glitch_fall_mv"] == pytest.approx(40, rel=0.01)


def test_step_without_glitch_reads_zero(tmp_path):
    write_step(tmp_path, *step_waves())
    assert post.step(tmp_path)["glitch_mv"] == pytest.approx(0, abs=1e-9)


def test_step_glitch_the_right_way_is_not_counted(tmp_path):
    write_step(tmp_path, *step_waves(glitch=(-0.04, -0.04)))
    assert post.step(tmp_path)["glitch_mv"] == pytest.approx(0, abs=1e-9)


def test_step_glitch_counts_from_the_applying_edge(tmp_path):
    # a wrong-way move of 100 mV after the registering edge shifts the start value, and is early_mv's
    write_step(tmp_path, *step_waves(early=-0.1, glitch=(0.04, 0.04)))
    figures = post.step(tmp_path)
    assert figures["glitch_mv"] == pytest.approx(40, rel=0.01)
    assert figures["early_mv"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(0.04, 0.025), (0.025, 0.04)])
def test_step_glitch_worst_of_both_steps(tmp_path, rise, fall):
    write_step(tmp_path, *step_waves(glitch=(rise, fall)))
    figures = post.step(tmp_path)
    assert figures["glitch_mv"] == pytest.approx(40, rel=0.01)
    assert figures["glitch_rise_mv"] == pytest.approx(rise * 1e3, rel=0.01)
    assert figures["glitch_fall_mv"] == pytest.approx(fall * 1e3, rel=0.01)


def test_step_without_a_step_fails(tmp_path):
    time, clock, vod, sump = step_waves()
    write_step(tmp_path, time, clock, np.full(time.size, -0.6), sump)
    with pytest.raises(MeasurementError, match="step"):
        post.step(tmp_path)


def test_step_garbled_fails(tmp_path):
    time, clock, vod, sump = step_waves(glitch=(0.04, 0.04))
    write_step(tmp_path, time, clock, np.where(np.abs(time - 1127e-9) < 1e-9, np.nan, vod), sump)
    with pytest.raises(MeasurementError, match="not finite"):
        post.step(tmp_path)
    text = (tmp_path / "step.txt").read_text().splitlines()
    (tmp_path / "step.txt").write_text("\n".join(text[:5000] + [text[5000].replace("e", "x", 1)] + text[5001:]) + "\n")
    with pytest.raises(MeasurementError):
        post.step(tmp_path)


def noise_files(folder, density, frequency=None, resistors=(1e-4, 5e-5), total=None):
    if frequency is None:
        frequency = 10 * 10 ** (np.arange(161) / 20)
    write(folder / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, density(frequency)])
    lines = ["inoise_total = 1.0e+03", f"onoise_total = {total or 3e-4:.10e}",
             "onoise_total_rt4_thermal = 2.0e-08", "inoise_total_r.xdut.xtia.x11.x0.rbody_thermal = 1.0e+00"]
    lines += [f"onoise_total_r.xdut.xtia.x{index}.x0.rbody_thermal = {value:.10e}" for index, value in enumerate(resistors)]
    (folder / "noise_parts.txt").write_text("\n".join(lines) + "\n")


def test_noise_white_of_known_size(tmp_path):
    noise_files(tmp_path, lambda f: np.full(f.size, 40e-9))
    figures = post.noise(tmp_path)
    assert figures["noise_10k_nv"] == pytest.approx(40, rel=1e-9)
    assert figures["noise_uv"] == pytest.approx(40e-3 * np.sqrt(1e9 - 10), rel=1e-6)
    assert figures["noise_lsb"] == pytest.approx(40e-9 * np.sqrt(1e9 - 10) / LSB_V, rel=1e-6)
    assert figures["noise_resistors_uv"] == pytest.approx(np.hypot(100, 50), rel=1e-9)


def test_noise_flicker_of_known_size(tmp_path):
    noise_files(tmp_path, lambda f: 1e-6 / np.sqrt(f))
    figures = post.noise(tmp_path)
    assert figures["noise_10k_nv"] == pytest.approx(10, rel=1e-9)
    assert figures["noise_uv"] == pytest.approx(np.sqrt(np.log(1e8)), rel=1e-6)


def test_noise_band_must_be_covered(tmp_path):
    noise_files(tmp_path, lambda f: np.full(f.size, 40e-9), frequency=10 * 10 ** (np.arange(141) / 20))
    with pytest.raises(MeasurementError, match="outside"):
        post.noise(tmp_path)


def test_noise_silent_resistors_fail(tmp_path):
    noise_files(tmp_path, lambda f: np.full(f.size, 40e-9), resistors=(0.0, 0.0))
    with pytest.raises(MeasurementError, match="no noise"):
        post.noise(tmp_path)


def test_noise_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        post.noise(tmp_path)
    noise_files(tmp_path, lambda f: np.full(f.size, 40e-9))
    (tmp_path / "noise_parts.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.noise(tmp_path)
    noise_files(tmp_path, lambda f: np.where(f > 1e6, 0.0, 40e-9))
    with pytest.raises(MeasurementError, match="not positive"):
        post.noise(tmp_path)
    noise_files(tmp_path, lambda f: np.full(f.size, 40e-9))
    with (tmp_path / "noise_parts.txt").open("a") as text:
        text.write("onoise_total_r.xdut.xtia.x9.x0.rbody_thermal = garbled\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        post.noise(tmp_path)


def lowsupply_files(folder, vod, voc, supplies=(1.42, 1.62), drift=None, tau=0.25e-6):
    """The two runs of the low-supply deck: each output settles on its value with tau after each edge.

    vod and voc map each supply to {code: value}; drift = (supply, code, volts per second) keeps Voc
    moving through the last 2 us of that hold.
    """
    time = np.arange(0, 22e-6 + 1e-12, 5e-9)
    for (name, _), supply in zip(post.LOWSUPPLY_RUNS, supplies):
        code = np.interp(time, [0, 12e-6, 12.0002e-6, 17e-6, 17.0002e-6, 22e-6], [128, 128, 0, 0, 255, 255])
        differential, common = np.zeros(time.size), np.zeros(time.size)
        start, was = 0.0, (0.0, 0.0)
        for value, end in post.LOWSUPPLY_HOLDS:
            hold = (time > start) & (time <= end)
            decay = np.exp(-(time[hold] - start) / tau)
            differential[hold] = vod[supply][value] + (was[0] - vod[supply][value]) * decay
            common[hold] = voc[supply][value] + (was[1] - voc[supply][value]) * decay
            if drift and drift[:2] == (supply, value):
                late = hold & (time > end - 2e-6)
                common[late] += drift[2] * (time[late] - (end - 2e-6))
            start, was = end, (differential[hold][-1], common[hold][-1])
        write(folder / name, ["time", "v(vdd)", "v(code)", "v(outp)", "v(outn)"],
              [time, np.minimum(time / 1e-6, 1) * supply, code, common + differential / 2, common - differential / 2])


def ideal_vod(shifts=(0.0, 0.0, 0.0)):
    return {code: (code - 127.5 + shift) * LSB_V for code, shift in zip((128, 0, 255), shifts)}


def test_lowsupply_known_answer(tmp_path):
    vod = {1.42: ideal_vod((0.3, -0.8, 0.5)), 1.62: ideal_vod()}
    voc = {1.42: {128: 0.893, 0: 0.897, 255: 0.890}, 1.62: {128: 0.899, 0: 0.902, 255: 0.905}}
    lowsupply_files(tmp_path, vod, voc)
    figures = post.lowsupply(tmp_path)
    assert figures["lowsupply_vocm_min_v"] == pytest.approx(0.890, abs=1e-6)
    assert figures["lowsupply_vocm_max_v"] == pytest.approx(0.905, abs=1e-6)
    assert figures["lowsupply_vod_shift_lsb"] == pytest.approx(0.8, abs=1e-4)
    assert figures["lowsupply_vod_shift_code"] == 0


@pytest.mark.parametrize("shifts, worst, code", [((0.2, 1.5, -0.6), 1.5, 0), ((0.2, 0.6, -1.5), 1.5, 255)])
def test_lowsupply_worst_shift_either_code(tmp_path, shifts, worst, code):
    voc = {supply: dict.fromkeys((128, 0, 255), 0.9) for supply in (1.42, 1.62)}
    lowsupply_files(tmp_path, {1.42: ideal_vod(), 1.62: ideal_vod(shifts)}, voc)
    figures = post.lowsupply(tmp_path)
    assert figures["lowsupply_vod_shift_lsb"] == pytest.approx(worst, abs=1e-4)
    assert figures["lowsupply_vod_shift_code"] == code


@pytest.mark.parametrize("low, high", [(0.86, 0.93), (0.93, 0.86)])
def test_lowsupply_common_mode_extremes_either_supply(tmp_path, low, high):
    voc = {1.42: {128: 0.9, 0: low, 255: 0.9}, 1.62: {128: high, 0: 0.9, 255: 0.9}}
    lowsupply_files(tmp_path, {1.42: ideal_vod(), 1.62: ideal_vod()}, voc)
    figures = post.lowsupply(tmp_path)
    assert figures["lowsupply_vocm_min_v"] == pytest.approx(0.86, abs=1e-6)
    assert figures["lowsupply_vocm_max_v"] == pytest.approx(0.93, abs=1e-6)


def test_lowsupply_high_state_gives_a_figure(tmp_path):
    voc = {1.42: dict.fromkeys((128, 0, 255), 1.37), 1.62: dict.fromkeys((128, 0, 255), 0.898)}
    lowsupply_files(tmp_path, {1.42: ideal_vod(), 1.62: ideal_vod()}, voc)
    assert post.lowsupply(tmp_path)["lowsupply_vocm_max_v"] == pytest.approx(1.37, abs=1e-6)


def test_lowsupply_moving_outputs_fail(tmp_path, capsys):
    voc = {supply: dict.fromkeys((128, 0, 255), 0.9) for supply in (1.42, 1.62)}
    vod = {1.42: ideal_vod(), 1.62: ideal_vod()}
    lowsupply_files(tmp_path, vod, voc, drift=(1.42, 0, 100.0))
    with pytest.raises(MeasurementError, match="still moving .*: 1.42 V code 0 Voc 0.9002 V by 0.1 mV$"):
        post.lowsupply(tmp_path)
    assert post.main(["lowsupply", str(tmp_path)]) == 1
    assert "still moving" in capsys.readouterr().err
    lowsupply_files(tmp_path, vod, voc, tau=3e-6)
    with pytest.raises(MeasurementError, match="still moving"):
        post.lowsupply(tmp_path)
    lowsupply_files(tmp_path, vod, voc, drift=(1.62, 255, 10.0))
    assert post.lowsupply(tmp_path)["lowsupply_vocm_max_v"] == pytest.approx(0.9, abs=1e-4)


def test_lowsupply_wrong_supply_fails(tmp_path):
    voc = {supply: dict.fromkeys((128, 0, 255), 0.9) for supply in (1.62, 1.8)}
    lowsupply_files(tmp_path, {1.62: ideal_vod(), 1.8: ideal_vod()}, voc, supplies=(1.62, 1.8))
    with pytest.raises(MeasurementError, match="VDD"):
        post.lowsupply(tmp_path)


def test_lowsupply_missing_short_or_garbled(tmp_path):
    voc = {supply: dict.fromkeys((128, 0, 255), 0.9) for supply in (1.42, 1.62)}
    vod = {1.42: ideal_vod(), 1.62: ideal_vod()}
    with pytest.raises(MeasurementError, match="missing"):
        post.lowsupply(tmp_path)
    lowsupply_files(tmp_path, vod, voc)
    (tmp_path / "lowsupply_162.txt").unlink()
    with pytest.raises(MeasurementError, match="lowsupply_162.txt is missing"):
        post.lowsupply(tmp_path)
    lowsupply_files(tmp_path, vod, voc)
    path = tmp_path / "lowsupply_142.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3500]) + "\n")
    with pytest.raises(MeasurementError, match="outside the data"):
        post.lowsupply(tmp_path)
    path.write_text("\n".join(lines[:2000] + [lines[2000].replace("e", "x", 1)] + lines[2001:]) + "\n")
    with pytest.raises(MeasurementError):
        post.lowsupply(tmp_path)
    path.write_text("time v(vdd) v(outp) v(outn)\n" + "\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="no column code"):
        post.lowsupply(tmp_path)


def carry_waves(up=(0.0, 0.3e-9), down=(0.0, 0.3e-9), codes=post.CARRY_CODES, gain=1.0):
    """What the carry deck writes: codes registered on rising and applied on falling CLK edges, with a
    Gaussian bump (height, width) 2 ns after the applying edges of 128 and of the last 127."""
    time = np.arange(0, 1510e-9, 0.05e-9)
    clock = np.where(((time - 250e-9) % 250e-9 < 125e-9) & (time >= 250e-9), 1.8, 0.0)
    register = np.full(time.size, codes[0])
    vod = np.full(time.size, (codes[0] - 127.5) * gain * LSB_V)
    for edge, before, after in zip(post.CARRY_EDGES, codes, codes[1:]):
        register[time >= edge - 125e-9] = after
        late = np.clip(time - edge, 0, None)
        vod += (after - before) * gain * LSB_V * (1 - np.exp(-late / 5e-9))
    for edge, (height, width) in ((post.CARRY_EDGES[1], up), (post.CARRY_EDGES[4], down)):
        vod += height * np.exp(-((time - edge - 2e-9) / width) ** 2)
    lines = [1.8 * (register // 16 > index) for index in range(14, -1, -1)]
    lines += [1.8 * ((register >> index) & 1) for index in range(3, -1, -1)]
    return time, clock, vod, lines


def write_carry(folder, time, clock, vod, lines):
    names = ["time", "v(outp)", "v(outn)", "v(clk)"]
    names += [f"v(xdut.t{index})" for index in range(14, -1, -1)] + [f"v(xdut.b{index})" for index in range(3, -1, -1)]
    write(folder / "carry.txt", names, [time, 0.9 + vod / 2, 0.9 - vod / 2, clock] + lines)


def bump_area(height, width):
    return height * width * np.sqrt(np.pi) * 1e12


def test_carry_of_known_glitches(tmp_path):
    write_carry(tmp_path, *carry_waves(up=(-0.4e-3, 0.3e-9), down=(0.25e-3, 0.3e-9)))
    figures = post.carry(tmp_path)
    assert figures["carry_glitch_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["carry_up_mv"] == pytest.approx(-0.4, rel=1e-3)
    assert figures["carry_down_mv"] == pytest.approx(0.25, rel=1e-3)
    assert figures["carry_up_ns"] == pytest.approx(2, abs=0.03)
    assert figures["carry_glitch_mvns"] == pytest.approx(abs(bump_area(-0.4e-3, 0.3e-9)), rel=1e-3)
    assert figures["carry_up_mvns"] == pytest.approx(bump_area(-0.4e-3, 0.3e-9), rel=1e-3)
    assert figures["carry_down_mvns"] == pytest.approx(bump_area(0.25e-3, 0.3e-9), rel=1e-3)


def test_carry_without_glitch_reads_zero(tmp_path):
    write_carry(tmp_path, *carry_waves())
    figures = post.carry(tmp_path)
    assert figures["carry_glitch_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["carry_glitch_mvns"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("up, down", [((-0.4e-3, 0.1e-9), (0.2e-3, 0.6e-9)), ((0.2e-3, 0.6e-9), (-0.4e-3, 0.1e-9))])
def test_carry_worst_direction_in_either_order(tmp_path, up, down):
    write_carry(tmp_path, *carry_waves(up=up, down=down))
    figures = post.carry(tmp_path)
    # the tall narrow bump has the peak and the low wide one the area
    assert figures["carry_glitch_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["carry_glitch_mvns"] == pytest.approx(bump_area(0.2e-3, 0.6e-9), rel=1e-3)
    assert figures["carry_up_mv"] == pytest.approx(up[0] * 1e3, rel=1e-3)
    assert figures["carry_down_mv"] == pytest.approx(down[0] * 1e3, rel=1e-3)


def test_carry_must_start_at_126(tmp_path):
    write_carry(tmp_path, *carry_waves(codes=(127, 127, 128, 129, 128, 127)))
    with pytest.raises(MeasurementError, match="code 127 at 0.0 ns, not 126"):
        post.carry(tmp_path)


def test_carry_needs_one_lsb_steps(tmp_path):
    write_carry(tmp_path, *carry_waves(gain=-1.0))
    with pytest.raises(MeasurementError, match="moves Vod"):
        post.carry(tmp_path)
    write_carry(tmp_path, *carry_waves(gain=1.6))
    with pytest.raises(MeasurementError, match="moves Vod"):
        post.carry(tmp_path)


def test_carry_lines_between_levels_fail(tmp_path):
    time, clock, vod, lines = carry_waves()
    lines[7] = np.full(time.size, 0.9)
    write_carry(tmp_path, time, clock, vod, lines)
    with pytest.raises(MeasurementError, match="line T7"):
        post.carry(tmp_path)


def test_carry_needs_the_clock_edges(tmp_path):
    time, clock, vod, lines = carry_waves()
    write_carry(tmp_path, time, np.roll(clock, 2000), vod, lines)
    with pytest.raises(MeasurementError, match="CLK falling edge"):
        post.carry(tmp_path)


def test_carry_missing_or_garbled(tmp_path, capsys):
    assert post.main(["carry", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    time, clock, vod, lines = carry_waves(up=(-0.4e-3, 0.3e-9))
    write_carry(tmp_path, time, clock, np.where(np.abs(time - 626e-9) < 0.1e-9, np.nan, vod), lines)
    with pytest.raises(MeasurementError, match="not finite"):
        post.carry(tmp_path)
    write_carry(tmp_path, time, clock, vod, lines)
    text = (tmp_path / "carry.txt").read_text().splitlines()
    (tmp_path / "carry.txt").write_text("\n".join(text[:9000] + [text[9000].replace("e", "x", 1)] + text[9001:]) + "\n")
    assert post.main(["carry", str(tmp_path)]) == 1
    assert "carry" in capsys.readouterr().err


def test_recovery_window_ends_on_the_last_sample():
    # a start-up run whose 90 % crossing and end made edge + (end - edge) round past the end
    edge, end = 8.999999999777779e-07, 1.5e-05
    assert edge + (end - edge) > end
    time = np.linspace(0.0, end, 3001)
    decay = np.where(time > edge, np.exp(-(time - edge) / 1e-6), 1.0)
    outp = 0.9 - 0.295 + 0.025 * decay
    outn = 0.9 + 0.295 - 0.025 * decay
    table = {"time": time, "v(outp)": outp, "v(outn)": outn}
    settle, vod, voc = post._recovery(table, edge)
    assert settle == pytest.approx(1e-6 * np.log(0.05 / (LSB_V / 2)), rel=2e-3)
    assert vod == pytest.approx(-0.59, abs=1e-6)
    assert voc == pytest.approx(0.9, abs=1e-9)
