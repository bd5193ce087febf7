# puck-loop

puck-loop is analog IP: a 10-bit, 250 kS/s cyclic (algorithmic) ADC in IHP SG13G2 for a sensor
hub, drawing under 100 uW from 1.2 V (1.08–1.32 V, −20 to 85 C). One 1.5-bit flip-around
multiplying-DAC stage is reused for 13 residue cycles after one sampling cycle (14 cycles of a
3.5 MHz clock). Its residue amplifier is deliberately low-gain (about 33 dB, stage gain about 1.88
instead of 2), and the gain error and cubic compression are meant to be estimated once at power-up
(the inverse model Vin − k·Vref/2 = η1·Vres + η3·Vres³) and removed digitally. Full scale is 1 V
peak-to-peak differential with a 0.5 V reference.

This is a first cut: every analog block is a hand-written transistor-level schematic, and the whole
converter converts on transistors: at tt its eight-level staircase comes out at the ideal codes,
with η1 = 0.5314 and η3 = 0.0032 fitted from the MDAC's large-signal sweep (schematic). The calibration engine, the real-number model, the layouts and
the OpenROAD flow are not built yet; `signoff/pending` lists every open item.

## Block diagram

```
          vinp/vinn ─┬─► sw (input bus, cycle 0)           refp refn vcm
                     │        │                               │
                     │   ┌────▼──────────── caparray ─────────▼──┐
                     │   │ set A: CsA CfA (1 pF each, per side)  │  sampling set ◄── OTA out
                     │   │ set B: CsB CfB (1 pF each, per side)  │  amplifying set: Cf flipped to
                     │   └────┬───────────────────────────┬──────┘  OTA out, Cs to DAC level k
                     │        ▼ summing node (reset in gaps)│
                     │      ota ◄── cmfb (switched-cap) ◄───┤
                     │        │ outp/outn (residue, shorted in gaps)
                     └──► comp H, comp L ◄── comparator bus (vin in cycle 0, else residue)
                              │ dh, dl, valid
   clk 3.5 MHz ──► puck_seq (stdcells) ──ph, in_sel, sh──► clkgen ──► switch controls, strobes
   ibias 2 uA ──► bias (mirror tree) ──► vbn, vbp, vbpc, vbcm, vcmi
```

## Results

Every figure is a **schematic** simulation (no block is drawn yet) of the hand-written transistor
netlists in ngspice with the kit's models; none comes from the model, which is not built yet. The
runs are `signoff run signoff/puck.toml` (2026-12-20; its conv and gain fits recomputed from the
same waveforms with the joint fit of `model/stage.py`) and, for `startup`, `power` and the loop at tt, `signoff sim
signoff/puck.toml BENCH --corner C`. Corners: tt 1.2 V 27 C; ss 1.08 V −20 C, wcs passives; ff
1.32 V 85 C, bcs passives.

| row (limit) | tt | ss | ff | status |
|---|---|---|---|---|
| stage gain, gain bench (1.80–1.99) | 1.882 (A), 1.882 (B) | 1.889 (A), 1.890 (B) | not measured | open: the ff sweep stops with 'timestep too small' |
| loop phase margin, loop bench (≥ 60 deg) | 95.2 | 117.7 | 94.3 | met |
| CMFB phase margin, loop bench (≥ 45 deg) | 91.1 | 106.5 | 92.1 | met |
| comparator offset sigma, 30 samples (≤ 15 mV) | 7.1 | – | – | met (tt, samples) |
| trip points H, H shifted, L, L shifted (project rows) | 125.1, 187.3, −125.5, −63.2 mV (means of 30) | | | met |
| comparator decision, 1 mV (project row ≤ 5 ns) | 1.21 ns | 2.03 ns | 0.84 ns | met |
| start-up to ±10 mV common mode (≤ 10 us) | not measured | 3.0 us | CM settles 10.9 mV high | open |
| power, tt (≤ 100 uW) | not measured | | | open: the run stops with 'timestep too small' at 12.3 us |
| staircase, calibrated codes vs ideal, tt (≤ 2 LSB) | 0 LSB: all eight levels give their ideal code | | | met |
| staircase, codes and residues vs the stage model (≤ 2 LSB, ≤ 3 mV; residues 1–3 ≤ 0.5 mV) | 0 LSB, 0.16 mV, 0.16 mV | not measured | not known yet | open: a staircase run at ss stops with 'timestep too small'; ff had not ended |
| SNDR, radix-2 gain, settling (model rows) | | | | open: model not built |
| logic and flow rows | | | | open: engine and flow not built |

Figures beside the rows (schematic): amplifier A0 32.9 / 33.5 / 32.0 dB, unity-gain frequency
5.3 / 8.8 / 5.1 MHz, OTA 27.6 / 27.1 / 29.0 uA, bias 5.3 / 5.2 / 5.5 uA including the 2 uA bench
current, vcmi 0.48 / 0.57 / 0.40 V (tt / ss / ff, loop bench); comparator 2.34 uW at tt (decide
bench); clkgen 3.8 uW and stdcells 1.0 uW at tt (clkgen's own private bench). The comparator's
input-referred noise is a .noise estimate: 0.53–0.58 mV rms at tt.

`signoff/pending` lists every open row, part and budget with its reason.

## Set-up and use

On a fresh machine of this kind (Debian with the kit under `$PDK_ROOT`, ngspice, Yosys, Icarus and
the sign-off command on the PATH):

    make            # the whole converter converts the staircase at tt; prints the results table
    make check      # builds from source, unit tests, sequencer bench, signoff run, open items

`.ci/run` installs what the checks use (Debian packages where missing, numpy and pytest from PyPI)
and runs `make check`. Other targets: `make seq` (re-synthesise the sequencer's stdcell netlist),
`make corners` (every bench at tt, ss and ff, one after another).

The project needs the sign-off command **`signoff`** (installed on this kind of machine; `signoff
help`). `make check` runs `signoff run` whole on each configuration in `signoff/`. Its last line is
the verdict, and only **SIGNOFF PASS** means signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which CI prints.

## Repository

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `ota`, `cmfb`, `bias`, `comp`, `caparray`, `sw`, `clkgen`; `puck_seq` (generated stdcell netlist); the levels `puck_mdac` and `puck_core` |
| `benches/` | ngspice decks (`loop`, `startup`, `offset`, `decide`, `power`, `mdac_sweep`, `staircase`) and the command benches `gain`, `conv` (Python) |
| `model/` | `stage.py`: the stage equations, the cubic fit, the code rebuild |
| `rtl/`, `tb/` | the sequencer's SystemVerilog, its synthesis script, its Icarus bench and hand-written cycle table |
| `signoff/` | the sign-off configuration, the locked limits (an identical copy), the open items |
| `doc/` | `phases.md` (clock phases and ports), `design-notes.md`, `review.md` |
| `tests/` | unit tests of the measurement code |
