ir_core wake-up from a true power-down state
*------------------------------------------------------------------------------
* wake.sp   power-down release to within 0.5 LSB of midscale
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* supplies and references
* The bias source is part of the system's power-down: it stops while pd is
* high, so the ibias pin starts the wake-up discharged.
Vdd   vdd  0  {vdd}
Vref  vrs  0  0.6
Rref  vrs  vref  1k
Ib    0    ibias  pwl(0 10u  2u 10u  2.001u 0  7u 0  7.001u 10u)
Rib   ibias 0  1meg
Cib   ibias 0  1p

* control pins
* pd is high from 2 us to 7 us; code 128 throughout.
Vpd   pds  0  pwl(0 0  1.9995u 0  2.0005u {vdd}  6.9995u {vdd}  7.0005u 0)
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
save v(out) v(ibias) i(vdd)
tran 1n 11u 0 2n
wrdata wake_out.txt v(out)

* midscale level, settled before power-down
let t    = time
let vout = v(out)
let lsb  = 1.953125m
let sel0 = (t gt 1.9u) * (t lt 1.99u)
let vmid = mean(vout * sel0) / mean(sel0)

* power-down state reached
let seld = (t gt 6.8u) * (t lt 6.99u)
let idd_pd = mean(-i(vdd) * seld) / mean(seld)
let pin_pd = maximum(v(ibias) * seld)
let release_v = mean(vout * seld) / mean(seld)

* release
let tr  = 7u
let sel = (t gt tr) * (t lt 11u)
let late = maximum(sel * (abs(vout - vmid) gt lsb / 2) * t)
let wake_us = (late - tr) * (late gt tr) * 1e6

* validity
* The window must end settled, and power-down must have been real.
let tail = (t gt 10.8u) * (t lt 11u)
let vend = mean(vout * tail) / mean(tail)
if abs(vend - vmid) < lsb / 2
  if idd_pd < 5u
    echo "wake_us = $&wake_us"
    let pd_supply_ua = idd_pd * 1e6
    echo "pd_supply_ua = $&pd_supply_ua"
    echo "pd_ibias_v = $&pin_pd"
    echo "mid_v = $&vmid"
    echo "release_v = $&release_v"
  else
    echo "wake_error: power-down drew $&idd_pd A, not a power-down state"
  end
else
  echo "wake_error: output ended $&vend V against $&vmid V, not settled in 4 us"
end
.endc
.end
