puck-loop bias_match: output common mode over bias mismatch

Vdd vdd 0 {vdd}
Vvcm vcm 0 0.55
Ibias vdd ibias 2u

Xbias ibias vbn vbp vbpc vbcm vcmi vdd 0 bias
Xota sump sumn outp outn cmc vbn vbp vbpc vdd 0 ota
Bcmc cmc 0 v = v(vbcm) + (v(outp) + v(outn)) / 2 - v(vcm)
Bsump sump 0 v = v(vcmi) + 0.22 * (v(outp) - v(outn))
Bsumn sumn 0 v = v(vcmi) - 0.22 * (v(outp) - v(outn))

.control
set num_threads=1
op
let cm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let vdiff = (v(outp) - v(outn)) * 1000
echo "cm_mv = $&cm"
echo "out_diff_mv = $&vdiff"
.endc
.end
