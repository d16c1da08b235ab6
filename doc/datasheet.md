# INTRA-RUNG datasheet

## 1. Description

INTRA-RUNG is an 8-bit current-steering DAC for a duty-cycled radio's transmit baseband on IHP
SG13G2. It updates at 4 MS/s from a single 1.08 to 1.32 V supply between -40 and 85 C. The scaling
network is a MOSFET-only R-2R ladder after Gonçalves, Montoro and Schneider ("A D/A converter based
on a transistor-only R-2R ladder network", sections III and IV). Every unit is the same triode
sg13_lv_nmos device (w=7u l=5u), and all conducting units share one gate voltage, so the current
divides by two at each node whatever the units' absolute resistance.

The output is

    out = vtap35 + code * (vtap10 / R_vi) * R_f / 256

with vtap35 = 0.35 V and vtap10 = 0.1 V tapped from vref, R_vi = 2.5 kOhm and R_f = 12.5 kOhm, both
made of the same rppd unit. One LSB is 1.953 mV and code 255 gives 0.848 V. The ladder is drawn
(section 6), and every figure in section 7 comes from its extraction with the transistor schematic
of every other block. No real-number model exists yet, so no figure comes from a model.

## 2. Pins

The pins are listed below. Digital pins are 1.2 V CMOS levels.

| Pin       | Direction | Function                                                  |
|-----------|-----------|-----------------------------------------------------------|
| vdd, vss  | supply    | 1.08 to 1.32 V, shared by the analog blocks and drivers   |
| code[7:0] | input     | DAC code                                                  |
| pd        | input     | power-down when high                                      |
| test      | input     | test mode when high                                       |
| tclk      | input     | tester clock, up to 4 MHz                                 |
| ibias     | input     | 10 uA into the pin; off while pd is high                  |
| vref      | input     | 0.6 V reference                                           |
| out       | output    | 0.35 to 0.85 V, into 2 pF                                  |
| tbus      | analog    | test bus, into 10 pF and 1 MOhm when tested               |

The taps are set for a 1 kOhm vref source. The divider draws 5 uA, which lowers both taps by
0.8 %, so code 0 sits at 0.347 V.

## 3. Operation

### 3.1 Conversion

The switch drivers are make-before-break: on every change the switch being turned on rises about
0.3 to 1.5 ns before its partner falls, so no leg is left open. Half-width charge dummies on both
lines return the channel charge that the switching pair moves, on the same edge. The dump-line
buffer follows the output line, not the 0.35 V tap, so the I-V op-amp's offset moves both lines
together and only the buffer's offset enters the transfer.

Every conducting unit tunnels gate current from its gate at vdd into the ladder, and each bit that
is routed to the output line loses a nearly fixed share of it. Two units with their ends tied form
a replica, held near the ladder's channel potential by a pMOS with its gate at vss, and one copy a
leg, sized to that bit's loss, draws the loss from the line that the leg is on.

The dump buffer is a five-transistor OTA with 2000 um2 PMOS inputs and a 16u/16u nMOS mirror,
driving a Miller-compensated nMOS sink (140 uA in eighteen 8u/8u units, 1.08 mS at ff, 85 C in
the diode run of design note 21) against a fixed PMOS source. A feed-forward bank of PMOS
sources, an eighth of full scale copied from the V-I converter's current and binary-weighted,
feeds each leg's share into the dump line while that leg is on it, so the sink carries the same
current at every code and a code change does not step the loop. The bank's halves follow the legs
through the drivers' overlap, and a half that is off the line goes to a spill diode.

The specification describes the buffer as a five-transistor OTA driving a PMOS source device in
unity feedback. In that form the OTA output must sit at the PMOS gate voltage, 0.2 to 0.5 V away
from the OTA mirror's diode voltage over the corners and supplies, which costs about 1 mV of
systematic line offset for every 0.1 V against the 0.2 mV limit, and at ff_hot that gate voltage
is beyond the OTA's output range. The built buffer therefore drives an nMOS sink sized so that its
gate sits within about 10 mV of the mirror's diode voltage over the corners (a run of the two
devices alone, design note 21), and the PMOS source
supplies a fixed current. The sink is not made of the mirror's own 16u/16u units, whose gate area
on the OTA output would cost 25 degrees of the dump loop's margin in a trial; the remaining
difference gives up to 0.11 mV of systematic line offset (ss_cold, in the clean-clone run of commit
7c012e9).

### 3.2 Power-down

With pd high the bias lines go to their rails, which turns every mirror off, the reference divider
is cut at its foot, and the gate rail vg of the ladder and its drivers is grounded. The ibias source
must be off while pd is high, and the pin is held at vss. Supply, ibias and vref currents all count
in the sleep figure.

### 3.3 Test mode

While test is high the test bus is connected to out and the controller overrides the code. It shows
code 0, then steps on each rising tclk edge through 1, 2, 4 to 128 and 255, where it holds. test low
clears the step counter at once. Its release is not synchronised: test must rise while tclk is low,
at least 20 ns before the next rising tclk edge, and the first such edge shows code 1. A 2 kOhm
resistor in the bus path isolates the 10 pF load from out; the tester grades each bit against the
bus's own code-0 and code-255 levels.

## 4. Blocks

The cells are listed below, each in spice/.

| Cell       | Contents |
|------------|----------|
| ir_bias    | input diode on the ibias pin, PMOS line, rppd divider, gated gate rail vg |
| ir_vi      | folded-cascode op-amp with PMOS inputs and a wide-swing cascoded load, nMOS feedback device, follower copy of the current for the bank |
| ir_ladder  | 33 units, 16 charge dummies, gate-leakage replica and eight steered copies |
| ir_drivers | eight make-before-break driver pairs on vg, with the inverses for the bank |
| ir_iv      | two-stage Miller op-amp, PMOS inputs, 12.5 kOhm and 1.49 pF feedback |
| ir_dump    | 5T OTA (20 uA) with 2000 um2 inputs and a 16u/16u mirror, Miller-compensated nMOS sink against a 140 uA PMOS source, feed-forward bank |
| ir_tbus    | transmission gate and 2 kOhm isolation resistor |
| ir_ctrl    | test controller, SystemVerilog, run through d_cosim with the kit's sg13g2_buf_2 outputs |

## 5. Verification

Each row of the sign-off limits has one bench, listed below. All run at the five corners tt,
ss_cold, ss_cold_rlow, ss_hot_rlow and ff_hot; the dc bench also runs 30 fixed-seed mismatch
samples at tt, and the project's crossings configuration runs it at ff, -40 C, 1.32 V and wcs rppd,
the corner of least ladder drop, with 30 samples. Every bench that holds the ladder simulates its
extraction.

| Bench  | Figures                                            | Method                                             |
|--------|----------------------------------------------------|----------------------------------------------------|
| dc     | dnl_lsb, inl_lsb, reversals, line_mv, zero_v, full_v | dc sweep of all 256 codes in Gray order, endpoint fit |
| settle | settle_ns, vi_recover_ns                           | all twelve steps among codes 0, 85, 170 and 255     |
| wake   | wake_us                                            | 5 us of power-down, then release at code 128       |
| supply | active_ua, sleep_ua                                | transient at codes 0, 128 and 255, then power-down |
| loops  | vi_pm_deg, iv_pm_deg, dump_pm_deg                  | Tian's method at codes 0, 128, 255, bus open and closed |
| tx     | worst_lsb                                          | 32 updates at 4 MS/s, then the tester sequence on tbus |
| ladder | dnl_lsb                                            | the drawn ladder alone, lines held at 0.35 V, 40 uA sunk from the root |

Two planted faults are caught on the ladder's own configuration: a series unit entered at l=4u in
the schematic, and a missing via column on one leg in the layout script, both by LVS. The
controller's self-checking bench, its reset test and its OpenROAD flow and the real-number model
are not built yet; their rows stand in signoff/pending.

## 6. Layout

The ladder is drawn by layout/ir_ladder.py as a unit array with a ring of 31 dummy units. Rung k
sits in column 3-k and its two switches in the mirror column k-3, so a gradient along the rows
cancels within each leg. Each leg runs out on Metal2 and back on Metal4, so every leg has the same
length, width and via count to each line, and the output and dump lines are 6 um straps on Metal3
and Metal4, labelled at the ends where the I-V converter and the dump buffer connect. The script's
own estimate is 5.40 Ohm from each rung to the output line, 5.93 Ohm to the dump line and 0.65 Ohm
along each line. The layout passes the kit's DRC with zero errors and matches the schematic in LVS,
and the project's own measurement finds the worst N+ area 8.45 um from a substrate tie (LU.b, limit
20 um) and no wide-metal spacing violation. The picture below is made by `make layout-png`.

![Drawn ladder](ladder_layout.png)

## 7. Results

The figures below come from `.ci/run` on a clean clone of commit 7c012e9 (2026-12-25), which runs
`signoff run` on signoff/intra_rung.toml, signoff/intra_rung_crossings.toml (the least-drop rows)
and signoff/ladder.toml (ladder_dnl). Each figure comes from the extracted ladder with the
transistor schematic of every other block; none comes from a model. The corner is where the
figure is worst; mismatch rows name their worst sample.

<!-- results table: generated by scripts/results_table.py, do not edit -->

The figures below come from a test. Each is the worst over the corners (or samples) that its row names.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| dnl | &le; 0.8 LSB | 0.1855 LSB | ff_hot | transistors, extracted ladder | met |
| dnl_mismatch | &le; 0.8 LSB | 0.7688 LSB | tt sample 17 | transistors, extracted ladder | met |
| inl | &le; 1 LSB | 0.2707 LSB | ss_cold | transistors, extracted ladder | met |
| inl_mismatch | &le; 1 LSB | 0.6262 LSB | tt sample 18 | transistors, extracted ladder | met |
| inl_stretch | &le; 0.5 LSB | 0.2707 LSB | ss_cold | transistors, extracted ladder | stretch, met |
| monotonic | &le; 0 codes | 0 codes | tt | transistors, extracted ladder | met |
| line_match | &le; 0.2 mV | 0.1096 mV | ss_cold | transistors, extracted ladder | met |
| zero_scale | 0.34 to 0.36 V | 0.3455 V | ff_hot | transistors, extracted ladder | met |
| full_scale | 0.825 to 0.875 V | 0.8336 V | ss_hot_rlow | transistors, extracted ladder | met |
| settling | &le; 200 ns | 227 ns | ff_hot | transistors, extracted ladder | missed, pending |
| wake | &le; 1.5 us | 0.7409 us | ss_hot_rlow | transistors, extracted ladder | met |
| wake_stretch | &le; 0.5 us | 0.7409 us | ss_hot_rlow | transistors, extracted ladder | stretch, missed |
| active_current | &le; 600 uA | 596.1 uA | tt | transistors, extracted ladder | met |
| sleep_current | &le; 1 uA | 0.622 uA | ff_hot | transistors, extracted ladder | met |
| vi_phase_margin | &ge; 50 deg | 60.43 deg | ss_cold | transistors, extracted ladder | met |
| iv_phase_margin | &ge; 50 deg | 64.14 deg | ff_hot | transistors, extracted ladder | met |
| dump_phase_margin | &ge; 50 deg | 64.27 deg | ff_hot | transistors, extracted ladder | met |
| convert_typical | &le; 1.5 LSB | 0.5145 LSB | tt | transistors, extracted ladder | met |
| convert | &le; 1.5 LSB | 0.5145 LSB | tt | transistors, extracted ladder | met |
| sfdr | &ge; 44 dBc | no figure |  | model | there is no [[bench]] named model yet |
| model_match | &le; 0.5 LSB | no figure |  | model and transistors | there is no [[bench]] named model yet |
| ctrl_failures | &le; 0 checks | no figure |  | RTL, Icarus | there is no [[bench]] named ctrl yet |
| ctrl_checks | &ge; 10 checks | no figure |  | RTL, Icarus | there is no [[bench]] named ctrl yet |
| ctrl_reset | &le; 0 outputs | no figure |  | RTL, Icarus | there is no [[bench]] named ctrl yet |
| flow_violations | &le; 0 count | no figure |  | routed ir_ctrl | there is no [[bench]] named flow yet |
| flow_setup | &ge; 0 ns | no figure |  | routed ir_ctrl | there is no [[bench]] named flow yet |
| flow_hold | &ge; 0 ns | no figure |  | routed ir_ctrl | there is no [[bench]] named flow yet |
| dnl_least_drop | &le; 0.8 LSB | 0.1448 LSB | ff_cold_rhigh | transistors, extracted ladder | met |
| inl_least_drop | &le; 1 LSB | 0.1564 LSB | ff_cold_rhigh | transistors, extracted ladder | met |
| inl_least_drop_mismatch | &le; 1 LSB | 1.059 LSB | ff_cold_rhigh sample 18 | transistors, extracted ladder | missed, pending |
| dnl_least_drop_mismatch | &le; 0.8 LSB | 0.7311 LSB | ff_cold_rhigh sample 17 | transistors, extracted ladder | met |
| line_match_least_drop | &le; 0.2 mV | 0.026 mV | ff_cold_rhigh | transistors, extracted ladder | met |
| ladder_dnl | &le; 0.8 LSB | 0.2153 LSB | ff_hot | extracted ladder alone | met |

<!-- end of results table -->

The open rows stand in signoff/pending with their reasons, and the design notes keep each attempt.
The 16u/16u mirror of the dump OTA meets both mismatch rows at tt but leaves a slower tail on the
steps to low codes, so settling is 227 ns at ff_hot (design note 21). At the range crossings
outside CI (doc/crossings.md, commit 48870de) the dc bench's DNL over 30 samples at ss_cold_rlow
is 0.84 LSB and settling at ff, 85 C, 1.32 V with wcs rppd is 249 ns; both miss. Noise has not
been estimated yet.
