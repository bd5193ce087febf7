* puck_core: the whole converter
.subckt puck_core vinp vinn refp refn vcm ibias clk rst_n sh_req dh dl first outp outn
+ vdd vddd vss
Xmdac vinp vinn cbp cbn refp refn vcm ibias clk ph in_sel dh dl vh vl smp smpb stb outp outn vcmi vdd vss puck_mdac
XcmpH cbp cbn refp refn refp refn vcm sh smp smpb stb dh dhb vh vdd vss comp
XcmpL cbp cbn refn refp refp refn vcm sh smp smpb stb dl dlb vl vdd vss comp
Xseq clk rst_n sh_req ph in_sel sh first vddd vss puck_seq
* reference and vcm decoupling, NMOS gate capacitors in inversion (11.7 fF/um2): a DAC event
* draws up to 1 pF x 0.25 V from refp or refn; 5.6 pF on each holds the kick near 40 mV, restored
* through the 50 Ohm source in well under 1 ns. refn (0.3 V) uses PMOS to vdd, strongly inverted
* where an NMOS would sit at threshold. Each device is 12 fingers of 5 x 4 um (2.8 pF).
XDrefp1 vss refp vss vss sg13_lv_nmos w=60u l=4u ng=12
XDrefp2 vss refp vss vss sg13_lv_nmos w=60u l=4u ng=12
XDrefn1 vdd refn vdd vdd sg13_lv_pmos w=60u l=4u ng=12
XDrefn2 vdd refn vdd vdd sg13_lv_pmos w=60u l=4u ng=12
XDvcm vss vcm vss vss sg13_lv_nmos w=60u l=4u ng=12
* wire loads of the nets between the blocks (estimated): the clock spans clkgen and the
* sequencer
XWdh dh vss cparasitic c=5f
XWdl dl vss cparasitic c=5f
XWph ph vss cparasitic c=5f
XWin in_sel vss cparasitic c=5f
XWsh sh vss cparasitic c=5f
XWclk clk vss cparasitic c=50f
.ends puck_core
