"""Run folders for the c against rc comparison."""

import json
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# every corner starts from these, and a case changes what it needs
BASE = {"s21_db": 16.0, "s11_max_db": -15.0, "k_min": 1.8, "trim_code": 35,
        "core_current_ma": 1.5, "crossing_current_ma": 1.5, "nf_db": 2.5}

# the capacitance run, and an rc run within every aim (S21 -0.3 dB, NF +0.2 dB,
# crossing current +0.1% at tt)
C_RUN = {corner: dict(BASE) for corner in CORNERS}
C_RUN["ff_hot"].update(s21_db=15.0, nf_db=3.1, trim_code=31)
RC_RUN = {corner: dict(BASE) for corner in CORNERS}
RC_RUN["tt"].update(s21_db=15.7, nf_db=2.7, trim_code=38, core_current_ma=1.497,
                    crossing_current_ma=1.5015)
RC_RUN["ff_hot"].update(s21_db=14.8, nf_db=3.2, trim_code=33)

SP_FIGURES = ["s21_db", "s11_max_db", "s22_max_db", "k_min", "trim_code", "core_current_ma",
              "crossing_current_ma"]


def write_run(folder, run, report=True):
    """A run folder as signoff writes it, with only the post scripts' logs."""
    folder = Path(folder)
    for corner, values in run.items():
        for bench in ("sp", "noise"):
            path = folder / "spec" / bench / corner / "post.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            lines = [f"reading {path.parent}/{bench}"]
            if bench == "sp":
                names = [name for name in SP_FIGURES if name in values]
            else:
                names = [name for name in ("nf_db",) if name in values]
            lines += [f"{name} = {values.get(name, -20.0)}" for name in names]
            path.write_text("\n".join(lines) + "\n")
    if report:
        checks = {"spec": {"status": "pass", "items": []}}
        (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": checks}))
    return folder


def changed(run, corner, **values):
    copy = {name: dict(figures) for name, figures in run.items()}
    copy[corner].update(values)
    return copy
