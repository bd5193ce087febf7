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

## Running them

`make crossings` runs `python3 -m benches.crossings`. It calls
`signoff sim benches/crossings.toml BENCH --corner CROSSING` for every bench and crossing, two runs
at a time, and judges each printed figure against its row. The limits are read from the rows of
`signoff/puck.limits.toml`, `signoff/core.toml` and `signoff/puck.toml`. A run that stops, exits
with an error or leaves out a row's figure counts as a failure. The table and a record of the runs
(commit, changed files, the md5 of every input at each run's start and of the netlist it ran) are
written to `build/crossings/`. The script exits non-zero while any row fails.

You can rerun part of the set with `--bench NAME` and `--corner NAME`. To judge a rerun together
with an earlier record, pass both records to `--merge` (the later one replaces the earlier runs of
the same bench and crossing):

```
python3 -m benches.crossings --merge build/crossings/crossings.json build/rerun/crossings.json
```

The whole set took 110 CPU-minutes (56 minutes on two cores of a shared machine). The four `gain`
runs take half of it.

## Benches

`benches/crossings.toml` includes the locked limits, adds the four crossings and repeats the
netlist settings of `signoff/puck.toml`: `ota`, `cmfb`, `sw` and `caparray` are simulated from
their extracted layouts (`build/layout/*.gds`, capacitance only), the other blocks from their
schematics. The `core_*` decks run with the `[spice]` options of `signoff/puck.toml`, which add
`rshunt=1e12` and the stdcell models to those of `signoff/core.toml`. At tt, `core_ota` gives the
same 32.86 dB and 255.5 uS through either configuration.

| block | bench | rows |
|---|---|---|
| ota | `core_ota` | ota_a0, ota_gm |
| cmfb | `core_cmfb` | cmfb_cm |
| sw | `core_sw` | sw_ron |
| caparray | `core_caparray` | cap_ratio, cap_set |
| comp | `decide` | decide |
| insw | `sample` | input_thd |
| amplifier and CMFB loops | `loop` | loop_pm, cmfb_pm |
| bias, start-up | `startup` | startup |
| MDAC (all analog blocks with clkgen) | `gain` | stage_gain |

The comparator's offset rows need 30 mismatch samples and stay with the tt runs of sign-off, as do
the capacitor array's sigma rows. No short bench prints a figure of `clkgen` alone. It drives every
switch and strobe of the `gain` sweep, whose residues fail to settle if a phase is missing, and its
gap is printed by `memory` (26 CPU-minutes a corner), which was not run at the crossings.

## Netlists

The crossings ran on 2026-12-21 from commit 58aa20d, with changes in the working tree. Of the
files that reach a netlist, only `cells/bias.spice` differed from the commit (six unit fingers on
the vbp branch, 10 uA in all). Every run except the first two `gain` runs used it. Those two
(ss_hv and ff_lv, on the committed bias) were run again on the same netlists as the rest, and the
table holds the reruns. The `gain` command also ran from working copies of `benches/gain.py` and
`benches/sweep.py`, which changed between its runs without changing the netlist it simulates
(at the reruns' start: gain.py 10428e380db6, sweep.py dd275db87d5d). The md5 of the inputs as
they were run:

| file | md5 |
|---|---|
| `cells/bias.spice` | c2e45bf74e51c4a9dfc219a7c484dc33 |
| `cells/caparray.spice` | 4b027138da5dac05fc6616466d51c186 |
| `cells/clkgen.spice` | 578e57dc7261328c557d43ba863659b4 |
| `cells/cmfb.spice` | ad857dcc5818b269304582e616a2bbbb |
| `cells/comp.spice` | f874da8d973539080c6aa18dfcf37cd7 |
| `cells/insw.spice` | 8cd7397ef38ca157c96007ccbf3e2a98 |
| `cells/ota.spice` | 066d783409a49c5047df76f9f48089fa |
| `cells/puck_core.spice` | 1f0d93715680ba803692b9bb122b095e |
| `cells/puck_mdac.spice` | 155c9b9ef8e9549a57f92d207c1a0649 |
| `cells/puck_seq.spice` | c78e4b297fb6e10c0e146566fe5f090e |
| `cells/sw.spice` | b6993eea30080426f6fcebe87ef8f6a1 |
| `layout/caparray.tcl` | 7880a91fc0083c85b87a02ecd387cc3a |
| `layout/cmfb.tcl` | 4971856b25ba08bc67a2ae37de170a82 |
| `layout/ota.tcl` | 9b1af756f10ae8e6c80b6e25ac0e8c56 |
| `layout/paint.tcl` | 41345b5c83effc78b9b525b0617e8ee7 |
| `layout/sw.tcl` | abfe12cf7efcd09a7e2e4b112c56e02b |
| `benches/core_caparray.sp` | 94ea7307b42ebbd01dc5f93aec937830 |
| `benches/core_cmfb.sp` | fa8fbf9746d5b0e02c50e64c2916042e |
| `benches/core_ota.sp` | 5dc76c250a5287f826581fff4fe3cd84 |
| `benches/core_sw.sp` | d24997f23e41d638a57751cff60bcbe9 |
| `benches/decide.sp` | fab8a62a2e7793fe3ce0126845c84f2b |
| `benches/loop.sp` | 4164c85fb9f940332a25fc8b6ffd4107 |
| `benches/mdac_sweep.sp` | e6c37dca54cbc5d84cd6d285585d7b72 |
| `benches/memory.sp` | b5ae98539c7a12a6566def9ff00c12d3 |
| `benches/offset.sp` | 27786604c313f2611e852a9de4c88078 |
| `benches/power.sp` | 416b20730982f51730e9c2ab2ebb5b64 |
| `benches/sample.sp` | e45248c719e4219fa6d65f9d5fdb0733 |
| `benches/staircase.sp` | 2a961b2eb33527dc814a054a1de9600a |
| `benches/startup.sp` | 565f2704344f7c8fd8cc89b6d994088e |
| `build/layout/caparray.gds` | 5ddfbc521e100f0525ce6d96cb74b4e4 |
| `build/layout/cmfb.gds` | 2baf3f13707d99c1ad6c0514273ee7df |
| `build/layout/ota.gds` | 328ff118ebf985ed1840eda4d6e2339a |
| `build/layout/sw.gds` | 1f37b2a8669c78abf6acd9fc6633e772 |

## Results

Every figure is from transistors: the drawn blocks extracted, the others schematic. Where a
bench prints a figure more than once (`gain` prints the stage gain of each capacitor set), the
range is shown and both ends are judged.

| block | row (figure) | limit | ss_hv | ff_lv | tt_wcs | tt_bcs | status |
|---|---|---|---|---|---|---|---|
| MDAC (ota, cmfb, sw, caparray, insw, bias, clkgen, comp) | stage_gain (gain.stage_gain) | 1.8 to 1.99 | 1.887 to 1.887 | 1.862 to 1.863 | 1.875 to 1.876 | 1.876 to 1.877 | met |
| bias start-up and output common mode | startup (startup.settle_us) | <= 10 us | none | 2.429 | none | 2.429 | missed at ss_hv, tt_wcs |
| comp | decide (decide.decide_ns) | <= 5 ns | 1.179 | 1.198 | 1.212 | 1.201 | met |
| insw | input_thd (sample.thd_db) | <= -66 dBc | -94.35 | -89.99 | -95.2 | -95.13 | met |
| amplifier and CMFB loops | loop_pm (loop.pm_deg) | >= 60 deg | 94.79 | 94.95 | 94.94 | 94.69 | met |
| amplifier and CMFB loops | cmfb_pm (loop.cmfb_pm_deg) | >= 45 deg | 87.2 | 86.55 | 87.29 | 86.96 | met |
| ota | ota_a0 (core_ota.a0_db) | 28 to 36 dB | 33.49 | 32.08 | 32.62 | 33.1 | met |
| ota | ota_gm (core_ota.gm_us) | >= 210 uS | 291.1 | 224.8 | 255.5 | 255.7 | met |
| cmfb | cmfb_cm (core_cmfb.cm_err_mv) | <= 10 mV | 0.3638 | 0.4382 | 0.3364 | 0.4696 | met |
| sw | sw_ron (core_sw.ron_kohm) | <= 1 kOhm | 0.3196 | 0.3861 | 0.4185 | 0.4185 | met |
| caparray | cap_ratio (core_caparray.ratio_err_pct) | <= 0.06 % | 0.04556 | 0.0555 | 0.04555 | 0.05552 | met |
| caparray | cap_set (core_caparray.set_err_pct) | <= 0.08 % | 0.01125 | 0.01371 | 0.01125 | 0.01371 | met |

The figures beside the rows show where the crossings move the design most:

| figure | ss_hv | ff_lv | tt_wcs | tt_bcs |
|---|---|---|---|---|
| vcmi from `bias` (`loop.vcmi_v`) | 0.571 V | 0.394 V | 0.498 V | 0.466 V |
| bias current (`loop.bias_ua`) | 10.57 uA | 10.87 uA | 10.59 uA | 10.58 uA |
| amplifier current (`loop.ota_ua`) | 27.57 uA | 28.58 uA | 27.62 uA | 27.60 uA |
| loop unity-gain frequency (`loop.ugf_mhz`) | 4.00 MHz | 3.37 MHz | 3.50 MHz | 3.93 MHz |
| cubic coefficient, set A (`gain.beta3_a`) | −0.0076 | −0.176 | −0.058 | −0.055 |
| fit residual, both sets (`gain.fit_rms_mv`) | 0.126 mV | 0.291 mV | 0.083 mV | 0.108 mV |
| largest residue (`gain.largest_residue_v`) | 0.474 V | 0.467 V | 0.470 V | 0.471 V |
| comparator power (`decide.power_uw`) | 2.78 uW | 2.09 uW | 2.39 uW | 2.29 uW |
| input switch SFDR (`sample.sfdr_db`) | 91.5 dB | 86.8 dB | 92.1 dB | 92.0 dB |
| sampling switch top plate, `core_sw.ron_top_kohm` | 1.35 kOhm | 0.70 kOhm | 1.07 kOhm | 1.07 kOhm |

Fast transistors at 85 C and 1.08 V (ff_lv) are the hardest crossing for the amplifier. The bias
sets vcmi to 0.394 V there, below the 0.40 V at ff for which the switches at vcmi were sized, and
the cubic term is 23 times that of ss_hv. The stage gain and the loop margins still hold. The
cubic fit leaves 0.29 mV rms at ff_lv (0.32 mV for set A, 0.25 mV for set B), above the 0.2 mV that
the architecture allows the fit, which has no row of its own. The capacitor array
sees only the cap corner, so tt_wcs repeats ss_hv and tt_bcs repeats ff_lv.

## Failures

`startup` stopped at two crossings with ngspice's "timestep too small" and printed no figure:

| crossing | stop | node | instant |
|---|---|---|---|
| ss_hv | 1.858 us | refp | 0.36 ns after a rising clk edge |
| tt_wcs | 3.143 us | refn | 0.34 ns after a falling clk edge |

They match the stops on refp and refn of the long decks at the sign-off corners, which fall at
the same instants after a clock edge. The committed bias cell in place of the working copy stopped tt_wcs at the same
3.143 us (node refp), so the bias change did not cause it. The same deck at tt, on the netlists of
these runs, stopped at 5.293 us (refp, 7.7 ns after a rising edge, where the DAC switches close).

These stops were not mended here. Their cause lies in the reference nets' decoupling and in what
switches onto them (`puck_core`, `sw`, `clkgen`). The working tree changed afterwards
(`cells/sw.spice`, `layout/sw.tcl`, `cells/clkgen.spice`, `benches/mdac_sweep.sp`, not committed
at the time), and on that tree `startup` ran through at all three:

| crossing or corner | settle_us | cm_err_mv | netlists |
|---|---|---|---|
| ss_hv | 1.857 | 0.21 | sw.gds 8674c496, sw.spice 1c39c42a, clkgen.spice 205f1aea |
| tt_wcs | 2.429 | 0.73 | the same |
| tt | 2.429 | 0.76 | the same |

Because any change to the netlist moves these stops, the two crossings stay listed in
`signoff/pending` until `make crossings` runs on a committed tree without them.

`gain` at tt_wcs and tt_bcs on that later tree gave a stage gain of 1.862 to 1.863 for both
crossings (1.875 to 1.877 on the netlists of the table), inside the row.
