ir_core supply current, active and in power-down
*------------------------------------------------------------------------------
* supply.sp   mean supply current at codes 0, 128, 255 and in power-down
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* supplies and references
* Pin ammeters count the ibias and vref currents into the core, which power-down
* must also stop. The bias source is off while pd is high.
Vdd   vdd  0  {vdd}
Vref  vrs  0  0.6
Rref  vrs  vrm  1k
Vrm   vrm  vref  0
Ib    0    ibn  pwl(0 10u  6u 10u  6.001u 0)
Rib   ibn  0  20meg
Cib   ibn  0  1p
Vim   ibn  ibias  0

* control pins
* Codes 0, 128 and 255 for 2 us each, then pd high from 6 us to 12 us.
Vpd   pds  0  pwl(0 0  5.9995u 0  6.0005u {vdd})
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200
V7    s7   0  pwl(0 0  1.9995u 0  2.0005u {vdd})
V6    s6   0  pwl(0 0  3.9995u 0  4.0005u {vdd})
R7    s7   c7  200
R6    s6   c6  200
R5    s6   c5  200
R4    s6   c4  200
R3    s6   c3  200
R2    s6   c2  200
R1    s6   c1  200
R0    s6   c0  200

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
save v(out) i(vdd) i(vim) i(vrm)
tran 2n 12u 0 5n

let t   = time
let idd = -i(vdd)

* active, last microsecond of each code
let s0   = (t gt 1u) * (t lt 1.99u)
let s128 = (t gt 3u) * (t lt 3.99u)
let s255 = (t gt 5u) * (t lt 5.99u)
let i0   = mean(idd * s0) / mean(s0)
let i128 = mean(idd * s128) / mean(s128)
let i255 = mean(idd * s255) / mean(s255)
let active_ua = i0 * 1e6
if i128 > active_ua / 1e6
  let active_ua = i128 * 1e6
end
if i255 > active_ua / 1e6
  let active_ua = i255 * 1e6
end

* power-down, last microsecond
* Supply, ibias pin and vref pin currents all count.
let sp   = (t gt 11u) * (t lt 11.99u)
let ipd  = mean(abs(idd) * sp) / mean(sp)
let iib  = mean(abs(i(vim)) * sp) / mean(sp)
let iref = mean(abs(i(vrm)) * sp) / mean(sp)
let sleep_ua = (ipd + iib + iref) * 1e6

* validity
* The DAC must have converted while active: code 255 well above code 0.
let v0   = mean(v(out) * s0) / mean(s0)
let v255 = mean(v(out) * s255) / mean(s255)
if v255 - v0 > 0.4
  echo "active_ua = $&active_ua"
  echo "sleep_ua = $&sleep_ua"
  let sleep_supply_ua = ipd * 1e6
  let sleep_pins_ua = (iib + iref) * 1e6
  echo "sleep_supply_ua = $&sleep_supply_ua"
  echo "sleep_pins_ua = $&sleep_pins_ua"
else
  echo "supply_error: output span $&v0 to $&v255 V, not a working DAC"
end
.endc
.end
