puck-loop beta: feedback factor of the amplification phase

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
* The CMFB is held in phi2, as at the sample instant.
xb ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
xo sump sumn outp outn cmc vbn vbp vbpc vdd 0 ota
xc outp outn vcm vbcm cmc 0 vdd vdd 0 vdd 0 cmfb

* ---- outputs held at 0.55 V, summing nodes driven about vcmi ----
* vcmi is the bias cell's level at each corner (tt 0.52, ss 0.62, ff 0.43 V); a copy of the
* bias's own node did not solve at ss with the outputs held.
vcb vcb 0 dc {vdd < 1.14 ? 0.62 : (vdd > 1.26 ? 0.43 : 0.52)}
vsp sump vcb dc 0 ac 0
vsn sumn vcb dc 0 ac 0
vop outp 0 dc 0.55 ac 0
von outn 0 dc 0.55 ac 0
bcm cmx 0 v = v(vbcm)
lcm cmx cmc 1e12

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

* convergence aid, as in benches/noise.sp
.option rshunt=1e11

.control
op

* total summing-node capacitance: the summing nodes driven, the outputs at AC ground
reset
alter vsp ac = 0.5
alter vsn ac = -0.5
ac lin 1 1meg 1meg
let ctot = abs(imag(i(vsp) - i(vsn))) / (2 * pi * 1e6)
set ctotv = "$&ctot"

* feedback capacitance: the outputs driven, the summing nodes at AC ground
reset
alter vop ac = 0.5
alter von ac = -0.5
ac lin 1 1meg 1meg
let cf = abs(imag(i(vsp) - i(vsn))) / (2 * pi * 1e6)
let ctotf = $ctotv * 1e15
let cff = cf * 1e15
let beta = cf / $ctotv
echo "ctot_ff = $&ctotf"
echo "cf_ff = $&cff"
echo "beta = $&beta"
.endc
.end
