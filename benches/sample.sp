puck-loop sample: distortion of the vin sample near fs/2

* Record: 64 conversions at 250 kS/s, 31 cycles of the sine (coherent, 121.1 kHz)
.param tconv = 4u
.param nconv = 64
.param ncycles = 31
.param fin = {ncycles / (nconv * tconv)}
.param amp = 0.2228
.param vcm = 0.55
.csparam tconv = {tconv}
.csparam nconv = {nconv}
.csparam ncycles = {ncycles}

* Sample timing: the first sample instant, the clk edge that ends cycle 0, and the track window
.param tfirst = 1u
.param ttrack = 276n
.param tedge = 50p
.param tvdelay = 0.35n
.csparam tfirst = {tfirst}

* Set vcmi to the level the bias cell gives at each corner (tt 0.52, ss 0.62, ff 0.43 V)
.param vcmi = {vdd < 1.14 ? 0.62 : (vdd > 1.26 ? 0.43 : 0.52)}

* tA is open below 10 % of vdd (its gate then sits well under vcmi); vA still above 90 %
.csparam vtoff = {0.1 * vdd}
.csparam vaon = {0.9 * vdd}
.csparam vddv = {vdd}
.csparam vcmiv = {vcmi}

vdd vdd 0 dc {vdd}
vddsw vddsw 0 dc {vdd}
vcmi vcmi 0 dc {vcmi}

* Drive the input differentially through 100 Ohm a side
vsp sp 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 {-360 * fin * tfirst})
vsn sn 0 dc {vcm} sin({vcm} {-amp} {fin} 0 0 {-360 * fin * tfirst})
rsp sp vinp 100
rsn sn vinn 100

* Copies of clkgen's output gates for tA and vA (its cg_aoi21, cg_nor3, and cg_inv and cg_pair as drive_pair)
.subckt drive_aoi21 a1 a2 b y vdd vss wn=0.5u wp=1.2u
XMpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u
XMna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u
XMna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drive_aoi21

.subckt drive_nor3 a b c y vdd vss
XMpa p1 a vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XMpb p2 b p1 vdd sg13_lv_pmos w=1.4u l=0.13u
XMpc y c p2 vdd sg13_lv_pmos w=1.4u l=0.13u
XMna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
XMnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends drive_nor3

.subckt drive_pair x xb vdd vss wn=0.5u wp=1.0u
XMp xb x vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMn xb x vss vss sg13_lv_nmos w={wn} l=0.13u
.ends drive_pair

* Open tA at the clk edge and vA 0.35 ns later
vwt wt 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tconv - ttrack} {tconv})
vwv wv 0 pulse(0 {vdd} {tfirst + tvdelay} {tedge} {tedge} {tconv - ttrack} {tconv})
XtA wt vdd 0 tA vdd 0 drive_aoi21 wn=1.5u wp=3.6u
XtAb tA tAb vdd 0 drive_pair wn=1.5u wp=3u
XvA wv 0 0 vA vdd 0 drive_nor3
XvAb vA vAb vdd 0 drive_pair

* Switch under test, and set B's always-off copy
Xin vinp vinn csAp csAn cfAp cfAn vA vAb vddsw 0 insw
Xinb vinp vinn csBp csBn cfBp cfBn 0 vddsw vddsw 0 insw
vbs csBp vcmi dc 0
vbf cfBp vcmi dc 0
vbsn csBn vcmi dc 0
vbfn cfBn vcmi dc 0

* Both capacitor sets; set B shorted at vcmi
Xcap tAp tAn csAp csAn cfAp cfAn vcmi vcmi vcmi vcmi vcmi vcmi 0 caparray

* Top plates to vcmi through sw's tA gates; the open aA gates load them as in the MDAC
XNtAp1 tAp tA vcmi 0 sg13_lv_nmos w=4u l=0.13u
XNtAp2 tAp tA vcmi 0 sg13_lv_nmos w=4u l=0.13u
XNtAp3 tAp tA vcmi 0 sg13_lv_nmos w=4u l=0.13u
XPtAp1 tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAp2 tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAp3 tAp tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNtAn1 tAn tA vcmi 0 sg13_lv_nmos w=4u l=0.13u
XNtAn2 tAn tA vcmi 0 sg13_lv_nmos w=4u l=0.13u
XNtAn3 tAn tA vcmi 0 sg13_lv_nmos w=4u l=0.13u
XPtAn1 tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAn2 tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XPtAn3 tAn tAb vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNaAp tAp 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u
XPaAp tAp vdd vcmi vdd sg13_lv_pmos w=8u l=0.13u
XNaAn tAn 0 vcmi 0 sg13_lv_nmos w=4u l=0.13u
XPaAn tAn vdd vcmi vdd sg13_lv_pmos w=8u l=0.13u

* Wire loads as in puck_mdac
XWcsAp csAp 0 cparasitic c=20f
XWcsAn csAn 0 cparasitic c=20f
XWcfAp cfAp 0 cparasitic c=20f
XWcfAn cfAn 0 cparasitic c=20f
XWtAp tAp 0 cparasitic c=10f
XWtAn tAn 0 cparasitic c=10f

.control
set num_threads=1
let tstop = tfirst + (nconv - 1) * tconv + 10e-9
let tmax = 2e-9
tran 0.1n $&tstop 0 $&tmax

* Read the differential voltage across Cs and Cf once tA is open and before vA moves
let held = ((v(csAp) - v(tAp)) + (v(cfAp) - v(tAp)) - (v(csAn) - v(tAn)) - (v(cfAn) - v(tAn))) / 2
let toplate = 0
echo "cycles $&ncycles samples $&nconv" > sample.txt
let k = 0
while k < nconv
  let tk = tfirst + k * tconv
  let tk2 = tk + 2e-9
  let tk5 = tk + 5e-9
  let tread = 1
  meas tran tread when v(tA)=$&vtoff fall=1 from=$&tk to=$&tk2 > meas.log
  let vk = 1e99
  let vak = 0
  if tread < tk2
    meas tran vk find held at=$&tread > meas.log
    meas tran vak find v(vA) at=$&tread > meas.log
  end
  if vk > 1e98
    echo "sample: no held value after $&tk s"
    quit 1
  end
  if vak < vaon
    echo "sample: vA had begun to open before tA was open, after $&tk s"
    quit 1
  end
  echo "$&vk" >> sample.txt
  let tpk = 1e99
  let tnk = 1e99
  meas tran tpk find v(tAp) at=$&tk5 > meas.log
  meas tran tnk find v(tAn) at=$&tk5 > meas.log
  let step = abs(tpk - vcmiv)
  if abs(tnk - vcmiv) > step
    let step = abs(tnk - vcmiv)
  end
  if step > toplate
    let toplate = step
  end
  let k = k + 1
end

* Print the top plates' largest distance from vcmi once vA is open, and the power of both switch blocks
let top_step_mv = 1000 * toplate
meas tran isw avg i(vddsw) from=$&tfirst to=$&tstop > meas.log
let switch_uw = -1e6 * isw * vddv
echo "top_step_mv = $&top_step_mv"
echo "switch_uw = $&switch_uw"
rusage time
.endc
.end
