puck-loop core_caparray: capacitor ratios of both sets

* one copy of the array for each driven top plate
xap tap tan csap csan cfap cfan tbp tbn csbp csbn cfbp cfbn 0 caparray
vap0 tap_s 0 dc 0.55 ac 1
rap tap_s tap 50
van0 tan 0 dc 0.55
vbp0 tbp 0 dc 0.55
vbn0 tbn 0 dc 0.55
vapcs csap 0 dc 0.55
vapcf cfap 0 dc 0.55
vapcsn csan 0 dc 0.55
vapcfn cfan 0 dc 0.55
vapbs csbp 0 dc 0.55
vapbf cfbp 0 dc 0.55
vapbsn csbn 0 dc 0.55
vapbfn cfbn 0 dc 0.55

xan uap uan usap usan ufap ufan ubp ubn usbp usbn ufbp ufbn 0 caparray
van1 uan_s 0 dc 0.55 ac 1
ran uan_s uan 50
vanp uap 0 dc 0.55
vanb ubp 0 dc 0.55
vanbn ubn 0 dc 0.55
vans usan 0 dc 0.55
vanf ufan 0 dc 0.55
vanx1 usap 0 dc 0.55
vanx2 ufap 0 dc 0.55
vanx3 usbp 0 dc 0.55
vanx4 ufbp 0 dc 0.55
vanx5 usbn 0 dc 0.55
vanx6 ufbn 0 dc 0.55

xbp wap wan wsap wsan wfap wfan wbp wbn wsbp wsbn wfbp wfbn 0 caparray
vbp1 wbp_s 0 dc 0.55 ac 1
rbp wbp_s wbp 50
vbpa wap 0 dc 0.55
vbpan wan 0 dc 0.55
vbpbn wbn 0 dc 0.55
vbps wsbp 0 dc 0.55
vbpf wfbp 0 dc 0.55
vbpx1 wsap 0 dc 0.55
vbpx2 wfap 0 dc 0.55
vbpx3 wsan 0 dc 0.55
vbpx4 wfan 0 dc 0.55
vbpx5 wsbn 0 dc 0.55
vbpx6 wfbn 0 dc 0.55

xbn zap zan zsap zsan zfap zfan zbp zbn zsbp zsbn zfbp zfbn 0 caparray
vbn1 zbn_s 0 dc 0.55 ac 1
rbn zbn_s zbn 50
vbna zap 0 dc 0.55
vbnan zan 0 dc 0.55
vbnbp zbp 0 dc 0.55
vbns zsbn 0 dc 0.55
vbnf zfbn 0 dc 0.55
vbnx1 zsap 0 dc 0.55
vbnx2 zfap 0 dc 0.55
vbnx3 zsan 0 dc 0.55
vbnx4 zfan 0 dc 0.55
vbnx5 zsbp 0 dc 0.55
vbnx6 zfbp 0 dc 0.55

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let csap = abs(imag(i(vapcs)))/w
let cfap = abs(imag(i(vapcf)))/w
let csan = abs(imag(i(vans)))/w
let cfan = abs(imag(i(vanf)))/w
let csbp = abs(imag(i(vbps)))/w
let cfbp = abs(imag(i(vbpf)))/w
let csbn = abs(imag(i(vbns)))/w
let cfbn = abs(imag(i(vbnf)))/w
let ok = 0
let ok = (csap gt 0.5p) and (cfap gt 0.5p) and (csan gt 0.5p) and (cfan gt 0.5p) and (csbp gt 0.5p) and (cfbp gt 0.5p) and (csbn gt 0.5p) and (cfbn gt 0.5p)
if ok
  let rap = (csap/cfap - 1)*100
  let ran = (csan/cfan - 1)*100
  let rbp = (csbp/cfbp - 1)*100
  let rbn = (csbn/cfbn - 1)*100
  let worst = abs(rap)
  if abs(ran) gt worst
    let worst = abs(ran)
  end
  if abs(rbp) gt worst
    let worst = abs(rbp)
  end
  if abs(rbn) gt worst
    let worst = abs(rbn)
  end
  let setp = ((1 + csap/cfap)/(1 + csbp/cfbp) - 1)*100
  let setn = ((1 + csan/cfan)/(1 + csbn/cfbn) - 1)*100
  let setw = abs(setp)
  if abs(setn) gt setw
    let setw = abs(setn)
  end
  let cs_pf = csap*1e12
  let cf_pf = cfap*1e12
  echo "ratio_ap_pct = $&rap"
  echo "ratio_an_pct = $&ran"
  echo "ratio_bp_pct = $&rbp"
  echo "ratio_bn_pct = $&rbn"
  echo "ratio_err_pct = $&worst"
  echo "set_p_pct = $&setp"
  echo "set_n_pct = $&setn"
  echo "set_err_pct = $&setw"
  echo "csap_pf = $&cs_pf"
  echo "cfap_pf = $&cf_pf"
else
  echo "core_caparray: a capacitor read below 0.5 pF, no figures printed"
  quit 1
end
.endc
.end
