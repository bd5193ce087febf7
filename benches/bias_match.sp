puck-loop bias_match: output common mode against the mismatch of the bias references
* The bias cell and the amplifier at their operating point, with the switched-capacitor CMFB
* replaced by its settled balance (cmc - vbcm = output common mode - vcm, where the refresh
* capacitors carry no charge from phase to phase). The summing nodes sit at vcmi, held there by
* an ideal differential feedback of 0.44, the amplifying phase's beta. Each mismatch sample is
* one operating point.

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
