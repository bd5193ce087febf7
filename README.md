# puck-loop

puck-loop is a 10-bit, 250 kS/s cyclic (algorithmic) ADC in IHP SG13G2 for the acquisition input of
a sensor hub. It draws under 100 uW from 1.2 V (1.08 to 1.32 V, −20 to 85 C). One 1.5-bit
flip-around multiplying-DAC stage is reused for 13 residue cycles after one sampling cycle, 14
cycles of a 3.5 MHz clock. Its residue amplifier is deliberately low-gain (about 33 dB, stage gain
about 1.88 instead of 2). The gain error and cubic compression are estimated once at power-up by
the calibration engine, which fits the inverse model Vin − k·Vref/2 = η1·Vres + η3·Vres³ from
histograms of the back-end codes beside the shifted comparator thresholds, and every later code is
corrected with it. Full scale is 1 V peak-to-peak differential with a 0.5 V reference.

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

RESULTS_TABLE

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
| `make cpu` | tabulates the CPU time of each bench and corner of the last `signoff run` |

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
| `benches/` | ngspice decks and the command benches `gain`, `conv`, `logic`, `flow` |
| `model/` | `stage.py` (stage equations, fit, rebuild), `estimator.py` (fixed-point estimator), `puck_adc.sv` (real-number model) |
| `rtl/`, `tb/`, `flow/` | the sequencer and the calibration engine, their testbenches, the OpenROAD flow set-up |
| `signoff/` | `puck.toml` (every locked row), `core.toml` (the drawn blocks), the locked limits' copy, the open items |
| `doc/` | design notes, clock phases and ports, the review table `design_review.rst`, layout pictures |
| `tests/` | unit tests, test inputs (`cases/`), planted faults (`faults/`) |
