*------------------------------------------------------------------------------
* ir_iv.spice   I-V converter for the ladder output line
*------------------------------------------------------------------------------
.subckt ir_iv inn fb vtap35 out nb pb vdd vss
* inn is the op-amp's input and fb the feedback network's end; both meet at
* the summing node at the top level, and the loop bench opens them there.

* internal PMOS line
* The second-stage load needs a lower overdrive than pb gives, because out
* reaches 0.85 V with a 1.08 V supply. W/L is four times that of the pb diode.
XMBN  pl    nb    vss   vss   sg13_lv_nmos  w=2u    l=2u
XMBP  pl    pl    vdd   vdd   sg13_lv_pmos  w=8u    l=2u

* power-down clamp of the internal line
* Without it pl floats to about vdd-0.13 V in power-down and the output load
* leaks several hundred nA at ff and 85 C. en follows pb through a ratioed
* inverter, and the long nMOS draws under 1 uA while the block is on.
XMEP  en    pb    vdd   vdd   sg13_lv_pmos  w=4u    l=2u
XMEN  en    pb    vss   vss   sg13_lv_nmos  w=0.3u  l=10u
XMPU  pl    en    vdd   vdd   sg13_lv_pmos  w=1u    l=0.13u

* input pair and tail, 80 uA
* The pair is wide so that its source stays near 0.81 V at ss and -40 C,
* leaving the tail copy 0.27 V at vdd=1.08 V. Fingers are kept at 10 um,
* since the models give single fingers wider than that far too little current.
XMT   tail  pb      vdd   vdd   sg13_lv_pmos  w=4u   l=2u    m=8
XM1   x1    inn     tail  tail  sg13_lv_pmos  w=10u  l=0.5u  m=16
XM2   x     vtap35  tail  tail  sg13_lv_pmos  w=10u  l=0.5u  m=16
XM3   x1    x1      vss   vss   sg13_lv_nmos  w=10u  l=0.5u  m=2
XM4   x     x1      vss   vss   sg13_lv_nmos  w=10u  l=0.5u  m=2

* second stage, 200 uA
XM6   out   x     vss   vss   sg13_lv_nmos  w=10u  l=0.5u  m=10
XM7   out   pl    vdd   vdd   sg13_lv_pmos  w=8u   l=2u    m=20

* Miller compensation
XRZ   x     cz    vss   rppd      w=2u   l=30u
XCC   cz    out   cap_cmim  w=14u  l=14u

* feedback, 12.5 kOhm || 1.49 pF
* Each segment is the 2.5 kOhm unit of the V-I resistor, so the gain tracks it.
XRF1  out   f1    vss   rppd  w=2u  l=19.1u
XRF2  f1    f2    vss   rppd  w=2u  l=19.1u
XRF3  f2    f3    vss   rppd  w=2u  l=19.1u
XRF4  f3    f4    vss   rppd  w=2u  l=19.1u
XRF5  f4    fb    vss   rppd  w=2u  l=19.1u
XCF   out   fb    cap_cmim  w=31.5u  l=31.5u

.ends ir_iv
