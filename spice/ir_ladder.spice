*------------------------------------------------------------------------------
* ir_ladder.spice   MOSFET-only R-2R ladder with steering switches
*------------------------------------------------------------------------------
* Every unit is the same triode device, sg13_lv_nmos w=7u l=5u (35 um2).
* W/L of 1.4 keeps the drop from the lines to the root near 0.11 V at tt and
* within 0.2 V at ss and 85 C with the bcs rppd current of 44.9 uA. The area
* puts sigma(Vt) at 0.66 mV and sigma(beta) at 0.085 %, 0.16 % of a unit.
* Each unit is its own instance so that each draws its own mismatch.
.subckt ir_ladder out dump root vdd vss
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0

* series units, root down to n0
XS7  root vdd n6 vss  sg13_lv_nmos  w=7u  l=5u
XS6  n6 vdd n5 vss  sg13_lv_nmos  w=7u  l=5u
XS5  n5 vdd n4 vss  sg13_lv_nmos  w=7u  l=5u
XS4  n4 vdd n3 vss  sg13_lv_nmos  w=7u  l=5u
XS3  n3 vdd n2 vss  sg13_lv_nmos  w=7u  l=5u
XS2  n2 vdd n1 vss  sg13_lv_nmos  w=7u  l=5u
XS1  n1 vdd n0 vss  sg13_lv_nmos  w=7u  l=5u

* rungs
XR7  j7 vdd root vss  sg13_lv_nmos  w=7u  l=5u
XR6  j6 vdd n6 vss  sg13_lv_nmos  w=7u  l=5u
XR5  j5 vdd n5 vss  sg13_lv_nmos  w=7u  l=5u
XR4  j4 vdd n4 vss  sg13_lv_nmos  w=7u  l=5u
XR3  j3 vdd n3 vss  sg13_lv_nmos  w=7u  l=5u
XR2  j2 vdd n2 vss  sg13_lv_nmos  w=7u  l=5u
XR1  j1 vdd n1 vss  sg13_lv_nmos  w=7u  l=5u
XR0  j0 vdd n0 vss  sg13_lv_nmos  w=7u  l=5u

* switches to the output line
XA7  out sw7 j7 vss  sg13_lv_nmos  w=7u  l=5u
XA6  out sw6 j6 vss  sg13_lv_nmos  w=7u  l=5u
XA5  out sw5 j5 vss  sg13_lv_nmos  w=7u  l=5u
XA4  out sw4 j4 vss  sg13_lv_nmos  w=7u  l=5u
XA3  out sw3 j3 vss  sg13_lv_nmos  w=7u  l=5u
XA2  out sw2 j2 vss  sg13_lv_nmos  w=7u  l=5u
XA1  out sw1 j1 vss  sg13_lv_nmos  w=7u  l=5u
XA0  out sw0 j0 vss  sg13_lv_nmos  w=7u  l=5u

* switches to the dump line
XB7  dump swb7 j7 vss  sg13_lv_nmos  w=7u  l=5u
XB6  dump swb6 j6 vss  sg13_lv_nmos  w=7u  l=5u
XB5  dump swb5 j5 vss  sg13_lv_nmos  w=7u  l=5u
XB4  dump swb4 j4 vss  sg13_lv_nmos  w=7u  l=5u
XB3  dump swb3 j3 vss  sg13_lv_nmos  w=7u  l=5u
XB2  dump swb2 j2 vss  sg13_lv_nmos  w=7u  l=5u
XB1  dump swb1 j1 vss  sg13_lv_nmos  w=7u  l=5u
XB0  dump swb0 j0 vss  sg13_lv_nmos  w=7u  l=5u

* termination, 2R to the dump line
XT1  t0 vdd n0 vss    sg13_lv_nmos  w=7u  l=5u
XT0  dump vdd t0 vss  sg13_lv_nmos  w=7u  l=5u

* charge dummies
* A switch that turns off leaves half its channel charge on its line, and one
* that turns on takes it from there. A half-width device with its ends shorted
* to the line, gated by the partner switch's signal, returns that charge on the
* same edge, so neither line is kicked by the code change. They carry no
* current and take no part in the division.
XDA7 out swb7 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA6 out swb6 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA5 out swb5 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA4 out swb4 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA3 out swb3 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA2 out swb2 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA1 out swb1 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDA0 out swb0 out vss  sg13_lv_nmos  w=3.5u  l=5u
XDB7 dump sw7 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB6 dump sw6 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB5 dump sw5 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB4 dump sw4 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB3 dump sw3 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB2 dump sw2 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB1 dump sw1 dump vss  sg13_lv_nmos  w=3.5u  l=5u
XDB0 dump sw0 dump vss  sg13_lv_nmos  w=3.5u  l=5u

* leakage cancellation
* Every conducting unit tunnels gate current from vg into the ladder, and
* each bit routed to the output line loses a nearly fixed share of it. Two
* units with their ends tied form the replica, whose gate current sets the
* diode, and each leg's copy draws that bit's measured loss from the line that
* the leg itself is on, so it keeps its bias through every code change.
XL1  rep vdd rep vss  sg13_lv_nmos  w=7u  l=5u
XL2  rep vdd rep vss  sg13_lv_nmos  w=7u  l=5u

* replica held on the dump line
* Gate current changes e-fold in 0.18 V of oxide voltage. XLP and XLQ carry
* equal currents at one gate voltage, so rep sits on the dump line, near the
* ladder's channels; a lone pMOS set it at its own Vsg, 0.18 to 0.29 V.
XLP  rd  pg  rep   dump  sg13_lv_pmos  w=2u    l=1u
XLQ  pg  pg  dump  dump  sg13_lv_pmos  w=2u    l=1u
XLM  pg  rd  vss   vss   sg13_lv_nmos  w=0.4u  l=8u

* rep clamp
* At release the replica's channel pulls rep up towards vg. The clamp hands
* that charge to the dump line rather than to rd, and is idle once rep sits
* on the dump line.
XLC  rep rep dump  vss   sg13_lv_nmos  w=1u    l=1u

* diode and copies
* The narrow diode keeps rd above three thermal voltages at 11 nA (ff,
* 1.08 V, 85 C); a 2u diode sat at 0.05 V there, and its copies ran 24 %
* higher than at 1.32 V.
XLD  rd  rd  vss vss  sg13_lv_nmos  w=0.4u  l=8u

* copies, in the ratio of each bit's loss to the replica current
XK7  k7 rd  vss vss  sg13_lv_nmos  w=0.30u  l=8u
XK6  k6 rd  vss vss  sg13_lv_nmos  w=0.45u  l=8u
XK5  k5 rd  vss vss  sg13_lv_nmos  w=0.52u  l=8u
XK4  k4 rd  vss vss  sg13_lv_nmos  w=0.535u l=8u
XK3  k3 rd  vss vss  sg13_lv_nmos  w=0.53u  l=8u
XK2  k2 rd  vss vss  sg13_lv_nmos  w=0.505u l=8u
XK1  k1 rd  vss vss  sg13_lv_nmos  w=0.46u  l=8u
XK0  k0 rd  vss vss  sg13_lv_nmos  w=0.37u  l=8u

* copy steering, gated as the leg's own switches
XKA7 out sw7 k7 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA6 out sw6 k6 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA5 out sw5 k5 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA4 out sw4 k4 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA3 out sw3 k3 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA2 out sw2 k2 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA1 out sw1 k1 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKA0 out sw0 k0 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB7 dump swb7 k7 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB6 dump swb6 k6 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB5 dump swb5 k5 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB4 dump swb4 k4 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB3 dump swb3 k3 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB2 dump swb2 k2 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB1 dump swb1 k1 vss  sg13_lv_nmos  w=0.5u  l=0.5u
XKB0 dump swb0 k0 vss  sg13_lv_nmos  w=0.5u  l=0.5u

.ends ir_ladder
