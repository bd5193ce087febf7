"""model bench: the real-number model with the calibration engine, parameters from block runs."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import logic, sample, sim, sweep
from model import estimator, spectrum, stage

ROOT = sim.ROOT
SNDR_TB = ["tb/puck_sndr_tb.sv", "model/puck_adc.sv", "flow/puck_logic.sv", "rtl/puck_seq.sv",
           "rtl/puck_cal.sv"]
RECORD = 4096
RECORD_CYCLES = 1999          # coherent, near fs/2
CAL_BLOCK = 12                # 2^17 conversions of calibration
FINAL_BLOCK = 14              # 2^19: the final coefficients

# Parameters that no block run of this bench gives, with their source
TYPED = [
    ("offset_h", 0.1e-3, "comparator H's mean offset (offset bench, tt, mean of 30 samples)"),
    ("offset_l", -0.5e-3, "comparator L's mean offset (offset bench, tt, mean of 30 samples)"),
    ("offset_sigma", 7.2e-3, "offset sigma 7.2 mV (offset bench, tt, 30 samples, schematic), "
     "used at every corner"),
    ("ktc_noise", 64.4e-6, "vin sample's kT/C on 2 pF a side at 300 K, computed"),
    ("cap_match", 1.0, "cap_cmim mismatch 1 %um (kit), drawn with seed_mismatch"),
    ("cap_side", 12.86, "unit capacitor side, um"),
    ("cap_units", 4, "units a capacitor"),
    ("seed_mismatch", 1, "fixed seed"),
    ("seed_noise", 1, "fixed seed"),
]


def say(text):
    print(f"# {text}", flush=True)


# ---- block runs ----

def deck_params(path):
    """The numeric '.param name = value' lines of a deck."""
    out = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)\s*$", line.strip())
        if m:
            scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}.get(m.group(3).lower())
            if scale is None:
                raise ValueError(f"{path}: unit {m.group(3)!r} of {m.group(1)} not understood")
            out[m.group(1)] = float(m.group(2)) * scale
    return out


def run_sample(folder="sample", stop=None):
    """The sampling bench's deck through the corner's header and netlist; returns its lag fit."""
    source = ROOT / "benches/sample.sp"
    lines = source.read_text().splitlines()
    text = "\n".join([lines[0], f".include {sim.env('SIGNOFF_HEADER')}",
                      f".include {sim.env('SIGNOFF_NETLIST')}"] + lines[1:]) + "\n"
    out = Path(sim.env("SIGNOFF_DIR")) / folder
    out.mkdir(exist_ok=True)
    deck = out / "sample.sp"
    deck.write_text(text)
    sim.run(deck, stop=stop)
    return lag_fit(out / "sample.txt", deck_params(source))


def lag_fit(path, params):
    """Lag of the vin sample fitted on the sampling bench's record."""
    try:
        cycles, values = sample.read_samples(path)
    except sample.SampleError as err:
        raise sim.SimError(str(err)) from None
    for key in ("amp", "tconv", "nconv", "ncycles"):
        if key not in params:
            raise sim.SimError(f"the sampling deck has no .param {key}")
    if cycles != params["ncycles"] or len(values) != params["nconv"]:
        raise sim.SimError("the sample record does not match the deck's parameters")
    phase = 2 * math.pi * cycles * np.arange(len(values)) / len(values)
    omega = 2 * math.pi * cycles / (len(values) * params["tconv"])
    return stage.fit_lag(phase, values, 2 * params["amp"], omega)


# ---- residue noise ----

# Totals the noise deck prints (V rms), each integrated from 60 Hz to the frequency in its name
NOISE_TOTALS = ("held_total_10g", "held_total_100g", "onoise_total_10g", "onoise_total_100g")
NOISE_RANGE = (10e-6, 5e-3)   # V rms; a total outside it was printed in another unit
NOISE_CONVERGED = 0.01        # largest change of a total when its upper frequency is multiplied by 10
# Generators of each output: the run from 60 Hz, and the run from 180 kHz for leakage shot noise
NOISE_PARTS = {"held": ("noise_held.txt", "noise_held_leak.txt"),
               "out": ("noise_out.txt", "noise_out_leak.txt")}
LEAKAGE = ("_ibs", "_ibd", "_igs", "_igd")
NOISE_BLOCKS = {"xo": "ota", "xc": "cmfb", "xb": "bias", "xsw": "sw", "xcap": "caparray",
                "xcmph": "comp", "xcmpl": "comp", "xinsa": "insw", "xinsb": "insw",
                "xdvcmi": "vcmi decoupling"}
_PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


def read_totals(text, keys, plausible, deck):
    """The totals named in keys (V rms) from a deck's log; a missing, repeated, unparsed or
    implausible total raises."""
    found = {}
    for line in text.splitlines():
        m = _PRINTED.match(line.strip())
        if not m or m.group(1) not in keys:
            continue
        key = m.group(1)
        if key in found:
            raise sim.SimError(f"{deck}: {key} printed twice")
        try:
            found[key] = float(m.group(2))
        except ValueError:
            raise sim.SimError(f"{deck}: {key} is not a number: {line.strip()!r}") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise sim.SimError(f"{deck}: no {', '.join(missing)} in its log")
    low, high = plausible
    for key, value in found.items():
        if not low <= value <= high:
            raise sim.SimError(f"{deck}: {key} = {value:g} V rms lies outside {low:g} .. {high:g}")
    return found


def read_noise(text):
    """The noise deck's totals (V rms) from its log."""
    return read_totals(text, NOISE_TOTALS, NOISE_RANGE, "noise deck")


def converged(rms, total, total_wide, deck="noise deck", what="the held residue's noise"):
    """Relative change of rms when the noise between the upper frequencies of total and
    total_wide (one run to ten times the other's) is added; raises at 1 % or more."""
    change = math.sqrt(rms ** 2 + total_wide ** 2 - total ** 2) / rms - 1
    if not abs(change) < NOISE_CONVERGED:
        raise sim.SimError(f"{deck}: {what} changes by {100 * change:.2f} % "
                           "when its upper frequency is multiplied by 10")
    return change


def generators(path):
    """(total, {generator: V rms}) of an integrated .noise run, from ngspice's 'print all' of its
    noise2 plot. The generators must add up to the total within 1 %, and none may be negative or
    not a number."""
    path = Path(path)
    if not path.is_file():
        raise sim.SimError(f"{path}: no per-device noise")
    entries = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        name, _, value = line.rpartition(" = ")
        try:
            entries.append((name.strip(), float(value)))
        except ValueError:
            raise sim.SimError(f"{path.name}:{n}: unparsed line {line[:60]!r}") from None
    totals = [v for name, v in entries if name == "onoise_total"]
    if len(totals) != 1 or len(entries) < 2:
        raise sim.SimError(f"{path.name}: not one onoise_total with its generators")
    total = totals[0]

    # Keep the generators only: a device's entry is named as the stem of its generators' and,
    # for the OSDI transistors, is no sum of theirs. A generator listed twice is kept twice.
    names = {name for name, _ in entries}
    stems = {name[:i] for name in names for i, c in enumerate(name) if c == "_"}
    found = {}
    for name, v in entries:
        if name == "onoise_total" or name in stems:
            continue
        if not v >= 0:
            raise sim.SimError(f"{path.name}: {name} = {v}")
        key = name[len("onoise_total_"):]
        while key in found:
            key += "'"
        found[key] = v
    if not total > 0 or abs(sum(v * v for v in found.values()) / total ** 2 - 1) > 0.01:
        raise sim.SimError(f"{path.name}: the generators do not add up to onoise_total = {total}")
    return total, found


def is_leakage(generator):
    return generator.rstrip("'").endswith(LEAKAGE)


def block_of(generator):
    words = generator.split(".")
    return NOISE_BLOCKS.get(words[1], words[1]) if len(words) > 2 else "bench sources"


def residue_noise(full_path, leak_path):
    """(V rms, {block: share of the variance}) of one output: every generator from the run that
    starts at 60 Hz, except leakage shot noise, taken from the run that starts at 180 kHz. The
    leakage's share is listed under 'leakage' as well as under its blocks."""
    _, full = generators(full_path)
    _, leak = generators(leak_path)
    if set(full) != set(leak):
        raise sim.SimError(f"{Path(leak_path).name} lists other generators than {Path(full_path).name}")
    variance = {g: (leak[g] if is_leakage(g) else full[g]) ** 2 for g in full}
    total = sum(variance.values())
    if not total > 0:
        raise sim.SimError(f"{Path(full_path).name}: no noise")
    shares = {"leakage": sum(v for g, v in variance.items() if is_leakage(g)) / total}
    for g, v in variance.items():
        block = block_of(g)
        shares[block] = shares.get(block, 0.0) + v / total
    return math.sqrt(total), shares


def run_noise(folder="noise", stop=None):
    """The noise deck at the corner; returns its printed totals and, for the held residue and the
    outputs, (V rms, block shares) with the leakage band applied."""
    (Path(sim.env("SIGNOFF_DIR")) / folder).mkdir(exist_ok=True)
    deck = sim.write_deck("noise.sp", f"{folder}/noise.sp")
    totals = read_noise(sim.run(deck, stop=stop))
    noise = {key: residue_noise(deck.parent / full, deck.parent / leak)
             for key, (full, leak) in NOISE_PARTS.items()}
    totals["held_change"] = converged(noise["held"][0], totals["held_total_10g"],
                                      totals["held_total_100g"])
    return totals, noise


def noise_row(noise):
    held = noise["held"][0]
    return ("amp_noise", held,
            f"residue noise {held * 1e3:.4f} mV rms as set B holds it, amplifier and switches "
            f"(benches/noise.sp, .noise estimate at this corner, 60 Hz to 10 GHz, leakage shot "
            f"noise from 180 kHz)")


def report_noise(totals, noise):
    say(f"noise from 60 Hz: held residue {totals['held_total_10g'] * 1e6:.2f} uV rms to 10 GHz, "
        f"{totals['held_total_100g'] * 1e6:.2f} to 100 GHz; outputs "
        f"{totals['onoise_total_10g'] * 1e6:.2f} uV rms to 10 GHz, "
        f"{totals['onoise_total_100g'] * 1e6:.2f} to 100 GHz")
    for key, label in (("held", "held residue"), ("out", "outputs")):
        rms, shares = noise[key]
        say(f"noise of the {label} with leakage from 180 kHz: {rms * 1e6:.2f} uV rms; shares: "
            + ", ".join(f"{block} {share:.3f}"
                        for block, share in sorted(shares.items(), key=lambda kv: -kv[1])))


# ---- comparator noise ----

# Figures of the comparator noise deck (V rms, input-referred): the sampled part integrated to
# 100 GHz and to 1 THz, the latch part, and the root-sum-square that feeds the model
COMP_TOTALS = ("comp_ktc_v", "comp_ktc_1t_v", "comp_latch_v", "comp_noise_v")
COMP_RANGE = (50e-6, 5e-3)
COMP_DECK = "comparator noise deck"


def read_comp_noise(text):
    """The comparator noise deck's figures (V rms) from its log. The total must be the
    root-sum-square of its parts, and the sampled part must not move when its band is widened."""
    found = read_totals(text, COMP_TOTALS, COMP_RANGE, COMP_DECK)
    parts = math.hypot(found["comp_ktc_v"], found["comp_latch_v"])
    if abs(found["comp_noise_v"] / parts - 1) > 1e-3:
        raise sim.SimError(f"{COMP_DECK}: comp_noise_v = {found['comp_noise_v']:g} is not the "
                           f"root-sum-square of its parts ({parts:g})")
    found["ktc_change"] = converged(found["comp_ktc_v"], found["comp_ktc_v"],
                                    found["comp_ktc_1t_v"], COMP_DECK, "the sampled noise")
    return found


def run_comp_noise(folder="comp_noise", stop=None):
    """The comparator noise deck at the corner; returns its figures."""
    (Path(sim.env("SIGNOFF_DIR")) / folder).mkdir(exist_ok=True)
    deck = sim.write_deck("comp_noise.sp", f"{folder}/comp_noise.sp")
    return read_comp_noise(sim.run(deck, stop=stop))


def comp_noise_row(comp):
    total = comp["comp_noise_v"]
    return ("comp_noise", total,
            f"comparator noise {total * 1e3:.4f} mV rms input-referred, sampled "
            f"{comp['comp_ktc_v'] * 1e3:.4f} and latch {comp['comp_latch_v'] * 1e3:.4f} mV rms "
            f"(benches/comp_noise.sp, .noise estimate at this corner)")


def report_comp_noise(comp):
    say(f"comparator noise {comp['comp_noise_v'] * 1e6:.1f} uV rms: sampled "
        f"{comp['comp_ktc_v'] * 1e6:.1f} uV rms to 100 GHz ({comp['comp_ktc_1t_v'] * 1e6:.1f} to "
        f"1 THz), latch {comp['comp_latch_v'] * 1e6:.1f} uV rms")


# ---- parameter file ----

def parameters(fits, lag, noise, comp):
    """(key, value, source) of every parameter of model/puck_adc.sv."""
    a, b = fits["A"], fits["B"]
    sweep_note = (f"MDAC sweep at this corner, joint fit of {a['points']} amplifications "
                  f"({a['rms_all'] * 1e3:.3f} mV rms)")
    lag_note = f"sampling bench at this corner, fit residual {lag['rms'] * 1e6:.1f} uV rms"
    rows = [
        ("vref", stage.VREF, "reference, V"),
        ("beta1_a", a["beta1"], f"set A gain, cycles 3 on: {sweep_note}"),
        ("beta1_b", b["beta1"], "set B gain: sweep"),
        ("beta3", a["beta3"], "cubic term, shared: sweep"),
        ("eps", a["eps"], "DAC weight error: sweep"),
        ("c_a", a["c"], "set A offset, V: sweep"),
        ("c_b", b["c"], "set B offset, V: sweep"),
        ("dac_zero_a", a["zero"], "set A's extra offset with its DAC at vcm (k = 0), V: sweep"),
        ("dac_zero_b", b["zero"], "set B's extra offset with its DAC at vcm (k = 0), V: sweep"),
        ("cycle1_gain", a["cycle1_gain"], "cycle 1's gain over set A's later cycles: sweep"),
        ("cycle1_offset", a["cycle1_offset"], "cycle 1's extra offset, V: sweep"),
        ("mu", a["mu"], "memory of a set's previous charge in its residue sample: sweep"),
        ("mu_in", a["mu_in"], "memory of set A's charge in the vin sample: sweep"),
        ("lag0", lag["lag0"], f"sampling lag, s: {lag_note}"),
        ("lag1", lag["lag1"], "sampling lag, s/V: sampling bench"),
        ("lag2", lag["lag2"], "sampling lag, s/V^2: sampling bench"),
        noise_row(noise),
        comp_noise_row(comp),
    ]
    return rows + TYPED


def write_parameters(path, corner, rows):
    text = [f"# puck_adc parameters at {corner}, written by the model bench (python3 -m benches.model)"]
    for key, value, source in rows:
        text.append(f"# {source}")
        text.append(f"{key} {value:.9g}")
    Path(path).write_text("\n".join(text) + "\n")
    return Path(path)


def block_runs():
    """Sweep beside the sampling bench and the two noise decks, which run one after the other so
    that two runs share the cores; returns the parameter rows and the sweep's fit."""
    (rows, fits), (lag, (totals, noise), comp) = sim.run_together([
        lambda stop: sweep.run_sweep(sweep.GROUPS, "sweep", stop),
        lambda stop: (run_sample("sample", stop), run_noise("noise", stop),
                      run_comp_noise("comp_noise", stop))])
    for s in ("A", "B"):
        f = fits[s]
        say(f"set {s}: beta1 {f['beta1']:.6f} c {f['c'] * 1e3:+.4f} mV, middle-level offset "
            f"{f['zero'] * 1e3:+.4f} mV, fit {f['rms'] * 1e3:.4f} mV rms")
    f = fits["A"]
    say(f"beta3 {f['beta3']:.5f} eps {f['eps']:.6f} mu {f['mu']:.3e} mu_in {f['mu_in']:.3e} "
        f"cycle1_gain {f['cycle1_gain']:.3e} cycle1_offset {f['cycle1_offset'] * 1e3:+.4f} mV, "
        f"{f['left_out']} points beyond the linear swing")
    say(f"lag {lag['lag0'] * 1e12:.2f} ps {lag['lag1'] * 1e12:+.2f} ps/V {lag['lag2'] * 1e12:+.2f} "
        f"ps/V^2, sample gain {lag['gain']:.6f}, fit {lag['rms'] * 1e6:.2f} uV rms")
    report_noise(totals, noise)
    report_comp_noise(comp)
    for r in rows:
        say("sweep point " + " ".join(str(v) if isinstance(v, str) else f"{v:.6g}" for v in r))
    return parameters(fits, lag, noise, comp), fits


# ---- model runs ----

RECORD_HEAD = re.compile(r"^# record (\d+) cycles (\d+) log_block (\d+) calibrated on (\w+)\s*$")
ENGINE_HEAD = re.compile(r"^# engine eta1 (\d+) eta3 (-?\d+) cal_done ([01]) after (\d+) conversions\s*$")


class Record:
    """Decisions of a recorded sine and the engine's coefficients at the start of the record."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise sim.SimError(f"{path}: no record")
        lines = path.read_text().splitlines()
        heads = [RECORD_HEAD.match(ln) for ln in lines[:1]] + [ENGINE_HEAD.match(ln) for ln in lines[1:2]]
        if len(lines) < 2 or not all(heads):
            raise sim.SimError(f"{path}: the first two lines are not the record's and engine's heads")
        self.count, self.cycles, self.log_block = (int(heads[0].group(i)) for i in (1, 2, 3))
        self.shape = heads[0].group(4)
        self.e1, self.e3, done, self.took = (int(heads[1].group(i)) for i in (1, 2, 3, 4))
        self.done = bool(done)
        rows = []
        for n, line in enumerate(lines[2:], start=3):
            words = line.split()
            if len(words) != 15 or words[0] not in ("0", "1") or any(
                    w not in ("-1", "0", "1") for w in words[1:]):
                raise sim.SimError(f"{path}:{n}: not 'sh d1 .. d14': {line[:60]!r}")
            rows.append([int(w) for w in words])
        if len(rows) != self.count:
            raise sim.SimError(f"{path}: {len(rows)} conversions, the head says {self.count}")
        rows = np.array(rows, dtype=np.int64)
        if rows[:, 0].any():
            raise sim.SimError(f"{path}: a conversion of the record has D1 shifted")
        self.d = rows[:, 1:]

    def codes(self, e1=None, e3=None):
        """Codes as the engine emits them: rebuilt with its coefficients (or others given) once
        calibrated, radix 2 before."""
        if e1 is None and not self.done:
            return self.radix2()
        coef = estimator.Coefficients.derive(self.e1 if e1 is None else e1,
                                             self.e3 if e3 is None else e3)
        return estimator.to_code(estimator.rebuild(self.d, coef))

    def radix2(self):
        return estimator.radix2_code(self.d)

    def coefficients(self):
        """(E1, E3) that the engine applies at the end of the calibration."""
        if self.done:
            return self.e1, self.e3
        return estimator.DEFAULTS.e1, 0


def build_tb(folder, log_block):
    return logic.build("verilator", "puck_sndr_tb", SNDR_TB, Path(folder) / f"verilator{log_block}",
                       {"LOG_BLOCK": log_block})


def run_tb(run_cmd, params, shape, path, log):
    """One calibration and record; returns the Record."""
    args = dict(params=params, shape=shape, out=path, record=RECORD, cycles=RECORD_CYCLES)
    code, text = logic.simulate(run_cmd, args, log, timeout_s=600)
    if code != 0 or "done" not in text.split():
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise sim.SimError(f"the model run ({shape}) failed with exit {code}: {tail} (log {log})")
    return Record(path)


def figures(sine, noise, final):
    """The bench's figures from the three records, as (name, value) in print order."""
    out = []
    sndr_sine = spectrum.sndr_db(sine.codes(), RECORD_CYCLES)
    sndr_noise = spectrum.sndr_db(noise.codes(), RECORD_CYCLES)
    radix2 = spectrum.sndr_db(sine.radix2(), RECORD_CYCLES)
    held_final = spectrum.sndr_db(sine.codes(*final.coefficients()), RECORD_CYCLES)
    e1, e3 = estimator.eta(sine.e1, sine.e3)
    out += [("sndr_db", sndr_sine), ("sndr_db", sndr_noise),
            ("sndr_gain_db", sndr_sine - radix2),
            ("settle_db", abs(sndr_sine - held_final)),
            ("sfdr_db", spectrum.sfdr_db(sine.codes(), RECORD_CYCLES)),
            ("sndr_radix2_db", radix2),
            ("sndr_final_db", held_final),
            ("eta1", e1), ("eta3", e3),
            ("cal_done", int(sine.done and noise.done and final.done))]
    return out


def model_runs(folder, params):
    """Builds the testbench at both schedules and runs the three calibrations."""
    # one build at a time: each already compiles on two jobs
    builds = [build_tb(folder, CAL_BLOCK), build_tb(folder, FINAL_BLOCK)]

    def job(key, run_cmd, shape):
        return lambda stop: run_tb(run_cmd, params, shape, folder / f"{key}.txt",
                                   folder / f"{key}.log")

    sine, noise = sim.run_together([job("sine17", builds[0], "sine"),
                                    job("noise17", builds[0], "noise")])
    final, = sim.run_together([job("sine19", builds[1], "sine")])
    for key, rec in (("sine", sine), ("noise", noise), ("final", final)):
        e1, e3 = estimator.eta(rec.e1, rec.e3)
        say(f"{key}: calibrated on {rec.shape} in {rec.took} conversions (2^{rec.log_block + 5} "
            f"scheduled): eta1 {e1:.6f} eta3 {e3:.6f}")
    return sine, noise, final


def main():
    name, _ = sim.corner()
    folder = Path(sim.env("SIGNOFF_DIR"))
    rows, fits = block_runs()
    params = write_parameters(folder / f"model_{name}.txt", name, rows)
    say(f"parameters in {params}")
    for key, value in figures(*model_runs(folder, params)):
        print(f"{key} = {value:.6g}")
    print(f"fit_rms_mv = {fits['A']['rms_all'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main("model", main)
