puck-loop core_ota: gain, gm and linear swing of the amplifier
.include ../cells/bias.spice
.option rshunt=1e10

vdd vdd 0 dc {vdd}
vota vdd vddo dc 0
vph1 ph1 0 dc {vdd}
vph2 ph2 0 dc 0

* open loop
ib vdd ibias dc 2u
rib vdd ibias 10meg
vcms vcmx 0 dc 0.55
rcms vcmx vcm 50
xb ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
vip inps vcmi dc 0 ac 0.5
* the negative input follows the positive one, in DC and AC
evn inns vcmi inps vcmi -1
rip inps inp 3k
rin inns inn 3k
xo inp inn outp outn cmc vbn vbp vbpc vddo 0 ota
xc outp outn vcm vbcm cmc ph1 ph2 ph2 ph1 vdd 0 cmfb
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u
bcm cmx 0 v = v(vbcm) + (v(outp)+v(outn))/2 - v(vcm)
lcm cmx cmc 1e9

* transconductance: outputs held at 0.55 V, differential output current over the input
ib2 vdd ibias2 dc 2u
rib2 vdd ibias2 10meg
xb2 ibias2 vbn2 vbp2 vbpc2 vbcm2 vcmi2 vdd 0 bias
vgp gps vcmi2 dc 0 ac 0.5
vgn gns vcmi2 dc 0 ac -0.5
rgp gps gp 3k
rgn gns gn 3k
xg gp gn ogp ogn cmc2 vbn2 vbp2 vbpc2 vdd 0 ota
vgmp ogp 0 dc 0.55
vgmn ogn 0 dc 0.55
bcm2 cmx2 0 v = v(vbcm2)
lcm2 cmx2 cmc2 1e9

.control
set num_threads=1
op
let ota_ua = i(vota)*1e6
let vcm_out = (v(outp)+v(outn))/2
set otaval = "$&ota_ua"
let opok = 0
let opok = abs(vcm_out - 0.55) lt 0.05
set opbad = 1
if opok
  set opbad = 0
end
ac dec 10 100 10meg
let a0v = db(v(outp)-v(outn))
let gmv = abs(i(vgmp)-i(vgmn))*1e6
let a0m = -999
let gmm = -1
meas ac a0m find a0v at=1k
meas ac gmm find gmv at=1k
set a0val = "$&a0m"
set gmval = "$&gmm"

* sweep the differential input; the amplifier inverts
dc vip -20m 20m 0.1m
let vod = v(outp)-v(outn)
let ginc = -deriv(vod)
let gpeak = vecmax(ginc)
let g90 = 0.9*gpeak
let vpos = -1
let vneg = 1
meas dc vpos find vod when ginc=g90 rise=1
meas dc vneg find vod when ginc=g90 fall=1
let swpos = vpos/2
let swneg = -vneg/2
let swing = swpos
if swneg lt swpos
  let swing = swneg
end

let ok = 0
let ok = ($opbad eq 0) and ($a0val gt -999) and ($gmval gt 0) and (vpos gt 0) and (vneg lt 0)
if ok
  echo "a0_db = $a0val"
  echo "gm_us = $gmval"
  echo "ota_ua = $otaval"
  echo "swing_v = $&swing"
  echo "swing_pos_v = $&swpos"
  echo "swing_neg_v = $&swneg"
else
  echo "core_ota: the operating point or a measurement failed, no figures printed"
  quit 1
end
.endc
.end
