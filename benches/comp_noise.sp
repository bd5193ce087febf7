puck-loop comp_noise: comparator input-referred noise
.include $HEADER
.include $NETLIST

* This is a .noise estimate of a clocked circuit's noise, in two parts added as variances.
* Sampled part: while smp is high every track switch is closed (gates reset to vdd, input plates
* on inp, threshold and shift plates on vcm). The charge that each gate node keeps when its reset
* opens is taken from the integrated noise of that state, because tracking lasts many time
* constants. Referred to the input it is q/Cin = (gp - gn)/A - (ap - an) - (bp - bn)/4 - (cp - cn)/8,
* with A = Cin/Ctot, the gate attenuation measured below in a transient. A is taken with the tail
* off just before the strobe, where the pair's gate capacitance is close to its tracking value.
* Note that this part reads above the equipartition value 2kT Ctot/Cin^2: the gate reset PMOS
* carries most of it, and the kit's lv PMOS gives 1.85 times the variance of kT/C at Vds = 0
* (a 1u/0.13u switch on 100 fF at tt), where the NMOS gives kT/C.
* Latch part: the input pair's differential drain-current noise, referred to the gates, is
* integrated by the pp/pn capacitance for the integration time T, which a window of length T
* passes with a noise bandwidth of 1/(2T). The pair is a copy of comp's XM1, XM2 and XM0 at the
* point where the strobe has just fired (drains at vdd, tail on, gates at their sampled level).
* Its gm and noise fall as pp and pn drop during the integration, and the regeneration and the
* plate switches after the sample are left out, so this part is a first-order figure.

* ---- supplies and references ----
vdd vdd 0 dc {vdd}
vvcm vcm 0 dc 0.55
vrefp refp 0 dc 0.8
vrefn refn 0 dc 0.3

* ---- differential input about vcm, plain sources ----
* +20 mV while the first decision tracks, -20 mV for the second; 0 V in the DC analyses.
* The step comes while the plates are on vss, and the second track lasts 49 ns because at ss the
* input transmission gates at 0.55 V are slow (5 ns of tracking gave half the attenuation).
vid din 0 dc 0 ac 1 pwl(0 0.02 9n 0.02 9.1n -0.02)
einp inp vcm din 0 0.5
einn inn vcm din 0 -0.5

* ---- comparator H of puck_core, sh = 0 ----
* Sample at 5 ns and strobe 3 ns later, then track again from 11 ns to 60 ns.
vsmp smp 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 60n {vdd} 60.05n 0)
vstb stb 0 dc 0 pwl(0 0 8n 0 8.05n {vdd} 11n {vdd} 11.05n 0 63n 0 63.05n {vdd})
xc inp inn refp refn refp refn vcm 0 smp 0 stb q qb valid vdd 0 comp

* ---- held charge of the gate nodes over Cin, a noiseless probe ----
* vatt carries A; it is set from the transient before the .noise run.
vatt att 0 dc 1
bheld held 0 v = (v(xc.gp) - v(xc.gn)) / v(att) - (v(xc.ap) - v(xc.an))
+ - (v(xc.bp) - v(xc.bn)) / 4 - (v(xc.cp) - v(xc.cn)) / 8

* ---- comp's input pair at the strobe ----
* vgate is set to the gates' sampled common mode from the transient.
vgate gate 0 dc 0.88
epg pg gate din 0 0.5
eng ng gate din 0 -0.5
vdp vdd dp dc 0
vdn vdd dn dc 0
xp1 dp pg tl 0 sg13_lv_nmos w=8u l=0.3u ng=4
xp2 dn ng tl 0 sg13_lv_nmos w=8u l=0.3u ng=4
xp0 tl vdd 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
* differential drain current as a voltage (1 V/A), noiseless
hp idiff mid vdp 1
hn mid 0 vdn -1

.control
* ---- attenuation, gate level and integration time from two decisions ----
tran 5p 66n
let half = v(vdd)[0] / 2
let edge = 0.9 * v(vdd)[0]
let xcm = (v(xc.x) + v(xc.y)) / 2
let gd = v(xc.gp) - v(xc.gn)
* A from the change of the sampled gate difference; T from the tail's gate crossing vdd/2 to the
* latch nodes' common mode falling by 10 %, where the cross-coupled NMOS conduct
meas tran g1 find gd at=7.9n
meas tran g2 find gd at=62.9n
meas tran gp find v(xc.gp) at=62.9n
meas tran gn find v(xc.gn) at=62.9n
meas tran tclk when v(xc.clk) = half rise=1 from=7n
meas tran tend when xcm = edge fall=1 from=8n
let atten = (g2 - g1) / 0.04
let gatecm = (gp + gn) / 2
let tint = tend - tclk
echo "comp_noise: gate attenuation $&atten, sampled gate level $&gatecm V, integration $&tint s"
if (atten lt 0.3) or (atten gt 0.95) or (tint le 0)
  echo "Error: comp_noise: the transient gave no plausible attenuation or integration time"
  quit 1
end
set atten = "$&atten"
set gatecm = "$&gatecm"
set tint = "$&tint"

* ---- sampled part: tracking state, gate charge over Cin ----
* reset reloads the deck, so the alter of vatt and vgate follows each reset.
* Integrate from 60 Hz, the resolution of the model's record, to 100 GHz, where the switches'
* thermal noise on the plate and gate nodes has settled. Beyond it the kit's induced gate noise of
* the plate switches rises with f^2, past the range of the models; a run to 1 THz shows the change.
reset
alter vatt dc = $atten
noise v(held) vid dec 10 60 100g 1
set ktc = "$&onoise_total"
reset
alter vatt dc = $atten
noise v(held) vid dec 10 60 1t
set ktc1t = "$&onoise_total"

* ---- latch part: the pair's input-referred density at 1 GHz ----
* The density is flat there (flicker noise lies far below; the window passes about 1/(2T)).
reset
alter vgate dc = $gatecm
noise v(idiff) vid lin 3 0.5g 2g
setplot previous
let density = inoise_spectrum[1]
let spread = abs(inoise_spectrum[2] / inoise_spectrum[0] - 1)
if spread gt 0.1
  echo "Error: comp_noise: the pair's density is not flat from 0.5 to 2 GHz"
  quit 1
end
let latch = density * sqrt(1 / (2 * $tint)) / $atten
let total = sqrt($ktc ^ 2 + latch ^ 2)
echo "comp_atten = $atten"
echo "comp_gate_v = $gatecm"
echo "comp_tint_s = $tint"
echo "comp_pair_density = $&density"
echo "comp_pair_spread = $&spread"
echo "comp_ktc_v = $ktc"
echo "comp_ktc_1t_v = $ktc1t"
echo "comp_latch_v = $&latch"
echo "comp_noise_v = $&total"
rusage time
.endc
.end
