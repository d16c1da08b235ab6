# INTRA-RUNG

INTRA-RUNG is an 8-bit, 4 MS/s transmit-baseband DAC for IHP SG13G2. Its scaling network is a
MOSFET-only R-2R ladder: 33 identical triode sg13_lv nMOS units form the rungs, the series links
and the steering switches, with every conducting gate at vdd. A V-I converter sinks 40 uA from the
ladder's root, each leg's switch pair steers its binary share to the output line or the dump line,
and an I-V converter turns the output line's current into 0.35 V plus 1.953 mV per code across
12.5 kOhm. A dump-line buffer holds the dump line at the output line's potential, with a
feed-forward bank that supplies each leg's current while the leg is on the dump line, and a
replica of the ladder's gate tunnelling returns each set bit's loss to the output line.

```
 vref 0.6 V --[ir_bias]-- vtap35 ----------------------+          +-- tbus
 ibias 10 uA -[  pd   ]-- vtap10 --+  nb, pb, vg        |          |
                                   v                    v  Rf      | ir_tbus
  code[7:0] --[ir_ctrl]--[ir_drivers]-- sw, swb --+  +-[ir_iv]-----+--- out
  test, tclk    (SV)   \-- tben                    v  | output line
                   +---------- ir_ladder -------------+----------+
  [ir_vi] -- root -+  8 nodes, 33 units, gates on vg              +-- dump line
                   +----------------------------------------------+      ^
                                               [ir_dump] follows the output line
```

## Results

The table below gives each row of the sign-off limits with its worst figure over the five corners (tt,
ss_cold, ss_cold_rlow, ss_hot_rlow, ff_hot) and the corner where it falls. The figures come from
`signoff run signoff/intra_rung.toml` in `.ci/run` on a clean clone of commit a339a5f (2026-12-25),
with the ladder extracted from its drawn layout (wire, via and contact resistance) and every other
block as its transistor schematic. The least-drop rows come from `signoff run
signoff/intra_rung_crossings.toml` in the same run, which was stopped with one of its 31 runs
unfinished, and ladder_dnl from `signoff run signoff/ladder.toml` on the extraction of the same
ladder files (SIGNOFF PASS, with DRC, LVS and both faults). No figure comes from a model. Rows that
miss stand in signoff/pending with their reason. Two later commits changed the dump buffer's zero resistor
from 2.1 to 3.6 kOhm and added 1 TOhm shunts to the dc bench. A clean-clone `.ci/run` of commit
fe979e1, which has both, gave the same dc figures within 0.01 LSB, every one of the 30 samples at
tt converging (dnl_mismatch 0.66 LSB, inl_mismatch 1.10 LSB), settling of 201 ns at ss_cold and
184 ns at tt, and wake within 0.63 us; it had not finished its other benches when this was
written. A single-corner run gives 197 ns of settling and 72 degrees of dump margin at ff_hot
with the new resistor.

| Row                   | Limit          | Worst figure  | Corner         | Status  |
|-----------------------|----------------|---------------|----------------|---------|
| dnl                   | 0.8 LSB        | 0.185 LSB     | ss_cold_rlow   | met     |
| dnl_mismatch          | 0.8 LSB        | 0.66 LSB in 30 samples | tt    | met in the run of commit fe979e1, with the 1 TOhm shunts |
| inl                   | 1.0 LSB        | 0.138 LSB     | ss_cold        | met     |
| inl_mismatch          | 1.0 LSB        | 1.10 LSB in 29 samples | tt    | missed, and sample 28 fails its operating point |
| monotonic             | 0 codes        | 0             | all            | met     |
| line_match            | 0.2 mV         | 0.050 mV      | ss_hot_rlow    | met     |
| zero_scale            | 0.34-0.36 V    | 0.3455 V      | ff_hot         | met     |
| full_scale            | 0.825-0.875 V  | 0.8336 V      | ss_hot_rlow    | met     |
| settling              | 200 ns         | 231 ns        | ff_hot         | missed (152 to 197 elsewhere); 201 ns at ss_cold and 184 ns at tt with the later 3.6 kOhm zero resistor |
| wake                  | 1.5 us         | 0.67 us       | ss_hot_rlow    | met     |
| active_current        | 600 uA         | 596.1 uA      | tt             | met     |
| sleep_current         | 1 uA           | 0.62 uA       | ff_hot         | met     |
| vi_phase_margin       | 50 deg         | 60.4 deg      | ss_cold        | met     |
| iv_phase_margin       | 50 deg         | 63.8 deg      | ff_hot         | met     |
| dump_phase_margin     | 50 deg         | 61.5 deg      | ff_hot         | met     |
| convert_typical       | 1.5 LSB        | 0.43 LSB      | tt             | met     |
| convert               | 1.5 LSB        | 0.59 LSB      | ss_cold        | met     |
| inl_stretch           | 0.5 LSB        | 0.138 LSB     | ss_cold        | stretch, met |
| wake_stretch          | 0.5 us         | 0.67 us       | ss_hot_rlow    | stretch, missed |
| ladder_dnl            | 0.8 LSB        | 0.215 LSB     | ff_hot         | met, with DRC and LVS clean |
| dnl_least_drop        | 0.8 LSB        | 0.137 LSB     | ff_cold_rhigh  | met     |
| inl_least_drop        | 1.0 LSB        | 0.142 LSB     | ff_cold_rhigh  | met     |
| line_match_least_drop | 0.2 mV         | 0.021 mV      | ff_cold_rhigh  | met     |
| dnl_least_drop_mismatch | 0.8 LSB      | 0.92 LSB in 21 samples | ff_cold_rhigh | missed, and 8 samples lost their operating point |
| inl_least_drop_mismatch | 1.0 LSB      | 2.18 LSB in 21 samples | ff_cold_rhigh | missed, and 8 samples lost their operating point |
| sfdr, model_match     |                | not built     |                | pending |
| ctrl and flow rows    |                | not built     |                | pending |

The ladder alone goes from 2.34 LSB of DNL at ff_hot without its leakage cancellation to 0.074 LSB
with it on the schematic, and 0.215 LSB on the extraction. The dc bench takes 1 to 6 minutes a run,
so `.ci/run` took longer than the 30 minutes it aims at here (signoff/pending, ci_time).

## Set-up

The project needs the sign-off tool `signoff`, ngspice 45 with its XSPICE and Icarus (ivlng)
libraries, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` and `SIGNOFF FAIL` are
not.

```
make         # whole-circuit transient at typical (tx bench), prints its figures
make test    # what CI runs: RTL build, unit tests, signoff run on every configuration
```

The ladder is drawn by `make layout` with KLayout and IHP's PCells into build/layout/, and
`make rules` measures LU.b and the wide-metal spacing rules on it with the project's own script,
which needs the klayout module in /usr/bin/python3. `make crossings` runs every block's shortest
bench at the range crossings outside CI and writes doc/crossings.md.

`.ci/run` installs the Debian packages that the tests use (make, python3-pytest), checks that the
tools above are present, and calls `make test`.

## Layout of the repository

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| spice/     | one hand-written subcircuit for each cell, and the top ir_core         |
| benches/   | ngspice decks, one for each bench of the sign-off configurations      |
| rtl/       | ir_ctrl.sv, the test controller                                       |
| layout/    | ir_ladder.py, the klayout.db script that draws the ladder             |
| signoff/   | configurations, the locked limits' copies, pending (open items), and outside_ci/ for the crossing runs |
| scripts/   | code_pwl.py (the tx bench's code sources), layout_rules.py (LU.b and wide-metal spacing) |
| tests/     | unit tests, planted faults                                            |
| doc/       | datasheet, design review, design notes, crossing runs, layout picture |
