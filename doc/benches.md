# puck-loop — testbenches

The analog testbenches are plain ngspice decks in `benches/`. The command benches (`gain`, `conv`,
`memory`, `model`, `logic`, `flow`) write a deck into their run folder, replace `$ROOT`, `$HEADER`
and `$NETLIST` with the paths that signoff gives, run it and read its output. This page gives the
set-up of each deck and the figures it prints.

## Drawn blocks alone

These decks run in `signoff/core.toml` on the extracted blocks.

| deck | set-up | figures printed |
|---|---|---|
| `core_ota.sp` | The bias cell with the bench current sets every gate. The inputs sit at vcmi behind 3 kOhm, the reset switch's resistance at ss. Each output carries its amplification-phase load, which is the CMFB cell with its refresh capacitors on the outputs (phi1) and 2 pF of MIM for the other set and the comparators. | `a0_db` (differential gain at 1 kHz), `gm_us` (one input device), `ota_ua` (supply current), `swing_v` (the smaller of `swing_pos_v`, `swing_neg_v`) |
| `core_cmfb.sp` | The amplifier and its bias cell with the inputs at vcmi behind 3 kOhm and 2 pF of MIM on each output. The CMFB's phases come through 50 Ohm at 3.5 MHz, non-overlapping by 2 ns as `clkgen` gives them. Supplies and sources rise from 0 in 100 ns. After 25 clock periods (7.1 us) the output common mode is read at the end of each phase of the last four periods, which holds every charge kick that the switches leave. | `cm_err_mv` (largest distance of those readings from vcm), `cm_mv` (the last reading's offset with its sign) |
| `core_caparray.sp` | Each top plate in turn is driven through 50 Ohm with 1 V at 1 MHz while every other net is held at AC ground by a 0 V source. The current into a bottom plate's source gives that capacitor with the wiring that the extraction adds between the plates. | `ratio_ap_pct` and the other three (Cs/Cf − 1 of each set and side, in percent), `ratio_err_pct` (the largest in magnitude), `set_err_pct` (the largest relative difference between the two sets' stage gains 1 + Cs/Cf on one side, in percent) |
| `core_sw.sp` | The switch block with set A's Cs bottom plates on the output (sA closed, every other switch open) and the capacitor array behind it. The output is held at vcm (0.55 V), and 1 uA is drawn from `csAp` through the closed gate, once in each direction. The drop gives the on-resistance where it is largest, with both devices near threshold. A second pair of runs reads the top-plate switch tA at vcmi's 0.65 V. | `ron_kohm` (sA at 0.55 V), `ron_top_kohm` (tA at 0.65 V) |

In `core_ota.sp` the figure `gm_us` comes from a copy whose outputs are held at 0.55 V. The linear
swing a side is half the differential output at which the incremental gain of a DC sweep of the
input difference falls to 90 % of its peak.

## Amplifier and bias

| deck | set-up | figures printed |
|---|---|---|
| `loop.sp` | Loop gains of the amplification phase by double injection, differential (+, −) and common mode (+, +), each with the CMFB refresh capacitors on the outputs (phi1, clk high) and on vcm and vbcm (phi2, clk low). The lower margin of the two phases is printed. | `pm_deg`, `ugf_mhz` (differential), `cmfb_pm_deg`, `cmfb_ugf_mhz` (common mode), and from an open-loop copy `a0_db`, `ota_ua`, `bias_ua` (bias cell with the bench current), `vcmi_v`, with `gm_us` from a copy whose outputs are held at 0.55 V |
| `bias_match.sp` | The bias cell and the amplifier at their operating point, with the CMFB replaced by its settled balance (cmc − vbcm = output common mode − vcm, where the refresh capacitors carry no charge from phase to phase). An ideal differential feedback of 0.44, the amplifying phase's β, holds the summing nodes at vcmi. Each mismatch sample is one operating point. | `cm_mv`, `out_diff_mv` |
| `beta.sp` | Set A amplifies with k = 0 and set B tracks the output, with every switch gate at a DC level as in `noise.sp`. The amplifier's outputs are held at 0.55 V and its inputs are the summing nodes. At 1 MHz, Cf is the capacitance from the outputs to the summing nodes and Ctot all the capacitance on the summing nodes, the amplifier's input included. | `ctot_ff`, `cf_ff`, `beta` (Cf / Ctot) |

`loop.sp` uses Tian's double injection. A 0 V series probe and a shunt current probe sit at each
amplifier output, with one copy of the circuit for each injection, and

    T = (Tv·Ti − 1) / (Tv + Ti + 2),   Tv = −va/vb (series voltage),   Ti = −ia/ib (shunt current)

where a is the amplifier side and b the load side. The probes leave the operating point untouched
and keep the loading of both sides. Two bench-only elements stand in for the switched circuit and
are open over the sweep from 1 kHz to 1 GHz. The 1 MH inductors give the summing nodes their DC
level (vcmi), which the reset switch gives them in the converter. A 1 GH inductor from a
behavioural source gives `cmc` its switched-capacitor steady state, V(cmc) = vbcm + Vcm(out) − vcm.
`core_ota.sp` uses the same element for `cmc`.

## Comparator

| deck | set-up | figures printed |
|---|---|---|
| `offset.sp` | Comparators H (trip +Vref/4, shifted +3Vref/8) and L (trip −Vref/4, shifted −Vref/8), connected as in `phases.md`. Each transient is one track, sample and strobe. A DC differential input is bisected for each comparator in 8 halvings of 120 mV (0.47 mV), first with sh = 0 and then with sh = 1. The sources are changed with `alter` only, so a mismatch sample stays the same over all runs. | `trip_h_mv`, `trip_hs_mv`, `trip_l_mv`, `trip_ls_mv` (signed differential trip points), `offset_mv` (trip_h_mv − 125), `offset_l_mv` (trip_l_mv + 125) |
| `decide.sp` | Comparator H with sh = 0 and the clock of one 285.7 ns cycle. `smp` falls at the cycle's start (the sample), `stb` falls 0.3 ns later (reset) and rises 1.5 ns after `smp` (strobe), and `smp` rises 12 ns after the edge (track). Each transient holds two cycles. The first decides the opposite way with 30 mV of overdrive (the old state), and the second is measured. The trip point is first found to 0.12 mV by bisection with the same history, then the input is driven 1 mV beyond it. | `decide_ns` (+1 mV), `decide_neg_ns` (−1 mV), `decide_max_ns` (the larger), `valid_low_ns` (how long `valid` is low in the measured cycle after `stb` falls), `iavg_ua` and `power_uw` (the cell's vdd current over the measured cycle at +1 mV) |

In `decide.sp` the bisection's previous decision is low for the +1 mV case and high for the −1 mV
case. The charge drawn from vcm and the references is not in `power_uw`.

## MDAC and converter

| deck | set-up | read by |
|---|---|---|
| `mdac_sweep.sp` | The MDAC (`puck_mdac`) amplifies one DC input for each group of six cycles (cycle 0 and five residues). The comparators are present as the bus load, and their decisions are replaced by the bench's DAC code (`stimuli.spice`, written by `benches/sweep.py`). The residues are read from the output at each sample instant. | `gain`, `model`, `conv` |
| `staircase.sp` | The whole converter (`puck_core`, every analog block as transistors and the sequencer's stdcell netlist) converts an eight-level DC staircase. `stimuli.spice`, written by `benches/conv.py`, holds the input levels, `sh_req` and the reset. The decisions, `first` and the residue are written out. | `conv` |

### Command benches

A command bench runs in `$SIGNOFF_DIR` with the corner's models in `$SIGNOFF_HEADER` and the cells
in `$SIGNOFF_NETLIST`. Its decks are plain ngspice files whose `$ROOT`, `$HEADER` and `$NETLIST`
words are replaced by those paths (`benches/sim.py`). A simulation that fails, a missing output or
a line that does not parse raises, and the bench exits non-zero. The bench clock is
`benches/clock.spice`, and every other source edge is 1 ns long in four straight pieces.

The `conv` bench works in three steps:

1. The MDAC sweep that the bench runs at the corner gives the stage model (each set's gain and
   offsets, the cubic and DAC terms, the memory and cycle-1 terms) and from it η1 and η3.
2. `puck_core` converts the staircase in two runs of four levels, side by side with the sweep.
   Every second level has D1 shifted, and each level lies across mid-scale from the one before.
   The decisions are read from `dh` and `dl` at each falling `clk` edge and aligned by `first`, and
   the residues are read from the output at each sample instant.
3. The codes are rebuilt with η1 and η3 and compared with the ideal codes (`max_err_lsb`) and with
   the stage model's codes for the same inputs (`code_err_lsb`). Each residue is compared with the
   stage model fed the transistors' own input, decision and previous charges for that cycle
   (`resid_err_mv` for cycle 1, `resid3_err_mv` for cycles 1 to 3).

## Sequencer testbench

`tb/puck_seq_tb.sv` checks `puck_seq` against the cycle table `tb/puck_seq_table.txt` (`make
seq-tb`). Each row of the table is one half period of `clk`. A quarter period into the half the
testbench applies the row's `rst_n` and `sh_req`, and 1 ns before the edge that ends the half it
compares `ph`, `in_sel`, `sh` and `first` with the row. The compare is 4-state, so x or z fails,
and every output is checked at both clock edges. `rst_n` is also pulled low before the first edge,
and the outputs are checked for known values 1 ns later. Any failure prints a FAIL line, and the
run ends with "N passed, M failed" and exits non-zero on a failure. The testbench runs on the RTL
and on the gate-level netlist, which has the same module name.
