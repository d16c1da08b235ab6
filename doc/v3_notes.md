# Dump buffer V3: current-mode fast path on the held-trim cell

## 1. Design

V3 puts V2's fast amplifier and current-mode second stage in place of V1's single-stage fast amplifier. V1's precise path is kept as it was: the 12.5 kOhm gate resistors, the steering that cuts sum off and puts both precise gates on the dump line during the hold, the 8u/0.13u hold switch, the one-shot and the feed-forward bank.

The line pair compares sum with the dump line (dsense) through pMOS cascodes into an nMOS mirror whose units are sized for offset alone. The mirror's output y drives one unit of the same length, whose current is turned round by a 1u/1u PMOS mirror (2 to 14) into a diode of the sink's 10u/1u unit. The sink works against the 80 uA PMOS source on pb. The trim pair compares the integrator (trim) with m on the cascode nodes. V2's power-down clamp (a pMOS from vdd to the turn-round's diode, gate on vg) is kept, because without it the turn-round copies the leakage of the unit on y into the sink at ff_hot.

Two parts are new against V2. A 20 pF cmim capacitor sits on the dump line, and the unit on y is narrower than a mirror unit (section 3).

The main sizes and their reasons are listed below.

| Part | Size | Reason |
|------|------|--------|
| fast tails | 20 uA (4u/2u, m=2) and 4 uA (1.6u/2u) | as V2; the current-mode stage keeps the supply near V2's |
| line pair | 40u/2u, m=5 a side | weak inversion, about 210 uS at tt, 400 um2 a side for offset |
| cascodes | pMOS 20u/0.5u, gate on vss | equal pair drain voltages, headroom for y |
| trim pair | 16u/4u on 4 uA | about a seventh of the line pair |
| fast mirror | four 16u/8u units a side | offset (0.32 mV sigma with the pair); 16u/12u put the df doublet near 4 MHz and cost 11 degrees of dump margin |
| unit on y | 14u/8u, cascode 8u/1u on ta | 14u rather than 16u centres the systematic offset (section 3) |
| turn-round | 1u/1u, m=2 to m=14 | pole near 50 MHz inside the Miller loop |
| power-down clamp | pMOS 0.5u/0.5u, gate on vg | turn-round off in power-down |
| sink diode, sink, source | 20u/1u, 80u/1u, 4u/2u m=8 on pb | 80 uA, as V2 |
| Miller compensation | 10 pF (82u x 82u) with 6.2 kOhm (rppd 1u/24u) | 66 degrees at ff_hot, code 0, at 3.3 MHz |
| line capacitor | 20 pF (116u x 116u) | damps the Miller local loop (section 3) |
| precise path, hold, one-shot, bank | as V1 (bed3f76) | kept exactly |

## 2. Results

Every figure below is for the devices of commit b01c41a. Later commits change only documents. The runs marked "copy" were made on a scratch copy of the worktree whose cell had exactly those devices and other cell comments.

The commands were:

- offsets: `signoff sim signoff/outside_ci/dump_offset.toml dump_offset_fast dump_offset --corner C --samples 0|30 -j 2 --out DIR`
- benches: `signoff sim signoff/intra_rung.toml BENCH --corner C -j 2 --out DIR`

The figures are set out below against the brief's targets.

| Row | tt | ss_cold | ss_cold_rlow | ss_hot_rlow | ff_hot | Target | Run |
|-----|----|---------|--------------|-------------|--------|--------|-----|
| fast path's own offset, nominal | -0.035 mV | 0.184 mV | 0.184 mV | 0.142 mV | -0.310 mV | within 0.2 mV | dump_offset_fast, --samples 0 |
| fast path's own offset, 30 samples | sigma 0.318 mV, -0.627 to 0.610 mV, none beyond 0.71 mV | | | | | about 0.3 mV | dump_offset_fast, --samples 30 |
| cell offset, nominal | 0.002 mV | 0.010 mV | 0.010 mV | 0.009 mV | -0.093 mV | | dump_offset, --samples 0 |
| cell offset, 30 samples | sigma 0.0706 mV, -0.135 to 0.134 mV | | | | | 0.05 mV | dump_offset, --samples 30 |
| settle_ns | 229.1 (copy) | | | 155.4 | 207.7 | 200 | settle |
| worst step error at 200 ns | 0.43 LSB (copy) | | | | | 0.5 LSB | settle |
| vi_pm_deg | 60.9 | 60.5 | 61.0 | 83.2 | 67.6 (copy) | 50 | loops |
| iv_pm_deg | 66.2 | 69.4 | 65.5 | 63.5 | 61.6 (copy) | 50 | loops |
| dump_pm_deg (crossover) | 67.8 (4.4 MHz, code 0) | 41.8 (8.5 MHz, code 255) | 66.3 (4.9 MHz, code 0) | 70.0 | 65.9 (3.3 MHz, code 0, copy) | 50 | loops |
| trim_pm_deg | 72.2 | 68.5, no figure for code 0, bus 1 | 70.0, no figure for code 0, bus 0 | 76.7 | 99.5 (copy) | 60 | loops |
| wake_us (short / power-down start) | 1.222 (0.796 / 1.222) | 1.306 (0.696 / 1.306) | | | | 1.2 | wake |
| hold release, power-down start | 10.75 us | 12.17 us | | | | | wake |
| wake_us, 8 samples | 1.084 to 1.421 us (short start 0.667 to 1.024 us) | | | | | 1.5 | wake, samples of the same run |
| active_ua | 581.8 | | | | 615.6 | 585 at tt | supply |
| sleep_ua | 0.025 | | | | 0.759 | 1 at ff_hot | supply |

At ss_cold and ss_cold_rlow the loops bench printed no row figures, because one trim point had no crossing, so the loop figures at those corners are the least of its per-loop log lines.

The offset runs at tt gave a slope of 0.11 between the cell's offset and the fast path's own, sample by sample, so the trim loop leaves about a ninth of the fast path's offset on the line. That accounts for about 0.035 mV of the cell's 0.071 mV, and the precise OTA's own offset for about 0.06 mV in this draw. The draw differs from V1's because the instances ahead of the precise pair changed.

The wake run was started with `--corner tt,ss_cold`, which also draws the 8 samples at ss_cold. It was stopped after the tt samples to leave time for the loop and supply runs, so no ss_cold samples were taken.

## 3. Failures, causes and fixes

The failures met are listed below.

| Failure | Cause | Fix or state |
|---------|-------|--------------|
| With vg grounded the fast-offset bench stopped the fast path | the power-down clamp on the turn-round also sits on vg | the bench holds the one-shot's timing node (xdump.th) at ground and leaves vg on the bias. On the V2 devices it reproduced V2's -0.226, -0.616 and 0.014 mV at tt, ff_hot and ss_cold |
| Fast path's systematic offset -0.23 mV at tt and -0.62 mV at ff_hot with V2's sizes | the unit on y carried 11.5 % less current than a mirror unit at tt and 18 % less at ff_hot (8 % more at ss_cold). The sink's drain-induced gain makes the sink-to-diode ratio 4.23 to 4.44 instead of 4, the turn-round's ratio is 7.17 instead of 7, and the pb tails lose current at ss_cold | unit on y 14u instead of 16u: -0.01 to +0.18 mV with 12u units, then -0.31 to +0.18 mV with the 8u units (the first stage's gain falls). ff_hot stays open |
| Limit cycle after every code step (settle errors up to 150 LSB at ff_hot), while the loops bench showed 35 to 62 degrees | the Miller capacitor closes a local loop from y through the unit, the turn-round and the sink back to y. With only the line's own few pF its crossover lies near the turn-round's and the sink diode's poles (about 50 MHz). V2 had the precise pair's 20 pF directly on the line, which hid it. Tian's method opens only the outer loop at dsense | 20 pF cmim on the dump line. 8 pF still grew slowly. Not solved by the zero resistor (0.5 kOhm also oscillated) |
| Dump margin 34 to 42 degrees at ff_hot (5.4 pF, 2.6 kOhm), 39 degrees after the line capacitor (7.3 pF, 6.2 kOhm) | the df node's pole-zero doublet near 4 MHz with 16u/12u units, and the line capacitor's pole | 8u mirror units (+11 degrees) and 10 pF (+15 degrees): 65.9 degrees at 3.3 MHz |
| settle_ns 229 ns at tt and 208 ns at ff_hot | every step is within 0.5 LSB at 200 ns, but some errors grow from 150 to 200 ns (0.31 to 0.43 LSB), so a slow component remains, probably the closed-loop pole near the Miller zero (6.2 kOhm with 10 pF, 62 ns) | open |
| Cell offset 0.0695 and 0.0706 mV sigma | about 0.06 mV of the precise OTA's own offset in this draw, plus a ninth of the fast path's offset with the trim pair at a seventh | open. V1's fifth (6 uA trim tail) would halve the second part at 2 uA more supply |
| wake_us 1.22 us at tt and 1.31 us at ss_cold from the power-down point (V1 0.98 to 1.14 us) | not located. The short start wakes in 0.70 to 0.80 us, so the loss is in the power-down start | open |
| Dump margin 41.8 degrees at ss_cold (code 255, 8.5 MHz), and no trim figure at code 0, bus 1 (bus 0 at ss_cold_rlow), so the bench printed no row values at either cold corner | the line pair's transconductance rises at -40 C and pushes the crossover to 6.5 to 8.5 MHz, against 3.3 to 4.4 MHz elsewhere. The trim loop's gain at that one point did not cross 0 dB inside the sweep (not examined further), while the other points gave 68.5 to 70 degrees near 67 kHz | open. A larger Miller capacitor or a lower line-pair current at cold would be the next trials |
| active_ua 615.6 uA at ff_hot against the project row of 600 | the extra stage, as in V2 (615.6 uA) | open |

## 4. Not run

Settle at ss_cold and ss_cold_rlow, wake at ss_cold_rlow, ss_hot_rlow and ff_hot, the wake samples at ss_cold, and supply at the three other corners were not run. The dc bench (and with it the least-drop INL over 30 samples), tx, model and the crossings runs were not run. The datasheet, design notes and design review were not edited.
