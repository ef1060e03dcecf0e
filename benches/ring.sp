* ring: design bench for the current-starved ring alone, f against I_R and its bow (R5)
* ideal starving sinks, I_R 1 to 20 uA: f, K_R, bow and T0 (R5); figures: docs/notes/benches.md

xdut vdd 0 s1 s2 s3 a ring
vdd vdd 0 pwl(0 0 5n {vdd})
b1 s1 0 i = {ir}*min(1, max(0, v(s1)/0.1))
b2 s2 0 i = {ir}*min(1, max(0, v(s2)/0.1))
b3 s3 0 i = {ir}*min(1, max(0, v(s3)/0.1))
.param ir=1u
.options reltol=1e-4 trtol=1

.control
set num_threads=1
save a vdd vdd#branch
let iua = vector(9)*0
let fmhz = vector(9)*0
let k = 0
let i9 = vector(1)*0
foreach irv 1 2 3 4 6 8 9 10 20
  alterparam ir = {$irv*1e-6}
  reset
  let tstop = 30e-6/$irv
  let tstep = tstop/12000 lt 1e-9 ? tstop/12000 : 1e-9
  tran $&tstep $&tstop
  let vm = vecmax(v(vdd))/2
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(a)=$&vm rise=6
  meas tran t2 when v(a)=$&vm rise=21
  let f = 15/(t2 - t1)/1e6
  echo "f_{$irv}ua_mhz = $&f"
  if $irv = 9
    meas tran isup avg i(vdd) from=$&t1 to=$&t2
    let i9[0] = -isup*1e6
  end
  let iua[k] = $irv
  let fmhz[k] = f
  let k = k + 1
end

* K_R at the span ends
let k2 = fmhz[1]/2
let k9 = fmhz[6]/9
echo "k_r_2ua_mhz_per_ua = $&k2"
echo "k_r_9ua_mhz_per_ua = $&k9"

* bow: signed deviation from the end-point line through 2 and 9 uA, largest in magnitude
let span = fmhz[6] - fmhz[1]
let dev = vector(4)*0
let dev[0] = fmhz[2] - (fmhz[1] + span*(3 - 2)/7)
let dev[1] = fmhz[3] - (fmhz[1] + span*(4 - 2)/7)
let dev[2] = fmhz[4] - (fmhz[1] + span*(6 - 2)/7)
let dev[3] = fmhz[5] - (fmhz[1] + span*(8 - 2)/7)
let dmax = vecmax(dev)
let dmin = vecmin(dev)
let dbig = dmax ge (-dmin) ? dmax : dmin
let bow = 100*dbig/span
echo "bow_pct = $&bow"

* t0: least squares of y = 1/(3f) [ns] on x1 = 1/I, x2 = ln(I)/I, x3 = 1 over 1 to 10 uA
let ii = vector(8)*0
let yy = vector(8)*0
let j = 0
while j lt 8
  let ii[j] = iua[j]
  let yy[j] = 1e3/(3*fmhz[j])
  let j = j + 1
end
let x1 = 1/ii
let x2 = ln(ii)/ii
let x3 = ii/ii
let s11 = mean(x1*x1)
let s12 = mean(x1*x2)
let s13 = mean(x1)
let s22 = mean(x2*x2)
let s23 = mean(x2)
let s33 = 1
let r1 = mean(x1*yy)
let r2 = mean(x2*yy)
let r3 = mean(yy)
let det = s11*(s22*s33 - s23*s23) - s12*(s12*s33 - s23*s13) + s13*(s12*s23 - s22*s13)
let deta = r1*(s22*s33 - s23*s23) - s12*(r2*s33 - s23*r3) + s13*(r2*s23 - s22*r3)
let detb = s11*(r2*s33 - r3*s23) - r1*(s12*s33 - s23*s13) + s13*(s12*r3 - r2*s13)
let detc = s11*(s22*r3 - s23*r2) - s12*(s12*r3 - r2*s13) + r1*(s12*s23 - s22*s13)
let ca = deta/det
let cb = detb/det
let t0 = detc/det
let res = yy - (ca*x1 + cb*x2 + t0)
let rms = sqrt(mean(res*res))
echo "t0_ns = $&t0"
echo "t0_fit_rms_ns = $&rms"
echo "i_ring_9ua_ua = $&i9"

* monotonic and oscillating over 1 to 20 uA
let mono = 1
let j = 1
while j lt 9
  if fmhz[j] le fmhz[j-1]
    let mono = 0
  end
  let j = j + 1
end
echo "monotonic = $&mono"
.endc
.end
