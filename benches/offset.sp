puck-loop offset: comparator trip points by bisection

.csparam vddc={vdd}
Vdd vdd 0 {vdd}
* references and common mode through 50 Ohm
Vrp refp_s 0 0.8
Rrp refp_s refp 50
Vrn refn_s 0 0.3
Rrn refn_s refn 50
Vcm vcm_s 0 0.55
Rcm vcm_s vcm 50
* inputs: common mode 0.55 V, differential set by alter, through 100 Ohm a side
VHp hp_s 0 0.6125
RHp hp_s inph 100
VHn hn_s 0 0.4875
RHn hn_s innh 100
VLp lp_s 0 0.4875
RLp lp_s inpl 100
VLn ln_s 0 0.6125
RLn ln_s innl 100
* clocks through 50 Ohm, 1 ns edges: smp falls at 2.5 ns (sample), stb rises at 4 ns (50 % points)
Vsmp smp_s 0 pulse({vdd} 0 2n 1n 1n 100n 200n)
Rsmp smp_s smp 50
Vsmpb smpb_s 0 pulse(0 {vdd} 2n 1n 1n 100n 200n)
Rsmpb smpb_s smpb 50
Vstb stb_s 0 pulse(0 {vdd} 3.5n 1n 1n 100n 200n)
Rstb stb_s stb 50
* sh: rises at 0.5 ns (long before the sample) when shifted; its level is set by alter
Vsh sh_s 0 pulse(0 {vdd} 0.5n 1n 1n 100n 200n)
Rsh sh_s sh 50

XH inph innh refp refn refp refn vcm sh smp smpb stb qh qbh vh vdd 0 comp
XL inpl innl refn refp refp refn vcm sh smp smpb stb ql qbl vl vdd 0 comp
* next stage stand-in: clkgen decode inputs, about 5 fF on each output
Cqh qh 0 5f
Cqbh qbh 0 5f
Cvh vh 0 5f
Cql ql 0 5f
Cqbl qbl 0 5f
Cvl vl 0 5f

.control
set num_threads=1
save v(qh) v(qbh) v(vh) v(ql) v(qbl) v(vl)
let vd = vddc
let half = vd/2
let ok = 1
let trips = vector(4)
let ishift = 0
while ishift < 2
  if ishift = 0
    alter @vsh[pulse] = [ 0 0 0.5n 1n 1n 100n 200n ]
    let loh = 0.065
    let hih = 0.185
    let lol = -0.185
    let hil = -0.065
  else
    alter @vsh[pulse] = [ 0 $&vd 0.5n 1n 1n 100n 200n ]
    let loh = 0.1275
    let hih = 0.2475
    let lol = -0.1225
    let hil = -0.0025
  end
  * each side's outcome at the bounds must be seen once to accept the trip point
  let h1 = 0
  let h0 = 0
  let l1 = 0
  let l0 = 0
  let it = 0
  while it < 8
    let mh = (loh + hih)/2
    let ml = (lol + hil)/2
    let a = 0.55 + mh/2
    let b = 0.55 - mh/2
    let c = 0.55 + ml/2
    let d = 0.55 - ml/2
    alter vhp dc = $&a
    alter vhn dc = $&b
    alter vlp dc = $&c
    alter vln dc = $&d
    tran 50p 8n
    let qhe = v(qh)[length(v(qh)) - 1]
    let qbhe = v(qbh)[length(v(qbh)) - 1]
    let vhe = v(vh)[length(v(vh)) - 1]
    let qle = v(ql)[length(v(ql)) - 1]
    let qble = v(qbl)[length(v(qbl)) - 1]
    let vle = v(vl)[length(v(vl)) - 1]
    * a decision counts only with valid high and q, qb complementary
    if (vhe < half) | (vle < half)
      let ok = 0
    end
    if ((qhe > half) & (qbhe > half)) | ((qhe < half) & (qbhe < half))
      let ok = 0
    end
    if ((qle > half) & (qble > half)) | ((qle < half) & (qble < half))
      let ok = 0
    end
    if qhe > half
      let hih = mh
      let h1 = 1
    else
      let loh = mh
      let h0 = 1
    end
    if qle > half
      let hil = ml
      let l1 = 1
    else
      let lol = ml
      let l0 = 1
    end
    destroy all
    let it = it + 1
  end
  * both outcomes must have been seen, else the trip point lies outside the window
  if (h1 = 0) | (h0 = 0) | (l1 = 0) | (l0 = 0)
    let ok = 0
  end
  let trips[2*ishift] = 1000*(loh + hih)/2
  let trips[2*ishift + 1] = 1000*(lol + hil)/2
  let ishift = ishift + 1
end
if ok = 1
  let th = trips[0]
  let tl = trips[1]
  let ths = trips[2]
  let tls = trips[3]
  let offh = th - 125
  let offl = tl + 125
  echo "trip_h_mv = $&th"
  echo "trip_hs_mv = $&ths"
  echo "trip_l_mv = $&tl"
  echo "trip_ls_mv = $&tls"
  echo "offset_mv = $&offh"
  echo "offset_l_mv = $&offl"
else
  echo "offset: a decision was invalid or a trip point lies outside its search window"
end
rusage time
.endc
.end
