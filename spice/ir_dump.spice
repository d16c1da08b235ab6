*------------------------------------------------------------------------------
* ir_dump.spice   dump-line buffer and feed-forward bank
*------------------------------------------------------------------------------
.subckt ir_dump sum dsense dump trim tsense iref
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 nb pb vg vdd vss
* dsense is the fast amplifier's line input and tsense its trim input; the
* top level ties them to dump and trim, and the loop bench opens them. iref is
* the bank reference, an eighth of the V-I converter's current.

*------------------------------------------------------------------------------
* fast amplifier
*------------------------------------------------------------------------------
* tails, 20 uA and 4 uA
XMTA  ta    pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=2
XMTB  tb    pb     vdd   vdd   sg13_lv_pmos  w=1.6u l=2u

* line pair
* 400 um2 a side in weak inversion, about 210 uS at tt. Its offset and the
* mirror's are all the line sees during the hold.
XMA1  da    dsense ta    ta    sg13_lv_pmos  w=40u  l=2u   m=5
XMA2  ya    sum    ta    ta    sg13_lv_pmos  w=40u  l=2u   m=5

* cascodes
XCA1  df    vss    da    da    sg13_lv_pmos  w=20u  l=0.5u
XCA2  y     vss    ya    ya    sg13_lv_pmos  w=20u  l=0.5u

* trim pair
* About a seventh of the line pair's transconductance.
XMB1  da    m      tb    tb    sg13_lv_pmos  w=16u  l=4u
XMB2  ya    tsense tb    tb    sg13_lv_pmos  w=16u  l=4u

* mirror load
* Four 16u/8u units a side, sized for offset alone, since the sink no longer
* shares their density. At 16u/12u the df node's pole-zero doublet took 11
* degrees from the dump loop.
XMF1  df    df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF2  df    df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF3  df    df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF4  df    df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF5  y     df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF6  y     df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF7  y     df     vss   vss   sg13_lv_nmos  w=16u  l=8u
XMF8  y     df     vss   vss   sg13_lv_nmos  w=16u  l=8u

*------------------------------------------------------------------------------
* current-mode stage and sink
*------------------------------------------------------------------------------
* unit on y and its cascode
* y rests on the mirror's diode voltage when this device carries a mirror
* unit's current. The sink's drain-induced gain and the turn-round's ratio
* leave it about 12 % short at tt, so it is 14u rather than 16u wide, which
* centres the fast path's systematic offset over the corners.
XMGC  g     ta     gx    vss   sg13_lv_nmos  w=8u   l=1u
XMG   gx    y      vss   vss   sg13_lv_nmos  w=14u  l=8u

* turn-round, 2.5 uA to 18 uA
* 1u/1u keeps its diode pole near 50 MHz, inside the Miller loop.
XMR1  g     g      vdd   vdd   sg13_lv_pmos  w=1u   l=1u   m=2
XMR2  k     g      vdd   vdd   sg13_lv_pmos  w=1u   l=1u   m=14

* power-down clamp
* In power-down the unit on y and its cascode leak about 50 nA at ff_hot,
* which the turn-round would copy seven times into the sink. The clamp
* shuts the turn-round off while vg is low.
XMRC  g     vg     vdd   vdd   sg13_lv_pmos  w=0.5u l=0.5u

* sink diode, sink and source, 18 uA and 80 uA on a 10u/1u unit
XMK   k     k      vss   vss   sg13_lv_nmos  w=20u  l=1u   ng=2
XMN   dump  k      vss   vss   sg13_lv_nmos  w=80u  l=1u   ng=8
XMP   dump  pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=8

* compensation
* 10 pF with 6.2 kOhm gives 66 degrees at ff_hot, code 0, near 3.3 MHz.
XCF   y     cf     cap_cmim  w=82u  l=82u
XRF   cf    dump   vss   rppd  w=1u   l=24u

* line capacitor
* The Miller capacitor closes a local loop from y through the turn-round and
* the sink back to y, which rang near 40 MHz and grew into a limit cycle
* after a code step with the line's own few pF. 20 pF on the line brings that
* loop's crossover near 16 MHz, well under the turn-round's pole. The loops
* bench opens only the outer loop and does not show it.
XCD   dump  vss    cap_cmim  w=116u l=116u

*------------------------------------------------------------------------------
* precise OTA
*------------------------------------------------------------------------------
* tail, 20 uA
* More current would shorten the wake, but at ff_hot the mirror's diode then
* rises to 0.56 V and leaves the pair in triode.
XMT   tail  pb     vdd   vdd   sg13_lv_pmos  w=4u   l=2u   m=2

* gate resistors
* 12 kOhm against the pair's 35 pF keeps its gates off both lines at the I-V
* and fast loops' crossovers and puts their pole near 0.3 MHz, about four
* times the trim loop's crossover.
XRI1  sx     gs    vss   rppd  w=0.5u  l=24u
XRI2  dsense gd    vss   rppd  w=0.5u  l=24u

* gate steering during the hold
* While the tail climbs after release it drags the pair's gates with it, and
* the 35 pF of each half then pulls up to 16 uA out of the line it sits on.
* Into sum that moved the output by 100 mV for a microsecond, so during the
* hold sum is cut off and both gates sit on the dump line, whose fast loop
* absorbs the charge. The switches are small because their channel charge
* reaches sum when the hold ends.
XSS   sum    h2    sx    vss   sg13_lv_nmos  w=0.5u  l=0.13u
XSG   gs     hold  dump  vss   sg13_lv_nmos  w=1u    l=0.13u

* input pair
* 8000 um2 a side. l=8u rather than 4u keeps 0.12 V across the pair at
* ff_hot, where the mirror's diode sits at 0.48 V.
XM1   m     gs     tail  tail  sg13_lv_pmos  w=5u   l=8u   m=200
XM2   trim  gd     tail  tail  sg13_lv_pmos  w=5u   l=8u   m=200

* mirror load
XM3   m     m      vss   vss   sg13_lv_nmos  w=48u  l=96u  ng=6
XM4   trim  m      vss   vss   sg13_lv_nmos  w=48u  l=96u  ng=6

* trim integrator
* With the leakage dummy it holds 57 pF, near the mirror node's 74 pF, so the
* mirror's doublet seen at o less m nearly cancels; the trim loop crosses over
* at 60 to 80 kHz.
XCO   trim  vss    cap_cmim  w=116u l=116u

* leakage dummy
* Matches the mirror's gate tunnelling on m, as in the built OTA.
XMD   vss   trim   vss   vss   sg13_lv_nmos  w=57u  l=57u  ng=6

*------------------------------------------------------------------------------
* trim hold
*------------------------------------------------------------------------------
* switch
* Closed in power-down and through the hold, so o starts at m and the line
* holds the fast path's own offset while the precise path wakes. It is wide
* because m and trim charge from the pair at different rates after release,
* and a 1u/0.5u switch let them part by 10 mV, 2 mV on the line.
XMS   trim  hold   m     vss   sg13_lv_nmos  w=8u   l=0.13u

* power-down inverse of vg
XPV   pdn   vg     vdd   vdd   sg13_lv_pmos  w=1u   l=0.13u
XNV   pdn   vg     vss   vss   sg13_lv_nmos  w=0.5u l=0.13u

* timing capacitor, its source and reset
* About 0.25 uA into 6.3 pF trips near half the supply 10 to 12 us after
* release, after the precise path has settled at its slowest corner.
XMH   th    pb     vdd   vdd   sg13_lv_pmos  w=1u   l=20u
XCH   th    vss    cap_cmim  w=65u   l=65u
XMR   th    pdn    vss   vss   sg13_lv_nmos  w=1u   l=0.5u

* switch gate
* The first inverter is long, to limit its crowbar current on the slow ramp.
XPH1  h1    th     vdd   vdd   sg13_lv_pmos  w=0.5u l=2u
XNH1  h1    th     vss   vss   sg13_lv_nmos  w=0.5u l=2u
XPH2  h2    h1     vdd   vdd   sg13_lv_pmos  w=1u   l=0.13u
XNH2  h2    h1     vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
XPH3  hold  h2     vdd   vdd   sg13_lv_pmos  w=1u   l=0.13u
XNH3  hold  h2     vss   vss   sg13_lv_nmos  w=0.5u l=0.13u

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
