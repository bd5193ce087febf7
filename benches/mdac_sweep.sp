* mdac_sweep: MDAC residues over a DC sweep
.include $HEADER
.include $NETLIST
.include $ROOT/cells/puck_mdac.spice
.include stimuli.spice

Vdd vdd 0 pwl(0 0 100n {vdd})
* references and common mode through 50 Ohm, input through 100 Ohm a side
Vrefp refp_s 0 pwl(0 0 100n 0.8)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0 100n 0.3)
Rrefn refn_s refn 50
Vvcm vcm_s 0 pwl(0 0 100n 0.55)
Rvcm vcm_s vcm 50
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100
* bench current: 2 uA from vdd into ibias with 10 MOhm across the source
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

Xmdac vinp vinn cbp cbn refp refn vcm ibias clk ph in_sel dh dl vh vl smp smpb stb outp outn
+ vcmi vdd 0 puck_mdac
* the two comparators load the bus as in puck_core; their outputs drive nothing here
XcmpH cbp cbn refp refn refp refn vcm 0 smp smpb stb qh qhb vhx vdd 0 comp
XcmpL cbp cbn refn refp refp refn vcm 0 smp smpb stb ql qlb vlx vdd 0 comp

.save v(outp) v(outn) v(clk)
* supplies and references ramp in 100 ns, so the run starts from the trivial all-zero point (the
* operating point of clkgen at ss does not solve); bias and common mode settle within the first
* 22 cycles (the startup bench shows a slower 1 us ramp).
* one setting for every run: step cap 2 ns, KLU, trtol 20 (benches/clock.spice sets the edges' time points)
.options klu trtol=20
.tran 2n {TSTOP}
.control
set num_threads=1
run
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn)) / 2
wrdata sweep.dat outd outc
rusage time
.endc
.end
