puck-loop noise: residue noise of the amplification phase
.include $HEADER
.include $NETLIST

* This is a .noise estimate of a clocked circuit's sampled noise. The MDAC is held in the
* amplification phase with every switch gate at a DC level, and the variance of the residue that
* set B holds when tB opens is taken as the integral of its noise density over frequency, because
* the amplification and tracking have run for many time constants by then. The held difference of
* set B (switch noise of tB, sB and fB included) feeds the model; the amplifier outputs are printed
* beside it.

* ---- supplies, references and bias current ----
vdd vdd 0 dc {vdd}
ib vdd ibias dc 2u
rib vdd ibias 10meg
vvcm vcms 0 dc 0.55
rvcm vcms vcm 50
vrefp refps 0 dc 0.8
rrefp refps refp 50
vrefn refns 0 dc 0.3
rrefn refns refn 50

* ---- amplifier, CMFB and bias ----
* Hold the CMFB in the state of the sample instant (clk low, phi2 high).
xb ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
xo inp inn outp outn cmc vbn vbp vbpc vdd 0 ota
xc outp outn vcm vbcm cmc 0 vdd vdd 0 vdd 0 cmfb

* ---- differential input source at the amplifier inputs ----
* .noise needs an input source. This one sits between the summing nodes and the amplifier inputs
* at 0 V, so the operating point is untouched; no input-referred figure is used.
vid din 0 dc 0 ac 1
eip inp sump din 0 0.5
ein inn sumn din 0 -0.5

* ---- capacitor sets, switches, comparators: A amplifies with k = 0, B samples the output ----
* Closed: aA, fA, zA (A's top plates on the summing nodes, Cf on the output, Cs on vcm); tB, sB, fB
* (B tracks the output with its top plates on vcmi); cout (the bus on the output). Every other
* switch is open. Both comparators track the bus (smp high, stb low).
xcap tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn 0 caparray
xsw tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn sump sumn outp outn vcm vcm cbp cbn
+ refp refn vcm vcmi
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd vdd 0
+ vdd 0 vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd sw
xcmph cbp cbn refp refn refp refn vcm 0 vdd 0 0 qh qhb vh vdd 0 comp
xcmpl cbp cbn refn refp refp refn vcm 0 vdd 0 0 ql qlb vl vdd 0 comp
xinsa vcm vcm csAp csAn cfAp cfAn 0 vdd vdd 0 insw
xinsb vcm vcm csBp csBn cfBp cfBn 0 vdd vdd 0 insw
xdvcmi 0 vcmi 0 0 sg13_lv_nmos w=40u l=4u ng=8

* ---- bench-only DC paths ----
* The summing nodes float in the converter at the level the gap's reset left (vcmi), and cmc sits at
* the switched-capacitor steady state V(cmc) = vbcm + Vcm(out) - vcm. Inductors give both at DC
* and are open above 1 Hz (1e12 H against 2 pF resonates at 0.1 Hz), so they neither load the
* loop nor add noise in the band.
lsp sump vcmi 1e12
lsn sumn vcmi 1e12
bcm cmx 0 v = v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
lcm cmx cmc 1e12

* ---- held difference of set B, a noiseless probe ----
bheld held 0 v = (v(csBp) + v(cfBp) - 2 * v(tBp) - v(csBn) - v(cfBn) + 2 * v(tBn)) / 2

* Convergence aid for the operating point, which solves by source stepping with 0.1 Tohm from every
* node to ground and not with signoff's 1 Tohm. These shunts are noiseless, and their conductance
* is 1/75 of the summing nodes' 2 pF at the band's 60 Hz start.
.option rshunt=1e11

.control
op
* check the operating point: summing nodes at vcmi, output common mode at vcm
let dsum = abs(v(sump) - v(vcmi)) + abs(v(sumn) - v(vcmi))
let dcm = abs((v(outp) + v(outn)) / 2 - v(vcm))
let dout = abs(v(outp) - v(outn))
echo "noise: operating point: summing nodes $&dsum V from vcmi, output common mode $&dcm V from vcm, output difference $&dout V"
if (dsum gt 1e-3) or (dcm gt 0.05) or (dout gt 0.05)
  echo "Error: noise: the operating point is not the amplification phase's"
  quit 1
end

* Reset before each analysis: it solves the operating point again, and from the state that the
* last one left, gmin and source stepping failed at ss (the transient op then stops). From the
* start, source stepping solves it as above.

* Integrate from 60 Hz, the resolution of the model's record of 4096 conversions, below which the
* noise is an offset to it. The held residue feeds the model and is integrated to 10 GHz, since the
* switches' thermal noise on the parasitic nodes reaches past 1 GHz; a run to 100 GHz shows the
* change. The outputs are integrated to 100 GHz.
* Leakage shot noise (junction and gate currents) into the summing nodes integrates on Cf, and
* .noise integrates its 1/f^2 density at the output as if no reset came. The reset in every gap
* leaves it about T = 280 ns, whose variance S*T/(2*Cf^2) equals the integral of S/(2*pi*f*Cf)^2
* from 1/(2*pi^2*T) = 180 kHz. Each summarised run is therefore repeated from 180 kHz, and the
* bench takes the leakage generators from that run.
reset
noise v(held) vid dec 20 60 10g 1
set held10 = "$&onoise_total"
print all > noise_held.txt
reset
noise v(held) vid dec 20 180k 10g 1
print all > noise_held_leak.txt
reset
noise v(held) vid dec 20 60 100g
set held100 = "$&onoise_total"
reset
noise v(outp, outn) vid dec 20 60 100g 1
set out100 = "$&onoise_total"
print all > noise_out.txt
reset
noise v(outp, outn) vid dec 20 180k 100g 1
print all > noise_out_leak.txt
reset
noise v(outp, outn) vid dec 20 60 10g
set out10 = "$&onoise_total"
echo "held_total_10g = $held10"
echo "held_total_100g = $held100"
echo "onoise_total_10g = $out10"
echo "onoise_total_100g = $out100"
rusage time
.endc
.end
