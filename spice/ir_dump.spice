*------------------------------------------------------------------------------
* ir_dump.spice   dump-line buffer following the output line
*------------------------------------------------------------------------------
.subckt ir_dump sum dsense dump nb pb vdd vss
* dsense is the OTA's sense input, tied to dump at the top level; the loop
* bench opens the loop there.

* OTA tail, 20 uA
XMT  tail pb     vdd  vdd   sg13_lv_pmos  w=4u   l=2u    m=2

* input pair
* 2000 um2 per side for a pair offset near 0.07 mV sigma. The n-well is tied
* to the common source, so sum sees only part of the gate capacitance.
XM1  m    dsense tail tail  sg13_lv_pmos  w=10u  l=4u    m=50
XM2  o    sum    tail tail  sg13_lv_pmos  w=10u  l=4u    m=50

* mirror load
* 64 um2 each, at a quarter of the pair's gm: about 0.16 mV sigma at the
* input. Larger devices put the mirror pole below the loop's crossover.
XM3  m    m      vss  vss   sg13_lv_nmos  w=8u   l=8u
XM4  o    m      vss  vss   sg13_lv_nmos  w=8u   l=8u

* output stage
* The OTA drives an nMOS sink on the dump line against a fixed 180 uA PMOS
* source, so the stage inverts and takes a Miller capacitor. The sink is
* thirteen mirror units: near the 130 uA it carries at low codes the OTA
* output sits at the mirror's own diode voltage, which holds the systematic
* offset down. Its 135 to 180 uA also sets the gm that absorbs the ladder's
* 45 uA swing in dump current at each code change.
XMN  dump o      vss  vss   sg13_lv_nmos  w=8u   l=8u    m=13
XMP  dump pb     vdd  vdd   sg13_lv_pmos  w=4u   l=2u    m=18

* compensation
XCC  o    cz     cap_cmim   w=90u  l=90u
XRZ  cz   dump   vss  rppd  w=1u   l=10u
.ends ir_dump
