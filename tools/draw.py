#!/usr/bin/env python3
"""One mismatch draw of the start-up bench."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lorikeet_rx.toml"
DECK_WAIT_SECONDS = 600


def descendants(pid):
    """Process ids started by pid, at any depth, read from /proc."""
    parents = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        parents.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, queue = [], [pid]
    while queue:
        for child in parents.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def write_sample_deck(corner, out):
    """Let signoff write its first sample deck at the corner, then stop it.

    signoff gives sample k of --seed S the ngspice seed S*10000 + k, so a seed
    below 10000 other than 1 to N is only reached by editing the seed of a
    deck that signoff wrote. The run is stopped once the deck is there.
    """
    decks = out / "decks"
    sample = decks / "spec" / "startup" / f"{corner}_sample_1"
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner, "--samples", "2",
               "--seed", "0", "-j", "1", "--out", str(decks)]
    print(f"draw: writing the {corner} sample deck with {' '.join(command)}", flush=True)
    log = open(out / "decks.log", "w")
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                               start_new_session=True)
    deadline = time.monotonic() + DECK_WAIT_SECONDS
    try:
        while not ((sample / "run.sp").exists() and (sample / "cells.spice").exists()):
            if process.poll() is not None:
                raise SystemExit(f"draw: signoff ended before writing {sample}, see {out / 'decks.log'}")
            if time.monotonic() > deadline:
                raise SystemExit(f"draw: no deck in {sample}")
            time.sleep(1)
        time.sleep(2)
    finally:
        # signoff starts ngspice in a session of its own, so stop it by id too
        if process.poll() is None:
            children = descendants(process.pid)
            os.killpg(process.pid, signal.SIGTERM)
            for child in children:
                try:
                    os.kill(child, signal.SIGTERM)
                except ProcessLookupError:
                    pass
            process.wait()
        log.close()
    return decks, sample


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seed", type=int, required=True, help="ngspice seed of the draw")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    out = args.out.resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    decks, sample = write_sample_deck(args.corner, out)

    # copy the sample deck and set its seed
    run = out / f"{args.corner}_seed_{args.seed}"
    shutil.copytree(sample, run, symlinks=True)
    deck = (run / "run.sp").read_text()
    deck, count = re.subn(r"^\.option seed=\d+", f".option seed={args.seed}", deck, flags=re.M)
    if count != 1:
        raise SystemExit(f"draw: {sample / 'run.sp'} has {count} seed options, expected 1")
    (run / "run.sp").write_text(deck)

    # run it with signoff's start-up file, then the bench's own figures
    print(f"draw: running {run / 'run.sp'}", flush=True)
    env = dict(os.environ, HOME=str(decks / "spice"))
    with open(run / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=env,
                                    stdout=log, stderr=subprocess.STDOUT)
    for line in (run / "run.log").read_text().splitlines():
        if "Timestep too small" in line or line.startswith("Error"):
            print(f"draw: {line.strip()}")
    post = subprocess.run([sys.executable, "benches/startup_post.py", str(run / "startup.dat")],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(run)))
    if simulation.returncode != 0 or post.returncode != 0:
        print(f"draw: {args.corner} seed {args.seed} failed", flush=True)
        return 1
    print(f"draw: {args.corner} seed {args.seed} ran through", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
