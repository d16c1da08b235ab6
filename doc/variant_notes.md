# Dump buffer V1: single-stage fast amplifier and a long hold

## 1. Wake budget, written before the wake simulation

The precise path is slowest at ss_hot_rlow, where the mirror's diode rests highest (0.513 V) and its
transconductance is lowest (46 uS a device). The operating points of the cell alone give the
capacitances below (gate capacitance from the models at the operating point, cmim at 1.49 fF/um2).
The tail delivers 18.6 uA there.

| Term | Node and charge | Time at ss_hot_rlow |
|------|-----------------|---------------------|
| t_bias | bias and taps | 0.3 us |
| tail slew | two pair halves of 33 pF each plus about 3 pF of well, charged by 0.34 V of source-gate voltage, 25 pC | 1.35 us |
| mirror and trim slew | m and trim tied by the hold switch: two mirror gates of 36 pF, the leakage dummy's 36 pF and the 20 pF integrator, 129 pF from 0 V to 0.513 V, 66 pC | 3.6 us |
| mirror approach | 129 pF on two diodes of 46 uS, a 1.4 us time constant, from 50 mV to 1 mV so that the mirror's lag adds under 0.3 mV to the line at hand-over | 5.4 us |
| precise path up | sum of the above | 10.7 us |
| trim settling after the hold | the trim starts at zero, so the line starts from the fast path's own offset (e0 at most 0.71 mV by design) and the term ln(e0 / 0.71 mV) is zero; the hand-over itself is a first-order move with the trim loop's 2.3 us time constant (crossover near 70 kHz) | 0 us in the wake figure |

The wake figure is therefore the fast loop's own, about t_bias plus the V-I and I-V loops' 0.5 us
and the fast loop's few hundred nanoseconds, near 0.7 to 0.9 us, provided the fast path's offset is
inside 0.71 mV. The hold must outlast 10.7 us at ss_hot_rlow. The one-shot is sized for about
14 us at tt (0.25 uA from a 1u/20u pMOS on pb into 6.3 pF, tripping near half the supply), which
leaves about 20 % for its spread over the corners.
