# INTRA-RUNG output noise and datasheet plots

## 1. Output noise

The output noise is estimated with ngspice's small-signal .noise analysis on the whole core at a
static code (benches/noise.sp). ngspice has no periodic noise analysis, so the switches and their
drivers are held at one code, and noise that the 4 MS/s updates fold down into the band is not
included. The figures are therefore an estimate. The bench drives the pins as the transient
benches do (200 Ohm at every digital pin, vref through 1 kOhm, ibias from a 10 uA Norton source
with 1 MOhm and 1 pF) and loads out with 2 pF and tbus with 10 pF and 1 MOhm. It simulates the
extracted ladder with the transistor schematic of every other block, and the bench's own source
resistors are part of the figures.

The table below gives the output noise at tt (1.2 V, 27 C) from
`signoff sim signoff/outside_ci/datasheet.toml noise --corner tt` on commit aadd40c. The integral
runs from 1 kHz to 2 MHz, and one LSB is 1.953 mV.

| Code | Density at 100 kHz | Integral, 1 kHz to 2 MHz | Integral in LSB |
|------|--------------------|--------------------------|-----------------|
| 0    | 34 nV/sqrt(Hz)     | 46 uV rms                | 0.024 LSB       |
| 128  | 142 nV/sqrt(Hz)    | 167 uV rms               | 0.085 LSB       |
| 255  | 272 nV/sqrt(Hz)    | 317 uV rms               | 0.162 LSB       |

The noise grows with the code because the ladder passes the V-I converter's current noise to the
output in proportion to the code, with a gain of up to R_f / R_vi = 5 on the 0.1 V tap. At codes
128 and 255 most of the density at 100 kHz comes from the V-I converter's op-amp (its PMOS input
pair, folding sinks and mirror load) and from the two divider segments below the 0.1 V tap. At
code 0 the I-V converter's op-amp and the divider segments above the 0.35 V tap lead. These shares
come from ngspice's per-device noise summary at 100 kHz, run on the same netlist outside the
bench. Below about 100 kHz the density rises with the devices' 1/f noise, and above 2 MHz it
peaks near 7 MHz before it falls (section 2, noise figure).

The kit's rppd resistor is an r3_cmc device, and it makes noise in .noise. The bench checks one
38 um divider segment alone, carrying no current. It measures 9.83 kOhm and 12.77 nV/sqrt(Hz) at
100 kHz, which equals sqrt(4kTR) at 27 C to the printed digits (the bench's rppd_ratio is 1). In
the core the rppd devices show both thermal and 1/f noise. At code 128 a divider segment below the
0.1 V tap gives 31.6 nV/sqrt(Hz) of thermal and 0.9 nV/sqrt(Hz) of 1/f noise at the output at
100 kHz.

Noise was run at tt only, with no mismatch samples.

## 2. Plots

Each figure is drawn by scripts/plots.py in `make plots`, which runs the benches through
signoff/outside_ci/datasheet.toml (the sign-off corners by the same names, with no rows) and then
draws the PNGs. A caption line in every figure names its bench, corners and commit.

![Transfer, INL and DNL](transfer.png)

The transfer figure comes from the dc bench at tt, ss_cold and ff_hot on commit 7c809dd, and shows
INL at ss_cold (worst, -0.271 LSB) and DNL at ff_hot (worst, -0.185 LSB) beside tt.

![Full-scale step](step.png)

The step figure comes from the settle bench at tt on commit 7c809dd, where the step from code 0 to
255 enters the 0.5 LSB band for good 146 ns after the code edge (the step back to 0 takes 197 ns).

![Wake-up](wake.png)

The wake-up figure comes from the wake bench at tt on commit 7c809dd, where the output is within
0.5 LSB of midscale 0.63 us after pd is released.

![Output noise density](noise.png)

The noise figure comes from the noise bench at tt on commit 7c809dd, at codes 0, 128 and 255 from
100 Hz to 100 MHz.
