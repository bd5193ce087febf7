* staircase: the whole converter on a DC staircase
.include $HEADER
.include $NETLIST
.include $ROOT/cells/puck_mdac.spice
.include $ROOT/cells/puck_core.spice
.include stimuli.spice

Vdd vdd 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vdd})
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
Rrst rst_s rst_b 50
Rsh sh_s sh_b 50

* logic inputs through the kit's stdcell buffers, as from the host's logic
Xbclk clk clk_b vddd 0 sg13g2_buf_4
Xbrst rst_n rst_b vddd 0 sg13g2_buf_1
Xbsh sh_req sh_b vddd 0 sg13g2_buf_1
Xcore vinp vinn refp refn vcm ibias clk rst_n sh_req dh dl first outp outn vdd vddd 0 puck_core
* the decision outputs' next stage (the calibration engine's input flip-flops): 5 fF each
Cdh dh 0 5f
Cdl dl 0 5f
Cfirst first 0 5f

.save v(outp) v(outn) v(dh) v(dl) v(first) v(xcore.sh)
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
wrdata staircase.dat outd v(dh) v(dl) v(first) v(xcore.sh)
rusage time
.endc
.end
