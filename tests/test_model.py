import numpy as np
import pytest

from komtrim import model, modelbench, modelsweep
from komtrim.measure import LSB_V, MeasurementError


def parameters(**changes):
    values = dict(iunit=0.5e-6, gain_step=0.0025, wt=16.0, wb3=8.0, wb2=4.0, wb1=2.0, wb0=1.0, otrim_step=1.0,
                  r1=4687.5, r2=0.0, r3=-2.5e7, vos=1e-4, voc_error=-0.0015, tau=20e-9, slew_rate=40e6)
    values.update(changes)
    return model.Parameters(**values)


def test_static_fit_recovers_a_cubic():
    current = np.linspace(-127.5e-6, 127.5e-6, 9)
    vod = 2e-4 + 4687.5 * current + 3.0 * current ** 2 - 2.5e7 * current ** 3
    vos, r1, r2, r3 = model.static_fit(current, vod)
    assert vos == pytest.approx(2e-4, abs=1e-9)
    assert r1 == pytest.approx(4687.5, rel=1e-6)
    assert r3 == pytest.approx(-2.5e7, rel=1e-4)


def test_static_fit_refuses_a_falling_curve_and_short_input():
    current = np.linspace(-1e-4, 1e-4, 9)
    with pytest.raises(MeasurementError):
        model.static_fit(current, -4687.5 * current)
    with pytest.raises(MeasurementError):
        model.static_fit(current[:3], current[:3])
    with pytest.raises(MeasurementError):
        model.static_fit(current, np.full(9, np.nan))


def slewed_step(height, slew_rate, tau, start=1e-6, end=2e-6):
    """A step that slews until its error is slew_rate * tau, then settles with tau."""
    time = np.arange(0, end, 0.1e-9)
    knee = (abs(height) - slew_rate * tau) / slew_rate
    after = time - start
    error = np.where(after < knee, abs(height) - slew_rate * after, slew_rate * tau * np.exp(-(after - knee) / tau))
    vod = -height / 2 + np.sign(height) * (abs(height) - np.clip(error, 0, abs(height)))
    return time, np.where(time < start, -height / 2, vod)


@pytest.mark.parametrize("height, slew_rate, tau", [(1.2, 20e6, 15e-9), (-1.2, 20e6, 15e-9), (1.2, 60e6, 25e-9)])
def test_step_fit_recovers_the_model_equation(height, slew_rate, tau):
    time = np.arange(0, 2e-6, 0.1e-9)
    after = time >= 1e-6
    vod = np.full_like(time, -height / 2)
    vod[after] = model.model_step(time[after] - 1e-6, -height / 2, height / 2, slew_rate, tau)
    fitted_slew, fitted_tau = model.step_fit(time, vod, 1e-6)
    assert fitted_slew == pytest.approx(slew_rate, rel=0.02)
    assert fitted_tau == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("height", [1.2, -1.2])
def test_step_fit_gives_slew_and_tau_of_either_sign(height):
    time, vod = slewed_step(height, 20e6, 15e-9)
    slew_rate, tau = model.step_fit(time, vod, 1e-6)
    assert slew_rate == pytest.approx(20e6, rel=0.02)
    assert tau == pytest.approx(15e-9, rel=0.02)


def test_step_fit_refuses_no_step_and_garbled_time():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasurementError):
        model.step_fit(time, np.zeros_like(time), 1e-6)
    time, vod = slewed_step(1.2, 20e6, 15e-9)
    with pytest.raises(MeasurementError):
        model.step_fit(time[::-1], vod, 1e-6)
    with pytest.raises(MeasurementError):
        model.step_fit(time, vod, 3e-6)


def test_largest_difference_picks_the_worst_code_in_both_orders():
    codes = (0, 17, 34)
    transistors = np.array([-0.5, 0.0, 0.5])
    behavioural = transistors + np.array([0.1, -0.3, 0.2]) * LSB_V
    assert modelbench.largest_difference(codes, transistors, behavioural) == (pytest.approx(0.3), 17)
    assert modelbench.largest_difference(codes, behavioural, transistors) == (pytest.approx(0.3), 17)
    behavioural = transistors + np.array([0.4, -0.3, 0.2]) * LSB_V
    assert modelbench.largest_difference(codes, transistors, behavioural)[1] == 0


def test_largest_difference_refuses_missing_and_nan_readings():
    with pytest.raises(MeasurementError):
        modelbench.largest_difference((0, 17, 34), [0.0, 0.1], [0.0, 0.1, 0.2])
    with pytest.raises(MeasurementError):
        modelbench.largest_difference((0, 17), [0.0, np.nan], [0.0, 0.1])


def test_comparison_codes_show_every_nibble_value_and_separate_every_pair_of_bits():
    assert len(model.CODES) == 17 and model.CODES[-1] == 128
    assert {code & 15 for code in model.CODES} == set(range(16))
    assert {code >> 4 for code in model.CODES} == set(range(16))
    # a model with two data bits swapped must differ at some code of the run
    for low in range(8):
        for high in range(low + 1, 8):
            assert any(((code >> low) & 1) != ((code >> high) & 1) for code in model.COMPARED), (low, high)


def test_bit_sources_change_each_bit_at_its_code_edge():
    lines = model.bit_sources((0, 17, 255), 1.8, hold=500e-9, first=900e-9, edge=200e-12)
    sources = {line.split()[0]: line for line in lines if line.startswith("vd")}
    # D0 rises for code 17 at 1.4 us and stays high for 255
    assert sources["vd0"] == "vd0 d0_s 0 pwl(0 0 1.4e-06 0 1.4002e-06 1.8)"
    # D7 stays low until 255 at 1.9 us
    assert sources["vd7"] == "vd7 d7_s 0 pwl(0 0 1.9e-06 0 1.9002e-06 1.8)"
    # D1 low for 0 and 17
    assert "1.4e-06" not in sources["vd1"]


def test_parameters_survive_their_model_card(tmp_path):
    original = parameters()
    path = tmp_path / "model_parameters.spice"
    path.write_text(f"* test\n{original.model_line()}\n")
    read = model.Parameters.read(path)
    for name in ("iunit", "r1", "r3", "vos", "tau", "slew_rate", "wt", "wb0", "otrim_step"):
        assert getattr(read, name) == pytest.approx(getattr(original, name), rel=1e-8)
    assert original.lsb_v == pytest.approx(LSB_V)


def test_parameters_refuse_a_card_with_a_missing_or_garbled_value(tmp_path):
    path = tmp_path / "model_parameters.spice"
    path.write_text(parameters().model_line().replace(" r1=", " r1x=") + "\n")
    with pytest.raises(MeasurementError):
        model.Parameters.read(path)
    path.write_text(parameters().model_line().replace("tau=2e-08", "tau=fast") + "\n")
    with pytest.raises(MeasurementError):
        model.Parameters.read(path)
    path.write_text("* nothing\n")
    with pytest.raises(MeasurementError):
        model.Parameters.read(path)


def test_sweep_draws_repeat_with_their_seed():
    offsets, gains = modelsweep.trim_cases(50)
    again = modelsweep.trim_cases(50)
    assert np.array_equal(offsets, again[0]) and np.array_equal(gains, again[1])
    assert np.all(np.abs(offsets) <= modelsweep.OFFSET_RANGE_LSB)
    weights = modelsweep.linearity_weights(2000)
    spread = np.std(weights, axis=0) / np.array(modelsweep.CELL_UNITS)
    assert spread[0] == pytest.approx(0.015 / 4, rel=0.1)
    assert spread[-1] == pytest.approx(0.015, rel=0.1)



def ideal_parameters():
    return parameters(r3=0.0, vos=0.0)


def test_model_static_transfer_and_trim_pins(tmp_path):
    target = model.ModelTarget(ideal_parameters(), tmp_path)
    assert target.read(0) == pytest.approx(-127.5 * LSB_V, abs=1e-7)
    assert target.read(128) == pytest.approx(0.5 * LSB_V, abs=1e-7)
    assert target.read(255) == pytest.approx(127.5 * LSB_V, abs=1e-7)
    # a positive offset trim raises Vod by half an LSB a step, a negative one lowers it
    target.write(16, 2)
    assert target.read(128) == pytest.approx(1.5 * LSB_V, abs=1e-7)
    target.write(16, -3)
    assert target.read(128) == pytest.approx(-LSB_V, abs=1e-7)
    # four gain steps are 1 % more span
    target.write(20, 0)
    assert target.read(255) - target.read(0) == pytest.approx(1.01 * 255 * LSB_V, rel=1e-6)


def test_model_clocked_codes_follow_the_register_and_latches(tmp_path):
    codes = (0, 17, 255, 128)
    vod = model.model_codes(ideal_parameters(), tmp_path, 1.8, codes=codes)
    assert vod == pytest.approx([(code - 127.5) * LSB_V for code in codes], abs=0.01 * LSB_V)


def test_model_holds_the_code_0_side_in_reset(tmp_path):
    text = model.clocked_deck("reset", [f".control\npre_osdi {model.OSDI}\n.endc", ideal_parameters().model_line()],
                              f"ndut {model.PINS} OUTP OUTN komtrim_va",
                              (255, 255), 1.8).replace("pwl(0 0 4e-07 0 4.002e-07 {vdd})", "0")
    values = model.ngspice.run(text, tmp_path, "reset", model.clocked_wanted((255, 255)))
    assert values["vod_1"] == pytest.approx(-127.5 * LSB_V, abs=1e-6)


def test_model_registers_on_the_rising_edge_and_applies_on_the_falling_edge(tmp_path):
    # D moves to 255 at 1.05 us, while CLK is high after its rising edge at 1 us: the register
    # takes it at 1.25 us and the latches pass it at 1.375 us
    dut = f"ndut {model.PINS} OUTP OUTN komtrim_va"
    reads = [1.2e-6, 1.245e-6, 1.37e-6, 1.7e-6]
    text = model.clocked_deck("timing", [f".control\npre_osdi {model.OSDI}\n.endc", ideal_parameters().model_line()],
                              dut, (0, 255), 1.8, first=0.55e-6, reads=reads)
    values = model.ngspice.run(text, tmp_path, "timing", [f"vod_{index}" for index in range(len(reads))])
    low, high = -127.5 * LSB_V, 127.5 * LSB_V
    assert values["vod_0"] == pytest.approx(low, abs=1e-4)
    assert values["vod_1"] == pytest.approx(low, abs=1e-4)
    assert values["vod_2"] == pytest.approx(low, abs=1e-4)
    assert values["vod_3"] == pytest.approx(high, abs=1e-4)
