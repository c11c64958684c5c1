import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import codes  # noqa: E402

VDD = 1.8
CLOCK = 1 / 10.24e6
SAMPLE = 8 * CLOCK


def write_trace(path, code_list, start=5e-6):
    """Piecewise-linear logic levels with 0.2 ns edges, VALID one clock after each code change."""
    time = [0.0]
    rows = [[0, 0, 0, 0, 0]]
    for index, code in enumerate(code_list):
        t = start + index * SAMPLE
        bits = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
        previous = rows[-1][:3]
        for when, level in ((t, previous), (t + 0.2e-9, bits)):
            time.append(when)
            rows.append([*level, 0, 1 if index else 0])
        for when, valid in ((t + 1e-9, 0), (t + 1.2e-9, 1), (t + CLOCK + 1e-9, 1), (t + CLOCK + 1.2e-9, 0)):
            time.append(when)
            rows.append([*bits, valid, 1])
    data = np.column_stack([time, np.array(rows) * VDD])
    with open(path, "w") as handle:
        handle.write(" ".join(codes.COLUMNS) + "\n")
        np.savetxt(handle, data)


def codes_for(level, count=128):
    """`count` codes of two neighbouring values whose mean level is `level`, to 1/count."""
    target = 2 + 2 * level
    low = int(target // 1)
    share = round((target - low) * count)
    return np.array([low + 1] * share + [low] * (count - share))
