puck-loop loop: loop gain of the amplification phase

* Convergence aid for the operating point: every node 10 Gohm to ground, negligible beside the
* outputs' ~0.2 Mohm and, above 10 kHz, beside the capacitive impedance of the floating nodes.
.option rshunt=1e10

* ---- load in the amplification phase: the project's cells with their controls held at DC ----
* Set A amplifies with k = 0 (aA, fA, zA closed: top plates on the summing node, Cf on the output,
* Cs on vcm); set B samples the output (tB, sB, fB closed); the comparator bus is on the output and
* both comparators track it (smp high, stb low); everything else open. The vcmi decoupling is
* that of cells/puck_mdac.spice; the wiring is in the drawn blocks' extracted netlists.
.subckt mdacload sump sumn outp outn vcm vcmi refp refn vdd vss
Xcap tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn vss caparray
Xsw tAp tAn csAp csAn cfAp cfAn tBp tBn csBp csBn cfBp cfBn sump sumn outp outn vcm vcm cbp cbn refp refn vcm vcmi vss vdd vss vdd vdd vss vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vss vdd vss vdd vss vdd vdd vss vdd vss vss vdd vss vdd sw
XcmpH cbp cbn refp refn refp refn vcm vss vdd vss vss qh qhb vh vdd vss comp
XcmpL cbp cbn refn refp refp refn vcm vss vdd vss vss ql qlb vl vdd vss comp
Xinsa vcm vcm csAp csAn cfAp cfAn vss vdd vdd vss insw
Xinsb vcm vcm csBp csBn cfBp cfBn vss vdd vdd vss insw
XDvcmi vss vcmi vss vss sg13_lv_nmos w=40u l=4u ng=8
.ends mdacload
* ---- end of load ----

* one amplifier in the amplification phase; oa = OTA output, ob = load side of the probe
.subckt stage oap oan obp obn ph1 ph1b ph2 ph2b vdd
ib vdd ibias dc 2u
rib vdd ibias 10meg
vcms vcmx 0 dc 0.55
rcms vcmx vcm 50
xb ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
xo sump sumn oap oan cmc vbn vbp vbpc vdd 0 ota
xc obp obn vcm vbcm cmc ph1 ph1b ph2 ph2b vdd 0 cmfb
vrefp refpx 0 dc 0.8
rrefp refpx refp 50
vrefn refnx 0 dc 0.3
rrefn refnx refn 50
xl sump sumn obp obn vcm vcmi refp refn vdd 0 mdacload
* bench-only DC paths (see the header)
lsp sump vcmi 1e6
lsn sumn vcmi 1e6
bcm cmx 0 v = v(vbcm) + (v(obp)+v(obn))/2 - v(vcm)
lcm cmx cmc 1e9
.ends stage

vdd vdd 0 dc {vdd}
* phase levels through 50 ohm: state 1 = phi1 high (clk high), state 2 = phi2 high (clk low)
vhi hi0 0 dc {vdd}
rhi hi0 hi 50
vlo lo0 0 dc 0
rlo lo0 lo 50

* differential, state 1 and 2: voltage injection (dv) and current injection (di)
xdv1 adv1p adv1n bdv1p bdv1n hi lo lo hi vdd stage
vdv1p bdv1p adv1p dc 0 ac 0.5
vdv1n bdv1n adv1n dc 0 ac -0.5
xdi1 adi1p adi1n bdi1p bdi1n hi lo lo hi vdd stage
vdi1p bdi1p adi1p dc 0
vdi1n bdi1n adi1n dc 0
idi1p 0 bdi1p dc 0 ac 0.5
idi1n 0 bdi1n dc 0 ac -0.5
xdv2 adv2p adv2n bdv2p bdv2n lo hi hi lo vdd stage
vdv2p bdv2p adv2p dc 0 ac 0.5
vdv2n bdv2n adv2n dc 0 ac -0.5
xdi2 adi2p adi2n bdi2p bdi2n lo hi hi lo vdd stage
vdi2p bdi2p adi2p dc 0
vdi2n bdi2n adi2n dc 0
idi2p 0 bdi2p dc 0 ac 0.5
idi2n 0 bdi2n dc 0 ac -0.5
* common mode, state 1 and 2
xcv1 acv1p acv1n bcv1p bcv1n hi lo lo hi vdd stage
vcv1p bcv1p acv1p dc 0 ac 0.5
vcv1n bcv1n acv1n dc 0 ac 0.5
xci1 aci1p aci1n bci1p bci1n hi lo lo hi vdd stage
vci1p bci1p aci1p dc 0
vci1n bci1n aci1n dc 0
ici1p 0 bci1p dc 0 ac 0.5
ici1n 0 bci1n dc 0 ac 0.5
xcv2 acv2p acv2n bcv2p bcv2n lo hi hi lo vdd stage
vcv2p bcv2p acv2p dc 0 ac 0.5
vcv2n bcv2n acv2n dc 0 ac 0.5
xci2 aci2p aci2n bci2p bci2n lo hi hi lo vdd stage
vci2p bci2p aci2p dc 0
vci2n bci2n aci2n dc 0
ici2p 0 bci2p dc 0 ac 0.5
ici2n 0 bci2n dc 0 ac 0.5

* open-loop copy for A0: inputs at vcmi with a differential 1 V AC, outputs on the same loads
* (the summing nodes then float on their capacitors: they carry no signal here)
vota vdd vddo dc 0
vbia vdd vddb dc 0
xa0 sao san oao oan hi lo lo hi vdd vddo vddb stagea0
.subckt stagea0 sump sumn oap oan ph1 ph1b ph2 ph2b vdd vddota vddb
ib vddb ibias dc 2u
rib vddb ibias 10meg
vcms vcmx 0 dc 0.55
rcms vcmx vcm 50
xb ibias vbn vbp vbpc vbcm vcmi vddb 0 bias
vip inp vcmi dc 0 ac 0.5
vin inn vcmi dc 0 ac -0.5
xo inp inn oap oan cmc vbn vbp vbpc vddota 0 ota
xc oap oan vcm vbcm cmc ph1 ph1b ph2 ph2b vdd 0 cmfb
vrefp refpx 0 dc 0.8
rrefp refpx refp 50
vrefn refnx 0 dc 0.3
rrefn refnx refn 50
xl sump sumn oap oan vcm vcmi refp refn vdd 0 mdacload
lsp sump vcmi 1e6
lsn sumn vcmi 1e6
bcm cmx 0 v = v(vbcm) + (v(oap)+v(oan))/2 - v(vcm)
lcm cmx cmc 1e9
.ends stagea0

.subckt stagegm oap oan vdd
* outputs held at 0.55 V by the bench (an AC short), inputs at vcmi with a 1 V differential AC:
* the differential output current is the transconductance of one input device
ib vdd ibias dc 2u
rib vdd ibias 10meg
xb ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
xd1 vcmi 0 cap_cmim w=30u l=30u
xd2 vcmi 0 cap_cmim w=30u l=30u
xd3 vcmi 0 cap_cmim w=30u l=30u
xd4 vcmi 0 cap_cmim w=30u l=30u
vip inp vcmi dc 0 ac 0.5
vin inn vcmi dc 0 ac -0.5
xo inp inn oap oan cmc vbn vbp vbpc vdd 0 ota
bcm cmx 0 v = v(vbcm) + (v(oap)+v(oan))/2 - 0.55
lcm cmx cmc 1e9
.ends stagegm
xgm ogp ogn vdd stagegm
vgmp ogp 0 dc 0.55
vgmn ogn 0 dc 0.55

.control
set num_threads=1
op
* the operating point must be a DC solution (ngspice falls back to a transient one, in which the
* inductors hold whatever current they reached): the summing nodes sit at vcmi through their
* inductors, and the output common mode at vcm through the CMFB's steady state
let dsum = 0
let dcm = 0
let dsum = dsum + abs(v(xdv1.sump) - v(xdv1.vcmi)) + abs(v(xdv1.sumn) - v(xdv1.vcmi))
let dcm = dcm + abs(0.5 * (v(bdv1p) + v(bdv1n)) - v(xdv1.vcm))
let dsum = dsum + abs(v(xdi1.sump) - v(xdi1.vcmi)) + abs(v(xdi1.sumn) - v(xdi1.vcmi))
let dcm = dcm + abs(0.5 * (v(bdi1p) + v(bdi1n)) - v(xdi1.vcm))
let dsum = dsum + abs(v(xdv2.sump) - v(xdv2.vcmi)) + abs(v(xdv2.sumn) - v(xdv2.vcmi))
let dcm = dcm + abs(0.5 * (v(bdv2p) + v(bdv2n)) - v(xdv2.vcm))
let dsum = dsum + abs(v(xdi2.sump) - v(xdi2.vcmi)) + abs(v(xdi2.sumn) - v(xdi2.vcmi))
let dcm = dcm + abs(0.5 * (v(bdi2p) + v(bdi2n)) - v(xdi2.vcm))
let dsum = dsum + abs(v(xcv1.sump) - v(xcv1.vcmi)) + abs(v(xcv1.sumn) - v(xcv1.vcmi))
let dcm = dcm + abs(0.5 * (v(bcv1p) + v(bcv1n)) - v(xcv1.vcm))
let dsum = dsum + abs(v(xci1.sump) - v(xci1.vcmi)) + abs(v(xci1.sumn) - v(xci1.vcmi))
let dcm = dcm + abs(0.5 * (v(bci1p) + v(bci1n)) - v(xci1.vcm))
let dsum = dsum + abs(v(xcv2.sump) - v(xcv2.vcmi)) + abs(v(xcv2.sumn) - v(xcv2.vcmi))
let dcm = dcm + abs(0.5 * (v(bcv2p) + v(bcv2n)) - v(xcv2.vcm))
let dsum = dsum + abs(v(xci2.sump) - v(xci2.vcmi)) + abs(v(xci2.sumn) - v(xci2.vcmi))
let dcm = dcm + abs(0.5 * (v(bci2p) + v(bci2n)) - v(xci2.vcm))
let dsum = dsum + abs(v(sao) - v(xa0.vcmi)) + abs(v(san) - v(xa0.vcmi))
let dcm = dcm + abs(0.5 * (v(oao) + v(oan)) - 0.55)
let opok = 0
let opok = (dsum lt 1e-3) and (dcm lt 0.05)
set opbad = 1
if opok
  set opbad = 0
end
let ota_ua = i(vota)*1e6
let bias_ua = i(vbia)*1e6
let vcmi_v = v(xa0.vcmi)
set otaval = "$&ota_ua"
set biasval = "$&bias_ua"
set vcmival = "$&vcmi_v"
* reset: the ac analysis solves the operating point again, and from the state op leaves its gmin
* and source stepping failed at tt (the transient op that followed ran past 30 minutes)
reset
ac dec 40 1k 1g
* Tian: Tv = -va/vb, Ti = -ia/ib with ia = -i(probe) (OTA to load), ib = ia + injected current
let tvd1 = -(v(adv1p)-v(adv1n))/(v(bdv1p)-v(bdv1n))
let iad1 = -(i(vdi1p)-i(vdi1n))
let tid1 = -iad1/(iad1+1)
let td1 = (tvd1*tid1-1)/(tvd1+tid1+2)
let tvd2 = -(v(adv2p)-v(adv2n))/(v(bdv2p)-v(bdv2n))
let iad2 = -(i(vdi2p)-i(vdi2n))
let tid2 = -iad2/(iad2+1)
let td2 = (tvd2*tid2-1)/(tvd2+tid2+2)
let tvc1 = -(v(acv1p)+v(acv1n))/(v(bcv1p)+v(bcv1n))
let iac1 = -(i(vci1p)+i(vci1n))
let tic1 = -iac1/(iac1+1)
let tc1 = (tvc1*tic1-1)/(tvc1+tic1+2)
let tvc2 = -(v(acv2p)+v(acv2n))/(v(bcv2p)+v(bcv2n))
let iac2 = -(i(vci2p)+i(vci2n))
let tic2 = -iac2/(iac2+1)
let tc2 = (tvc2*tic2-1)/(tvc2+tic2+2)
let md1 = db(td1)
let pd1 = 180/pi*cph(td1)
let md2 = db(td2)
let pd2 = 180/pi*cph(td2)
let mc1 = db(tc1)
let pc1 = 180/pi*cph(tc1)
let mc2 = db(tc2)
let pc2 = 180/pi*cph(tc2)
let a0v = db(v(oao)-v(oan))
let gmv = abs(i(vgmp)-i(vgmn))*1e6
* each measure starts from a sentinel, so a failed one is caught instead of keeping an old value
let fd1 = -1
let fd2 = -1
let fc1 = -1
let fc2 = -1
let phd1 = 999
let phd2 = 999
let phc1 = 999
let phc2 = 999
let a0m = -999
let gmm = -1
meas ac fd1 when md1=0
meas ac phd1 find pd1 when md1=0
meas ac fd2 when md2=0
meas ac phd2 find pd2 when md2=0
meas ac fc1 when mc1=0
meas ac phc1 find pc1 when mc1=0
meas ac fc2 when mc2=0
meas ac phc2 find pc2 when mc2=0
meas ac a0m find a0v at=1k
meas ac gmm find gmv at=1k
let ok = 0
let ok = ($opbad eq 0) and (fd1 gt 0) and (fd2 gt 0) and (fc1 gt 0) and (fc2 gt 0) and (phd1 lt 999) and (phd2 lt 999) and (phc1 lt 999) and (phc2 lt 999) and (a0m gt -999) and (gmm gt 0)
if ok
  let pmd1 = 180 + phd1
  let pmd2 = 180 + phd2
  let pmc1 = 180 + phc1
  let pmc2 = 180 + phc2
  let pm = pmd1
  let ugf = fd1
  if pmd2 lt pmd1
    let pm = pmd2
    let ugf = fd2
  end
  let cpm = pmc1
  let cugf = fc1
  if pmc2 lt pmc1
    let cpm = pmc2
    let cugf = fc2
  end
  let ugf_mhz = ugf/1e6
  let cugf_mhz = cugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "cmfb_pm_deg = $&cpm"
  echo "cmfb_ugf_mhz = $&cugf_mhz"
  echo "a0_db = $&a0m"
  echo "gm_us = $&gmm"
  echo "ota_ua = $otaval"
  echo "bias_ua = $biasval"
  echo "vcmi_v = $vcmival"
  echo "detail: pm phi1 $&pmd1 phi2 $&pmd2 ; cm pm phi1 $&pmc1 phi2 $&pmc2 ; ugf phi1 $&fd1 phi2 $&fd2 ; cm ugf $&fc1 $&fc2"
else
  echo "loop: the operating point or a measurement failed, no figures printed"
end
rusage time
.endc
.end
