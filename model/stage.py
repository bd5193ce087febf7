"""The 1.5-bit flip-around MDAC stage: equations, fits and code rebuild."""
import numpy as np

VREF = 0.5            # V, refp - refn
LSB = 1.0 / 1024      # V: 1 V peak-to-peak differential over 10 bits
NCODE = 1024
N_DECISIONS = 14      # D1 .. D14: one sampling cycle and 13 residue cycles


def mdac_residue(vin, k, cs=1.0, cf=1.0, a0=np.inf, cp=0.0, vref=VREF):
    """Residue of the flip-around stage with finite amplifier gain a0 and summing-node load cp."""
    beta = cf / (cs + cf + cp)
    loop = 1.0 / (1.0 + 1.0 / (a0 * beta))
    return ((cs + cf) * vin - cs * k * vref) / cf * loop


def stage_residue(vin, k, beta1, beta3=0.0, eps=0.0, c=0.0, vref=VREF, zero=0.0):
    """Residue of a measured stage: beta1 x + beta3 x^3 + eps k Vref/2 + c + zero (1 - |k|),
    x = Vin - k Vref/2; zero is the extra offset with the DAC at its middle level (k = 0)."""
    x = vin - k * vref / 2
    return beta1 * x + beta3 * x ** 3 + eps * k * vref / 2 + c + zero * (1 - abs(k))


def thresholds(shifted, vref=VREF):
    """(high, low) decision points: +-Vref/4, or +3Vref/8 and -Vref/8 when D1 is shifted."""
    return (3 * vref / 8, -vref / 8) if shifted else (vref / 4, -vref / 4)


def decide(v, shifted=False, off_h=0.0, off_l=0.0, vref=VREF):
    """1.5-bit decision: +1 above the high point, -1 below the low point, else 0."""
    th, tl = thresholds(shifted, vref)
    if v > th + off_h:
        return 1
    if v < tl + off_l:
        return -1
    return 0


def convert(vin, stages, shifted=False, off_h=0.0, off_l=0.0, vref=VREF):
    """Decisions D1..D14 and residues R1..R13 of one conversion.

    stages: a callable (v, k, cycle) -> residue, where cycle 1..13 is the residue cycle (so a model
    can give set A the odd cycles and set B the even ones). Only D1 may be shifted.
    """
    d, res, v = [], [], vin
    for cycle in range(1, N_DECISIONS + 1):
        k = decide(v, shifted and cycle == 1, off_h, off_l, vref)
        d.append(k)
        if cycle < N_DECISIONS:
            v = stages(v, k, cycle)
            res.append(v)
    return d, res


def rebuild(decisions, eta1, eta3=0.0, vref=VREF):
    """Input estimate from D1..Dn by the inverse model, last decision first."""
    if len(decisions) == 0:
        raise ValueError("no decisions to rebuild")
    v = 0.0
    for k in reversed(list(decisions)):
        if k not in (-1, 0, 1):
            raise ValueError(f"decision {k!r} is not -1, 0 or +1")
        v = k * vref / 2 + eta1 * v + eta3 * v ** 3
    return v


def to_code(v):
    """10-bit offset-binary code of a differential voltage: 512 at 0 V."""
    return int(np.clip(np.round(v / LSB) + NCODE // 2, 0, NCODE - 1))


def ideal_code(vin):
    return to_code(vin)


def fit_stage(x, k, vres, vref=VREF):
    """Least-squares fit of vres = beta1 x + beta3 x^3 + eps k Vref/2 + c over all points.

    x, k, vres: equal-length sequences (k in -1, 0, +1; at least two distinct k for eps).
    Returns dict(beta1, beta3, eps, c, rms) with rms the fit residual in volts: fit_sets for one set.
    """
    x, k, vres = (np.asarray(a, dtype=float) for a in (x, k, vres))
    if not (x.shape == k.shape == vres.shape) or x.ndim != 1:
        raise ValueError("x, k and vres must be equal-length vectors")
    if len(set(k.tolist())) < 2:
        raise ValueError("eps needs sweeps at two or more DAC levels")
    return fit_sets(list(zip(["S"] * x.size, x, k, vres)), vref)["S"]


def fit_sets(points, vref=VREF):
    """Joint least-squares fit of both capacitor sets in the stage model:

        vres = beta1_s x + beta3 x^3 + eps k Vref/2 + c_s

    with beta1 and c per set s and beta3, eps shared (one amplifier, one DAC ratio). A set swept
    over a few x only (set B sees the residues set A gives it) still gets its own gain, because
    the shared terms are pinned by the other set.
    points: (set, x, k, vres) tuples. Returns {set: dict(beta1, beta3, eps, c, rms)}.
    """
    sets = sorted({p[0] for p in points})
    if len(points) < 2 * len(sets) + 2 + len(sets):
        raise ValueError(f"{len(points)} points are too few for the joint fit")
    x = np.array([p[1] for p in points], dtype=float)
    k = np.array([p[2] for p in points], dtype=float)
    y = np.array([p[3] for p in points], dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite sample in the sweep")
    cols = [np.array([p[1] if p[0] == s else 0.0 for p in points]) for s in sets]
    cols += [x ** 3, k * vref / 2]
    cols += [np.array([1.0 if p[0] == s else 0.0 for p in points]) for s in sets]
    a = np.column_stack(cols)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError("the sweep does not determine every term of the joint fit")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = a @ coef - y
    n = len(sets)
    out = {}
    for i, s in enumerate(sets):
        mask = np.array([p[0] == s for p in points])
        out[s] = dict(beta1=coef[i], beta3=coef[n], eps=coef[n + 1], c=coef[n + 2 + i],
                      rms=float(np.sqrt(np.mean(resid[mask] ** 2))))
    return out


def inverse(beta1, beta3):
    """Inverse cubic coefficients: x = eta1 y + eta3 y^3 inverts y = beta1 x + beta3 x^3 to third order."""
    if beta1 == 0:
        raise ValueError("beta1 is zero")
    eta1 = 1.0 / beta1
    return eta1, -beta3 * eta1 ** 4


def worst(values):
    """Largest absolute value of a non-empty list of finite numbers."""
    vals = [float(v) for v in values]
    if not vals:
        raise ValueError("no values")
    if not all(np.isfinite(vals)):
        raise ValueError("non-finite value")
    return max(abs(v) for v in vals)


def fit_sweep(rows, vref=VREF):
    """Least-squares fit of the model's stage over a sweep's amplifications:

        vres = beta1_s x + beta3 x^3 + eps k Vref/2 + c_s + z_s (1 - |k|) + mu prior     (cycles 2..)
        vres = (beta1_A + d1)(x + mu_in prior) + beta3 x^3 + eps k Vref/2 + c_A + z_A (1 - |k|)
               + o1                                                                 (cycle 1)

    with x = v - k Vref/2, the set s amplifying (A in odd cycles), z_s the set's extra offset with
    its DAC at the middle level, and prior the charge that set held (puck_adc.sv's bookkeeping,
    benches/sweep.py). The products in cycle 1 are taken to first order: its prior column's
    coefficient is (beta1_A + d1) mu_in.
    rows: (set, x, k, vres, cycle, prior) tuples. Returns {set: dict} with beta1, beta3, eps, c
    and rms (that set's residual, V) as fit_sets gives them, and zero (z_s, V), mu, mu_in,
    cycle1_gain (d1 / beta1_A, relative), cycle1_offset (o1, V), points and rms_all (every
    point, V).
    """
    rows = [tuple(r) for r in rows]
    if any(len(r) != 6 for r in rows):
        raise ValueError("a sweep row is not (set, x, k, vres, cycle, prior)")
    if {r[0] for r in rows} != {"A", "B"}:
        raise ValueError("the sweep must hold both capacitor sets")
    x, k, y, cycle, prior = (np.array([r[i] for r in rows], dtype=float) for i in (1, 2, 3, 4, 5))
    if not all(np.all(np.isfinite(a)) for a in (x, k, y, prior)):
        raise ValueError("non-finite value in the sweep")
    is_a = np.array([r[0] == "A" for r in rows])
    if np.any(is_a != (cycle % 2 == 1)):
        raise ValueError("set A amplifies in the odd cycles and set B in the even ones")
    one = cycle == 1
    later = ~one
    cols = [np.where(is_a, x, 0.0), np.where(~is_a, x, 0.0), x ** 3, k * vref / 2,
            is_a * 1.0, (~is_a) * 1.0, np.where(later, prior, 0.0), np.where(one, prior, 0.0),
            np.where(one, x, 0.0), one * 1.0,
            np.where(is_a, 1 - np.abs(k), 0.0), np.where(~is_a, 1 - np.abs(k), 0.0)]
    a = np.column_stack(cols)
    if len(rows) <= a.shape[1] or np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError(f"{len(rows)} points do not determine every term of the sweep fit")
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = a @ coef - y
    b1a, b1b, b3, eps, ca, cb, mu, m_in, d1, o1, za, zb = coef
    shared = dict(beta3=b3, eps=eps, mu=mu, mu_in=m_in / (b1a + d1), cycle1_gain=d1 / b1a,
                  cycle1_offset=o1, points=len(rows), rms_all=float(np.sqrt(np.mean(resid ** 2))))
    return {s: dict(shared, beta1=b1, c=c, zero=z, rms=float(np.sqrt(np.mean(resid[m] ** 2))))
            for s, b1, c, z, m in (("A", b1a, ca, za, is_a), ("B", b1b, cb, zb, ~is_a))}


def fit_lag(phase, held, peak, omega):
    """Signal-dependent lag of a sampled sine, held = g vin(t - tau(vin)) + c to first order in
    tau, with tau = lag0 + lag1 v + lag2 v^2:

        held = g v - g (lag0 + lag1 v + lag2 v^2) v' + c,   v = peak sin(phase), v' = peak omega cos(phase)

    phase: each sample's nominal phase (rad); held: the sampled values. Returns dict(lag0, lag1,
    lag2, gain, offset, rms) in s, s/V, s/V^2, 1, V, V.
    """
    phase, held = np.asarray(phase, dtype=float), np.asarray(held, dtype=float)
    if phase.shape != held.shape or phase.ndim != 1:
        raise ValueError("phase and held must be equal-length vectors")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(held))):
        raise ValueError("non-finite sample")
    if not (peak > 0 and omega > 0):
        raise ValueError("peak and omega must be positive")
    v = peak * np.sin(phase)
    slope = peak * omega * np.cos(phase)
    a = np.column_stack([v, slope, v * slope, v * v * slope, np.ones_like(v)])
    if len(v) <= a.shape[1] or np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError(f"{len(v)} samples do not determine the lag fit")
    coef, *_ = np.linalg.lstsq(a, held, rcond=None)
    g, t0, t1, t2, c = coef
    resid = a @ coef - held
    return dict(lag0=-t0 / g, lag1=-t1 / g, lag2=-t2 / g, gain=g, offset=c,
                rms=float(np.sqrt(np.mean(resid ** 2))))


def sweep_residue(fits, row, vref=VREF):
    """The residue that fit_sweep's model gives for one sweep row (set, x, k, vres, cycle, prior)."""
    s, x, k, _, cycle, prior = row
    f = fits[s]
    if cycle == 1:
        g = f["beta1"] * (1 + f["cycle1_gain"])
        return (g * (x + f["mu_in"] * prior) + f["beta3"] * x ** 3 + f["eps"] * k * vref / 2
                + f["c"] + f["zero"] * (1 - abs(k)) + f["cycle1_offset"])
    return stage_residue(x + k * vref / 2, k, f["beta1"], f["beta3"], f["eps"], f["c"], vref,
                         f["zero"]) + f["mu"] * prior


def gain_change(fits, rows, vref=VREF):
    """Each set's gain factor that best maps fit_sweep's model onto other rows, and the rms of
    what the factor leaves (V): a pure gain change leaves the model's own residual.

    Returns {set: (factor, rms)}.
    """
    out = {}
    for s in ("A", "B"):
        mine = [r for r in rows if r[0] == s]
        if len(mine) < 2:
            raise ValueError(f"set {s} has {len(mine)} rows")
        pred = np.array([sweep_residue(fits, r, vref) for r in mine])
        got = np.array([r[3] for r in mine], dtype=float)
        if not np.all(np.isfinite(got)):
            raise ValueError("non-finite residue")
        factor = float(pred @ got / (pred @ pred))
        out[s] = (factor, float(np.sqrt(np.mean((got - factor * pred) ** 2))))
    return out
