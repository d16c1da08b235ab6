ir_dump line offset, the cell alone
*------------------------------------------------------------------------------
* dump_offset.sp   dump-line buffer offset at code 0
*------------------------------------------------------------------------------
* supplies, references and solver
.include $ROOT/benches/front.inc
Vpd   pd   0  0
Xbias ibias vref pd vtap35 vtap10 pb vg vdd 0  ir_bias

* output line and bank reference
* The I-V converter holds sum at the 0.35 V tap; the V-I converter's follower
* draws 5 uA out of the bank's diode.
Vsum  sum  vtap35  0
Iref  iref 0  5u

* ladder load
* At code 0 every leg is on the dump line, which sinks the full 40 uA; the
* bank feeds all but the termination's LSB of it.
Ild   dump 0  40u

* code
Vhi   hi   0  {vdd}
Vlo   lo   0  0
Xdump sum dump dump iref
+     lo lo lo lo lo lo lo lo
+     hi hi hi hi hi hi hi hi
+     hi hi hi hi hi hi hi hi
+     lo lo lo lo lo lo lo lo ibias pb vdd 0  ir_dump

.control
set num_threads=1
op
let offset_mv = (v(dump) - v(sum)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
