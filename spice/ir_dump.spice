*------------------------------------------------------------------------------
* ir_dump.spice   dump-line buffer and feed-forward bank
*------------------------------------------------------------------------------
.subckt ir_dump sum dsense dump o osense iref
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 nb pb vg vdd vss
* dsense and osense are the line pair's and the trim pair's sense inputs,
* tied to dump and o at the top level; the loop bench opens the loops there.
* iref is the bank reference, an eighth of the V-I converter's current,
* drawn out of the diode here.

*------------------------------------------------------------------------------
* fast amplifier
*------------------------------------------------------------------------------
* tails, 20 uA and 4 uA
XMTA  ta    pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=2
XMTB  tb    pb     vdd   vdd   sg13_lv_pmos  w=1.6u l=2u

* line pair
XMA1  da    dsense ta    ta    sg13_lv_pmos  w=40u  l=2u   m=5
XMA2  ya    sum    ta    ta    sg13_lv_pmos  w=40u  l=2u   m=5

* cascodes
XCA1  df    vss    da    da    sg13_lv_pmos  w=20u  l=0.5u
XCA2  y     vss    ya    ya    sg13_lv_pmos  w=20u  l=0.5u

* trim pair
* About a seventh of the line pair's transconductance, so a millivolt between
* o and m moves the line by 0.14 mV.
XMB1  da    m      tb    tb    sg13_lv_pmos  w=16u  l=4u
XMB2  ya    osense tb    tb    sg13_lv_pmos  w=16u  l=4u

* mirror load
* Four units a side for offset. Moderate inversion keeps y near 0.3 V, where
* the units still have output resistance at ff_hot.
XMF1  df    df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF2  df    df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF3  df    df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF4  df    df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF5  y     df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF6  y     df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF7  y     df     vss   vss   sg13_lv_nmos  w=16u  l=12u
XMF8  y     df     vss   vss   sg13_lv_nmos  w=16u  l=12u

*------------------------------------------------------------------------------
* current-mode stage and sink
*------------------------------------------------------------------------------
* y drives one mirror unit at a unit's current, so y rests on the mirror's
* diode voltage at every corner whatever the sink's gate needs. The cascode
* from the pair's tail keeps that unit's drain off vdd.
XMGC  g     ta     gx    vss   sg13_lv_nmos  w=8u   l=1u
XMG   gx    y      vss   vss   sg13_lv_nmos  w=16u  l=12u

* turn-round, 2.8 uA to 20 uA
XMR1  g     g      vdd   vdd   sg13_lv_pmos  w=1u   l=1u   m=2
XMR2  k     g      vdd   vdd   sg13_lv_pmos  w=1u   l=1u   m=14

* power-down clamp
* At ff_hot the unit on y and its cascode leak 50 nA in power-down, which
* the turn-round copied seven times into the sink diode. The clamp shuts
* the turn-round off while vg is low.
XMRC  g     vg     vdd   vdd   sg13_lv_pmos  w=0.5u l=0.5u

* sink diode and sink, 20 uA and 80 uA, of one 10u/1u unit
XMK   k     k      vss   vss   sg13_lv_nmos  w=20u  l=1u   ng=2
XMN   dump  k      vss   vss   sg13_lv_nmos  w=80u  l=1u   ng=8
XMP   dump  pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=8

* compensation
* The precise pair's gates load the dump line by about 20 pF, which sets the
* second pole, so the loop crosses over near 2 MHz.
XCF   y     cf     cap_cmim  w=100u l=100u
XRF   cf    dump   vss   rppd  w=1u   l=10u

*------------------------------------------------------------------------------
* precise OTA
*------------------------------------------------------------------------------
* tail, 20 uA
XMT   tail  pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=2

* input pair
* 8000 um2 a side for offset, gates straight on the lines. Units of 5u/8u
* raise the source-gate voltage so the pair keeps 0.11 V at ff_hot.
XM1   m     sum    tail  tail  sg13_lv_pmos  w=5u   l=8u   m=200
XM2   o     dsense tail  tail  sg13_lv_pmos  w=5u   l=8u   m=200

* mirror load
XM3   m     m      vss   vss   sg13_lv_nmos  w=48u  l=96u  ng=6
XM4   o     m      vss   vss   sg13_lv_nmos  w=48u  l=96u  ng=6

* trim integrator
XCO   o     vss    cap_cmim  w=116u l=116u

* leakage dummy
* The mirror's gates take their tunnelling current from m. This gate on o,
* 0.7 of one mirror device, draws a matching current at ff_hot.
XMD   vss   o      vss   vss   sg13_lv_nmos  w=57u  l=57u  ng=6

*------------------------------------------------------------------------------
* trim hold
*------------------------------------------------------------------------------
* The switch ties o to m in power-down and until the one-shot ends, so the
* trim pair sees no difference while the precise path wakes and the line
* holds the fast path's own offset.
XSH   o     hold   m     vss   sg13_lv_nmos  w=4u   l=0.5u

* reset from vg
XIRP  vgb   vg     vdd   vdd   sg13_lv_pmos  w=0.5u l=0.5u
XIRN  vgb   vg     vss   vss   sg13_lv_nmos  w=0.5u l=0.5u
XMRS  ht    vgb    vss   vss   sg13_lv_nmos  w=1u   l=0.5u

* timing ramp
* About 0.35 uA from pb into 5.4 pF. The first inverter trips near 0.45 V,
* about 7 us after release at tt, after the precise path is up.
XMHC  ht    pb     vdd   vdd   sg13_lv_pmos  w=1u   l=16u
XCH   ht    vss    cap_cmim  w=60u  l=60u

* switch gate
* The first inverter is long to limit its current on the slow ramp.
XIAP  ha    ht     vdd   vdd   sg13_lv_pmos  w=0.5u l=4u
XIAN  ha    ht     vss   vss   sg13_lv_nmos  w=0.5u l=4u
XIBP  hb    ha     vdd   vdd   sg13_lv_pmos  w=0.5u l=0.5u
XIBN  hb    ha     vss   vss   sg13_lv_nmos  w=0.5u l=0.5u
XICP  hold  hb     vdd   vdd   sg13_lv_pmos  w=0.5u l=0.5u
XICN  hold  hb     vss   vss   sg13_lv_nmos  w=0.5u l=0.5u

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
