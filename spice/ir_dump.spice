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
*
* Two paths drive the dump line. A five-transistor OTA and a sink made of its
* own mirror's unit set the line's DC potential. A small fast pair reaches a
* sink and a source on the line only through capacitors, so it carries the
* loop above a few hundred kHz and its offset never reaches the line. The
* line's own capacitance is the loop's dominant pole.

*------------------------------------------------------------------------------
* precise path
*------------------------------------------------------------------------------

* OTA tail, 40 uA
XMT   tail  pb     vdd   vdd   sg13_lv_pmos  w=4u    l=2u    m=4

* input pair
* 8000 um2 a side for offset, with the n-well on the common source. 5 kOhm
* ahead of each gate keeps a code change's kick off the pair's gate
* capacitance, whose slow tail node otherwise fed it back into sum. More
* resistance notched the loop gain where the two paths hand over, near
* 150 kHz. W/L of 2.5 keeps the pair's drains out of triode at ff_hot. The
* units are few and wide because the kit draws one width and length error
* for all copies of an instance.
XRI1  dsense gd    vss   rppd  w=0.5u  l=10u
XRI2  sum   gs     vss   rppd  w=0.5u  l=10u
XM1   m     gd     tail  tail  sg13_lv_pmos  w=20u   l=8u    m=50
XM2   o     gs     tail  tail  sg13_lv_pmos  w=20u   l=8u    m=50

* mirror load
* Long for offset; its pole sits in the precise path alone.
XM3   m     m      vss   vss   sg13_lv_nmos  w=48u   l=48u
XM4   o     m      vss   vss   sg13_lv_nmos  w=48u   l=48u

* sink and source
* The sink is two mirror units at the mirror's current, so the OTA output
* sits at the diode voltage. The OTA's gain is only about 90 at ff_hot, so
* every mV between the two is 0.01 mV on the line. Units of another length
* do not track it. The sink's gate is the precise path's integrating
* capacitance.
XMN   dump  o      vss   vss   sg13_lv_nmos  w=48u   l=48u   m=2
XMP   dump  pb     vdd   vdd   sg13_lv_pmos  w=4u    l=2u    m=4

* bleed, about 1.5 uA
* The source runs at a higher drain voltage than the OTA tail and outruns
* two mirror units by about 4 %. The bleed takes that excess, which would
* hold the OTA output 7 mV above the diode.
XMB   dump  nb     vss   vss   sg13_lv_nmos  w=1u    l=6u

*------------------------------------------------------------------------------
* fast path
*------------------------------------------------------------------------------

* pair, 10 uA a side
XMA   ta    pb     vdd   vdd   sg13_lv_pmos  w=4u    l=2u    m=2
XA1   xd    dsense ta    ta    sg13_lv_pmos  w=20u   l=0.5u
XA2   x     sum    ta    ta    sg13_lv_pmos  w=20u   l=0.5u
XRL1  xd    vss    vss   rppd  w=0.5u  l=70u
XRL2  x     vss    vss   rppd  w=0.5u  l=70u

* coupling
* x rises with the dump line and drives the gates of a sink and a source on
* the line through capacitors. With 500 kOhm to each gate's bias the corners
* sit near 40 and 160 kHz. The source's capacitor is the smaller because its
* bias jumps to vdd in power-down, and a larger one would still be charging
* when the sleep current is read.
XCX   x     a      cap_cmim    w=73u   l=73u
XCY   x     b      cap_cmim    w=37u   l=37u
XRB   a     ab     vss   rppd  w=0.5u  l=960u
XRC   b     pb     vss   rppd  w=0.5u  l=960u

* sink and source, 30 uA each
* The sink copies three times a diode fed by two units of the source, so
* the pair carries equal currents and the precise sink keeps its own. The
* nMOS needs l=2u to hold the copy within 2 %.
XPG   ab    pb     vdd   vdd   sg13_lv_pmos  w=1u    l=1u    m=2
XDG   ab    ab     vss   vss   sg13_lv_nmos  w=2u    l=2u    m=2
XMF   dump  a      vss   vss   sg13_lv_nmos  w=2u    l=2u    m=6
XPF   dump  b      vdd   vdd   sg13_lv_pmos  w=1u    l=1u    m=6

* line capacitance
* Evens out the crossover between code 0, where the ladder hangs on the
* line, and code 255, where it does not.
XCD   dump  vss    cap_cmim    w=73u   l=73u

*------------------------------------------------------------------------------
* feed-forward bank
*------------------------------------------------------------------------------
* Each bit's PMOS source feeds the dump line while its leg is there, so the
* line's net demand from ladder and bank is the termination LSB at every
* code. Bits 1 to 7 are split in halves: half a is on the line while swb is
* high and half b while sw is low, so through the make-before-break overlap
* the bank gives half the bit, as the leg does. The inverses come from the
* drivers' own output-stage inputs (swn, swbn), since local inverters gave
* the dc solver a second chain to flip at every code. A half that is off the line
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
