"""The paths' match and offsets over mismatch, split by block (`python -m glecor.split`)."""

import argparse
import concurrent.futures
import csv
import math
import re
import sys

from glecor import deck, post, spice

BENCH = spice.ROOT / "bench/iq_mismatch.sp"
FOLDER = spice.ROOT / "build/split"
FIGURES = ("match_db_1g", "match_deg_1g", "vout_i_mv", "vout_q_mv", "ocm_i_v", "ocm_q_v")

# devices of the integrator by function, schematic names
SOURCE_COPY = ("xm5", "xm6", "xm22", "xm23")
SINK_COPY = ("xm3", "xm4", "xm16", "xm17")
DIODES = ("xm1", "xm2")
CMFB = (*(f"xm{number}" for number in range(30, 44)), *(f"xr{number}" for number in range(1, 7)))

# group: (leaf, its devices with mismatch, or None for all of them)
GROUPS = {
    "bias": ("glecor_bias", None),
    "gm": ("glecor_gm", None),
    "quad": ("glecor_quad", None),
    "tdrv": ("glecor_tdrv", None),
    "obuf": ("glecor_obuf", None),
    "integ_diodes": ("glecor_integ", DIODES),
    "integ_source_copy": ("glecor_integ", SOURCE_COPY),
    "integ_sink_copy": ("glecor_integ", SINK_COPY),
    "integ_cmfb": ("glecor_integ", CMFB),
    "integ_other": ("glecor_integ", "rest"),
}
ALL = "all"
BLOCKS = [*GROUPS, ALL]

# the transconductor by function, for a closer look (--groups gm_tail_reference,...)
GROUPS |= {
    "gm_tail_reference": ("glecor_gm", ("xmt0", "xmc0", "xmt1", "xmc1", "xmp0")),
    "gm_gate_reference": ("glecor_gm", ("xmp1", "xmp2", "xmp3", "xmp4", "xmp5", "xmr", "xrt", "xrbp", "xrbn")),
    "gm_pair": ("glecor_gm", ("xm1", "xm2", "xrd1", "xrd2", "xrd3", "xrd4", "xcnp", "xcnn",
                              "xcip1", "xcip2", "xcin1", "xcin2")),
    "gm_tail": ("glecor_gm", ("xm3", "xm4", "xm5", "xm6")),
    "gm_load": ("glecor_gm", ("xm7", "xm8", "xm9", "xm10", "xrsp", "xrsn")),
}

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(sky130_fd_pr__\w+)(.*)$", re.I)


class SplitError(ValueError):
    """Figures that can't be split."""


# The kit draws each instance's threshold from the seed, and MC_MM_SWITCH set inside a subcircuit
# switches its own instances alone, so each group keeps the kit's own draws. The draws of one group
# are not those of the same seed with every group on, so the split is statistical, not per sample.
def switched(text, on):
    """A leaf's text with the kit's mismatch off in it, except for the instances named in on (lower case),
    each of which moves into a wrapper of its own that switches it back on. on = None switches it all on."""
    header = re.search(r"(?im)^\.subckt\s+\S+.*$", text)
    if not header:
        raise SplitError("no .subckt line")
    if on is None:
        return text[:header.end()] + "\n.param MC_MM_SWITCH=1" + text[header.end():]
    leaf = header[0].split()[1]
    wrappers, lines, found = [], [], set()
    for line in text[header.end():].split("\n"):
        match = INSTANCE.match(line)
        if match and match[1].lower() in on:
            name, nodes, model, rest = match[1], match[2].split(), match[3], match[4]
            ports = " ".join(f"t{index}" for index in range(len(nodes)))
            wrappers.append(f".subckt mm_{leaf}_{name} {ports}\n.param MC_MM_SWITCH=1\n{name} {ports} {model}{rest}\n.ends")
            line = f"{name} {' '.join(nodes)} mm_{leaf}_{name}"
            found.add(name.lower())
        lines.append(line)
    missing = set(on) - found
    if missing:
        raise SplitError(f"no instance {', '.join(sorted(missing))}")
    body = text[:header.end()] + "\n.param MC_MM_SWITCH=0" + "\n".join(lines)
    return "\n".join(wrappers) + "\n" + body


def instances(text):
    return [match[1].lower() for match in map(INSTANCE.match, text.split("\n")) if match]


def cells(group):
    """Every leaf's text for one group, mismatch on only where the group has it."""
    texts = []
    for leaf in deck.LEAVES:
        text = (spice.ROOT / "cir" / f"{leaf}.spice").read_text()
        if group == ALL:
            on = None
        elif GROUPS[group][0] != leaf:
            on = set()
        else:
            on = GROUPS[group][1]
            if on == "rest":
                named = {name for other, devices in GROUPS.values() if other == leaf and devices != "rest"
                         for name in devices}
                on = set(instances(text)) - named
            elif on is not None:
                on = set(on)
        texts.append(switched(text, on))
    return "\n".join(texts)


def bench_deck(group, seed):
    title, body = deck.title_and_body(deck.resolved(BENCH), drop_leaves=True)
    # the bench's own kit buffers stay nominal
    models = spice.models("tt", mismatch=True).replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0")
    return f"""{title}
{models}
.option seed={seed}
{cells(group)}
{deck.channel_body("glecor_iq")}
{body}
.end
"""


def reset_level(log, node):
    """A node's voltage in the first initial transient solution, which has the integrator in reset."""
    found = re.search(rf"(?m)^\s*{re.escape(node)}\s+([-+0-9.eE]+)\s*$", log)
    if not found:
        raise SplitError(f"no initial value for {node}")
    return float(found[1])


def run(group, seed):
    folder = FOLDER / f"{group}_seed{seed}"
    log = spice.run(bench_deck(group, seed), folder, "run")
    found = post.figures("iq_mismatch", log)
    values = spice.figures(log, ("vout_i_mv", "vout_q_mv"))
    found["vout_i_mv"], found["vout_q_mv"] = values["vout_i_mv"], values["vout_q_mv"]
    found["ocm_i_v"] = reset_level(log, "xdut.op")
    found["ocm_q_v"] = reset_level(log, "xdut.opq")
    return found


def shares(samples):
    """{group: [value per seed]} to {group: (mean, sigma, share of the summed variance)}. Every group needs
    the same number of finite values, two at least, and the groups' variances must not all be zero."""
    if not samples:
        raise SplitError("no groups")
    counts = {len(values) for values in samples.values()}
    if len(counts) != 1 or counts.pop() < 2:
        raise SplitError("every group needs the same number of values, two at least")
    found = {}
    for group, values in samples.items():
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise SplitError(f"{group} holds a value that is not a finite number")
        mean = sum(values) / len(values)
        variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
        found[group] = (mean, variance)
    total = sum(variance for _, variance in found.values())
    if total <= 0:
        raise SplitError("no group varies")
    return {group: (mean, math.sqrt(variance), variance / total) for group, (mean, variance) in found.items()}


def additivity(groups, whole):
    """The groups' summed variance over the variance of the run with every block's mismatch on."""
    summed = sum(sigma ** 2 for _, sigma, _ in groups.values())
    _, sigma, _ = shares({ALL: whole})[ALL]
    return summed / sigma ** 2


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m glecor.split")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--groups", default=",".join(BLOCKS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    groups = args.groups.split(",")
    unknown = [group for group in groups if group not in GROUPS and group != ALL]
    if unknown:
        parser.error(f"no group {', '.join(unknown)}")

    # runs, two ngspice at a time
    jobs = [(group, seed) for group in groups for seed in range(1, args.seeds + 1)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(FOLDER / "runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", *FIGURES])
        for (group, seed), found in results.items():
            writer.writerow([group, seed, *(f"{found[name]:.6g}" for name in FIGURES)])

    # the split, figure by figure
    blocks = [group for group in groups if group != ALL]
    for name in FIGURES:
        values = {group: [results[(group, seed)][name] for seed in range(1, args.seeds + 1)] for group in groups}
        print(f"{name}: sigma and share of the summed variance over {args.seeds} seeds")
        if len(blocks) > 1:
            split = shares({group: values[group] for group in blocks})
            for group, (mean, sigma, share) in split.items():
                print(f"  {group:20s} mean {mean:10.4g}  sigma {sigma:10.4g}  share {100 * share:5.1f} %")
        if ALL in groups:
            _, sigma, _ = shares({ALL: values[ALL]})[ALL]
            print(f"  {ALL:20s} sigma {sigma:10.4g}")
            if len(blocks) > 1:
                print(f"  summed over all      {additivity(split, values[ALL]):.3g}")


if __name__ == "__main__":
    main(sys.argv[1:])
