puck-loop core_sw: on-resistance of the sampling switch

* Every node 1 Tohm to ground, so that the nets behind open switches have a DC level
.option rshunt=1e12

vdd vdd 0 dc {vdd}
von on 0 dc {vdd}
voff off 0 dc 0
vout outp 0 dc 0.55
voutn outn 0 dc 0.55
vvcm vcm 0 dc 0.55
vvcmi vcmi 0 dc 0.65
vrefp refp 0 dc 0.8
vrefn refn 0 dc 0.3
vvinp vinp 0 dc 0.55
vvinn vinn 0 dc 0.55
vsump sump 0 dc 0.65
vsumn sumn 0 dc 0.65

* sA closed: tA tAb sA sAb fA fAb aA aAb pA pAb mA mAb zA zAb, tB.., rst rstb cvin cvinb cout coutb, clr..
xs tap tan csap csan cfap cfan tbp tbn csbp csbn cfbp cfbn sump sumn outp outn vinp vinn cbp cbn refp refn vcm vcmi
+ off on on off off on off on off on off on off on
+ off on off on off on off on off on off on off on
+ off on off on off on vdd 0 off on off on sw
xc tap tan csap csan cfap cfan tbp tbn csbp csbn cfbp cfbn 0 caparray
imeas csap 0 dc 0

* tA closed in a second copy, top plate at vcmi
xs2 uap uan usap usan ufap ufan ubp ubn usbp usbn ufbp ufbn sump sumn outp outn vinp vinn cbp2 cbn2 refp refn vcm vcmi
+ on off off on off on off on off on off on off on
+ off on off on off on off on off on off on off on
+ off on off on off on vdd 0 off on off on sw
xc2 uap uan usap usan ufap ufan ubp ubn usbp usbn ufbp ufbn 0 caparray
imeas2 uap 0 dc 0

.control
set num_threads=1
alter imeas dc = 1u
alter imeas2 dc = 1u
op
let vlow = v(csap)
let vlow2 = v(uap)
set low = "$&vlow"
set low2 = "$&vlow2"
alter imeas dc = -1u
alter imeas2 dc = -1u
op
let vhigh = v(csap)
let vhigh2 = v(uap)
let ron = (vhigh - $low) / 2e-6 / 1000
let ron2 = (vhigh2 - $low2) / 2e-6 / 1000
if (ron gt 0) and (ron2 gt 0)
  echo "ron_kohm = $&ron"
  echo "ron_top_kohm = $&ron2"
else
  echo "core_sw: the switch did not conduct, no figures printed"
  quit 1
end
.endc
.end
