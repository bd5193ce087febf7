# puck-loop

puck-loop is a 10-bit, 250 kS/s cyclic (algorithmic) ADC in IHP SG13G2 for the acquisition input of
a sensor hub. It draws under 100 uW from 1.2 V (1.08 to 1.32 V, −20 to 85 C). One 1.5-bit
flip-around multiplying-DAC stage is reused for 13 residue cycles after one sampling cycle, 14
cycles of a 3.5 MHz clock. Its residue amplifier is deliberately low-gain (about 33 dB, stage gain
about 1.88 instead of 2). The gain error is estimated once at power-up by the calibration engine,
which fits the inverse model Vin − k·Vref/2 = η1·Vres + η3·Vres³ from histograms of the back-end
codes beside the comparator thresholds, normal and shifted, and every later code is corrected with
it. The cubic term η3 is held within 0 to 0.00488; it is not resolved in the calibration's 2^17
conversions. Full scale is 1 V peak-to-peak differential with a 0.5 V reference.

## Block diagram

```
          vinp/vinn ─┬─► insw (set A's bottom plates, cycle 0)   refp refn vcm
                     │        │                                    │
                     │   ┌────▼──────────── caparray ──────────────▼──┐
                     │   │ set A: CsA CfA (1 pF each, per side)       │  sampling set ◄── OTA out
                     │   │ set B: CsB CfB (1 pF each, per side)       │  amplifying set: Cf flipped
                     │   └────┬────────────────────────────────┬──────┘  to OTA out, Cs to DAC k
                     │        ▼ summing node (reset in gaps)    │
                     │      ota ◄── cmfb (switched-cap) ◄───────┤  sw: every other switch
                     │        │ outp/outn (residue, shorted in gaps)
                     └──► comp H, comp L ◄── comparator bus (vin in cycle 0, else residue)
                              │ dh, dl, valid
   clk 3.5 MHz ──► puck_seq (stdcells) ──ph, in_sel, sh, first──► clkgen ──► switch controls
   ibias 2 uA ──► bias (mirror tree) ──► vbn, vbp, vbpc, vbcm, vcmi
   dh, dl, first, sh ──► puck_cal (stdcells) ──► code[9:0], code_valid, cal_done; sh_req ──► puck_seq
```

## Results

The figures come from `.ci/run` on a clean clone of commit bf3a233 (2026-12-22, `signoff run signoff/puck.toml`
and `signoff run signoff/core.toml`). The four drawn blocks (`ota`, `cmfb`, `sw`, `caparray`) are
simulated from their extracted layouts (capacitance only), `bias`, `comp`, `insw`, `clkgen` and the
stdcells from their schematics. The SNDR rows run on the real-number model with the calibration
engine, its parameters fitted at the corner from the extracted MDAC. Corners: tt 1.2 V 27 C; ss
1.08 V −20 C, wcs passives; ff 1.32 V 85 C, bcs passives. Noise in the model is a .noise
estimate. `doc/datasheet.md` has the same tables with the operation and calibration of the IP.

### Converter (model)

| parameter | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| SNDR after a sine calibration, −1 dBFS at 122.0 kHz (`sndr`) | ≥ 56 dB | 59.7 | 58.8 | 58.5 | met |
| SNDR after a Gaussian-noise calibration (`sndr`) | ≥ 56 dB | 58.9 | 58.9 | 57.8 | met |
| SNDR gain over radix 2 without the cubic term (`sndr_gain`) | ≥ 15 dB | 24.9 | 23.4 | 24.5 | met |
| SNDR with the coefficients of 2^17 against 2^19 conversions (`settle`) | ≤ 1 dB | 0.30 | 0.21 | 0.35 | met |
| SFDR after the sine calibration | – | 72.4 | 71.5 | 68.6 | |
| SNDR with radix 2 and no cubic term | – | 34.8 | 35.4 | 34.0 | |
| η1 after the sine calibration | – | 0.5390 | 0.5369 | 0.5428 | |

The SNDR record holds 4096 conversions of a coherent −1 dBFS sine (1999 cycles) taken after a
calibration of 2^17 conversions. The model's parameters come from the MDAC sweep (stage gain per
set, cubic, DAC error, offsets, memory, cycle-1 term) and the sampling deck (signal-dependent lag)
at the corner, and the residue and comparator noise from .noise estimates at the corner
(`benches/noise.sp`, `benches/comp_noise.sp`); comparator offsets are typed in from the offset
bench.

### Converter and blocks (transistors)

| parameter | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| stage gain, sets A and B (`gain`) | 1.80–1.99 | 1.854, 1.855 | 1.862, 1.862 | 1.842, 1.842 | met |
| loop phase margin (`loop`) | ≥ 60 deg | 94.4 | 97.5 | 94.8 | met |
| CMFB phase margin (`loop`) | ≥ 45 deg | 86.8 | 89.7 | 86.5 | met |
| start-up to ±10 mV output common mode, from the start of a 1 us ramp of supplies, references, input and bias current, clock from 1 us, `rst_n` half a cycle later (`startup`) | ≤ 10 us | 2.43 | 1.86 | 2.43 | met |
| power, analog blocks and clock generator (`power`) | ≤ 100 uW (stretch 60) | 85.7 | – | – | met |
| comparator offset sigma, 30 samples (`offset`, schematic) | ≤ 15 mV | 7.23 | – | – | met |
| trip points H, H shifted, L, L shifted, means of 30 (`offset`, schematic) | ±45 mV of ±Vref/4, +3Vref/8, −Vref/8 | 125.1, 187.3, -125.5, -63.1 mV | – | – | met |
| comparator decision, 1 mV overdrive (`decide`) | ≤ 5 ns | 1.22 | 2.05 | 0.85 | met |
| input sampling THD, −1 dBFS at 121 kHz (`sample`) | ≤ −66 dBc | -91.1 | -71.7 | -94.7 | met |
| output common mode over bias and amplifier mismatch, sigma of 30 (`bias_match`) | ≤ 3 mV | 2.50 | – | – | met |
| memory of the previous residue (`memory`) | ≤ 1e-3 | 2.2e-04 | 2.1e-04 | 2.6e-04 | met |
| memory in the vin sample (`memory`) | ≤ 2e-4 | 2.3e-09 | 6.8e-09 | 4.3e-08 | met |
| summing-node reset τ over the gap (`memory`) | ≤ 0.2 | 0.100 | 0.193 | 0.086 | met |
| staircase codes against the ideal codes (`conv`, tt) | ≤ 2 LSB | 1 | – | – | met |
| staircase codes against the model's codes (`conv`) | ≤ 2 LSB | 1 | 1 | 2 | met |
| residue 1 against the model (`conv`) | ≤ 3 mV | 0.20 | 1.82 | 2.71 | met |
| residues 1–3 against the model (`conv`) | ≤ 0.5 mV | 0.26 | 1.82 | 2.71 | open (ss, ff) |

The staircase runs in two runs of four levels at each corner. Every long deck runs with one
setting (trapezoidal integration, a 2 ns step cap, KLU, trtol 20), and the bench clock
`benches/clock.spice` puts time points at its edges and through the 14 ns after each, where the
circuit switches (design notes, simulation time).

### Drawn blocks (`signoff/core.toml`, extracted)

| parameter | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| OTA open-loop gain (`core_ota`) | 28–36 dB | 32.1 | 32.5 | 31.5 | met |
| OTA input-device gm (`core_ota`) | ≥ 210 uS | 355.3 | 412.4 | 304.7 | met |
| OTA linear swing a side, gain within 90 % of its peak (`core_ota`, no row) | ≥ ±0.26 V at ss | ±0.212 | ±0.209 | ±0.195 | open |
| Cs/Cf error with wiring (`core_caparray`) | ≤ 0.06 % | 0.050 | 0.046 | 0.056 | met |
| set-to-set gain difference (`core_caparray`) | ≤ 0.08 % | 0.012 | 0.011 | 0.014 | met |
| σ(Cs/Cf), σ(set to set), 30 mismatch samples | ≤ 0.06 %, ≤ 0.08 % | 0.052, 0.039 | – | – | met |
| CMFB common-mode error (`core_cmfb`) | ≤ 10 mV | 0.45 | 0.90 | 0.93 | met |
| sampling switch sA at 0.55 V (`core_sw`) | ≤ 1 kOhm | 0.070 | 0.937 | 0.028 | met |
| DRC, LVS | 0 errors, match | 4 of 4 | | | met |

Areas of the drawn blocks: caparray 21,681 um², sw 11,542 um², ota 1,839 um², cmfb 1,341 um².

### Calibration logic

| parameter | limit | figure | status |
|---|---|---|---|
| Verilator and Icarus testbench failures (`logic`) | 0 | 0, 0 | met |
| unknown outputs after reset, Icarus (`logic`) | 0 | 0 | met |
| engine against the fixed-point estimator, streams differing (`logic`) | 0 | 0 | met |
| routed violations, setup and hold slack, slow and fast with 5 % derate (`flow`) | 0, ≥ 0, ≥ 0 | 0, 116.71 ns, 0.138 ns | met |

The engine is 4,327 sg13g2 cells (609 flip-flops). Its η1 and η3 equal the Python estimator's bit
for bit on the model's streams at each corner and on the transistors' decisions of the staircase
at tt.

The clean-clone `.ci/run` took 98 minutes on 8 cores and 631 CPU-minutes summed over its runs, on
a machine that ran ngspice about twice as slowly as for the run of ed6da5c (59 minutes, 382
CPU-minutes). `signoff run signoff/puck.toml` spent 77 minutes on the rows and 19 on the five
planted faults, and `signoff/core.toml` 74 s. The budget is 40 minutes on 8 cores and 200
CPU-minutes, so that CI also lands on a machine with 2 cores; it is not met, and neither is the
specification's 30-minute aim (`ci-time`). At the four crossings of supply, temperature and passives every row is met
(`doc/crossings.md`, `make crossings` on fe6bf9d). `signoff/pending` lists every open row,
part and budget with its reason.

## Set-up and use

On a fresh machine of this kind (Debian with the kit under `$PDK_ROOT`, ngspice, Yosys, Icarus,
Verilator, Magic, Netgen, KLayout, OpenROAD and the sign-off command on the PATH):

    make            # draws the core, converts the staircase at tt on transistors, prints its table
    make check      # everything from source: unit tests, sequencer bench, layouts, signoff run

`.ci/run` installs what the checks use (Debian packages where missing, numpy and pytest from PyPI)
and runs `make check`. Other targets:

| target | what it does |
|---|---|
| `make layout` | runs the Magic scripts in `layout/` into `build/layout/` (`make layout-png` also writes the pictures in `doc/`) |
| `make seq` | re-synthesises the sequencer and rewrites `cells/puck_seq.spice` (generated) |
| `make conv-stream` | runs `conv` at tt and records its decisions in `tests/cases/conv_tt_stream.txt` for the logic bench's replay (generated) |
| `make corners` | runs every bench at tt, ss and ff one after another |
| `make cpu` | tabulates ngspice's analysis time (elapsed) of each bench and corner of the last `signoff run` |
| `make crossings` | `signoff run benches/crossings.toml`: each block's shortest bench at the four crossings, outside CI, and `doc/crossings.md` from its table (generated) |
| `make gain-doubled` | the MDAC sweep at ss with the nominal and a doubled clock period (design review R8), outside CI |
| `make beta` | the amplification phase's feedback factor Cf / Ctot at tt, ss and ff (extracted core), outside CI |
| `make plots` | redraws the datasheet's plots in `doc/` from the last `signoff run` (needs matplotlib; generated, committed) |

The project needs the sign-off command **`signoff`** (installed on this kind of machine; `signoff
help`). `make check` runs `signoff run` whole on each configuration in `signoff/` and prints the wall
time and the CPU time summed over its runs. The last line of each run is the verdict: only
**SIGNOFF PASS** means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which `make check` prints.

## Repository

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `ota`, `cmfb`, `bias`, `comp`, `caparray`, `sw`, `insw`, `clkgen`; `puck_seq` (generated stdcell netlist); the levels `puck_mdac` and `puck_core` |
| `layout/` | one Magic Tcl script a drawn block (`caparray`, `ota`, `cmfb`, `sw`) |
| `benches/` | ngspice decks and the command benches `gain`, `conv`, `memory`, `model`, `logic`, `flow`; the bench clock `clock.spice`; the crossings' configuration `crossings.toml` |
| `model/` | `stage.py` (stage equations, fits, rebuild), `estimator.py` (fixed-point estimator), `puck_adc.sv` (real-number model), `spectrum.py` (SNDR, SFDR) |
| `rtl/`, `tb/`, `flow/` | the sequencer and the calibration engine, their testbenches, the OpenROAD flow set-up |
| `signoff/` | `puck.toml` (every locked row), `core.toml` (the drawn blocks), the locked limits' copy, the open items |
| `doc/` | the datasheet, design notes, clock phases and ports, the crossings, the review table `design_review.rst`, plots and layout pictures (`plots.py` draws the plots) |
| `tests/` | unit tests, test inputs (`cases/`), planted faults (`faults/`) |
