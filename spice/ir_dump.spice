*------------------------------------------------------------------------------
* ir_dump.spice   dump-line buffer and feed-forward bank
*------------------------------------------------------------------------------
.subckt ir_dump sum dsense dump iref
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 nb pb vdd vss
* dsense is the OTA's sense input, tied to dump at the top level; the loop
* bench opens the loop there. iref is the bank reference, an eighth of the
* V-I converter's current, drawn out of the diode here.

* OTA tail, 20 uA
XMT  tail pb     vdd  vdd   sg13_lv_pmos  w=4u   l=2u    m=2

* input pair
* 2000 um2 a side for offset. The n-well is tied to the common source, so
* sum sees only part of the gate capacitance.
XM1  m    dsense tail tail  sg13_lv_pmos  w=10u  l=4u    m=50
XM2  o    sum    tail tail  sg13_lv_pmos  w=10u  l=4u    m=50

* mirror load
* Long for offset, and square for a diode voltage near 0.39 V, which leaves
* the pair about 0.2 V at ff_hot. A longer mirror puts its pole under the
* loop's crossover.
XM3  m    m      vss  vss   sg13_lv_nmos  w=16u  l=16u
XM4  o    m      vss  vss   sg13_lv_nmos  w=16u  l=16u

* output stage
* The sink works against a 140 uA PMOS source. With the bank it carries the
* same current at every code, so the OTA output sits near one voltage, which
* must be the mirror's diode voltage: the OTA's gain is 100 to 130, so every
* mV between them is about 0.01 mV of line offset. Eighteen 8u/8u units put
* the sink's gate within 10 mV of the mirror's at every corner with 1.08 mS
* at ff, 85 C; units of the mirror's own size load o too heavily.
XMN  dump o      vss  vss   sg13_lv_nmos  w=8u   l=8u    m=18
XMP  dump pb     vdd  vdd   sg13_lv_pmos  w=4u   l=2u    m=14

* compensation
* The bank leaves only a small residual step, so the loop crosses over near
* 1.8 MHz.
XCC  o    cz     cap_cmim   w=110u l=110u
XRZ  cz   dump   vss  rppd  w=1u   l=14u

*------------------------------------------------------------------------------
* feed-forward bank
*------------------------------------------------------------------------------
* Each bit's PMOS source feeds the dump line while its leg is there, so the
* line's net demand from ladder and bank is the termination LSB at every
* code. Bits 1 to 7 are split in halves: half a is on the line while swb is
* high and half b while sw is low, so through the make-before-break overlap
* the bank gives half the bit, as the leg does. The inverses are the
* drivers' matched complements (swn, swbn), whose edges keep the switches'
* timing. A half that is off the line goes to the spill diode and is never
* opened. Bit 0 is not split, since its overlap error is a fraction of a
* femtocoulomb.

* reference diode
* One unit carries 1 LSB. 33 units for the 5 uA reference take out the
* bank's higher drain voltage (0.7 to 1 V against 0.45 V on the diode).
XPR  iref iref   vdd  vdd   sg13_lv_pmos  w=1u   l=2u    m=33

* spill
XSD  spill spill vss  vss   sg13_lv_nmos  w=10u  l=1u

* bit 7
XPA7  xa7   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=64
XDA7  xa7   swb7  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEA7  xa7   swbn7 spill vss  sg13_lv_nmos  w=1u    l=0.5u
XPB7  xb7   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=64
XDB7  xb7   swn7  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEB7  xb7   sw7   spill vss  sg13_lv_nmos  w=1u    l=0.5u

* bit 6
XPA6  xa6   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=32
XDA6  xa6   swb6  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEA6  xa6   swbn6 spill vss  sg13_lv_nmos  w=1u    l=0.5u
XPB6  xb6   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=32
XDB6  xb6   swn6  dump vss   sg13_lv_nmos  w=1u    l=0.5u
XEB6  xb6   sw6   spill vss  sg13_lv_nmos  w=1u    l=0.5u

* bit 5
XPA5  xa5   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=16
XDA5  xa5   swb5  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA5  xa5   swbn5 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB5  xb5   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=16
XDB5  xb5   swn5  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB5  xb5   sw5   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 4
XPA4  xa4   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=8
XDA4  xa4   swb4  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA4  xa4   swbn4 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB4  xb4   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=8
XDB4  xb4   swn4  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB4  xb4   sw4   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 3
XPA3  xa3   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=4
XDA3  xa3   swb3  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA3  xa3   swbn3 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB3  xb3   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=4
XDB3  xb3   swn3  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB3  xb3   sw3   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 2
XPA2  xa2   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=2
XDA2  xa2   swb2  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA2  xa2   swbn2 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB2  xb2   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=2
XDB2  xb2   swn2  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB2  xb2   sw2   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 1
XPA1  xa1   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=1
XDA1  xa1   swb1  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA1  xa1   swbn1 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u
XPB1  xb1   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=1
XDB1  xb1   swn1  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEB1  xb1   sw1   spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

* bit 0
XPA0  xa0   iref    vdd  vdd   sg13_lv_pmos  w=1u    l=2u    m=1
XDA0  xa0   swb0  dump vss   sg13_lv_nmos  w=0.5u  l=0.5u
XEA0  xa0   swbn0 spill vss  sg13_lv_nmos  w=0.5u  l=0.5u

.ends ir_dump
