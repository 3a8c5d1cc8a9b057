"""Runs every pre-layout bench of sfg_dlhq_1 at tt and ss and writes build/latch_prelayout/results.json.

    python -m study.latch_prelayout [--jobs N] [--corner tt]
"""

import argparse
import concurrent.futures
import json
import os
import sys
from pathlib import Path

from char.errors import CharError

from . import bench, function, margin, match, retention

CORNERS = ("tt", "ss")


def tasks(names):
    found = []
    for name in names:
        found += [("sequence", name, None), ("sequence", name, "late_tg3"), ("margin", name, None),
                  ("retention", name, None), ("retention", name, "no_keeper"), ("keeper", name, None),
                  ("match", name, None), ("grid", name, None)]
        found += [(f"window-{edge}", name, variant) for edge in ("rise", "fall") for variant in (None, "late_tg3", "c_keeper")]
        found += [("sequence", name, "c_keeper"), ("retention", name, "c_keeper"), ("match", name, "c_keeper")]
    return found


def perform(task):
    kind, name, variant = task
    corner = bench.corner(name)
    if kind == "sequence":
        return function.sequence(corner, variant)
    if kind.startswith("window"):
        return function.window(corner, int(kind.endswith("rise")), variant)
    if kind == "margin":
        return margin.run(corner)
    if kind == "retention":
        return retention.run(corner, variant)
    if kind == "keeper":
        return retention.devices(corner)
    return match.run(corner, grid=kind == "grid", variant=variant)


def plain(value):
    """The results as JSON can hold them, with folders relative to the repository."""
    if isinstance(value, dict):
        return {(key if isinstance(key, str) else repr(key)): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, Path):
        return str(value.resolve().relative_to(bench.ROOT)) if value.resolve().is_relative_to(bench.ROOT) else value.name
    return value


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m study.latch_prelayout")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corner", choices=CORNERS, action="append")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    chosen = tasks(options.corner or CORNERS)
    results = {}
    try:
        with concurrent.futures.ProcessPoolExecutor(min(options.jobs, len(chosen))) as pool:
            for task, found in zip(chosen, pool.map(perform, chosen)):
                results["/".join(str(part) for part in task if part)] = found
    except CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    bench.WORK.mkdir(parents=True, exist_ok=True)
    (bench.WORK / "results.json").write_text(json.dumps(plain(results), indent=1) + "\n")
    failed = {key: found["failed"] for key, found in results.items() if key.startswith("sequence") and found["failed"]}
    for key, lines in failed.items():
        print(f"{key}: " + "; ".join(lines), file=sys.stderr)
    print(f"{len(results)} benches, results in {plain(bench.WORK / 'results.json')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
