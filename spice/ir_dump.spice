*------------------------------------------------------------------------------
* ir_dump.spice   dump-line buffer and feed-forward bank
*------------------------------------------------------------------------------
.subckt ir_dump sum dsense dump iref
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0 nb pb vg vdd vss
* dsense is the OTA's sense input, tied to dump at the top level; the loop
* bench opens the loop there. iref is the bank reference, an eighth of the
* V-I converter's current, drawn out of the diode here.

* OTA tail, 20 uA
XMT  tail pb     vdd  vdd   sg13_lv_pmos  w=4u   l=2u    m=2

* input pair
* 2000 um2 per side. The n-well is tied to the common source, so sum sees
* only part of the gate capacitance.
XM1  m    dsense tail tail  sg13_lv_pmos  w=10u  l=4u    m=50
XM2  o    sum    tail tail  sg13_lv_pmos  w=10u  l=4u    m=50

* mirror load
* Larger devices put the mirror pole below the loop's crossover.
XM3  m    m      vss  vss   sg13_lv_nmos  w=8u   l=8u
XM4  o    m      vss  vss   sg13_lv_nmos  w=8u   l=8u

* output stage
* The sink is fourteen mirror units against a 140 uA PMOS source. With the
* bank the sink carries the same current at every code, 10 uA a unit as in
* the mirror, so the OTA output stays at the diode voltage. 140 uA keeps the
* sink's gm near 0.94 mS at ff_hot, twice the ladder's mid-code conductance.
XMN  dump o      vss  vss   sg13_lv_nmos  w=8u   l=8u    m=14
XMP  dump pb     vdd  vdd   sg13_lv_pmos  w=4u   l=2u    m=14

* compensation
* 18 pF and 2.1 kOhm: the bank leaves only a small residual step, so the
* loop can cross over lower, near 1.8 MHz, for 60 degrees at ff_hot. The
* margin, not the speed, then sets how fast a code change's kick decays.
XCC  o    cz     cap_cmim   w=110u l=110u
XRZ  cz   dump   vss  rppd  w=1u   l=8u

*------------------------------------------------------------------------------
* feed-forward bank
*------------------------------------------------------------------------------
* Each bit's PMOS source feeds the dump line while its leg is there, so the
* line's net demand from ladder and bank is the termination LSB at every
* code. Bits 1 to 7 are split in halves: half a is on the line while swb is
* high and half b while sw is low, so through the make-before-break overlap
* the bank gives half the bit, as the leg does. A half that is off the line
* goes to the spill diode and is never opened. Bit 0 is not split, since
* its overlap error is a fraction of a femtocoulomb.

* reference diode
* One unit carries 1 LSB. 33 units instead of 32 for the 5 uA reference
* take out the bank's higher drain voltage (0.7 to 1 V against about 0.45 V
* on the diode); the bank then meets full scale within 2 % at every corner.
XPR  iref iref   vdd  vdd   sg13_lv_pmos  w=1u   l=2u    m=33

* spill
XSD  spill spill vss  vss   sg13_lv_nmos  w=10u  l=1u

* bit 7
XIA7  nsw7  sw7   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB7  nsw7  sw7   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC7  nswb7 swb7  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID7  nswb7 swb7  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA7  xa7   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=64
XDA7  xa7   swb7  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEA7  xa7   nswb7 spill vss  sg13_lv_nmos  w=1u    l=0.5u
XPB7  xb7   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=64
XDB7  xb7   nsw7  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEB7  xb7   sw7   spill vss  sg13_lv_nmos  w=1u    l=0.5u

* bit 6
XIA6  nsw6  sw6   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB6  nsw6  sw6   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC6  nswb6 swb6  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID6  nswb6 swb6  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA6  xa6   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=32
XDA6  xa6   swb6  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEA6  xa6   nswb6 spill vss  sg13_lv_nmos  w=1u    l=0.5u
XPB6  xb6   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=32
XDB6  xb6   nsw6  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEB6  xb6   sw6   spill vss  sg13_lv_nmos  w=1u    l=0.5u

* bit 5
XIA5  nsw5  sw5   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB5  nsw5  sw5   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC5  nswb5 swb5  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID5  nswb5 swb5  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA5  xa5   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=16
XDA5  xa5   swb5  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA5  xa5   nswb5 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB5  xb5   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=16
XDB5  xb5   nsw5  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB5  xb5   sw5   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 4
XIA4  nsw4  sw4   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB4  nsw4  sw4   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC4  nswb4 swb4  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID4  nswb4 swb4  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA4  xa4   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=8
XDA4  xa4   swb4  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA4  xa4   nswb4 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB4  xb4   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=8
XDB4  xb4   nsw4  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB4  xb4   sw4   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 3
XIA3  nsw3  sw3   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB3  nsw3  sw3   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC3  nswb3 swb3  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID3  nswb3 swb3  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA3  xa3   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=4
XDA3  xa3   swb3  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA3  xa3   nswb3 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB3  xb3   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=4
XDB3  xb3   nsw3  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB3  xb3   sw3   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 2
XIA2  nsw2  sw2   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB2  nsw2  sw2   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC2  nswb2 swb2  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID2  nswb2 swb2  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA2  xa2   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=2
XDA2  xa2   swb2  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA2  xa2   nswb2 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB2  xb2   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=2
XDB2  xb2   nsw2  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB2  xb2   sw2   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 1
XIA1  nsw1  sw1   vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XIB1  nsw1  sw1   vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XIC1  nswb1 swb1  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID1  nswb1 swb1  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA1  xa1   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=1
XDA1  xa1   swb1  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA1  xa1   nswb1 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB1  xb1   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=1
XDB1  xb1   nsw1  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB1  xb1   sw1   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 0
XIC0  nswb0 swb0  vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
XID0  nswb0 swb0  vg   vg    sg13_lv_pmos  w=1u    l=0.13u
XPA0  xa0   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=1
XDA0  xa0   swb0  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA0  xa0   nswb0 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

.ends ir_dump
