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

## 10. Ladder DNL of 2.2 LSB at ff and 85 C

At ff_hot the dc bench gave 2.4 LSB of DNL at the major carries (127 to 128, 191 to 192, 63 to 64),
and the same run with an ideal stand-in holding the dump line within 4 uV still gave 2.2 LSB, so the
error was in the ladder itself. The ladder bench (lines held at 0.35 V, 40 uA sunk from the root)
separated it: 2.34 LSB at ff_hot, 0.19 LSB at tt, with every single-bit code short by 0.31 LSB (bit 0)
to 0.47 LSB (bit 7) of its weight. The cause is gate tunnelling from vg into the conducting units.
It is mended by the cancellation of note 12.

## 11. Dump compensation: margin against the whole-circuit error

At ff and 85 C the dump loop has 48.5 degrees with a 12 pF Miller capacitor (cmim 90 um square) and
2.6 kOhm in series. Every change that raised that margin made the whole-circuit error at tt worse,
read 10 ns before each code edge in the tx bench: 15 pF gave 65 degrees at the cost of 3.3 LSB,
3.1 kOhm gave 51 degrees and 1.8 LSB, 3.6 kOhm 54 degrees and 2.4 LSB, against 1.2 LSB for the
chosen values. The chosen values keep convert_typical; the margin at ff_hot stays open.

## 12. Leakage replica at its own diode voltage

The first cancellation tied two units' ends to an nMOS diode (w=4u l=2u) and mirrored it into one
copy for each leg, steered by the leg's own gate signals. The diode held the replica node at 0.03 V
at ff_hot and 0.10 V at ff, -40 C and 1.32 V, far below the ladder's 0.35 V, so each replica unit
tunnelled about four times as much as a ladder unit and the diode left saturation. The ladder alone
went to 7.6 LSB of DNL at ff_hot (overcancelled), and copies trimmed for ff_hot left 0.59 LSB at the
least-drop corner, because the replica's error grew with temperature. A pMOS with its gate at vss
and its body on its source now holds the replica node near 0.3 V, and a long diode (w=2u l=8u)
keeps the mirror saturated. Each copy's width follows that bit's measured loss. The ladder alone
then gives 0.074 LSB at ff_hot, 0.007 LSB at tt and 0.196 LSB at ff, -40 C, 1.32 V, wcs rppd
(`signoff sim signoff/ladder.toml ladder --corner CORNER --samples 0` on the schematic, commit
61acc43, and a scratch configuration with the least-drop corner).

## 13. DC sweep of 5 to 15 minutes at the slow corners

The whole-circuit sweep fell back to gmin stepping at nearly every code at ss, -40 C and 1.08 V and
at ss_hot_rlow, and with the cancellation devices and the bank some codes failed every fallback.
These were tried, each on a 41-code sweep at ss_hot_rlow, ss_cold or tt:

| Attempt                                              | Fallbacks in 41 codes      |
|------------------------------------------------------|----------------------------|
| binary count (before)                                | 41 (every code)            |
| codes in eighths, bits moving in steps               | 5, but 10 s each           |
| KLU with 1 GOhm shunts                               | aborted (PSP noise nodes)  |
| transient operating point (optran)                   | converged to a dead state  |
| gmin factor, itl2 up to 1000, reltol, abstol, vntol  | no change                  |
| Gray order, one driver flip a step                   | 19 to 23 at ss             |
| Gray order, drivers on an ideal rail                 | 1                          |
| Gray order, gate-rail header 400 um instead of 100 um | 1 (before the bank)        |
| the bank's 15 local inverters                        | 23, even with ideal drivers |
| bank steered by the drivers' own inverses            | 10                         |
| same with KLU                                        | 10, at a tenth of the cost |
| KLU, one run in ten losing its operating point       | fixed by 1 TOhm shunts     |

The bench now sweeps in Gray order with KLU and 1 TOhm shunts, the gate-rail header is 400 um wide (a
driver's crossover current moved the 100 um rail under every other driver and the ladder's gates),
and the bank takes the drivers' output-stage inputs instead of inverting sw and swb again. KLU and
the default solver agree within 3.1 uV on the output. Without shunts KLU found the ladder's replica
and diode nodes and some label pieces of its extraction singular and lost the operating point in
1 of 31 runs at tt and 8 of 31 at the least-drop corner; the shunts, under 0.4 pA a node, held the
six failing code ranges that were tried again. A full sweep still has 40 to 160 fallbacks,
most at ff_hot and ss_cold, and takes 1 to 4 minutes (`signoff sim ... dc --samples 0` at tt,
ss_cold, ss_hot_rlow, ff_hot and the least-drop corner, five runs at once on 8 cores, commit a339a5f).

## 14. Bank reference copied from the V-I feedback device

A w=2u copy of the V-I converter's feedback device sharing its gate came out 11 to 41 % off,
through the narrow-width effect and the copy's drain, which cannot sit at the ladder root's
voltage. A second follower now holds eight resistor units at the potential of sr and draws an
eighth of full scale. With a single-stage op-amp (gain near 25) that copy was 4 % high at ff_hot,
and a resistor-lifted mirror left ss_hot_rlow 8 % low; a second stage at the mirror's current
density brought it within 1.5 %. The bank's drains sit at 0.7 to 1 V against 0.45 V on its diode,
which made it 1 to 3.5 % high, so the diode holds 33 units for 32 units of current.

## 15. Dump settling of 229 ns at ff_hot with the bank

With the bank and the earlier 12 pF Miller capacitor, the worst step (to code 0) parted the lines
by about 20 mV and then overshot slowly at 48 degrees of margin. 15 pF gave 211 ns and 57.7
degrees, 18 pF with 2.1 kOhm gave 198 ns and 61.8 degrees.

## 16. Dump OTA random offset of 0.19 mV sigma (open)

The budget is 0.06 mV sigma. Thirty seeds of the dump cell alone give 0.188 mV, from the input pair
and the mirror in about equal parts. Three times the pair area gave 0.152 mV and four times the
mirror area 0.125 mV, but the sink is made of mirror units, so a larger mirror puts its pole below
the loop's crossover. Meeting the budget needs a topology that parts the mirror from the sink.

## 17. Test bus charged by the controller's clearing pulse

With the simulation-only initial gone, the tx bench clears the counter with a pulse on test. A
20 ns pulse also closed the bus switch and left the 10 pF bus at 212 mV a microsecond later (its
1 MOhm load discharges it in about 10 us), so the bench saw the bus as not isolated. The pulse is
now 1 ns, which leaves 17 mV at tt.

## 18. Settling of 231 ns at ff_hot after the bank moved to the drivers' inverses

With the bank's halves on the drivers' own inverses (note 13) and the extracted ladder, the settle
bench gives 231 ns at ff_hot and 197 ns at tt, both on the 255 to 0 step, and 152 to 170 ns at
the slow corners, in the configuration run of note 13's commit on a clean clone. Before that
change a scratch copy of the same bench gave 198 ns at ff_hot. The likely cause is timing: the drivers' inverses switch one inverter
delay ahead of sw and swb, where the local inverters lagged them, so the bank's halves move against
the legs' overlap earlier than before. This has not been separated by a run. At ff_hot a
21.6 pF Miller capacitor (cmim 120 um square) gave 227 ns and a 2.6 kOhm zero resistor 216 ns
(`signoff sim signoff/intra_rung.toml settle --corner ff_hot --samples 0` on copies of that
commit). A 3.1 kOhm zero resistor gave 205 ns, and 3.6 kOhm gave 197 ns at ff_hot and 184 ns at
tt, with the dump loop's margin up from 61.5 to 72 degrees at ff_hot and 83 degrees at tt, so the
zero resistor is now 3.6 kOhm (rppd l=14u). That leaves 3 ns of margin at ff_hot, and the bank's
timing against the legs' overlap is still the likely cause of the slow tail.

## 19. DC sweep of 15 minutes on the extracted ladder

With the extracted ladder the sweep fell back to a fresh operating point at every code at ss_cold
(907 s) and at 141 of 256 codes at tt, in the clean-clone run of commit fec96cd with eight runs at
once. Sixteen-code runs at ss_cold put the cause in the drivers. With the ladder's and the bank's
switches held still, every flip of a real driver still fell back, and so it did with the drivers
on an ideal supply, with their outputs clamped to the rails by behavioural sources, and with itl2
at 150. With ideal drivers at the gate-rail level no code fell back. Other options tried on the
same sixteen codes changed nothing: gmin, pivrel, vntol, abstol, gminsteps, shunts down to
10 GOhm, and the bits moved in quarter steps (the half-way point failed outright). A transient
staircase with a 50 ns step limit converged but took 2 s a code. PSP has no Newton limiting.

The dc bench now drives the switches from ideal sources at the level of vg, since a driver's
output sits on vg or vss within microvolts in dc, and the transient benches keep the real
drivers. On the same circuit the sweep takes 12 s at ss_cold and gives INL 0.13822 LSB against
0.13823, DNL 0.16293 LSB against 0.16295 and the same line offset of 0.03973 mV
(`signoff sim signoff/intra_rung.toml dc --corner ss_cold --samples 0`).

Without the drivers' 128 devices the mismatch generator hands other draws to the rest of the
netlist. The 30-sample run at tt then gives 0.91 LSB of DNL and 1.17 LSB of INL at worst
(samples 17 and 18, with line offsets of 0.38 and 0.59 mV), where the old netlist's draws gave
0.66 and 1.10 LSB. Both rows follow the dump OTA's random offset (note 16).


The loops bench was tried with the same ideal drivers: the I-V loop's margin fell by 0.9 to 1.9
degrees against the real drivers' input load, so the loops bench keeps the real drivers.

## 20. Settling of 201 ns at ss_cold with the 3.6 kOhm zero resistor

After the dump loop's zero resistor went to 3.6 kOhm (note 18) the worst step moved to the
full-scale rise at ss_cold, 201.1 ns in the clean-clone run of commit fec96cd, with 184 ns at tt.
The tail there is the I-V loop's own, not the dump line's, so its feedback capacitor was tried:
1.2 pF gave 244.1 ns and 1.0 pF 247.4 ns at ss_cold, and 1.0 pF left the I-V margin at 55.1
degrees at ff_hot (`signoff sim signoff/intra_rung.toml settle --corner ss_cold --samples 0` on
copies). A 2 ns step limit in the settle bench gave 203.4 ns, so the figure is not the
simulator's. The capacitor stays as it was, and settling stays open at 201 ns.

## 21. Dump OTA random offset: third attempt, a long mirror

Note 16's two attempts (three times the pair area, four times the mirror area with the sink made of
mirror units) left 0.15 and 0.13 mV of sigma. The mirror's share of the offset is its Vt sigma times
its gm over the pair's gm. At a fixed overdrive gm is fixed and the Vt sigma falls as 1/L, so only
the mirror's length helps, and its width sets the diode voltage, which the pair's headroom bounds
(0.2 V of source-drain voltage at ff_hot with the 8u/8u mirror). Diode runs of single devices at
10 uA (ss, tt and ff models at -40, 27 and 85 C) gave that product as 38.7, 19.6 and 13.1 for
square devices of l=8u, 16u and 24u, with diode voltages of 0.418, 0.388 and 0.371 V at tt.

The mirror and the sink were tried in several forms on copies of the tree
(`signoff sim signoff/intra_rung.toml dc|loops|settle --corner C`, dc with 30 samples at tt):

| Pair, mirror, sink                         | inl / dnl, 30 samples | dump margin, ff_hot | settling ff_hot / ss_cold |
|--------------------------------------------|-----------------------|---------------------|---------------------------|
| m=50, 8u/8u, fourteen 8u/8u (before)        | 1.17 / 0.91 LSB        | 72.4 deg            | 197 / 201 ns              |
| m=100, 32u/32u, fourteen 32u/32u            | 0.37 / 0.69 LSB        | 2.4 deg             | not run                   |
| m=50, 24u/24u, fourteen 24u/24u             | not run                | 18.1 deg            | not run                   |
| m=100, 32u/32u, twenty-four 8u/8u           | not run                | 55.5 deg            | 352 / 219 ns              |
| m=100, 32u/32u, eighteen 16u/16u            | 0.40 / 0.70 LSB        | 30.2 deg            | 448 / 304 ns              |
| m=100, 16u/16u, seventeen 8u/8u             | 0.48 / 0.73 LSB        | 55.2 deg            | 274 / 260 ns              |
| m=50, 16u/16u, seventeen 8u/8u              | 0.53 / 0.73 LSB        | 64.2 deg            | 227 / 173 ns              |
| m=50, 16u/16u, fifteen 12u/12u              | not run                | 51.2 deg            | not run                   |

A sink made of the mirror's own units holds 8000 to 14000 um2 of gate on the OTA output and the dump
loop loses its margin, and a 32u/32u mirror puts its pole near 0.6 MHz, below the crossover, which
leaves a slow tail. The sink therefore stays small and is sized for its diode voltage to sit near the
mirror's. The OTA's gain is only 100 to 130 (the mirror's drain conductance at ff_hot is 1.4 uS
against the pair's 0.43 uS in a run of the OTA alone), so each mV between the two is about 0.01 mV of
line offset: seventeen 8u/8u units gave 0.147 mV at ss_cold. A cascode on the mirror found no room,
since the OTA output sits at 0.32 V at ff_hot, and left its cascode devices in triode. Eighteen units
centre the difference over the corners.

A run of the two devices alone as diodes gives the eighteen units' place against the mirror: one
16u/16u nMOS at 10 uA (the mirror's share of the 20 uA tail) beside eighteen 8u/8u units at
140 uA, with a second copy of the sink at 141.4 uA for its gm, at the operating point with the
kit's lv models (a scratch deck, one corner library and temperature a run, rerun on 2026-12-25
with the devices of commit 48870de). The sink's gate sits from the mirror's by -9.3 mV (ff, 85 C),
-1.5 mV (ss, 85 C), 0.0 mV (tt, 27 C), +1.8 mV (ff, -40 C) and +10.0 mV (ss, -40 C), about
0.1 mV of line offset at either end, and its gm is 1.08 mS at ff, 85 C and 1.04 mS at ss, 85 C,
above the 0.9 mS that the architecture asks for in section 5, "Dump loop, settling and wake-up".

The design takes the last-but-one form with eighteen sink units. In a `signoff run` of the three
configurations on a copy of commit 48870de, dnl_mismatch is 0.77 LSB and inl_mismatch 0.63 LSB at
tt (samples 17 and 18), the least-drop INL over 30 samples 1.06 LSB (from 2.17) and its DNL
0.73 LSB, and line_match at most 0.11 mV (ss_cold). Settling, already open at 201 ns, is 227 ns at
ff_hot and 217 ns at ss_cold. The step waveforms at ff_hot show why: from 80 ns after the 255 to
85 step the OTA output has settled to 0.04 mV, but the lines stay apart by 1.4 mV and close with
a time constant of about 85 ns, the mirror node's, and the output follows at 1.6 LSB per mV. The
8u/8u mirror's deck at the same corner closes the same gap with about 50 ns. A 12u/16u mirror
with thirteen sink units (a quarter less gate on the mirror node) gave 228 ns at ff_hot, 169 ns
at ss_cold and 193 ns at tt, a 4.0 kOhm zero resistor 219 and 230 ns (edited copies of that
run's decks).

For the least-drop INL over 30 samples three forms were run
(`signoff sim signoff/intra_rung_crossings.toml dc` on copies): the built one gives 1.06 LSB, a
pair of 10u/8u devices 1.23 LSB (with 46 degrees of dump margin at ff_hot and
336 ns of settling), and a pair of twice the area at l=4u 0.82 LSB, which meets the row but makes
settling 274 ns at ff_hot and 260 ns at ss_cold, beyond the 250 ns of one update at 4 MS/s. The
built form keeps the speed, and inl_least_drop_mismatch stays open at 1.06 LSB.

A folded-cascode dump OTA was looked at next, since its bottom current sinks sit on a fixed bias
and can be made long and large without a pole in the signal path, and its gain would free the sink
from matching the mirror's diode voltage. A first cut on a copy of the tree (pair of twice today's
area, 30u/50u bottoms at 13 uA, nMOS cascodes on the bottoms' bias, a low-voltage cascode pMOS top
mirror of 4u/10u devices) held its operating point at tt and ff_hot but left its top mirror's
diode at 0.24 to 0.32 V and 7 mV of offset at ss_hot_rlow (`signoff sim signoff/intra_rung.toml
opdump`, a scratch operating-point deck). Its top mirror then sets the same trade as the 5T mirror:
pMOS diodes at 3 uA (ss, tt and ff at -40, 27 and 85 C) need about 128 um2 each for 0.03 mV of
offset, at 28 uS, which puts its pole near 1.7 MHz, no faster than today's 16u/16u mirror, and a
smaller top mirror needs 0.8 V of source-gate voltage or more (4u/10u: 0.80 V at ss, -40 C),
beyond the headroom at ss_cold.
So the form was not taken further; the trade is the mirror's current, and the active-current
limit leaves 3.9 uA.

## 22. Controller image not found by d_cosim in the model bench

The model bench writes its own copies of the benches' decks, and its first run at tt placed the
link to the controller's Icarus image in the bench folder instead of the tx deck's own folder.
d_cosim reported "Unable to open input file" and mismatched port counts as warnings only, and the
transient ran on with every code at 0. The tx deck's own check caught it (out spanned -3e-13 V a
code, so it printed no figure), and the model bench failed as it should. The link is now made
beside each deck.

## 23. Unused controller steps read as full scale

The step counter has four bits and uses ten of its states. The code table gave full scale for the
six unused states through its default branch, so in Icarus a counter that was never cleared
showed code 255 and tben high, with no unknown output for the reset test to count (a probe run
with no clearing at all, made while the controller bench was written). Step 9 now has its own
entry and the default gives an unknown code, which synthesis takes as a don't-care. The stock
flow then gave 19.43 ns of setup and 0.159 ns of hold slack, against 19.29 and 0.162 ns before
(scripts/flow on the two versions of the RTL).

## 24. Whole-circuit transients and CI time

The clean-clone CI runs before the model bench took about 150 CPU minutes (148 in the run of commit 56984ab), against the plan's 120, and the
model bench adds the dc sweep, a full-scale step and the wake-up at five corners plus a second tx
transient at tt. Coarser step limits were tried first: a 5 ns limit in the tx bench with its
waveforms linearized for the 2 ns windows took 7 min 9 s at tt against about 11 minutes (worst_lsb
0.532 against 0.514 LSB), and a 2 ns limit in the settle bench 2 min 15 s against about 6 min 40 s
(settle_ns 197.2 against 196.7 ns). The dc bench's solver, KLU with 1 TOhm shunts, then did more
without changing a figure. With it (tx and settle still at their trial limits), the runs took
2 min 20 s for tx (0.53229 LSB, as without KLU), 43 s for settle (197.2 ns, as without), 88 s for
loops, 37 s for wake and 22 s for supply at tt, and every figure printed was the same as without
KLU to the digits shown (loops 60.8393, 71.7124 and 74.5443 degrees; wake 0.62944 us; active
current 596.12 uA). These were `signoff sim signoff/intra_rung.toml BENCH --corner tt` runs on
copies of commit 7030cdd. The step limits therefore stay as they were, and every transient and ac
bench now solves with KLU. In the clean-clone `.ci/run` of commit 29122c3, at those limits, the tx
bench took about 220 s a corner, settle about 100 s and loops about 90 s, and the whole run 11 min
20 s with 57 CPU minutes of user time, the model bench and both new faults included.

## 25. Bank halves one output stage ahead of their legs

The bank's halves were steered by swn and swbn, the inputs of the drivers' output stages, so each
half moved about one output-stage delay ahead of its leg and added a few femtocoulombs of one sign
at every toggle. A complement at the same depth cannot come from inverters alone, because one more
inverter flips the sense. Each nor output now feeds a transmission gate on the true path and an
inverter on the complement path, and the complements get output stages of their own, each loaded
by a gate of the switch and dummy's area (w=10.5u l=5u). That load's channel sits at vss rather
than at the line, so it inverts at a lower gate voltage, and a stage of the switches' own sizes
left the complements' falling edges 0.5 to 0.7 ns late. The stage is skewed to 5u nMOS and 2.5u
pMOS, which holds every complement edge within 0.17 ns of its switch's edge at tt, ss_cold and
ff_hot (a scratch deck of one driver with switch, dummy and bank-gate loads, through
`signoff sim` at the three corners). The settle bench then gave 220.1 ns at ff_hot and 194.7 ns
at tt, against 226.2 and 197.1 ns with the old inverses (`signoff sim signoff/intra_rung.toml
settle --corner C --samples 0` on commit f495bd9 and its parent).

## 26. Linearity rows on the real switch drivers

The dc bench held ideal sources in place of ir_drivers (note 19), which the specification does not
allow for a block of the DAC. It now holds ir_core and walks the 256 codes in Gray order as a
transient staircase. The code pins are driven through 200 Ohm with 5 ns edges, one code every 2 us,
and each level is read 2.5 ns before the next edge. The time step follows every driver through
its flip, so Newton is never asked to cross a flip in one step as it was in the dc sweep.

A transient of this length is affordable only with a free time step. Each level is read where the
loops have settled, so the truncation error on the way to it does not reach the figures: trtol is
1000, which leaves the step to Newton's convergence, and a 500 ns step limit keeps the last points
of each dwell close enough to read. The attempts below were made on the dc bench at tt unless
another corner is named. A time is the user CPU time of `signoff sim -j 1 ... dc --samples 0`, or
of ngspice alone on a copy of its deck where fewer codes were run, and a level difference is the
largest over all codes against the dc sweep with ideal drivers at the same corner.

| Staircase                                                | Result                                                  |
|----------------------------------------------------------|---------------------------------------------------------|
| pulse sources, 1 us a code, 1 ns edges, default trtol    | 108 timepoints a code, 1.4 s a code (16 codes)          |
| the same with trtol 50, 200 and 1000                     | 443, 289 and 153 timepoints against 837 (6 codes)       |
| 2 us a code, trtol 1000, no step limit                   | timestep too small at 250 us (tt) and 290 us (ss_cold)   |
| the same with trtol 200                                  | timestep too small at 274 us                            |
| 200 ns step limit, 1 ns edges                            | 74.0 s, levels within 0.10 mLSB                         |
| 500 ns step limit, 1 ns edges                            | 73.5 s, levels within 0.24 mLSB                         |
| 1 us a code, 250 ns step limit                           | 65.7 s, levels up to 3.5 mLSB off                       |
| 5 ns and 0.2 ns edges against 1 ns, 200 ns limit         | 2867 and 3871 Newton iterations against 3323 (32 codes)  |
| 5 ns edges, 200 ns limit, all codes                      | ff_hot ran through; ss_cold stopped at 320.0025 us      |
| smooth behavioural edges with no corners                 | timestep too small at the first edge                    |
| explicit PWL corners, 200 ns limit                       | 61.9 s (tt), 67.0 s (ss_cold), within 0.11 mLSB          |
| explicit PWL corners, no step limit                      | 49.6 s (tt), 51.6 s (ss_cold), up to 2.9 mLSB off        |
| explicit PWL corners, 500 ns limit (kept)                | 49.1 s (tt), 52.6 s (ss_cold), within 0.27 and 0.45 mLSB |
| the same with 4 us a code                                | 66.1 s (ss_cold), 53.1 s (ff_hot)                       |

Every stop of a pulse staircase came just after a corner of a periodic pulse source, where a step
of zero length had been accepted, and the explicit corners of a PWL source never stopped, so the
bench types its sources out with scripts/code_pwl.py --gray. A 4 us dwell moves no level by more
than 0.46 mLSB at ss_cold and 0.52 mLSB at ff_hot against 2 us, so the loops have settled.

The staircase gives the figures of the dc sweep with ideal drivers within 0.001 LSB, as listed
below from the dc sweep of commit ac9955b and the staircase of commit d0165c6.

| Corner        | Bench     | zero_v (V) | full_v (V) | inl_lsb   | dnl_lsb  | line_mv   | CPU (s) |
|---------------|-----------|------------|------------|-----------|----------|-----------|---------|
| tt            | sweep     | 0.347087   | 0.842948   | 0.101346  | 0.145819 | 0.0225654 | 9.2     |
| tt            | staircase | 0.347087   | 0.842948   | 0.101325  | 0.145980 | 0.0226221 | 49.2    |
| ss_cold       | sweep     | 0.347609   | 0.839258   | 0.270673  | 0.104846 | 0.109641  | 9.4     |
| ss_cold       | staircase | 0.347609   | 0.839258   | 0.270629  | 0.105010 | 0.109681  | 51.4    |
| ff_hot        | sweep     | 0.345528   | 0.847773   | 0.180450  | 0.185451 | 0.0733457 | 9.0     |
| ff_hot        | staircase | 0.345528   | 0.847773   | 0.180641  | 0.186364 | 0.0737825 | 50.3    |
| ss_cold_rlow  | sweep     | 0.347050   | 0.837898   | 0.236558  | 0.136705 | 0.109557  | 11.7    |
| ss_cold_rlow  | staircase | 0.347050   | 0.837897   | 0.236522  | 0.136741 | 0.109596  | 51.5    |
| ss_hot_rlow   | sweep     | 0.347045   | 0.833645   | 0.0708805 | 0.121316 | 0.0339681 | 9.9     |
| ss_hot_rlow   | staircase | 0.347045   | 0.833645   | 0.0708455 | 0.121296 | 0.0340768 | 54.4    |
| ff_cold_rhigh | sweep     | 0.346855   | 0.844205   | 0.156448  | 0.144840 | 0.0260019 | 9.5     |
| ff_cold_rhigh | staircase | 0.346855   | 0.844206   | 0.156298  | 0.144432 | 0.0260420 | 49.7    |

Per level the two agree within 0.78 mLSB (ff_hot, code 136). The largest difference, the DNL at
ff_hot, is the drivers' own: the earlier dc sweep with the real drivers, which fell back to a fresh
operating point at most codes, gave 0.186458 LSB there. The dc bench runs 71 times in a CI run, so
it now takes about 55 CPU minutes of it against about 13.

With the drivers' 128 devices back in the netlist, the other devices draw their mismatch
differently again (note 19). The 30-sample runs of commit d0165c6 took 46.9 s a run at tt and
45.3 s at ff_cold_rhigh. At tt the worst INL is 0.563 LSB (sample 23) and the worst DNL 0.600 LSB
(sample 26). At ff_cold_rhigh they are 1.173 LSB (sample 3, and sample 23 is also above 1 LSB) and
0.554 LSB (sample 26), so inl_least_drop_mismatch stays open.

The planted fault drivers_bit3_swapped now shows in the dc rows. At tt it gives 17.19 LSB of DNL,
16.58 LSB of INL, 16 reversals and a zero-scale output of 0.3627 V; full scale (0.8273 V) and line
match (0.0226 mV) hold. The model bench fits its levels from the same faulty drivers, so its
match_lsb stays at 0.17 LSB, and its sfdr_dbc falls to 30.55 dBc.

## 27. Dump loop rebuilt in two forms, both failing the wake-up

The dump loop's crossover of 1.7 to 2.1 MHz is held there by its OTA's mirror, whose area sets the
line offset, so two forms were built that part the loop's speed from the precision device. Neither
is in the design, because both missed the wake row. Form B's cells are in the history from commit
c2e9705 to 220b6b6, and form A's up to c56797f, merged without its changes.

Form B puts a small fast amplifier (20 uA tails, 20u/1u mirror of the sink's unit and density) on
the sink, which it drives through a 1.1 pF Miller capacitor against an 80 uA source, and compares
the lines directly. The precise five-transistor OTA (10 uA tail) no longer drives the line: its
output sits on a 20 pF integrator and steers the fast amplifier's balance through a second input
pair, which compares it with the OTA's own diode node, so at DC the line offset is the precise
OTA's own and the fast amplifier's offset is divided by the precise OTA's gain. Its sense input is
on the OTA's output side, so the loop does not pass through the mirror's pole, and the mirror can
take the area that offset needs. A gate on the OTA output, 0.7 of one mirror device's area,
matches the mirror's gate tunnelling, which otherwise left 0.09 mV of line offset at ff_hot. The
figures below are from `signoff sim signoff/intra_rung.toml BENCH --corner C --samples 0` on the
commits named, settle_ns and the dump loop's crossover and least margin.

| Commit, precise pair and mirror                     | tt       | ss_cold  | ss_cold_rlow | ss_hot_rlow | ff_hot   | dump loop           |
|-----------------------------------------------------|----------|----------|--------------|-------------|----------|---------------------|
| ac9955b as built (16u/16u mirror)                   | 197.1 ns |          |              |             | 226.2 ns | 1.7 to 2.1 MHz, 64.3 deg |
| f495bd9 as built, matched bank complements          | 194.7 ns |          |              |             | 220.1 ns |                     |
| c2e9705 form B, 4000 um2 pair, 24u/48u mirror        | 144.8 ns |          |              |             | 168.6 ns | 6.0 to 7.2 MHz, 50.3 deg |
| c1eb5ed form B, 5000 um2 pair, 32u/64u mirror        | 141.5 ns | 156.0 ns | 138.8 ns     | 173.3 ns    | 180.1 ns | 4.4 to 7.1 MHz, 51.9 deg |
| 220b6b6 form B, 20 kOhm gate resistors, 8000 um2 pair, 48u/96u mirror | 140.1 ns | 150.9 ns | 136.2 ns | 164.5 ns | 128.4 ns | 5.0 to 9.1 MHz, 70.4 deg |

The errors of the twelve steps 100, 150 and 200 ns after each edge at ff_hot, in LSB, are listed
below for the built design and form B (c1eb5ed, then 220b6b6). At tt, c1eb5ed left at most 6.22,
0.23 and 0.11 LSB at the three instants and 220b6b6 2.24, 0.27 and 0.12 LSB.

| Step       | built, ff_hot          | c1eb5ed, ff_hot        | 220b6b6, ff_hot        |
|------------|------------------------|------------------------|------------------------|
| 0 to 255   | 1.71 / 0.21 / 0.24     | 7.22 / 1.54 / 0.35     | 1.91 / 0.04 / 0.05     |
| 255 to 0   | 1.60 / 0.58 / 0.67     | 7.64 / 0.64 / 0.09     | 0.44 / 0.17 / 0.03     |
| 0 to 85    | 0.55 / 0.50 / 0.31     | 0.12 / 0.03 / 0.07     | 1.07 / 0.06 / 0.14     |
| 85 to 170  | 0.63 / 0.23 / 0.16     | 0.46 / 0.10 / 0.08     | 0.80 / 0.10 / 0.05     |
| 170 to 0   | 1.33 / 0.58 / 0.60     | 5.34 / 0.49 / 0.05     | 0.30 / 0.11 / 0.02     |
| 0 to 170   | 1.12 / 0.78 / 0.46     | 1.15 / 0.09 / 0.07     | 2.00 / 0.03 / 0.07     |
| 170 to 255 | 0.46 / 0.01 / 0.09     | 2.47 / 0.52 / 0.12     | 0.66 / 0.02 / 0.02     |
| 255 to 85  | 2.14 / 1.28 / 0.70     | 0.48 / 0.04 / 0.11     | 2.30 / 0.07 / 0.06     |
| 85 to 255  | 0.82 / 0.03 / 0.17     | 5.07 / 1.11 / 0.23     | 1.12 / 0.00 / 0.00     |
| 255 to 170 | 1.37 / 0.72 / 0.42     | 0.55 / 0.12 / 0.10     | 1.19 / 0.03 / 0.02     |
| 170 to 85  | 1.99 / 1.16 / 0.68     | 0.33 / 0.08 / 0.10     | 1.28 / 0.07 / 0.02     |
| 85 to 0    | 0.99 / 0.36 / 0.40     | 3.19 / 0.26 / 0.04     | 0.17 / 0.07 / 0.02     |

The built column is the run of commit ac9955b, and the 220b6b6 figures here and in the table above
come from one `signoff run signoff/intra_rung.toml` of commit 58ca76a, whose circuit is that of
220b6b6. Form B met every other target it was run against. On 220b6b6 the dump cell's offset over
30 samples at tt had a sigma of 0.050 mV (`signoff sim signoff/outside_ci/dump_offset.toml
dump_offset`), and its nominal offset was within 2.3 uV at tt, ss_cold and ff_hot. The I-V loop kept 58.8 degrees at ff_hot with the 20 kOhm resistors in front
of the precise pair's gates, against 51.9 degrees without them. The active current was 566.1 uA,
convert 0.42 LSB at worst (ss_cold), and line_match at most 0.019 mV, in the same run. The
least-drop INL over 30 samples was 0.797 LSB (sample 17) in a `signoff sim
signoff/intra_rung_crossings.toml dc` of commit 5af52ca, which holds c1eb5ed's buffer and the real
drivers.

Form A keeps the five-transistor OTA on a sink of its own (two of its 48u/48u mirror units, 40 uA
against a 40 uA source, 40 uA tail, fifty 20u/8u pair units a side behind 5 kOhm) and adds a fast
path beside it: a 20 uA pair with 24 kOhm loads whose output reaches a 30 uA sink and a 30 uA source
on the dump line only through capacitors, biased through 500 kOhm, so the fast pair's offset never
reaches the line. The dump line's own capacitance is the loop's dominant pole. In `signoff sim`
runs of commit 63335e4 (c56797f changes only comments) it settled in 134.7, 133.1, 167.7, 164.2
and 138.9 ns at tt, ss_cold, ss_cold_rlow, ss_hot_rlow and ff_hot, with no step above 0.11 LSB at
200 ns at tt and ff_hot, the dump loop at 4.4 to 13.9 MHz with at least 56.7 degrees, 0.055 mV of
offset sigma and 578.7 uA at tt. Its crossover at ss_hot_rlow (4.4 MHz at code 0) fell short of
6 MHz. Its wake bench at tt on c56797f did not settle either: 4 us after release the output was
9.2 mV from midscale.

That same run gave no wake figure at any corner: 4 us after release the output at tt was still
10 mV from midscale. At release the precise OTA's mirror node has to recharge its gate
from a 5 uA half-tail, and while it moves the OTA needs an input difference of about
C dV/dt / gm to supply that current, which the loop turns into a line offset of several mV. The
attempts below were made on copies of the tree with `signoff sim ... wake --corner C`, at tt
unless named.

| Attempt                                                                  | Wake-up                      | Offset sigma |
|--------------------------------------------------------------------------|------------------------------|--------------|
| 220b6b6 as it stands                                                     | not settled in 4 us           | 0.050 mV     |
| mirror node and OTA output held by switches in power-down, enable from pb | not settled in 4 us           |              |
| the same switches on the gate rail vg                                    | not settled in 4 us           |              |
| trim pair on the mirror node itself, filter removed                      | 4.00 us                      |              |
| pair drains, mirror drains and both nodes cut in power-down, no filter   | 3.43 us                      | 0.055 mV     |
| the same with a 4000 um2 pair and 16u/16u mirror                          | 1.39 us, 1.63 to 1.89 us at the slow corners | 0.137 mV |
| 5000 um2 pair, 24u/32u mirror, 30 uA tail, no switches                    | 3.82 us, 3.05 us at ss_hot_rlow | 0.079 mV   |

With every node cut in power-down the mirror node still fell by 60 to 70 mV, because the mirror
devices' channel charge moves as their drains collapse, and after release the trim loop rang with
a period of about 1.5 us. A mirror small enough to wake in time gives back the offset that the
form was built for. This is design review R26's trade again, now against the wake-up: the offset
wants a large mirror, and the mirror's charge at release wants a small one or a bias that power-down
does not allow. The design therefore keeps the built buffer, with the bank's matched complements
(note 25), and settling and inl_least_drop_mismatch stay open.

## 28. CI time with the drivers in the dc bench

The clean-clone `.ci/run` of commit 8af4165 took 25 min 39 s on eight cores and 167 CPU minutes of
user time, against 55 to 95 in the clean-clone runs of the design before and the 120 that CI aims at. The intra_rung
configuration took 918 s for its rows and 313 s for its two faults, intra_rung_crossings 280 s and
ladder under a minute. Most of the rise is the dc staircase on the real drivers (note 26), which
runs 71 times at about 50 to 55 CPU seconds, against about 12 s for the sweep with ideal sources.
The driver fault now reruns the model bench at all five corners, because it is caught by sfdr
rather than by model_match at tt. On a two-core machine the run would take about 85 to 90 minutes,
inside CI's 120 but far from the 30 it aims at. The CPU time stays open in signoff/pending.

## 29. Wake-up of the built buffer from two starts

The wake bench released only after 5 us of power-down that followed an active interval, which
leaves charge on the internal nodes. It now also releases from the power-down operating point, with
pd high and the bias source off from time zero, and reports the worse of the two starts. Both
starts are judged against the midscale level of the active interval before the short power-down.
The built buffer gives the figures below in `signoff sim signoff/intra_rung.toml wake --corner C`
on commit cae0edf.

| Corner       | After a short power-down | From the power-down operating point |
|--------------|--------------------------|-------------------------------------|
| tt           | 0.671 us                 | 0.609 us                            |
| ss_cold      | 0.582 us                 | 0.782 us                            |
| ss_cold_rlow | 0.573 us                 | 0.688 us                            |
| ss_hot_rlow  | 0.719 us                 | 0.834 us                            |
| ff_hot       | 0.614 us                 | 0.693 us                            |

Neither start bounds the other, so the row is held to the worse, 0.834 us at ss_hot_rlow. At tt
the lines stand 2.36 mV apart 0.5 us after the short power-down's release and 2.76 mV apart from
the power-down operating point, and within 0.08 mV of each other from 1 us on.

## 30. Model settling fitted over twelve steps

The model's single time constant came from the full-scale rise alone, and its release from a dead
time that put the midscale wake-up at the measured wake time (design review R41). Both are now
fitted from waveforms. On the settle bench's output at tt (0.5 ns step ceiling), a dead time and
one time constant fitted by least squares over the twelve steps gave 8.2 ns and 16.8 ns, 3.27 LSB
rms, and left the steps up to 3.6 LSB from the transistors 100 ns after their edges and 1.17 LSB
150 ns after them. The transistor steps overshoot in both directions, so a second-order response
was fitted instead. It gave no dead time, a 13.8 ns tau and a damping of 0.848, 2.61 LSB rms, 1.54
LSB at 100 ns and 1.23 LSB at 150 ns. Separate fits for rising and falling steps left the falls
at 1.22 LSB at 150 ns, because the steps down to code 0 carry a late tail that the steps to 85 do
not have, so one response is kept for both directions.

The settle bench as it stands costs 130 CPU seconds at tt, against 36.3 s for the full-scale step
that the model bench ran before. The model bench therefore runs benches/model_step.sp, which plays
the settle bench's codes with a larger step ceiling. At tt a 2 ns ceiling took 51.6 s and gave a
13.88 ns tau and a damping of 0.844, and a 5 ns ceiling 34.2 s and 14.00 ns and 0.833, which is
kept. Ceilings of 8 and 10 ns took 37.9 and 31.7 s and moved tau by another 1 %, so above 5 ns the
cost is set by the circuit's own time steps. Run side by side under the same load, the full-scale
step and the twelve steps took 34.9 and 37.5 s at tt and 34.9 and 34.0 s at ss_cold_rlow. The
spread between runs of one deck is about 3 s, so the two decks cost about the same.

The model bench's decks took the CPU seconds below. The earlier column is the full-scale step
deck's run beside another deck (at tt, within the earlier bench on commit 6634cc9), with the dc
and wake decks as in the later column, because they did not change. The later column is the
bench on commit 8faf0eb, which runs at most two decks at once and starts the longest first.

| Corner       | dc   | wake | step, earlier | step, later | tx    | total, earlier | total, later |
|--------------|------|------|---------------|-------------|-------|----------------|--------------|
| tt           | 54.1 | 72.2 | 36.3          | 37.8        | 255.1 | 417.7          | 419.2        |
| ss_cold      | 50.8 | 77.0 | 35.6          | 37.6        |       | 163.4          | 165.4        |
| ss_cold_rlow | 59.6 | 84.9 | 33.6          | 39.2        |       | 178.1          | 183.7        |
| ss_hot_rlow  | 73.1 | 84.5 | 37.9          | 38.5        |       | 195.5          | 196.0        |
| ff_hot       | 59.9 | 83.0 | 34.2          | 38.6        |       | 177.1          | 181.5        |

At tt the whole bench took 426 s of user time and 4 min 26 s on the clock, against about 5 min
15 s with the decks started in their earlier order.

## 31. Dump loop with a held trim: rows met, dc staircase stalls, not in the design

Forms A and B (note 27) met settling and the least-drop INL but did not wake, because their
precise path's large nodes recharge for microseconds after release and the trim reached the line
one to one. A third buffer was built that keeps form B's division of work and adds a hold. A fast amplifier
drives the sink and holds the lines together by itself. The precise five-transistor OTA integrates
the remaining line offset on its output node, o, and steers the fast amplifier's balance through a
trim pair of about a fifth of the line pair's transconductance, which compares o with the OTA's own
diode node, m. A switch ties o to m in power-down and for a hold time after release, so the trim
adds nothing while the precise path wakes and the line holds the fast path's own offset. A
one-shot on vg (a 1u/20u pMOS on pb charging 6.3 pF) opens the switch 9.9 to 12.2 us after
release, when the precise path has settled at every corner, and the trim loop (53 to 78 kHz) then
moves the line monotonically from the fast path's offset to the precise one.

Two variants were built on that plan in parallel, V1 with a single-stage fast amplifier whose
mirror is the sink's own unit and density, and V2 with a current-mode second stage that frees the
fast amplifier's load from the sink's density. Each one's wake budget was written at its slowest
corner before its wake-up was simulated, and is set out below with the simulation.

| Term, slowest corner                        | V1 (ss_hot_rlow)            | V2 (ss_hot_rlow)            |
|---------------------------------------------|-----------------------------|-----------------------------|
| bias and taps                               | 0.3 us                      | 0.3 us                      |
| precise tail, from its sleep voltage        | 1.35 us (25 pC on 18.6 uA)  | 1.6 us (2 x 23 pF to 0.63 V on 18 uA) |
| m and o tied, from 0 V                      | 3.6 us (129 pF to 0.513 V)  | 2.8 us (128 pF to 0.40 V)   |
| m's approach to 1 mV                        | 5.4 us (1.4 us)             | 2.75 us (to 14 mV)          |
| precise path up, so the hold must outlast   | 10.7 us                     | 7.5 us                      |
| trim settling after the hold                | 0 in the wake figure while the fast offset is inside 0.71 mV | the same |
| hold released, simulated                    | 11.65 us                    | 7.85 us                     |
| wake, short start / from power-down         | 0.77 / 1.44 us              | 1.12 / 1.67 us              |
| lines apart at 0.5 / 1 / 1.5 us, from power-down | 0.07 / -2.54 / -0.82 mV | -21.7 / -2.85 / -0.24 mV    |
| settle_ns, worst of five corners            | 153.9 ns                    | 381.4 ns                    |
| fast path's own offset, 30 samples at tt    | 0.834 mV sigma              | 0.27 mV sigma               |
| cell offset, 30 samples at tt               | 0.0498 mV sigma             | 0.057 to 0.076 mV sigma     |

V1's figures come from `signoff sim signoff/intra_rung.toml BENCH --corner C` on commit 7a55c0e
and V2's on c66edb7 (wake rerun on e5cb522 within 7 ns). The fast path's own offset was measured
with the hold forced closed (benches/dump_offset_fast.sp grounds vg), over 30 samples at tt. At
tt V1 woke in 0.77 and 1.47 us and V2 in 0.99 and 1.54 us from the two starts.

Both budgets missed one term, the precise pair's gate charge. After a release from the power-down
operating point the precise tail climbs from about 0 V, and each half's 35 pF pulls current from
the line its gate sits on. Behind its gate resistor on sum that moved V1's output by 100 mV for a
microsecond (wake 2.35 us at tt). V1 therefore cuts sum off the pair during the hold and puts both
gates on the dump line, whose fast loop absorbs the charge (1.44 us at ss_hot_rlow). V2 has no gate
resistors, so its pair's gate capacitance also loads sum and the dump line at the loops'
crossovers. Its dump loop needed a 15 pF Miller capacitor and crossed over at only 1.3 to 2 MHz,
and it settled in 270 to 381 ns. V1 was taken through the rest.

V1 then still woke in 1.51 to 1.65 us from the power-down operating point at the cold corners. A
wake run at tt and ss_cold with the cell's nodes saved placed the cause after the tail had
settled. From 0.8 to 1.6 us after release m and the integrator climb from 0 V, on the pair's two
halves into unequal capacitances (74 and 57 pF), and the 1u/0.5u hold switch let them part by
10 mV, which the trim pair put on the line as 2.3 mV. An 8u/0.13u switch holds them within
0.7 mV, and the wake from that start fell to 0.98 to 1.14 us at the five corners (commit d7fcaeb,
figures in section 31.1). Its channel charge at the hold's end moves o by about 0.1 mV, a fifth of
that on the line, which the trim then removes.

The fast path's own offset is still 0.83 mV sigma, against the 0.3 mV that the wake-up over
mismatch needs. Only the mirror's length reduced it (3.84 mV at 1u, 1.00 mV at 2u, 0.75 to 0.83 mV
at 3u, 0.61 mV at 4u), and the sink, of the mirror's unit and density, grows with the square of
that length until its gate capacitance on y takes the dump loop's margin (62 degrees at ff_hot at
3u, short of 50 at 4u). Over 8 samples at tt V1 (29d8e99) woke in 1.30 to 11.68 us. The three
samples whose fast offset is beyond about 0.71 mV stay outside 0.5 LSB until the trim takes over
after the hold. V2's freed load reached 0.27 mV sigma, which is the way to close the row, but only
once its loop is fast, for example with V1's gate resistors and hold steering in front of its
precise pair. With the held-trim buffer wake_mismatch would stay open; the five-transistor buffer meets it (0.64 to 0.69 us).

The trim ratio is a fifth, not the plan's tenth. The precise OTA's gain is only about 200 at tt
(20 at ff_hot), so at a tenth the fast path's offset reached the line divided by about 20 and the
cell measured 0.062 to 0.067 mV sigma. At a fifth the cell measures 0.0498 mV. A 30 uA precise tail
would shorten the wake of the precise path, but at ff_hot the 48u/96u mirror's diode then rises to
0.56 V and leaves the pair in triode, so the tail stays at 20 uA. A bypass across the gate resistor
on sum, opened with the hold, kicked the output by 1.35 mV when it opened, so there is none: the
hold outlasts the resistors' 0.5 us many times over.

A third variant (V3, commit b01c41a) put V2's fast amplifier, with its load sized for offset and
its current-mode stage, in front of the landed precise path, gate resistors, steering and hold
included. Its fast path reached 0.318 mV sigma over 30 samples at tt with no sample beyond
0.71 mV, and its wake-up over the 8 samples took 1.08 to 1.42 us, so the row is within reach of
that form. It is not in the design, because it missed other rows in its first cut: settling 229 ns
at tt and 208 ns at ff_hot, the dump loop's margin 41.8 degrees at ss_cold, the cell's offset
0.071 mV sigma, and the wake from the power-down operating point 1.22 to 1.31 us. The Miller
capacitor there closes a local loop through the current-mode stage and the sink, which rang after
every code step until 20 pF was put on the dump line, and the loops bench, which opens only the
outer loop, does not see it. The figures are from `signoff sim` runs on b01c41a's devices.

### 31.1 Figures of the held-trim buffer

The figures below come from `make signoff` on commit 59f0714, whose buffer is that of d7fcaeb, and
the offsets from `make dump-offset` and `signoff sim signoff/outside_ci/dump_offset.toml
dump_offset dump_offset_fast --samples 0` on the same circuit. The wake bench ran at a 10 ns step.

| Figure                                   | tt          | ss_cold     | ss_cold_rlow | ss_hot_rlow | ff_hot      |
|------------------------------------------|-------------|-------------|--------------|-------------|-------------|
| settle_ns                                | 137.5       | 134.0       | 116.2        | 153.9       | 132.5       |
| wake, short start / power-down start (us)| 0.682 / 1.092 | 0.489 / 1.142 | 0.494 / 1.076 | 0.714 / 1.104 | 0.779 / 0.972 |
| hold released after release (us)         | 10.75       | 12.18       | 12.18        | 11.65       | 9.93        |
| dump loop crossover, least margin        | 8.9 to 13.4 MHz, 63.6 deg | 12.5 to 21.3 MHz, 57.0 deg | 10.6 to 16.1 MHz, 67.4 deg | 5.2 to 7.2 MHz, 75.3 deg | 6.7 to 8.8 MHz, 62.4 deg |
| trim loop crossover, least margin        | 77 kHz, 70.5 deg | 77 kHz, 66.5 deg | 78 kHz, 68.1 deg | 53 kHz, 75.5 deg | 60 kHz, 93.8 deg |
| cell offset, nominal (mV)                | 0.001       | 0.009       | 0.009        | 0.007       | -0.102      |
| fast path's own offset, nominal (mV)     | -0.058      | 0.188       | 0.188        | 0.116       | -0.395      |
| active_ua                                | 572.4       | 532.9       | 541.6        | 545.0       | 606.7       |

Over 30 samples at tt the cell's offset has a sigma of 0.0498 mV and the fast path's own 0.833 mV
(-1.43 to 2.13 mV). Every one of the twelve steps is within 0.12 LSB 200 ns after its edge at every
corner (0.11 LSB at ss_hot_rlow, 0.05 LSB at tt). Over 8 mismatch samples at tt the wake-up takes
0.85 to 11.68 us, and four samples wait for the trim. The dc bench gives 0.51 LSB of DNL and
0.31 LSB of INL at worst over 30 samples at tt, and 0.10 mV of line offset at ff_hot. At ff_hot
the precise OTA's gain falls to about 20 and the trim loop's DC gain to about 13 dB, so a fifth of
the fast path's -0.40 mV stays on the line there.

### 31.2 The dc staircase with the held-trim buffer

The dc staircase stopped on a timestep too small in the middle of a code edge in one of the 30
samples at tt with the held-trim buffer (246 us, at the bench's 500 ns step limit), and at a 250 ns
limit it passed there but stopped in one of the 30 least-drop samples (432 us), each time with
"trouble with node vref". Neither a larger Newton iteration limit, a larger gmin nor the default
solver in place of KLU carried that sample through, and a 100 ns limit did, at about 40 % more CPU
time. Two further tries were run through `.ci/run` on clean clones:

| Commit  | dc bench                                                     | Result                                                          |
|---------|--------------------------------------------------------------|-----------------------------------------------------------------|
| 0c8ab40 | 500 ns, and a staircase that stops is run again at 100 ns    | signoff voids the run on the first attempt's message: tt sample 23 gave no figure |
| fb1e8b5 | 20 ns code edges in place of 5 ns, 500 ns                    | ss_cold, ss_hot_rlow and tt sample 16 stopped in the middle of an edge (60.011, 212.011 and 80.011 us) |

`make crossings` on fb1e8b5 then stopped in 14 of the 30 samples at ss_cold_rlow, while its other
rows gave settling of 183.2 ns at ff_hot_rhigh (242 ns with the five-transistor buffer), a wake-up
of 1.12 us at worst, and a dump loop margin of 49.2 degrees at ss_cold_hv, short of 50. The stalls
gather at the slow, cold corners, where the fast loop's margin is least, so they may come from the
circuit, a fast local loop ringing at each code change, rather than from the solver alone. That was
not shown in the time. One of the stalled samples (ss_cold_rlow sample 1, 316.011 us) run alone with
its stop time at 316.02 us and the fast loop's nodes saved passed that edge with the lines 3.6 mV
apart 20 ns after it, so the stall depends on the solver's step sequence as
well. A dc bench that does not complete at every corner and sample voids the
linearity rows, so the held-trim buffer is not in the design, and the five-transistor buffer stays
(commit 4b61404) with settling and the least-drop INL open. The next step is a run of the
held-trim buffer's settle bench at ss_cold_rlow with the fast loop's inner nodes saved, to find
what moves at the edge where the staircase stalls.

## 32. Leakage copies overcancelling at fast, hot and low supply

The dc bench over 30 mismatch samples at ff, 1.08 V, 85 C with bcs passives gave 0.828 LSB of DNL
at code 128 in sample 23 (`signoff run signoff/intra_rung_hot_lv.toml` on the circuit of
f7bb5a3, 80 CPU minutes). The ladder bench on the schematic, run at further corners from a scratch
configuration, placed the cause in the leakage cancellation. The loss without the copies and the
share of it that the copies took are given below, with the replica node's voltage.

| Corner               | DNL(128), copies removed | Copies' part of the loss | rep     | Replica unit against a ladder unit |
|----------------------|--------------------------|--------------------------|---------|------------------------------------|
| ff, 1.32 V, 85 C     | 2.339 LSB                | 1.03                     | 0.228 V | 1.57                               |
| ff, 1.08 V, 85 C     | 0.551 LSB                | 1.63                     | 0.183 V | 2.02                               |
| ff_cold_rhigh        | 0.848 LSB                | 0.77                     | 0.286 V | 1.28                               |
| tt                   | 0.187 LSB                | 1.04                     | 0.242 V | 1.56                               |

The pMOS with its gate at vss held rep at its own Vsg, which moves with the pMOS threshold and the
current, while the ladder's channels sit near 0.35 V less a fifth of the drop, 0.31 to 0.34 V, at
every corner. Gate current changes e-fold in about 0.18 V of oxide voltage (2.34 against 0.55 LSB
for 1.32 and 1.08 V at ff, 85 C), so a replica unit drew 1.3 to 2.0 times a ladder unit's current
and the ratio followed the corner. The diode added a second error: at 1.08 V and 85 C its drain
sat at 0.087 V, under three thermal voltages, and its copies ran about 10 % above their ratio at
1.32 V.

The replica is now held on the dump line. XLQ, a pMOS diode from the dump line, carries a copy of
the diode's current through XLM, and XLP, at XLQ's gate voltage, passes the replica's current to
the diode, so the two pMOS carry equal currents at one gate voltage and rep sits within their
offset of the dump line (0.347 to 0.354 V over the corners). The copy currents that null the
ladder's loss by least squares then came to 1.00 to 1.05 times the replica current at every fast
corner and at tt. The diode needs its drain well above the thermal voltage at the least current,
and its node must recover quickly at release, which pull its size two ways:

| Diode and copies | rd at ff, 1.08 V, 85 C | Ladder alone, worst DNL over six corners | Wake-up at tt, power-down start |
|------------------|------------------------|------------------------------------------|---------------------------------|
| 2u/8u diode      | 0.053 V                | copies 24 % high against 1.32 V          | not run                         |
| 0.4u/32u         | 0.147 V                | 0.022 LSB                                | 1.15 us (extracted, 1.09 to 1.19 us over 8 samples) |
| 0.4u/8u          | 0.094 V                | 0.032 LSB                                | 0.875 us (schematic)            |

The 0.4u/8u diode is kept. At release the replica's channel pulls rep up towards vg (0.81 V at tt
from the power-down operating point), and that charge went through XLP into rd, which stood 0.3 V
above its rest 0.5 us after release. A diode-connected nMOS from rep to the dump line now takes it,
and it carries nothing once rep sits on the dump line: the wake-up from the power-down operating
point at tt fell to 0.765 us (schematic), and the ladder alone moved by at most 0.005 LSB. The
copies' widths were fitted by least squares over the ladder alone at tt, ff_hot, ff_cold_rhigh,
ss_hot_rlow and ff at 1.08 V with 85 C and 27 C. Adding a multiple of each bit's weight to the
copies changes only the gain, so copy 7, the one copy on the output line at midscale, was held at
0.3u. With the clamp, the schematic ladder alone gives at most 0.036 LSB of DNL at those corners
(0.036 at ff, 1.08 V, 85 C) and at six others (ss_cold, ff at -40 C and 1.08 V, ff at 27 C and
1.32 V, tt at -40 C and 85 C, ss at 85 C and 1.32 V), run from a scratch bench that writes the
ladder's netlist and fits the copies.

The cancellation settles with its nanoampere bias after release. At code 255, where every copy is
on the output line, the wake bench (schematic, tt, run from a scratch copy of the deck) gives 1.53
and 2.20 us to within 0.5 LSB from the two starts, against 2.16 and 2.27 us for the built design
before this change; at midscale only copy 7 is on the output line.

The extraction added a shift of its own at code 128: -0.165 LSB at tt against -0.007 on the
schematic. Resistors added to the extracted netlist in series with each series unit moved it to
-0.075, -0.015 and +0.045 LSB for 3, 5 and 7 Ohm, and the termination made no difference. Each
rung path carries several times the wire of a series link, while the R-2R ratio needs twice, so
bit 7 was short. Each series link is now a Metal2 serpentine 0.3 um wide with 5.46 Ohm at typical
sheet resistance, and both wires are metal, so the ratio holds over temperature. The extracted
ladder alone now gives the figures below (`signoff sim` of the ladder bench from a scratch
configuration with the extra corners).

| Corner               | Before (extracted) | After (extracted) |
|----------------------|--------------------|-------------------|
| tt                   | 0.165 LSB          | 0.020 LSB         |
| ff_hot               | 0.215 LSB          | 0.052 LSB         |
| ff, 1.08 V, 85 C     | 0.461 LSB          | 0.042 LSB         |
| ff_cold_rhigh        | 0.086 LSB          | 0.077 LSB         |
| ss_hot_rlow          | 0.134 LSB          | 0.013 LSB         |
| ff, 1.08 V, 27 C     | 0.253 LSB          | 0.025 LSB         |

Over 30 samples at ff, 1.08 V, 85 C the whole core now gives 0.406 LSB of DNL (sample 12) and 0.502
LSB of INL (sample 14), against 0.828 and 0.719 LSB before (`signoff run
signoff/intra_rung_hot_lv.toml` on the circuit of commit 63da38b, 85 CPU minutes).

At the corner of least drop the worst INL over 30 samples went from 1.343 LSB (sample 29) to 1.362
LSB (sample 5) on the extracted ladder (`signoff run signoff/intra_rung_crossings.toml`, same
circuit). The new devices move every later mismatch draw, so the dump buffer's offset in each
sample is a new draw and the two runs are not sample for sample. To compare them on the same draws,
both circuits were run with a schematic ladder from scratch configurations, the earlier one with
three inert devices where XLQ, XLM and XLC now stand. Over the 19 samples that completed in both
runs the worst INL fell from 1.227 to 1.148 LSB (sample 15), the change averaged -0.042 LSB (-0.114
to +0.054), and the nominal figure fell from 0.234 to 0.120 LSB. In those schematic-ladder runs 12
and 10 of the 31 dc staircases stopped on a timestep too small at node vref, with the earlier and
the new circuit alike; every run on the extracted ladder completed.

The clean-clone CI run of commit 361d596 gives, against the run of 4b61404: DNL 0.098 LSB nominal
(0.186) and 0.480 LSB over 30 samples at tt (0.569), INL 0.224 (0.271) and 0.713 LSB (0.753),
settling 217.6 ns at ff_hot (220.1, still open), and DNL and INL over 30 samples at ff, 1.08 V,
85 C of 0.406 and 0.502 LSB. The wake-up grew from 0.834 to 0.881 us at ss_hot_rlow (power-down
start) and from 0.692 to 0.845 us over the 8 samples at tt, within the 1.5 us limit; by corner,
after a short power-down and from the power-down operating point, it is 0.645 and 0.801 us at tt,
0.582 and 0.698 us at ss_cold, 0.572 and 0.604 us at ss_cold_rlow, 0.802 and 0.881 us at
ss_hot_rlow, and 0.570 and 0.699 us at ff_hot.

With the planted driver fault (bit 3's outputs swapped) leg 3 and its copy sit on the output line
at midscale, and the wake bench at ss_cold took 1.64 us. The model bench compared the release only
over 1.5 us, stopped with an error, and the fault no longer reached sfdr (clean-clone run of
8f7918e). The comparison now spans the wake bench's 4 us window, and the fault gives 30.6 dBc at
ss_cold.

Outside CI, `signoff run -j 2` of signoff/outside_ci/mismatch_corners.toml limited to ss_cold and
ss_cold_rlow gave, over the 30 samples at ss_cold, 0.642 LSB of DNL (sample 12) and 1.061 LSB of
INL (sample 5). Sample 5's lines stand 0.44 mV apart, the dump buffer's own offset, which is also
the cause of the least-drop INL over mismatch. The run was stopped before ss_cold_rlow's samples
completed, and ss_hot_rlow and ff_hot were not run over mismatch.

The 30 samples at ff, 1.08 V, 85 C cost 85 CPU minutes on the machine of that run, where a dc run
at tt takes 134 s against about 55 s on the machine of earlier CI runs. The whole clean-clone run
took 484 CPU minutes there, and the CPU time stays open in signoff/pending.

## 33. Active current at the full 10 uA bias

The benches fed the ibias pin 10 uA through a 1 MOhm shunt, which took 0.47 uA at the pin's
0.47 V, so every mirror in the core ran at 9.53 uA and the supply bench gave 596.3 uA at tt. With
a 20 MOhm shunt the pin gets 9.98 uA, and the same bench gave 620.05 uA, against 600 uA (the supply
bench at tt on commit a316501).

Every block's current is a copy of the pin's, so the fix takes current out of a block rather than
the bias. The I-V converter's second stage was the largest single draw, 240 uA of PMOS source
against its nMOS sink. It drives out with 2 pF, the 1.49 pF feedback capacitor and the Miller
capacitor, about 3.8 pF in all; with 40 uA of full scale in the feedback resistor, 200 uA leaves
160 uA, about 40 V/us, or 12 ns for the 0.5 V step (a hand estimate), so it now has twenty PMOS
and ten nMOS units in place of 24 and 12. Both devices keep their current density, so the sink's
gate still sits at the first stage's mirror voltage. The dump buffer's source was left alone: its sink's gate
must sit at the OTA mirror's diode voltage, where 1 mV of difference is 0.01 mV of line offset and
0.035 LSB of the least-drop INL.

`signoff sim` of each bench with the change, at 10 uA:

| Row | Before (10 uA feed) | After | Corner |
|---|---|---|---|
| active_current | 620.05 uA | 578.62 uA | tt |
| iv_phase_margin | 64.84 deg | 63.25 deg | ff_hot |
| iv_phase_margin | 79.85 deg | 78.08 deg | ss_cold |
| settling | 213.3 ns | 212.1 ns | ff_hot |
| settling | | 192.1 / 168.5 / 157.9 / 125.4 ns | tt / ss_cold / ss_cold_rlow / ss_hot_rlow |
| wake | | 0.805 / 0.674 / 0.591 / 0.869 / 0.688 us | tt / ss_cold / ss_cold_rlow / ss_hot_rlow / ff_hot |
| inl_least_drop_mismatch | 1.362 LSB (9.53 uA feed, CI of 361d596) | 1.347 LSB, sample 5 | ff_cold_rhigh |

The I-V loop's margin at tt, ss_cold_rlow and ss_hot_rlow is 70.8, 74.0 and 68.8 degrees after
the change. Settling and the least-drop INL over mismatch are listed misses, and neither grew. The
figures of the whole sign-off are those of the results table.

The clean-clone CI run of commit f2e9094 gives every row at 10 uA (the results table). Against the
run of 361d596 at 9.53 uA, convert grew from 0.492 to 0.581 LSB at tt, still under 1.5 LSB; it is
the tester sequence's figure. Two runs of the tx bench at tt outside CI, with the ten bus readings
printed, placed the growth in the code-0 reading, taken 230 ns after test rises while the bus
charges from out through the 2 kOhm resistor: against the line through the code-0 and code-255
readings the others lie 0.57 to 0.58 LSB low at codes 1 to 16 with the 200 uA stage, and 0.45 to
0.46 LSB low with the 240 uA stage at 10 uA (test_lsb 0.581 and 0.461, normal updates 0.133 and
0.151 LSB).
