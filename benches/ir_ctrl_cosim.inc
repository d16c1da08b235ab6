*------------------------------------------------------------------------------
* ir_ctrl_cosim.inc   test controller RTL in Icarus through d_cosim
*------------------------------------------------------------------------------
.subckt ir_ctrl_cosim test tclk c7 c6 c5 c4 c3 c2 c1 c0
+ tben o7 o6 o5 o4 o3 o2 o1 o0 vdd vss

* input bridges
* The bridges are referred to ground, so vss must be the bench ground.
Ain  [test tclk c7 c6 c5 c4 c3 c2 c1 c0]
+    [test_d tclk_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]  ir_ctrl_in
.model ir_ctrl_in  adc_bridge  in_low={vdd/2}  in_high={vdd/2}
+ rise_delay=100p  fall_delay=100p

* RTL
* The image is built by iverilog -g2012 -o build/rtl/ir_ctrl.vvp rtl/ir_ctrl.sv.
Adut [test_d tclk_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+    [tben_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d]  ir_ctrl_rtl
.model ir_ctrl_rtl  d_cosim  simulation="ivlng"  sim_args=["$ROOT/build/rtl/ir_ctrl.vvp"]  delay=100p

* output bridges
Aout [tben_d o7_d o6_d o5_d o4_d o3_d o2_d o1_d o0_d]
+    [tben_a o7_a o6_a o5_a o4_a o3_a o2_a o1_a o0_a]  ir_ctrl_out
.model ir_ctrl_out  dac_bridge  out_low=0  out_high={vdd}  out_undef={vdd/2}
+ t_rise=100p  t_fall=100p

* output buffers
Xtben  tben  tben_a  vdd vss  sg13g2_buf_2
Xo7    o7    o7_a    vdd vss  sg13g2_buf_2
Xo6    o6    o6_a    vdd vss  sg13g2_buf_2
Xo5    o5    o5_a    vdd vss  sg13g2_buf_2
Xo4    o4    o4_a    vdd vss  sg13g2_buf_2
Xo3    o3    o3_a    vdd vss  sg13g2_buf_2
Xo2    o2    o2_a    vdd vss  sg13g2_buf_2
Xo1    o1    o1_a    vdd vss  sg13g2_buf_2
Xo0    o0    o0_a    vdd vss  sg13g2_buf_2

.ends ir_ctrl_cosim
