*------------------------------------------------------------------------------
* ir_dump.spice   dump-line buffer and feed-forward bank
*------------------------------------------------------------------------------
.subckt ir_dump sum dsense dump iref
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 nb pb vdd vss
* dsense is the buffer's sense input, tied to dump at the top level; the loop
* bench opens the loop there. iref is the bank reference, an eighth of the
* V-I converter's current, drawn out of the diode here.

* The sink is driven by a small fast amplifier that compares the two lines
* directly. The precise OTA does not drive the line; its output only steers
* the fast amplifier's balance through a second input pair, so at DC the line
* offset is the precise OTA's own and the fast amplifier's offset is divided
* by the precise OTA's gain.

*------------------------------------------------------------------------------
* precise OTA
*------------------------------------------------------------------------------
* tail, 10 uA
XMT   tail  pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u

* input pair
* 8000 um2 a side for offset. Each gate sits behind 20 kOhm, so the pair's
* gate capacitance hangs on neither line at the I-V and fast loops'
* frequencies; without them the I-V loop kept 52 degrees at ff_hot. The
* sense input is on the output side, so the dump loop never passes through
* the mirror's pole, and sum reaches the line through the fast amplifier.
XRI1  sum    gs    vss   rppd  w=0.5u  l=38u
XRI2  dsense gd    vss   rppd  w=0.5u  l=38u
XM1   m     gs     tail  tail  sg13_lv_pmos  w=10u  l=4u   m=200
XM2   o     gd     tail  tail  sg13_lv_pmos  w=10u  l=4u   m=200

* mirror load
* Long for offset; its pole is outside every fast path.
XM3   m     m      vss   vss   sg13_lv_nmos  w=48u  l=96u  ng=6
XM4   o     m      vss   vss   sg13_lv_nmos  w=48u  l=96u  ng=6

* trim integrator
* Sets where the trim path hands over to the fast loop, about 1 MHz.
XCO   o     vss    cap_cmim  w=116u l=116u

* leakage dummy
* The mirror's gates take their tunnelling current from m, which at ff_hot
* left 0.09 mV of line offset. This gate on o draws a matching current; its
* area, 0.7 of one mirror device's, was set from runs at ff_hot.
XMD   vss   o      vss   vss   sg13_lv_nmos  w=57u  l=57u  ng=6

* quiet copy of the mirror node
* The trim pair compares o with m, so the OTA output rests on its diode
* voltage. The filter keeps m's own swing during a kick out of the fast loop.
XRM   m     mq     vss   rppd  w=1u   l=192u
XCM   mq    vss    cap_cmim  w=80u  l=80u

*------------------------------------------------------------------------------
* fast amplifier and sink
*------------------------------------------------------------------------------
* tails, 20 uA each
XMTA  ta    pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=2
XMTB  tb    pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=2

* line pair
XMA1  df    dsense ta    ta    sg13_lv_pmos  w=10u  l=2u
XMA2  y     sum    ta    ta    sg13_lv_pmos  w=10u  l=2u

* trim pair
XMB1  df    mq     tb    tb    sg13_lv_pmos  w=10u  l=2u   m=4
XMB2  y     o      tb    tb    sg13_lv_pmos  w=10u  l=2u   m=4

* mirror load
* Same unit and density as the sink, so y rests near df at every corner.
XMF1  df    df     vss   vss   sg13_lv_nmos  w=20u  l=1u   ng=2
XMF2  y     df     vss   vss   sg13_lv_nmos  w=20u  l=1u   ng=2

* sink and source, 80 uA
* The sink's current is set by the fast loop's second pole, not by the
* mirror: 60 uA left 46 degrees at code 0 at ff_hot.
XMN   dump  y      vss   vss   sg13_lv_nmos  w=80u  l=1u   ng=8
XMP   dump  pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=8

* compensation
XCF   y     cf     cap_cmim  w=27u  l=27u
XRF   cf    dump   vss   rppd  w=1u   l=18u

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
* opened. Bit 0 is not split, since
* its overlap error is a fraction of a femtocoulomb.

* reference diode
* One unit carries 1 LSB. 33 units instead of 32 for the 5 uA reference
* take out the bank's higher drain voltage (0.7 to 1 V against about 0.45 V
* on the diode); the bank then meets full scale within 2 % at every corner.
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
