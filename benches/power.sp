* power: the whole converter over one conversion
.include $ROOT/cells/puck_mdac.spice
.include $ROOT/cells/puck_core.spice

.param tclk=285.714n
Vdd vdd 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 100n {vdd})
Vrefp refp_s 0 pwl(0 0 100n 0.8)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0 100n 0.3)
Rrefn refn_s refn 50
Vvcm vcm_s 0 pwl(0 0 100n 0.55)
Rvcm vcm_s vcm 50
Vinp vinp_s 0 pwl(0 0 100n 0.65)
Vinn vinn_s 0 pwl(0 0 100n 0.45)
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100
Ibias vdd ibias pwl(0 0 100n 2u)
Rbias vdd ibias 10meg
.param tfirst={tclk}
.include $ROOT/benches/clock.spice
Rclk clk_s clk_b 50
Vrst rst_s 0 pwl(0 0 {7.5*tclk} 0 {7.5*tclk+0.25n} {0.25*vdd} {7.5*tclk+0.5n} {0.5*vdd}
+ {7.5*tclk+0.75n} {0.75*vdd} {7.5*tclk+1n} {vdd})
Rrst rst_s rst_b 50
Vsh sh_s 0 0
Rsh sh_s sh_b 50

* logic inputs through the kit's stdcell buffers, as from the host's logic
Xbclk clk clk_b vddd 0 sg13g2_buf_4
Xbrst rst_n rst_b vddd 0 sg13g2_buf_1
Xbsh sh_req sh_b vddd 0 sg13g2_buf_1
Xcore vinp vinn refp refn vcm ibias clk rst_n sh_req dh dl first outp outn vdd vddd 0 puck_core
Cdh dh 0 5f
Cdl dl 0 5f
Cfirst first 0 5f

.save v(vdd) v(vddd) i(Vdd) i(Vddd) i(Vrefp) i(Vrefn) i(Vvcm) v(refp_s) v(refn_s) v(vcm_s)
* supplies and references ramp in 100 ns, so the run starts from the trivial all-zero point (the
* operating point of clkgen at ss does not solve); bias and common mode settle within the first
* 22 cycles (the startup bench shows a slower 1 us ramp).
* one setting for every run: step cap 2 ns, KLU, trtol 20 (benches/clock.spice sets the edges' time points)
.options klu trtol=20
.tran 2n {22*tclk+2n}
.control
set num_threads=1
run
let pva = -v(vdd)*i(Vdd)
let pvd = -v(vddd)*i(Vddd)
let pr = -v(refp_s)*i(Vrefp) - v(refn_s)*i(Vrefn) - v(vcm_s)*i(Vvcm)
let t1 = 8*285.714e-9
let t2 = 22*285.714e-9
let tlast = time[length(time)-1]
if tlast lt t2
  echo "power: the run ended at $&tlast s, before the measured conversion; no figure"
  quit 1
end
let pa = -1e30
let pd = -1e30
let pref = -1e30
meas tran pa avg pva from=$&t1 to=$&t2
meas tran pd avg pvd from=$&t1 to=$&t2
meas tran pref avg pr from=$&t1 to=$&t2
let bad = 0
if pa lt -1e29
  let bad = 1
end
if pd lt -1e29
  let bad = 1
end
if pref lt -1e29
  let bad = 1
end
if bad gt 0
  echo "power: a measurement failed; no figure"
  quit 1
end
let pa_uw = pa*1e6
let pd = pd*1e6
let pref_uw = pref*1e6
let ptot = pa_uw + pref_uw
echo "power_uw = $&ptot"
echo "analog_uw = $&pa_uw"
echo "reference_uw = $&pref_uw"
echo "stdcell_uw = $&pd"
rusage time
.endc
.end
