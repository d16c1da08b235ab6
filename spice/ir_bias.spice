*------------------------------------------------------------------------------
* ir_bias.spice   bias lines, reference taps and power-down gating
*------------------------------------------------------------------------------
* Every nMOS mirror in the core copies the input diode on the ibias pin
* (w=2u l=2u at 10 uA). pb is the gate line of a PMOS diode (w=4u l=2u)
* carrying one 10 uA copy. In power-down both lines go to their rail, which
* turns every mirror in the core off, and the divider is cut at its foot.
.subckt ir_bias ibias vref pd vtap35 vtap10 pb vg vdd vss

* power-down buffers
XPI1  pdb pd  vdd vdd  sg13_lv_pmos  w=1u    l=0.13u
XNI1  pdb pd  vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XPI2  pdi pdb vdd vdd  sg13_lv_pmos  w=1u    l=0.13u
XNI2  pdi pdb vss vss  sg13_lv_nmos  w=0.5u  l=0.13u

* input diode
XMIN  ibias ibias vss vss  sg13_lv_nmos  w=2u  l=2u
* The pin is pulled to vss in power-down. The bench's source is off then,
* so this switch carries no more than leakage.
XMPD  ibias pdi vss vss  sg13_lv_nmos  w=1u  l=0.5u

* PMOS line
XMN1  pb  ibias vss vss  sg13_lv_nmos  w=2u  l=2u
XMP1  pb  pb  vdd vdd  sg13_lv_pmos  w=4u  l=2u
XMPU  pb  pdb vdd vdd  sg13_lv_pmos  w=1u  l=0.5u

* reference divider, twelve equal rppd segments
* 7/12 and 2/12 of vref give 0.35 V and 0.1 V. The string draws 5 uA, which
* drops 5 mV across the bench's 1 kOhm source (0.8 % gain, zero at 0.347 V).
XRD11 vref  d11   vss  rppd  w=1u  l=38u
XRD10 d11   d10   vss  rppd  w=1u  l=38u
XRD9  d10   d9    vss  rppd  w=1u  l=38u
XRD8  d9    d8    vss  rppd  w=1u  l=38u
XRD7  d8    vtap35 vss rppd  w=1u  l=38u
XRD6  vtap35 d6   vss  rppd  w=1u  l=38u
XRD5  d6    d5    vss  rppd  w=1u  l=38u
XRD4  d5    d4    vss  rppd  w=1u  l=38u
XRD3  d4    d3    vss  rppd  w=1u  l=38u
XRD2  d3    vtap10 vss rppd  w=1u  l=38u
XRD1  vtap10 d1   vss  rppd  w=1u  l=38u
XRD0  d1    foot  vss  rppd  w=1u  l=38u
* foot switch, about 50 Ohm, so its share of the 0.1 V tap stays under 0.3 %
XMFT  foot  pdb vss vss  sg13_lv_nmos  w=10u  l=0.13u

* gated gate rail
* The ladder's gates and its drivers run from vg, which is vdd while active,
* so every conducting unit still sees one gate voltage. In power-down vg is
* cut and grounded: 1200 um2 of thin gate oxide at vdd would otherwise leak
* 4 uA at ff and 85 C. L of 0.3 um keeps the header's own leakage small.
* 400 um of header keeps the rail within a few tens of millivolts of vdd
* while the drivers switch; at 100 um (about 150 Ohm at ss and 1.08 V) a
* driver's crossover current moved the rail under every other driver and
* the ladder's gates, and the dc solver failed on half of the code steps.
XMH   vg   pdi  vdd  vdd  sg13_lv_pmos  w=10u  l=0.3u  m=40
XMG   vg   pdi  vss  vss  sg13_lv_nmos  w=1u   l=0.13u

* tap decoupling
XC35  vtap35 vss  cap_cmim  w=18u  l=18u
XC10  vtap10 vss  cap_cmim  w=18u  l=18u
.ends ir_bias
