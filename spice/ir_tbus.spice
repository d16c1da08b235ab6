*------------------------------------------------------------------------------
* ir_tbus.spice   transmission gate from the output to the test bus
*------------------------------------------------------------------------------
.subckt ir_tbus out tbus tben vdd vss

* enable inverter
XI1  tenb tben vss vss  sg13_lv_nmos  w=0.5u  l=0.13u
XI2  tenb tben vdd vdd  sg13_lv_pmos  w=1u    l=0.13u

* transmission gate
* Under 700 Ohm across 0.35 to 0.85 V at every corner. When open, its
* junctions still leak about 50 nA into the bus at ff and 85 C, which holds
* an idle 1 MOhm load near 45 mV.
XTN  tg   tben out vss  sg13_lv_nmos  w=20u  l=0.2u
XTP  tg   tenb out vdd  sg13_lv_pmos  w=40u  l=0.2u

* isolation resistor
* 2 kOhm parts the bus's 10 pF from out above 8 MHz, where the I-V loop
* crosses over. The tester reads the bus against its own code-0 and code-255
* levels, so the 0.2 % divider with the 1 MOhm load drops out.
XRT  tg   tbus vss  rppd  w=1u  l=7.6u

.ends ir_tbus
