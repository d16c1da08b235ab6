# INTRA-RUNG

INTRA-RUNG is an 8-bit, 4 MS/s transmit-baseband DAC for IHP SG13G2. Its scaling network is a
MOSFET-only R-2R ladder: 33 identical triode sg13_lv nMOS units form the rungs, the series links
and the steering switches, with every conducting gate at vdd. A V-I converter sinks 40 uA from the
ladder's root, each leg's switch pair steers its binary share to the output line or the dump line,
and an I-V converter turns the output line's current into 0.35 V plus 1.953 mV per code across
12.5 kOhm. A dump-line buffer holds the dump line at the output line's potential.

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
ss_cold, ss_cold_rlow, ss_hot_rlow, ff_hot) and the corner where it falls. Every figure comes from the
transistor schematic, in `signoff run signoff/intra_rung.toml` on commit 2fe3938 (2026-12-24); the
least-drop rows come from `signoff run signoff/intra_rung_crossings.toml` on the same commit. Rows
that miss stand in signoff/pending with their reason.

| Row                | Limit        | Worst figure        | Corner        | Status  |
|--------------------|--------------|---------------------|---------------|---------|
| dnl                | 0.8 LSB      | 2.39 LSB            | ff_hot        | missed (0.20 to 0.40 elsewhere) |
| dnl_mismatch       | 0.8 LSB      | 0.93 LSB            | tt, 30 samples | missed |
| inl                | 1.0 LSB      | 1.60 LSB            | ff_hot        | missed (0.31 to 0.51 elsewhere) |
| inl_mismatch       | 1.0 LSB      | 1.47 LSB            | tt, 30 samples | missed |
| monotonic          | 0 codes      | 0                   | all           | met     |
| line_match         | 0.2 mV       | 0.75 mV             | ff_hot        | missed  |
| zero_scale         | 0.34-0.36 V  | 0.3454 V            | ff_hot        | met     |
| full_scale         | 0.825-0.875 V | 0.8327 V           | ss_hot_rlow   | met     |
| settling           | 200 ns       | 443 ns              | ff_hot        | missed  |
| wake               | 1.5 us       | 0.68 us             | ss_hot_rlow   | met     |
| active_current     | 600 uA       | 582.7 uA            | tt            | met     |
| sleep_current      | 1 uA         | 0.21 uA             | ff_hot        | met     |
| vi_phase_margin    | 50 deg       | 60.9 deg            | ss_cold       | met     |
| iv_phase_margin    | 50 deg       | 64.9 deg            | ff_hot        | met     |
| dump_phase_margin  | 50 deg       | 48.5 deg            | ff_hot        | missed  |
| convert_typical    | 1.5 LSB      | 1.20 LSB            | tt            | met     |
| convert            | 1.5 LSB      | 2.54 LSB            | ss_hot_rlow   | missed (met at tt, ss_cold, ss_cold_rlow) |
| inl_stretch        | 0.5 LSB      | 1.60 LSB            | ff_hot        | stretch, missed |
| wake_stretch       | 0.5 us       | 0.68 us             | ss_hot_rlow   | stretch, missed |
| dnl_least_drop     | 0.8 LSB      | 1.24 LSB            | ff_cold_rhigh | missed  |
| inl_least_drop     | 1.0 LSB      | 1.003 LSB           | ff_cold_rhigh | missed  |
| line_match_least_drop | 0.2 mV    | 0.34 mV             | ff_cold_rhigh | missed  |
| sfdr, model_match  |              | not built           |               | pending |
| ctrl and flow rows |              | not built           |               | pending |

The least-drop mismatch rows gave no figure: one of their 30 samples fails its dc operating point.

## Set-up

The project needs the sign-off tool `signoff`, ngspice 45 with its XSPICE and Icarus (ivlng)
libraries, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` and `SIGNOFF FAIL` are
not.

```
make         # whole-circuit transient at typical (tx bench), prints its figures
make test    # what CI runs: RTL build, unit tests, signoff run on every configuration
```

`.ci/run` installs the Debian packages that the tests use (make, python3-pytest), checks that the
tools above are present, and calls `make test`.

## Layout of the repository

| Folder     | Contents                                                              |
|------------|-----------------------------------------------------------------------|
| spice/     | one hand-written subcircuit for each cell, and the top ir_core         |
| benches/   | ngspice decks, one for each bench of the sign-off configuration       |
| rtl/       | ir_ctrl.sv, the test controller                                       |
| signoff/   | configurations, the locked limits' copy, and pending (open items)     |
| scripts/   | code_pwl.py, which typed out the tx bench's code sources               |
| tests/     | generator tests, planted faults                                       |
| doc/       | datasheet, design review, design notes                                |
