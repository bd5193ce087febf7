puck-loop startup: output common mode after supply and clock start
.include $ROOT/cells/puck_mdac.spice
.include $ROOT/cells/puck_core.spice

.param tclk=285.714n
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vrefp refp_s 0 pwl(0 0 1u 0.8)
Rrefp refp_s refp 50
Vrefn refn_s 0 pwl(0 0 1u 0.3)
Rrefn refn_s refn 50
Vvcm vcm_s 0 pwl(0 0 1u 0.55)
Rvcm vcm_s vcm 50
Vinp vinp_s 0 pwl(0 0 1u 0.65)
Vinn vinn_s 0 pwl(0 0 1u 0.45)
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100
Ibias vdd ibias pwl(0 0 1u 2u)
Rbias vdd ibias 10meg
.param tfirst=1u
.include $ROOT/benches/clock.spice
Rclk clk_s clk_b 50
Vrst rst_s 0 pwl(0 0 {1u+0.5*tclk} 0 {1u+0.5*tclk+0.25n} {0.25*vdd} {1u+0.5*tclk+0.5n} {0.5*vdd}
+ {1u+0.5*tclk+0.75n} {0.75*vdd} {1u+0.5*tclk+1n} {vdd})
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

.save v(outp) v(outn)
* one setting for every run: step cap 2 ns, KLU, trtol 20 (benches/clock.spice sets the edges' time points)
.options klu trtol=20
.tran 2n 5.01u
.control
set num_threads=1
run
let tlast = time[length(time)-1]
if tlast lt 5e-6
  echo "startup: the run ended at $&tlast s; no figure"
  quit 1
end
let vocm = (v(outp) + v(outn)) / 2
let n = 1
let nlast = 0
let elast = 0
let emax = 0
let nbad = 0
* sample at each rising edge, 1 us + n tclk
while n le 14
  let ts = 1e-6 + n * 285.714e-9 - 0.2e-9
  let cmn = -1
  meas tran cmn find vocm at=$&ts
  if cmn lt 0
    echo "startup: a sample of the output common mode failed"
    quit 1
  end
  let e = abs(cmn - 0.55)
  if e gt 0.01
    let nbad = n
  end
  if ts gt 4e-6
    if e gt emax
      let emax = e
    end
  end
  let elast = cmn - 0.55
  let nlast = n
  let n = n + 1
end
if nbad ge 14
  echo "startup: the output common mode was still outside 10 mV at the last sample; no figure"
  quit 1
end
let settle_us = (1e-6 + (nbad + 1) * 285.714e-9) * 1e6
let cm_err_mv = elast * 1e3
let cm_ripple_mv = emax * 1e3
echo "settle_us = $&settle_us"
echo "cm_err_mv = $&cm_err_mv"
echo "cm_ripple_mv = $&cm_ripple_mv"
rusage time
.endc
.end
