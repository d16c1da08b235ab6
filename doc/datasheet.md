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
made of the same rppd unit. One LSB is 1.953 mV and code 255 gives 0.848 V. The figures measured
at each corner, with the run that made them, are in the README's results table. Every figure there
comes from the transistor schematic; no block is drawn yet and no model exists yet.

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
| ir_vi      | folded-cascode op-amp with PMOS inputs and a wide-swing cascoded load, nMOS feedback device |
| ir_ladder  | 33 units, 16 charge dummies |
| ir_drivers | eight make-before-break driver pairs on vg |
| ir_iv      | two-stage Miller op-amp, PMOS inputs, 12.5 kOhm and 1.49 pF feedback |
| ir_dump    | 5T OTA (20 uA) with 2000 um2 inputs, Miller-compensated nMOS sink against a 180 uA PMOS source |
| ir_tbus    | transmission gate and 2 kOhm isolation resistor |
| ir_ctrl    | test controller, SystemVerilog, run through d_cosim with the kit's sg13g2_buf_2 outputs |

## 5. Verification

Each row of the sign-off limits has one bench, listed below. All run at the five corners tt,
ss_cold, ss_cold_rlow, ss_hot_rlow and ff_hot; the dc bench also runs 30 fixed-seed mismatch
samples at tt, and the project's crossings configuration runs it at ff, -40 C, 1.32 V and wcs rppd.

| Bench  | Figures                                            | Method                                             |
|--------|----------------------------------------------------|----------------------------------------------------|
| dc     | dnl_lsb, inl_lsb, reversals, line_mv, zero_v, full_v | dc sweep of all 256 codes, endpoint fit         |
| settle | settle_ns, vi_recover_ns                           | all twelve steps among codes 0, 85, 170 and 255     |
| wake   | wake_us                                            | 5 us of power-down, then release at code 128       |
| supply | active_ua, sleep_ua                                | transient at codes 0, 128 and 255, then power-down |
| loops  | vi_pm_deg, iv_pm_deg, dump_pm_deg                  | Tian's method at codes 0, 128, 255, bus open and closed |
| tx     | worst_lsb                                          | 32 updates at 4 MS/s, then the tester sequence on tbus |

The controller's self-checking bench, its reset test and its OpenROAD flow, the real-number model,
and the drawn ladder are not built yet; their rows stand in signoff/pending.
