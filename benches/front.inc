*------------------------------------------------------------------------------
* front.inc   bench supplies, references and solver options
*------------------------------------------------------------------------------
* supplies and references
* vref comes through 1 kOhm and ibias as a Norton source with 20 MOhm and 1 pF,
* which leaves 9.98 uA of the 10 uA in the pin.
Vdd   vdd  0  {vdd}
Vref  vrs  0  0.6
Rref  vrs  vref  1k
Ib    0    ibias  10u
Rib   ibias 0  20meg
Cib   ibias 0  1p

* solver
* KLU solves the extracted ladder's sparse matrix about three times faster
* than the default solver, with the same figures. The ladder's replica and
* diode nodes carry only nanoamperes, and KLU found them singular in one run
* in ten without the 1 TOhm shunts (under 0.4 pA a node).
.option klu rshunt=1e12
