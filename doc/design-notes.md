# puck-loop — design notes

Each design failure met while building the converter: what failed, its cause and its fix. Figures
name the run that made them; all are schematic simulations unless said otherwise.

## Mid-rail transmission gates at ss are nearly open

- **Failed:** a 1u/2u (L = 0.13 um) transmission gate measured 75 kOhm at a 0.55 V signal at ss
  (1.08 V, −20 C), against 4.7 kOhm at tt and 1.6 kOhm at ff (DC operating points, private deck
  `ron.sp`, one per corner). With 2 pF behind it the sampling network would be slower than the
  amplifier.
- **Cause:** at 1.08 V a mid-rail signal leaves each device about 0.53 V of gate drive, and with the
  body effect (source 0.55 V above its bulk) the cold slow threshold is about as large. A PMOS with its
  bulk on its source still measured 44 kOhm per um.
- **Fix:** the signal switches at mid-rail (bottom plates to the output and to vin, Cs to vcm, the
  output short) are 8u/16u (about 9 kOhm at ss, 0.6 kOhm at tt); switches at vcmi (~0.65 V) rely on
  the PMOS; switches to refp/refn, where one device is fully on, stay 2u/4u. The input switch's
  resistance still varies with the signal at ss, which limits the tracking bandwidth for fast
  inputs (a bootstrapped input switch is the remedy; see signoff/pending).

## Residue amplifier (ota, cmfb, bias)

- **One 1.5 um input device gave too little gain.** A0 came out at 28.5–29.8 dB, against an aim of
  about 34 dB. Cause: the kit's NMOS gm·ro is only 23–29 at L = 1–2 um and Vds = 0.3–0.45 V, and an
  NMOS cascode would cost the low-side output swing. Fix: each input device is two stacked 0.75 um
  devices sharing a gate, which gives 32.0–33.5 dB at tt, ss and ff (schematic, loop bench). An
  unequal split (1 um over 0.5 um) reached 34.9 dB at tt but 36.9 dB at ss, past the 36 dB that
  the 15 dB SNDR row allows, so the split stays equal.
- **Mirrors were off because finger widths differed.** The PMOS loads ran 12.1 uA instead of 14, and
  the tail halves split 15.6 / 8.7 uA. Cause: replicas with other finger widths than the devices they
  copy. Fix: every OTA and bias device is built from one 1 uA unit finger of its kind.
- **The bias could stay off.** vcmi sat near 0.1 V for about 8 us while the ibias node rose to
  1.96 V. Cause: the mirror cascodes are gated by vcmi, and vcmi is fed by those mirrors, so no
  current is a second stable state. Fix: a start-up follower (XMS1, from the ibias node to vcmi). It
  carries under 0.1 nA in operation. The startup bench shows the bias leaving the zero state.
- **The loop bench's operating point failed at ss.** ngspice fell back to a transient operating
  point in which the bench's 1 MH inductors held current. The result was a wrong point that still
  printed plausible margins. Fix: `.option rshunt=1e10`, and the deck prints no figure unless the
  summing nodes sit at vcmi and the output common mode at vcm.
- **A check in the bench passed silently.** Cause: in ngspice's control language, `>` in a condition
  redirects output, and an invalid expression evaluated quietly. Fix: the deck uses `gt`/`lt`, and
  each condition is first computed with `let`, defaulting to 0.
- **vcmi sits below its first budget.** It is 0.40–0.57 V over the corners (loop bench), against
  0.6–0.7 V in the architecture's first cut. Reason: vcmi is an input-device replica on a resistor,
  vcmi = VGS1 + 0.15 V, so the tail keeps its 0.15 V at every corner. A fixed 0.65 V would squeeze
  the pair at ss and kill the swing at ff. The common-mode charge balance does not depend on vcmi.
- **The linear swing is short of ±0.26 V a side.** `core_ota` sweeps the differential input in DC
  (extracted ota, output common mode held at 0.55 V) and reads where the incremental gain falls to
  90 % of its peak: ±0.212, ±0.209 and ±0.195 V a side at tt, ss and ff, with the outputs then at
  0.34–0.36 V and 0.75–0.76 V. Which devices leave saturation first was not read from the sweep.
  No fix in this cut. The MDAC sweep reaches 0.467 V differential at ss and its
  cubic fit leaves 0.153 mV rms, so the compression inside that range goes into beta3. At ff the
  same range leaves 0.239 mV rms (`sweep-fit`). The item stays open as `ota-swing`.

## Comparator (comp)

- **Plates did not settle at ss.** The plate switches to vcm (0.55 V) were transmission gates; at
  1.08 V and −20 C both devices sit below threshold, and the plates were still 38 mV off at the
  strobe. Fix: after the sample the input plates go to vss through an NMOS and the latch gates are
  reset to vdd through a PMOS (rail levels, where one device is fully on), with larger evaluate-phase
  switches. The differential injection is unchanged (Cth/Cin = 1/4, Csh/Cin = 1/8); the plates sit at
  vcm while tracking. After the sample the gates sit at 0.74 / 0.88 / 1.00 V (ss / tt / ff).
- **Trip points were low by 3.4 %** (120.7 mV instead of 125 mV; shift 61.3 mV). Cause: the strobe
  kicks the floating gates' common mode, and the threshold plates recover through unequal devices
  (the PMOS at 0.8 V, the NMOS at 0.3 V). Fix: four-times larger threshold and shift switches, and
  50 fF integration capacitors on the StrongARM's pp/pn, which slow the integration relative to that
  recovery. The error is now −0.35 % (offset bench, tt).
- **valid rose 0.1 ns before q had flipped** (ss, 1 mV overdrive). Cause: valid was an XOR of the
  StrongARM outputs, which can both droop before one wins. Fix: an AOI33 that also waits for the SR
  latch output that moves last; a common droop of both outputs gives valid = 0.
- **Offset sigma was 12.5 mV** (30 samples, tt). Cause: a threshold step on the cross-coupled NMOS
  moved the trip point about 1:1, as much as the input pair. Fix: larger latch NMOS (4u/0.2u) and
  input pair (8u/0.3u), which gave 9.2 mV; the integration capacitors then gave 7.2 mV.
- **Noise is over its budget** (a .noise estimate, not a row). The comparator noise deck
  (benches/comp_noise.sp, one comparator from plain sources) gives 0.55 mV rms at tt, 0.45 mV at ss
  and 0.68 mV at ff against 0.4 mV (model bench, whole run of 051bc5b, schematic comparator). It adds
  two parts as variances. The sampled part is the gate charge kept when the reset opens, integrated
  from 60 Hz to 100 GHz in the tracking state and divided by Cin (0.45, 0.39, 0.53 mV); the gate
  attenuation Cin/Ctot (0.66 at every corner) comes from two decisions in a transient. The latch
  part is the input pair's density at the strobe over the integration window (121, 247, 75 ps)
  referred to the input (0.32, 0.24, 0.43 mV). The model takes the total at each corner. Meeting
  0.4 mV needs about twice the input capacitance, which doubles the comparators' load on the
  amplifier, so it is left open in signoff/pending.
- **The sampled part reads above kT/C.** The equipartition value 2kT·Ctot/Cin² is 0.35 mV at tt,
  and the deck gives 0.45 mV. The gate reset PMOS carries 74 % of that variance (the input
  transmission gates 21 %), and the kit's lv PMOS gives 1.85 times the variance of kT/C at Vds = 0
  (a 1u/0.13u switch on 100 fF at tt: 0.277 mV against 0.204 mV; the NMOS gives 0.201 mV). The
  sampled part is therefore pessimistic by about 0.08 mV at tt. The deck keeps the .noise figure.
- **The attenuation was half its value at ss.** With 5 ns of tracking for the second decision the
  input plates had not followed a 40 mV step, because the input transmission gates at 0.55 V are
  slow at ss (A read 0.33). Fix: the second decision tracks for 49 ns (A = 0.667 at ss).
- **`reset` discarded `alter`.** reset reloads the deck, so the attenuation set before it was lost
  and the first figures used A = 1 (0.35 mV instead of 0.45 mV at tt). Fix: the alter follows each
  reset.
- **The sampled part does not settle above 1 THz.** From 1 to 10 THz it rose another 2.2 % at tt,
  from the induced gate noise of the plate switches, which grows with f² past the models' range.
  It is integrated to 100 GHz, with a 1 THz run as the check (+0.53 to +0.69 %, limit 1 %).

## Clock generator (clkgen) and sequencer (puck_seq)

- **Timing margins were too small.** In the first tap plan `rst` closed only 36 ps after the `a`
  switches opened, and the flip came 149 ps after `rst` opened (tt, private clkgen bench). Cause: the
  release path had one more gate than the `rst` path. Fix: four long-channel inverters between the
  release and `rst`, and four between `rst` opening and the flip; now at least 0.30 ns at tt, ss and
  ff.
- **The gap spreads over the corners** (ss/tt = 1.41: 8.64 ns at ss, 6.1 ns at tt, 4.65 ns at ff).
  Cause: the crossing inverter after the gap's RC has its threshold below half the supply at tt and
  above it at ss. A short-channel crossing inverter pushed tt to 7.36 ns and was reverted. Open: at
  ss the gap plus a 5 ns decision is 13.6 ns against the 10 ns budget; with the comparator's measured
  2.0 ns at ss it is 10.7 ns.
- **clkgen's operating point does not solve at ss (−20 C)**, even alone with static inputs: gmin and
  source stepping fail and a node goes to NaN. It converges with `.option rshunt=1e12`, which in turn
  gave 'timestep too small' in transients. Fix in the benches: the supplies and references ramp from
  0 in 100 ns, so every transient starts from the trivial all-zero point.
- **A first comparator stand-in forced 2 ps steps** and aborted; timed sources replaced it. A
  `.tran 10p` capped the step at 10 ps; ngspice's maximum step defaults to the print step.
- **Icarus can't compile the kit's stdcell Verilog** ("ifnone with an edge-sensitive path"). The
  gate-level run of the sequencer bench used a private copy with the timing blocks replaced by plain
  assignments (zero delay); it is not part of CI.

## Simulation time

- **The MDAC sweep took 24 minutes** (22 us, tt, about 580 PSP transistors; first gain run).
  Causes: `.tran 0.5n` also capped the time step at 0.5 ns (ngspice takes the print step as the
  default maximum), and reltol = 1e-4. A 20 ns cap with reltol 1e-3 cut a 1.5 us slice from 98 s to
  27 s and moved no residue of the whole sweep by more than 0.27 mV, but such runs later stopped at
  switching edges (next note), so reltol is back at 1e-4. What remains is the cost per time point
  (about 30 ms for 580 PSP devices), which the comparators (2 × 103 devices), clkgen (244) and the
  sequencer's stdcells (306) dominate. Open: the conv bench takes far more than its 10-minute
  budget at one corner (now split and shortened, see below).
- **Long transients stopped with 'timestep too small'** at switching edges (nodes `ph`, `refp`,
  `dh` named by ngspice), at tt and ss: the gain sweep at 10 us (20 ns cap, reltol 1e-3), at 4.0 us
  at ss and 2.15 us at ss (5 ns cap); the staircase 6 ns after its first clock edge (5 ns cap, reltol
  1e-4); the power run at 2.86 us. Causes found: bench sources that started at their full level while
  the supply ramped from 0 (the operating point at t = 0 then needed gmin and source stepping), and
  a time-step cap too large for the edges that follow long quiet stretches; a public report on the
  kit's models describes the same: clock transitions fail above a step size and converge below it.
  Tried on the failing slices: gmin, rshunt, itl4, KLU, trtol, maxord (all still failed); tighter
  chgtol/abstol and the trapezoidal method passed one slice each but the latter failed another.
  Fix: every bench source starts at 0 V and rises with the supply in 100 ns; reltol stays 1e-4;
  the decoupling MIMs of refp, refn, vcm and vcmi have 20 Ohm of estimated strap resistance in series
  (kit Rparasitic). On a 6.5 us slice of the power run that stopped at 5.72 us with the plain MIMs,
  both the series resistance and a plain capacitor ran through; a refp with no decoupling at all
  stopped at 36 ns. The trapezoidal method with a 2 ns cap still stopped in whole runs (the gain
  sweep at tt, ss and ff; startup at ff), while gear with a 0.5 ns cap has not stopped in any run
  so far: every long transient deck (sweep, staircase, power, startup) uses it. It is also the
  slowest setting tried, which is what made conv so long.
- **Whole-converter and sweep runs still stopped with gear and a 0.5 ns cap** (power at tt,
  12.3 us, node refp; startup at tt, 8.7 us, refn; a staircase at ss, 4.86 us, clk; the sweep at
  ff, 14.1 us, dh; schematic runs of the first cut). Every stop sits 0.3 to 0.45 ns into a clock
  edge or where the DAC switches close, and names refp or refn.
  - *The references' decoupling.* Each MIM decoupling capacitor put a node with no capacitance
    between its 20 Ohm strap and the kit model's 55 mOhm plate resistance, 18 S beside 0.05 S.
    NMOS gate capacitors in inversion (PMOS to vdd for refn at 0.3 V, where an NMOS sits at
    threshold) replace them, 5.6 pF on each reference, 2.8 pF on vcm and about 1.8 pF on vcmi,
    with no series element. With them the startup deck at tt, which stopped at 8.715 us every
    time, ran through 12 us, and so did ss (0.5 ns cap).
  - *The drivers and the clock net.* The bench's logic inputs (clk, rst_n, sh_req, and in the
    sweep ph, in_sel and the decisions) now pass through the kit's stdcell buffers on the digital
    supply, as the host's logic would drive them, and the clock net carries an estimated 50 fF
    of wiring.
  - *Nodes with no DC path.* A power run with these changes and a 2 ns cap stopped 0.3 ns into a
    rising edge at 0.57 us, a 22-second reproducer. A 1 TOhm shunt on every node removed the
    stop; KLU and gmin = 1e-10 did not; shunts on any one group of blocks did not, only on the
    comparators, the amplifier's bias and CMFB, clkgen and the stdcells together. The reading:
    at a clock edge many nodes are briefly held by capacitance alone (the comparators' floating
    gates and plates, the CMFB's refresh plates in the non-overlap, dynamic latch nodes) and the
    compact models give them no conductance at all. Every simulation of signoff/puck.toml now
    has rshunt = 1e12 (its [spice] options). A 1 TOhm shunt moves the smallest held node
    (about 150 fF) by under 2 uV in a cycle.
  - *The time step.* A 2 ns cap with trtol 20 costs about 0.56 CPU-minutes a simulated us of the
    whole core at tt, against 1.2 with the 0.5 ns cap, but with it the startup deck at ff
    stopped at 1.57 and 5.57 us and a staircase run at ss at 5.58 us, even with the shunt; a
    10 GOhm shunt moved those stops without removing them. Backward Euler (maxord = 1) ran the
    reproducers through at 2.8 times the cost. With a 0.5 ns cap every deck ran through except
    two staircase runs (tt at 6.00 us, node refn; ff at 6.29 us, node refp) in the first whole
    run; with a 0.25 ns cap both ran to their ends (conv at tt and ff, 80 CPU-minutes each).
    The staircase deck kept 0.25 ns (0.5 ns with KLU since, below), every other long deck 0.5 ns,
    and the memory bench, which
    stopped at ss with a 2 ns cap and a 1 ns grid after each edge, also 0.5 ns.
  - A stop at ff was traced to the instant when the clock buffer's input inverter begins to
    switch (0.3 ns into the edge; the last accepted point was accepted, and no step from it
    converged down to 2.5e-21 s). Ideal resistors in place of the three rppd resistors did not
    move it, so the resistor model is not the cause.

- **The start-up deck stopped at two crossings.** At ss_hv (1.32 V, −20 C) and tt with wcs
  passives, `startup` ended with 'timestep too small' at 1.858 us (refp) and 3.143 us (refn),
  0.3–0.4 ns after a clk edge (`make crossings`, tree of 09:43 with the committed sw and clkgen).
  The committed bias cell stops tt_wcs at the same instant, so the bias change is not the cause.
  With the present sw and clkgen the deck ran through at both (1.86 and 2.43 us).
- **A crossings run on a shared tree mixes netlists.** cells/bias.spice changed four minutes into
  the first run, so two of the four gain runs used the old bias. Fix: the script records the md5
  of every input at each run's start and of each netlist it ran, and `--merge` combines a rerun
  with the first record.
- **The start-up deck stopped at ss with the new sw, clkgen and bias** (3.43 us, node refp,
  0.3 ns after a clock edge; tt and ff ran through). The same deck with KLU ran through at tt, ss
  and ff (2.43, 2.14 and 2.43 us), and so did a 0.25 ns step cap at ss. The deck uses KLU, which
  costs no more than the default solver here (578 s of analysis time at ss).
- **The staircase's first level was converted before the common mode had settled.** rst_n rose
  2.14 us after the supply ramp and the first conversion began at 2.29 us, where start-up takes
  2.43 us at ff; that level's R1 read 2.9–3.9 mV off the model at ff while every later level stayed
  within 1.1 mV (conv, ff, new cells). Fix in the bench: rst_n rises at 3.0 us.
- **CPU of the whole run.** `.ci/run` on a clean clone (2026-12-21) took 54 minutes; `signoff run
  signoff/puck.toml` 53 minutes wall and 404 CPU-minutes summed over its runs on 8 cores, against
  a budget of 45 minutes and 360 CPU-minutes (signoff/pending: `ci-time`); core.toml 32 s. The
  signoff queue ran up to 20 ngspice runs at once on the 8 cores, so ngspice's own analysis
  times (`make cpu`) are elapsed times about twice the CPU. Measured alone or lightly shared,
  one thread each:

  | bench | tt | ss | ff | what runs |
  |---|---|---|---|---|
  | conv (4 staircase runs at 0.25 ns, 1 sweep) | 80 | about 85 | 81 | CPU-minutes; the longest run about 22 minutes wall |
  | gain (1 sweep, 16 us of the MDAC) | 10 | 10 | 10 | |
  | memory (2 runs) | | 9.5 | | |
  | startup (6 us) | about 6 | about 6 | about 7 | |
  | power (6.3 us) | about 7 | | | |
  | offset (30 samples), decide, loop, sample | about 14, 1, 1, 1 | | | |
  | logic, flow (no corners) | 2, 12 | | | |

- **CPU with the model bench.** In `.ci/run` on a clean clone with the model bench, its planted
  fault and the conv bench's 7-group sweep, the signoff queue kept about 8 runs at once: the model
  bench's sweeps took about 19 CPU-minutes each, the gain sweeps about 15 to 20, and each of the
  twelve staircase runs (0.25 ns cap, 3.0 us of start-up before the first level) over 24
  CPU-minutes; the run had passed 80 minutes when the staircases were still running
  (signoff/pending: ci-time, model-cpu).

- **The whole CI did not finish in its two hours.** The signoff run with the model bench took
  84 minutes for its rows and then ran the planted faults with two runs at a time, the model
  bench's fault at three corners among them; CI's 120 minutes ran out. The conv bench started
  22 minutes into the run (signoff starts benches in the order of the locked rows) and its twelve
  staircase runs, with 16 ngspice runs on 8 cores, took 57 to 60 minutes each. The gain, model and
  conv benches each ran the same MDAC sweep at each corner. Fixes:
  - *One sweep a corner.* `benches/shared.py` runs a deck once and lets the other benches read
    its output. A run is keyed on the deck's text, the project files it includes, the corner's
    header and the subcircuits of the cells' netlist that it reaches, so the conv bench's netlist
    (which also holds the sequencer) finds the gain and model benches' sweep, and a patched copy
    misses it. The first bench runs it while the others wait on a lock. This saves six sweeps of
    about 10 CPU-minutes each.
  - *The staircase at 0.5 ns with KLU.* The twelve staircase runs of the clean-clone run, rerun
    from the same decks with KLU and a 0.5 ns step cap, all ran through and took about 18
    CPU-minutes each with 12 to 15 runs on the 8 cores (0.25 ns: over 24 in the clean-clone run).
    Every decision was the same at tt and ss, R1 to R3 stayed within 0.04 mV of the 0.25 ns runs,
    and the bench's figures (max_err, code_err, resid_err) were 2 LSB, 1 LSB and 1.10 mV at tt,
    2, 3 and 4.53 at ss, and 2, 2 and 3.68 at ff, against 2, 1, 1.10; 2, 3, 4.52; 2, 3, 3.69 at
    0.25 ns. At ff one late decision of one level differs from the 0.25 ns run.
  - *Tried and dropped.* ngspice's snapshot (`snsave`, `snload`) to share the start-up of the
    four staircase runs: snload crashed with a segmentation fault on a comparator deck with the
    kit's OSDI devices. The sweep at a 1 ns cap with KLU stopped at ss (13.0 us, refp).

- **A staircase run at ss stopped with the present cells.** With the mirrors at 1.5 uA a finger and
  three tA gates, the second staircase run at ss (levels 819 and 205) stopped at 7.286 us (timestep
  too small, refn, 0.5 ns cap with KLU); the other eleven ran through. The same deck ran through at
  0.25 ns with KLU (19 CPU-minutes). The stop is not mended at its cause. A first
  fix ran a stopped staircase again at 0.25 ns and printed that it had; in the whole run of
  2026-12-21 evening the rerun gave the ss figures (2 and 1 LSB, 1.81 mV), but signoff read
  ngspice's message in the bench's output as a failed run and left conv, resid_agree and
  resid3_agree unmeasured. Fix: no rerun; that one run (`FINE_STEP_RUNS` in conv.py) runs at 0.25 ns
  from the start, and any other stop fails the bench.
- **The signoff queue left the conv bench waiting.** In the whole run of 2026-12-21 evening the
  queue's eight slots went to the model bench (its three sweeps, 22 minutes), power, the offset
  samples and the three gain benches, which hold their slots while they wait for the model
  bench's sweep; conv started 22 minutes into the run and its ss runs ended it. `make check` now
  runs `signoff run` with twelve slots, so conv starts within the first minutes; the model and
  flow benches' time-outs went to 60 and 45 minutes for the heavier sharing of the cores. The ff sweep of attempt 2 (below) stopped too (3.43 us, dh_b); with 1 kOhm and 10 fF
  of wiring on the bench's logic inputs, or at 0.25 ns, it ran through, and the present cells'
  sweep runs through as it is.
- **The loop bench hung at tt with the present cells.** Its first operating point converged by
  source stepping, but the ac analysis solves the operating point again, and from the state that
  op leaves both gmin and source stepping failed; the transient operating point that followed had
  not ended after 30 minutes. Fix: `reset` between op and ac, so the second solution takes the
  first one's path (tt, ss and ff: 94.4, 97.5, 94.8 degrees).

- **The whole run of 051bc5b.** `.ci/run` on a clean clone took 72 minutes with twelve signoff
  slots on 8 cores. `signoff run signoff/puck.toml` spent 45 minutes on the rows and 26 on the five
  planted faults (71 minutes wall, 400 CPU-minutes summed over its runs); core.toml 37 s. ngspice's
  analysis time of each bench (`make cpu`, elapsed, so about twice the CPU with the queue sharing
  the cores) in minutes:

  | bench | runs a corner | tt | ss | ff |
  |---|---|---|---|---|
  | conv (4 staircase runs; the sweep is the model bench's) | 4 | 130.7 | 133.0 | 116.9 |
  | model (sweep, sampling deck, two noise decks) | 4 | 32.4 | 32.5 | 32.5 |
  | memory | 2 | 29.4 | 28.3 | 26.2 |
  | startup | 1 | 11.2 | 11.5 | 12.8 |
  | power | 1 | 14.5 | | |
  | offset (30 samples) | 30 | 26.2 | | |
  | sample | 1 | 4.5 | 4.6 | 3.6 |
  | decide | 1 | 3.2 | 3.2 | 3.4 |
  | loop | 1 | 2.1 | 2.5 | 0.8 |

  The gain bench reads the model bench's sweep and runs no ngspice of its own.

## Measurement

- **Set B's gain read 0.915 at tt and 0.395 at ss** (gain bench, per-set cubic fit) while its
  residues showed a gain of 1.88 group by group. Cause: with five sweep points per DAC level, set B
  (which only sees the residues set A gives it) had k = +1 and k = −1 each at one input only, so its
  gain and the DAC term were the same column of the fit. Fix: one joint fit of both sets, gain and
  offset per set and the cubic and DAC terms shared, as the architecture's stage model has it
  (`model/stage.py: fit_sets`, with a test on exactly that degenerate sweep); the fit refuses a sweep
  that leaves a term undetermined. Refitted from the same waveforms: 1.882 / 1.882 at tt, 1.889 /
  1.890 at ss.

## Common mode

- **At ff the output common mode settled 10.9 mV above 0.55 V** (startup bench, schematic), just
  outside the startup row's 10 mV. Cause: the CMFB's refresh switches. At ff vbcm is about 0.3 V,
  so the PMOS of each switch on the cmc and vbcm side is off and its NMOS alone releases its
  channel charge onto the 50 fF refresh capacitor twice a cycle. The test: the same run with the
  refresh capacitors doubled to 100 fF gave +7.0 mV and settled in 2.43 us, where 50 fF stayed
  +10.6 to +12.4 mV to the end (startup at ff, cmfb schematic, the other drawn blocks extracted,
  gear with a 0.5 ns cap). Fix: 100 fF refresh capacitors (cells/cmfb.spice and its layout); the
  rest of the offset is the tail mirror's balance point. The extracted cmfb with 50 fF already
  read +5.1 mV at ff, because its plate parasitics share the injected charge.

- **The bias references moved the output common mode by 4.7 mV sigma** (design review D3;
  bias_match, 30 samples). Cause: the vbp branch's single fingers XMR4 (3 um²) and XMP1 (2.5 um²)
  set the amplifier's 26 uA of load current against its tail, and the CMFB takes the difference
  onto the common mode. Making the other branches four times longer and wider moved nothing. Fix:
  six unit fingers at 6 uA (2.52 mV sigma at tt, ss and ff; the amplifier's own part 0.85 mV),
  +6 uW at tt.

## Loop bench

- **The loop bench's operating point failed at tt** once the vcmi decoupling in its load got the
  20 Ohm strap resistance of the top level (gmin and source stepping failed; no figure printed).
  The loop's load keeps the plain 1 pF at vcmi, which moves nothing in the small-signal loop; with it
  the bench gives 95.2 deg at tt (signoff sim, schematic).

## Sampling set memory (sw, clkgen)

- **A set kept a share of its last amplification in its next sample** (design review D1, V2).
  The `memory` bench at ss measured 1.29e-3 of a set's previous voltage in R1 (0.93 mV for a
  0.72 V change of the previous residue), against 1e-3. Cause: a set that starts to sample still
  holds its residue on Cf and its DAC level on Cs, and that charge leaves through the tY gate and
  the amplifier's closed-loop output resistance in the same cycle as the new sample settles. Fix:
  in the gap before it samples, the set's top plates and both bottom plates are shorted side to
  side (clrA, clrB from clkgen); 0.2 % of its voltage is left after 8 ns at ss, and R1's memory
  is 1.2e-4 at ss and below 2e-6 at tt and ff. The vin sample already had only 4.2e-6 (the vin path settles
  far inside the cycle), and the clear takes it below 1e-6.
- **The summing-node reset left about half its difference in the gap at ss** (V4). The gap's
  output short kicks the summing nodes (to 9.5 mV for a 4.3 mV start in the bench), and the 2u/4u
  switches to vcmi then decay it with 4.8 ns in an 8.3 ns gap, so cycle 2 enters its
  amplification with 9.4e-3 of R1 on the summing nodes while cycle 1 enters with none (a
  1.5e-3 memory through Cp/Cf). Fix: a 4u/8u short between the summing nodes on `rst`; 1.28 ns
  at ss (gap/6.8), and 5.8e-5 of R1 carried over.
- **The clear cannot take its set from the latched ph.** `phl` changes inside the gap (the
  latch window opens at T4), so a clear chosen by `phl` would switch sets halfway and clear the
  set that holds the new sample. Fix: `ry`, a latch of `phl` closed from T2 to the flip.
- **The top-plate short costs beta.** Any device on a set's top plates loads the summing node
  while that set amplifies; the 12u/24u short adds 28 fF, the summing-node short 9 fF. Beta is
  0.436 at tt and 0.457 at ss (0.443 and 0.464 before) but 0.429 at ff, where the present circuit
  already measured 0.437 (summing node 258–261 fF at tt and ff, not the 0.2 pF of the plan). The
  top short was cut from 16u/32u to 12u/24u, with the bottom shorts raised from 16u/32u to 24u/48u
  (they load only the output and the references), to keep tt above 0.435. Open at ff.
- **Beta on the extracted core is lower.** `make beta` (AC at 1 MHz with the outputs held, the
  amplification phase with the three tA gates a side, extracted sw and caparray) gives Cf / Ctot =
  0.387 at tt, 0.393 at ss and 0.378 at ff, with Ctot 2.62 pF and Cf 1.02 pF at tt. The figures above
  came from the schematic sw with estimated wires. The stage gain still holds its row at every
  corner (1.842 to 1.862), and the lower loop gain goes into the calibrated gain. Open as
  `feedback-beta`.
- **Runs of the memory bench stopped with 'timestep too small'.** At the ph node with 50 Ohm
  sources straight onto clkgen; at dh_b, in_b and refp with the bench's logic through stdcell
  buffers (as in mdac_sweep), the stops falling 9.9 ns after a rising edge at ss, just before the
  gap's RC crossing, after a 2 ns step over the quiet part of the gap. Reference decoupling as in
  puck_core made the tt run stop at refp instead. Fix in the bench: a breakpoint source that
  keeps steps at 1 ns from 2 to 14 ns after each rising edge; the 2 ns cap and trtol 20 stay.

- **The memory rows failed on the converter's netlist because of where the bench read the
  sample.** The whole run of 2026-12-21 read 1.49e-3 (R1) and 5.0e-4 (vin) at tt. Set A's held
  voltage, computed from its plate voltages and its two 1 pF capacitors, was the same in both runs
  when its top plates opened and then moved by −436 uV while A floated, at the moment set B was
  cleared; R1 moved by +256 uV, not by the −805 uV that the stage gain would give. Cause: the
  extracted array couples the two sets (tAp to tBp 3.3 fF, to csBp and cfBp 0.29 fF each), so the
  other set's clear moves a floating set's plates without moving its charge, and the bench read
  each sample 1 ns before the end of the following gap, after that clear. Fix in the bench: each
  sample is read as its top-plate control falls through 10 % of vdd, while all its plates are
  still driven. On the same extracted cells: 1.1e-8 (vin) and 3.6e-4 (R1) at tt. An
  all-schematic run with insw in met every figure (4.7e-9, 1.4e-7), so insw is not a cause.
- **The summing-node figure read the end of the gap, not the reset.** The summing-node difference
  fell from its 9 mV kick to 5 uV at tt, but it was read at the 50 % crossing of `rst`, after the
  end of the clear and while the reset switches opened; both kick the summing nodes by about
  0.9 mV through the extracted sw wiring (rstb 1.40 fF to sumn and 0.75 fF to sump, clrAb 0.53 fF
  to sump). That kick is a fixed offset of each set, the same in both runs. Fix in the bench: the
  end value is read 1 ns before `rst` falls through 90 % of vdd. 0.119 of the gap at tt on the
  same cells (0.59 before).
- **What is left of the memory on the extracted netlist is the sets' coupling.** B's previous
  state at A's sample instant rides on the charge that A transfers: 3.6e-4 of B's previous voltage
  in R1 at tt. Clearing B also in cycle 0 took it to 7.3e-6 at tt but not at ss (4.7e-4), and it
  would clear B twice before the only residue sample the bench can compare, so it was not kept.
- **With the wider sampling switch, the output short left the outputs apart for most of the gap
  at ss.** The output difference decayed with 2.6 ns through one 8u/16u gate, and the cleared set's
  plates and the summing nodes followed it. Fix: three 8u/16u gates (1.8 kOhm).
- **rst fell past the flip at ss once its load grew.** With the 8u/16u summing-node short and three
  output gates on the NOR2 and inverter that drove them, rst reached 10 % of vdd 12.61–12.73 ns
  after the edge, where the flip closes tY at 12.10 ns, so the reset was still partly on while X's
  top plates joined the summing node. Fix: rst and rstb from cg_drive (10 % at 12.00 ns).
- **The summing-node reset is 0.25 of the gap at ss** (open). A 4u/8u short gave 2.96 ns, 8u/16u
  2.19 ns in the 8.60 ns gap. The tail follows the released set's top-plate difference (0.4–0.6 %
  of it), which its 12u/24u short clears with about 5 ns at ss (both top plates near vcmi, 2 pF
  each), through the extracted wiring between each set's top plates and the summing nodes
  (tAp–sump 9.7 fF, tBp–sump 10.7 fF). A 24u/48u top short took the tail to 2.69 ns with the 4u/8u
  reset short but costs 28 fF of summing node. What is left to try is in the layout: less coupling
  between a set's top-plate wiring and the summing-node wiring.

## Input switch (insw)

- **Wide single-finger devices read far weaker in the kit model.** A 32u/64u gate with
  single-finger devices gave -39 dBc at ss, worse than the 8u/16u gate. A DC check at ss read
  19 kOhm at 0.65 V (8u/16u: 1.7 kOhm), and a 64u single-finger PMOS read 1 MOhm against 0.44 kOhm
  with ng=4. The fix is fingers of at most 8u (NMOS) and 16u (PMOS). Every wide device in the
  project should be checked for the same effect.
- **The first-sample step.** A sine source with a start delay held vin flat before the first
  sample, so that sample had no lag and spread -63 dBc over every even bin. The fix is a running
  sine with its phase set to zero at the first sample instant.
- **Reading after vA opens.** The held value read 3 ns after the edge includes Cp x the top-plate
  step, which grows with gate width. A 256u/512u gate read -54 dBc this way, with the top plates
  kicked 230 to 315 mV from vcmi. The fix is to read when tA is open (10 % of vdd), before vA moves, and
  print the step as `top_step_mv`.
- **Why not bootstrapped.** The capacitor top and the gate reach vdd + vin, and a PMOS with its
  bulk at vdd beside them forward-biases. The remedy would be a PMOS in its own n-well tied to the
  capacitor top, which the block's bulk rule excludes. Without it, THD at ss follows the NMOS
  width: -67.5, -72.6 and -75.5 dBc for 32u/64u, 64u/64u and 96u/96u gates (scratch runs read
  3 ns after the edge).

## Layout

- **Generator gate pads at L = 0.13 um break Metal2 spacing.** With the default `viagate`, the
  nmos/pmos generator puts a Metal2 pad on the gate contact only 0.119 um (corner to corner) from
  the drain and source strips, which the kit's KLayout deck flags as M2.b. Fix: cmfb and sw draw
  their 0.13 um devices with `viagate 0` and join the gates on Metal1. The longer OTA devices keep
  Metal2 pads, which pass.
- **Via4 cannot sit on a MIM's bottom plate.** Via4 must be 0.81 um from the MIM, and the plate
  extends only 0.6 um. Fix: each unit reaches its Metal4 track through a Metal5 tab into a 3 um
  channel between columns, and top plates leave on TopMetal2 straps. The channels and the dummy
  ring make the array 21,681 um² against the architecture's 8,000 um² estimate.
- **Cs/Cf differed by 0.085 % from wiring** in the array's first cut (tAn: Cf 6.18 fF of extra
  coupling, Cs 5.33 fF). Causes: with rows Cs Cf Cf Cs, each top plate sat beside more Cf than Cs
  plate edge. Also, both tracks of the two adjacent An columns shared the centre channel as Cf, and
  the TopMetal2 straps covered the rows unevenly. Fix: Cs and Cf alternate down each column with
  the mirror column flipped (the common centroid holds), every channel carries one Cs and one Cf
  track, and the straps run over all four rows. The worst extracted error is now 0.056 % at ff,
  close to the 0.06 % row.
- **The sampling switch is 5.6 kOhm at ss** (core_sw, extracted), against the 1 kOhm budget; it
  matches the schematic notes (about 9 kOhm estimated). A bootstrapped or larger switch is the
  remedy. The row stays pending.
- **The sampling switch was 5.6 kOhm at ss** against 1 kOhm (core_sw, extracted). One 8u/16u gate
  at 0.55 V and ss is 5.4 kOhm: the NMOS alone 7.0 kOhm, the PMOS alone 37 kOhm, and the same gate
  in 4u fingers 6.5 kOhm. Fix: six 8u/16u gates a side (0.937 kOhm at ss, extracted). Each
  column's two risers run side by side, so outp carries 330 fF of wiring instead of 135 fF (csAp
  and csBp 97–103 fF each), and the stage gain fell by about 0.01. The signal buses were
  reordered so vcm runs between the summing-node and output buses (outp beside sumn put 14.5 fF
  on one summing node, 6.1 fF now).
- **Long buses in the switch block.** A first cut ran all 60 buses over the whole 87 um width
  (1,593 fF of wiring). Trimming each bus to the columns that use it cut that to 885 fF. A tighter
  floor plan (2-finger 16 um PMOS, set A and B buses split) would cut the summing-node and output
  loads further.
- **Area.** ota 1,839 um² and cmfb 1,341 um² (estimate 1,500 together), sw 5,973 um² (estimate
  1,000). This is mostly the 2 um column pitch with a bus row per net.

## Calibration engine and estimator

- **eta3 is not observable at 2^17 conversions.** The first cut solved spans for beta1 and
  beta3 together, and the span noise (0.4 mV per edge) moved beta3 by ten times its value and
  eta1 with it. The overlap of the two states differs by the cubic term but also by their
  different sensitivity to eta1, which makes the two-by-two solve ill-conditioned. Fix: eta3 is
  held to its physical bounds and eta1 is fitted last for continuity of the code at the
  operating points, which keeps the code error from eta3 below 0.31 LSB.
- **Radix-2 start distorts the windows.** At eta1 = 1/2 the back end's own missing codes, several
  mV wide, fall inside the first phase's 31 mV windows; the first phase then found overlaps of
  the wrong sign. Fix: the estimate starts from eta1 = 17/32 (ports and codes stay radix 2).
- **Short schedules restarted for ever.** At LOG_BLOCK 8 a window with a handful of counts gave a
  saturated quotient that pushed eta1 out of range, and the restart never finished within the
  testbench's limit. Fix: overlaps and centre shifts are held to their windows, the first phase
  only places the windows, and a phase with too few reference counts is repeated, not the whole
  estimate.
- **Signed compare against an unsigned window.** `delta >= -22'(half)` compared unsigned, so every
  conversion above the centre missed its window and the engine parted from the estimator. Fix:
  the window limit is one signed subtraction and the bins are decided by sign and high bits.
- **Ring order at reset.** The ring turns toward higher slots, so its resting order is u3, u15,
  u14, .., u4; the first reset image put u4 after u3 and every weight was wrong until the first
  reload.
- **Flow hold slack under the derate.** With HOLD_SLACK_MARGIN 0.1 the flow's repair left 0.05 ns
  at fast with the 5 % derate of the sign-off timing. Fix: margin 0.25 (0.138 ns after).
- **Detailed routing.** The first cut (12,171 cells, 45 % utilisation) stayed above 2,000
  violations an iteration. With the smaller engine, 30 % utilisation, density 0.45 and a site
  of padding beside each cell the router went 1,538, 445, 299, 7, 0 (4 min 42 s on 2 cores);
  an intermediate engine (6,642 cells in the flow) without the padding took 2,175, 905, 850,
  13, 0 at about 2 min an iteration.

## Settling at ss (design review R8)

- **The ss phase does not settle to a gain term.** The MDAC sweep at ss with the clock period
  doubled (`make gain-doubled`, extracted core with the sw and clkgen of this page's memory fixes)
  fits to 0.14 mV rms with no memory or cycle-1 term, while the nominal period leaves 0.57 mV, vin
  memory 1.0e-2, residue memory 3.3e-3 and a cycle-1 gain of 6.9e-3. Against the nominal fit with
  one gain factor a set, the doubled run differs by +0.90 % (A) and +1.58 % (B) and leaves 1.92 /
  1.79 mV rms, so the remainder depends on the set, the cycle and what the set held before. An
  earlier pair on the cells before those fixes (the clean-clone run's ss sweep against the same
  deck with the period doubled) gave the same picture: gain 0.9956 (A) and 0.9877 (B), 0.49 /
  1.15 mV rms left. Cause: the amplification phase at ss ends before the residue settles, and
  resets alone do not make the start state fixed. Fix: more current in the amplifier, below.
- **Three attempts at the ss settling.** Each was judged first on the MDAC sweep at ss (gain bench,
  extracted core) and then on the model bench.
  1. *Every mirror current 1.5 times* (the bias cell's reference diode at two 2/1 um fingers for
     the 2 uA, so each 3/1 um unit finger carries 1.5 uA; the amplifier at 39 uA). The fit at ss
     got worse: 3.25 mV rms, beta3 −1.42, a cycle-1 gain of 1.8e-2. Cause: vcmi's resistor
     carried the larger current too, so the tail node rose from 0.15 to about 0.22 V and the
     output's lower swing went with it.
  2. *The same currents with vcmi's resistor at two thirds* (rppd 0.5 x 180 um), which keeps the
     tail node at 0.15 V. At ss the fit left 0.130 mV rms, residue memory 5.2e-5, vin memory
     1.2e-3 and a cycle-1 gain of 7.9e-5 (from 0.57 mV, 3.3e-3, 1.0e-2 and 6.9e-3), and the model
     gave 58.2 dB after the noise calibration but 46.9 dB after the sine calibration: the 26 ns
     sampling lag (next note) remained. The ff sweep of this netlist stopped at 3.43 us (timestep
     too small, dh_b).
  3. *Attempt 2 with three tA gates a side* (sw, three 4u/8u columns for each top-plate switch,
     clkgen's tA and tB drivers three times wider, benches/sample.sp following both). The model
     at ss gave 58.5 dB (sine) and 58.6 dB (noise calibration), sndr_gain 23.2 dB. This is the
     design now. Its cost is power (85.2 uW at tt against 58.3 uW) and vcmi, which rises with the
     input devices' VGS to 0.52 / 0.62 / 0.43 V at tt / ss / ff (operating point of the bias
     cell; sample.sp sets these levels).
- **The doubled period on the present cells.** `make gain-doubled` on the design of attempt 3
  (extracted core, ss) gives each set a gain factor of 0.99981 (A) and 0.99988 (B) against the
  nominal sweep and leaves 0.19 / 0.07 mV rms, inside the nominal fit's own 0.18 / 0.11 mV. The
  nominal fit holds residue memory 2.1e-5, vin memory 1.0e-3 and a cycle-1 gain of −4.5e-4. The
  ss phase now settles to within the fit.
- **The comparators' valid timing does not explain the sweep against the conversions.** At ss the
  staircase residues of the clean-clone run depart from its sweep's fit by −2.7 mV per unit of k
  (least squares over cycles 3–12 of the eight levels). The sweep drove the DAC's valid from a
  source 3.5 ns after the edge, where the converter's comparators decide after the strobe. The same
  sweep with valid from its own comparators gave eps 0.002444 against 0.002454, which explains
  none of it.

## Residues against the model (resid3_agree)

The first three residues of the staircase conversions depart from the model fitted on the MDAC
sweep by up to 0.25 mV at tt, 1.81 mV at ss and 2.70 mV at ff (`conv`, extracted core), against
0.5 mV. The largest departures fall in the first conversion after reset of each run (level 0):
−1.81 mV on R1 at ss and +2.70 mV at ff for the −439 mV level, and up to 0.7 mV (ss) and 1.2 mV (ff)
on R2 and R3 of the other runs' first levels. The second level of each run stays within 0.63 mV
at ss and 0.46 mV at ff. The three attempts below were judged on the clean-clone run's own
waveforms (build/signoff/puck/spec/conv at ss and ff), with reruns of single decks on the same
netlists.

1. *A warm-up conversion at mid-scale before the first level* (stair0 rerun at ss and ff, the
   −439 and +439 mV levels after a conversion of 0 V). At ff the −439 mV level's R1 departs by
   −0.02 mV instead of +2.70 mV, and the run's worst is 0.54 mV. At ss the same R1 departs by
   −1.10 mV instead of −1.81 mV. So the first conversion after reset is not in the steady state
   that the sweep describes, most at ff. Not adopted: it adds 4 us to each of the twelve staircase
   runs (a third more of `conv`'s CPU, with CI over its budget), and ss stays over 0.5 mV.
2. *More terms in the sweep's fit* (k·x, |k|·x, x², a cubic for each set, x⁵; least squares on the
   same sweep, compared offline). The fit residual falls from 0.153 to 0.132 mV rms at ss and from
   0.239 to 0.195 mV at ff, but the staircase's departures do not move: worst 1.74 to 1.89 mV at ss
   and 2.16 to 3.18 mV at ff, the second levels 0.62 to 0.80 mV at ss. The departure is not a
   static term that the sweep misses.
3. *Two more sweep groups with cycle-1 points at the staircase's x = ±0.189 V, k = ∓1* (nine groups,
   sweep rerun at ss and ff). The fit leaves 0.165 mV rms at ss and 0.235 mV at ff. The second
   levels now stay within 0.24 mV at ss and 0.34 mV at ff, but the first levels still depart by
   1.52 mV (ss) and 2.73 mV (ff). Together with the warm-up of attempt 1, stair0 reaches 0.52 mV at
   ss and 0.43 mV at ff. Not adopted for the same cost, and ss would still miss 0.5 mV.

The row stays open in `signoff/pending` with its figures from the whole run. The first conversion
after `rst_n` rises is therefore up to 2.7 mV off on its first residue at ff (about 1.5 mV
referred to the input), one conversion among the 2^17 of the calibration.

## Residue noise (benches/noise.sp)

The noise deck holds the MDAC in the amplification phase with every gate at DC: set A amplifies with
k = 0, set B tracks the output, both comparators track the bus and the CMFB sits in phi2. The
difference that set B holds (a noiseless probe on its plates) is integrated from 60 Hz to 10 GHz
and is the model's `amp_noise`: 116.0 uV rms at tt, 140.4 at ss and 134.3 at ff (a .noise
estimate, model bench in the whole run of 051bc5b, extracted core). Referred to the input over the 13
residues this is 5.0e-9 to 7.3e-9 V², inside the 1.2e-8 V² budget. The amplifier gives 74 % of the
variance at tt and 80 % at ff, mostly its PMOS current sources. At ss the switches give 63 %, and
the aA gate alone 37 % (one 4u/8u gate near threshold at vcmi = 0.62 V). The budget holds, so aA
is not changed.

- **The operating point failed with signoff's rshunt of 1e12.** Source stepping and the transient
  fallback both failed. Fix: the deck sets `rshunt=1e11`, whose conductance is 1/75 of the summing
  nodes' admittance at 60 Hz.
- **The first .noise after a good .op failed at ss.** The analysis solves the operating point again
  from the state the last one left. Fix: `reset` before each analysis.
- **Leakage read as noise.** Integrated from 10 Hz the held residue read 973 uV rms at ff, 90 % of
  it the switches' junction and gate leakage shot noise, whose 1/f² density .noise integrates as if
  the summing node were never reset. The reset in every gap leaves it about 280 ns, whose variance
  equals the 1/f² integral from 1/(2π²T) = 180 kHz. Fix: each run is repeated from 180 kHz and the
  leakage generators are taken from it (0.4 % of the variance at ff).
- **The upper limit mattered.** To 1 GHz the held residue was 1.7 % short of its 10 GHz value at tt.
  It is integrated to 10 GHz, with a 100 GHz run as the check (+0.06 to +0.58 %).
- **ngspice's per-device entries of the OSDI transistors are not the sums of their generators.**
  The shares are summed from the generators, whose squares must add to the total within 1 %.

## Model and logic testbench

- **The two simulators read text differently.** Icarus's $sscanf returned 1 where Verilator
  returned -1 on a short line, Icarus took "\r" as the letter r, and supports neither `inside` nor
  getc. Fix: the parameter reader counts words by byte value and checks the number's characters
  itself; the tests run the model in both.
- **The engine emitted one code more than the record.** The testbench's wait for the last D14
  edge could resume before the counting block at the same edge, so the sequencer was stopped one
  edge late and the engine took the next conversion's D1 unrecorded. Fix: wait on the counter and
  assert the sequencer's reset with a non-blocking assignment at that edge.
- **Memory makes the residue chain chaotic.** With mu = 1.3e-2 a rounding difference of 1e-13 in
  R13 returned, amplified by about mu G^13 / 2 per conversion, and the SV model and its Python
  reference parted after a few conversions. The comparison test keeps mu at 2e-4 and mu_in at
  1e-4, which still move the residues by far more than 1 uV.
- **The sequencer never reset in the harness.** rst_n declared low at time 0 gives no negedge;
  the harness now starts it high and pulls it low.
- **A middle-level DAC offset in set A.** The sweep fitted with the plan's stage equation left
  0.23 mV rms at tt (set A 0.29 mV): every set-A point with k = 0 sat 0.2 to 0.45 mV above the
  fit and every point with k = ±1 0.15 to 0.4 mV below. Cause: set A's residue carries 0.57 mV
  more offset when its Cs bottom plates sit at vcm than at refp/refn (set B −0.03 mV); not traced
  to a device yet. Fix: the stage model and `puck_adc.sv` carry a middle-level offset per set
  (`dac_zero_a`, `dac_zero_b`); residual 0.097 mV. At ff the offset is +0.88 mV and the model's
  SNDR 56.9 dB; the same parameter file with it at 0 gives 58.4 dB. The k = 0 path of set A in sw
  (zA gates, set A's vcm wiring) is where to look.
- **Sine calibration biased at ss by the sampling lag.** At ss the sampling deck's held sine lags
  the input by 26 ns (top plates to vcmi through the 4u/8u tA gate, about 11 kOhm with 2 pF),
  while the comparators take vin without that lag. On a moving input the D1 transitions then move
  apart by up to ±4 mV with the sign of the slope, and the engine reads the extra overlap as a
  gain error: eta1 0.5205 after the sine calibration against 0.5289 after noise and about 0.535
  from the sweep, 44.5 dB. With the lag set to 0 in the same parameter file the model gives
  49.8 dB; with the vin memory also 0, 56.8 dB; with the cycle-1 gain also 0, 59.1 dB. Fix: three
  tA gates a side with wider drivers (attempt 3 above). `benches/sample.sp` holds a copy of the tA
  gates and drivers that must follow sw and clkgen when they change.
- **History effects in the ss sweep.** At ss the fit leaves 0.49 mV rms, and the vin memory
  (6.3e-3 ± 1.2e-3), residue memory (2.3e-3 ± 0.5e-3) and cycle-1 gain (7.3e-3 ± 1.7e-3) come out
  at 4 to 5 standard errors, far above the memory bench's figures. Terms in |R| or R² do not lower
  the residual. The doubled-phase run above shows where they come from, and with the amplifier at
  1.5 uA a finger the ss fit leaves 0.15 mV with memory 2.1e-5 and vin memory 1.0e-3.
- **A missing clear is no model fault.** A first planted fault tied the clear decode's window
  input of both sets to vdd (no set cleared in any gap). At tt the sweep then read mu = −1.4e-4 and
  mu_in = 7.4e-4 and the SNDR stayed at 58.2 / 58.4 dB: the sampling sets settle through the
  amplifier within the cycle without the clear. It was replaced by a DAC decode slip.
- **A stopped calibration is a figure.** With the DAC decode slip the noise calibration never
  raised cal_done; the testbench stopped and the bench exited 1, which signoff counts as a crash,
  not a catch. The testbench now records the engine's radix-2 codes after its limit and prints
  cal_done = 0.
- **The new sweep stopped at ff** at 10.006 us (timestep too small, node in_b), 6 ns after a
  rising edge, where the DAC switches close. The sweep deck now uses KLU (`.options klu`), with
  which it ran through (972 s of analysis time).
- **Sweep length.** 51 cycles (9 of warm-up, 7 groups of 6) took 872 s of analysis time at tt on a
  loaded machine. The first order of the groups left set B a middle-level point only in the
  seventh group, so six groups did not determine the fit; that group now always comes last, and
  any length from 3 groups on is determined.
