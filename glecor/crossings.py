"""Each block's shortest bench at the crossings of the specification's ranges, outside sign-off.

`python -m glecor.crossings [--extracted] [--jobs N]` runs every bench of BENCHES at every corner of
spice.CROSSINGS and writes doc/crossings.md. With --extracted every leaf comes from its merged
extraction in build/merged (`make merged`), as in the channel's sign-off.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from glecor import deck, post, spice

OUT = spice.ROOT / "build/crossings"
TABLE = spice.ROOT / "doc/crossings.md"

# bench: (block, figures shown, the specification's or our own limit as (min, max))
BENCHES = {
    "gmcm": ("transconductor", {"gm_eff_1g_ms": (5, None), "pm_deg": (45, None)}),
    "cmfb": ("integrator", {"pm_deg": (45, None)}),
    "quad": ("quad", {"current_gain": (0.5, None)}),
    "corr": ("channel", {"gain_vv": (15, None), "flatness_db": (-3, 3)}),
    "compress": ("channel", {"p1db_mv": (25, None)}),
    "startup": ("channel", {"settle_ns": (None, 400), "margin_ns": (0, None)}),
}
COMMANDS = {"compress": "glecor.compress", "startup": "glecor.startup"}


def run_bench(bench, corner, extracted):
    folder = OUT / ("extracted" if extracted else "schematic") / f"{bench}_{corner}"
    header, cells = deck.corner_inputs(corner, folder, extracted)
    if bench in COMMANDS:
        environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
                           SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(spice.CORNERS[corner][2]), SIGNOFF_CORNER=corner)
        done = subprocess.run([sys.executable, "-m", COMMANDS[bench]], cwd=spice.ROOT, env=environment,
                              capture_output=True, text=True, timeout=3600)
        (folder / "command.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise spice.SimulationError(f"{bench} at {corner} failed, see {folder / 'command.log'}")
        return spice.figures(done.stdout)

    # the bench's own includes of leaves and of the channel give way to the chosen netlists
    title, body = deck.title_and_body(deck.resolved(spice.ROOT / "bench" / f"{bench}.sp"), drop_leaves=True)
    composed = f"{title}\n.include {header}\n.include {cells}\n{deck.channel_body()}\n{body}\n.end\n"
    log = spice.run(composed, folder, "run", minutes=60)
    found = spice.figures(log)
    if bench in post.BENCHES:
        found |= post.figures(bench, log)
    return found


def verdict(value, limits):
    low, high = limits
    return (low is None or value >= low) and (high is None or value <= high)


def table(results, extracted, commit):
    corners = list(spice.CROSSINGS)
    netlist = "every leaf extracted (build/merged)" if extracted else "every leaf from cir/ (schematic)"
    lines = [
        "# Crossing runs",
        "",
        "Written by `python -m glecor.crossings" + (" --extracted" if extracted else "") + f"` on commit {commit}, with {netlist}.",
        "Each block's shortest bench runs once at each crossing of the specification's ranges. A figure outside",
        "its limit is marked *missed*.",
        "",
        "| Crossing | Process | Supply | Temperature | R and C |",
        "|---|---|---|---|---|",
    ]
    for name in corners:
        process, passives, vdd, temp = spice.CORNERS[name]
        lines.append(f"| {name} | {process} | {vdd} V | {temp} C | {passives} |")
    lines += ["", "| Bench | Block | Figure | Limit | " + " | ".join(corners) + " |",
              "|---|---|---|---|" + "---|" * len(corners)]
    for bench, (block, figures) in BENCHES.items():
        if not any(key[0] == bench for key in results):
            continue
        for figure, limits in figures.items():
            low, high = limits
            limit = " to ".join(str(value) for value in limits if value is not None)
            limit = f"at least {low}" if high is None else (f"at most {high}" if low is None else limit)
            cells = []
            for corner in corners:
                found = results.get((bench, corner))
                if isinstance(found, Exception):
                    cells.append(f"failed: {found}")
                elif figure not in found:
                    cells.append("no figure")
                else:
                    value = found[figure]
                    cells.append(f"{value:.4g}" + ("" if verdict(value, limits) else " *missed*"))
            lines.append(f"| {bench} | {block} | {figure} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m glecor.crossings")
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    jobs = [(bench, corner) for bench in benches for corner in spice.CROSSINGS]

    def work(job):
        try:
            return job, run_bench(*job, args.extracted)
        except (spice.SimulationError, KeyError, ValueError) as error:
            return job, error

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(work, jobs))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True, text=True).stdout.strip()
    TABLE.write_text(table(results, args.extracted, commit or "unknown"))
    failed = [job for job, found in results.items() if isinstance(found, Exception)]
    print(TABLE.read_text())
    if failed:
        sys.exit(f"{len(failed)} crossing runs failed")


if __name__ == "__main__":
    main(sys.argv[1:])
