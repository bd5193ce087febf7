"""Analysis time of each bench and corner of a signoff run, from the ngspice logs it left."""
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def cpu_seconds(log):
    """Summed 'Total analysis time' of one ngspice log; None where the log has none."""
    found = [float(m.group(1)) for ln in Path(log).read_text(errors="replace").splitlines()
             if (m := LINE.match(ln))]
    return sum(found) if found else None


def table(spec_folder):
    """{(bench, corner): (seconds, runs)} over every *.log under spec_folder/BENCH/CORNER/.

    ngspice reports elapsed analysis time: on a machine shared by more runs than cores it exceeds
    the CPU time.
    """
    out = defaultdict(lambda: [0.0, 0])
    for log in sorted(Path(spec_folder).glob("*/*/**/*.log")):
        bench, corner = log.relative_to(spec_folder).parts[:2]
        corner = corner.split("_sample_")[0] + " samples" if "_sample_" in corner else corner
        seconds = cpu_seconds(log)
        if seconds is not None:
            out[(bench, corner)][0] += seconds
            out[(bench, corner)][1] += 1
    return {key: tuple(value) for key, value in out.items()}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.cpu build/signoff/NAME/spec")
    rows = table(sys.argv[1])
    if not rows:
        sys.exit(f"no ngspice analysis time found under {sys.argv[1]}")
    print("| bench | corner | ngspice runs | analysis minutes (elapsed) |")
    print("|---|---|---|---|")
    for (bench, corner), (seconds, runs) in sorted(rows.items()):
        print(f"| {bench} | {corner} | {runs} | {seconds / 60:.1f} |")
    print(f"| all | | {sum(r for _, r in rows.values())} | "
          f"{sum(s for s, _ in rows.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()
