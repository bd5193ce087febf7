Design review
=============

Each finding of the design reviews of puck-loop is listed below with the case that showed it, its
severity, the fix (or the reason for none) and the run or test that covers it in this project.
Results say whether they come from the schematic, an extracted layout or the model, and name the
run that made them. A finding whose fix or run is not built yet stands in ``signoff/pending``.

Severity: *high* breaks a binding row or the calibration; *medium* costs margin on a row or a
budget; *low* affects a figure that no row judges.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - R1
     - Comparator L made as comp H with refp/refn exchanged negates the shift too: shifted L trips
       at −3Vref/8 instead of −Vref/8.
     - high
     - ``comp`` has a base pair (thp, thn) and a shift pair (shp, shn); L swaps only the base pair.
     - ``offset`` prints the four signed trip points; project rows ``trip_h``, ``trip_hs``,
       ``trip_l``, ``trip_ls``; ``tests/test_stage.py::test_thresholds_and_shift_r1``. Met: means
       125.1, 187.3, −125.5, −63.2 mV over 30 mismatch samples (offset, tt, schematic).
   * - R2
     - Cycle 0 re-amplified set B's cycle-13 sample; charge on the summing node entered residue 1.
     - high
     - The amplifier's inputs are shorted to vcmi and its outputs together in every gap and
       through cycle 0.
     - ``conv`` converts levels whose second follows the first across the range (−0.44 V then
       +0.44 V). Codes within 1 LSB of the ideal ones at tt (conv, extracted core).
   * - R3
     - The cubic term can't be fitted from a gain bench near 0.
     - high
     - ``gain`` and ``conv`` sweep x over ±(3Vref/8 + 45 mV) at k = −1, 0, +1 on both sets.
     - ``gain`` prints beta1, beta3, dac_eps per set; ``tests/test_stage.py::test_fit_recovers_known_cubic_r3``.
   * - R4
     - Margins were stated against ±Vref, wider than the output swing at ss.
     - medium
     - Linear swing at least ±0.26 V a side at ss; largest residue 0.41 V.
     - ``gain`` prints ``largest_residue_v``; the swing at ss is open (see D4).
   * - R5
     - The stage equation had the DAC term off by a factor of 2.
     - high
     - Vres = [(Cs+Cf)·Vin − Cs·k·Vref]/Cf · 1/(1 + 1/(Aβ)).
     - ``tests/test_stage.py::test_flip_around_dac_term_r5`` (Vin = 0.5 V, k = +1 gives G·0.25 V).
       Passes.
   * - R6
     - An amplifier gain window of 28–40 dB is too wide for the 15 dB SNDR row.
     - high
     - A0 at most 36 dB at every corner, centred near 33–34 dB.
     - ``loop`` prints a0_db: 32.1, 32.5, 31.5 dB at tt, ss, ff (extracted core, whole run). ``model``
       prints the radix-2 SNDR beside ``sndr_gain_db``: 34.8, 35.4 and 34.0 dB at tt, ss, ff (model,
       whole run).
   * - R7
     - Histogram extremes trimmed by a fixed count are biased by comparator noise.
     - high
     - Each decision point's code is taken at the 50 % crossing of its two sides.
     - The estimator's tests with known η and noise (``tests/test_estimator.py``); after calibration on
       the model the engine's codes lie within 2 LSB worst and 0.47 LSB rms at tt, ss and ff
       (``logic``, model). η3 is held to its physical bounds (``signoff/pending``). ``model``
       compares the coefficients of 2^17 and 2^19 conversions (row ``settle``): 0.10, 0.11 and 0.54 dB at tt, ss,
       ff (model, whole run).
   * - R8
     - Settling at ss ignored the wcs capacitors and the cycle-0 overdrive.
     - medium
     - Resets make the start state fixed and the remainder a gain term; the bias mirrors carry
       1.5 uA a finger (the amplifier 39 uA), with vcmi's resistor keeping the tail at 0.15 V.
     - ``make gain-doubled`` (the sweep at ss with the clock period doubled, extracted core) on the
       amplifier at 1 uA a finger: the doubled phase differed by a gain of +0.90 % (set A) and
       +1.58 % (set B) and 1.9 mV rms besides, and the nominal phase fitted memory and cycle-1
       terms. With 1.5 uA a finger the nominal ss sweep (``gain``, whole run) fits 0.153 mV rms with
       residue memory 2.1e-5, vin memory 1.0e-3 and a cycle-1 gain of −4.5e-4, and the doubled
       period (``make gain-doubled`` on the present cells, extracted core) differs by a gain of
       −0.019 % (A) and −0.012 % (B) and leaves 0.19 / 0.07 mV rms, within the nominal fit.
       Three attempts are in the design notes.
   * - R9
     - The DAC decode read latches that still held the previous decision.
     - high
     - DAC switches are gated by both comparators' ``valid``.
     - ``decide`` (project row ≤ 5 ns): 1.21, 2.03, 0.84 ns at tt, ss, ff (schematic).
   * - R10
     - The SNDR rows rest on a model without set-to-set gain, memory or a cycle-1 term.
     - high
     - Per-set gains, a memory coefficient, a cycle-1 term; residues 1–3 within 0.5 mV.
     - The model and ``stage.fit_sweep`` carry per-set gains and offsets, a middle-level DAC
       offset, the memory of a set's previous charge and of set A's charge in the vin sample, and a
       cycle-1 gain and offset, fitted from a sweep whose groups follow a conversion; ``conv``
       compares the transistors' residues with them (project row ``resid3_agree``): 0.25, 1.81 and
       2.70 mV at tt, ss, ff (bench output of the whole run; signoff left the ss rows of ``conv``
       unmeasured in that run, design notes). Open at ss and ff after three recorded attempts
       (design notes, residues against the model): the first conversion after reset departs most.
   * - R11
     - ``in_sel`` alone can't mark cycle 0: vin stayed on the buses through half of cycle 1.
     - high
     - The vin switch is in_sel AND set A sampling; A's output-tracking switches carry NOT in_sel.
     - ``conv``: residue 1 agrees with the stage model within the resid3 row at tt.

Cases of a later review
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - C1
     - A power-up input that reaches no decision point (±50 mV) would load coefficients computed
       from edges that don't exist.
     - high
     - Coefficients load only when both sides of every decision point hold a minimum count;
       until then fixed defaults and ``cal_done`` low.
     - The estimator's test with a ±50 mV input; the logic bench runs a ±50 mV sine for a whole
       calibration length and ``cal_done`` never rises (``logic``, model).
   * - C2
     - ``first`` did not say which decision is on dh/dl.
     - high
     - ``first`` is high throughout cycle 1; consumers capture dh/dl at the falling clk edge.
     - The sequencer's Icarus bench; ``conv`` refuses a misaligned ``first``
       (``tests/test_benches.py``).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - D1
     - The sampling set keeps about 5e-3 to 1.9e-2 of its previous charge at ss.
     - high
     - In the gap before a set samples, its top plates and both bottom plates are shorted side to
       side (``clrA``, ``clrB`` from ``clkgen``); the summing nodes get a 4u/8u short on ``rst``.
     - ``memory`` (project rows ``memory_residue``, ``memory_vin``, ``sum_reset``): two
       conversions after previous conversions of −0.44 V and +0.44 V, each sample read as its
       set's top plates open. At ss R1 carried 1.29e-3 of the previous residue before the fix and
       1.2e-4 after (schematic). On the extracted core R1 carries 2.2e-4, 2.1e-4 and 2.6e-4, the
       vin sample 2.6e-9, 6.4e-9 and 3.8e-8, and the summing-node τ is 0.100, 0.192 and 0.086 of
       the gap at tt, ss, ff (whole run). β at ff was 0.427 against 0.435 and is not measured
       again since the three tA gates (``signoff/pending``).
   * - D2
     - The plain input transmission gate gives THD −58 dBc near fs/2 at ss.
     - high
     - ``insw``: a 64u/64u transmission gate a bottom plate with its own drivers (a bootstrapped
       gate would forward-bias the PMOS bulks at vdd); set B carries an identical copy held off.
     - ``sample`` (project row ``input_thd`` ≤ −66 dBc): −71.8 dBc at ss with the extracted
       capacitor array (whole run), against −56.7 dBc for the first cut's 8u/16u gate
       (schematic); the planted fault ``insw-narrow-nmos`` is caught by it. The model carries the
       sampling lag fitted from the sampling deck at each corner (``model``); three tA gates a
       side cut the 26 ns lag at ss that had biased the sine calibration.
   * - D3
     - The ff common-mode error (+10.9 mV) comes from the CMFB refresh switches' injection.
     - high
     - The refresh capacitors doubled to 100 fF a side.
     - ``startup`` at ff with the schematic cmfb: +10.6 mV or more with 50 fF, +7.0 mV with 100 fF
       (schematic). ``bias_match`` (project row ``bias_cm`` ≤ 3 mV sigma, 30 samples): 4.7 mV with
       single-finger vbp references, 2.50 mV with six fingers at tt (whole run); the planted fault
       ``bias-single-finger`` is caught by it.
   * - D4
     - The swing margin is thinner than recorded and the sweep stops short of the largest residue.
     - medium
     - Sweep k = 0 over ±0.2325 V and k = ±1 to ±0.25 V, fit inside the measured swing.
     - The sweep covers k = 0 over ±0.2325 V and k = ±1 out to ±0.25 V and fits only points
       inside ±0.245 V a side (none left out at tt, ss or ff). ``gain`` prints the fit residual:
       0.089, 0.153 and 0.239 mV rms at tt, ss, ff against 0.2 mV (whole run; open at ff, ``sweep-fit``).
       ``core_ota`` prints the amplifier's linear swing (incremental gain within 90 % of its peak,
       extracted): ±0.212, ±0.209 and ±0.195 V a side at tt, ss, ff, short of ±0.26 V
       (``signoff/pending``: ota-swing); the cubic takes up the compression inside the sweep.
   * - D5
     - Long transients stopped with 'timestep too small' and CI nearly filled its time.
     - high
     - NMOS gate decoupling on the references, stdcell drivers on the bench's logic inputs, a
       clock wire load, a 1 TOhm shunt on every node, gear with a 0.5 ns step cap and KLU for the
       sweep, staircase and start-up decks; power over one conversion, start-up to 6 us, the
       staircase in parallel runs that stop together when one fails; twelve signoff slots
       (doc/design-notes.md). The finer step for one staircase run and the sweep shared by the
       gain, model and conv benches were replaced (E3, E1).
     - ``make check`` prints the run's wall time and summed CPU; ``make cpu`` tabulates each
       bench and corner.
   * - D6
     - The review table was not where the specification keeps it.
     - low
     - This file.
     - The file exists and names a run or test for each finding.
   * - D7
     - Open items carried reasons that were no longer true; a deck printed after a failed run.
     - medium
     - Each pending reason states the last whole run's figure or stop; decks check that the run
       reached its end before printing.
     - ``power`` and ``startup`` print nothing when their run ends early.
   * - D8
     - Code and documents did not follow the specification's style.
     - low
     - Files brought to it as they are touched, and throughout by E6.
     - Reading a few files of each kind.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - V1
     - A 240 CPU-minute budget can't hold the staircase.
     - high
     - 45 minutes on 8 cores, 360 CPU-minutes, 30 minutes a run; the staircase in parallel runs.
       Replaced by the budget of E3 and W1.
     - ``make check`` prints wall time and summed CPU.
   * - V2
     - A memory of 2e-4 on residue samples can't be met at ss by switch sizing.
     - high
     - 2e-4 only on the cycle-0 vin sample, at most 1e-3 on residue samples.
     - D1's run.
   * - V3
     - The revised sweep ran past the linear swing.
     - medium
     - Sweep to ±0.2325 V (k = 0) and ±0.25 V (k = ±1), fit inside the measured swing.
     - ``gain``'s fit residual and largest residue (D4's run).
   * - V4
     - The summing-node reset does not settle in the gap at ss.
     - high
     - Reset τ ≤ gap/5 at ss.
     - D1's run, cycles 1 and 2 compared.

Review of the landed calibration and core
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - E1
     - Benches shared results through a cache. The first of gain, model and conv to reach the MDAC
       sweep at a corner ran it for the others, so gain's figures came from another bench's run, and
       a sweep that failed in the model bench left gain waiting up to 60 minutes.
     - medium
     - Benches share no results and write no cache, and ``benches/shared.py`` is removed. The gain,
       model and conv benches each run their own MDAC sweep.
     - Each bench's log folder holds its own ngspice runs, and the repository holds no cache. In
       the clean-clone run of ed6da5c the gain, model and conv folders each hold their own sweep at
       tt, ss and ff (``make cpu``), and gain's stage gain (1.854, 1.862, 1.842) is unchanged.
   * - E2
     - ``benches/crossings.py`` and its tests ran ``signoff sim`` for each bench and corner, parsed
       its summary lines and judged each row against the limits, which is the sign-off command's
       work.
     - medium
     - The crossings are the configuration ``benches/crossings.toml`` outside ``signoff/``, with
       the four crossing corners and each block's shortest bench, run by ``make crossings`` with
       ``signoff run``. ``doc/crossings.md`` is generated from signoff's table.
       ``benches/crossings.py`` and its tests are removed.
     - ``make crossings`` runs ``signoff run`` alone on that configuration. On fe6bf9d it gave
       SIGNOFF PASS, every row met at the four crossings (``doc/crossings.md``).
   * - E3
     - CI can't land on a 2-core machine. The clean-clone run of 051bc5b took 400 CPU-minutes (72
       minutes on 8 cores), about 200 minutes on 2 cores against CI's 120. ``FINE_STEP_RUNS`` ran
       the one ss staircase run that stopped at 0.5 ns at 0.25 ns, so a stop that moved to another
       run would fail the bench. The startup crossing at ss_hv still stops.
     - high
     - One solver setting for every run of a deck, the stops mended at their cause and the step
       cap raised. ``FINE_STEP_RUNS`` is removed. The budget is at most 200 CPU-minutes and 40
       minutes on 8 cores.
     - ``make check`` prints the wall time and summed CPU of the clean-clone run. Every run of
       every long deck at tt, ss and ff ended in the clean-clone run of ed6da5c with one setting
       (2 ns cap, KLU, trtol 20, the clock's time points), and the startup deck at the four
       crossings with ``make crossings``. The budget is not met: 59 minutes and 382 CPU-minutes
       against 40 and 200, open as ``ci-time`` after three recorded attempts (design notes), and
       the simulator's retry from a failed iterate is open as the tool item ``simulator-retry``.
   * - E4
     - The start-up estimate depends on the calibration input's shape. A −6 dBFS sine offset by
       100 mV moves η1 by +0.22 % (0.8 dB lost), and other shapes leave 54.7 to 55.7 dB at the ff
       stage, below the 56 dB row.
     - high
     - The estimator models the density across each window, and an input it can't estimate keeps
       ``cal_done`` low. This belongs to the start-up calibration work, which has not landed.
     - Not built. It stands in ``signoff/pending`` as ``calibration-input``, to be shown by a model
       bench figure over a family of calibration inputs at every corner.
   * - E5
     - η3 is held to 0..0.00488, not estimated. The ff fit gives η3 ≈ 0.012, and a stage
       compressing 1 % at a 0.35 V residue loses about 2 dB of SNDR and 11 dB of SFDR against its
       true coefficients.
     - medium
     - η3 is estimated from the two states' large residues, with a bound that covers every corner.
       This belongs to the start-up calibration work, which has not landed.
     - Not built. It stands in ``signoff/pending`` as ``estimator-eta3``, to be shown by estimator
       tests on such a stage.
   * - E6
     - The design notes (51 kB of narrative) and several files had outgrown the specification's
       style. Some cells, decks and RTL opened with 15 to 24 lines of summary, and
       ``cells/ota.spice`` listed its ports.
     - low
     - Each design failure is a short note with its cause, fix and run. Source files open with a
       title only. Block operation, stage equations and layout arrangement are in
       ``doc/blocks.md``, testbench set-ups and printed figures in ``doc/benches.md``, and the
       sequencer's reset state in ``doc/phases.md``.
     - Reading the files at the next review.

Review of the revised plan (section 10)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - W1
     - The CPU split summed to 210 against its cap of 200, and at 1.2 CPU-minutes a simulated us
       the staircase alone needed about 148.
     - high
     - The budget is set from the simulated microseconds of each bench times a measured cost.
     - ``make check`` prints the summed CPU of the clean-clone run, and the design notes give each
       bench's analysis time a corner from the run of ed6da5c. Measured, a simulated us costs
       about 1.0 CPU-minute of the whole core and 0.8 of the MDAC at the 2 ns cap with the cores
       shared, not 0.56, and the budget is missed (``ci-time``).
   * - W2
     - A crossings configuration in ``signoff/`` would run on every landing, adding about 50
       CPU-minutes, and a listed crossing miss would block every release.
     - medium
     - The crossings configuration lives outside ``signoff/`` and ``make crossings`` names it.
     - ``.ci/run`` runs the configurations in ``signoff/`` only.
   * - W3
     - Tracking stalls through a quiet spell and resumes far off, about 7 dB lost when a full-scale
       signal returns.
     - high
     - A quiet spell in the tracking run, and a larger loop fraction after a run of dropped blocks.
       This belongs to the tracking work, which has not landed.
     - Not built. It stands in ``signoff/pending`` as ``tracking``.
   * - W4
     - Tracking gated on counts alone would accept a steady tone whose peak sits on the shifted H
       point, and η1 would settle 0.8 to 0.9 % off (about 6 dB lost).
     - high
     - Each tracking block passes the start-up shape tests or is dropped, and each update is
       limited to a small step. This belongs to the tracking work, which has not landed.
     - Not built. It stands in ``signoff/pending`` as ``tracking``.
   * - W5
     - η3 within ±20 % at 2^17 conversions would pass on about half of the seeds, because it
       scatters about 30 % rms there.
     - medium
     - The SNDR within 0.5 dB is judged at 2^17, η3 within ±20 % at 2^20, and the scatter at 2^17
       is printed. This belongs to the start-up calibration work, which has not landed.
     - Not built. It stands in ``signoff/pending`` as ``estimator-eta3``.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or test, result
   * - P1
     - README and datasheet called η3 estimated and gave the start-up time without its sequence.
     - low
     - Both state η3's clamp and the start-up testbench's sequence; the datasheet says a conversion
       during common-mode settling departs.
     - Reading both documents.
