"""Known-answer tests of the comparator bench's error count on stand-in comparators."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "comparator.sp"
NGSPICE = shutil.which("ngspice")
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"

def run_comparator_bench(case):
    """Run the bench's own deck at tt with the comparator replaced by a stand-in."""
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$PDK_ROOT", str(PDK.parent))
    models = "\n".join([
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt",
        f".lib {MODELS / 'cornerRES.lib'} res_typ",
        f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
        f".include {CASES / case}",
        ".param vdd=1.2",
    ])
    with tempfile.TemporaryDirectory() as work:
        init = (PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        Path(work, ".spiceinit").write_text(init + "\nset num_threads=1\n")
        path = Path(work) / "deck.sp"
        path.write_text(f"{title}\n{models}\n{body}")
        print(f"running the comparator bench on {case}")
        env = dict(os.environ, HOME=work, PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2")
        assert NGSPICE, "ngspice is not on the PATH"
        result = subprocess.run([NGSPICE, "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=600, env=env)
    return result.stdout + result.stderr


def errors_in(log):
    found = re.findall(r"^cmp_errors = (\S+)$", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_unclocked_comparator_misses_both_holds():
    # firings 8 and 10 happen with EN low and must keep the decision before
    assert errors_in(run_comparator_bench("cmp_continuous.spice")) == 2


def test_swapped_inputs_fail_every_enabled_firing():
    assert errors_in(run_comparator_bench("cmp_inverted.spice")) == 10


def test_stuck_output_fails_every_high_level():
    # six of the twelve expected levels are high
    assert errors_in(run_comparator_bench("cmp_stuck.spice")) == 6


def test_broken_circuit_prints_no_count():
    log = run_comparator_bench("cmp_broken.spice")
    assert not re.search(r"^cmp_errors = [-+0-9.]", log, re.M)
