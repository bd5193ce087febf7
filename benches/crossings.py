"""Crossing corners of every block."""
import argparse
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
ROW_SOURCES = ("signoff/core.toml", "signoff/puck.toml")
OUT = Path("build/crossings")
HASHED = ("cells/*.spice", "layout/*.tcl", "benches/*.sp", "benches/*.py", "build/layout/*.gds")

# block, and the shortest bench that shows it working, longest runs first
BLOCKS = (
    ("MDAC (ota, cmfb, sw, caparray, insw, bias, clkgen, comp)", "gain"),
    ("bias start-up and output common mode", "startup"),
    ("comp", "decide"),
    ("insw", "sample"),
    ("amplifier and CMFB loops", "loop"),
    ("ota", "core_ota"),
    ("cmfb", "core_cmfb"),
    ("sw", "core_sw"),
    ("caparray", "core_caparray"),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
FIGURE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")


class CrossingError(RuntimeError):
    pass


def read_config(path, root=Path(".")):
    """The configuration's table with its includes' [[spec]] and [[corner]] lists added in."""
    path = root / path
    if not path.is_file():
        raise CrossingError(f"{path}: no such configuration")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CrossingError(f"{path}: {err}") from None
    include = table.get("include")
    if include:
        inner = read_config(include, root)
        for key in ("spec", "corner"):
            table[key] = inner.get(key, []) + table.get(key, [])
    return table


def crossing_corners(config, root=Path(".")):
    """Corners that the crossing configuration adds to those of its include."""
    table = read_config(config, root)
    own = tomllib.loads((root / config).read_text()).get("corner", [])
    if not own:
        raise CrossingError(f"{config}: no corner of its own")
    names = [c["name"] for c in own]
    return names, {c["name"]: c for c in table["corner"]}


def rows_for(benches, config, sources, root=Path(".")):
    """Single-run rows whose figure one of the benches prints, each once, with its limit."""
    rows, seen, skipped = [], set(), []
    for path in (config, *sources):
        for spec in read_config(path, root).get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench not in benches or spec["name"] in seen:
                continue
            seen.add(spec["name"])
            if "min" not in spec and "max" not in spec:
                raise CrossingError(f"{path}: row {spec['name']} has no limit")
            if spec.get("samples") or spec.get("stretch") or spec.get("corners"):
                skipped.append(spec["name"])
                continue
            rows.append(dict(spec, source=str(path)))
    return rows, skipped


def parse_summary(stdout, bench, corner):
    """Figures of the line 'BENCH CORNER: name=value, name=low..high' that signoff sim prints."""
    head = f"{bench} {corner}: "
    lines = [line for line in stdout.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise CrossingError(f"{bench} {corner}: {len(lines)} result lines, 1 expected")
    figures = {}
    for item in lines[0][len(head):].split(", "):
        name, sep, value = item.partition("=")
        match = FIGURE.match(value.strip())
        if not sep or not match or not re.fullmatch(r"\w+", name):
            raise CrossingError(f"{bench} {corner}: '{item}' is not NAME=NUMBER")
        low = float(match.group(1))
        high = float(match.group(2)) if match.group(2) else low
        if math.isnan(low) or math.isnan(high) or low > high:
            raise CrossingError(f"{bench} {corner}: '{item}' is not a number or range")
        figures[name] = (low, high)
    return figures


def judge(row, figures):
    """(passed, worst value, words) of one row on one run's figures, None for a failed run."""
    if figures is None:
        return False, None, "no run"
    name = row["figure"].split(".", 1)[1]
    if name not in figures:
        return False, None, f"{name} not printed"
    low, high = figures[name]
    if "min" in row and low < row["min"]:
        return False, low, f"{low:g} below {row['min']:g}"
    if "max" in row and high > row["max"]:
        return False, high, f"{high:g} above {row['max']:g}"
    worst = low if "min" in row and "max" not in row else high
    if "min" in row and "max" in row:
        worst = low if low - row["min"] < row["max"] - high else high
    return True, worst, "met"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def value_text(value):
    low, high = value
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def file_hashes(root=Path(".")):
    hashes = {}
    for pattern in HASHED:
        for path in sorted(root.glob(pattern)):
            hashes[str(path.relative_to(root))] = hashlib.md5(path.read_bytes()).hexdigest()
    return hashes


def git_state():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    if commit.returncode or status.returncode:
        raise CrossingError("git could not name the commit")
    return commit.stdout.strip(), status.stdout.splitlines()


def run_one(bench, corner, config, out):
    """One signoff sim run: its figures, or None with the reason when it fails."""
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    print(f"crossings: start {bench} at {corner}", flush=True)
    hashes = file_hashes()
    start = time.time()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.time() - start
    netlists = {str(p.relative_to(folder)): hashlib.md5(p.read_bytes()).hexdigest()
                for p in sorted(folder.glob("spec/*/*/cells.spice"))}
    result = {"bench": bench, "corner": corner, "rc": done.returncode, "wall_s": round(seconds),
              "figures": None, "error": None, "md5": hashes, "netlists": netlists,
              "stdout": done.stdout, "stderr": done.stderr[-2000:]}
    try:
        if done.returncode:
            lines = [l for l in done.stdout.splitlines() if l.startswith(f"{bench} {corner}:")]
            lines = lines or done.stderr.strip().splitlines()[-1:] or ["no output"]
            raise CrossingError(f"signoff sim exited with {done.returncode}: {lines[0]}")
        result["figures"] = parse_summary(done.stdout, bench, corner)
    except CrossingError as err:
        result["error"] = str(err)
    state = "failed" if result["error"] else "done"
    print(f"crossings: {state} {bench} at {corner} in {seconds / 60:.1f} min"
          + (f": {result['error']}" if result["error"] else ""), flush=True)
    return result


def load_results(paths):
    """Runs of earlier records, a later record's run replacing an earlier one of its bench and corner."""
    runs = {}
    for path in paths:
        try:
            record = json.loads(Path(path).read_text())
            for run in record["results"]:
                if run["figures"] is not None:
                    run["figures"] = {k: tuple(v) for k, v in run["figures"].items()}
                run["record"] = str(path)
                runs[(run["bench"], run["corner"])] = run
        except (OSError, ValueError, KeyError, TypeError) as err:
            raise CrossingError(f"{path}: not a crossings record ({err})") from None
    return list(runs.values())


def tables(results, rows, corners, benches):
    """Markdown: the rows against their limits, then every other figure printed."""
    by_run = {(r["bench"], r["corner"]): r for r in results}
    block_of = {bench: block for block, bench in BLOCKS}
    failures = []
    head = "| block | row | limit | " + " | ".join(corners) + " | status |"
    lines = [head, "|" + "---|" * (len(corners) + 4)]
    for bench in benches:
        for row in [r for r in rows if r["figure"].startswith(bench + ".")]:
            cells, missed = [], []
            for corner in corners:
                run = by_run.get((bench, corner))
                if run is None:
                    cells.append("not run")
                    continue
                passed, worst, words = judge(row, run["figures"])
                figures = run["figures"] or {}
                name = row["figure"].split(".", 1)[1]
                cells.append(value_text(figures[name]) if name in figures else "none")
                if not passed:
                    missed.append(corner)
                    failures.append((row["name"], corner, words if run["figures"] is not None
                                     else run["error"]))
            status = "met" if not missed and "not run" not in cells else \
                ("missed at " + ", ".join(missed) if missed else "incomplete")
            lines.append(f"| {block_of[bench]} | {row['name']} ({row['figure']}) | "
                         f"{limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    for bench in benches:
        if not any(r["figure"].startswith(bench + ".") for r in rows):
            failures.append((bench, "-", "no row judges this bench"))

    judged = {r["figure"] for r in rows}
    other = ["", "| bench | figure | " + " | ".join(corners) + " |",
             "|" + "---|" * (len(corners) + 2)]
    for bench in benches:
        names = []
        for corner in corners:
            run = by_run.get((bench, corner))
            for name in (run or {}).get("figures") or {}:
                if name not in names and f"{bench}.{name}" not in judged:
                    names.append(name)
        for name in names:
            cells = []
            for corner in corners:
                figures = (by_run.get((bench, corner)) or {}).get("figures") or {}
                cells.append(value_text(figures[name]) if name in figures else "none")
            other.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines + other) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--merge", nargs="+", metavar="RECORD",
                        help="run nothing; judge these crossings.json records, later ones first")
    args = parser.parse_args(argv)

    # gather the runs and their rows
    try:
        corners, _ = crossing_corners(args.config)
        benches = [bench for _, bench in BLOCKS]
        configured = {b["name"] for b in read_config(args.config).get("bench", [])}
        missing = [b for b in benches if b not in configured]
        if missing:
            raise CrossingError(f"{args.config}: no bench {', '.join(missing)}")
        if args.bench:
            benches = [b for b in benches if b in args.bench]
        if args.corner:
            corners = [c for c in corners if c in args.corner]
        if not benches or not corners:
            raise CrossingError("nothing to run")
        rows, skipped = rows_for(benches, args.config, ROW_SOURCES)
        commit, changed = git_state()
        earlier = load_results(args.merge) if args.merge else None
    except CrossingError as err:
        print(f"crossings: {err}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    print(f"crossings: {len(benches)} benches at {', '.join(corners)}; {len(rows)} rows "
          f"({', '.join(skipped) or 'none'} left to their mismatch or corner runs)", flush=True)

    # run them, two at a time
    started = datetime.datetime.now(datetime.timezone.utc)
    hashes_before = file_hashes()
    if earlier is None:
        jobs = [(b, c) for b in benches for c in corners]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda job: run_one(*job, args.config, out), jobs))
        for r in results:
            r["changed_at_start"] = sorted(k for k in set(r["md5"]) | set(hashes_before)
                                           if r["md5"].get(k) != hashes_before.get(k))
    else:
        results = [r for r in earlier if r["bench"] in benches and r["corner"] in corners]
    hashes_after = file_hashes()
    moved = sorted(k for k in set(hashes_before) | set(hashes_after)
                   if hashes_before.get(k) != hashes_after.get(k))

    # judge and record
    table, failures = tables(results, rows, corners, benches)
    record = {"started": started.isoformat(timespec="seconds"), "commit": commit,
              "changed_tracked_files": changed, "md5_at_start": hashes_before,
              "changed_during_run": moved, "config": args.config, "corners": corners,
              "merged": args.merge or [],
              "results": [{k: v for k, v in r.items() if k not in ("stdout", "md5")}
                          for r in results],
              "failures": failures}
    (out / "crossings.json").write_text(json.dumps(record, indent=1) + "\n")
    (out / "table.md").write_text(table)
    print(table)
    print(f"crossings: commit {commit[:12]}, {len(changed)} tracked files changed, "
          f"{len(moved)} hashed files changed while it ran {', '.join(moved)}")
    for name, corner, words in failures:
        print(f"crossings: FAIL {name} at {corner}: {words}")
    print(f"crossings: {len(failures)} failures; table in {out / 'table.md'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
