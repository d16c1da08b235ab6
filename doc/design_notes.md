# INTRA-RUNG design notes

Each design failure met while building the DAC is kept here with its cause and fix, newest last.

## 1. V-I converter output rail-stuck at first power-up

The first V-I converter settled with its feedback device's gate at the rail and the source node at 0.17 V.
The input pair was wired with the sense input on the branch that feeds the mirror diode, so the loop had
positive feedback. The inputs were exchanged: the 0.1 V tap now drives the diode side and the source node
the output side.

## 2. V-I converter offset of up to 9 mV

With a simple PMOS mirror load and a feedback device of W/L 133, the source node sat 4 mV above the tap at
tt and 9 mV at ff and 85 C, a full-scale error of up to 9 %. The feedback device's gate fell to 0.30 V at
ff and 85 C, which left the output-side nMOS cascode with 44 mV across it, in triode. The mirror load was
cascoded in the wide-swing form, the feedback device was cut to W/L 32 so that
its gate stays above 0.37 V, and the cascode bias diode was sized (w=1u l=1.5u) for the least offset over
the corners: 1.9 mV at ff and 85 C, 1.3 mV at ss and 85 C and under 0.5 mV elsewhere (block bench at the
five corners' process, supply and temperature). The rest is systematic and moves full scale by up to 2 %.
