* puck_core — the whole converter: the MDAC level (puck_mdac), comparators H and L, the
* sequencer's stdcell netlist and the reference decoupling. Included by decks, never listed as a
* cell. The stdcells have their own supply vddd, so that their power is printed apart.
* Comparator H: base pair refp/refn -> +Vref/4, shift pair refp/refn -> +Vref/8 more.
* Comparator L: base pair swapped (refn/refp) -> -Vref/4, shift pair NOT swapped -> also +Vref/8
* (design review R1: swapping the whole comparator would negate the shift too).
.subckt puck_core vinp vinn refp refn vcm ibias clk rst_n sh_req dh dl first outp outn
+ vdd vddd vss
Xmdac vinp vinn cbp cbn refp refn vcm ibias clk ph in_sel dh dl vh vl smp smpb stb outp outn vcmi vdd vss puck_mdac
XcmpH cbp cbn refp refn refp refn vcm sh smp smpb stb dh dhb vh vdd vss comp
XcmpL cbp cbn refn refp refp refn vcm sh smp smpb stb dl dlb vl vdd vss comp
Xseq clk rst_n sh_req ph in_sel sh first vddd vss puck_seq
* reference decoupling: each DAC switching event draws up to 1 pF x 0.5 V from refp/refn; 2 pF
* across the pair and 1 pF from each to vss hold the kick to ~0.1 V for well under 1 ns behind the
* 50 Ohm bench source, far inside the 275 ns amplification. Each 1 pF MIM has 20 Ohm of estimated
* series resistance (its plate and strap wiring; kit Rparasitic); without it the decoupling's MIM
* model (55 mOhm) made transients stop with 'timestep too small' (doc/design-notes.md).
XRref1 refp cref1 Rparasitic r=20
XCref1 cref1 refn cap_cmim w=25.8u l=25.8u
XRref2 refp cref2 Rparasitic r=20
XCref2 cref2 refn cap_cmim w=25.8u l=25.8u
XRrefp refp crefp Rparasitic r=20
XCrefp crefp vss cap_cmim w=25.8u l=25.8u
XRrefn refn crefn Rparasitic r=20
XCrefn crefn vss cap_cmim w=25.8u l=25.8u
XRvcm vcm cvcm Rparasitic r=20
XCvcm cvcm vss cap_cmim w=25.8u l=25.8u
* wire loads of the decision and control nets between the blocks (estimated)
XWdh dh vss cparasitic c=5f
XWdl dl vss cparasitic c=5f
XWph ph vss cparasitic c=5f
XWin in_sel vss cparasitic c=5f
XWsh sh vss cparasitic c=5f
.ends puck_core
