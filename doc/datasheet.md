# puck-loop datasheet

puck-loop is a 10-bit, 250 kS/s cyclic ADC in IHP SG13G2 for the acquisition input of a sensor
hub. A single 1.5-bit flip-around multiplying-DAC stage is used once to sample and 13 times to
amplify residues, 14 cycles of a 3.5 MHz clock for each conversion. The residue amplifier is a
single-stage OTA with about 33 dB of open-loop gain, so the stage gain is about 1.88 and the residue
transfer is slightly compressed. The calibration engine estimates the inverse stage model
Vin − k·Vref/2 = η1·Vres + η3·Vres³ once after reset from histograms of its own codes and corrects
every later conversion with it. The analog core and clock generator draw 85.7 uW from 1.2 V
at tt.

| parameter | value |
|---|---|
| resolution | 10 bits (offset binary, 512 at 0 V) |
| sample rate | 250 kS/s (3.5 MHz clock, 14 cycles a conversion) |
| full scale | 1 V peak-to-peak differential, Vref = refp − refn = 0.5 V |
| input common mode | vcm = 0.55 V |
| supply | 1.08 to 1.32 V analog (vdd) and logic (vddd) |
| temperature | −20 to 85 C |
| bias | 2 uA into `ibias` |
| calibration | 2^17 conversions after reset (0.52 s at 250 kS/s) |

## Pins

The converter is two blocks: the analog core `puck_core` (transistors, with the sequencer's
stdcells) and the calibration engine `puck_cal` (synthesisable SystemVerilog on sg13g2_stdcell).

| pin | block | direction | function |
|---|---|---|---|
| `vinp`, `vinn` | core | analog in | differential input, sampled in cycle 0 |
| `refp`, `refn` | core | analog in | references, 0.8 V and 0.3 V, decoupled on chip |
| `vcm` | core | analog in | common mode, 0.55 V |
| `ibias` | core | current in | 2 uA bias |
| `clk` | core, engine | in | 3.5 MHz clock |
| `rst_n` | core, engine | in | reset, active low |
| `sh_req` | engine to core | | asks for a conversion with D1's thresholds shifted |
| `dh`, `dl` | core to engine | | comparator decisions, valid at the falling `clk` edge |
| `first` | core to engine | | high in cycle 1, while `dh`, `dl` hold D1 |
| `outp`, `outn` | core | analog out | residue amplifier output (test only) |
| `code[9:0]` | engine | out | corrected output code |
| `code_valid` | engine | out | one `clk` cycle high for each new code |
| `cal_done` | engine | out | high once the coefficients are loaded |
| `vdd`, `vddd`, `vss` | core | supply | analog supply, logic supply, ground |

## Operation

Each conversion starts at a rising `clk` edge. In cycle 0 capacitor set A samples the input through
the input switch while the amplifier is held in reset. In cycles 1 to 13 the two capacitor sets take
turns: the set that sampled last is flipped around the amplifier and its sampling capacitor is
connected to refp, vcm or refn by the decision of that cycle, while the other set samples the
output. The two comparators compare the input (cycle 0) and each residue against ±Vref/4. Between
cycles the amplifier inputs and outputs are shorted and the set that has just amplified is cleared,
so every cycle starts from the same state. `doc/phases.md` gives the switch order within a cycle.

After the supplies rise, the amplifier's output common mode takes time to reach vcm; the
start-up row gives the time for the start-up testbench's sequence only. A conversion
started while the output common mode is still settling departs from its code. When `rst_n` is
released soon after the supplies rise, that is the first conversion after power-up; it comes
before `cal_done` rises, among the conversions of the calibration.

The engine captures `dh` and `dl` at each falling `clk` edge. The decisions D1 to D14 of a
conversion are rebuilt, last decision first, into a 10-bit code with the current η1 and η3.
`code_valid` marks each new code.

## Calibration

After reset the engine corrects codes with the default coefficients η1 = 1/2 and η3 = 0 (radix 2) and keeps `cal_done` low. Its estimate starts from η1 = 17/32. Over 2^17
conversions it runs five phases. In the normal phases (D1 decided at ±Vref/4) it histograms the
back-end code, rebuilt from D2 to D14, on both sides of each decision point and finds each point's
code where the counts of the two sides cross. The span between the two points gives η1. In the
shifted phase it asserts `sh_req`, the sequencer moves D1's thresholds to −Vref/8 and +3Vref/8, and
the shifted maximum's departure from its linear prediction gives η3. η3 is clamped to 0 to 0.00488
and is not resolved in 2^17 conversions, so it stays at a bound. The coefficients load, and
`cal_done` rises, only when both sides of every decision point have held a minimum count. The input
must therefore be busy: a sine or noise that crosses ±Vref/4 is enough, while a quiet input (about
±50 mV) leaves `cal_done` low with the default coefficients.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit bf3a233 (2026-12-22, `signoff run
signoff/puck.toml` and `signoff run signoff/core.toml`), unless a row names another run. The
corners are tt (1.2 V, 27 C), ss (1.08 V, −20 C, wcs passives) and ff (1.32 V, 85 C, bcs
passives). The source column says what was simulated: *model* is the real-number model with the
calibration engine, its parameters fitted at the corner from the MDAC sweep and the sampling deck
on the extracted core; *extracted* means the drawn blocks (`ota`, `cmfb`, `sw`, `caparray`) from
their layouts with wiring capacitance and the others (`bias`, `comp`, `insw`, `clkgen`, the
sequencer's stdcells) from their schematics; *schematic* means schematics only. Rows marked open
miss their limit and are listed in `signoff/pending`.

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

## Noise

Noise enters the model as estimates, not as transient noise of the transistors. The model bench
runs two .noise decks at each corner and adds their figures to the model:

| source | tt | ss | ff | deck |
|---|---|---|---|---|
| residue held by the sampling set, amplifier and switches (uV rms) | 116.0 | 140.4 | 134.3 | `benches/noise.sp` |
| comparator, input-referred, one decision (mV rms) | 0.55 | 0.45 | 0.68 | `benches/comp_noise.sp` |

The residue noise is the difference that set B holds while set A amplifies, integrated from 60 Hz
to 10 GHz on the extracted core. Referred to the input over the 13 residues it is 5.0e-9 to
7.3e-9 V². The comparator's figure adds the charge sampled on its input capacitors and the input
pair's noise over its integration time (schematic comparator), and exceeds the 0.4 mV budget.
kT/C of the 2 pF vin sample is 64.4 uV rms, computed. The model bench ran both decks at each
corner in the whole run above and wrote these figures into its parameter files.

## Plots

The plots are generated by `make plots` (`doc/plots.py`) from the whole run above.

![Spectrum at tt before and after calibration](spectrum.png)

![SNDR against conversions of calibration](calibration.png)

![Staircase codes](staircase.png)

The layouts of the drawn blocks are `layout_caparray.png`, `layout_sw.png`, `layout_ota.png` and
`layout_cmfb.png` in this folder.

## Limitations

The transistors' first three residues of the staircase agree with the model's equations to within
0.5 mV only at tt; at ss and ff the largest difference is a few millivolts (row `resid3_agree`),
while the codes agree within 2 LSB at every corner. The largest differences fall in the first
conversion after `rst_n` rises, which the model does not describe: at ff its first residue is up
to 2.7 mV off (about 1.5 mV referred to the input). The MDAC sweep's fit leaves more than 0.2 mV rms
at ff. At the four crossings every row is met (`crossings.md`). The amplifier's linear swing is ±0.21 V a side at ss against
±0.26 V; the engine's cubic term stays at a bound of its 0 to 0.00488 range (`estimator-eta3`),
and the SNDR rows are met with it. These and every other open item are listed with
their figures in `signoff/pending`.
