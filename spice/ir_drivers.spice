*------------------------------------------------------------------------------
* ir_drivers.spice   make-before-break drivers for the ladder switches
*------------------------------------------------------------------------------
* sw = d or d delayed, swb = not (d and d delayed): the switch being turned on
* always rises before its partner falls, so no leg is ever left open. swn and
* swbn are matched complements of sw and swb for the dump buffer's bank.
.subckt ir_driver1 d sw swb swn swbn vdd vss

* input buffer
XA1  a     d    vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XA2  a     d    vdd vdd  sg13_lv_pmos  w=1u    l=0.13u
XB1  b     a    vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XB2  b     a    vdd vdd  sg13_lv_pmos  w=1u    l=0.13u

* delay pair
* Long channels give about 1 ns a stage, more than the skew of the two
* output stages, so the overlap survives every corner.
XC1  c     b    vss vss  sg13_lv_nmos  w=0.5u  l=1u
XC2  c     b    vdd vdd  sg13_lv_pmos  w=1u    l=1u
XE1  e     c    vss vss  sg13_lv_nmos  w=0.5u  l=1u
XE2  e     c    vdd vdd  sg13_lv_pmos  w=1u    l=1u

* sw side, nor(b, e)
XN1  ns    b    vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN2  ns    e    vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XN3  sm    b    vdd vdd  sg13_lv_pmos  w=2u    l=0.13u
XN4  ns    e    sm  vdd  sg13_lv_pmos  w=2u    l=0.13u

* swb side, nor(a, c)
XM1  nsb   a    vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XM2  nsb   c    vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XM3  tm    a    vdd vdd  sg13_lv_pmos  w=2u    l=0.13u
XM4  nsb   c    tm  vdd  sg13_lv_pmos  w=2u    l=0.13u

* true and complement split
* Each nor output feeds a transmission gate on the true path and an inverter
* of the same drive on the complement path, so sw and swn (swb and swbn)
* leave the split together and reach their output stages in step.
XT1  ts    vdd  ns  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XT2  ts    vss  ns  vdd  sg13_lv_pmos  w=1u    l=0.13u
XI1  cs    ns   vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XI2  cs    ns   vdd vdd  sg13_lv_pmos  w=1u    l=0.13u
XT3  tsb   vdd  nsb vss  sg13_lv_nmos  w=0.5u  l=0.13u
XT4  tsb   vss  nsb vdd  sg13_lv_pmos  w=1u    l=0.13u
XI3  csb   nsb  vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XI4  csb   nsb  vdd vdd  sg13_lv_pmos  w=1u    l=0.13u

* output stages
* Each drives a 35 um2 switch gate and its partner's half-width charge dummy
* (about 0.6 pF) rail to rail in about 1 ns.
XO1  sw    ts   vss vss  sg13_lv_nmos  w=1.5u  l=0.13u
XO2  sw    ts   vdd vdd  sg13_lv_pmos  w=3u    l=0.13u
XO3  swb   tsb  vss vss  sg13_lv_nmos  w=1.5u  l=0.13u
XO4  swb   tsb  vdd vdd  sg13_lv_pmos  w=3u    l=0.13u

* complement output stages
* Each is loaded by a gate of the switch and dummy's area. Its channel sits at
* vss, not at the line, so it inverts at a lower gate voltage; the stage is
* skewed toward its nMOS to hold the edges within 0.2 ns of the switches'
* at tt, ss_cold and ff_hot.
XO5  swn   cs   vss vss  sg13_lv_nmos  w=5u    l=0.13u
XO6  swn   cs   vdd vdd  sg13_lv_pmos  w=2.5u  l=0.13u
XO7  swbn  csb  vss vss  sg13_lv_nmos  w=5u    l=0.13u
XO8  swbn  csb  vdd vdd  sg13_lv_pmos  w=2.5u  l=0.13u
XL1  vss   swn  vss vss  sg13_lv_nmos  w=10.5u l=5u
XL2  vss   swbn vss vss  sg13_lv_nmos  w=10.5u l=5u

.ends ir_driver1

*------------------------------------------------------------------------------
* eight driver pairs
*------------------------------------------------------------------------------
.subckt ir_drivers d7 d6 d5 d4 d3 d2 d1 d0
+ sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+ swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+ swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 vdd vss
X7  d7 sw7 swb7 swn7 swbn7 vdd vss  ir_driver1
X6  d6 sw6 swb6 swn6 swbn6 vdd vss  ir_driver1
X5  d5 sw5 swb5 swn5 swbn5 vdd vss  ir_driver1
X4  d4 sw4 swb4 swn4 swbn4 vdd vss  ir_driver1
X3  d3 sw3 swb3 swn3 swbn3 vdd vss  ir_driver1
X2  d2 sw2 swb2 swn2 swbn2 vdd vss  ir_driver1
X1  d1 sw1 swb1 swn1 swbn1 vdd vss  ir_driver1
X0  d0 sw0 swb0 swn0 swbn0 vdd vss  ir_driver1
.ends ir_drivers
