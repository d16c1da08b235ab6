==========================
INTRA-RUNG design review
==========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
is a failing case that they worked through by hand. The table gives its severity, what was done
and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The dump OTA output cannot reach the PMOS source gate voltage at ff and 85 C, and the same
       device cannot pass 50 uA at ss, -40 C and 1.08 V.
     - high
     - The OTA drives an nMOS device, so its output sits at an nMOS gate voltage at every corner.
       In the built cell that device is the dump line's sink and the PMOS source is fixed (see 5.1).
     - line_match and dump_phase_margin at all five corners
   * - R2
     - One gain stage leaves a code-dependent line offset of 0.25 to 0.6 mV.
     - high
     - Two stages, with the output sink sized so that the OTA output sits at the mirror's diode
       voltage (first of the mirror's own units, now of 8u/8u units beside a 16u/16u mirror,
       section 5.2).
     - line_match at all five corners
   * - R3
     - A 0.5 mV (3 sigma) dump offset fails INL in most mismatch seeds.
     - high
     - 2000 um2 input devices with the n-well tied to the pair's source, and a 16u/16u mirror,
       whose share of the offset is half that of the first 8u/8u mirror (see 5.2).
     - inl_mismatch, dnl_mismatch
   * - R4
     - The slow, low-rppd crossings can pull the root to the 0.1 V node.
     - high
     - Unit W/L of 1.4 (w=7u l=5u); the root stays above 0.16 V at ss_hot_rlow. The feedback device
       has W/L of 32 and may run in triode.
     - full_scale, inl, convert at ss_cold_rlow and ss_hot_rlow
   * - R5
     - Rf Cf at ss_cold gives 204 to 227 ns of settling with Cf of 2 pF.
     - medium
     - Cf is 1.49 pF (cmim 31.5 um square).
     - settling at ss_cold
   * - R6
     - The rung gates load the summing node with about 12 pF behind 6 kOhm at code 255.
     - high
     - I-V op-amp of about 340 uA and 150 MHz; settling is measured at code 255 both ways.
     - settling
   * - R7
     - Switch charge kicks the root, and the V-I loop was budgeted only for wake-up.
     - medium
     - V-I compensation sized for about 60 degrees; the settle bench prints the source node's
       recovery to 0.1 %.
     - settle bench, vi_recover_ns
   * - R8
     - The dump OTA's input pair adds a few pF to the summing node.
     - medium
     - Bootstrapped n-well; every loop bench holds the real OTA.
     - iv_phase_margin
   * - R9
     - The bias source stays on in power-down and charges the pin through 1 MOhm.
     - low
     - Superseded by case C6: the source is off in power-down and the pin is held at vss.
     - wake, sleep_current

2. Cases from the second review
===============================

A second reading of the plan and the specification, with no simulation, raised six more cases.
Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 33 22

   * - ID
     - Case
     - Outcome
     - Fix, or reason for none
     - Covered by
   * - C1
     - A capacitance-only extraction hides wire resistance in the legs and lines, worth up to
       0.64 LSB of DNL at code 128.
     - held
     - The ladder is drawn, and its extraction (parasitics "rc") carries wire, via and contact
       resistance of the legs, links and both lines; it replaces the schematic in every bench.
     - ladder_dnl and every row on ir_ladder
   * - C2
     - The corner of least ladder drop (ff, -40 C, 1.32 V, wcs rppd) is never run, where a line
       offset costs most INL.
     - held
     - The project's configuration intra_rung_crossings runs the dc bench there, with 30 mismatch
       samples.
     - intra_rung_crossings rows
   * - C3
     - Settling is measured only at the full-scale step, where the line conductance is least.
     - held
     - The settle bench takes all twelve steps among codes 0, 85, 170 and 255 and reports the
       worst in settle_ns.
     - settling
   * - C4
     - No row reads the test bus, so a swapped enable ships.
     - held
     - The tx bench adds the tester sequence on tbus, with its 10 pF and 1 MOhm, folds its errors
       into worst_lsb, and gives no figure when tbus follows out while test is low.
     - convert_typical, convert
   * - C5
     - A two-flop synchroniser on the reset release swallows the first two tester edges.
     - held
     - The synchroniser is dropped. test must rise while tclk is low, at least 20 ns before the
       next rising edge, and the first edge shows code 1.
     - tx (tbus sequence), ctrl_failures (the stated timing case)
   * - C6
     - Power-down still draws the 10 uA bias, which the sleep row does not count.
     - held
     - The bias source is off while pd is high, the pin is pulled to vss, and sleep_ua counts the
       ibias and vref pin currents. The wake bench starts with the pin discharged.
     - sleep_current, wake

3. Review of the built circuit
==============================

The first build was read and its ladder was run alone with ideal lines. The findings below were
worked by hand and with small linear models of the ladder and the dump loop. Each fix is in the
design now, and the table names the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - A bank that cuts the dump source to 70 uA leaves the sink at 0.12 to 0.2 mS, below the
       ladder's mid-code line conductance, so a 3.25 uA step settles in 475 to 1060 ns.
     - high
     - The sink keeps 140 uA (0.95 mS at ff_hot with the first fourteen units, 1.08 mS with
       today's eighteen in the diode run of design note 21), and the bank serves settling and
       line offset.
     - settling, line_match, active_current
   * - R11
     - 10 um2 units for less gate current fail the 30-sample DNL row in 22 % of draws at tt and
       52 % at the least-drop corner.
     - high
     - Units stay at 35 um2; a replica and one copy a leg cancel the gate current (section 5.3).
     - dnl_mismatch, dnl_least_drop_mismatch, ladder_dnl
   * - R12
     - A bank referred to ibias is 11 % off wherever rppd moves full scale, and the driver
       overlap adds charge of one sign at every toggle.
     - high
     - The bank's unit is an eighth of a follower copy of the V-I current (within 1.6 % at every
       corner); its halves are steered by sw and by the inverse of swb.
     - settling, convert
   * - R13
     - Thirds of each limit cannot close at the least-drop corner.
     - medium
     - Budgets per run: 0.05 mV systematic and 0.06 mV sigma random line offset, 20 % leakage
       residual. A 16u/16u mirror in the dump OTA meets inl_mismatch; the systematic offset is
       up to 0.11 mV and the least-drop INL over 30 samples 1.06 LSB (section 5.2).
     - inl_mismatch, inl_least_drop_mismatch, line_match
   * - R14
     - The ladder alone gives 2.34 LSB of DNL at ff_hot from gate tunnelling.
     - high
     - Leakage cancellation; the ladder's own configuration judges it on the extraction.
     - ladder_dnl, dnl and inl at ff_hot, dnl_least_drop
   * - R15
     - Each code change moves the dump line's demand by up to 40 uA, which parts the lines by
       130 mV and sets settling at 443 ns.
     - high
     - The feed-forward bank; 18 pF and 3.6 kOhm, 72 degrees at ff_hot with the 8u/8u OTA mirror
       (design note 18) and 64 degrees with the 16u/16u one (run of commit 7c012e9).
     - settling, convert, dump_phase_margin
   * - R16
     - The controller's simulation-only initial value hides every unknown from a reset test.
     - medium
     - Removed. The tx bench clears the counter with a 1 ns pulse on test.
     - tx, ctrl_reset
   * - R17
     - The circuit fault reran the whole-circuit dc sweep at every corner, and the sweep fell back
       to gmin stepping at every code at the slow corners.
     - medium
     - Both planted faults run on the ladder alone. The sweep runs in Gray order on KLU with a
       400 um gate-rail header and the bank on the drivers' own inverses (design note 13), and
       its switches are driven from ideal sources at the gate-rail level, since every flip of a
       real driver still sent Newton to a fresh operating point (design note 19). A sweep now
       takes about 12 s.
     - .ci/run time
   * - R18
     - A failed meas of a phase keeps the loop before's value.
     - low
     - Each figure is cleared before its meas, and a phase that stays cleared is an error.
     - loops
   * - R19
     - The controller's six unused step states gave full scale through the code table's default,
       so a counter that was never cleared passed the reset test (design note 23).
     - medium
     - Step 9 has its own entry and the default gives an unknown code.
     - ctrl_reset
   * - R20
     - The model read its parameter names through a string case that Icarus mis-took, and gave tau
       the power-down level; the first SFDR and match figures came from a model with no settling.
     - medium
     - Each parameter is read by its own pattern, and tests/test_ir_model.py checks that each
       lands in its own place and that a missing or garbled file stops the run.
     - sfdr, model_match
   * - R21
     - The dc sweep never holds the switch drivers, so a driver slip is invisible to every
       linearity row.
     - medium
     - model_match compares the model fitted from the dc sweep with the tx transient, which holds
       the drivers; the planted fault drivers_bit3_swapped gives 8.15 LSB there.
     - model_match

4. Review of the built design
=============================

The landed design was reviewed again as a whole: every cell, bench, the model and controller with
their benches, the faults and the configurations were read, its CI run was repeated on a clean
clone, and copies of the design with one part made ideal were run to place the settling tail. The
findings below were fixed or, where the fix failed, left open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - Settling misses at 227 ns (ff_hot), 217 ns (ss_cold) and 197 ns (tt). The dump loop
       crosses over at 1.7 to 2.1 MHz, held there by its OTA's mirror, and leaves the lines 1 to
       3 mV apart from 60 to 150 ns after a code change's kick.
     - high
     - Open. Two forms that part speed from precision were built (design note 27). Form B, a
       fast amplifier on the sink trimmed by the precise OTA, settled in 128 to 165 ns at the five
       corners with the dump loop at 5 to 9 MHz, but its precise OTA's mirror node could not
       recover after power-down, and the wake row failed: 3.4 us or more with the mirror that its
       offset needs, 1.6 to 1.9 us at the slow corners with a 16u/16u one. The built buffer stays,
       with the bank's complements matched (R25). Form A, a capacitively coupled fast path
       beside the precise OTA, settled in 133 to 168 ns and did not wake within 4 us either.
     - settling, pending
   * - R23
     - The least-drop INL over 30 samples is 1.06 LSB, from the dump OTA's random offset.
     - high
     - Open with the built buffer. Form B's 5000 um2 pair and 32u/64u mirror gave 0.056 mV of
       offset sigma and 0.80 LSB there, and the 8000 um2 pair with a 48u/96u mirror 0.050 mV, but
       that form failed the wake row (design note 27).
     - inl_least_drop_mismatch, pending
   * - R24
     - The dc bench drove the switch gates from behavioural sources in place of ir_drivers.
     - medium
     - The dc bench holds ir_core with its drivers and walks the codes as a transient staircase,
       about 50 CPU seconds a run, within 0.001 LSB of the behavioural sweep (design note 26).
     - dc at every corner and sample
   * - R25
     - The bank's halves were gated one output-stage delay ahead of their legs.
     - low
     - The drivers give matched complements: a transmission gate and an inverter after each nor,
       and skewed output stages with a switch gate's load, within 0.17 ns of the switches' edges at
       tt, ss_cold and ff_hot (design note 25).
     - settling
   * - R26
     - A denser dump mirror drags the sink's current up, because the sink's gate sits at the
       mirror's diode voltage.
     - high
     - Form B freed the sink (80 uA, 566 uA in all at tt); its trade came back as the wake-up
       (design note 27). The built buffer stays; the core draws 578.6 uA at tt (design note 33).
     - active_current
   * - R27
     - model_match reads both sides where they have settled, so a model with no time constant
       passes it, and no power-down release is compared.
     - medium
     - The model bench prints track_25ns_lsb to track_150ns_lsb after each tx edge, and
       wake_track_lsb and wake_after_lsb over the wake bench's release.
     - model bench (printed figures)
   * - R28
     - Two fault comments named the wrong catching row.
     - medium
     - The ladder unit fault says LVS catches it. The driver fault is aimed at sfdr, because the dc
       bench now holds the drivers and the model fitted from it carries the slip.
     - the faults
   * - R29
     - No wire load on the dump line, iref, vg or the switch-gate nets, and an ideal 0.1 Ohm
       resistor in ir_bias.
     - medium
     - Estimated loads in ir_core on all of them (20 to 60 fF), and ibias wired straight to the
       mirrors' gates.
     - every bench
   * - R30
     - The settle bench passed a step that never moved.
     - low
     - Each step's settled value must lie within 2 LSB of its code, or no figure is printed.
     - settle
   * - R31
     - The flow reported setup at the slow corner and hold at the fast corner only.
     - low
     - Setup and hold at both corners are printed, and the gated figures are the worse of the two.
     - flow

5. Review of the rebuilt dump loops and the wake-up
===================================================

The landed design was read again with its two rebuilt dump loops, its CI run on a clean clone was
repeated, and the wake bench was run on form B with the dump cell's nodes saved and on the built
buffer from the power-down operating point. The findings below were fixed or, where the fix
failed, left open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R35
     - The wake bench released only after 5 us of power-down that followed an active interval.
       From the power-down operating point the built buffer woke in 0.61 to 0.83 us against 0.57
       to 0.72 us, so neither start bounds the other.
     - medium
     - The bench releases from both starts, judges both against the midscale level of the active
       interval, and reports the worse (design note 29).
     - wake at five corners
   * - R36
     - Form B woke in more than 4 us. Its precise OTA's mirror node, about 100 pF on a 5 uA
       half-tail, climbed at 0.05 V/us after release, and the trim loop passed that to the lines
       (31, -15 and 4 mV apart at 1, 2 and 3 us).
     - high
     - Open. A held-trim buffer was built (design note 31): a switch ties the precise OTA's output
       to its diode node in power-down and for a hold after release, so the fast path holds the
       line alone while the precise path wakes. It woke in 0.97 to 1.14 us at the five corners,
       settled in 116 to 154 ns and gave 0.050 mV of offset sigma, but with it the dc staircase
       stopped on a timestep too small in 1 to 3 of its 71 runs, so the five-transistor buffer
       stays. The wake budget of each variant was written before its wake-up was simulated.
     - wake, wake_mismatch, settling (pending)
   * - R37
     - Poles inside the trim loop (the mirror's doublet, gate resistors, the integrator) near its
       crossover make it ring.
     - high
     - In the held-trim buffer the trim loop crossed over at 53 to 78 kHz with 66 to 94 degrees,
       the integrator's 57 pF near the mirror node's 74 pF so that their doublet nearly cancels,
       and the gate resistors' pole near 0.3 MHz. Not in the design (R36).
     - design note 31
   * - R38
     - A resistor in front of a large pair is a slow pole inside the trim loop, and without it the
       pair's gates load sum.
     - high
     - Without its 12.5 kOhm resistors the held-trim buffer's I-V loop kept 46.8 degrees at code 0
       with the test bus closed (ff_hot), so they stayed. A bypass across the one on sum kicked the
       output by 1.35 mV when it opened, so there was none, and during the hold sum was cut off
       from the pair. Not in the design (R36).
     - design note 31
   * - R39
     - A timed release spreads two to one over the corners and ends either too early or too late.
     - high
     - In the held-trim buffer the hold's end no longer set the wake-up: the one-shot outlasted the
       precise path at its slowest corner (9.9 to 12.2 us), and the wake bench printed its release.
       Not in the design (R36).
     - design note 31
   * - R40
     - The supply budget did not close with a larger precise tail.
     - medium
     - The held-trim buffer drew 572.4 uA at tt (20 uA precise tail, 30 uA fast line pair, 6 uA
       trim pair, 80 uA sink and source). The five-transistor buffer stays (R44). Open.
     - active_current
   * - R41
     - The model's single time constant from the full-scale rise missed mid-code steps by up to
       35 LSB, and 0.94 LSB after the wake time.
     - medium
     - A second-order step with a dead time, fitted by least squares over the settle bench's
       twelve steps at each corner, and the release played from the wake bench's waveform (design
       note 30).
     - model bench (printed track figures)
   * - R42
     - Form A was no easier to wake, because its well-tied tail crept for microseconds. The wake
       row needs the fast path alone to hold the lines within 0.71 mV at the worst sample.
     - high
     - In the held-trim buffer the tail's climb was in the budget and its charge went to the dump
       line's fast loop during the hold, but its fast path's own offset was 0.83 mV sigma, and four
       of 8 mismatch samples waited for the trim (up to 11.7 us). A fast path of 0.32 mV sigma (V3)
       woke within 1.42 us over the same samples but settled in 229 ns. Open.
     - design note 31
   * - R43
     - At ff, 1.08 V, 85 C the replica sat 0.13 V below the ladder's channels; 0.83 LSB of DNL over
       30 samples.
     - high
     - Replica held on the dump line; series links matched to the rungs' wire. 0.41 LSB.
     - dnl_hot_lv_mismatch, design note 32
   * - R44
     - The benches fed ibias 9.53 uA through 1 MOhm; at 10 uA the core drew 620 uA at tt.
     - medium
     - 20 MOhm shunt in every bench; I-V second stage 200 uA. 578.6 uA.
     - active_current, design note 33

6. Changes found in design
==========================

6.1 Dump-line buffer topology
-----------------------------

The plan's buffer (OTA, nMOS device, PMOS mirror onto the dump line) was built first. Its loop
has two integrating nodes and a non-inverting output path, so no Miller capacitor fits. A zero
at the OTA output made it stable, but after a full-scale step the lines stayed 113 mV apart at
150 ns and took up to 2 us to meet. The built buffer drives an nMOS sink on the dump line
against a fixed PMOS source, an inverting stage that takes a Miller capacitor.

6.2 Offset against speed
------------------------

The dump OTA's mirror sets both its input-referred offset and a pole inside the dump loop. With
8u/8u mirror devices and the sink made of the same units, the systematic line offset was 0.02 to
0.05 mV at every corner, but the random offset was about 0.19 mV sigma against 0.06 mV, and
inl_mismatch missed at 1.17 LSB. The mirror's share of the offset falls as 1/L at a fixed
overdrive, so the mirror is now 16u/16u, and the sink is eighteen 8u/8u units sized to sit near
the mirror's diode voltage, since a sink of 16u/16u units puts too much gate on the OTA output
(design note 21). Both mismatch rows at tt are then met (0.77 LSB of DNL and 0.63 LSB of INL),
the least-drop INL over 30 samples falls from 2.17 to 1.06 LSB, and the systematic line offset
grows to at most 0.11 mV (ss_cold). The mirror's slower pole leaves a tail on the steps to low
codes, so settling grows from 201 to 227 ns (ff_hot); both misses stay in signoff/pending. These
figures come from a `signoff run` of the three configurations on a copy of commit 48870de.

6.3 Gate-leakage cancellation
-----------------------------

Every conducting unit tunnels gate current from vg into the ladder, and each bit routed to the
output line loses a nearly fixed share of it, so the error follows the number of set bits. Two
units with their ends tied form a replica, which two pMOS devices at equal currents hold on the
dump line's potential, so it tunnels at the ladder's own oxide voltage; its current sets a narrow
diode. Eight copies, one a leg, draw each bit's loss from the line that the leg is on, through two
small switches on the leg's own gate signals, so a copy is never cut. The ladder alone goes from
2.34 to 0.029 LSB of DNL at ff_hot on the schematic, and to at most 0.036 LSB at twelve corners.
A serpentine in each series link matches its wire to half a rung path's, and the extracted ladder
alone gives 0.013 to 0.077 LSB at the corners of design note 32.

6.4 Feed-forward bank
---------------------

The plan's bank is eight nMOS sinks on the dump line, drawing from it while their leg is on the
output line. The built bank is eight PMOS sources that feed the dump line while their leg is on it,
so the line's net demand is one LSB at every code. The sinks would draw up to 40 uA more at code 0
through their spill path, about 610 uA in all against the 600 uA limit, while the sources let the
fixed dump source fall from 180 to 140 uA. A source steered off the line goes to a spill diode and
is never opened.

6.5 Dump buffer with a held trim, not in the design
---------------------------------------------------

The precise OTA's mirror, which its offset needs, holds the dump loop near 2 MHz. The rebuilt
buffer drove the sink from a fast amplifier and let the precise OTA only trim that amplifier's
balance, through a trim pair of about a fifth of the line pair's transconductance. Forms with that
division woke in more than 4 us, because the trim passed the precise path's slow recharge to the
line, so a switch tied the OTA's output to its own diode node in power-down and for about 10 to
12 us after release. The trim then added nothing until the precise path had settled, and the
wake-up rested on the fast path alone (design note 31). It met settling, the least-drop INL and
the wake row at the five corners, but the dc staircase did not complete on every run with it, so
the five-transistor buffer stays.
