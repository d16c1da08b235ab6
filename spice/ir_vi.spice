*------------------------------------------------------------------------------
* ir_vi.spice   V-I converter sinking the ladder's full-scale current
*------------------------------------------------------------------------------
.subckt ir_vi root fbin sr vtap10 iref nb pb vdd vss
* fbin is the op-amp's sense input, tied to sr at the top level; the loop
* bench opens the loop there. iref sinks the feed-forward bank's reference.

* tail, 20 uA
XMT   tail pb   vdd  vdd  sg13_lv_pmos  w=4u   l=2u   m=2

* input pair
* Inputs sit at 0.1 V, so PMOS inputs keep the pair's drains well above the
* folding sinks' knee. Wide and long for a low offset on the 0.1 V tap.
XM1   f1   vtap10 tail tail  sg13_lv_pmos  w=24u  l=2u
XM2   f2   fbin   tail tail  sg13_lv_pmos  w=24u  l=2u

* folding sinks, 20 uA each
XM3   f1   nb   vss  vss  sg13_lv_nmos  w=2u   l=2u   m=2
XM4   f2   nb   vss  vss  sg13_lv_nmos  w=2u   l=2u   m=2

* nMOS cascodes
XM5   d1   ncas f1   vss  sg13_lv_nmos  w=8u   l=1u
XM6   gf   ncas f2   vss  sg13_lv_nmos  w=8u   l=1u

* PMOS cascoded mirror load
* Wide-swing form: the mirror gates hang on the cascode's drain, so the
* mirror devices see equal drain voltages and the 0.1 V tap keeps its value.
XM7   p1   d1   vdd  vdd  sg13_lv_pmos  w=4u   l=2u
XM8   p2   d1   vdd  vdd  sg13_lv_pmos  w=4u   l=2u
XM9   d1   pcas p1   vdd  sg13_lv_pmos  w=8u   l=1u
XM10  gf   pcas p2   vdd  sg13_lv_pmos  w=8u   l=1u

* cascode biases
* Each diode has a fraction of its cascodes' W/L, which leaves the device
* below about 0.15 V of drain-source voltage at every corner.
XMB1  ncas pb   vdd  vdd  sg13_lv_pmos  w=4u   l=2u
XMB2  ncas ncas vss  vss  sg13_lv_nmos  w=1u   l=1.5u
XMB3  pcas nb   vss  vss  sg13_lv_nmos  w=2u   l=2u
XMB4  pcas pcas vdd  vdd  sg13_lv_pmos  w=2u   l=2u

* feedback device and 2.5 kOhm
* W/L of 32 keeps its gate above 0.37 V at ff and 85 C, where the output-side
* cascode still has room, and lets it pass full scale near triode; the root
* stays above 0.16 V at every corner.
XMF   root gf   sr   vss  sg13_lv_nmos  w=16u  l=0.5u
* The resistor is the same rppd unit as each fifth of the I-V feedback
* resistor, so full scale tracks the rppd corner.
XRV   sr   vss  vss  rppd  w=2u  l=19.1u

* bank reference
* A second follower holds eight resistor units in series at the potential of
* sr, so the 5 uA it draws through iref is an eighth of full scale at every
* rppd corner and carries the main loop's offset too. Its op-amp senses sr2
* on the diode side, since the second stage inverts.
XMRT  rtail pb   vdd   vdd    sg13_lv_pmos  w=2u   l=2u
XMR1  rm    sr2  rtail rtail  sg13_lv_pmos  w=8u   l=2u
XMR2  r1    sr   rtail rtail  sg13_lv_pmos  w=8u   l=2u
XMR3  rm    rm   vss   vss    sg13_lv_nmos  w=2u   l=4u
XMR4  r1    rm   vss   vss    sg13_lv_nmos  w=2u   l=4u

* second stage
* A single stage has a gain near 25 here and left the copy 4 % high at
* ff_hot. The second-stage device runs at the mirror's current density, so
* the first stage's output sits at the diode voltage.
XMR5  rg    r1   vss   vss    sg13_lv_nmos  w=2u   l=4u
XMR6  rg    pb   vdd   vdd    sg13_lv_pmos  w=1u   l=2u
XCR   r1    rcz  cap_cmim  w=30u  l=30u
XRR0  rcz   rg   vss  rppd  w=1u  l=10u

* follower and 20 kOhm
XMRF  iref  rg   sr2   vss    sg13_lv_nmos  w=8u   l=1u
XRR1  sr2   rr1  vss  rppd  w=2u  l=19.1u
XRR2  rr1   rr2  vss  rppd  w=2u  l=19.1u
XRR3  rr2   rr3  vss  rppd  w=2u  l=19.1u
XRR4  rr3   rr4  vss  rppd  w=2u  l=19.1u
XRR5  rr4   rr5  vss  rppd  w=2u  l=19.1u
XRR6  rr5   rr6  vss  rppd  w=2u  l=19.1u
XRR7  rr6   rr7  vss  rppd  w=2u  l=19.1u
XRR8  rr7   vss  vss  rppd  w=2u  l=19.1u

* compensation and wire estimates
XCC   gf   vss  cap_cmim  w=16u  l=16u
Cw_sr sr   vss  20f
.ends ir_vi
