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
* Each bit source follows the swept code, so one dc sweep walks all 256
* codes with every pin still driven through 200 Ohm.
Vcode code 0  0
B7    s7 0  V = {vdd}*(floor(v(code)/128 + 1e-3) - 2*floor(v(code)/256 + 1e-3))
B6    s6 0  V = {vdd}*(floor(v(code)/64  + 1e-3) - 2*floor(v(code)/128 + 1e-3))
B5    s5 0  V = {vdd}*(floor(v(code)/32  + 1e-3) - 2*floor(v(code)/64  + 1e-3))
B4    s4 0  V = {vdd}*(floor(v(code)/16  + 1e-3) - 2*floor(v(code)/32  + 1e-3))
B3    s3 0  V = {vdd}*(floor(v(code)/8   + 1e-3) - 2*floor(v(code)/16  + 1e-3))
B2    s2 0  V = {vdd}*(floor(v(code)/4   + 1e-3) - 2*floor(v(code)/8   + 1e-3))
B1    s1 0  V = {vdd}*(floor(v(code)/2   + 1e-3) - 2*floor(v(code)/4   + 1e-3))
B0    s0 0  V = {vdd}*(floor(v(code)     + 1e-3) - 2*floor(v(code)/2   + 1e-3))
R7    s7 c7  200
R6    s6 c6  200
R5    s5 c5  200
R4    s4 c4  200
R3    s3 c3  200
R2    s2 c2  200
R1    s1 c1  200
R0    s0 c0  200

* solver
* Each code flips a chain of driver gates, which Newton rarely crosses in one
* step; 1 GOhm shunts on every node (0.35 nA at the lines, 0.2 % of an LSB)
* let the gmin-stepping fallback finish at every corner and sample.

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.option rshunt=1e9

.control
set num_threads=1
save v(out) v(xdut.sum) v(xdut.dump)
dc vcode 0 255 1

* endpoint fit
let vo   = v(out)
let n    = length(vo)
let lsb  = (vo[n-1] - vo[0]) / (n - 1)
let k    = vector(n)
let inl  = (vo - vo[0]) / lsb - k
let step = (vo[1,n-1] - vo[0,n-2]) / lsb
let dnl  = step - 1
let line = abs(v(xdut.sum) - v(xdut.dump))

let inl_lsb   = maximum(abs(inl))
let dnl_lsb   = maximum(abs(dnl))
let reversals = mean(step lt 0) * length(step)
let line_mv   = maximum(line) * 1000
let zero_v    = vo[0]
let full_v    = vo[n-1]

* validity
* A sweep cut short, or a loop that lost its operating point, would still give
* numbers: print the figures only for a whole sweep with both lines held.
let held = maximum(abs(v(xdut.sum) - 0.35))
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
