"""logic bench: the calibration engine around the real-number model, in Verilator and Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIMULATORS = ("verilator", "icarus")
SUMMARY = re.compile(r"^\s*(\d+) passed, (\d+) failed\s*$")


class BenchError(RuntimeError):
    pass


def build(simulator, top, sources, folder, parameters=None):
    """Compile sources with top as the root and its parameters set; returns the command that
    runs the result."""
    parameters = parameters or {}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [str(ROOT / s) for s in sources]
    for p in paths:
        if not Path(p).exists():
            raise BenchError(f"missing source {p}")
    log = folder / f"{top}.{simulator}.build.log"
    if simulator == "icarus":
        image = folder / f"{top}.vvp"
        cmd = (["iverilog", "-g2012", "-s", top, "-o", str(image)]
               + [f"-P{top}.{k}={v}" for k, v in parameters.items()] + paths)
        run_cmd = ["vvp", "-N", str(image)]
    elif simulator == "verilator":
        mdir = folder / f"{top}_obj"
        cmd = (["verilator", "--binary", "--timescale", "1ns/1ps", "--top-module", top,
                "-Wno-fatal", "-Wno-lint", "-Wno-style", "-O2", "-j", "2",
                "-Mdir", str(mdir), "-o", top]
               + [f"-G{k}={v}" for k, v in parameters.items()] + paths)
        run_cmd = [str(mdir / top)]
    else:
        raise BenchError(f"unknown simulator {simulator}")
    with open(log, "w") as out:
        try:
            proc = subprocess.run(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=900, env=dict(os.environ, MAKEFLAGS="-j2"))
        except FileNotFoundError:
            raise BenchError(f"{cmd[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{simulator} build of {top} timed out (log {log})") from None
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").strip().splitlines()[-5:]
        raise BenchError(f"{simulator} build of {top} failed: " + " | ".join(tail)
                         + f" (log {log})")
    return run_cmd


def simulate(run_cmd, plusargs, log, timeout_s=600):
    """Run a built testbench with +plusargs; returns (exit code, output). Output lands in log."""
    cmd = list(run_cmd) + [f"+{k}={v}" for k, v in plusargs.items()]
    try:
        proc = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=timeout_s, text=True, errors="replace")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(cmd[:1])} timed out after {timeout_s} s") from None
    Path(log).write_text(proc.stdout)
    return proc.returncode, proc.stdout


def summary(text):
    """(passed, failed) from the one 'N passed, M failed' line of a testbench's output."""
    found = [SUMMARY.match(line) for line in text.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise BenchError(f"{len(found)} summary lines, expected one 'N passed, M failed'")
    passed, failed = int(found[0].group(1)), int(found[0].group(2))
    if passed + failed == 0:
        raise BenchError("the testbench ran no check")
    return passed, failed


def failures(returncode, text):
    """Failed checks of one run; a crash or a run without its summary raises."""
    passed, failed = summary(text)
    if returncode != 0 and failed == 0:
        raise BenchError(f"exit {returncode} with '{passed} passed, 0 failed'")
    return failed


CORNERS = ("tt", "ss", "ff")
STREAMS = ("sine", "noise", "small")
LOGIC_TB = ["tb/puck_logic_tb.sv", "model/puck_adc.sv", "rtl/puck_seq.sv", "rtl/puck_cal.sv"]
RESET_TB = ["tb/puck_reset_tb.sv", "flow/puck_logic.sv", "rtl/puck_seq.sv", "rtl/puck_cal.sv"]
CONV_STREAM = ROOT / "tests/cases/conv_tt_stream.txt"
ENGINE_LINE = re.compile(r"^# engine eta1 (-?\d+) eta3 (-?\d+) cal_done ([01])\s*$")

# The engine's blocks of 2^LOG_BLOCK conversions (2^17 in all at 12) and the codes compared
# after calibration; the small-input run lasts as long as a calibration may.
FULL_RUN = {"LOG_BLOCK": 12, "check": 4096, "bound": 1}
SHORT_RUN = {"LOG_BLOCK": 8, "check": 512, "bound": 0}
LOG_BLOCK_LINE = re.compile(r"^# log_block (\d+)\s*$")


def say(text):
    print(f"# {text}", flush=True)


def params_file(corner):
    return ROOT / f"tests/cases/model_{corner}.txt"


def logic_failures(simulator, folder, corners, setting):
    """Failed checks of the logic testbench at each corner's model; returns (failures, streams)."""
    log_block = setting["LOG_BLOCK"]
    run_cmd = build(simulator, "puck_logic_tb", LOGIC_TB, folder / f"{simulator}{log_block}",
                    {"LOG_BLOCK": log_block})
    total, streams = 0, []
    for corner in corners:
        prefix = folder / f"{simulator}_{corner}"
        args = dict(check=setting["check"], bound=setting["bound"], params=params_file(corner),
                    stream=prefix)
        code, text = simulate(run_cmd, args, f"{prefix}.log", timeout_s=1200)
        failed = failures(code, text)
        say(f"{simulator} {corner}: {failed} failed ({prefix}.log)")
        total += failed
        streams += [Path(f"{prefix}.{name}.txt") for name in STREAMS]
    return total, streams


def reset_unknown(folder):
    """Outputs of the sequencer and engine found x or z in Icarus during and after reset."""
    run_cmd = build("icarus", "puck_reset_tb", RESET_TB, folder / "reset")
    code, text = simulate(run_cmd, {}, folder / "reset.log", timeout_s=300)
    unknown = failures(code, text)
    say(f"reset: {unknown} outputs unknown ({folder / 'reset.log'})")
    return unknown


def replay(folder):
    """The engine's results on the recorded transistor stream, as a stream file of its own."""
    log_block = FULL_RUN["LOG_BLOCK"]
    run_cmd = build("verilator", "puck_logic_tb", LOGIC_TB, folder / f"verilator{log_block}",
                    {"LOG_BLOCK": log_block})
    prefix = folder / "verilator_replay"
    code, text = simulate(run_cmd, {"replay": CONV_STREAM, "stream": prefix}, f"{prefix}.log")
    if failures(code, text):
        raise BenchError(f"the replay of {CONV_STREAM.name} failed its checks ({prefix}.log)")
    return Path(f"{prefix}.replay.txt")


def engine_codes(path):
    """Codes the engine emitted while the stream was recorded, in order."""
    return [int(line.split()[2]) for line in Path(path).read_text().splitlines()
            if line.startswith("# code ")]


def log_block(path):
    """The engine's block size that the testbench recorded in a stream."""
    found = [LOG_BLOCK_LINE.match(line) for line in Path(path).read_text().splitlines()]
    found = [int(m.group(1)) for m in found if m]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} log_block lines, expected one")
    return found[0]


def engine_result(path):
    """(eta1, eta3, cal_done) that the testbench recorded at the end of a stream."""
    found = [ENGINE_LINE.match(line) for line in Path(path).read_text().splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} engine result lines, expected one")
    return tuple(int(x) for x in found[0].groups())


def mismatches(pairs):
    """Streams on which the engine and model/estimator.py end with other eta1, eta3 or cal_done,
    or emit other codes.

    pairs: (stream the estimator reads, stream file holding the engine's result line).
    """
    try:
        from model import estimator
    except ImportError as exc:
        raise BenchError(f"model/estimator.py cannot be imported: {exc}") from None
    count = 0
    for source, recorded in pairs:
        engine = engine_result(recorded)
        try:
            result = estimator.run(estimator.read_stream(str(source)), log_block(recorded))
        except ValueError as exc:
            raise BenchError(f"the estimator refuses {source}: {exc}") from None
        golden = (int(result.eta1), int(result.eta3), int(bool(result.cal_done)))
        codes, want = engine_codes(recorded), [int(c) for c in result.codes]
        differ = sum(a != b for a, b in zip(codes, want)) + abs(len(codes) - len(want))
        same = engine == golden and differ == 0
        count += not same
        say(f"{Path(source).name}: engine eta1 {engine[0]} eta3 {engine[1]} cal_done {engine[2]}, "
            f"estimator {golden[0]} {golden[1]} {golden[2]}; {differ} of {len(want)} codes "
            f"differ{'' if same else ': MISMATCH'}")
    return count


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run")
    folder.mkdir(parents=True, exist_ok=True)
    figures, errors, pairs = {}, [], []

    def part(name, job):
        try:
            return job()
        except BenchError as exc:
            errors.append(f"{name}: {exc}")
            say(f"{name} did not run: {exc}")
            return None

    result = part("verilator", lambda: logic_failures("verilator", folder, CORNERS, FULL_RUN))
    if result is not None:
        figures["verilator_failures"], streams = result
        pairs += [(s, s) for s in streams]
    result = part("icarus", lambda: logic_failures("icarus", folder, ("tt",), SHORT_RUN))
    if result is not None:
        figures["icarus_failures"], streams = result
        pairs += [(s, s) for s in streams]
    result = part("reset", lambda: reset_unknown(folder))
    if result is not None:
        figures["reset_unknown"] = result

    if CONV_STREAM.exists():
        recorded = part("replay", lambda: replay(folder))
        if recorded is not None:
            pairs.append((CONV_STREAM, recorded))
    else:
        say(f"{CONV_STREAM.relative_to(ROOT)} does not exist: eta_mismatch covers the model's "
            "streams only")
    # every stream must be there, or the count would look better than it is
    if not any(e.split(":")[0] in ("verilator", "icarus", "replay") for e in errors):
        result = part("estimator", lambda: mismatches(pairs))
        if result is not None:
            figures["eta_mismatch"] = result

    for name, value in figures.items():
        print(f"{name} = {value}")
    for line in errors:
        print(f"logic: {line}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
