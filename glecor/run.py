"""Run one bench deck at one corner outside the sign-off command, and print its figures.

`python -m glecor.run corr --corner tt -p freq=1e9 -p amp=10m` runs bench/corr.sp with the kit's models
for that corner, in build/run/corr_tt, and then the bench's post-processing where it has one.
"""

import argparse
import sys
from pathlib import Path

from glecor import deck, post, spice

def compose(bench, corner, params, folder):
    text = deck.linked_sequencer(deck.resolved(spice.ROOT / "bench" / f"{bench}.sp"), folder)
    settings = "\n".join(f".param {name}={value}" for name, value in params)
    title, body = deck.title_and_body(text)
    return f"{title}\n{spice.models(corner)}{body}\n{settings}\n.end\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m glecor.run")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("-p", dest="params", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    params = [item.split("=", 1) for item in args.params]
    if any(len(pair) != 2 for pair in params):
        parser.error("parameters are NAME=VALUE")
    folder = spice.ROOT / "build/run" / f"{args.bench}_{args.corner}"
    log = spice.run(compose(args.bench, args.corner, params, folder), folder, "run", minutes=60)
    shown = spice.figures(log)
    if args.bench in post.BENCHES:
        shown |= post.figures(args.bench, log)
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
