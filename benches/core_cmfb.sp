puck-loop core_cmfb: output common mode held by the CMFB
.include ../cells/bias.spice

* Every node 1 Tohm to ground, so that the nets behind open switches have a DC level
.option rshunt=1e12

.param tclk=285.714n
vdd vdd 0 pwl(0 0 100n {vdd})
ib vdd ibias pwl(0 0 100n 2u)
rib vdd ibias 10meg
vcms vcmx 0 pwl(0 0 100n 0.55)
rcms vcmx vcm 50

* phi1 while clk is high, phi2 while it is low, each 2 ns inside its half period
vp1 p1s 0 pulse(0 {vdd} 2n 1n 1n {tclk/2-6n} {tclk})
vp1b p1bs 0 pulse({vdd} 0 2n 1n 1n {tclk/2-6n} {tclk})
vp2 p2s 0 pulse(0 {vdd} {tclk/2+2n} 1n 1n {tclk/2-6n} {tclk})
vp2b p2bs 0 pulse({vdd} 0 {tclk/2+2n} 1n 1n {tclk/2-6n} {tclk})
rp1 p1s phi1 50
rp1b p1bs phi1b 50
rp2 p2s phi2 50
rp2b p2bs phi2b 50

xb ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
rip vcmi inp 3k
rin vcmi inn 3k
xo inp inn outp outn cmc vbn vbp vbpc vdd 0 ota
xc outp outn vcm vbcm cmc phi1 phi1b phi2 phi2b vdd 0 cmfb
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.save v(outp) v(outn) v(vcm)
.tran 0.5n 8.4u
.control
set num_threads=1
run
let tlast = time[length(time)-1]
if tlast lt 8.39e-6
  echo "core_cmfb: the run ended at $&tlast s; no figure"
  quit 1
end
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let emax = -1
let elast = 0
let n = 0
* read just before each phase ends: phi1 ends at tclk/2 - 3 ns, phi2 at tclk - 3 ns
while n lt 8
  let ts = 25 * 285.714e-9 + (n + 1) * 142.857e-9 - 4e-9
  let cmn = -99
  meas tran cmn find vocm at=$&ts
  if cmn lt -1
    echo "core_cmfb: a reading of the output common mode failed"
    quit 1
  end
  let e = abs(cmn) * 1000
  if e gt emax
    let emax = e
  end
  let elast = cmn * 1000
  let n = n + 1
end
echo "cm_err_mv = $&emax"
echo "cm_mv = $&elast"
.endc
.end
