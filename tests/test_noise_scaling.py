"""Work of the noise post script against the number of noise sources."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
import noise_post  # noqa: E402

NOISE_POST = ROOT / "benches" / "noise_post.py"
SOURCE = 1e-14

# Python and built-in calls allowed for each source; a loop over pairs of sources
# needs thousands at these sizes
CALLS_PER_SOURCE = 40


class Budget(Exception):
    pass


def write_table(path, resistors):
    """A noise table like the rc netlist's: OSDI resistors with parts, wire resistors without."""
    lines = []
    total = SOURCE
    for k in range(resistors):
        name = f"onoise_total_n.x1.xcore.xr{k}"
        # the bare entry of an OSDI device is not its output noise
        lines.append(f"{name} = 9.000000e-13")
        lines.append(f"{name}_body thermal noise = 2.000000e-16")
        lines.append(f"{name}_end 1 resistance thermal noise = 1.000000e-16")
        lines.append(f"onoise_total_r.x1.xcore.rwire{k} = 3.000000e-16")
        total += 6e-16
    lines.append(f"onoise_total_rlg = {SOURCE:e}")
    lines.insert(0, f"onoise_total = {total:e}")
    lines.append(f"source_reference = {SOURCE:e}")
    path.write_text("\n".join(lines) + "\n")
    return total, 4 * resistors + 1


def counted_calls(path, limit):
    """Calls made while reading, summing and grouping a table, stopped beyond the limit."""
    count = 0

    def profile(frame, event, argument):
        nonlocal count
        if event in ("call", "c_call"):
            count += 1
            if count > limit:
                raise Budget(f"more than {limit} calls")

    sys.setprofile(profile)
    try:
        table = rfmeas.read_noise_table(path)
        totals = rfmeas.device_totals(table)
        sums = rfmeas.group_noise(totals, noise_post.GROUPS)
    finally:
        sys.setprofile(None)
    return count, sums


@pytest.mark.parametrize("resistors", [1000, 2000])
def test_calls_grow_linearly(tmp_path, resistors):
    _, sources = write_table(tmp_path / "noise_table.txt", resistors)
    limit = CALLS_PER_SOURCE * sources
    print(f"{sources} sources, at most {limit} calls")
    count, sums = counted_calls(tmp_path / "noise_table.txt", limit)
    print(f"{count} calls, {count / sources:.1f} a source")
    assert count <= limit
    assert sums["core"] == pytest.approx(6e-16 * resistors, rel=1e-9)
    assert sums["lg"] == pytest.approx(SOURCE)


def test_twice_the_sources_twice_the_calls(tmp_path):
    counts = []
    for resistors in (1000, 2000):
        path = tmp_path / f"noise_table_{resistors}.txt"
        _, sources = write_table(path, resistors)
        counts.append(counted_calls(path, CALLS_PER_SOURCE * sources)[0])
    print(f"calls {counts[0]} and {counts[1]}")
    assert counts[1] / counts[0] == pytest.approx(2.0, abs=0.1)


def test_pairwise_search_is_caught(tmp_path):
    """A loop over pairs of names, as device_totals once was, must break the budget."""
    _, sources = write_table(tmp_path / "noise_table.txt", 1000)
    table = rfmeas.read_noise_table(tmp_path / "noise_table.txt")
    names = [key for key in table if key.startswith("onoise_total_")]
    count = 0

    def profile(frame, event, argument):
        nonlocal count
        if event in ("call", "c_call"):
            count += 1
            if count > CALLS_PER_SOURCE * sources:
                raise Budget

    sys.setprofile(profile)
    try:
        with pytest.raises(Budget):
            [name for name in names if not any(name.startswith(other + "_") for other in names)]
    finally:
        sys.setprofile(None)


def test_generated_table_through_the_script(tmp_path):
    total, sources = write_table(tmp_path / "noise_table.txt", 3000)
    print(f"running noise_post.py on {sources} sources")
    result = subprocess.run([sys.executable, str(NOISE_POST), str(tmp_path / "noise_table.txt")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["nf_db"]) == pytest.approx(10 * math.log10(1 + total / SOURCE), abs=1e-3)
    assert float(values["noise_core"]) == pytest.approx(6e-16 * 3000 / SOURCE, abs=1e-4)
    assert float(values["noise_lg"]) == pytest.approx(1.0, abs=1e-4)
