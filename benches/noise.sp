ir_core output noise at codes 0, 128 and 255
*------------------------------------------------------------------------------
* noise.sp   output noise density and 2 MHz integral
*------------------------------------------------------------------------------
* The figures are an estimate. ngspice has no periodic noise analysis, so the
* switches and drivers sit static at one code, and the noise that the code
* updates fold down is not in them.
.include $ROOT/spice/ir_core.spice

.func bitof(n, w) {floor(n/w + 1e-3) - 2*floor(n/(2*w) + 1e-3)}
.param code = 128

* supplies and references
Vdd   vdd  0  {vdd}
Vref  vrs  0  dc 0.6  ac 1
Rref  vrs  vref  1k
Ib    0    ibias  10u
Rib   ibias 0  20meg
Cib   ibias 0  1p

* control pins
Vpd   pds  0  0
Rpd   pds  pd    200
Vten  tens 0  0
Rten  tens tben  200

* code pins
V7    s7   0  {vdd*bitof(code, 128)}
V6    s6   0  {vdd*bitof(code, 64)}
V5    s5   0  {vdd*bitof(code, 32)}
V4    s4   0  {vdd*bitof(code, 16)}
V3    s3   0  {vdd*bitof(code, 8)}
V2    s2   0  {vdd*bitof(code, 4)}
V1    s1   0  {vdd*bitof(code, 2)}
V0    s0   0  {vdd*bitof(code, 1)}
R7    s7   c7  200
R6    s6   c6  200
R5    s5   c5  200
R4    s4   c4  200
R3    s3   c3  200
R2    s2   c2  200
R1    s1   c1  200
R0    s0   c0  200

* device and loads
Xdut  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd 0  ir_core
Cout  out  0  2p
Ctb   tbus 0  10p
Rtb   tbus 0  1meg

* rppd check
* One 38 um segment of the reference divider, alone and carrying no current,
* must show the thermal noise of its own resistance.
Ichk  0    rchk  dc 0 ac 1
XRchk rchk 0     0  rppd  w=1u  l=38u
Btemp tchk 0  V = temper
Rtemp tchk 0  1meg

.control
set num_threads=1

* codes
* Each code's integral runs from 1 kHz to 2 MHz; a wider sweep is written
* out for the density plot.
foreach value 0 128 255
  alterparam code = $value
  reset
  noise v(out) vref dec 20 1k 2meg
  let noise_uv = onoise_total * 1e6
  set noise_uv = "$&noise_uv"
  setplot previous
  let band = frequency
  let at100k = abs(band - 100k) lt 1
  let noise_nv = mean(onoise_spectrum * at100k) / mean(at100k) * 1e9
  set noise_nv = "$&noise_nv"
  noise v(out) vref dec 10 100 100meg
  setplot previous
  wrdata noise_{$value}.txt onoise_spectrum

* validity
* The output must sit at the code's own level, or the pins did not take it.
  op
  let expected = 0.35 + $value * 1.953125m
  let level = v(out)
  if abs(level - expected) < 15m
    echo "noise_nv_$value = $noise_nv"
    echo "noise_uv_$value = $noise_uv"
  else
    echo "noise_error: output at $&level V for code $value, not the code's level"
  end
end

* rppd thermal noise
op
let absolute = v(tchk) + 273.15
set absolute = "$&absolute"
ac lin 1 100k 100k
let resistance = mag(v(rchk))
let rppd_kohm = resistance / 1k
set resistance = "$&resistance"
set rppd_kohm = "$&rppd_kohm"
noise v(rchk) ichk lin 1 100k 100k
let rppd_nv = onoise_spectrum * 1e9
let thermal_nv = sqrt(4 * boltz * $absolute * $resistance) * 1e9
let rppd_ratio = rppd_nv / thermal_nv
echo "rppd_kohm = $rppd_kohm"
echo "rppd_nv = $&rppd_nv"
echo "rppd_thermal_nv = $&thermal_nv"
echo "rppd_ratio = $&rppd_ratio"
.endc
.end
