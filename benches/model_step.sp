ir_core twelve code steps for the model's settling fit
*------------------------------------------------------------------------------
* model_step.sp   the settle bench's twelve steps for the model bench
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
save v(out)
* The step ceiling is 5 ns rather than the settle bench's 0.5 ns, which keeps
* the run near 35 CPU seconds at tt and moves the fitted tau by about 1 %.
tran 0.5n 8.2u 0 5n
wrdata model_step_out.txt v(out)

* levels
let t = time
meas tran v0   find v(out) at=990n
meas tran v255 find v(out) at=1590n
let lsb = (v255 - v0) / 255

* each step's settled value against its code
let edges = vector(12) * 600n + 1u
let codes = vector(12)
compose codes values 255 0 85 170 0 170 255 85 255 170 85 0
let missed = 0
let i = 0
while i < 12
  let tf = edges[i] + 590n
  let vf = mean(v(out) * (t gt tf - 5n) * (t lt tf)) / mean((t gt tf - 5n) * (t lt tf))
  if abs(vf - v0 - codes[i] * lsb) / lsb > 2
    let missed = missed + 1
  end
  let i = i + 1
end

* validity
* The fit takes each step from its own settled start and end, so a step off
* its code is counted and printed but does not void the run; the settle bench
* holds every step to its code. The DAC must still convert.
let swing_v = v255 - v0
if lsb > 1.5m
  echo "step_swing_v = $&swing_v"
  echo "step_missed = $&missed"
else
  echo "step_error: $&lsb V per LSB, not a converting DAC"
end
.endc
.end
