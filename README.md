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

RESULTS_TABLE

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
