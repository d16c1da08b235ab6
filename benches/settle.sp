ir_core settling between codes 0, 85, 170 and 255
*------------------------------------------------------------------------------
* settle.sp   full-scale and mid-code steps, V-I recovery
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* supplies, references and solver
.include $ROOT/benches/front.inc

* control pins
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200

* code sequence
* Codes step every 600 ns from 1 us through 0 255 0 85 170 0 170 255 85 255
* 170 85 0, which takes each of the twelve steps among the four codes once.
* The odd bits are high in 170 and 255, the even bits in 85 and 255.
Vodd  sodd 0  pwl(0 0  999.5n 0  1000.5n {vdd}  1599.5n {vdd}  1600.5n 0
+                 2799.5n 0  2800.5n {vdd}  3399.5n {vdd}  3400.5n 0
+                 3999.5n 0  4000.5n {vdd}  5199.5n {vdd}  5200.5n 0
+                 5799.5n 0  5800.5n {vdd}  6999.5n {vdd}  7000.5n 0)
Veven seven 0 pwl(0 0  999.5n 0  1000.5n {vdd}  1599.5n {vdd}  1600.5n 0
+                 2199.5n 0  2200.5n {vdd}  2799.5n {vdd}  2800.5n 0
+                 4599.5n 0  4600.5n {vdd}  6399.5n {vdd}  6400.5n 0
+                 6999.5n 0  7000.5n {vdd}  7599.5n {vdd}  7600.5n 0)
R7    sodd  c7  200
R5    sodd  c5  200
R3    sodd  c3  200
R1    sodd  c1  200
R6    seven c6  200
R4    seven c4  200
R2    seven c2  200
R0    seven c0  200

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.control
set num_threads=1
save v(out) v(xdut.sr)
tran 0.2n 8.2u 0 0.5n
wrdata settle_out.txt v(out)

* levels
* Each step's final value is read 10 ns before the next edge; the LSB comes
* from the settled code-0 and code-255 levels.
let edges = vector(12) * 600n + 1u
let t     = time
let vout  = v(out)
let sr    = v(xdut.sr)
meas tran v0   find v(out) at=990n
meas tran v255 find v(out) at=1590n
let lsb  = (v255 - v0) / 255
let band = lsb / 2

* settling of each step
* Each step's settled value must sit within 2 LSB of its code on the line
* through the code-0 and code-255 levels, so a step that never moves fails.
* The error 100, 150 and 200 ns after each edge is printed in LSB.
let codes   = vector(12)
compose codes values 255 0 85 170 0 170 255 85 255 170 85 0
let worst   = 0
let fs_up   = 0
let fs_down = 0
let missed  = 0
let i = 0
while i < 12
  let te  = edges[i]
  let tf  = te + 590n
  let sel = (t gt te) * (t lt tf)
  let vf  = mean(vout * (t gt tf - 5n) * (t lt tf)) / mean((t gt tf - 5n) * (t lt tf))
  let off_code = abs(vf - v0 - codes[i] * lsb) / lsb
  if off_code > 2
    let missed = missed + 1
  end
  let out_of_band = sel * (abs(vout - vf) gt band)
  let last = maximum(out_of_band * t)
  let ts = (last - te) * (last gt te) * 1e9
  let t100 = te + 100n
  let t150 = te + 150n
  let t200 = te + 200n
  meas tran v100 find v(out) at=$&t100
  meas tran v150 find v(out) at=$&t150
  meas tran v200 find v(out) at=$&t200
  let e100 = abs(v100 - vf) / lsb
  let e150 = abs(v150 - vf) / lsb
  let e200 = abs(v200 - vf) / lsb
  let from = 0
  if i > 0
    let from = codes[i - 1]
  end
  let to = codes[i]
  echo "step $&from to $&to: $&ts ns, error $&e100 $&e150 $&e200 LSB at 100 150 200 ns"
  if i = 0
    let fs_up = ts
  end
  if i = 1
    let fs_down = ts
  end
  if ts > worst
    let worst = ts
  end
  let i = i + 1
end

* V-I source node after the full-scale rise
* The V-I loop must restore the full-scale current within 0.1 % after the
* switches kick the root.
let te  = edges[0]
let tf  = te + 590n
let srf = mean(sr * (t gt tf - 5n) * (t lt tf)) / mean((t gt tf - 5n) * (t lt tf))
let sel = (t gt te) * (t lt tf)
let lastsr = maximum(sel * (abs(sr - srf) gt srf * 1e-3) * t)
let vi_recover_ns = (lastsr - te) * (lastsr gt te) * 1e9

* validity
if (lsb > 1.5m) and (missed = 0)
  echo "settle_ns = $&worst"
  echo "settle_up_ns = $&fs_up"
  echo "settle_down_ns = $&fs_down"
  echo "vi_recover_ns = $&vi_recover_ns"
else
  echo "settle_error: $&missed steps off their code, or $&lsb V per LSB"
end
.endc
.end
