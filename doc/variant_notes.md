# Dump buffer V1: single-stage fast amplifier and a long hold

## 1. Design

The dump line is driven by a fast amplifier whose line pair compares sum with the dump line and
whose nMOS mirror load is made of the sink's own unit at the sink's current density, so that its
output y rests at the sink's gate voltage at every corner. The sink works against an 80 uA PMOS
source from pb and is Miller-compensated from y to the line. A second, smaller pMOS pair on the same
load (the trim pair) compares the precise OTA's output o (node `trim`) with the OTA's own diode node
m. The precise OTA is a five-transistor OTA with an 8000 um2 pair a side (n-well on the common
source) and the 48u/96u mirror, and its output sits on a 20 pF integrator with the leakage dummy of
the earlier form B.

A kit nMOS switch ties o to m in power-down and for a hold time after release, so the trim adds
nothing while the precise path wakes and the line holds the fast path's own offset. The hold comes
from a one-shot on vg: a small pMOS current source on pb charges a cmim capacitor, an nMOS resets it
while vg is low, and three inverters make the switch gate `hold`. It draws only leakage in sleep.

Two details were added after the first wake runs (section 4). The gate resistors of the precise
pair are not bypassed, and during the hold sum is cut off from the pair's gate resistor and both
gates sit on the dump line.

The feed-forward bank is unchanged.

## 2. Main sizes

The sizes and their reasons are listed below.

| Part | Size | Reason |
|------|------|--------|
| fast line pair | 20u/2u, m=4 a side, 30 uA tail | weak inversion for gm and 160 um2 for offset, since more area loads the dump line |
| fast mirror and sink | 50u/3u (two fingers) at 18 uA, sink 240u/3u at 80 uA | the sink's unit and density, and l=3u is the longest that keeps the dump loop near 60 degrees at ff_hot |
| trim pair | 10u/2u, 6 uA tail | about a fifth of the line pair's gm (see below) |
| compensation | 4.0 pF (52u x 52u) and 6.2 kOhm | 62 degrees at ff_hot, code 0 |
| precise pair | 5u/8u, m=200 a side, 20 uA tail | 8000 um2, with l=8u to keep 0.12 V across the pair at ff_hot, where m sits at 0.48 V |
| precise mirror | 48u/96u | as form B, for offset |
| gate resistors | 12.5 kOhm (0.5u x 24u) | keeps the 35 pF gates off the lines at the fast and I-V crossovers |
| one-shot | 1u/20u pMOS on pb, 6.3 pF, first inverter 0.5u/2u | 9.9 to 11.7 us of hold |

The trim ratio is a fifth rather than the suggested tenth. The precise OTA's gain is only about 200
at tt (its pair and its mirror each give about 0.5 to 0.7 uS of output conductance), so at a tenth
the fast path's offset reached the line divided by about 20. With a fast path near 1 mV sigma the
cell then measured 0.062 to 0.067 mV sigma in the trials. At a fifth it is divided by 32, and the
cell measures 0.0498 mV with the precise path's own part near 0.042 mV. At ff_hot the precise gain
falls to about 20 at the operating point, which leaves the trim loop near 13 dB of DC gain, so the
loops bench asks 6 dB of low-frequency gain of the trim loop where the other loops keep 20 dB.

A tail of 30 uA was tried for a shorter wake. At ff_hot the 48u/96u mirror's diode then rises to
0.56 V and the pair is left in triode (0.02 V across it), so the tail stays at 20 uA. The first pair
shape, 10u/4u, gave the same headroom failure at 20 uA (0.06 V across the pair at ff_hot).

## 3. How far the fast path's offset goes

The fast path's own offset was measured with `benches/dump_offset_fast.sp`, a copy of the dump_offset
bench that grounds the one-shot's vg input so that the hold switch stays closed. The mirror's share
dominates, and only its length reduces it. Trials over 30 samples at tt (pair 20u/2u m=4 unless
named) are set out below.

| Mirror and sink length | Fast-path offset, sigma and mean | Dump loop margin, ff_hot code 0 |
|------------------------|----------------------------------|---------------------------------|
| 1u (pair 10u/2u, m=1, as form B) | 3.84 mV, -0.27 mV | 50.6 deg (1.1 pF) |
| 1u (pair m=4)          | 2.27 mV, -0.33 mV                | not run |
| 2u                     | 1.00 mV, -0.05 mV                | 49.5 deg (1.9 pF), 69.1 deg (3.0 pF) |
| 3u                     | 0.75 to 0.83 mV, 0.0 to 0.2 mV   | 39.0 deg (2.4 pF), 62.1 deg (4.0 pF) |
| 4u                     | 0.61 mV, 0.31 mV                 | not run |

By the trend the 0.3 mV aimed for needs a mirror near 8u long. The sink at the same density grows
with the square of the length (720 um2 of gate on y at 3u against form B's 80 um2, about 5000 um2 at
8u), and the loop's second pole falls with it, so at 3u the compensation already had to grow from
1.1 pF to 4 pF.
V1 therefore stops at 3u, with 0.83 mV sigma over 30 samples at tt (10 of 30 samples beyond
0.71 mV). Its nominal offset over the corners is -0.40 mV (ff_hot) to +0.19 mV (ss_cold), so it misses the
0.2 mV aim at ff_hot. The mirror's width moves every corner together (46u gave -0.85 to -0.03 mV,
49.5u -0.43 to +0.14 mV, 54u +0.08 to +0.38 mV), so the width alone cannot bring ff_hot and ss_cold
within 0.2 mV at once.

## 4. Wake budget and wake-up

### 4.1 Budget, written before the wake was simulated

The precise path is slowest at ss_hot_rlow, where m rests highest (0.513 V) and the mirror's
transconductance is lowest (46 uS a device). The terms below use the model capacitances at the
operating point and 1.49 fF/um2 for cmim. The tail delivers 18.6 uA there.

| Term | Node and charge | Time at ss_hot_rlow |
|------|-----------------|---------------------|
| t_bias | bias and taps | 0.3 us |
| tail slew | two pair halves of 33 pF plus about 3 pF of well, 0.34 V, 25 pC | 1.35 us |
| m and trim slew | tied by the hold switch: two mirror gates of 36 pF, the dummy's 36 pF and the 20 pF integrator, 129 pF to 0.513 V, 66 pC | 3.6 us |
| m approach | 129 pF on two 46 uS diodes (1.4 us), 50 mV to 1 mV | 5.4 us |
| precise path up | sum of the above | 10.7 us |
| trim settling | the trim starts at zero, so e0 is the fast path's own offset and ln(e0 / 0.71 mV) is zero when that offset is inside the band | 0 us in the wake figure |

So the wake figure was expected to be the fast loop's own, near 0.7 to 0.9 us, for every sample
whose fast-path offset is inside 0.71 mV, and the hold had to outlast 10.7 us at ss_hot_rlow.

### 4.2 Simulated

The simulated figures are set out below (wake bench, commit 7a55c0e).

| Corner | Hold release, both starts | Wake, short start | Wake, from power-down | Lines apart at 0.5 / 1 / 1.5 us, short start | Same, from power-down |
|--------|---------------------------|-------------------|-----------------------|---------------------------|---------------------------|
| tt | 10.75 us | 0.77 us | 1.47 us | -0.72 / 0.00 / 0.18 mV | 0.35 / -2.26 / -0.51 mV |
| ss_hot_rlow | 11.65 us | 0.77 us | 1.44 us | -1.25 / -0.03 / 0.39 mV | 0.07 / -2.54 / -0.82 mV |
| ff_hot | 9.93 us | 0.74 us | 1.22 us | -0.98 / -0.09 / -0.03 mV | -1.01 / -1.65 / -0.25 mV |

From the short start the budget holds: the output is inside 0.5 LSB from 0.74 to 0.77 us and stays
there through the hand-over at the hold's release. In a run with the cell's nodes saved (tt, short
start) m was within 1 mV of its rest 5.3 us after release, and from power-down at ss_hot_rlow it was
still 62 mV short 3.9 us after release, in line with the 3.6 us slew and 1.4 us approach of the
budget, which then puts it within 1 mV near 9.7 us. The hold releases at 11.65 us there and 5.4 us
after m has settled at tt.

From the power-down operating point the budget missed a term that it did not list: the precise
tail's climb drags the pair's gates, and their 35 pF a side then draws current out of the line
they sit on. Behind the gate resistors on sum this moved the output by 100 mV for about 1 us
(wake 1.88 us at ss_hot_rlow, 2.35 us at tt). With sum cut off and both gates on the dump line
during the hold, the charge goes to the fast loop, which holds the lines within 2.5 mV, and the
wake from power-down is 1.22 to 1.47 us. It misses the 1.2 us aim of this comparison but meets the
1.5 us row.

## 5. Results

Every figure below is from `signoff sim signoff/intra_rung.toml BENCH --corner C` (and the named
configurations) on commit 7a55c0e, whose circuit is that of the final commit. The later commits
change only the cell's comments, the wake bench's step and these notes. The wake over 8 samples is
from 29d8e99.

The figures at each corner are set out below. A dash marks a run that was not made.

| Figure | tt | ss_cold | ss_cold_rlow | ss_hot_rlow | ff_hot | Target |
|--------|----|---------|--------------|-------------|--------|--------|
| settle_ns | 137.3 | 134.0 | 116.2 | 153.9 | 132.5 | at most 200 |
| worst step error at 200 ns, LSB | 0.053 | 0.106 | 0.037 | 0.111 | 0.043 | 0.5 |
| vi_pm_deg | 60.9 | 60.4 | 61.0 | 81.3 | 68.5 | at least 50 |
| iv_pm_deg | 65.2 | 67.2 | 65.2 | 62.6 | 61.0 | at least 50 |
| dump_pm_deg | 63.6 | 57.0 | 67.4 | 75.3 | 62.4 | at least 50 |
| dump loop crossover, MHz | 8.9 to 13.4 | 12.5 to 21.3 | 10.6 to 16.1 | 5.2 to 7.2 | 6.7 to 8.8 | |
| trim_pm_deg | 70.5 | 66.5 | 68.1 | 75.5 | 93.8 | at least 60 |
| trim loop crossover, kHz | 77 | 77 | 78 | 53 | 60 | |
| wake_short_us | 0.77 | 0.44 | 0.42 | 0.77 | 0.74 | at most 1.2 |
| wake_pod_us | 1.47 | 1.65 | 1.51 | 1.44 | 1.22 | at most 1.2 (row 1.5) |
| hold_short_us, hold_pod_us | 10.75 | 12.18 | 12.18 | 11.65 | 9.93 | beyond the precise path |
| line_mv (dc) | 0.003 | 0.009 | 0.009 | 0.008 | 0.100 | at most 0.2 |
| cell offset, nominal, mV | 0.001 | 0.009 | 0.009 | 0.007 | -0.102 | |
| fast-path offset, nominal, mV | -0.059 | 0.187 | 0.187 | 0.116 | -0.398 | at most 0.2 |
| active_ua | 572.4 | - | - | - | 606.7 | at most 585 at tt |
| sleep_ua | 0.04 | - | - | - | 0.68 | at most 1 at ff_hot |

Over 30 mismatch samples at tt the cell's offset has a sigma of 0.0498 mV (range -0.068 to
0.109 mV, target 0.05 mV), and the fast path's own 0.834 mV (range -1.43 to 2.13 mV, 10 of 30
beyond 0.71 mV). Over 8 mismatch samples at tt (wake bench) the wake is 1.30 to 11.68 us against
1.5 us. Three samples, whose lines stand 0.95 to 1.22 mV apart 1.5 us after a short start, stay
outside 0.5 LSB until the trim takes over after the hold (10.6, 11.3 and 11.7 us). Two more miss
narrowly from the power-down start (1.51 and 1.73 us), and three meet it (1.30 to 1.43 us). The hold
released 10.28 to 11.17 us after release over the samples.

The least-drop crossing (ff_cold_rhigh) over 30 samples gives an INL of 0.381 LSB (sample 13,
limit 1.0) and a DNL of 0.351 LSB, with line_match at most 0.095 mV over the samples.

The commands were, from the worktree with PDK_ROOT=/opt/pdk:

- `signoff sim signoff/intra_rung.toml settle|loops|wake|supply --corner C --out build/BENCH_C_7a55c0e`
- `signoff sim signoff/intra_rung.toml dc --corner C --samples 0 -j 1 --out build/dc_C_7a55c0e`
- `signoff sim signoff/outside_ci/dump_offset.toml dump_offset dump_offset_fast --corner tt --samples 30 -j 1`
  and the same with `--corner tt,ss_cold,ss_cold_rlow,ss_hot_rlow,ff_hot --samples 0` for the nominal offsets
- `signoff sim signoff/intra_rung.toml wake --corner tt --samples 8 -j 1` on 29d8e99
- `signoff sim signoff/intra_rung_crossings.toml dc -j 2` for the least-drop INL

The wake bench's window now runs to 30 us to cover the hold and the hand-over. Its maximum step was
raised from 2 ns to 4 ns after a run at tt on 7a55c0e's circuit gave the same figures within 2 ns
(wake 0.7716 against 0.7718 us from the short start, 1.4684 against 1.4699 us from power-down, the
hold's release unchanged, the lines' difference within 4 uV), in 113 s against 220 s for both
starts. The wake figures in the table above were run with the 2 ns step.

## 6. Failures met

- The first fast amplifier (mirror and sink at l=2u, line pair 80u/2u) rang in the settle bench at
  ff_hot, 21 degrees of dump margin. A larger compensation capacitor and zero resistor and a 3u
  mirror brought it to 62 degrees.
- The first trim pair (4u/4u at 3 uA) left its tail device in triode, so the trim ratio was small and
  the cell's offset 0.095 mV sigma. A 10u/2u pair fixed it.
- The precise pair at 10u/4u sat in triode at ff_hot (m at 0.48 V, 0.06 V across the pair). The
  trim loop's DC gain was -5 dB there and the loops bench found no crossing. A 5u/8u pair keeps 0.12 V.
  A 2.5u/16u pair kept more headroom but doubled the precise path's own offset (0.10 mV).
- Without resistors in front of the precise gates the I-V loop kept 46.8 degrees at code 0 with the
  test bus closed (ff_hot), so the resistors stay.
- A bypass switch across the gate resistor on sum, opened with the hold, kicked the output by
  1.35 mV when the hold ended, which set the wake at tt to 10.77 us. The bypass was removed, since
  the hold already outlasts the resistors' 0.5 us many times over.
- From the power-down operating point the precise tail's climb pulled 8 uA into sum through the gate
  resistor and moved the output by 100 mV for about 1 us (wake 2.35 us at tt, 1.88 us at
  ss_hot_rlow). During the hold sum is now cut off and both gates sit on the dump line (1.47 and
  1.44 us). The cold corners still take 1.51 to 1.65 us from that start, with the lines 1.0 to
  1.4 mV apart at 1 and 1.5 us. The cause there was not found in the time.
- One `signoff sim ... wake --samples 8` without `--corner` started every corner and sample at once,
  eight ngspice processes beside two of mine, for about a minute and a half before it was stopped by
  process id and rerun with `--corner tt -j 1`. The early 30-sample dump_offset runs were made
  without `-j 1` as well (about 10 s each). A scheduling script briefly ran five processes for about
  a minute before two were stopped by id.

## 7. Not run

- The tx, model, noise and ladder benches, the flow and make crossings beyond the least-drop dc run.
- supply at the three slow corners, and dc (line_mv) with mismatch samples.
- Settling and loops at the crossings outside CI.
- The wake over 8 samples at the other corners, and any wake with mismatch beyond tt.
- A layout of the new cell. The 8000 um2 pair, the 48u/96u mirror, the 20 pF integrator, the dummy,
  the 4 pF compensation and the 6.3 pF timing capacitor make it several times the area of the
  built buffer.
