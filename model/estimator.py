"""Fixed-point start-up estimator of the stage's inverse cubic model."""
from dataclasses import dataclass, field

import numpy as np

# Fixed-point formats
HALF_REF = 1 << 16          # Vref/2 = 0.25 V in units of 2^-18 V
E1_ONE = 1 << 16            # eta1 = E1 / 2^16
E3_SHIFT = 19               # eta3 = E3 / 2^19
N_DECISIONS = 14

# The amplifier only compresses (beta3 <= 0, so eta3 >= 0). The largest compression of the
# design is beta3 = -0.049 (ss); with 20 % margin and the smallest beta1 (1.87, ff) the bound
# is 0.06 / 1.87^4 = 0.0049, which E3_MAX rounds down to 0.00488.
E3_MAX = 2560

# Cubic term on R1: a 7-bit R1 (units of 2^-7 V) and a table of its cube
NARROW = 6                  # R1 weights in units of 2^-12 V
R_MAX = 63
CUBE_SHIFT = 9              # cube table in units of 2^-12 V^3
TERM_SHIFT = 13             # E3 * cube to units of 2^-18 V
QUOTIENT_MAX = (1 << 16) - 1
COUNT_MAX = (1 << 16) - 1

# Decision points in x (units of 2^-18 V): normal +-Vref/4, shifted -Vref/8 and +3Vref/8
NOMINAL = {False: (-(1 << 15), 1 << 15), True: (-(1 << 14), 3 << 14)}

# Phases: (shifted, blocks, half window, log2 reference width). Each is followed by a compute
# stage. The first phase places the windows on the decision points; the other normal phases
# also move eta1 toward continuity of the code at the two points, and the shifted phase moves
# eta3 by the cubic term that the shifted points show, within bounds.
PHASES = (
    (False, 1, 1 << 13, 13),
    (False, 2, 1 << 11, 13),
    (False, 3, 1 << 10, 12),
    (True, 2, 1 << 11, 13),
    (False, 24, 1 << 9, 12),
)
COMPUTE = 64                # conversions of each compute stage


def clip(v, lo, hi):
    return max(lo, min(hi, v))


def divide(n, d):
    """Unsigned quotient n // d, saturated to 16 bits (the restoring divider)."""
    if n < 0 or d <= 0:
        raise ValueError("divider takes a non-negative dividend and a positive divisor")
    return min(n // d, QUOTIENT_MAX)


def update_eta1(e1, m_sum):
    """E1 after a normal phase. The two points' overlap sum rises about 2.7 units per unit
    of E1, so E1 moves against it by 3/8 of the sum (a half less an eighth)."""
    return e1 - (m_sum >> 1) + (m_sum >> 3)


def update_eta3(e3, m_sum):
    """E3 after the shifted phase, moved against the shifted points' overlap sum by 64 units
    per unit and held to its bounds.

    The sum rises about 0.045 units per unit of E3 but 4.9 per unit of E1 error left by the
    normal phases, so at 2^17 conversions the step mostly follows that error and the count
    noise. The bounds keep eta3 physical, and the last normal phase refits eta1 for the eta3
    in use.
    """
    return clip(e3 - (m_sum << 6), 0, E3_MAX)


# ---- coefficients in use ----

@dataclass
class Coefficients:
    e1: int
    e3: int
    weights: list = field(default_factory=list)   # u2 .. u15: Vref/2 eta1^(k-2)

    @classmethod
    def derive(cls, e1, e3):
        weights = [HALF_REF]
        for _ in range(N_DECISIONS - 1):
            weights.append((weights[-1] * e1 + (1 << 15)) >> 16)
        return cls(e1, e3, weights)


DEFAULTS = Coefficients.derive(E1_ONE // 2, 0)

# The estimate starts from the design's eta1 (17/32), not from radix 2: at radix 2 the back
# end's own missing codes, several mV wide, fall inside the first phase's wide windows.
START = Coefficients.derive(34816, 0)


# ---- stream ----

@dataclass
class Stream:
    d: np.ndarray        # decisions D1..D14 of each conversion, -1 / 0 / +1
    sh: np.ndarray       # D1 was shifted
    bad: np.ndarray      # an impossible decision (dh high, dl low) occurred

    def __len__(self):
        return len(self.sh)


def parse_stream(text, name="stream"):
    """Conversions of a stream: one line 'dh dl first sh' per falling clk edge."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "# stream v1":
        raise ValueError(f"{name}: first line is not '# stream v1'")
    edges = []
    for number, line in enumerate(lines[1:], start=2):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or any(f not in ("0", "1") for f in fields):
            raise ValueError(f"{name}:{number}: not 'dh dl first sh' as 0/1: {line!r}")
        edges.append([int(f) for f in fields])
    if not edges:
        raise ValueError(f"{name}: no edges")
    edges = np.array(edges, dtype=np.int8)
    starts = np.flatnonzero(edges[:, 2])
    if starts.size == 0:
        raise ValueError(f"{name}: no conversion (first never high)")
    if starts[-1] + N_DECISIONS > len(edges):
        raise ValueError(f"{name}: the stream ends inside a conversion")
    if np.any(np.diff(starts) < N_DECISIONS):
        raise ValueError(f"{name}: 'first' inside a conversion")
    frame = starts[:, None] + np.arange(N_DECISIONS)
    dh, dl = edges[frame, 0], edges[frame, 1]
    d = np.where(dh == 1, 1, np.where(dl == 0, -1, 0)).astype(np.int8)
    bad = np.any((dh == 1) & (dl == 0), axis=1)
    return Stream(d, edges[starts, 3].astype(bool), bad)


def read_stream(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise ValueError(f"{path}: {err}") from err
    return parse_stream(text, str(path))


def write_stream(path, stream, header=()):
    """One line per falling edge; D14 of one conversion is followed by D1 of the next."""
    dh = (stream.d == 1).astype(int)
    dl = (stream.d >= 0).astype(int)
    with open(path, "w") as f:
        f.write("# stream v1\n")
        for line in header:
            f.write(f"# {line}\n")
        for n in range(len(stream)):
            for i in range(N_DECISIONS):
                f.write(f"{dh[n, i]} {dl[n, i]} {int(i == 0)} {int(stream.sh[n]) if i == 0 else 0}\n")


# ---- code rebuild (the host datapath) ----

CUBES = np.array([(r ** 3) >> CUBE_SHIFT for r in range(R_MAX + 1)], dtype=np.int64)


def rebuild(d, coef):
    """Input code x of each conversion in units of 2^-18 V.

    The linear part is the signed sum of the decisions' weights. The cubic term is applied on
    R1 alone, from a 7-bit copy of its linear sum; R2's term is below 0.1 LSB.
    """
    d = np.asarray(d, dtype=np.int64)
    u = np.array(coef.weights, dtype=np.int64)
    x = d @ u
    r1 = d[:, 1:] @ (u[:13] >> NARROW)
    r = np.clip((r1 + 16) >> 5, -R_MAX, R_MAX)
    term = (coef.e3 * CUBES[np.abs(r)]) >> TERM_SHIFT
    return x + np.sign(r) * term


def to_code(x):
    return np.clip(((x + 128) >> 8) + 512, 0, 1023)


def radix2_code(d):
    """Code with the fixed defaults: eta1 = 1/2, eta3 = 0."""
    d = np.asarray(d, dtype=np.int64)
    acc = d @ (1 << np.arange(N_DECISIONS - 1, -1, -1, dtype=np.int64))
    return np.clip(((acc + 16) >> 5) + 512, 0, 1023)


# ---- decision points ----

def point_of(x, d1, shifted):
    """0 for the lower decision point, 1 for the upper one."""
    middle = 1 << 14 if shifted else 0
    return np.where(d1 == 1, 1, np.where(d1 == -1, 0, (x >= middle).astype(int)))


@dataclass
class Window:
    """Counts at one decision point, in x around the centre p.

    below: conversions of the lower side (the decision below the point) at or above p - half;
    above: conversions of the upper side below p + half; reference: both sides in the bins of
    width 2^log_width beyond those limits, which give the density.
    """
    below: int = 0
    above: int = 0
    reference: int = 0

    def count(self, delta, upper, half, width):
        lower_side = ~upper
        below = lower_side & (delta >= -half)
        above = upper & (delta < half)
        reference = (lower_side & (delta < -half) & (delta >= -half - width)) | \
                    (upper & (delta >= half) & (delta < half + width))
        self.below = min(COUNT_MAX, self.below + int(below.sum()))
        self.above = min(COUNT_MAX, self.above + int(above.sum()))
        self.reference = min(COUNT_MAX, self.reference + int(reference.sum()))

    def edges(self, half, log_width):
        """(overlap m, centre shift): the lower side's 50 % point minus the upper side's, and
        the shift of their midpoint from p. For a symmetric blur a side's counts beyond a
        limit equal its density times the distance from the limit to its 50 % point; each
        distance is held to the window (2 half)."""
        top = min(divide(self.below << (log_width + 1), self.reference), 2 * half)
        bottom = min(divide(self.above << (log_width + 1), self.reference), 2 * half)
        return top + bottom - 2 * half, (top >> 1) - (bottom >> 1)


# ---- the estimator ----

@dataclass
class Result:
    eta1: int
    eta3: int
    cal_done: bool
    codes: np.ndarray                 # emitted codes, in order
    code_index: np.ndarray            # the conversion of each code
    log: list                         # (conversion, event) of each phase and load


# The distances are held to their windows, so eta1 moves by at most 3/8 x 4 x (2048 + 1024 +
# 512) = 5376 units from 17/32 (0.45 to 0.61) and a centre by at most 8192 + 2048 + 1024 +
# 512 = 11776 units; neither needs a range check.


class Schedule:
    """Phases in counted conversions; the engine's sequencing without its counts."""

    def __init__(self, log_block=12):
        self.block = 1 << log_block
        self.nmin = 1 << (log_block - 7) if log_block >= 7 else 1
        self.start(0)

    def start(self, phase):
        self.phase, self.kind = phase, "measure"
        self.left = PHASES[phase][1] * self.block

    @property
    def shifted(self):
        return PHASES[self.phase][0]

    @property
    def sh_req(self):
        if self.kind == "done":
            return False
        if self.kind == "compute" and self.phase + 1 < len(PHASES):
            return PHASES[self.phase + 1][0]
        return self.shifted

    def accepts(self, sh, bad):
        return self.kind == "measure" and not bad and bool(sh) == self.shifted

    def advance(self, repeat=False):
        """Next stage once 'left' reaches zero; a phase with a reference count below its
        minimum is repeated."""
        if self.kind == "measure":
            self.kind, self.left = "compute", COMPUTE
        elif repeat:
            self.start(self.phase)
        elif self.phase + 1 < len(PHASES):
            self.start(self.phase + 1)
        else:
            self.kind, self.left = "done", 0


def sh_schedule(n, log_block=12):
    """D1 shift of n conversions when every count passes: conversion n follows sh_req after
    the engine has finished conversion n - 2."""
    sched = Schedule(log_block)
    requests = [False, False]
    sh = np.zeros(n, dtype=bool)
    for i in range(n):
        sh[i] = requests[i]
        if sched.kind != "done":
            if sched.kind == "compute" or sched.accepts(sh[i], False):
                sched.left -= 1
            if sched.left == 0:
                sched.advance()
        requests.append(sched.sh_req)
    return sh


def run(stream, log_block=12):
    """Replay a stream through the estimator; returns what the engine shows at its end."""
    sched = Schedule(log_block)
    working, loaded = START, False
    offsets = [0, 0]
    windows = [Window(), Window()]
    e1, e3, repeat = START.e1, START.e3, False
    log = []
    code_from_x = np.zeros(len(stream), dtype=bool)
    x_coef = None

    n = len(stream)
    i = 0
    while i < n and sched.kind != "done":
        # conversions of this stage: up to 'left' counted ones
        if sched.kind == "compute":
            counted = np.ones(n - i, dtype=bool)
        else:
            counted = ~stream.bad[i:] & (stream.sh[i:] == sched.shifted)
        total = np.cumsum(counted)
        reach = np.searchsorted(total, sched.left)
        end = n if reach >= total.size else i + reach + 1
        use = counted[: end - i]
        sched.left -= int(use.sum())

        if sched.kind == "measure":
            shifted, _, half, log_width = PHASES[sched.phase]
            d = stream.d[i:end][use]
            x = rebuild(d, working)
            point = point_of(x, d[:, 0], shifted)
            for k in (0, 1):
                mine = point == k
                centre = NOMINAL[shifted][k] + offsets[k]
                upper = d[mine, 0] == (0 if k == 0 else 1)
                windows[k].count(x[mine] - centre, upper, half, 1 << log_width)
        i = end
        if sched.left:
            break

        phase = sched.phase
        if sched.kind == "measure":
            shifted, _, half, log_width = PHASES[phase]
            e1, e3 = working.e1, working.e3
            repeat = min(w.reference for w in windows) < sched.nmin
            if repeat:
                log.append((i - 1, f"phase {phase}: count below minimum, phase repeats"))
            else:
                found = [w.edges(half, log_width) for w in windows]
                m_sum = found[0][0] + found[1][0]
                if shifted:
                    e3 = update_eta3(working.e3, m_sum)
                else:
                    if phase:
                        e1 = update_eta1(working.e1, m_sum)
                    for k in (0, 1):
                        offsets[k] += found[k][1]
                log.append((i - 1, f"phase {phase}: overlap {found[0][0]} {found[1][0]}, "
                                   f"E1 = {e1}, E3 = {e3}"))
            windows = [Window(), Window()]
            sched.advance()
        else:
            # the compute stage ends with the new coefficients in use
            working = Coefficients.derive(e1, e3)
            sched.advance(repeat)
            if sched.kind == "done":
                loaded = True
                code_from_x[i:] = True
                x_coef = working
                log.append((i - 1, f"coefficients E1 = {working.e1}, E3 = {working.e3} loaded"))

    good = ~stream.bad
    codes = radix2_code(stream.d)
    if x_coef is not None and code_from_x.any():
        codes[code_from_x] = to_code(rebuild(stream.d[code_from_x], x_coef))
    return Result(eta1=working.e1 if loaded else DEFAULTS.e1,
                  eta3=working.e3 if loaded else 0,
                  cal_done=loaded, codes=codes[good], code_index=np.flatnonzero(good), log=log)


def eta(e1, e3):
    """Coefficients in real units from the fixed-point ports."""
    return e1 / E1_ONE, e3 / (1 << E3_SHIFT)
