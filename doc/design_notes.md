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

## 3. Dump buffer in the plan's form: slow and offset

The first dump buffer followed the plan: a five-transistor OTA driving an nMOS device whose current a
PMOS mirror copies onto the dump line. The output path does not invert, so no Miller capacitor fits,
and the loop has two integrating nodes (OTA output and dump line). A zero at the OTA output made it
stable with about 50 degrees, but at tt the lines sat 0.84 mV apart at code 255 (1.4 mV at ff and
85 C), and after a full-scale step they were still 113 mV apart at 150 ns. The 5T OTA's gain tops out
near 42 dB, because the nMOS loads have an Early voltage of about 8 V. The buffer was rebuilt with the
OTA driving an nMOS sink on the dump line against a fixed PMOS source, an inverting stage that takes a
Miller capacitor.

## 4. Dump buffer sink sized apart from its mirror

The first sink was a short device (w=10u l=2u, three copies). It needed only 0.34 V of gate, so the
OTA output sat 0.16 V under its mirror's diode and the lines were 1.2 mV apart at every code. A
larger, longer version moved the balance the other way and left 4.8 mV. The sink is now made of the
mirror's own unit (w=8u l=8u), thirteen of them, so the OTA output sits at the diode voltage near the
sink's working current. The remaining offset follows the sink's gate swing over the codes.

## 5. Switch charge kicked the dump line by 190 mV

With the loop stable, a full-scale step still moved the dump line between 0.16 V and 0.55 V, far
more than the 45 uA change in dump current explains. Each of the eight switches that turns off
leaves half its channel charge (about 0.13 pC) on its line. Half-width charge dummies on both lines,
gated by the partner switch's signal, return that charge on the same edge; the swing fell to about
130 mV, and a stronger output stage (180 uA) brought the whole-circuit error at tt to 1.2 LSB.

## 6. Sleep current of 3.7 uA at ff and 85 C

Power-down cut every bias line, but the ladder's rung and series gates stayed at vdd and the drivers
held eight switch gates there: about 1200 um2 of thin oxide, whose tunnelling current was 4 uA at ff
and 85 C. The drivers and the ladder's gate line now run from a rail (vg) that is vdd while active and
is cut and grounded in power-down. Sleep current fell to 0.2 uA there.

## 7. I-V loop margin of 41 degrees with the test bus closed

At ff and 85 C the 10 pF bus load, seen through the transmission gate's 200 Ohm, put a pole near the
I-V loop's crossover. A 2 kOhm rppd in series with the gate parts the bus from out above 8 MHz; the
margin rose to 65 degrees. The bus is read against its own end levels, so the divider with the
1 MOhm load does not matter.

## 8. Test bus above 40 mV while closed off

At ff and 85 C the off transmission gate's junctions leak about 50 nA into the 1 MOhm bus load, so the
bus sat near 45 mV with test low. The tx bench's check that the bus is off was set at 100 mV, well
below the 0.35 V that a closed gate would show.

## 9. DC sweep stalled at the slow corners

Every code flips a chain of driver gates, and Newton could not cross it in one step, so each point
fell back to gmin stepping; the sweep took over 15 minutes at ff and 85 C. The dc bench now places
1 GOhm shunts on every node (0.35 nA at the lines, 0.2 % of an LSB), which let each fallback finish
quickly. With 100 GOhm, one mismatch sample still failed its operating point.

## 10. Ladder DNL of 2.2 LSB at ff and 85 C (open)

At ff_hot the dc bench gives 2.4 LSB of DNL at the major carries (127 to 128, 191 to 192, 63 to 64),
and the same run with an ideal stand-in holding the dump line within 4 uV still gives 2.2 LSB, so the
error is in the ladder itself, not in the dump buffer. The likeliest cause is gate tunnelling current:
the same thin-oxide area draws 4 uA from vdd at that corner (note 6), about 70 nA for each unit, or
0.4 LSB, entering the ladder's nodes and splitting by code. The cause has not been separated by a run
yet, and it is not mended.

## 11. Dump compensation: margin against the whole-circuit error

At ff and 85 C the dump loop has 48.5 degrees with a 12 pF Miller capacitor (cmim 90 um square) and
2.6 kOhm in series. Every change that raised that margin made the whole-circuit error at tt worse,
read 10 ns before each code edge in the tx bench: 15 pF gave 65 degrees at the cost of 3.3 LSB,
3.1 kOhm gave 51 degrees and 1.8 LSB, 3.6 kOhm 54 degrees and 2.4 LSB, against 1.2 LSB for the
chosen values. The chosen values keep convert_typical; the margin at ff_hot stays open.
