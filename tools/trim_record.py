#!/usr/bin/env python3
"""Writes the table of the trim bench's mismatch samples at tt from a sign-off run's folders.

Usage: tools/trim_record.py RUN_FOLDER OUTPUT "the run's name"

RUN_FOLDER is a signoff output folder (for example build/signoff/komtrim); the samples are read
from RUN_FOLDER/spec/trim/tt_sample_N/command.log.
"""

import re
import sys
from pathlib import Path

FIGURES = ("offset_untrimmed_lsb", "gain_error_untrimmed_pct", "gtrim", "otrim", "offset_lsb", "gain_error_pct")
VALUE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


class RecordError(RuntimeError):
    pass


def read_sample(path):
    """The sample's figures, or the last line of its log when the bench gave none of them."""
    lines = Path(path).read_text().splitlines()
    values = {}
    for line in lines:
        if match := VALUE.match(line.strip()):
            values[match[1]] = float(match[2])
    missing = [name for name in FIGURES if name not in values]
    if len(missing) == len(FIGURES):
        last = next((line.strip() for line in reversed(lines) if line.strip()), "an empty log")
        return {"miss": last}
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return values


def samples(run_folder):
    folders = {}
    for folder in Path(run_folder, "spec", "trim").glob("tt_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if number.isdigit():
            folders[int(number)] = folder / "command.log"
    if not folders:
        raise RecordError(f"{run_folder}: no trim samples at tt")
    expected = list(range(1, max(folders) + 1))
    if sorted(folders) != expected:
        raise RecordError(f"{run_folder}: samples {sorted(folders)} leave gaps")
    return [(number, read_sample(folders[number])) for number in expected]


def table(rows, run_name):
    lines = ["# Trim on transistors over mismatch", "",
             f"Written by tools/trim_record.py from the trim bench's runs at tt in {run_name}. Each sample is "
             "komtrim_analog in transistors with its own fixed-seed mismatch, trimmed at 27 C and 1.8 V by the "
             "production procedure and read again at the same point. The limits are the specification's "
             "(trimmed offset within +-0.5 LSB, gain error within +-1 %).", "",
             "| sample | offset before (LSB) | gain error before (%) | GTRIM | OTRIM | offset after (LSB) | gain error after (%) |",
             "|---|---|---|---|---|---|---|"]
    for number, values in rows:
        if "miss" in values:
            lines.append(f"| {number} | no figures: {values['miss'].replace('|', '/')} | | | | | |")
            continue
        lines.append(f"| {number} | {values['offset_untrimmed_lsb']:+.3f} | {values['gain_error_untrimmed_pct']:+.3f} | "
                     f"{values['gtrim']:.0f} | {values['otrim']:+.0f} | {values['offset_lsb']:+.3f} | "
                     f"{values['gain_error_pct']:+.3f} |")
    done = [values for _, values in rows if "miss" not in values]
    misses = len(rows) - len(done)
    lines.append("")
    if done:
        after = [values["offset_lsb"] for values in done]
        gains = [values["gain_error_pct"] for values in done]
        lines.append(f"Trimmed offset {min(after):+.3f} to {max(after):+.3f} LSB, trimmed gain error "
                     f"{min(gains):+.3f} to {max(gains):+.3f} % over the {len(done)} samples that gave figures.")
    if misses:
        lines.append(f"{misses} of the {len(rows)} samples gave no figures and are misses.")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: tools/trim_record.py RUN_FOLDER OUTPUT RUN_NAME", file=sys.stderr)
        return 2
    try:
        text = table(samples(argv[0]), argv[2])
    except (RecordError, OSError) as error:
        print(f"trim_record: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
