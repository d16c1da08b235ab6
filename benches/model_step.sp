ir_core full-scale step for the model's time constant
*------------------------------------------------------------------------------
* model_step.sp   full-scale rise and fall for the model bench
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice

* supplies, references and solver
.include $ROOT/benches/front.inc

* control pins
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200

* code pins
* Every bit rises at 1 us and falls at 1.6 us.
Vall  sall 0  pwl(0 0  999.5n 0  1000.5n {vdd}  1599.5n {vdd}  1600.5n 0)
R7    sall c7  200
R6    sall c6  200
R5    sall c5  200
R4    sall c4  200
R3    sall c3  200
R2    sall c2  200
R1    sall c1  200
R0    sall c0  200

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.control
set num_threads=1
save v(out)
tran 0.2n 2.2u 0 0.5n

* levels
let t    = time
let vout = v(out)
meas tran v0   find v(out) at=990n
meas tran v255 find v(out) at=1590n
let lsb  = (v255 - v0) / 255
let band = lsb / 2

* last exit from the 0.5 LSB band of each step
let up_sel   = (t gt 1000n) * (t lt 1590n)
let up_last  = maximum(up_sel * (abs(vout - v255) gt band) * t)
let up_ns    = (up_last - 1000n) * (up_last gt 1000n) * 1e9
let vend     = mean(vout * (t gt 2185n) * (t lt 2190n)) / mean((t gt 2185n) * (t lt 2190n))
let dn_sel   = (t gt 1600n) * (t lt 2190n)
let dn_last  = maximum(dn_sel * (abs(vout - vend) gt band) * t)
let down_ns  = (dn_last - 1600n) * (dn_last gt 1600n) * 1e9
let swing_v  = v255 - v0

* validity
if lsb > 1.5m
  echo "step_up_ns = $&up_ns"
  echo "step_down_ns = $&down_ns"
  echo "step_swing_v = $&swing_v"
else
  echo "step_error: full-scale step of $&lsb V per LSB, not a working DAC"
end
.endc
.end
