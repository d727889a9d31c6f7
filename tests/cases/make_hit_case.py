#!/usr/bin/env python3
"""Writes hit_after_calibration.dat from the func bench's trace: the two rows around each
crossing of rst_n, clk or hit through vdd/2, and every fiftieth row."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

NAMES = ["time", "v(elec)", "v(eref)", "v(rst_n)", "v(clk)", "v(hit)"]
STRIDE = 50


def main(source, target, vdd=1.8):
    table = measure.read_table(source)
    time = measure.column(table, "time")
    keep = set(range(0, len(time), STRIDE)) | {len(time) - 1}
    for name in ("v(rst_n)", "v(clk)", "v(hit)"):
        values = measure.column(table, name)
        for index in range(1, len(time)):
            if (values[index - 1] - vdd / 2) * (values[index] - vdd / 2) <= 0:
                keep |= {index - 1, index}
    columns = [measure.column(table, name) for name in NAMES]
    lines = [" ".join(NAMES)]
    lines += [" ".join(f"{column[index]:.9e}" for column in columns) for index in sorted(keep)]
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
