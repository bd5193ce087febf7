"""memory bench: the previous charge left in a capacitor set's next sample."""
import numpy as np

from benches import sim, sweep

T = sim.T_CLK
VREF = 0.5
WARMUP_GROUPS = 4            # bias and common mode settle within 12 cycles of the supply ramp
PREVIOUS = 0.44              # V, the previous conversion's input, taken with either sign
LEVEL = 0.1                  # V, the measured conversion's input
STAGE_GAIN = 1.88            # only to plan the bench's decisions
READ_BEFORE = 1e-9           # s, before an edge or the reset's release


def decide(x):
    return 1 if x > VREF / 4 else (-1 if x < -VREF / 4 else 0)


def plan(previous):
    """Cycles (ph, first, k, vin) from the first rising edge, and the index of the measured
    conversion's cycle 0.

    The previous conversion is cut to its cycles 0 and 1: set A then holds the residue and DAC
    charge of an odd cycle and set B the sample of that residue, as after cycle 13.
    """
    cycles = []
    for _ in range(WARMUP_GROUPS):
        cycles += [(0, 1, 0, 0.0), (1, 0, 0, 0.0), (0, 0, 0, 0.0)]
    cycles += [(0, 1, 0, previous), (1, 0, decide(previous), previous)]
    start = len(cycles)
    residue, ks = LEVEL, []
    for _ in range(3):
        ks.append(decide(residue))
        residue = STAGE_GAIN * (residue - ks[-1] * VREF / 2)
    cycles += [(0, 1, 0, LEVEL), (1, 0, ks[0], LEVEL), (0, 0, ks[1], LEVEL), (1, 0, ks[2], LEVEL)]
    return cycles, start


def stimuli(cycles, vdd):
    """Sources for ph, in_sel, the decisions and the input; the first rising edge is at T."""
    sched = [(0, 0, 0, 0.0)] + cycles
    ph = [c[0] for c in sched]
    first = [c[1] for c in sched]
    in_sel_pts = sim.digital(first[1:] + [0], vdd, t0=0.5 * T, start=0)
    dh = [1 if c[2] == 1 else 0 for c in sched]
    dl = [0 if c[2] == -1 else 1 for c in sched]
    vinp, vinn = [(0.0, 0.0), (sim.RAMP, 0.55)], [(0.0, 0.0), (sim.RAMP, 0.55)]
    for c in range(1, len(sched)):
        if sched[c][1]:
            t = max((c - 0.5) * T, 2 * sim.RAMP)
            vin = sched[c][3]
            vinp += sim.edge(t, vinp[-1][1], 0.55 + vin / 2)
            vinn += sim.edge(t, vinn[-1][1], 0.55 - vin / 2)
    lines = sweep.mdac_sources(ph, in_sel_pts, dh, dl, vinp, vinn, vdd)
    return sim.source_text(lines)


def crossing(time, values, level, after, rising):
    """First time after `after` at which values cross level in the given direction."""
    i0 = max(int(np.searchsorted(time, after)) - 1, 0)
    t, v = time[i0:], values[i0:] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    times = t[hits] + (t[hits + 1] - t[hits]) * (-v[hits]) / (v[hits + 1] - v[hits])
    times = times[times >= after]
    if not times.size:
        raise sim.SimError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} "
                           f"after {after * 1e9:.1f} ns")
    return float(times[0])


def readings(wave, start, vdd):
    """Held voltages and summing-node figures of one run around the measured conversion.

    A set's new sample is read as its top plates open (t falls through 10 % of vdd), while every
    plate is still on its driver. Both previous states are read 1 ns before the measured
    conversion's first edge, while A still amplifies and B still samples the last residue. Once
    a set floats, the other set's clear moves its plates through the layout's coupling without
    moving its charge, so a later reading of the plate voltages would be wrong. The summing
    nodes are read 1 ns before `rst` starts to fall (90 % of vdd): the end of the clear and the
    reset switches' release kick them through the layout's coupling just before and as `rst`
    falls, which is an offset of the set and not the reset's decay. In cycle 1 the gap is the
    end of the reset held through cycle 0, so it starts at the edge.
    """
    time = wave["time"]

    def value(name, t):
        return float(sim.at((time, wave[name]), t)[0])

    def edge(c):
        return (start + 1 + c) * T

    gaps, ends = {}, {}
    for c in (1, 2, 3):
        down = crossing(time, wave["rst"], vdd / 2, edge(c), rising=False)
        if down > edge(c) + T / 2:
            raise sim.SimError(f"rst stayed high through cycle {c}")
        up = edge(c) if value("rst", edge(c)) > vdd / 2 else \
            crossing(time, wave["rst"], vdd / 2, edge(c), rising=True)
        if c > 1 and up == edge(c):
            raise sim.SimError(f"rst was high at the start of cycle {c}")
        gaps[c] = (up, down)
        ends[c] = crossing(time, wave["rst"], 0.9 * vdd, max(up, down - T / 8),
                           rising=False) - READ_BEFORE
    peaks = {}
    for c in (2, 3):
        inside = (time >= gaps[c][0]) & (time <= ends[c])
        k = int(np.argmax(np.abs(wave["sumd"][inside])))
        peaks[c] = (float(time[inside][k]), float(wave["sumd"][inside][k]))
    sample_a = crossing(time, wave["ta"], 0.1 * vdd, edge(1) - T / 8, rising=False)
    sample_b = crossing(time, wave["tb"], 0.1 * vdd, edge(2) - T / 8, rising=False)
    return {
        "a_previous": value("heldA", edge(0) - READ_BEFORE),
        "a_vin": value("heldA", sample_a),
        "b_previous": value("heldB", edge(0) - READ_BEFORE),
        "b_r1": value("heldB", sample_b),
        "sum_peak": [peaks[c] for c in (2, 3)],
        "sum_end": [(ends[c], value("sumd", ends[c])) for c in (1, 2, 3)],
        "gap_ns": [1e9 * (gaps[c][1] - gaps[c][0]) for c in (2, 3)],
    }


def figures(minus, plus, k1):
    """Memory figures from the runs whose previous conversions were -PREVIOUS and +PREVIOUS.

    R1 carries the vin sample's own difference amplified by the stage; that part is taken off
    with the stage gain each run shows, so that r1_memory is set B's alone.
    """
    d_a_prev = plus["a_previous"] - minus["a_previous"]
    d_b_prev = plus["b_previous"] - minus["b_previous"]
    if min(abs(d_a_prev), abs(d_b_prev)) < 0.1:
        raise ValueError(f"the previous states differ by only {d_a_prev:.3f} V (A) and "
                         f"{d_b_prev:.3f} V (B)")
    d_vin = plus["a_vin"] - minus["a_vin"]
    gain = np.mean([r["b_r1"] / (r["a_vin"] - k1 * VREF / 2) for r in (minus, plus)])
    d_r1 = plus["b_r1"] - minus["b_r1"]
    # The outputs' short kicks the summing nodes at the gap's start, so the decay is timed from
    # the largest value in the gap to its end.
    taus = []
    for r in (minus, plus):
        for (t_peak, v_peak), (t_end, v_end), gap in zip(r["sum_peak"], r["sum_end"][1:],
                                                         r["gap_ns"]):
            if abs(v_end) >= abs(v_peak):
                raise ValueError(f"the summing node does not decay in the gap "
                                 f"({1e3 * v_peak:.3f} mV to {1e3 * v_end:.3f} mV)")
            taus.append((1e9 * (t_end - t_peak) / np.log(abs(v_peak / v_end)), gap))
    # what the summing nodes carry into cycle 2 beyond cycle 1, per volt of R1
    step = max(abs(r["sum_end"][1][1] - r["sum_end"][0][1]) / abs(r["b_r1"])
               for r in (minus, plus))
    return {
        "vin_memory": abs(d_vin / d_a_prev),
        "r1_memory": abs((d_r1 - gain * d_vin) / d_b_prev),
        "r1_raw_memory": abs(d_r1 / d_b_prev),
        "stage_gain": gain,
        "previous_a_v": d_a_prev,
        "previous_b_v": d_b_prev,
        "sum_tau_ns": max(t for t, _ in taus),
        "sum_tau_gap": max(t / g for t, g in taus),
        "sum_step": step,
        "gap_ns": min(min(r["gap_ns"]) for r in (minus, plus)),
    }


def run_one(previous, folder, template, stop):
    name, vdd = sim.corner()
    cycles, start = plan(previous)
    out = sim.Path(sim.env("SIGNOFF_DIR")) / folder
    out.mkdir(exist_ok=True)
    (out / "stimuli.spice").write_text(stimuli(cycles, vdd))
    tstop = (start + 4.5) * T
    deck = sim.write_deck(template, f"{folder}/memory.sp", {"TSTOP": f"{tstop:.6e}"})
    sim.run(deck, stop=stop)
    wave = sim.read_wrdata(deck.parent / "memory.dat",
                           ["outd", "sumd", "rst", "ta", "tb", "heldA", "heldB"])
    return readings(wave, start, vdd)


def main(template="memory.sp"):
    minus, plus = sim.run_together([
        lambda stop: run_one(-PREVIOUS, "minus", template, stop),
        lambda stop: run_one(PREVIOUS, "plus", template, stop),
    ])
    cycles, start = plan(PREVIOUS)
    k1 = cycles[start + 1][2]
    for key, value in figures(minus, plus, k1).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sim.bench_main("memory", main)
