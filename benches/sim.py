"""ngspice decks inside signoff command benches."""
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
T_CLK = 1 / 3.5e6          # s, one cycle
EDGE = 1e-9                # s, bench source edges
PIECES = 4                 # straight pieces an edge; each corner is a time point
RAMP = 100e-9              # s, supplies, references and every bench source rise together from 0


class SimError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def corner():
    """(name, vdd) of the corner that signoff set."""
    return env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))


def write_deck(template, name, extra=None):
    """Copy benches/TEMPLATE into $SIGNOFF_DIR as NAME with paths and {KEY} entries filled in."""
    text = (ROOT / "benches" / template).read_text()
    text = (text.replace("$HEADER", env("SIGNOFF_HEADER"))
                .replace("$NETLIST", env("SIGNOFF_NETLIST"))
                .replace("$ROOT", str(ROOT)))
    for key, value in (extra or {}).items():
        text = text.replace("{" + key + "}", str(value))
    path = Path(env("SIGNOFF_DIR")) / name
    path.write_text(text)
    return path


def run(deck, stop=None):
    """Run ngspice in batch on one thread; the log lands beside the deck. Raises on any error.

    stop: a threading.Event; when a sibling run fails it is set, and this run is ended at once.
    The bench's time-out is signoff's (its minutes key).
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    envv = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT, env=envv)
        while proc.poll() is None:
            if stop is not None and stop.is_set():
                proc.kill()
                proc.wait()
                raise SimError(f"{deck.name} was stopped: a sibling run failed")
            time.sleep(0.5)
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()
           or "simulation(s) aborted" in ln or "singular matrix" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck.name} (exit {proc.returncode}): "
                       + "; ".join(bad[:3]) + f" (log {log})")
    return text


def run_together(jobs):
    """Run callables side by side, each given a shared stop event; the first failure stops the
    others and is raised. Returns the results in order."""
    stop = threading.Event()
    results = [None] * len(jobs)
    errors = []

    def work(i, job):
        try:
            results[i] = job(stop)
        except Exception as exc:
            if not stop.is_set():
                errors.append(exc)
            stop.set()

    threads = [threading.Thread(target=work, args=(i, job)) for i, job in enumerate(jobs)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise errors[0]
    return results


def read_wrdata(path, names):
    """Columns of an ngspice 'wrdata' file: time and one value per name, as a dict of arrays.

    wrdata writes (x, y) pairs, one pair per vector; every x column must be the same time axis.
    """
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(v) for v in line.split()])
        except ValueError:
            raise SimError(f"{path.name}:{n}: unparsed line {line[:60]!r}") from None
    if not rows:
        raise SimError(f"{path} is empty")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SimError(f"{path.name}: {data.shape[1] if data.ndim == 2 else '?'} columns, "
                       f"expected {2 * len(names)}")
    t = data[:, 0]
    if not np.all(np.diff(t) >= 0):
        raise SimError(f"{path.name}: time is not increasing")
    out = {"time": t}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    return out


def at(wave, t):
    """Values of a waveform (dict from read_wrdata, key) interpolated at times t (inside the run)."""
    time, values = wave
    t = np.atleast_1d(np.asarray(t, dtype=float))
    if t.size and (t.min() < time[0] or t.max() > time[-1]):
        raise SimError("a sample time lies outside the simulated interval")
    return np.interp(t, time, values)


def pwl(points):
    """An ngspice PWL list from (time, value) pairs, in order."""
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def edge(t, start, end, width=EDGE):
    """PWL points of a straight edge from start to end beginning at t, in PIECES pieces.

    ngspice puts a time point at every corner of a PWL source and limits the step after it, so
    the buffers that the edge drives switch within small steps.
    """
    return [(t + k * width / PIECES, start + k * (end - start) / PIECES) for k in range(PIECES + 1)]


def clock(first, period=T_CLK):
    """Source lines of the bench clock (benches/clock.spice) with its first rising edge at first."""
    return [f".param tclk={period:.9e} tfirst={first:.9e}",
            f".include {ROOT}/benches/clock.spice"]


def digital(levels, vdd, t0=0.0, period=T_CLK, delay=0.0, edge_width=EDGE, start=None,
            ramp=RAMP):
    """PWL of a logic signal that takes levels[i] (0/1) from t0 + i*period + delay, with real edges.

    It starts at 0 V and reaches its first level at t = ramp, with the supply; no edge may fall
    inside the ramp.
    """
    prev = levels[0] if start is None else start
    pts = [(0.0, 0.0), (ramp, prev * vdd)]
    for i, lvl in enumerate(levels):
        if lvl != prev:
            if t0 + i * period + delay <= ramp:
                raise ValueError("a logic edge falls inside the supply ramp")
            pts += edge(t0 + i * period + delay, prev * vdd, lvl * vdd, edge_width)
            prev = lvl
    return pwl(pts)


def dedupe(points):
    """PWL points with strictly increasing times (a tie moves by 1 ps)."""
    out = []
    for t, v in points:
        if out and t <= out[-1][0]:
            t = out[-1][0] + 1e-12
        out.append((t, v))
    return out


def wrap(line, width=200):
    """A long source line cut into pieces for ngspice's '+' continuation lines."""
    words, out, cur = line.split(" "), [], ""
    for w in words:
        if cur and len(cur) + len(w) + 1 > width:
            out.append(cur)
            cur = w
        else:
            cur = f"{cur} {w}" if cur else w
    out.append(cur)
    return out


def source_text(lines):
    """Source lines as deck text, long lines cut for ngspice's '+' continuation."""
    return "\n".join("\n+ ".join(wrap(ln)) for ln in lines) + "\n"


def bench_main(name, main):
    """Run a command bench's main(); a failed simulation or measurement exits non-zero."""
    try:
        sys.exit(main())
    except (SimError, ValueError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)
