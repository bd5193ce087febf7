puck-loop decide: comparator decision time at 1 mV overdrive

.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vrp refp_s 0 0.8
Rrp refp_s refp 50
Vrn refn_s 0 0.3
Rrn refn_s refn 50
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 50
* input: DC part (alter) plus a step that holds the first cycle 15 mV a side the other way and
* returns to 0 in the first cycle's track phase (1 ns edge)
VHp hp_s hp_k 0.6125
VKp hp_k 0 pwl(0 -0.015 100n -0.015 101n 0)
RHp hp_s inph 100
VHn hn_s hn_k 0.4875
VKn hn_k 0 pwl(0 0.015 100n 0.015 101n 0)
RHn hn_s innh 100
* clocks through 50 Ohm, 1 ns edges; cycle edges at 10 ns and 295.7 ns (50 % points)
Vsmp smp_s 0 pulse({vdd} 0 9.5n 1n 1n 11n 285.7n)
Rsmp smp_s smp 50
Vsmpb smpb_s 0 pulse(0 {vdd} 9.5n 1n 1n 11n 285.7n)
Rsmpb smpb_s smpb 50
* stb starts low (reset), first strobe at 11.5 ns; then falls at 296.0 ns, strobes at 297.2 ns
Vstb stb_s 0 pulse(0 {vdd} 11n 1n 1n 283.5n 285.7n)
Rstb stb_s stb 50
Vsh sh_s 0 0
Rsh sh_s sh 50
XH inph innh refp refn refp refn vcm sh smp smpb stb qh qbh vh vdd 0 comp
* next stage stand-in: clkgen decode inputs, about 5 fF on each output
Cqh qh 0 5f
Cqbh qbh 0 5f
Cvh vh 0 5f

.control
set num_threads=1
save v(qh) v(qbh) v(vh) v(stb) v(smp) i(Vdd)
let vd = vddc
let half = vd/2
let ok = 1
let res = vector(2)
let vlow = vector(2)
let ipw = vector(2)
let icase = 0
while icase < 2
  * icase 0: prior decision low, measured at trip + 1 mV; icase 1: prior high, trip - 1 mV
  if icase = 0
    alter @vkp[pwl] = [ 0 -0.015 100n -0.015 101n 0 ]
    alter @vkn[pwl] = [ 0 0.015 100n 0.015 101n 0 ]
  else
    alter @vkp[pwl] = [ 0 0.015 100n 0.015 101n 0 ]
    alter @vkn[pwl] = [ 0 -0.015 100n -0.015 101n 0 ]
  end
  let lo = 0.065
  let hi = 0.185
  let s1 = 0
  let s0 = 0
  let it = 0
  while it < 11
    if it < 10
      let m = (lo + hi)/2
    else
      * last run: the measurement itself, 1 mV beyond the trip point found
      let m = (lo + hi)/2 + 0.001*(1 - 2*icase)
    end
    let a = 0.55 + m/2
    let b = 0.55 - m/2
    alter vhp dc = $&a
    alter vhn dc = $&b
    tran 0.1n 320n 280n
    let qe = v(qh)[length(v(qh)) - 1]
    if it < 10
      if qe > half
        let hi = m
        let s1 = 1
      else
        let lo = m
        let s0 = 1
      end
    else
      meas tran tstb when v(stb)=$&half rise=1
      meas tran tval when v(vh)=$&half rise=1
      meas tran tstbf when v(stb)=$&half fall=1
      meas tran tvalf when v(vh)=$&half fall=1
      * charge of one cycle: the events from 295.5 ns to 320 ns, plus the static current at the
      * end for the remaining 261.2 ns of the 285.7 ns cycle
      meas tran qev integ i(Vdd) from=295.5n to=320n
      let ist = i(Vdd)[length(i(Vdd)) - 1]
      let iav = (qev + ist*261.2e-9)/285.7e-9
      let qbe = v(qbh)[length(v(qbh)) - 1]
      let qs = v(qh)[0]
      if icase = 0
        if (qe < half) | (qbe > half) | (qs > half)
          let ok = 0
        end
      else
        if (qe > half) | (qbe < half) | (qs < half)
          let ok = 0
        end
      end
      let res[icase] = (tval - tstb)*1e9
      let vlow[icase] = (tval - tvalf)*1e9
      let ipw[icase] = -iav
      if (tval < tstb) | (tvalf < tstbf)
        let ok = 0
      end
    end
    destroy all
    let it = it + 1
  end
  if (s1 = 0) | (s0 = 0)
    let ok = 0
  end
  let icase = icase + 1
end
if ok = 1
  let dp = res[0]
  let dn = res[1]
  let dm = dp
  if dn > dp
    let dm = dn
  end
  let vl0 = vlow[0]
  echo "decide_ns = $&dp"
  echo "decide_neg_ns = $&dn"
  echo "decide_max_ns = $&dm"
  echo "valid_low_ns = $&vl0"
  let ia = ipw[0]*1e6
  let pw = ia*vd
  echo "iavg_ua = $&ia"
  echo "power_uw = $&pw"
else
  echo "decide: a decision was wrong, a measure failed or the trip point lies outside its window"
end
rusage time
.endc
.end
