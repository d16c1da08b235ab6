ir_ladder alone, both lines held at 0.35 V, root sunk at full scale
*------------------------------------------------------------------------------
* ladder.sp   ladder transfer over all 256 codes
*------------------------------------------------------------------------------

* lines and root
* The output line's source is the ammeter of the transfer.
Vdd   vdd   0     {vdd}
Vout  out   0     0.35
Vdump dump  0     0.35
Iroot root  0     40u

* switch gates
* Each gate follows its bit of the swept code through 200 Ohm, the drive of
* the switch drivers, and its partner the inverse.
Vcode code 0  0
B7    s7 0  V = {vdd}*(floor(v(code)/128 + 1e-3) - 2*floor(v(code)/256 + 1e-3))
B6    s6 0  V = {vdd}*(floor(v(code)/64  + 1e-3) - 2*floor(v(code)/128 + 1e-3))
B5    s5 0  V = {vdd}*(floor(v(code)/32  + 1e-3) - 2*floor(v(code)/64  + 1e-3))
B4    s4 0  V = {vdd}*(floor(v(code)/16  + 1e-3) - 2*floor(v(code)/32  + 1e-3))
B3    s3 0  V = {vdd}*(floor(v(code)/8   + 1e-3) - 2*floor(v(code)/16  + 1e-3))
B2    s2 0  V = {vdd}*(floor(v(code)/4   + 1e-3) - 2*floor(v(code)/8   + 1e-3))
B1    s1 0  V = {vdd}*(floor(v(code)/2   + 1e-3) - 2*floor(v(code)/4   + 1e-3))
B0    s0 0  V = {vdd}*(floor(v(code)     + 1e-3) - 2*floor(v(code)/2   + 1e-3))
B7b   t7 0  V = {vdd} - v(s7)
B6b   t6 0  V = {vdd} - v(s6)
B5b   t5 0  V = {vdd} - v(s5)
B4b   t4 0  V = {vdd} - v(s4)
B3b   t3 0  V = {vdd} - v(s3)
B2b   t2 0  V = {vdd} - v(s2)
B1b   t1 0  V = {vdd} - v(s1)
B0b   t0 0  V = {vdd} - v(s0)
R7    s7 sw7   200
R6    s6 sw6   200
R5    s5 sw5   200
R4    s4 sw4   200
R3    s3 sw3   200
R2    s2 sw2   200
R1    s1 sw1   200
R0    s0 sw0   200
R7b   t7 swb7  200
R6b   t6 swb6  200
R5b   t5 swb5  200
R4b   t4 swb4  200
R3b   t3 swb3  200
R2b   t2 swb2  200
R1b   t1 swb1  200
R0b   t0 swb0  200

* device
Xdut  out dump root vdd 0
+     sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+     swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0  ir_ladder

.control
set num_threads=1
save i(vout) i(vdump) v(root)
dc vcode 0 255 1

* endpoint fit on the output line's current
let io   = -i(vout)
let n    = length(io)
let lsb  = (io[n-1] - io[0]) / (n - 1)
let k    = vector(n)
let inl  = (io - io[0]) / lsb - k
let step = (io[1,n-1] - io[0,n-2]) / lsb
let dnl  = step - 1

let dnl_lsb   = maximum(abs(dnl))
let inl_lsb   = maximum(abs(inl))
let lsb_na    = lsb * 1e9
let root_v    = minimum(v(root))
let lines_ua  = (-i(vout)[0] - i(vdump)[0]) * 1e6

* bit weights
* Each single-bit code against its ideal share of full scale, in LSB.
let b = 0
let weight = 1
while b < 8
  let err = (io[weight] - io[0]) / lsb - weight
  echo "bit_err_$&b = $&err"
  let b = b + 1
  let weight = weight * 2
end

* validity
* A sweep cut short or a root that the sink pulled to ground gives no figure.
if n = 256
  if root_v > 0.05
    echo "dnl_lsb = $&dnl_lsb"
    echo "inl_lsb = $&inl_lsb"
    echo "lsb_na = $&lsb_na"
    echo "root_v = $&root_v"
    echo "lines_ua = $&lines_ua"
  else
    echo "ladder_error: root at $&root_v V"
  end
else
  echo "ladder_error: sweep gave $&n points, not 256"
end
.endc
.end
