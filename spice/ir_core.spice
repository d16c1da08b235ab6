*------------------------------------------------------------------------------
* ir_core.spice   INTRA-RUNG DAC, transistor-level top
*------------------------------------------------------------------------------
* ir_core_open is the DAC with each loop's sense input on a pin of its own
* (vif for the V-I loop, ivn for the I-V loop, dps for the dump loop), so the
* loops bench can open them; ir_core ties each to the node it senses.
.subckt ir_core_open c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus
+ sr vif sum ivn dump dps vdd vss

* bias and taps
* The ibias pin is the input diode's node, which every nMOS mirror copies.
Xbias  ibias vref pd vtap35 vtap10 pb vg vdd vss  ir_bias

* V-I converter
Xvi    root vif sr vtap10 iref ibias pb vdd vss  ir_vi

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
Xiv    ivn sum vtap35 out ibias pb vdd vss  ir_iv
Xdump  sum dps dump iref
+      sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0
+      swb7 swb6 swb5 swb4 swb3 swb2 swb1 swb0
+      swn7 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+      swbn7 swbn6 swbn5 swbn4 swbn3 swbn2 swbn1 swbn0 ibias pb vdd vss  ir_dump

* test bus
Xtbus  out tbus tben vdd vss  ir_tbus

*------------------------------------------------------------------------------
* wire estimates
*------------------------------------------------------------------------------
* About 0.2 fF a micron of minimum-width metal over substrate.

* lines and outputs, about 100 um each
* The dump line runs from the ladder to the dump buffer, as far as sum.
Cw_sum   sum   vss  20f
Cw_dump  dump  vss  20f
Cw_out   out   vss  20f

* bank reference, V-I converter to the bank, about 150 um
Cw_iref  iref  vss  30f

* gate rail, header to the drivers and the ladder's gates, about 300 um
Cw_vg    vg    vss  60f

* switch gates, drivers to the ladder and the bank, about 100 um each
Cw_sw7   sw7   vss  20f
Cw_sw6   sw6   vss  20f
Cw_sw5   sw5   vss  20f
Cw_sw4   sw4   vss  20f
Cw_sw3   sw3   vss  20f
Cw_sw2   sw2   vss  20f
Cw_sw1   sw1   vss  20f
Cw_sw0   sw0   vss  20f
Cw_swb7  swb7  vss  20f
Cw_swb6  swb6  vss  20f
Cw_swb5  swb5  vss  20f
Cw_swb4  swb4  vss  20f
Cw_swb3  swb3  vss  20f
Cw_swb2  swb2  vss  20f
Cw_swb1  swb1  vss  20f
Cw_swb0  swb0  vss  20f
Cw_swn7  swn7  vss  20f
Cw_swn6  swn6  vss  20f
Cw_swn5  swn5  vss  20f
Cw_swn4  swn4  vss  20f
Cw_swn3  swn3  vss  20f
Cw_swn2  swn2  vss  20f
Cw_swn1  swn1  vss  20f
Cw_swn0  swn0  vss  20f
Cw_swbn7 swbn7 vss  20f
Cw_swbn6 swbn6 vss  20f
Cw_swbn5 swbn5 vss  20f
Cw_swbn4 swbn4 vss  20f
Cw_swbn3 swbn3 vss  20f
Cw_swbn2 swbn2 vss  20f
Cw_swbn1 swbn1 vss  20f
Cw_swbn0 swbn0 vss  20f
.ends ir_core_open

*------------------------------------------------------------------------------
* closed loops
*------------------------------------------------------------------------------
.subckt ir_core c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus vdd vss
Xcore  c7 c6 c5 c4 c3 c2 c1 c0 pd tben ibias vref out tbus
+      sr sr sum sum dump dump vdd vss  ir_core_open
.ends ir_core
