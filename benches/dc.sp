ir_core dc transfer over all 256 codes
*------------------------------------------------------------------------------
* dc.sp   static transfer, linearity and line match
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* supplies and references
Vdd   vdd  0  {vdd}
Vref  vrs  0  0.6
Rref  vrs  vref  1k
Ib    0    ibias  10u
Rib   ibias 0  1meg
Cib   ibias 0  1p

* control pins
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200

* code pins
* The sweep walks the 256 codes in Gray order, so each step flips one driver
* and Newton mostly converges from the point before. A binary count flips up
* to eight drivers at a carry, and at the slow corners every such point fell
* back to gmin stepping; at ss, -40 C and 1.08 V about half of the single
* flips still do. Each bit source gives bit b of step XOR step/2.
Vstep step 0  0
B7    s7 0  V = {vdd}*abs((floor(v(step)/128 + 1e-3) - 2*floor(v(step)/256 + 1e-3)) - (floor(v(step)/256 + 1e-3) - 2*floor(v(step)/512 + 1e-3)))
B6    s6 0  V = {vdd}*abs((floor(v(step)/64 + 1e-3) - 2*floor(v(step)/128 + 1e-3)) - (floor(v(step)/128 + 1e-3) - 2*floor(v(step)/256 + 1e-3)))
B5    s5 0  V = {vdd}*abs((floor(v(step)/32 + 1e-3) - 2*floor(v(step)/64 + 1e-3)) - (floor(v(step)/64 + 1e-3) - 2*floor(v(step)/128 + 1e-3)))
B4    s4 0  V = {vdd}*abs((floor(v(step)/16 + 1e-3) - 2*floor(v(step)/32 + 1e-3)) - (floor(v(step)/32 + 1e-3) - 2*floor(v(step)/64 + 1e-3)))
B3    s3 0  V = {vdd}*abs((floor(v(step)/8 + 1e-3) - 2*floor(v(step)/16 + 1e-3)) - (floor(v(step)/16 + 1e-3) - 2*floor(v(step)/32 + 1e-3)))
B2    s2 0  V = {vdd}*abs((floor(v(step)/4 + 1e-3) - 2*floor(v(step)/8 + 1e-3)) - (floor(v(step)/8 + 1e-3) - 2*floor(v(step)/16 + 1e-3)))
B1    s1 0  V = {vdd}*abs((floor(v(step)/2 + 1e-3) - 2*floor(v(step)/4 + 1e-3)) - (floor(v(step)/4 + 1e-3) - 2*floor(v(step)/8 + 1e-3)))
B0    s0 0  V = {vdd}*abs((floor(v(step)/1 + 1e-3) - 2*floor(v(step)/2 + 1e-3)) - (floor(v(step)/2 + 1e-3) - 2*floor(v(step)/4 + 1e-3)))
R7    s7 c7  200
R6    s6 c6  200
R5    s5 c5  200
R4    s4 c4  200
R3    s3 c3  200
R2    s2 c2  200
R1    s1 c1  200
R0    s0 c0  200

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

* solver
* Where a driver flip still defeats Newton, the gmin-stepping fallback takes
* a tenth of the time with KLU, and the levels agree with the default solver
* within a few microvolts. The replica and diode nodes of the ladder and
* some label pieces of its extraction carry no more than nanoamperes, and
* KLU found them singular and lost the operating point in one run in ten;
* 1 TOhm shunts (under 0.4 pA a node) hold them.
.option klu rshunt=1e12

.control
set num_threads=1
save v(out) v(xdut.sum) v(xdut.dump)
dc vstep 0 255 1

* codes in order
* Point i of the sweep holds code i XOR i/2.
let swept = v(out)
let sums  = v(xdut.sum)
let dmps  = v(xdut.dump)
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
