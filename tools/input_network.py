#!/usr/bin/env python3
"""Conventional input network against the built one."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lorikeet_rx.toml"
EXTRACTED = ROOT / "build/extracted/lna_core.spice"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NetworkError(Exception):
    pass


def progress(message):
    print(f"input-network: {message}", flush=True)


def substitute(text, old, new, where):
    if old not in text:
        raise NetworkError(f"{where}: no '{old.strip()}' to replace")
    return text.replace(old, new)


def inductor_values(text):
    match = re.search(r"^\.param lg=(\S+)n ls=(\S+)n l1=(\S+)n ld=(\S+)n$", text, re.M)
    if not match:
        raise NetworkError("spice/inductors.spice: no '.param lg= ls= l1= ld=' line")
    return dict(zip(("lg", "ls", "l1", "ld"), (float(value) for value in match.groups())))


def write_variant(out, name, lg=None, ls=None, conventional=False):
    """Copies of the core, the top level, the inductors and the RF decks for one network."""
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = f"lna_core_{name}"

    # extracted core, renamed so that the deck's own copy is the one simulated
    core = EXTRACTED.read_text()
    core = substitute(core, ".subckt lna_core ", f".subckt {cell} ", str(EXTRACTED))
    core = re.sub(r"^\.ends\b.*$", f".ends {cell}", core, count=1, flags=re.M)
    if conventional:
        core, count = re.subn(r"^(X\d+ (?:G1|PADG) VSS cap_cmim .*)$", r"* \1", core, flags=re.M)
        if count == 0:
            raise NetworkError(f"{EXTRACTED}: no shunt MIM at G1 or PADG to leave out")
        progress(f"{name}: {count} shunt MIM(s) of the input network left out")
    (folder / f"{cell}.spice").write_text(core)

    top = (ROOT / "spice/lorikeet_rx.spice").read_text()
    top = substitute(top, " lna_core\n", f" {cell}\n", "lorikeet_rx")
    (folder / "lorikeet_rx.spice").write_text(top)

    inductors = (ROOT / "spice/inductors.spice").read_text()
    values = inductor_values(inductors)
    if lg is not None:
        values["lg"] = lg
    if ls is not None:
        values["ls"] = ls
    line = ".param " + " ".join(f"{key}={values[key]:g}n" for key in ("lg", "ls", "l1", "ld"))
    inductors = re.sub(r"^\.param lg=.*$", line, inductors, count=1, flags=re.M)
    (folder / "inductors.spice").write_text(inductors)

    # decks with the copies in place of the project's includes
    here = folder.relative_to(ROOT)
    includes = {
        ".include $ROOT/spice/lorikeet_rx.spice": f".include $ROOT/{here}/lorikeet_rx.spice\n"
                                                  f".include $ROOT/{here}/{cell}.spice",
        ".include $ROOT/spice/inductors.spice": f".include $ROOT/{here}/inductors.spice",
    }
    for bench in ("sp", "noise"):
        deck = (ROOT / f"benches/{bench}.sp").read_text()
        for old, new in includes.items():
            deck = substitute(deck, old, new, f"benches/{bench}.sp")
        (folder / f"{bench}.sp").write_text(deck)

    # noisy .sp in the band for NFmin, at the circuit temperature
    sweep = "sp lin 991 0.1e9 10e9 0\nlet Rbase = 50\nwrs2p sp.s2p\n"
    nfmin = substitute((folder / "sp.sp").read_text(), sweep,
                       "sp lin 3 2.43e9 2.45e9 1\n"
                       "let nf_at_circuit = real(NF[1])\n"
                       "let nfmin_at_circuit = real(NFmin[1])\n"
                       "print nf_at_circuit nfmin_at_circuit > nfmin.txt\n", "benches/sp.sp")
    (folder / "nfmin.sp").write_text(nfmin)
    return values


def shunt_sizes():
    """C1 and C2 as the schematic draws them."""
    text = (ROOT / "spice/lna_core.spice").read_text()
    sizes = []
    for name in ("c1", "c2"):
        match = re.search(rf"^x{name} \S+ VSS cap_cmim w=(\S+) l=(\S+)", text, re.M)
        sizes.append(f"{name.upper()} " + (f"w={match.group(1)} l={match.group(2)}" if match else "none"))
    return ", ".join(sizes)


def generated_config(out, names):
    lines = [f'include = "{CONFIG}"', ""]
    for name in names:
        here = (out / name).relative_to(ROOT)
        for bench, post in (("sp", "benches/sp_post.py"), ("noise", "benches/noise_post.py"),
                            ("nfmin", "tools/input_network.py --nfmin")):
            lines += ["[[bench]]", f'name = "{name}_{bench}"', f'deck = "{here}/{bench}.sp"',
                      f'post = "python3 {post}"', ""]
    return "\n".join(lines)


def read_nfmin(path, temp_c):
    """NF and NFmin of ngspice's noisy .sp, referred from the circuit temperature to 290 K."""
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s+=\s+({NUMBER})\s*", line)
        if not match:
            raise NetworkError(f"{path}: unreadable line '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise NetworkError(f"temperature {temp_c} C is below absolute zero")
    out = {}
    for name in ("nf", "nfmin"):
        key = f"{name}_at_circuit"
        if key not in values or not math.isfinite(values[key]):
            raise NetworkError(f"{path}: no finite {key}")
        factor = 1 + (10 ** (values[key] / 10) - 1) * kelvin / 290
        if factor < 1:
            raise NetworkError(f"{path}: {key} is negative")
        out[f"{name}_sp_db"] = 10 * math.log10(factor)
    return out


def post_nfmin():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        values = read_nfmin(folder / "nfmin.txt", temp)
    except (KeyError, ValueError) as error:
        print(f"nfmin: no usable SIGNOFF_TEMP ({error})", file=sys.stderr)
        return 1
    except NetworkError as error:
        print(f"nfmin: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


def parse_figures(text):
    """'BENCH CORNER: name=value, ...' lines of signoff sim."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$", line)
        if not match:
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            values[name] = float(value)
        figures[(match.group(1), match.group(2))] = values
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/input_network")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lg", type=float, default=4.0, help="conventional Lg, nH")
    parser.add_argument("--ls", type=float, default=3.0, help="conventional Ls, nH")
    parser.add_argument("--nfmin", action="store_true", help="post script of the nfmin bench")
    args = parser.parse_args(argv)
    if args.nfmin:
        return post_nfmin()

    out = (ROOT / args.out).resolve()

    # extract the drawn core from the GDS that make layout built
    progress("signoff extract signoff/lna_core.toml lna_core")
    result = subprocess.run(["signoff", "extract", "signoff/lna_core.toml", "lna_core"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode or not EXTRACTED.is_file():
        progress(f"error: extraction failed (exit {result.returncode}): {result.stderr.strip()}")
        return 1
    try:
        built = write_variant(out, "built")
        conventional = write_variant(out, "conventional", lg=args.lg, ls=args.ls, conventional=True)
    except NetworkError as error:
        progress(f"error: {error}")
        return 1
    config = out / "input_network.toml"
    config.write_text(generated_config(out, ["built", "conventional"]))
    benches = [f"{name}_{bench}" for name in ("built", "conventional")
               for bench in ("sp", "noise", "nfmin")]

    # both networks, every corner, schematic netlists
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", ",".join(CORNERS),
               "--samples", "0", "--schematic", "-j", str(args.jobs), "--out", str((out / "runs").relative_to(ROOT))]
    progress(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    figures = parse_figures(result.stdout)
    wanted = [("sp", "s21_db"), ("sp", "s11_max_db"), ("noise", "nf_db"), ("nfmin", "nfmin_sp_db"),
              ("sp", "core_ma")]
    table = {}
    for name in ("built", "conventional"):
        for corner in CORNERS:
            row = {}
            for bench, figure in wanted:
                value = figures.get((f"{name}_{bench}", corner), {}).get(figure)
                if value is None:
                    progress(f"error: no {figure} from {name}_{bench} at {corner} (exit {result.returncode}, "
                             f"see {out / 'sim.log'})")
                    return 1
                row[figure] = value
            table[(name, corner)] = row

    # the worst corner is the one with the highest NF of the built network
    worst = max(CORNERS, key=lambda corner: table[("built", corner)]["nf_db"])
    print("Extracted core (a copy of build/extracted/lna_core.spice) with the schematic bias blocks,")
    print("after the DC trim search. The conventional copy drops the MIMs of C1 and C2 but keeps")
    print("their wiring.")
    print(f"Built:        {shunt_sizes()}, Lg {built['lg']:g} nH, Ls {built['ls']:g} nH, L1 {built['l1']:g} nH")
    print(f"Conventional: C1 none, C2 none, Lg {conventional['lg']:g} nH, Ls {conventional['ls']:g} nH, "
          f"L1 {conventional['l1']:g} nH")
    print(f"{'network':13s} {'corner':8s} {'Ls nH':>6s} {'core mA':>8s} {'S21 dB':>7s} {'S11 dB':>7s} "
          f"{'NF dB':>6s} {'NFmin dB':>8s}")
    for corner in ["tt", worst]:
        for name, values in (("built", built), ("conventional", conventional)):
            row = table[(name, corner)]
            print(f"{name:13s} {corner:8s} {values['ls']:6.2f} {row['core_ma']:8.3f} {row['s21_db']:7.2f} "
                  f"{row['s11_max_db']:7.2f} {row['nf_db']:6.3f} {row['nfmin_sp_db']:8.3f}")
    for name in ("built", "conventional"):
        s11 = max(CORNERS, key=lambda corner: table[(name, corner)]["s11_max_db"])
        print(f"{name}: worst S11 over five corners {table[(name, s11)]['s11_max_db']:.2f} dB at {s11}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
