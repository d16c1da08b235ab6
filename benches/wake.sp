ir_core wake-up from power-down, from two starts
*------------------------------------------------------------------------------
* wake.sp   power-down release to within 0.5 LSB of midscale
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* starts
* pod=0: active from the operating point, power-down from 2 us to 7 us.
* pod=1: the power-down operating point, pd high and the bias source off
* from time zero. Both release at 7 us, at code 128 throughout.
.param pod=0

* supplies and references
* The bias source is part of the system's power-down: it stops while pd is
* high, so the ibias pin starts the wake-up discharged.
Vdd   vdd  0  {vdd}
Vref  vrs  0  0.6
Rref  vrs  vref  1k
Ib    0    ibias  pwl(0 {(1-pod)*10u}  2u {(1-pod)*10u}  2.001u 0  7u 0  7.001u 10u)
Rib   ibias 0  20meg
Cib   ibias 0  1p

* control pins
Vpd   pds  0  pwl(0 {pod*vdd}  1.9995u {pod*vdd}  2.0005u {vdd}  6.9995u {vdd}  7.0005u 0)
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200
Vhi   shi  0  {vdd}
Vlo   slo  0  0
R7    shi  c7  200
R6    slo  c6  200
R5    slo  c5  200
R4    slo  c4  200
R3    slo  c3  200
R2    slo  c2  200
R1    slo  c1  200
R0    slo  c0  200

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

* solver
* KLU solves the extracted ladder's sparse matrix about three times faster
* than the default solver, with the same figures; 1 TOhm shunts hold the
* replica and diode nodes that carry only nanoamperes (as in the dc bench).
.option klu rshunt=1e12

.control
set num_threads=1
set bad = 0
set lsb  = 1.953125m
set tr   = 7u
set tend = 11u

foreach start 0 1
  alterparam pod = $start
  reset
  save v(out) v(ibias) i(vdd) v(xdut.sum) v(xdut.dump)
  tran 1n $tend 0 2n
  let t    = time
  let vout = v(out)
  let lsb  = $lsb
  let tr   = $tr
  let tend = $tend

  * midscale, from the active interval before the short power-down
  if $start eq 0
    let sel0 = (t gt 1.9u) * (t lt 1.99u)
    let vmid = mean(vout * sel0) / mean(sel0)
    set vmid = "$&vmid"
    wrdata wake_out.txt v(out)
  else
    wrdata wake_pod_out.txt v(out)
  end
  let vmid = $vmid

  * power-down state reached
  let seld = (t gt 6.8u) * (t lt 6.99u)
  let idd_pd = mean(-i(vdd) * seld) / mean(seld)
  let pin_pd = maximum(v(ibias) * seld)
  let rel_v  = mean(vout * seld) / mean(seld)

  * release: the last instant outside half an LSB
  let sel  = (t gt tr) * (t lt tend)
  let late = maximum(sel * (abs(vout - vmid) gt lsb / 2) * t)
  let wake = (late - tr) * (late gt tr) * 1e6

  * line difference 0.5, 1 and 1.5 us after release
  let dline = (v(xdut.dump) - v(xdut.sum)) * 1000
  meas tran dl05 find dline at=7.5u
  meas tran dl10 find dline at=8u
  meas tran dl15 find dline at=8.5u
  echo "wake: start $start lines apart $&dl05 / $&dl10 / $&dl15 mV at 0.5 / 1 / 1.5 us"

  * validity
  * The window must end settled, and power-down must have been real.
  let tail = (t gt tend - 0.2u) * (t lt tend)
  let vend = mean(vout * tail) / mean(tail)
  if abs(vend - vmid) ge lsb / 2
    echo "wake_error: start $start ended $&vend V against $&vmid V, not settled in the window"
    set bad = 1
  end
  if idd_pd ge 5u
    echo "wake_error: start $start drew $&idd_pd A before release, not a power-down state"
    set bad = 1
  end

  let idd_ua = idd_pd * 1e6
  if $start eq 0
    set wake_short = "$&wake"
    set release_v = "$&rel_v"
    set pd_supply_ua = "$&idd_ua"
    set pd_ibias_v = "$&pin_pd"
  else
    set wake_pod = "$&wake"
    set release_pod_v = "$&rel_v"
    set pd_pod_supply_ua = "$&idd_ua"
  end
end

* the worse start
if $bad eq 0
  let wake_us = $wake_short
  if $wake_pod gt wake_us
    let wake_us = $wake_pod
  end
  echo "wake_us = $&wake_us"
  echo "wake_short_us = $wake_short"
  echo "wake_pod_us = $wake_pod"
  echo "pd_supply_ua = $pd_supply_ua"
  echo "pd_pod_supply_ua = $pd_pod_supply_ua"
  echo "pd_ibias_v = $pd_ibias_v"
  echo "mid_v = $vmid"
  echo "release_v = $release_v"
  echo "release_pod_v = $release_pod_v"
end
.endc
.end
