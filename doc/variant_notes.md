# Dump-line buffer, variant V2: first cut

## 1. Design

The dump line is driven by a fast amplifier whose line pair compares sum with the dump line (dsense). The pair's mirror load is no longer tied to the sink's current density. Its output y drives one unit of that mirror, and the unit's current is turned round by a PMOS mirror into a diode of the sink's own 10u/1u unit, which gates an 80 uA nMOS sink against an 80 uA PMOS source on pb. Because the unit on y carries a unit's current, y rests on the mirror's diode voltage at every corner whatever voltage the sink's gate needs. A 15 pF Miller capacitor with a 2.6 kOhm zero resistor runs from y to the dump line.

A second pMOS pair on the fast amplifier's cascode nodes compares o, the precise OTA's output on its integrator, with m, the precise OTA's own diode node. It carries 4 uA against the line pair's 20 uA and has about a seventh of the line pair's transconductance (29 uS against 210 uS at tt). The precise OTA is a five-transistor OTA with an 8000 um2 pMOS pair a side (n-well on the common source, gates straight on the lines), form B's 48u/96u mirror and a 20 uA tail. Its output o sits on 20 pF of cmim and the 36 pF gate of the leakage dummy.

An nMOS switch ties o to m while the signal `hold` is high. `hold` is high in power-down and for a fixed time after release. A pMOS on pb charges a 5.4 pF cmim from zero, an nMOS resets it while vg is low, and three inverters (the first one long) make `hold` from the ramp. The one-shot draws no current in sleep. The feed-forward bank is unchanged.

Candidate (a), the current-mode second stage, was chosen over the folded cascode (b) after a hand estimate. In (b) the output sits near the PMOS loads' diode voltage (0.45 to 0.6 V), while the sink's gate needs 0.2 to 0.35 V, so (b) needs either a dense sink (low transconductance) or a gain near 2000 to hold the systematic offset under 0.1 mV. In (a) the systematic offset is set by current ratios divided by the first stage's gain, and the transconductance of the second stage is the unit's gm/Id times the sink current, about 10 x 80 uA. The poles of (a) are the mirror's doublet, the turn-round's diode (about 50 MHz with 1u/1u devices) and the sink's diode.

The main sizes and their reasons are listed below.

| Device                      | Size                                  | Reason                                                                 |
|-----------------------------|---------------------------------------|------------------------------------------------------------------------|
| fast line pair              | 40u/2u, 5 fingers a side, 20 uA tail  | weak inversion, 0.15 mV sigma from the pair, low input capacitance     |
| pMOS cascodes (gate on vss) | 20u/0.5u                              | equal pair drain voltages on both sides, headroom for y                 |
| fast mirror                 | four 16u/12u units a side             | offset share near 0.5 of the pair's gm; y near 0.3 V keeps output resistance at ff_hot |
| unit on y and its cascode   | 16u/12u, cascode 8u/1u on the tail    | y rests on the diode voltage; cascode keeps the unit's drain off vdd    |
| turn-round                  | 1u/1u, 2 to 14                        | 2.8 uA to 20 uA; 1u/1u keeps its pole near 50 MHz (2u/2u rang at 8 to 16 MHz) |
| sink diode, sink, source    | 20u/1u, 80u/1u, eight 4u/2u on pb     | 80 uA; 90 uA left 589.6 uA at tt                                       |
| trim pair                   | 16u/4u, 4 uA tail                     | a seventh of the line pair; 64 um2 keeps its own offset at 0.05 mV on the line |
| precise pair                | two hundred 5u/8u units a side        | 8000 um2; 5u/8u raises the source-gate voltage for 0.11 V at ff_hot, where 10u/4u left 0.06 V |
| precise mirror, tail        | 48u/96u, 20 uA                        | as specified; 30 uA left o railing at ff_hot                            |
| trim hold switch            | nMOS 4u/0.5u                          | small injection (about 0.1 mV on o, 0.01 mV on the line)               |
| one-shot                    | 1u/16u pMOS on pb, 60u x 60u cmim     | 7.3 us at tt, 6.8 to 8.2 us over the corners                           |
| power-down clamp            | pMOS 0.5u/0.5u from vdd to the turn-round's diode, gate on vg | the y branch leaks 50 nA at ff_hot in power-down, which the turn-round copied seven times into the sink diode |

## 2. Wake budget

The budget below was written from the cell's operating points before the first wake run. The slowest corner is ss_hot_rlow, with an 18.1 uA tail, m resting at 0.507 V, 45.6 uS in one mirror device and 224 uS in the precise pair.

| Term                                                                                  | Hand figure |
|---------------------------------------------------------------------------------------|-------------|
| t_bias                                                                                | 0.3 us      |
| precise tail node, 2 x 23 pF of pair gate, 0 to 0.63 V on 18.1 uA                    | 1.6 us      |
| m and o tied by the switch, 72 pF + 56 pF, 0 to 0.40 V on 18.1 uA                     | 2.8 us      |
| their approach to 0.507 V, tau = 128 pF / (2 x 45.6 uS) = 1.4 us, from 100 mV to 14 mV | 2.75 us     |
| precise path up, and the hold needed                                                   | 7.5 us, at least 8 us |
| trim loop after the hold, crossover 283 uS x 0.1 / (2 pi 56 pF) = 80 kHz               | tau 2 us    |
| lines within 0.71 mV from the fast path alone                                          | about 0.6 us |

The 14 mV criterion comes from C_m / C_o = 1.29: after the hold opens, o gains 0.29 of m's remaining rise, which reaches the line through the trim ratio.

The simulated figures are set out below against the budget (wake bench, c66edb7, same circuit as the final cell in active mode).

| Figure                                   | tt        | ss_cold   | ss_cold_rlow | ss_hot_rlow | ff_hot    |
|------------------------------------------|-----------|-----------|--------------|-------------|-----------|
| hold release, both starts                | 7.29 us   | 8.18 us   | 8.18 us      | 7.85 us     | 6.76 us   |
| output after the release, worst          | 0.16 LSB  | 0.03 LSB  | 0.03 LSB     | 0.07 LSB    | 0.27 LSB  |
| lines apart 0.5 / 1 / 1.5 us, short start | -10.4 / -0.18 / -0.15 mV | -7.6 / 0.05 / 0.11 mV | -8.3 / 0.06 / 0.11 mV | -18.9 / -0.22 / 0.03 mV | 4.5 / -0.51 / -0.50 mV |
| lines apart 0.5 / 1 / 1.5 us, from the power-down point | -8.1 / -1.65 / -0.20 mV | -5.1 / -1.53 / -0.15 mV | -5.1 / -1.60 / -0.14 mV | -21.7 / -2.85 / -0.24 mV | -10.5 / -1.01 / -0.49 mV |
| wake, short start                        | 0.99 us   | 1.12 us   | 1.04 us      | 1.12 us     | 1.04 us   |
| wake, from the power-down point          | 1.54 us   | 1.95 us   | 1.70 us      | 1.67 us     | 1.40 us   |

The hold and the hand-over behave as budgeted. At tt, after a short power-down, m reached its resting voltage within 2 mV about 5 us after release, the hold spread only 1.2 to 1 over the corners because the ramp and the tail both run on pb, and after every release the trim moved the line monotonically from the fast path's offset to the precise one while the output stayed within 0.27 LSB of midscale.

The wake row is lost before the hold matters. The budget had no term for the precise pair's gate charge. The pair's gate capacitance on sum (about 20 pF) carries the tail node's charging current and, as m rises toward the tail, the drain-side part of the gate charge, and the I-V converter turns that current into an output error. From the power-down point the output was still 118 mV low at 0.6 us while the precise tail charged, and it then crept by about 1.8 mV while m rose. A copy with the sum-side gate moved to dsense woke in 1.09 us from the power-down point and 0.67 us after a short power-down, so this term sets the wake row.

## 3. Results

The figures of the final circuit are listed below, with the command and commit of each. The corner runs used `signoff sim signoff/intra_rung.toml BENCH --corner tt,ss_cold,ss_cold_rlow,ss_hot_rlow,ff_hot -j 3 --samples 0` on c66edb7. Commit e5cb522 adds only the power-down clamp, which is off while active, and the rows it can touch were rerun on e5cb522.

| Row                                   | tt       | ss_cold  | ss_cold_rlow | ss_hot_rlow | ff_hot   | Target           | Commit  |
|---------------------------------------|----------|----------|--------------|-------------|----------|------------------|---------|
| settle_ns                             | 273.7    | 291.1    | 270.3        | 381.4       | 319.4    | 200              | c66edb7 |
| vi_pm_deg                             | 60.8     | 60.4     | 60.9         | 83.7        | 68.2 (log) | 50             | c66edb7 |
| iv_pm_deg                             | 65.2     | 73.2     | 66.8         | 61.3        | 54.0 (log) | 50             | c66edb7 |
| dump_pm_deg                           | 53.8     | 62.6     | 58.6         | 52.3        | 44.6 (log) | 50             | c66edb7 |
| dump loop crossover                   | 1.83 to 1.94 MHz | 1.93 to 2.05 MHz | 1.87 to 1.98 MHz | 1.31 to 1.37 MHz | 1.68 to 1.76 MHz | 6 MHz | c66edb7 |
| trim_pm_deg (crossover)               | 81.1 (66 kHz) | 81.5 (69 kHz) | 81.5 (69 kHz) | 83.5 (47 kHz) | no crossing | 60  | c66edb7 |
| wake_us (short / power-down start)    | 1.54 (0.99 / 1.54) | 1.95 (1.12 / 1.95) | 1.70 (1.04 / 1.70) | 1.67 (1.12 / 1.67) | 1.40 (1.04 / 1.40) | 1.2 | c66edb7 |
| line_mv                               | 0.020    | 0.008    | 0.010        | 0.034       | 0.194    | 0.2              | c66edb7 |
| inl_lsb / dnl_lsb (nominal)           | 0.09 / 0.17 | 0.10 / 0.19 | 0.11 / 0.21 | 0.09 / 0.13 | 0.35 / 0.25 |               | c66edb7 |
| dump cell offset, nominal             | -0.008 mV | 0.001 mV | 0.001 mV    | -0.008 mV   | -0.186 mV |                 | c66edb7 |
| fast path alone (hold closed), nominal | -0.223 mV | 0.014 mV | 0.014 mV   | -0.106 mV   | -0.610 mV | 0.2 mV          | c66edb7 |
| active_ua                             | 581.8    |          |              |             | 615.6    | 585 at tt        | e5cb522 |
| sleep_ua                              | 0.036    |          |              |             | 0.760    | 1 at ff_hot      | e5cb522 |

At ff_hot the loops bench printed no figures, because the trim loop's gain at 10 Hz stays under 20 dB there (the precise pair is at the edge of saturation). The ff_hot loop margins in the table are the least of the bench's per-loop log lines.

The mismatch runs at tt are listed below.

| Run                                                        | Result                                          | Target   | Commit  |
|------------------------------------------------------------|-------------------------------------------------|----------|---------|
| dump cell offset, 30 samples (`signoff sim signoff/outside_ci/dump_offset.toml dump_offset -j 3`) | sigma 0.076 mV, -0.148 to 0.162 mV | 0.05 mV | c66edb7 |
| the same run                                               | sigma 0.057 mV, -0.160 to 0.113 mV              | 0.05 mV  | e5cb522 |
| fast path alone, 30 samples (bench copy with ir_dump's vg held low) | sigma 0.27 mV, -0.795 to 0.293 mV | about 0.3 mV | c66edb7 |
| wake, 8 samples (`--samples 8`)                            | 1.46 to 1.90 us (short start 0.95 to 1.06 us), hold 6.92 to 7.54 us | 1.5 us | c66edb7 |

The clamp is one more instance, so the samples of e5cb522 draw other values for the devices after it, and the two offset runs are two draws of the same active circuit. The wake bench on e5cb522 gave 1.544, 1.670 and 1.407 us at tt, ss_hot_rlow and ff_hot, within 7 ns of c66edb7, with the same hold releases.

The fast path's offset was measured by an uncommitted copy of the dump_offset bench that grounds ir_dump's vg pin alone, which holds the one-shot in reset and keeps the switch closed. On e5cb522 that method also closes the new clamp and stops the fast path, so the fast-path rows stay on c66edb7, whose active circuit is the same.

## 4. Not run

The least-drop INL over 30 samples (`signoff/intra_rung_crossings.toml dc`) was not run, because the cell's offset sigma (0.076 mV) is above 0.05 mV. Supply was run at tt and ff_hot only. The dc bench's 30-sample rows, tx, model, the crossings outside CI and the I/Q configuration were not run. The datasheet, design notes and design review were not edited.

## 5. Failures, causes and fixes

| Failure | Cause | Fix or state |
|---------|-------|--------------|
| Dump loop unstable in the first cut (margin -78 deg at 4.8 MHz) | the precise pair's gate capacitance, about 20 pF on the dump line without gate resistors, puts the second pole at gm2 / C near 2 MHz, with gm2 = (gm/Id of the unit on y) x 80 uA, about 0.9 to 1.1 mS | weakly inverted pair and a 15 pF Miller capacitor: 52 to 63 deg at 1.3 to 2.0 MHz, 44.6 deg at ff_hot |
| Settling 270 to 381 ns | the crossover stays near 2 MHz, and the precise gate on sum also slows the I-V loop. The steps to and from codes 0 and 255 are worst, 19 to 32 LSB at 100 ns and up to 5.8 LSB at 200 ns, larger than at 150 ns, so they still ring. With 10 pF the loop gain came back to -1.5 dB near 16 MHz through the pair's coupling to sum | open; form B met the row with 20 kOhm gate resistors (220b6b6) or a 5000 um2 pair (c1eb5ed) |
| Ringing at 8 to 16 MHz in the dump loop | the turn-round's 2u/2u diode pole inside the Miller loop | 1u/1u turn-round devices |
| Precise pair in triode at ff_hot (10u/4u units, 0.06 V across the pair) | low source-gate voltage of a deeply weak pair at ff_hot | 5u/8u units (0.11 V), at the cost of 35 pF of gate against 23 pF |
| Fast-path systematic offset -0.61 mV at ff_hot and -0.22 mV at tt (target 0.2 mV) | the first stage's gain is only 50 to 100 with y near 0.3 V, and the unit on y carries a current set by the pb mirrors' ratios, which move with vdd | open; denser mirror units (10u/20u) held it to -0.19 mV but put the mirror's doublet at 1.6 MHz and the dump loop at 17 deg |
| Cell offset sigma 0.076 and 0.057 mV in two draws (target 0.05 mV) | about 0.07 mV of the precise OTA's own offset with the 5u/8u pair (0.062 mV with 10u/4u), plus 9 % of the fast path's offset that the trim loop leaves (its gain is 5 to 27) | open |
| Trim loop: the mirror's doublet (97 to 121 kHz) only 1.8 to 2 times above the crossover, no crossing at ff_hot | C_m / gm_m of the 48u/96u mirror at 10 uA a side; low precise gain at ff_hot | margins 81 to 83 deg at four corners; open at ff_hot |
| Wake from the power-down point 1.40 to 1.95 us (target 1.2 us, 1.5 us over samples) | the precise pair's gate charge through sum (section 2) | open; the hold and hand-over themselves stay within 0.27 LSB |
| sleep_ua 1.18 uA at ff_hot | the unit on y and its cascode leak 50 nA in power-down, copied seven times into the sink diode | vg clamp on the turn-round's diode (e5cb522): 0.76 uA |
| 589.6 uA at tt with a 90 uA sink and source | the extra stage | sink and source at 80 uA: 581.8 uA |

The trial history of the fast path is summarized below (tt unless named, settle bench and the dump loop's least margin).

| Trial                                                           | Dump loop         | Settling          | Fast offset (hold closed) |
|-----------------------------------------------------------------|-------------------|-------------------|---------------------------|
| 10u/5u pair, 8u/16u units, 1.1 pF Miller, 70 uA sink            | -78 deg at 4.8 MHz | steps off their codes | 0.40 mV sigma        |
| weak 40u/2u pair, four 20u/10u units a side, 7.5 pF, 90 uA sink  | 37 to 42 deg at 2.9 MHz | 546 ns      |                           |
| compensation into the pMOS cascode node                          | resonance at 16 MHz, +26 dB |          |                           |
| 15 pF, 10u/4u precise pair, 20u/10u units, 0.5 um turn-round and sink | 72 to 78 deg at 2 MHz | 214 ns   | -0.30 mV nominal, -1.5 mV at ff_hot |
| 10 pF, same                                                      | 55 to 64 deg at 2.8 MHz | 208 ns     |                           |
| 16u/12u units, 1u/1u turn-round, 1 um sink, 5u/8u precise pair, 15 pF (final) | 52 to 63 deg at 1.3 to 2.0 MHz | 270 to 381 ns (five corners) | -0.22 mV nominal, 0.27 mV sigma |
