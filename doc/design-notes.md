# puck-loop — design notes

Each note is a design failure met while building the converter, with its cause, its fix and the
run that shows it. Figures are schematic simulations unless a note says otherwise.

## Switches (sw, insw)

- **Mid-rail transmission gates at ss are nearly open.** A 1u/2u gate measured 75 kOhm at 0.55 V at
  ss against 4.7 kOhm at tt (private DC deck `ron.sp`), because both devices sit near threshold.
  Mid-rail switches are 8u/16u, and switches at vcmi rely on the PMOS.
- **The sampling switch was 5.6 kOhm at ss** (`core_sw`, extracted) against 1 kOhm. Six 8u/16u gates
  a side give 0.937 kOhm. Their risers put 330 fF on `outp` instead of 135 fF and cost about 0.01 of
  stage gain, and vcm now runs between the summing-node and output buses to shield them.
- **Wide single-finger devices read far weaker in the kit model.** A 64u single-finger PMOS read
  1 MOhm against 0.44 kOhm with ng = 4. Devices use fingers of at most 8u (NMOS) and 16u (PMOS).
- **The input switch cannot be bootstrapped**, because a gate at vdd + vin forward-biases a PMOS
  bulk at vdd beside it. THD at ss then follows the NMOS width: −67.5, −72.6 and −75.5 dBc for
  32u/64u, 64u/64u and 96u/96u gates (scratch runs read 3 ns after the edge). `insw` is 64u/64u.

## Residue amplifier and bias (ota, cmfb, bias)

- **One 1.5 um input device gave 28.5 to 29.8 dB** against about 34 dB, because the kit's NMOS gm·ro
  is only 23 to 29 there. Two stacked 0.75 um devices give 32.0 to 33.5 dB (loop bench). An unequal
  split reached 36.9 dB at ss, past the 36 dB that the 15 dB SNDR row allows.
- **Mirrors were off** (loads at 12.1 uA instead of 14 uA) because replicas had other finger widths
  than the devices they copy. Every amplifier and bias device is built from one unit finger.
- **The bias could stay off** with vcmi near 0.1 V, because the mirror cascodes are gated by vcmi and
  vcmi is fed by those mirrors. A start-up follower (XMS1) lifts vcmi and carries under 0.1 nA after.
- **vcmi sits below the plan's 0.6 to 0.7 V** (0.52, 0.62 and 0.43 V at tt, ss and ff), because
  vcmi = VGS1 + 0.15 V keeps the tail at 0.15 V, where a fixed 0.65 V would squeeze the pair at ss.
- **The linear swing is short of ±0.26 V a side** (open, `ota-swing`). `core_ota` reads ±0.212,
  ±0.209 and ±0.195 V at tt, ss and ff (extracted). The sweep's cubic fit takes up the compression
  and leaves 0.153 mV rms at ss and 0.239 mV at ff (open, `sweep-fit`).
- **At ff the output common mode settled 10.9 mV above vcm** (startup), because the CMFB's refresh
  switches release NMOS channel charge onto the refresh capacitors while their PMOS is off. With
  100 fF instead of 50 fF the error fell to +7.0 mV (startup at ff), and 100 fF was adopted.
- **The bias references moved the output common mode by 4.7 mV sigma** (bias_match, 30 samples),
  because the single fingers XMR4 and XMP1 set the load current against the tail. Six unit fingers
  give 2.52 mV sigma at tt, ss and ff for 6 uW more.

## Comparator (comp)

- **Plates did not settle at ss** and were 38 mV off at the strobe, because the switches to vcm sat
  below threshold. The input plates now drop to vss and the gates reset to vdd.
- **Trip points were low by 3.4 %**, because the strobe kicks the floating gates and the threshold
  plates recover through unequal devices. Four-times larger threshold and shift switches and 50 fF
  integration capacitors take the error to −0.35 % (offset bench, tt).
- **valid rose 0.1 ns before q had flipped** (ss, 1 mV overdrive). An XOR of the StrongARM outputs
  passes a droop of both, so an AOI33 now also waits for the latch output that moves last.
- **Offset sigma was 12.5 mV** (30 samples, tt), because a step on the cross-coupled NMOS moved the
  trip point as much as one on the input pair. Larger latch and input devices gave 9.2 mV, and the
  integration capacitors 7.2 mV.
- **Noise is over its budget** (open, `comp-noise`). `comp_noise.sp` gives 0.55, 0.45 and 0.68 mV rms
  at tt, ss and ff against 0.4 mV (model bench, whole run of 051bc5b). The sampled part at tt is
  0.45 mV, above kT/C because the lv PMOS reset gives 1.85 times its variance. Meeting 0.4 mV needs
  about twice the input capacitance.
- **The noise deck's first figures were wrong.** With 5 ns of tracking the attenuation read 0.33 at
  ss instead of 0.667, so the second decision tracks for 49 ns, and `reset` had discarded `alter`.

## Clock generator and sequencer (clkgen, puck_seq)

- **Timing margins were 36 ps and 149 ps**, because the release path had one gate more than the
  `rst` path. Four long-channel inverters on each side give at least 0.30 ns at tt, ss and ff.
- **The gap spreads over the corners** (open, `gap-ss`), 8.64 ns at ss against 4.65 ns at ff, because
  the crossing inverter's threshold sits below half the supply at tt and above it at ss. With the
  comparator's 2.0 ns at ss the gap and decision take 10.7 ns against 10 ns.
- **rst fell past the flip at ss** once the summing-node short and three output gates loaded it.
  `rst` and `rstb` now come from `cg_drive` (10 % of vdd at 12.00 ns, the flip at 12.10 ns).
- **The clear cannot take its set from `phl`**, which changes inside the gap. `ry`, a latch of `phl`
  closed from T2 to the flip, picks the set.
- **Icarus cannot compile the kit's stdcell Verilog**, so the gate-level sequencer run is not in CI.

## Sampling-set memory (sw, clkgen)

- **A set kept 1.29e-3 of its last amplification in its next sample** (memory at ss, design review
  D1). The set's plates are now shorted side to side in the gap before it samples (`clrA`, `clrB`),
  and R1 carries 1.2e-4 at ss.
- **The summing-node reset left about half its difference at ss** (V4). An 8u/16u short between the
  summing nodes and three 8u/16u output shorts give 0.100, 0.192 and 0.086 of the gap at tt, ss and
  ff (memory, whole run of 051bc5b, extracted core).
- **The shorts cost β** (open, `feedback-beta`). The top-plate short adds 28 fF to the summing node,
  and each 4u of summing-node short about 9 fF. `make beta` gives 0.387, 0.393 and 0.378 at tt, ss
  and ff against 0.435 (extracted core), and the stage gain still holds its row.
- **The memory rows failed on the extracted netlist because of where the bench read.** The run of
  2026-12-21 read 1.49e-3 (R1) at tt, because the array couples the sets (tAp to tBp 3.3 fF) and the
  other set's clear moved a floating set's plates. Each sample is now read while its plates are
  still driven (3.6e-4 at tt).

## Settling at ss (design review R8)

- **The ss amplification did not settle to a gain term.** With 1 uA a finger, `make gain-doubled`
  (extracted core) fitted 0.14 mV rms with the period doubled and 0.57 mV at the nominal period, with
  a vin memory of 1.0e-2 and a cycle-1 gain of 6.9e-3. Three attempts added current:

  | attempt | ss sweep fit (gain) | model at ss | outcome |
  |---|---|---|---|
  | every mirror 1.5 times | 3.25 mV rms | | vcmi's resistor raised the tail to 0.22 V |
  | 1.5 times, vcmi resistor at two thirds | 0.130 mV rms | 46.9 dB (sine), 58.2 dB (noise) | the sampling lag remained |
  | as above, three tA gates a side | | 58.5 dB (sine), 58.6 dB (noise) | adopted, 85.2 uW at tt against 58.3 |

  On the adopted cells the doubled period changes the gain by 0.99981 (A) and 0.99988 (B) and leaves
  0.19 / 0.07 mV rms, inside the nominal fit's own residual.
- **The sampling lag biased the sine calibration at ss.** The held sine lagged vin by 26 ns, which the
  comparators do not see, and η1 read 0.5205 against 0.5289 (44.5 dB). Three tA gates a side remove
  it. `benches/sample.sp` holds a copy of the tA gates and drivers that must follow `sw` and `clkgen`.

## Residues against the model

The first three residues of the staircase depart from the sweep's model by up to 0.25 mV at tt,
1.81 mV at ss and 2.70 mV at ff (`conv`, extracted core) against 0.5 mV (open, `resid3_agree`).
The largest departures fall in the first conversion after reset of each run (R1 of the −439 mV
level), and the second levels stay within 0.63 mV at ss and 0.46 mV at ff. Three attempts were
judged on the clean-clone run's waveforms and single reruns:

1. *A warm-up conversion at mid-scale before the first level.* The −439 mV level's R1 departs by
   −0.02 mV at ff (run's worst 0.54 mV) and −1.10 mV at ss. Not adopted, because it adds 4 us to
   each staircase run (a third more of `conv`'s CPU) and ss stays over 0.5 mV.
2. *More terms in the fit* (k·x, |k|·x, x², a cubic for each set, x⁵). The residual falls from 0.153
   to 0.132 mV rms at ss and from 0.239 to 0.195 mV at ff, but the worst departures stay at 1.74 to
   1.89 mV (ss) and 2.16 to 3.18 mV (ff), and the second levels at 0.62 to 0.80 mV at ss.
3. *Two more sweep groups at the staircase's x = ±0.189 V, k = ∓1* (fit 0.165 mV rms at ss, 0.235 mV
   at ff). The second levels come within 0.24 mV (ss) and 0.34 mV (ff), but the first levels still
   depart by 1.52 and 2.73 mV. With the warm-up of attempt 1 the run reaches 0.52 mV at ss and
   0.43 mV at ff. Not adopted for the cost.

## Residue noise (noise.sp)

- **The operating point failed with signoff's rshunt of 1e12**, and a second .noise failed at ss from
  the state the first left. The deck sets 1e11 and runs `reset` before each analysis.
- **Leakage read as noise** (973 uV rms at ff from 10 Hz), because .noise integrates its 1/f² density
  as if the summing node were never reset. The reset leaves it about 280 ns, so the leakage
  generators are taken from a run from 180 kHz.
- **To 1 GHz the held residue was 1.7 % short.** It is integrated to 10 GHz with a 100 GHz check, and
  the shares are summed from the generators, which ngspice's per-device OSDI entries are not.

## Layout

- **Generator gate pads at L = 0.13 um break Metal2 spacing.** `cmfb` and `sw` draw these devices
  with `viagate 0` and join the gates on Metal1.
- **Via4 cannot sit on a MIM's bottom plate.** Each unit reaches its track through a Metal5 tab into
  a 3 um channel, which with the dummy ring makes the array 21,681 um² against the plan's 8,000 um².
- **Cs/Cf differed by 0.085 % from wiring**, because each top plate sat beside more Cf edge. Cs and
  Cf alternate down each column with the mirror column flipped, and the worst error is 0.056 % at ff.

## Stage model and logic

- **Set B's gain read 0.915 at tt** while its residues showed 1.88, because its gain and the DAC term
  were one column of the fit. One joint fit of both sets gives 1.882 / 1.882 and refuses a sweep
  that leaves a term undetermined.
- **Set A carries a middle-level DAC offset**, 0.57 mV more with its Cs at vcm than at the references
  (not yet traced to a device, and the zA path is where to look). The model's `dac_zero_a` and `dac_zero_b`
  take the fit from 0.23 to 0.097 mV rms at tt. At ff the model gives 56.9 dB with it, 58.4 without.
- **The logic testbenches had faults of their own.** Icarus and Verilator read short lines
  differently, the wait for the last D14 edge resumed before the counting block, and a memory of
  mu = 1.3e-2 made the SV and Python residue chains part. The reader counts words by byte value,
  the testbench waits on the counter, and the comparison test keeps mu at 2e-4.
- **A stopped calibration is a figure.** With a planted DAC decode slip `cal_done` never rose and
  the bench exited 1, which signoff counts as a crash. The testbench now prints `cal_done = 0`.

## Calibration engine and estimator

- **η3 is not observable at 2^17 conversions** (open, `estimator-eta3`). Solving η1 and η3 together
  let the span noise move β3 by ten times its value. η3 is held to its bounds and η1 fitted last.
- **A radix-2 start put the back end's missing codes in the first windows.** The estimate starts
  from η1 = 17/32, and a short schedule repeats only a phase with too few counts.
- **A signed compare against an unsigned window** made every conversion above the centre miss, and
  the weight ring's first reset image put u4 after u3. Both are fixed in the RTL.
- **The flow left 0.05 ns of hold slack** with the 5 % derate. HOLD_SLACK_MARGIN 0.25 gives 0.138 ns.
- **Routing did not converge for the first engine** (12,171 cells). The smaller engine at 30 %
  utilisation with padding beside each cell routes to 0 violations in 4 min 42 s on 2 cores.

## Testbenches

- **The loop bench printed margins from a wrong operating point at ss.** It sets `rshunt=1e10` and
  prints nothing unless the summing nodes and output common mode sit at their levels, and its
  conditions use `gt` and `lt` because `>` redirects output. `reset` between op and ac ends a hang.
- **The sampling bench read its own artefacts**, a flat input before the first sample (−63 dBc) and
  the top-plate kick after the edge. The sine now runs from the start and is read as tA opens.
- **The staircase's first level was converted before the common mode settled** (2.9 to 3.9 mV off
  at ff). `rst_n` now rises at 3.0 us, past the 2.43 us start-up at ff.

## Simulation time

- **The print step capped the time step.** `.tran 0.5n` capped the MDAC sweep at 0.5 ns (24 minutes
  at tt). A time point costs about 30 ms, mostly for the comparators, clkgen and stdcells.
- **Long transients stopped with 'timestep too small' at clock edges.** Bench sources were made to
  rise with the supply in 100 ns, NMOS gate capacitors replaced MIM decoupling whose strap made a
  node with no capacitance, and rshunt = 1e12 went into puck.toml for nodes held by capacitance alone.
- **The step cap trades cost against stops.** A 2 ns cap costs about 0.56 CPU-minutes a simulated us
  of the core against 1.2 at 0.5 ns, but stopped startup at ff and a staircase at ss. KLU at 0.5 ns
  ran the stopped runs through (a staircase run 18 CPU-minutes instead of 24 at 0.25 ns).
- **A staircase run at ss stopped at 7.286 us** (refn, 0.5 ns with KLU). A rerun at 0.25 ns left the
  stop message in the output, so signoff left the conv rows unmeasured (whole run of 2026-12-21
  evening). The start-up deck stopped at the ss_hv crossing (3.572 us, `make crossings` on
  a9bb405). With the bench clock of the notes below it runs through there (1.571 us, `make
  crossings` on fe6bf9d), and every crossing row is met.
- **The whole run outgrew its budget** (open, `ci-time`). The clean-clone run of 051bc5b took 72
  minutes on twelve signoff slots, and `signoff run signoff/puck.toml` 400 CPU-minutes against 360.
  The conv bench was the longest, with 117 to 133 minutes of analysis time a corner.

- **A stop 0.3 ns into a clock edge could not be recovered by a smaller step.** With a 2 ns cap the
  startup deck stopped at 3.286 us at tt (refp) and 5.572 us at ff (vinp), each 0.3 ns after a
  rising edge, where the clock buffer's input inverter starts to switch. itl4 = 50 and the default
  solver in place of KLU stopped at the same instant. Cause, read in ngspice's source: after a
  failed Newton step the kit's OSDI models take their terminal voltages from the failed iterate
  (the built-in models restart from their own predicted state), and PSP has no limiting, so once
  one attempt diverges no smaller step converges (open as `simulator-retry`, a tool item). Fix in
  the bench: each source edge is four straight pieces of 0.25 ns (`benches/clock.spice`,
  `sim.edge`), so ngspice puts a time point at each corner and limits the step after it. The
  startup deck then ran through at tt, ss and ff (2.43, 1.86 and 2.43 us, as at 0.5 ns).
- **A staircase run at ff stopped in a quiet stretch 4.6 ns after a rising edge** (1.433 us, before
  the reset ends, 2 ns cap). Nothing switched there, and the step had doubled from 0.17 to 0.88 ns.
  itl4 = 50 and the default solver stopped at the same instant, while trtol 7 or time points every
  1 ns from 2 to 14 ns after each edge ran through. Fix: the bench clock has corners at those times
  after both edges (the memory bench had kept such a grid as a separate source, which goes). The
  six staircase runs at tt, ss and ff then ran to their ends, and conv gave 1, 1 LSB, 0.22, 0.27 mV
  at tt, 2, 1, 1.81, 1.81 at ss and 2, 2, 2.69, 2.69 at ff (max_err, code_err, resid_err,
  resid3_err), within 0.02 mV of the 0.5 ns runs of 051bc5b.
- **A looser truncation-error tolerance moves the residues** (budget attempt). trtol 50 and 100 on
  the first staircase run at tt took 21 and 30 % less CPU than trtol 20 but moved R1 to R3 by up
  to 0.45 and 1.1 mV, against the 0.5 mV row, and changed late decisions of three levels. trtol
  stays 20.
- **The 2 ns cap saves less than planned** (budget attempt). A staircase run costs about 1.0
  CPU-minutes a simulated us with eight runs on the 8 cores (0.5 ns cap: 1.8 on a 2.5 us slice),
  and the MDAC sweep 0.8. The truncation error, not the cap, sets most time points (1,870 a us of
  the whole core at 4.3 Newton iterations each, about 7 ms an iteration), and a 5 ns cap cost the
  same as 2 ns on the slice.
- **The whole run still exceeds its budget** (open, `ci-time`). The clean-clone `.ci/run` of
  ed6da5c took 59 minutes on 8 cores and 382 CPU-minutes summed over its runs, against 40 minutes
  and 200 (051bc5b: 72 minutes and 400). `signoff run signoff/puck.toml` spent 46 minutes on the
  rows and 11 on the planted faults (26 before, with the model fault at one corner now). Each of
  gain, model and conv now runs its own sweep, six more than before. ngspice's analysis time of
  each bench (`make cpu`, elapsed with about 16 runs on the 8 cores, 644 minutes in all against
  379 CPU-minutes, so about 1.7 times the CPU) in minutes:

  | bench | runs a corner | tt | ss | ff |
  |---|---|---|---|---|
  | conv (2 staircase runs of 19.3 us, 1 sweep of 14.6 us) | 3 | 97.5 | 96.5 | 95.0 |
  | model (sweep, sampling deck, two noise decks) | 4 | 33.0 | 32.4 | 32.5 |
  | gain (sweep) | 1 | 29.8 | 30.0 | 30.6 |
  | memory | 2 | 24.8 | 22.6 | 17.3 |
  | startup (5 us) | 1 | 7.6 | 7.3 | 8.4 |
  | power | 1 | 10.8 | | |
  | offset (30 samples) | 30 | 32.4 | | |
  | sample, decide, loop | 1 each | 4.8, 4.3, 3.8 | 4.9, 4.4, 4.2 | 3.8, 4.4, 1.0 |

  Figures before and after (051bc5b against ed6da5c): the model's SNDR after the sine calibration
  59.8, 59.2, 58.6 dB against 59.8, 58.9, 58.5 at tt, ss and ff, and after the noise calibration
  59.1, 59.0, 57.9 against 59.0, 58.7, 58.2; settle 0.10, 0.11, 0.54 against 0.43, 0.11, 0.44 dB;
  conv 1, 1, 2 LSB and resid_agree 0.22, 1.81, 2.70 mV against 1, 1, 2 and 0.22, 1.81, 2.69; every
  other row within its last digit. The settle figure at tt moved from 0.10 to 0.43 dB. The 2^17
  calibration gave 59.83 dB in both runs, while the 2^19 calibration's η1 (0.538345) lies 0.11 %
  below the 2^17 one (0.538925) and gives 59.40 dB, so the move lies in the longer calibration,
  whose parameters changed in the fourth digit with the sweep at 2 ns. The row holds with 0.57 dB
  to spare. The model's SNDR at ss fell by 0.26 and 0.28 dB after the sine and noise
  calibrations. Its parameters come from the new sweep, and which of them moved it was not traced.
- **The split of the budget at the measured cost.** Set again from the simulated microseconds of
  each bench (three corners) and the cost measured above (1.0 CPU-minute a us of the whole core,
  0.8 of the MDAC, with the cores shared), the benches alone come to about 300 CPU-minutes, so no
  split of section 10 sums to 200 at this cost. Estimates, not measurements of each bench:

  | bench | simulated us | estimate (CPU-minutes) | section 10 |
  |---|---|---|---|
  | conv | 116 whole core, 44 MDAC | 151 | 70 |
  | model | 44 MDAC, sampling and noise decks | 40 | 25 |
  | gain | 44 MDAC | 35 | 12 |
  | memory | 33 MDAC | 26 | 12 |
  | startup | 15 whole core | 15 | 8 |
  | power | 6.3 whole core | 6 | 5 |
  | offset, sample, decide, loop | short decks | about 20 | 20 |
  | planted faults | one model run, sample at three corners, 30 bias samples, two logic runs | about 25 | 20 |

  Meeting 200 needs the cost of a time point or the number of time points roughly halved, for
  example by a truncation-error tolerance shown not to move the residues, or by fewer simulated
  microseconds in the sweeps.

- **The submitted run of a8abedd timed out in CI.** The model bench at tt passed its 60-minute
  time-out, and the whole run passed CI's two hours. Twelve signoff slots shared the cores among
  about 18 ngspice runs, because model and conv each run several decks at once. The machine was
  also slower: a 2 us slice of the MDAC sweep, alone on one core, took 185 s on 2026-12-22
  evening, where 0.8 CPU-minutes a us (96 s) had been measured with the cores shared on ed6da5c.
  Fix: time-outs for a slow machine that shares its cores (model 120 minutes, flow, sample,
  decide and loop 60, logic 30), `SIGNOFF_JOBS` set from the machine (half again as many slots as
  `nproc`, so that conv starts early), and less work a run (the notes below). With one slot a
  core on 8 cores, conv had not started 20 minutes into the run, while the model, gain and
  startup benches held the slots.
- **Where a time point goes** (slices of the MDAC sweep at tt, private decks in /tmp, one run a
  core). A 4 us slice took 10,067 time points and 34,900 Newton iterations, 11.6 ms each; 90 % of
  the time is the devices' load (ngspice's rusage), and a profile puts half of it in PSP's
  evaluation. Of a cycle's 617 time points, 330 lie in the 15 ns after the rising edge and 160
  after the falling edge. Measured changes, with the largest local change of a residue (its
  difference less 1.86 times the previous residue's):
  - source edges in one straight piece instead of four: 8 % less CPU, under 0.03 mV;
  - clock corners every 2 ns instead of 1 ns: 3 % less, 0.02 mV;
  - a 5 or 10 ns step cap: slower than 2 ns (not finished when the 2 ns run ended);
  - reltol 1e-3: 40 % less, up to 0.14 mV; a staircase at ff then stopped at 1.14 us (refp),
    so it is not used (reltol 3e-4: 21 % less, up to 0.09 mV, not tried on a whole run);
  - trapezoidal integration in place of gear: 17 % less (8,317 time points), up to 0.07 mV,
    mostly of one sign. Trap's error constant (1/12) is smaller than gear's (2/9), so at one
    truncation tolerance it takes longer steps. Adopted. One figure moves with it: the decide
    bench's supply-current integral over one decision gives 3.35 uW at tt with trap against
    2.34 uW with gear (signoff sim of decide on bf3a233), while the power bench's average over 22
    cycles gives 85.65 uW with trap against 85.7 with gear (ed6da5c). Which of the two
    comparator readings is nearer was not traced (`comp-power`).
  - the two comparators left out: 33 % less, up to 0.09 mV. Not used: they load the bus.
- **Merged fingers stopped an operating point** (budget attempt). Magic extracts the amplifier's
  10 devices as 140 fingers. One device of m fingers for each parallel set, with the fingers'
  junctions summed, gave the same sweep residues to 1 uV and 5 % less CPU on the slice. The noise
  deck's operating point at ss then failed (gmin and source stepping, both integration methods),
  while the netlist of 140 fingers solves it. Not used.
- **offset** bisects each trip point in 8 halvings of its 120 mV window (0.47 mV) instead of 11
  (60 uV), a thirtieth of the 15 mV sigma row; 27 % fewer transients.
- **The configurations outside CI follow.** `benches/crossings.toml`, `beta.toml` and
  `gain_doubled.toml` take trap too. Their recorded results (`doc/crossings.md`, `feedback-beta`,
  review R8) come from gear runs before it and were not rerun.
- **The whole run with these changes** (open, `ci-time`). The clean-clone `.ci/run` of bf3a233
  took 98 minutes on 8 cores and 631 CPU-minutes on the slower machine, with 12 signoff slots:
  77 minutes on the rows and 19 on the faults. puck.toml gave SIGNOFF OPEN with every row met but
  `resid3_agree` and all five faults caught; core.toml gave SIGNOFF PASS. Against the gear run of
  ed6da5c: the model's SNDR after the sine calibration 59.7, 58.8, 58.5 against 59.8, 58.9,
  58.5 dB and after the noise calibration 58.9, 58.9, 57.8 against 59.0, 58.7, 58.2 dB, SFDR at
  ss 71.5 against 73.5 dB, settle 0.30, 0.21, 0.35 against 0.43, 0.11, 0.44 dB, resid_agree 0.20,
  1.82, 2.71 against 0.22, 1.81, 2.69 mV, the vin memory at ss and ff 6.8e-9 and 4.3e-8 against
  8.3e-9 and 3.6e-8, and the comparator offset sigma 7.23 against 7.20 mV (8 halvings). Stage
  gains, phase margins, start-up, power and the noise estimates are unchanged in the digits the
  README shows; the README's and the datasheet's tables show this run's figures.
