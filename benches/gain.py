"""gain bench: the MDAC's large-signal sweep and its stage fit at the corner."""
import sys

from benches import sim, sweep
from model import stage


def report(rows, fits, suffix=""):
    for s in ("A", "B"):
        print(f"stage_gain{suffix} = {fits[s]['beta1']:.6f}")
    for s in ("A", "B"):
        f = fits[s]
        low = s.lower() + suffix
        print(f"beta1_{low} = {f['beta1']:.6f}")
        print(f"beta3_{low} = {f['beta3']:.6f}")
        print(f"dac_eps_{low} = {f['eps']:.6f}")
        print(f"dac_zero_mv_{low} = {1e3 * f['zero']:.4f}")
        print(f"fit_rms_mv_{low} = {1e3 * f['rms']:.4f}")
    f = fits["A"]
    print(f"fit_rms_mv{suffix} = {1e3 * f['rms_all']:.4f}")
    print(f"memory{suffix} = {f['mu']:.4e}")
    print(f"memory_vin{suffix} = {f['mu_in']:.4e}")
    print(f"cycle1_gain{suffix} = {f['cycle1_gain']:.4e}")
    print(f"cycle1_offset_mv{suffix} = {1e3 * f['cycle1_offset']:.4f}")
    print(f"left_out{suffix} = {f['left_out']}")
    print(f"largest_residue_v{suffix} = {max(abs(r[3]) for r in rows):.4f}")


def doubled_phase():
    """The sweep with the nominal and a doubled clock period side by side, and how far the
    doubled run departs from a pure gain change of the nominal fit (design review R8)."""
    (rows, fits), (rows2, fits2) = sim.run_together([
        lambda stop: sweep.run_sweep(sweep.GROUPS, "nominal", stop),
        lambda stop: sweep.run_sweep(sweep.GROUPS, "doubled", stop, 2 * sweep.T)])
    report(rows, fits)
    report(rows2, fits2, "_doubled")
    for s, (factor, rms) in stage.gain_change(fits, rows2).items():
        low = s.lower()
        print(f"doubled_gain_change_{low} = {factor - 1:.4e}")
        print(f"doubled_rest_mv_{low} = {1e3 * rms:.4f}")


def main():
    if sys.argv[1:] == ["--doubled-phase"]:
        doubled_phase()
    elif sys.argv[1:]:
        raise ValueError(f"unknown arguments {sys.argv[1:]}: only --doubled-phase")
    else:
        report(*sweep.run_sweep())
    return 0


if __name__ == "__main__":
    sim.bench_main("gain", main)
