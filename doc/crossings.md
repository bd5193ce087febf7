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

The whole set took 119 minutes of run time summed over its runs, one thread each (66 minutes on
two cores of a shared machine). The four `gain` runs take half of it.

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

The crossings ran on 2026-12-21 from commit a9bb405 with a clean working tree (no tracked file
changed before or during the run). The md5 of the inputs as they were run:

| file | md5 |
|---|---|
| `cells/bias.spice` | d78f477dce039b4dc0cd892b19062891 |
| `cells/caparray.spice` | 4b027138da5dac05fc6616466d51c186 |
| `cells/clkgen.spice` | 7caf3a945d5692632f82988999cabe4e |
| `cells/cmfb.spice` | ad857dcc5818b269304582e616a2bbbb |
| `cells/comp.spice` | f874da8d973539080c6aa18dfcf37cd7 |
| `cells/insw.spice` | 8cd7397ef38ca157c96007ccbf3e2a98 |
| `cells/ota.spice` | 8b90059c2116eb48df39e5e91f214370 |
| `cells/puck_core.spice` | 1f0d93715680ba803692b9bb122b095e |
| `cells/puck_mdac.spice` | 155c9b9ef8e9549a57f92d207c1a0649 |
| `cells/puck_seq.spice` | c78e4b297fb6e10c0e146566fe5f090e |
| `cells/sw.spice` | d24901d8c4a7a65b789d9e9380e74d72 |
| `layout/caparray.tcl` | 7880a91fc0083c85b87a02ecd387cc3a |
| `layout/cmfb.tcl` | 4971856b25ba08bc67a2ae37de170a82 |
| `layout/ota.tcl` | 9b1af756f10ae8e6c80b6e25ac0e8c56 |
| `layout/paint.tcl` | 41345b5c83effc78b9b525b0617e8ee7 |
| `layout/sw.tcl` | 35565d61cb9b2d328f49d1b329793b01 |
| `benches/bias_match.sp` | 1b2cd40dd561bc759a0e4942273de2e8 |
| `benches/core_caparray.sp` | 94ea7307b42ebbd01dc5f93aec937830 |
| `benches/core_cmfb.sp` | fa8fbf9746d5b0e02c50e64c2916042e |
| `benches/core_ota.sp` | 5dc76c250a5287f826581fff4fe3cd84 |
| `benches/core_sw.sp` | d24997f23e41d638a57751cff60bcbe9 |
| `benches/decide.sp` | fab8a62a2e7793fe3ce0126845c84f2b |
| `benches/loop.sp` | b6e378456adfaf2bb110823c3ebc8368 |
| `benches/mdac_sweep.sp` | 253b83af42c260c4f1d1cc0747352420 |
| `benches/memory.sp` | b5ae98539c7a12a6566def9ff00c12d3 |
| `benches/offset.sp` | 27786604c313f2611e852a9de4c88078 |
| `benches/power.sp` | 416b20730982f51730e9c2ab2ebb5b64 |
| `benches/sample.sp` | 69695240b858130815d825a2abffab5f |
| `benches/staircase.sp` | 4cc6f8ce2b759077ad2e59e4e4cfd091 |
| `benches/startup.sp` | 9aa2c151b4ff3693cb2e64f4aaa83788 |
| `build/layout/caparray.gds` | b332927691e8a958120b492bac4500ca |
| `build/layout/cmfb.gds` | 73f80fd5d24a9d11530687316b13450b |
| `build/layout/ota.gds` | 19bc5dd2bc6e36a1034e35c4e948055a |
| `build/layout/sw.gds` | 6a89c26f097adf7e53354ce8f72a08a3 |

## Results

Every figure is from transistors: the drawn blocks extracted, the others schematic. Where a
bench prints a figure more than once (`gain` prints the stage gain of each capacitor set), the
range is shown and both ends are judged.

| block | row | limit | ss_hv | ff_lv | tt_wcs | tt_bcs | status |
|---|---|---|---|---|---|---|---|
| MDAC (ota, cmfb, sw, caparray, insw, bias, clkgen, comp) | stage_gain (gain.stage_gain) | 1.8 to 1.99 | 1.863 to 1.864 | 1.842 to 1.842 | 1.856 to 1.857 | 1.852 to 1.853 | met |
| bias start-up and output common mode | startup (startup.settle_us) | <= 10 us | none | 2.429 | 2.143 | 2.143 | missed at ss_hv |
| comp | decide (decide.decide_ns) | <= 5 ns | 1.179 | 1.198 | 1.212 | 1.201 | met |
| insw | input_thd (sample.thd_db) | <= -66 dBc | -92.53 | -87.74 | -91.67 | -90.73 | met |
| amplifier and CMFB loops | loop_pm (loop.pm_deg) | >= 60 deg | 94.16 | 94.82 | 94.48 | 94.44 | met |
| amplifier and CMFB loops | cmfb_pm (loop.cmfb_pm_deg) | >= 45 deg | 86.72 | 86.75 | 86.84 | 86.75 | met |
| ota | ota_a0 (core_ota.a0_db) | 28 to 36 dB | 32.46 | 31.5 | 31.83 | 32.31 | met |
| ota | ota_gm (core_ota.gm_us) | >= 210 uS | 415.4 | 302.2 | 355.6 | 355.1 | met |
| cmfb | cmfb_cm (core_cmfb.cm_err_mv) | <= 10 mV | 0.3772 | 0.4358 | 0.3765 | 0.5223 | met |
| sw | sw_ron (core_sw.ron_kohm) | <= 1 kOhm | 0.05316 | 0.06417 | 0.06989 | 0.06989 | met |
| caparray | cap_ratio (core_caparray.ratio_err_pct) | <= 0.06 % | 0.04556 | 0.0555 | 0.04555 | 0.05552 | met |
| caparray | cap_set (core_caparray.set_err_pct) | <= 0.08 % | 0.01125 | 0.01371 | 0.01125 | 0.01371 | met |

The figures beside the rows show where the crossings move the design most:

| figure | ss_hv | ff_lv | tt_wcs | tt_bcs |
|---|---|---|---|---|
| vcmi from `bias` (`loop.vcmi_v`) | 0.622 V | 0.426 V | 0.541 V | 0.505 V |
| bias current (`loop.bias_ua`) | 16.51 uA | 15.58 uA | 15.88 uA | 15.82 uA |
| amplifier current (`loop.ota_ua`) | 46.90 uA | 43.94 uA | 44.85 uA | 44.66 uA |
| loop unity-gain frequency (`loop.ugf_mhz`) | 5.05 MHz | 3.93 MHz | 4.32 MHz | 4.63 MHz |
| cubic coefficient, set A (`gain.beta3_a`) | −0.0053 | −0.1843 | −0.0857 | −0.0409 |
| fit residual, both sets (`gain.fit_rms_mv`) | 0.161 mV | 0.242 mV | 0.120 mV | 0.088 mV |
| largest residue (`gain.largest_residue_v`) | 0.467 V | 0.460 V | 0.464 V | 0.465 V |
| comparator power (`decide.power_uw`) | 2.78 uW | 2.09 uW | 2.39 uW | 2.29 uW |
| input switch SFDR (`sample.sfdr_db`) | 76.5 dB | 84.0 dB | 90.5 dB | 88.7 dB |
| sampling switch top plate, `core_sw.ron_top_kohm` | 0.45 kOhm | 0.23 kOhm | 0.36 kOhm | 0.36 kOhm |

Fast transistors at 85 C and 1.08 V (ff_lv) are the hardest crossing for the amplifier. The bias
sets vcmi to 0.426 V there, and the cubic term is 35 times that of ss_hv. The stage gain and the
loop margins still hold. The cubic fit leaves 0.24 mV rms at ff_lv (0.29 mV for set A, 0.15 mV
for set B), above the 0.2 mV that the architecture allows the fit, as at ff (`sweep-fit` in
`signoff/pending`). The capacitor array sees only the cap corner, so tt_wcs repeats ss_hv and
tt_bcs repeats ff_lv.

## Failures

`startup` stopped at ss_hv with ngspice's "timestep too small" (3.572 us, node refp, 0.37 ns
after a rising clk edge) and printed no figure. The earlier crossings of the cells before the
mirror and switch changes stopped at the same place in the clock cycle: ss_hv at 1.858 us (refp,
0.36 ns after a rising edge) and tt_wcs at 3.143 us (refn, 0.34 ns after a falling edge). tt_wcs
now runs through. The rising edge is the sample instant, where the comparators' threshold plates
switch onto refp and refn. The stop is not mended, and it stays listed in `signoff/pending`
(`crossings`).

The same deck with its step cap at 0.25 ns instead of 0.5 ns (a copy outside the runner, run once
at ss_hv through `signoff sim` on the same netlists) runs through: settle_us = 1.571 and
cm_err_mv = −0.32, inside the row. This shows the start-up itself at ss_hv; it does not make the
committed deck run through.
