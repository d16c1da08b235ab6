*------------------------------------------------------------------------------
* ir_core.spice   INTRA-RUNG DAC, transistor-level top
*------------------------------------------------------------------------------
.subckt ir_core c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd vss

* bias and taps
Xbias  ibias vref pd vtap35 vtap10 nb pb vg vdd vss  ir_bias

* V-I converter
Xvi    root sr sr vtap10 iref nb pb vdd vss  ir_vi

* switch drivers and ladder, on the gated gate rail
Xdrv   c7 c6 c5 c4 c3 c2 c1 c0
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+      swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+      swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 vg vss  ir_drivers
Xlad   sum dump root vg vss
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0  ir_ladder

* I-V converter and dump-line buffer
Xiv    sum sum vtap35 out nb pb vdd vss  ir_iv
Xdump  sum dump dump iref
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+      swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+      swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 nb pb vdd vss  ir_dump

* test bus
Xtbus  out tbus tben vdd vss  ir_tbus

* wire estimates
* The summing node runs from the ladder to both amplifiers, about 100 um.
Cw_sum  sum  vss  20f
Cw_out  out  vss  20f
.ends ir_core
