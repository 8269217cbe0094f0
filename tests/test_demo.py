import re
import time

import numpy as np
import pytest

from komtrim import demo, post
from komtrim.measure import LSB_V
from test_post import step_waves


def deck_columns(name):
    """The columns that the bench deck writes, from its wrdata line, with the time first."""
    deck = (demo.ROOT / "benches" / f"{name}.sp").read_text()
    line = re.search(rf"^wrdata {name}\.txt (.+)$", deck, re.M)
    assert line, f"benches/{name}.sp has no wrdata line for {name}.txt"
    return ["time"] + line[1].split()


def staircase_waves(gain=1.0):
    """What the dc sweep deck writes: 200 ps code edges every 3 us and a few solver points a code."""
    time, code = [], []
    for value in range(256):
        start = value * post.SWEEP_STEP
        for offset in (0.0, 200e-12, 1e-6, 2e-6, 2.9e-6):
            time.append(start + offset)
            code.append(value - 1 + offset / 200e-12 if offset < 200e-12 and value > 0 else value)
    time, code = np.array(time), np.array(code)
    vod = gain * (code - 127.5) * LSB_V
    return {"time": time, "v(code)": code, "v(OUTP)": 0.9 + vod / 2, "v(OUTN)": 0.9 - vod / 2}


def step_table():
    time, clock, vod, sump = step_waves(tau=20e-9)
    return {"time": time, "v(OUTP)": 0.9 + vod / 2, "v(OUTN)": 0.9 - vod / 2, "v(CLK)": clock,
            "v(xdut.xanalog.sump)": sump, "v(xdut.xanalog.sumn)": 1.2 - sump}


def write_table(path, name, table):
    names = deck_columns(name)
    with open(path, "w") as text:
        text.write(" " + " ".join(names) + "\n")
        np.savetxt(text, np.column_stack([table[column] for column in names]))


def fake_runner(waves):
    def run_benches(folder):
        for name, table in waves.items():
            (folder / name).mkdir(parents=True, exist_ok=True)
            write_table(folder / name / f"{name}.txt", name, table)
    return run_benches


def test_demo_prints_the_rows_and_writes_the_plots(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(demo, "run_benches", fake_runner({"dcsweep": staircase_waves(), "step": step_table()}))
    assert demo.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "demo: dcsweep" in out and "demo: step" in out
    assert re.search(r"^view: schematic core, komtrim_tia from build/xschem/komtrim_tia\.spice .*"
                     r"\(CI signs off the extracted core\)$", out, re.M)
    assert re.search(r"^row\s+figure\s+value\s+limit\s+view\s+verdict$", out, re.M)
    assert re.search(r"^function_tt\s+span_v\s+1\.195\s.*\sschematic core\s+met$", out, re.M)
    assert re.search(r"^settle\s+settle_ns\s.*\sschematic core\s+met$", out, re.M)
    for plot in ("transfer.png", "step.png"):
        assert (tmp_path / plot).stat().st_size > 1000


def test_demo_reports_a_missed_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(demo, "run_benches", fake_runner({"dcsweep": staircase_waves(gain=1.05), "step": step_table()}))
    assert demo.main(tmp_path) == 0
    assert re.search(r"^function_tt\s+span_v\s+1\.255\s.*MISSED$", capsys.readouterr().out, re.M)


def test_demo_fails_on_a_short_sweep(tmp_path, monkeypatch, capsys):
    waves = staircase_waves()
    short = {key: values[:-5 * 40] for key, values in waves.items()}
    monkeypatch.setattr(demo, "run_benches", fake_runner({"dcsweep": short, "step": step_table()}))
    assert demo.main(tmp_path) == 1
    assert "code 216" in capsys.readouterr().err


def fake_ngspice(tmp_path, monkeypatch, **scripts):
    """An ngspice on PATH that runs the shell lines given for each bench in the bench's folder."""
    tables = tmp_path / "tables"
    tables.mkdir()
    write_table(tables / "dcsweep.txt", "dcsweep", staircase_waves())
    write_table(tables / "step.txt", "step", step_table())
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    cases = "".join(f"{name}.sp)\n{scripts.get(name, f'cp {tables}/{name}.txt .')}\n;;\n" for name in ("dcsweep", "step"))
    program = bin_folder / "ngspice"
    program.write_text(f'#!/bin/sh\ncase "$2" in\n{cases}esac\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{demo.os.environ['PATH']}")


def test_demo_runs_both_benches_at_once(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch,
                 dcsweep=f"touch {tmp_path}/dcsweep.started; sleep 1; test -e {tmp_path}/step.started && "
                         f"cp {tmp_path}/tables/dcsweep.txt .",
                 step=f"touch {tmp_path}/step.started; sleep 1; test -e {tmp_path}/dcsweep.started && "
                      f"cp {tmp_path}/tables/step.txt .")
    assert demo.main(tmp_path / "demo") == 0
    out = capsys.readouterr().out
    assert re.search(r"^demo: dcsweep done in", out, re.M) and re.search(r"^demo: step done in", out, re.M)
    for name in ("dcsweep", "step"):
        assert (tmp_path / "demo" / name / ".spiceinit").read_text().count("set num_threads=1") == 1


@pytest.mark.parametrize("dcsweep, message", [
    ("echo 'Error: could not find include file'; exit 1", "dcsweep: ngspice exited 1, see "),
    ("echo 'Error: no such vector b'", "dcsweep: 'Error: no such vector b' in "),
    (":", "dcsweep.txt is missing"),
    ("echo ' time v(code) v(OUTP) v(OUTN)' > dcsweep.txt; echo '0 0 0.3 garbled' >> dcsweep.txt", "dcsweep.txt: "),
])
def test_demo_fails_on_a_failed_run_or_a_bad_table(tmp_path, monkeypatch, capsys, dcsweep, message):
    fake_ngspice(tmp_path, monkeypatch, dcsweep=dcsweep)
    assert demo.main(tmp_path / "demo") == 1
    assert message in capsys.readouterr().err


def test_demo_fails_on_a_table_left_by_an_earlier_run(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, dcsweep=":")
    (tmp_path / "demo" / "dcsweep").mkdir(parents=True)
    write_table(tmp_path / "demo" / "dcsweep" / "dcsweep.txt", "dcsweep", staircase_waves())
    assert demo.main(tmp_path / "demo") == 1
    assert "dcsweep.txt is missing" in capsys.readouterr().err


def test_demo_stops_the_other_run_when_one_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, dcsweep="sleep 1; exit 3", step="exec sleep 60")
    started = time.monotonic()
    assert demo.main(tmp_path / "demo") == 1
    assert time.monotonic() - started < 30
    err = capsys.readouterr().err
    assert "dcsweep: ngspice exited 3" in err and "demo: step stopped" in err


@pytest.mark.parametrize("name", ["dcsweep", "step"])
def test_demo_benches_write_what_post_reads(name):
    assert deck_columns(name)[1:] == [column for column in step_table() if column != "time"] \
        if name == "step" else deck_columns(name)[1:] == ["v(code)", "v(OUTP)", "v(OUTN)"]


def shortened(deck, stop):
    """Cuts the deck's transient at stop, keeping its step and its largest step."""
    text = deck.read_text()
    line = re.search(r"^tran (\S+) (\S+)( .*)?$", text, re.M)
    assert line, f"{deck} has no tran line"
    deck.write_text(text.replace(line[0], f"tran {line[1]} {stop}{line[3] or ''}"))


def test_demo_decks_run_in_ngspice_on_a_short_case(tmp_path):
    """The first six codes of the staircase and the first full-scale step, simulated at tt side by side."""
    folders = {"dcsweep": tmp_path / "dcsweep", "step": tmp_path / "step"}
    for name, stop in (("dcsweep", "21u"), ("step", "1600n")):
        deck = demo.write_deck(name, folders[name])
        assert f".include {demo.ROOT}/build/xschem/komtrim_tia.spice" in deck.read_text().split("\n")
        shortened(deck, stop)
    demo.simulate(folders)

    table = post.read_table(tmp_path / "dcsweep" / "dcsweep.txt")
    time, code = table["time"], post.column(table, "code")
    outp, outn = post.column(table, "outp"), post.column(table, "outn")
    ends = [np.flatnonzero(np.abs(code - value) < 1e-6)[-1] for value in range(6)]
    vod, voc = outp[ends] - outn[ends], (outp[ends] + outn[ends]) / 2
    assert time[-1] == pytest.approx(21e-6)
    assert vod == pytest.approx((np.arange(6) - 127.5) * LSB_V, rel=0.01)
    assert np.all((np.diff(vod) > 0.5 * LSB_V) & (np.diff(vod) < 1.5 * LSB_V))
    assert np.all(np.abs(voc - 0.9) < 0.025)

    table = post.read_table(tmp_path / "step" / "step.txt")
    assert list(table)[1:] == [name.lower() for name in deck_columns("step")[1:]]
    time = table["time"]
    vod = post.column(table, "outp") - post.column(table, "outn")
    apply = post.STEPS[0][1]
    before = vod[np.flatnonzero(time < apply)[-1]]
    assert before == pytest.approx(-127.5 * LSB_V, rel=0.01)
    assert vod[-1] == pytest.approx(-before, abs=0.5 * LSB_V)
