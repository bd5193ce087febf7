# puck-loop — clock phases and switch controls

The contract between `puck_seq`, `clkgen`, `sw`, `comp` and `cmfb`. Signal names are port names.
Every control is a complementary pair (`x`, `xb`) driving a CMOS transmission gate; `x` high closes it.

## Cycles

One conversion is 14 cycles of `clk` (3.5 MHz, 285.7 ns). Cycle k starts at a rising `clk` edge.

| cycle | set A | set B | amplifier | comparator bus | decided at the cycle's start |
|---|---|---|---|---|---|
| 0 | samples vin | idle (all its switches open) | held reset all cycle | vin | D14 of the previous conversion |
| 1, 3, … 13 | amplifies with D(k) | samples the output | amplifies | output | D(k) |
| 2, 4, … 12 | samples the output | amplifies with D(k) | amplifies | output | D(k) |

`puck_seq` (stdcells, clocked by `clk`):
- `ph` changes at the rising edge: 1 in odd cycles (A amplifies), 0 in even cycles.
- `in_sel` changes at the falling edge: high from the falling edge of cycle 13 to the falling edge of
  cycle 0.
- `sh` changes at the falling edge: high from the falling edge of cycle 0 to the falling edge of
  cycle 1 when `sh_req` is high at the falling edge of cycle 0. `sh_req` is sampled at that edge
  only, once a conversion, so `sh` applies to D1 only.
- `first` changes at the rising edge: high throughout cycle 1, the cycle in which `dh`/`dl` settle to
  and hold D1. A consumer captures `dh`, `dl` at the falling `clk` edge: at the falling edge of cycle
  k (k ≥ 1) they hold D(k); at the falling edge of cycle 0 they hold D14 of the conversion before.

Every output of `puck_seq` comes straight from a flip-flop, so none glitches. While `rst_n` is low
(an asynchronous reset) the sequencer sits in the second half of cycle 13 with `ph` = 1,
`in_sel` = 1, `sh` = 0 and `first` = 0. The first rising `clk` edge after `rst_n` rises starts
cycle 0 of a whole conversion, and `clkgen` holds the amplifier reset until then.

## One cycle, from its rising edge

`clkgen` latches `ph` and `in_sel` inside the gap (they are settled by then), so a late `ph` from
the sequencer's flip-flop cannot glitch a switch. `c0` below is that latched `in_sel`: high for
exactly cycle 0. X is the set that sampled in the cycle before (it amplifies now), Y the other.

| order | event | controls |
|---|---|---|
| 1 | sample instant: X, the set that was sampling, opens its top plates; the comparators sample | `tX` ↓, `smp` ↓ |
| 2 | X's bottom plates leave the output (or vin); the comparator bus opens | `sX`, `fX`, `vA` ↓, `cout`/`cvin` ↓ |
| 3 | Y, the set that was amplifying, is released | `aY`, `fY`, `pY`/`mY`/`zY` ↓ |
| 4 | the gap: amplifier inputs to vcmi and to each other, outputs shorted; Y's plates shorted side to side (top plates, Cs and Cf bottom plates) | `rst` ↑, `clrY` ↑ |
| 5 | comparators strobe (their plates switched inside `comp` after `smp` fell) | `stb` ↑ |
| 6 | Y's clear ends, then the gap ends | `clrY` ↓, `rst` ↓ (not in cycle 0) |
| 7 | flip: X's top plates to the summing node, X's Cf to the output; Y starts sampling | `aX`, `fX`, `tY`, `sY`, `fY` ↑, `cout` ↑ (`cvin` in cycle 0), `smp` ↑ |
| 8 | X's Cs joins refp/vcm/refn when both comparators say `valid` | `pX` or `mX` or `zX` ↑ |

Y is cleared in every gap, cycle 0 included (there Y = A, which amplified in cycle 13), so a set
starts to sample with no differential charge of its last amplification. `clkgen` takes Y from a
copy of the latched `ph` that is held from the release to the flip, because `phl` changes inside
the gap.

In cycle 0: `rst` stays high all cycle; B stays idle (`aB`, `pB`/`mB`/`zB`, `tB`, `sB`, `fB` low; `clrA` is high in the gap and `clrB` low);
A samples vin (`tA`, `vA` high, `sA`, `fA` low); the bus carries vin (`cvin` high).

`stb` is low (comparator reset) from just after the rising edge until the strobe, then high for the
rest of the cycle: a StrongARM in evaluation holds its decision without static current, and `valid`
stays high until the next reset. The DAC switches are gated by `valid` of both comparators and fall
with the gap's start.

DAC decode (X amplifying): `pX` = qH (k = +1: Cs+ to refp, Cs− to refn); `mX` = NOT qL (k = −1: Cs+ to
refn, Cs− to refp); `zX` = qL AND NOT qH (k = 0: both to vcm). qH, qL are the comparators' `q`
outputs, high when the input is above the threshold.

CMFB phases (`cmfb`): `phi1`/`phi2` are non-overlapping, from `clk` alone: `phi1` high while `clk` is
high, `phi2` while it is low, each less the non-overlap. The refresh capacitors meet vcm/vbcm on one
phase and the outputs on the other; the sense capacitors stay on the outputs.

## Comparator thresholds

Comparator H: thp/thn = refp/refn, shp/shn = refp/refn → +Vref/4, and +3Vref/8 with `sh`.
Comparator L: thp/thn = refn/refp, shp/shn = refp/refn → −Vref/4, and −Vref/8 with `sh`.
D = +1 above H, −1 below L, 0 between.

## Port order of each subcircuit (`cells/NAME.spice`)

```
ota      inp inn outp outn cmc vbn vbp vbpc vdd vss
cmfb     outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd vss
bias     ibias vbn vbp vbpc vbcm vcmi vdd vss
comp     inp inn thp thn shp shn vcm sh smp smpb stb q qb valid vdd vss
caparray tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn vss
sw       tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn
         sump sumn outp outn vinp vinn cbp cbn refp refn vcm vcmi
         tA tAb sA sAb fA fAb aA aAb pA pAb mA mAb zA zAb
         tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb
         rst rstb cvin cvinb cout coutb vdd vss clrA clrAb clrB clrBb
insw     vinp vinn csAp csAn cfAp cfAn vA vAb vdd vss
clkgen   clk ph in_sel dh dl vh vl
         tA tAb sA sAb fA fAb vA vAb aA aAb pA pAb mA mAb zA zAb
         tB tBb sB sBb fB fBb aB aBb pB pBb mB mBb zB zBb
         rst rstb cvin cvinb cout coutb smp smpb stb phi1 phi1b phi2 phi2b vdd vss
         clrA clrAb clrB clrBb
puck_seq clk rst_n sh_req ph in_sel sh first VDD VSS      (stdcell netlist, generated)
```

In `ota`, outp = −A·(inp − inn): the p-side summing node goes to `inp` and the p-side Cf to `outp`.
In `caparray`, each capacitor's top plate (cap_cmim PLUS) is the summing-node side (tXp/tXn), its
bottom plate the driven side. `dh`, `vh` are comparator H's `q` and `valid`; `dl`, `vl` comparator L's.
