puck-loop memory: charge a capacitor set keeps from its previous use
.include $HEADER
.include $NETLIST
.include $ROOT/cells/puck_mdac.spice
.include stimuli.spice

Vdd vdd 0 pwl(0 0 100n {vdd})
Vrefp refp_s 0 pwl(0 0 100n 0.8)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0 100n 0.3)
Rrefn refn_s refn 50
Vvcm vcm_s 0 pwl(0 0 100n 0.55)
Rvcm vcm_s vcm 50
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100
Ibias vdd ibias pwl(0 0 100n 2u)
Rbias vdd ibias 10meg
Rclk clk_s clk_b 50
* logic inputs through the kit's stdcell buffers on their own supply
Vddd vddd 0 pwl(0 0 100n {vdd})
Xbclk clk clk_b vddd 0 sg13g2_buf_4
Xbph ph ph_b vddd 0 sg13g2_buf_1
Xbin in_sel in_b vddd 0 sg13g2_buf_1
Xbdh dh dh_b vddd 0 sg13g2_buf_1
Xbdl dl dl_b vddd 0 sg13g2_buf_1
Xbvh vh vh_b vddd 0 sg13g2_buf_1
Xbvl vl vl_b vddd 0 sg13g2_buf_1
* wire loads of the source side; at ss a run stopped with 'timestep too small' at dh_b without them
XWclkb clk_b 0 cparasitic c=5f
XWphb ph_b 0 cparasitic c=5f
XWinb in_b 0 cparasitic c=5f
XWdhb dh_b 0 cparasitic c=5f
XWdlb dl_b 0 cparasitic c=5f
XWvhb vh_b 0 cparasitic c=5f
XWvlb vl_b 0 cparasitic c=5f

Xmdac vinp vinn cbp cbn refp refn vcm ibias clk ph in_sel dh dl vh vl smp smpb stb outp outn
+ vcmi vdd 0 puck_mdac
* comparators as the bus load only; the bench drives the decisions
XcmpH cbp cbn refp refn refp refn vcm 0 smp smpb stb qh qhb vhx vdd 0 comp
XcmpL cbp cbn refn refp refp refn vcm 0 smp smpb stb ql qlb vlx vdd 0 comp

.save v(outp) v(outn) v(xmdac.rst) v(xmdac.sump) v(xmdac.sumn)
+ v(xmdac.tap) v(xmdac.tan) v(xmdac.csap) v(xmdac.csan) v(xmdac.cfap) v(xmdac.cfan)
+ v(xmdac.tbp) v(xmdac.tbn) v(xmdac.csbp) v(xmdac.csbn) v(xmdac.cfbp) v(xmdac.cfbn)
+ v(xmdac.ta) v(xmdac.tb)

* one setting for every run: step cap 2 ns, KLU, trtol 20 (benches/clock.spice sets the edges' time points)
.options klu trtol=20
.tran 2n {TSTOP}
.control
run
let outd = v(outp) - v(outn)
let sumd = v(xmdac.sump) - v(xmdac.sumn)
let rst = v(xmdac.rst)
let ta = v(xmdac.ta)
let tb = v(xmdac.tb)
* voltage held by each set: mean bottom-plate difference less the top-plate difference
let heldA = (v(xmdac.csap) + v(xmdac.cfap) - v(xmdac.csan) - v(xmdac.cfan)) / 2 - v(xmdac.tap) + v(xmdac.tan)
let heldB = (v(xmdac.csbp) + v(xmdac.cfbp) - v(xmdac.csbn) - v(xmdac.cfbn)) / 2 - v(xmdac.tbp) + v(xmdac.tbn)
wrdata memory.dat outd sumd rst ta tb heldA heldB
rusage time
.endc
.end
