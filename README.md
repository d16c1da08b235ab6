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
ss_cold, ss_cold_rlow, ss_hot_rlow and ff_hot) and the corner where it falls. The figures come from
`.ci/run` on a clean clone of commit 7c012e9 (2026-12-25), which ran `signoff run` on
signoff/intra_rung.toml (SIGNOFF OPEN), signoff/intra_rung_crossings.toml (the least-drop rows,
SIGNOFF OPEN) and signoff/ladder.toml (ladder_dnl, SIGNOFF PASS with DRC, LVS and both faults),
and took 15 min 46 s on eight cores. A clean-clone `.ci/run` of commit b85736e held to two cores
(taskset) gave the same verdicts in 52 min 38 s, and one of commit 56984ab on a later
eight-core machine (another host) gave them again in 23 min 37 s (148 CPU minutes of user time, of which the tx
bench took about 11.5 minutes at each corner). Every figure is simulated on the ladder extracted from its
drawn layout (wire, via and contact resistance) with every other block as its transistor
schematic; none comes from a model. Rows that miss stand in signoff/pending with their reason,
and the design notes keep each attempt. `make crossings` ran the blocks at the range crossings
outside CI on commit 48870de, whose circuit is the same; doc/crossings.md holds its table, with
two misses.

| Row                   | Limit          | Worst figure  | Corner         | Status  |
|-----------------------|----------------|---------------|----------------|---------|
| dnl                   | 0.8 LSB        | 0.185 LSB     | ff_hot         | met     |
| dnl_mismatch          | 0.8 LSB        | 0.772 LSB in 30 samples | tt, sample 17 | met |
| inl                   | 1.0 LSB        | 0.271 LSB     | ss_cold        | met     |
| inl_mismatch          | 1.0 LSB        | 0.626 LSB in 30 samples | tt, sample 18 | met |
| monotonic             | 0 codes        | 0             | all            | met     |
| line_match            | 0.2 mV         | 0.110 mV      | ss_cold        | met     |
| zero_scale            | 0.34-0.36 V    | 0.3455 V      | ff_hot         | met     |
| full_scale            | 0.825-0.875 V  | 0.8336 V      | ss_hot_rlow    | met     |
| settling              | 200 ns         | 227 ns        | ff_hot         | missed (128 to 217 ns elsewhere) |
| wake                  | 1.5 us         | 0.74 us       | ss_hot_rlow    | met     |
| active_current        | 600 uA         | 596.1 uA      | tt             | met     |
| sleep_current         | 1 uA           | 0.62 uA       | ff_hot         | met     |
| vi_phase_margin       | 50 deg         | 60.4 deg      | ss_cold        | met     |
| iv_phase_margin       | 50 deg         | 64.1 deg      | ff_hot         | met     |
| dump_phase_margin     | 50 deg         | 64.3 deg      | ff_hot         | met     |
| convert_typical       | 1.5 LSB        | 0.51 LSB      | tt             | met     |
| convert               | 1.5 LSB        | 0.51 LSB      | tt             | met (0.21 to 0.45 LSB elsewhere) |
| inl_stretch           | 0.5 LSB        | 0.271 LSB     | ss_cold        | stretch, met |
| wake_stretch          | 0.5 us         | 0.74 us       | ss_hot_rlow    | stretch, missed |
| ladder_dnl            | 0.8 LSB        | 0.215 LSB     | ff_hot         | met, with DRC and LVS clean |
| dnl_least_drop        | 0.8 LSB        | 0.145 LSB     | ff_cold_rhigh  | met     |
| inl_least_drop        | 1.0 LSB        | 0.156 LSB     | ff_cold_rhigh  | met     |
| line_match_least_drop | 0.2 mV         | 0.026 mV      | ff_cold_rhigh  | met     |
| dnl_least_drop_mismatch | 0.8 LSB      | 0.731 LSB in 30 samples | ff_cold_rhigh, sample 17 | met |
| inl_least_drop_mismatch | 1.0 LSB      | 1.059 LSB in 30 samples | ff_cold_rhigh, sample 18 | missed |
| sfdr, model_match     |                | not built     |                | pending |
| ctrl and flow rows    |                | not built     |                | pending |

The ladder alone goes from 2.34 LSB of DNL at ff_hot without its leakage cancellation to 0.074 LSB
with it on the schematic, and 0.215 LSB on the extraction. The dc bench drives the switches from
ideal sources at the gate-rail level and takes about 12 s a sweep; the configurations' simulations
add up to about 110 CPU minutes (timed from the run folders of a run of commit 48870de).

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
