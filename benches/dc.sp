ir_core dc transfer over all 256 codes
*------------------------------------------------------------------------------
* dc.sp   static transfer, linearity and line match
*------------------------------------------------------------------------------
* supplies, references and solver
.include $ROOT/benches/front.inc

* control pins
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200

* code pins
* The sweep walks the 256 codes in Gray order, so each step flips one bit.
* Point i of the sweep holds code i XOR i/2, whose bit b is bit b of i XOR
* bit b+1 of i.
.func bitof(n, w) {floor(n/w + 1e-3) - 2*floor(n/(2*w) + 1e-3)}
.func gray(n, w)  {abs(bitof(n, w) - bitof(n, 2*w))}
Vstep step 0  0

* core
* The wiring is that of ir_core, except that the switch drivers are ideal
* sources at the gate-rail level. At each flip of a real driver Newton
* failed and the sweep fell back to a fresh operating point, about 2 s a
* code at ss_cold, and it still did with the drivers' outputs clamped to the
* rails; PSP has no Newton limiting. In dc a driver output sits on vg or
* vss within microvolts, so the transfer is the same. The transient benches
* hold the real drivers.
Xbias  ibias vref pd vtap35 vtap10 pb vg vdd 0  ir_bias
Xvi    root sr sr vtap10 iref ibias pb vdd 0  ir_vi
Xlad   sum dump root vg 0
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0  ir_ladder
Xiv    sum sum vtap35 out ibias pb vdd 0  ir_iv
Xdump  sum dump dump iref
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0 ibias pb vdd 0  ir_dump
Xtbus  out tbus tben vdd 0  ir_tbus
Cw_sum sum  0  20f
Cw_out out  0  20f

* switch drivers
* sw follows the bit and swb its inverse. In dc the inverses that steer the
* bank equal them (swn is swb, swbn is sw).
Bsw7  sw7  0  V = v(vg)*gray(v(step), 128)
Bswb7 swb7 0  V = v(vg)*(1 - gray(v(step), 128))
Bsw6  sw6  0  V = v(vg)*gray(v(step), 64)
Bswb6 swb6 0  V = v(vg)*(1 - gray(v(step), 64))
Bsw5  sw5  0  V = v(vg)*gray(v(step), 32)
Bswb5 swb5 0  V = v(vg)*(1 - gray(v(step), 32))
Bsw4  sw4  0  V = v(vg)*gray(v(step), 16)
Bswb4 swb4 0  V = v(vg)*(1 - gray(v(step), 16))
Bsw3  sw3  0  V = v(vg)*gray(v(step), 8)
Bswb3 swb3 0  V = v(vg)*(1 - gray(v(step), 8))
Bsw2  sw2  0  V = v(vg)*gray(v(step), 4)
Bswb2 swb2 0  V = v(vg)*(1 - gray(v(step), 4))
Bsw1  sw1  0  V = v(vg)*gray(v(step), 2)
Bswb1 swb1 0  V = v(vg)*(1 - gray(v(step), 2))
Bsw0  sw0  0  V = v(vg)*gray(v(step), 1)
Bswb0 swb0 0  V = v(vg)*(1 - gray(v(step), 1))

* loads
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.control
set num_threads=1
save v(out) v(sum) v(dump)
dc vstep 0 255 1

* codes in order
* Point i of the sweep holds code i XOR i/2.
let swept = v(out)
let sums  = v(sum)
let dmps  = v(dump)
let n     = length(swept)
let vo    = vector(n)
let vsum  = vector(n)
let vdmp  = vector(n)
let i = 0
while i < n
  let code = 0
  let b = 0
  let weight = 1
  while b < 8
    let here = floor(i / weight) - 2 * floor(i / (2 * weight))
    let next = floor(i / (2 * weight)) - 2 * floor(i / (4 * weight))
    let code = code + weight * abs(here - next)
    let weight = 2 * weight
    let b = b + 1
  end
  let vo[code]   = swept[i]
  let vsum[code] = sums[i]
  let vdmp[code] = dmps[i]
  let i = i + 1
end

* endpoint fit
let lsb  = (vo[n-1] - vo[0]) / (n - 1)
let k    = vector(n)
let inl  = (vo - vo[0]) / lsb - k
let step = (vo[1,n-1] - vo[0,n-2]) / lsb
let dnl  = step - 1
let line = abs(vsum - vdmp)

let inl_lsb   = maximum(abs(inl))
let dnl_lsb   = maximum(abs(dnl))
let reversals = mean(step lt 0) * length(step)
let line_mv   = maximum(line) * 1000
let zero_v    = vo[0]
let full_v    = vo[n-1]
wrdata dc_levels.txt vo

* validity
* A sweep cut short, or a loop that lost its operating point, would still give
* numbers: print the figures only for a whole sweep with both lines held.
let held = maximum(abs(vsum - 0.35))
if n = 256
  if held < 0.03
    echo "zero_v = $&zero_v"
    echo "full_v = $&full_v"
    echo "inl_lsb = $&inl_lsb"
    echo "dnl_lsb = $&dnl_lsb"
    echo "reversals = $&reversals"
    echo "line_mv = $&line_mv"
  else
    echo "dc_error: summing node left 0.35 V by $&held V"
  end
else
  echo "dc_error: sweep gave $&n points, not 256"
end
.endc
.end
