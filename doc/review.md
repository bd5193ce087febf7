# puck-loop — review table

Each finding of the design review of the plan (R1–R11), the run or test that shows it in this
project, and its result. A later review's cases follow (C1, C2). Results name their run and say
whether they are schematic (every figure here is); "not built yet" means the part that would show
it does not exist yet and the item stands in signoff/pending.

| # | finding | run or test | result |
|---|---|---|---|
| R1 | comparator L must swap only the base pair, so the shift moves L up too | `offset` prints the four signed trip points; project rows `trip_h`, `trip_hs`, `trip_l`, `trip_ls` hold every mismatch sample within 45 mV of +Vref/4, +3Vref/8, −Vref/4, −Vref/8; `tests/test_stage.py::test_thresholds_and_shift_r1` | met: every one of 30 mismatch samples inside its row; means 125.1, 187.3, −125.5, −63.2 mV; the shift moves H by +62.2 and L by +62.3 mV (offset bench, tt, schematic) |
| R2 | cycle 0 must not re-amplify set B's cycle-13 sample | `sw` shorts the amplifier's inputs to vcmi and its outputs together in every gap and through cycle 0 (`clkgen` holds `rst` on all of cycle 0, doc/phases.md); `conv` converts a staircase whose extremes follow each other (+0.44 V after −0.44 V) | at tt, −0.44 V followed by +0.44 V (and the other pairs) give their ideal codes, 0 LSB (conv, schematic); at ss a staircase run stops with 'timestep too small' and ff had not ended (signoff/pending) |
| R3 | the cubic term needs a large-signal sweep | `gain` and `conv` sweep x over ±(3Vref/8 + 45 mV) at k = −1, 0, +1 on both sets and fit beta1, beta3, eps; `tests/test_stage.py::test_fit_recovers_known_cubic_r3` fits a known cubic back | beta3 = −0.040 at tt and −0.049 at ss over the whole sweep (joint fit, rms 0.08–1.1 mV; gain bench, schematic); ff not measured (the sweep stops, signoff/pending); the unit test passes |
| R4 | margins against the real output swing | `gain` prints `largest_residue_v`; the amplifier's linear swing at ss from a private DC sweep | largest residue of the sweep 0.437 V at tt and 0.439 V at ss (the sweep's edge, x = ±0.2325 V), against a linear swing of ±0.245 V a side at ss (signoff/pending: `ota-swing`) |
| R5 | the DAC term of the stage equation was off by 2 | `tests/test_stage.py::test_flip_around_dac_term_r5`: Vin = 0.5 V, k = +1 gives G·0.25 V | test passes |
| R6 | amplifier gain window too wide for the 15 dB row | A0 from `loop`; the radix-2 SNDR needs the model | A0 within 28–36 dB (32.9, 33.5, 32.0 dB at tt, ss, ff; loop bench, schematic); the model's radix-2 SNDR is not built yet |
| R7 | histogram extremes biased by comparator noise | needs the estimator and the model | not built yet (signoff/pending: `estimator`, `model`) |
| R8 | settling at ss with wcs capacitors and cycle-0 overdrive | `gain` at ss; the doubled-phase comparison is not built yet | gain at ss measured (1.889, schematic); the doubled-phase comparison is not built yet (signoff/pending: `gain-doubled-phase`) |
| R9 | the DAC must not act on a latch's old state | `comp` drives `valid` only once the new decision exists; `clkgen` closes the DAC switches only after both `valid`; `decide` prints the decision time (project row `decide` ≤ 5 ns); clkgen's private bench showed the DAC closing 0.40 ns (tt) and 0.64 ns (ss) after a late `valid` | decision 1.21, 2.03, 0.84 ns at tt, ss, ff with 1 mV overdrive (decide bench, schematic); gap + decision at ss is 10.7 ns against 10 (signoff/pending: `gap-ss`) |
| R10 | the model needs per-set gain, memory and a cycle-1 term; residues 1–3 within 0.5 mV | `conv` fits each set apart and prints `resid3_err_mv` (project row `resid3_agree`); the memory term and the model are not built yet | residues 1–3 within 0.16 mV of the stage model at tt (conv, schematic; per-set gains of a joint fit, doc/design-notes.md, Measurement); ss and ff not measured yet |
| R11 | `in_sel` alone can't mark cycle 0 | `clkgen` latches `in_sel` inside the gap (c0) and gates the vin switch with it and set A sampling; A's output-tracking switches carry NOT c0; clkgen's private bench showed vA closed only in cycle 0, never overlapping sA, fA, aA (≥ 7.1 ns at tt) | as described; the waveform check of the vin switch's gate in the top-level deck is not built yet |

## A later review's cases

| # | case | result |
|---|---|---|
| C1 | Calibration has no defined result when the power-up input reaches no decision point (a ±50 mV signal): the engine would load coefficients computed from edges that don't exist. | Held for the plan. The engine and the estimator are not built yet. Their entries in signoff/pending carry the rule: coefficients are loaded only when both sides of every decision point hold a minimum count; until then the engine keeps collecting, uses fixed default coefficients and holds a `cal_done` output low; `logic` tests it. |
| C2 | `first` did not say which decision is on dh/dl, and no bench joins the engine to the core. | Held for the plan. `first` is now defined (doc/phases.md) as high throughout cycle 1, the cycle in which dh/dl settle to and hold D1, and the capture edge as the falling clk edge. The sequencer makes it so (its Icarus bench checks `first` against a hand-written table), and `conv` reads the transistors' decisions at the falling edges and refuses a conversion whose `first` is not high in cycle 1 alone (`tests/test_benches.py`). Replaying the recorded dh, dl, `first` and `sh` through `puck_cal` waits for the engine (signoff/pending: `engine`). |
