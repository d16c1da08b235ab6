ir_core whole circuit with its test controller
*------------------------------------------------------------------------------
* tx.sp   32 updates at 4 MS/s, then the tester sequence on tbus
*------------------------------------------------------------------------------
.include $ROOT/spice/ir_core.spice
.include $ROOT/benches/ir_ctrl_cosim.inc

* supplies, references and solver
.include $ROOT/benches/front.inc
Vpd   pds  0  0
Rpd   pds  pd    200

* tester pins
* The counter has no initial value, and Icarus sees no edge on a level held
* from time zero, so a 1 ns pulse on test at 10 ns clears it. The pulse is
* kept short because it also closes the bus switch, and the 10 pF bus keeps
* its charge for about 10 us. test rises again at 9010 ns with tclk low; nine
* tclk edges follow at 4 MHz from 9250 ns, and the controller shows 0, 1, 2,
* 4 ... 128, 255 on tbus.
Vtest stest 0  pwl(0 0  9.5n 0  10n {vdd}  10.5n {vdd}  11n 0  9009.5n 0  9010.5n {vdd})
Vtclk stclk 0  pulse(0 {vdd} 9249.5n 1n 1n 124n 250n 9)
Rtest stest test  200
Rtclk stclk tclk  200

* code sources
* Typed out by scripts/code_pwl.py: code 0, then 32 updates every 250 ns from
* 1 us through 0 255 127 128 0 128 127 255 64 191 32 223 16 239 8 247 85 170
* 51 204 1 254 2 253 100 155 200 55 0 255 128 127.
Vc7   s7   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1499.5n {vdd}  1500.5n 0
+ 1749.5n 0  1750.5n {vdd}  1999.5n {vdd}  2000.5n 0
+ 2249.5n 0  2250.5n {vdd}  2499.5n {vdd}  2500.5n 0
+ 2749.5n 0  2750.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3499.5n {vdd}  3500.5n 0
+ 3749.5n 0  3750.5n {vdd}  3999.5n {vdd}  4000.5n 0
+ 4249.5n 0  4250.5n {vdd}  4499.5n {vdd}  4500.5n 0
+ 4749.5n 0  4750.5n {vdd}  4999.5n {vdd}  5000.5n 0
+ 5249.5n 0  5250.5n {vdd}  5499.5n {vdd}  5500.5n 0
+ 5749.5n 0  5750.5n {vdd}  5999.5n {vdd}  6000.5n 0
+ 6249.5n 0  6250.5n {vdd}  6499.5n {vdd}  6500.5n 0
+ 6749.5n 0  6750.5n {vdd}  6999.5n {vdd}  7000.5n 0
+ 7249.5n 0  7250.5n {vdd}  7749.5n {vdd}  7750.5n 0
+ 8249.5n 0  8250.5n {vdd}  8749.5n {vdd}  8750.5n 0)
Vc6   s6   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  3249.5n {vdd}  3250.5n 0
+ 3749.5n 0  3750.5n {vdd}  3999.5n {vdd}  4000.5n 0
+ 4249.5n 0  4250.5n {vdd}  4499.5n {vdd}  4500.5n 0
+ 4749.5n 0  4750.5n {vdd}  5249.5n {vdd}  5250.5n 0
+ 5749.5n 0  5750.5n {vdd}  5999.5n {vdd}  6000.5n 0
+ 6249.5n 0  6250.5n {vdd}  6499.5n {vdd}  6500.5n 0
+ 6749.5n 0  6750.5n {vdd}  7249.5n {vdd}  7250.5n 0
+ 7499.5n 0  7500.5n {vdd}  7749.5n {vdd}  7750.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
Vc5   s5   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3749.5n {vdd}  3750.5n 0
+ 4249.5n 0  4250.5n {vdd}  4499.5n {vdd}  4500.5n 0
+ 4749.5n 0  4750.5n {vdd}  4999.5n {vdd}  5000.5n 0
+ 5249.5n 0  5250.5n {vdd}  5749.5n {vdd}  5750.5n 0
+ 6249.5n 0  6250.5n {vdd}  6499.5n {vdd}  6500.5n 0
+ 6749.5n 0  6750.5n {vdd}  7249.5n {vdd}  7250.5n 0
+ 7749.5n 0  7750.5n {vdd}  7999.5n {vdd}  8000.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
Vc4   s4   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3499.5n {vdd}  3500.5n 0
+ 3749.5n 0  3750.5n {vdd}  4249.5n {vdd}  4250.5n 0
+ 4749.5n 0  4750.5n {vdd}  5249.5n {vdd}  5250.5n 0
+ 5499.5n 0  5500.5n {vdd}  5749.5n {vdd}  5750.5n 0
+ 6249.5n 0  6250.5n {vdd}  6499.5n {vdd}  6500.5n 0
+ 6749.5n 0  6750.5n {vdd}  6999.5n {vdd}  7000.5n 0
+ 7249.5n 0  7250.5n {vdd}  7499.5n {vdd}  7500.5n 0
+ 7749.5n 0  7750.5n {vdd}  7999.5n {vdd}  8000.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
Vc3   s3   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3499.5n {vdd}  3500.5n 0
+ 3749.5n 0  3750.5n {vdd}  3999.5n {vdd}  4000.5n 0
+ 4249.5n 0  4250.5n {vdd}  4749.5n {vdd}  4750.5n 0
+ 5249.5n 0  5250.5n {vdd}  5499.5n {vdd}  5500.5n 0
+ 5749.5n 0  5750.5n {vdd}  5999.5n {vdd}  6000.5n 0
+ 6249.5n 0  6250.5n {vdd}  6499.5n {vdd}  6500.5n 0
+ 6749.5n 0  6750.5n {vdd}  6999.5n {vdd}  7000.5n 0
+ 7249.5n 0  7250.5n {vdd}  7749.5n {vdd}  7750.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
Vc2   s2   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3499.5n {vdd}  3500.5n 0
+ 3749.5n 0  3750.5n {vdd}  3999.5n {vdd}  4000.5n 0
+ 4249.5n 0  4250.5n {vdd}  4499.5n {vdd}  4500.5n 0
+ 4749.5n 0  4750.5n {vdd}  5249.5n {vdd}  5250.5n 0
+ 5749.5n 0  5750.5n {vdd}  5999.5n {vdd}  6000.5n 0
+ 6249.5n 0  6250.5n {vdd}  6499.5n {vdd}  6500.5n 0
+ 6749.5n 0  6750.5n {vdd}  7249.5n {vdd}  7250.5n 0
+ 7749.5n 0  7750.5n {vdd}  7999.5n {vdd}  8000.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
Vc1   s1   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3499.5n {vdd}  3500.5n 0
+ 3749.5n 0  3750.5n {vdd}  3999.5n {vdd}  4000.5n 0
+ 4249.5n 0  4250.5n {vdd}  4499.5n {vdd}  4500.5n 0
+ 4749.5n 0  4750.5n {vdd}  4999.5n {vdd}  5000.5n 0
+ 5249.5n 0  5250.5n {vdd}  5749.5n {vdd}  5750.5n 0
+ 6249.5n 0  6250.5n {vdd}  6749.5n {vdd}  6750.5n 0
+ 7249.5n 0  7250.5n {vdd}  7499.5n {vdd}  7500.5n 0
+ 7749.5n 0  7750.5n {vdd}  7999.5n {vdd}  8000.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
Vc0   s0   0  pwl(0n 0
+ 1249.5n 0  1250.5n {vdd}  1749.5n {vdd}  1750.5n 0
+ 2499.5n 0  2500.5n {vdd}  2999.5n {vdd}  3000.5n 0
+ 3249.5n 0  3250.5n {vdd}  3499.5n {vdd}  3500.5n 0
+ 3749.5n 0  3750.5n {vdd}  3999.5n {vdd}  4000.5n 0
+ 4249.5n 0  4250.5n {vdd}  4499.5n {vdd}  4500.5n 0
+ 4749.5n 0  4750.5n {vdd}  5249.5n {vdd}  5250.5n 0
+ 5499.5n 0  5500.5n {vdd}  5749.5n {vdd}  5750.5n 0
+ 5999.5n 0  6000.5n {vdd}  6249.5n {vdd}  6250.5n 0
+ 6749.5n 0  6750.5n {vdd}  6999.5n {vdd}  7000.5n 0
+ 7249.5n 0  7250.5n {vdd}  7499.5n {vdd}  7500.5n 0
+ 7749.5n 0  7750.5n {vdd}  7999.5n {vdd}  8000.5n 0
+ 8249.5n 0  8250.5n {vdd}  8499.5n {vdd}  8500.5n 0
+ 8749.5n 0  8750.5n {vdd})
R7    s7 d7  200
R6    s6 d6  200
R5    s5 d5  200
R4    s4 d4  200
R3    s3 d3  200
R2    s2 d2  200
R1    s1 d1  200
R0    s0 d0  200

* controller and core
Xctl  test tclk d7 d6 d5 d4 d3 d2 d1 d0
+     tben c7 c6 c5 c4 c3 c2 c1 c0 vdd 0  ir_ctrl_cosim
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

.control
set num_threads=1
save v(out) v(tbus)
tran 0.5n 11.5u 0 1n

* normal updates
* Update k is read 10 ns before the next code edge.
let codes = vector(32)
compose codes values 0 255 127 128 0 128 127 255 64 191 32 223 16 239 8 247 85 170 51 204 1 254 2 253 100 155 200 55 0 255 128 127
let vs = vector(32)
let k = 0
while k < 32
  let ts = 1240n + k * 250n
  let sel = (time gt ts - 1n) * (time lt ts + 1n)
  let vs[k] = mean(v(out) * sel) / mean(sel)
  let k = k + 1
end
let v0   = (vs[0] + vs[4] + vs[28]) / 3
let v255 = (vs[1] + vs[7] + vs[29]) / 3
let lsb  = (v255 - v0) / 255
let err  = abs(vs - v0 - codes * lsb) / lsb
let normal_lsb = maximum(err)

* update samples for the model bench
let k = 0
while k < 32
  let sample = vs[k]
  echo "$&k $&sample" >> tx_samples.txt
  let k = k + 1
end

* samples after each edge for the model bench
let delays = vector(4)
compose delays values 25n 50n 100n 150n
let k = 0
while k < 32
  let j = 0
  while j < 4
    let ts = 1000n + k * 250n + delays[j]
    let sel = (time gt ts - 1n) * (time lt ts + 1n)
    let sample = mean(v(out) * sel) / mean(sel)
    let delay_ns = delays[j] * 1e9
    echo "$&k $&delay_ns $&sample" >> tx_track.txt
    let j = j + 1
  end
  let k = k + 1
end

* tester sequence on tbus
let tcodes = vector(10)
compose tcodes values 0 1 2 4 8 16 32 64 128 255
let vt = vector(10)
let k = 0
while k < 10
  let ts = 9240n + k * 250n
  let sel = (time gt ts - 1n) * (time lt ts + 1n)
  let vt[k] = mean(v(tbus) * sel) / mean(sel)
  let k = k + 1
end
let tlsb = (vt[9] - vt[0]) / 255
let terr = abs(vt - vt[0] - tcodes * tlsb) / tlsb
let test_lsb = maximum(terr)

* bus isolation while test is low
let selo = (time gt 1u) * (time lt 9u)
let tbus_off_mv = maximum(abs(v(tbus)) * selo) * 1000

* worst of both
let worst_lsb = normal_lsb
if test_lsb > normal_lsb
  let worst_lsb = test_lsb
end

* validity
* A dead converter or a bus that stays open gives no figure: the bus must span
* the same range as out, and must stay well below out's 0.35 V floor while
* test is low. Junction leakage into the 1 MOhm load alone reaches about
* 50 mV at ff and 85 C, so the bound is 100 mV.
if lsb > 1.5m
  if tlsb > 1.5m
    if tbus_off_mv < 100
      echo "worst_lsb = $&worst_lsb"
      echo "normal_lsb = $&normal_lsb"
      echo "test_lsb = $&test_lsb"
      echo "tbus_off_mv = $&tbus_off_mv"
    else
      echo "tx_error: tbus at $&tbus_off_mv mV while test is low"
    end
  else
    echo "tx_error: tbus spans $&tlsb V per LSB in test mode"
  end
else
  echo "tx_error: out spans $&lsb V per LSB"
end
.endc
.end
