# Crossings

The sign-off corners tie supply and temperature to the process: ss runs at 1.08 V and −20 C with
worst-case passives, ff at 1.32 V and 85 C with best-case passives. The crossings pair them the
other way and set the passives against typical transistors. Each block's shortest bench runs once
at each crossing, outside CI, before the corners count as closed.

| crossing | transistors | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_hv | ss | 1.32 V | −20 C | wcs |
| ff_lv | ff | 1.08 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

## Benches and rows

`benches/crossings.toml` is a sign-off configuration of its own. It lies outside `signoff/`
because CI runs every configuration there. It holds the four crossings, the netlist settings and
`[spice]` options of `signoff/puck.toml`, and its own rows, whose limits are copied from
`signoff/puck.limits.toml`, `signoff/puck.toml` and `signoff/core.toml`. `ota`, `cmfb`, `sw` and
`caparray` are simulated from their extracted layouts (`build/layout/*.gds`, capacitance only), the
other blocks from their schematics.

| block | bench | rows |
|---|---|---|
| MDAC (all analog blocks with clkgen) | `gain` | stage_gain |
| bias, start-up | `startup` | startup |
| comp | `decide` | decide |
| insw | `sample` | input_thd |
| amplifier and CMFB loops | `loop` | loop_pm, cmfb_pm |
| ota | `core_ota` | ota_a0, ota_gm |
| cmfb | `core_cmfb` | cmfb_cm |
| sw | `core_sw` | sw_ron |
| caparray | `core_caparray` | cap_ratio, cap_set |

The comparator's offset rows need 30 mismatch samples and stay with the tt runs of sign-off, as do
the capacitor array's sigma rows. No short bench prints a figure of `clkgen` alone. It drives every
switch and strobe of the `gain` sweep, whose residues fail to settle if a phase is missing.

## Running them

`make crossings` runs `signoff run benches/crossings.toml -j 8`, which runs every bench at every
crossing and judges each row. The last whole run took 119 minutes of ngspice analysis time summed
over its runs on a shared machine, half of it in the four `gain` runs. The report and logs are
written to `build/signoff/crossings/`. Afterwards the rule
`crossings-doc` copies signoff's table (`build/signoff/crossings/spec/table.md`) below the
Results heading of this file, whether the run passed or not, and `make crossings` exits with
signoff's status.

To run one bench at one crossing while you work on it, use for example:

```
signoff sim benches/crossings.toml decide --corner ss_hv --out build/signoff/decide_ss_hv
```

## Results

No run of `make crossings` through `signoff run` has written this part yet. The last whole run of
the crossings (commit a9bb405, through the project's earlier runner of `signoff sim`) met every row
except `startup` at ss_hv, which stopped with ngspice's "timestep too small" at 3.572 us (node
refp, 0.37 ns after a rising clk edge) and printed no figure.
