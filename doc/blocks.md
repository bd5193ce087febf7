# puck-loop — blocks

The analog core is one flip-around MDAC stage (`puck_mdac`) with two capacitor sets, a
single-stage residue amplifier, two comparators and a clock generator. The reason for the size of
a single device stands beside it in `cells/`, and the port orders and the switch order within a
cycle are in `phases.md`.

## Stage model

All quantities are differential, with Vref = refp − refn. The flip-around stage gives

    Vres = [(Cs + Cf)·Vin − Cs·k·Vref] / Cf · 1 / (1 + 1/(A·β)),   β = Cf / (Cs + Cf + Cp)

which for Cs = Cf is G·(Vin − k·Vref/2) with G = 2 / (1 + 1/(A·β)). A measured stage is described by

    Vres = β1·x + β3·x³ + ε·k·Vref/2 + c,   x = Vin − k·Vref/2

and the code is rebuilt from the inverse model Vin − k·Vref/2 = η1·Vres + η3·Vres³, last decision
first. Starting from v = 0, each decision k updates

    v ← k·Vref/2 + η1·v + η3·v³

and the code is round(v / LSB) + 512, clipped to 0..1023. `model/stage.py` holds these equations,
the fits and the rebuild.

## Residue amplifier (`ota`)

The amplifier is an NMOS input pair whose drains are the outputs, with cascoded PMOS current-source
loads and an NMOS tail in two equal halves. One tail half is biased from `vbn`, and the
switched-capacitor CMFB steers the other through `cmc` (19.5 uA each when `cmc` equals `vbcm`).
The open-loop gain is A0 = gm1·(ro1 ∥ Rcascode) ≈ gm1·ro1, where ro1 is that of the stacked input
device. There is no separately biased NMOS cascode, so each output can swing down to about one
saturation voltage above the tail node, which sits near 0.15 V.

Every device is 13 fingers of the bias cell's 1.5 uA unit finger, with the same finger width and
length. The bias cell's replicas therefore set the currents and the node voltages of the amplifier.

## Bias (`bias`)

Every branch of the bias cell is a scaled replica of one amplifier half, built from the same unit
fingers, so each mirror device sees the drain voltage of its amplifier counterpart. An input-device
replica (a stacked pair, as in the amplifier) with its gate at `vcmi` cascodes each NMOS current
source. `vcmi` itself is an input-device replica diode on a resistor, so vcmi = VGS1 + 0.15 V. The
amplifier's tail node then stays near 0.15 V at every corner while VGS1 moves by ±0.1 V.

| branch | current |
|---|---|
| reference (`ibias`, from outside) | 2 uA |
| `vbp` | 9 uA |
| `vbpc` | 1.5 uA |
| `vcmi` | 1.5 uA |
| total | 14 uA |

## Capacitor array (`caparray`)

Each set holds Cs and Cf on each side, and every capacitor is 1 pF made of four 250 fF `cap_cmim`
units in parallel. Each unit is its own instance, so a mismatch run draws every unit apart and the
common-centroid layout averages them. A unit is a 12.86 um square: 165.4 um² at 1.5 fF/um² plus
51.4 um of perimeter at 0.04 fF/um gives 250 fF.

| quantity | sigma |
|---|---|
| one unit, 1 % / √(165 um²) | 0.078 % |
| one capacitor of four units | 0.039 % |
| Cs/Cf | 0.055 % (budget 0.06 %) |

The top plate (PLUS, TopMetal1) is always the summing-node side (`tXp`, `tXn`), so the bottom
plate's larger parasitic lands on the driven node (output, DAC or vin). The `vss` port is the
substrate, for the dummy ring of the drawn array. Wiring and plate-to-substrate loads are estimated
in `puck_mdac`, not in this cell.

## Comparator (`comp`)

The comparator is an AC-coupled StrongARM with capacitive threshold injection, an SR latch and a
`valid` output. Its floating gates `gp`, `gn` see three plate pairs: the input plates (`ap`, `an`),
the threshold plates (`bp`, `bn`) and the shift plates (`cp`, `cn`).

| phase | control | what happens |
|---|---|---|
| track | `smp` high | the gates are held at vdd, the input plates follow `inp`, `inn`, the threshold and shift plates sit at vcm |
| sample | `smp` falls | the gates float first (s0); two gates later the input plates leave the inputs (s1, bottom-plate sampling); one gate later (e) the input plates drop to vss, the threshold plates go to `thp`, `thn` and, with `sh` high, the shift plates to `shp`, `shn` |
| reset | `stb` low | the StrongARM's internal nodes are precharged to vdd and its tail is off |
| decide | `stb` high | the StrongARM integrates and regenerates, then holds its decision with no static current |

The differential gate charge nulls at

    inp − inn = (Cth/Cin)·(thp − thn) + sh·(Csh/Cin)·(shp − shn),   Cth/Cin = 1/4,  Csh/Cin = 1/8

and the gate difference is gp − gn = (Cin/Ctot)·(trip − (inp − inn)). The output `q`, high above
the trip point, comes from the `gn` side.

The input plates drop to vss, and the gates are reset to vdd, because at ss (1.08 V, −20 C) a
transmission gate at 0.55 V has both devices below threshold and the plates did not settle before
the strobe. The differential injection is the same as with vcm. After the sample the gates sit near
vdd − (Cin/Ctot)·0.55 V, which is 0.74 V at ss, 0.88 V at tt and 1.00 V at ff.

`q` and `qb` come from a NOR SR latch that holds through the reset. `valid` is low while both
StrongARM outputs are high and rises once exactly one of them is low and the latch output that
moves last has moved, so `valid` never announces an old decision. The cell makes its own
complements of `smp` and leaves `smpb` unused, so the order of the sample is set by local gates
rather than by the skew of two external edges.

| capacitor | units | value |
|---|---|---|
| Cin, input | 8 | 100 fF |
| Cth, threshold | 2 | 25 fF |
| Csh, shift | 1 | 12.5 fF |

A unit is a 2.835 um square `cap_cmim` of 12.5 fF (12.06 fF of area and 0.45 fF of perimeter).
Each unit is its own instance, so ratio mismatch is drawn per unit, and every top plate sits on a
floating gate.

## Input switch (`insw`)

The input switch is a wide transmission gate on each of set A's bottom plates, not a bootstrapped
switch. A bootstrapped gate rides at vdd + vin and would forward-bias the drain junction of any
PMOS whose bulk is at vdd. At ss the NMOS carries the signal range, and the PMOS matters only at
its top. Set B carries an identical copy that is held off, so both sets' bottom plates see the same
junction load.

## Clock generator (`clkgen`)

The clock generator is built from its own gate library (`cg_*`). Its devices have L = 0.13 um
unless stated, and stacked devices are not upsized beyond what 50 to 100 ps edges into about 10 fF
need.

## Layout

Each drawn block has one Magic script in `layout/`. The matching that each script provides is
listed below.

| block | arrangement |
|---|---|
| `caparray` | The active units sit on an 8 × 4 grid inside a ring of dummy units. Each column holds the four units of one top-plate net, with Cs and Cf alternating. A net's two columns mirror each other about the centre line with the alternation flipped, so every capacitor has its centroid at the array's centre and each top plate sees as much Cs as Cf plate edge. Set A (outer and inner column pairs) routes up, set B (the pairs between) down by the same wires mirrored. |
| `ota` | Every device is drawn as single fingers on one 2 um pitch, 26 active fingers and a dummy at each end of a row. From the bottom the rows are the tail halves, the lower and upper input devices, the cascodes and the loads. Each row interleaves its two devices ABBA, and the lower input row swaps A and B, so each stacked input device shares one centroid. Source and drain strips drop onto Metal3 tracks over the row, and every net leaves on a Metal4 riser, p side on the left and n side on the right. |
| `cmfb` | The eight transmission gates stand in one column each, NMOS below PMOS, p side on the left and n side mirrored on the right. Each gate's two strips rise on Metal3 to a row of Metal4 buses, one a net, above which the sense and refresh capacitors of each side sit mirrored. |
| `sw` | Each transmission gate stands in one column, NMOS below PMOS. Set A is on the left, the amplifier reset and comparator bus switches are in the middle, and set B is mirrored on the right. Both strips of a column rise on Metal3 to the signal buses at the top. The NMOS gate drops to its control bus at the bottom and the PMOS gate rises to its complement's bus above the PMOS row. |
