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
(section 9), and every transistor figure in section 10 comes from its extraction with the
transistor schematic of every other block. The SFDR comes from a real-number model (section 6)
whose parameters are fitted from those simulations at each corner.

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
a replica, held on the dump line's potential by a pair of pMOS devices that carry equal currents,
so that it tunnels at the ladder's own oxide voltage at every supply and temperature. Its current
sets a diode, and one copy a leg, sized to that bit's loss, draws the loss from the line that the
leg is on. The cancellation runs on nanoamperes, so after release from power-down it settles in a
few microseconds (section 5.2).

The dump buffer is a five-transistor OTA with 2000 um2 PMOS inputs and a 16u/16u nMOS mirror,
driving a Miller-compensated nMOS sink (140 uA in eighteen 8u/8u units, 1.08 mS at ff, 85 C in
the diode run of design note 21) against a fixed PMOS source. A feed-forward bank of PMOS
sources, an eighth of full scale copied from the V-I converter's current and binary-weighted,
feeds each leg's share into the dump line while that leg is on it, so the sink carries the same
current at every code and a code change does not step the loop. The bank's halves follow the legs
through the drivers' overlap, steered by complements of the switch signals that each driver makes
with a transmission gate and an inverter after its nor gates, so their edges stay within 0.2 ns of
the switches' (design note 25). A half that is off the line goes to a spill diode.

The specification describes the buffer as a five-transistor OTA driving a PMOS source device in
unity feedback. In that form the OTA output must sit at the PMOS gate voltage, 0.2 to 0.5 V away
from the OTA mirror's diode voltage over the corners and supplies, which costs about 1 mV of
systematic line offset for every 0.1 V against the 0.2 mV limit, and at ff_hot that gate voltage
is beyond the OTA's output range. The built buffer therefore drives an nMOS sink sized so that its
gate sits within about 10 mV of the mirror's diode voltage over the corners (a run of the two
devices alone, design note 21), and the PMOS source
supplies a fixed current. The sink is not made of the mirror's own 16u/16u units, whose gate area
on the OTA output would cost 25 degrees of the dump loop's margin in a trial; the remaining
difference gives up to 0.11 mV of systematic line offset (ss_cold, in `make test` on commit
f2e0353). Two rebuilt buffers that part the loop's speed from the OTA's mirror settled well inside
200 ns but failed the wake-up, and a third, which holds its trim at zero while the precise path
wakes, met settling, the least-drop INL and the wake-up but left the dc staircase unable to
complete on every run, so the built one stays (design notes 27 and 31).

### 3.2 Power-down

With pd high the bias lines go to their rails, which turns every mirror off, the reference divider
is cut at its foot, and the gate rail vg of the ladder and its drivers is grounded. The ibias source
must be off while pd is high, and the pin is held at vss. Supply, ibias and vref currents all count
in the sleep figure.

### 3.3 Test mode

While test is high the test bus is connected to out and the controller overrides the code. It shows
code 0, then steps on each rising tclk edge through 1, 2, 4 to 128 and 255, where it holds. test low
clears the step counter at once. Its release is not synchronised: test must rise while tclk is low,
at least 20 ns before the next rising tclk edge, and the first such edge shows code 1. Code 0 is
read on tbus before that first edge, and on entry the bus and its 10 pF charge from ground through
the 2 kOhm isolation resistor, so 20 ns after test rises the bus is still far below its code-0
level. To read code 0, tclk stays low after test rises for at least as long as in the project's tx
bench, which holds tclk low, raises test 240 ns before the first rising edge and reads code 0 on
tbus 230 ns after test rises. The 2 kOhm resistor isolates the 10 pF load from out; the tester
grades each bit against the bus's own code-0 and code-255 levels.

## 4. Blocks

The cells are listed below, each in spice/.

| Cell       | Contents |
|------------|----------|
| ir_bias    | input diode on the ibias pin, PMOS line, rppd divider, gated gate rail vg |
| ir_vi      | folded-cascode op-amp with PMOS inputs and a wide-swing cascoded load, nMOS feedback device, follower copy of the current for the bank |
| ir_ladder  | 33 units, 16 charge dummies, gate-leakage replica held on the dump line, eight steered copies |
| ir_drivers | eight make-before-break driver pairs on vg, with matched complements for the bank |
| ir_iv      | two-stage Miller op-amp, PMOS inputs, 12.5 kOhm and 1.49 pF feedback |
| ir_dump    | 5T OTA (20 uA) with 2000 um2 inputs and a 16u/16u mirror, Miller-compensated nMOS sink against a 140 uA PMOS source, feed-forward bank |
| ir_tbus    | transmission gate and 2 kOhm isolation resistor |
| ir_ctrl    | test controller, SystemVerilog, run through d_cosim with the kit's sg13g2_buf_2 outputs |

## 5. Typical performance

The figures in this section are typical, at tt (1.2 V, 27 C) unless a corner is named, and come
from `make plots` on commit 57912c4 (the circuit and benches of commit 2f3091f, with 10 uA into the
ibias pin). That target runs the benches through
signoff/outside_ci/datasheet.toml (the sign-off corners by the same names, with no rows) and the
model bench through the sign-off configuration, and scripts/plots.py draws each PNG with a caption
line naming its bench, corners and commit.

### 5.1 Static transfer

The transfer, INL and DNL below come from the dc bench at tt, ss_cold and ff_hot. INL is worst at
ss_cold (-0.220 LSB) and DNL at ff_hot (+0.057 LSB); at tt they are -0.043 and -0.017 LSB. The dc
bench holds the real switch drivers and walks the codes as a transient staircase (section 8).

![Transfer, INL and DNL](transfer.png)

### 5.2 Step and wake-up

The settle bench's step from code 0 to 255 enters the 0.5 LSB band for good 148.7 ns after the
code edge, and the step back to 0 takes 192.1 ns. The wake bench's output is within 0.5 LSB of
midscale 0.62 us after pd is released from a short power-down (shown) and 0.80 us after release
from the power-down operating point. At midscale one leakage copy is on the output line. At
code 255, where all eight are, a copy of the wake bench run on the schematic at tt reaches 0.5 LSB
1.53 us after a short power-down and 2.20 us from the power-down operating point, while the
copies' bias settles (design note 32, before the I-V change of design note 33 and with 9.53 uA
into the ibias pin; not a sign-off row).

![Full-scale step](step.png)

![Wake-up](wake.png)

### 5.3 Output noise

The output noise is estimated with ngspice's small-signal .noise analysis of the whole core at a
static code (benches/noise.sp). ngspice has no periodic noise analysis, so the switches and their
drivers are held at one code, and noise that the 4 MS/s updates fold into the band is not
included. The figures are therefore an estimate. The bench drives the pins as the transient
benches do, loads out with 2 pF and tbus with 10 pF and 1 MOhm, and simulates the extracted ladder
with the transistor schematic of every other block. The table below gives the density at 100 kHz
and the integral from 1 kHz to 2 MHz at tt.

| Code | Density at 100 kHz | Integral, 1 kHz to 2 MHz | Integral in LSB |
|------|--------------------|--------------------------|-----------------|
| 0    | 34 nV/sqrt(Hz)     | 46 uV rms                | 0.024 LSB       |
| 128  | 141 nV/sqrt(Hz)    | 166 uV rms               | 0.085 LSB       |
| 255  | 272 nV/sqrt(Hz)    | 316 uV rms               | 0.161 LSB       |

The noise grows with the code because the ladder passes the V-I converter's current noise to the
output in proportion to the code, with a gain of up to R_f / R_vi = 5 on the 0.1 V tap. At codes
128 and 255 most of the density at 100 kHz comes from the V-I converter's op-amp and the two
divider segments below the 0.1 V tap, and at code 0 from the I-V converter's op-amp and the
segments above the 0.35 V tap (ngspice's per-device noise summary at 100 kHz, run outside the
bench on the netlist of commit 4c3cd8a; it has not been run on today's circuit). The density peaks
near 7 MHz, above the band.

The kit's rppd resistor (an r3_cmc device) makes noise in .noise. The bench checks one 38 um
divider segment alone with no current: 9.83 kOhm and 12.77 nV/sqrt(Hz) at 100 kHz, which equals
sqrt(4kTR) at 27 C to the printed digits. Noise was run at tt only, with no mismatch samples.

![Output noise density](noise.png)

### 5.4 Spectrum

The model's spectrum for the SFDR row at tt is shown below (section 6).

![Model spectrum](spectrum.png)

## 6. Real-number model

model/ir_model.sv is a real-number SystemVerilog model of the DAC for system simulation. After a
code edge at te its output follows

    out(t) = level[code] + (v0 - level[code]) * h((t - te - delay) / tau)
    h(x)   = exp(-d x) * (cos(r x) + d / r * sin(r x)),   r = sqrt(1 - d^2)

which is the step response of a second-order low-pass with natural time constant tau and damping
factor d, held for a dead time delay. The critically damped and overdamped forms are used where d
is 1 or more. Each segment starts from the value v0 and the slope that the output has when the
edge arrives, so steps closer together than the settling time add up as in a linear circuit. In
power-down the output settles to pd_v in the same way. At a release at tr the output holds for
wake_dead and then follows

    out(t) = level[code] + (v0 - level[code]) * shape((t - tr - wake_dead) / wake_step)

where shape is a table read linearly between its points, which runs from 1 towards 0. After the
table's last point the remainder settles as after a code edge. The model reads its parameters from
the file named by the plusarg +ir_model=FILE. Without it, the model is the ideal transfer from
0.35 to 0.85 V with a 15 ns tau, critical damping, no delay, 0 V in power-down and a release that
holds for 400 ns.

The model bench (scripts/model_bench.py, a command bench of the sign-off configuration) fits the
parameters at each corner from transistor simulations of the same corner, as listed below, and
writes them to ir_model_CORNER.txt in its run folder.

| Parameter        | Fitted from                                                                 |
|------------------|-----------------------------------------------------------------------------|
| level[code]      | the dc bench's staircase of all 256 codes                                   |
| delay, tau, d    | least squares over the twelve steps of benches/model_step.sp, each from 10 ns before its edge to 10 ns before the next, on a 1 ns grid |
| pd_v             | the output just before release in the wake bench's start after a short power-down |
| wake_dead        | the last 5 ns point after that release before the output leaves pd_v by 0.5 LSB |
| shape, wake_step | (v - mid_v) / (pd_v - mid_v) of the same release every 5 ns from wake_dead to the end of the run, with mid_v the bench's midscale before power-down |

benches/model_step.sp plays the settle bench's codes (0, 255, 0, 85, 170, 0, 170, 255, 85, 255,
170, 85 and 0, one every 600 ns from 1 us) with a 5 ns step ceiling. In the fit each step is
measured from its own settled start and end, so the levels do not enter it. The fit is a
Nelder-Mead search from three starting dampings (0.5, 1 and 2).

sfdr_dbc plays a coherent tone of 409 cycles in 4096 updates (399.4 kHz at 4 MS/s) at 95 % of
half the code range through the model in Icarus, samples each update 1 ns before its end, and
takes the largest bin other than the tone's from DC (excluded) to 2 MHz. match_lsb plays the tx
bench's 32 updates through the model and compares each update, read 10 ns before the next code
edge, with the same samples of the tx bench's transistor run at tt; the figure is the worst
difference in LSB. scripts/model_figures.py holds both computations and the fits, and tests/
holds their tests.

The model bench also prints how far the model's transitions are from the transistors', as figures
that no row judges. track_25ns_lsb to track_150ns_lsb are the worst differences 25, 50, 100 and
150 ns after the tx bench's 31 code edges. wake_track_lsb compares the model's release with the
wake bench's every 50 ns over its 4 us window, and wake_after_lsb does so from the bench's wake
time on. The release is taken from that same waveform, so the two wake figures check the table
and the levels rather than a fit. The bench therefore also prints the model's distance from the
other start of the wake bench, the release from the power-down operating point.

The fitted parameters and the model's figures at each corner are listed below, from model bench
runs on commit 8faf0eb (`signoff sim signoff/intra_rung.toml model --corner CORNER`).

| Corner       | tau (ns) | damping | delay (ns) | pd_v (V) | LSB (mV) | fit rms (LSB) | sfdr_dbc | match_lsb | pod release after wake (LSB) |
|--------------|----------|---------|------------|----------|----------|---------------|----------|-----------|------------------------------|
| tt           | 14.00    | 0.833   | 0.00       | -0.0226  | 1.945    | 2.66          | 66.66    | 0.191     | 0.10                         |
| ss_cold      | 14.72    | 0.920   | 0.00       | 0.0365   | 1.928    | 2.51          | 66.77    |           | 0.33                         |
| ss_cold_rlow | 12.97    | 0.875   | 0.00       | 0.0408   | 1.925    | 2.41          | 66.49    |           | 0.29                         |
| ss_hot_rlow  | 14.19    | 0.832   | 0.43       | 0.0362   | 1.908    | 2.52          | 66.65    |           | 0.11                         |
| ff_hot       | 13.19    | 0.754   | 0.06       | 0.0001   | 1.970    | 2.80          | 66.55    |           | 0.09                         |

wake_dead is 0 at every corner, because the output leaves its power-down level within 5 ns of the
release, and wake_track_lsb and wake_after_lsb print 0.000. The last column is the model's
distance from the wake bench's release from the power-down operating point, from the wake time
on. At tt the tx run gave track_25ns_lsb to track_150ns_lsb of 19.97, 8.74, 1.49 and 0.87 LSB,
against 25.3, 35.2, 13.0 and 2.2 LSB for the single time constant of commit 6634cc9, whose
match_lsb was 0.258 LSB and wake_after_lsb 0.94 LSB.

The residue at 150 ns has both signs. Steps down to code 0 (128 to 0, 55 to 0) are 0.6 to 0.9 LSB
above the model, and steps from high codes down to mid codes (247 to 85, 200 to 55) are 0.6 LSB
below it, so no single linear response holds both within 0.5 LSB. Within the first 50 ns the
transistors slew, and the major-carry steps between 127 and 128 glitch by up to 19 LSB, which a
linear model does not hold. The release from the power-down operating point rings differently from
the one the shape was taken from, and differs from the model by up to 152 LSB at tt before the
wake time.

The model's settling is linear, so it has no slewing, glitch or slow tail (design note
21), and its SFDR depends on the static levels alone. `make sfdr-sweep` fits the model at the five
corners and sweeps the SFDR over tone and amplitude into doc/sfdr_sweep.md, where every point is
kept, including any below 44 dBc. In its run on commit 4c3cd8a all 140 points (four tones from 50
kHz to 1.9 MHz, seven amplitudes from a quarter to all of half the code range, five corners) lie
between 51.6 dBc, at a quarter of the range, and 67.6 dBc.

## 7. Test controller

### 7.1 Function and bench

rtl/ir_ctrl.sv implements section 3.3. Its four-bit step counter is cleared by test low, with no
initial value in the RTL, and the six unused counter states give an unknown code so that a counter
that was never cleared shows in simulation. In the tx bench the RTL runs in Icarus through d_cosim,
and each output reaches ir_core through the kit's sg13g2_buf_2 at transistor level.

benches/ir_ctrl_tb.sv checks the controller with its code_out driving the real-number model. It
drives every input from time zero and clears the counter with a 1 ns pulse on test. Each check
compares code_out and tben just after a change, or the model's output with the ideal level of the
expected code 200 ns after a tclk edge, to 0.5 LSB. The cases are listed below.

| Case                       | What is checked                                                   |
|----------------------------|-------------------------------------------------------------------|
| pass-through               | codes 00, ff, a5, 5a, 7f, 80 and 01 with test low, tben low, and tclk edges that change nothing |
| tester sequence            | code 0 when test rises, then 1, 2, 4 to 128 and 255 on edges 1 to 9, and 255 held to edge 20 |
| test dropped and raised    | drops at full scale, at code 8 with tclk high and at code 4; the outputs return to code_in at once, and the next pass starts at 0 and shows 1 on its first edge |
| stated timing              | test raised 20 ns before a rising edge, which then shows code 1   |

benches/ir_ctrl_reset_tb.sv is the reset test. With tclk low, test low and code_in at 5a from time
zero, it counts the unknown bits of tben and code_out at seven points: 5 ns in, after one and three
tclk edges with test low, after test rises, after one and ten edges in test mode, and after test
falls. In Icarus a level held from time zero gives no edge, so the counter is cleared by the tclk
edges with test low. scripts/ctrl_bench runs both and prints ctrl.failures, ctrl.checks and
ctrl.reset_unknowns.

### 7.2 Implementation

The test controller (rtl/ir_ctrl.sv) is synthesised, placed and routed by the stock ORFS flow on
the ihp-sg13g2 platform with the sg13g2_stdcell library. Yosys reads the SystemVerilog through its
read_slang front end. The design configuration is flow/ir_ctrl/config.mk and the constraints are
flow/ir_ctrl/constraint.sdc. `make flow` runs scripts/flow, which builds the block in build/flow
and prints the three figures of the flow rows. The flow repairs timing at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners of the kit, with a hold margin of 0.1 ns.

The routed block of the clean-clone CI run of commit 29122c3 is summarised below (cells and area
read from its 6_final.odb with OpenROAD).

| Item                | Value                                                         |
|---------------------|---------------------------------------------------------------|
| die                 | 141 x 145 um                                                  |
| core                | 100.32 x 102.06 um, 27 rows, inside a TopMetal1 and TopMetal2 power ring |
| cells               | 64 besides fill and tap cells, of which 4 flip-flops           |
| cell area           | 713 um2 (7 % of the core)                                     |
| signal routing      | Metal2 to Metal5                                              |
| fill                | sg13g2_fill_1 and sg13g2_fill_2 only                          |

The core is much larger than the logic because the power ring needs a core of at least 100 um.
Decap cells are left out of the fill because ORFS places fill after detailed routing, and decap
cells carry Metal1 shapes that the routes were not made around.

### 7.3 Timing constraints

The clock is tclk at 4 MHz (250 ns) with a 50 % duty cycle. The constraints assume the conditions
below.

| Port          | Constraint                          | Reason                                                  |
|---------------|-------------------------------------|---------------------------------------------------------|
| tclk          | 250 ns period, 0.2 ns setup uncertainty | tester clock, whose jitter moves only the next edge    |
| code_in[7:0]  | 0 to 25 ns after the rising edge    | the code source updates early in each 4 MS/s period     |
| test          | 0 to 105 ns after the falling edge  | the tester moves test while tclk is low, at least 20 ns before the next rising edge; to read code 0 it holds tclk low for 240 ns after test rises (section 3.3) |
| tben, code_out[7:0] | due 50 ns after the rising edge, 20 fF load | the core needs 200 ns of settling before the next code, and each output feeds one sg13g2_buf_2 over its wire |
| all inputs    | driven by an sg13g2_buf_2           | assumed drive of each source                            |

Paths from test to the outputs are false paths. test is a mode level for tben and the code
multiplexer, and the tester grades the code that it selects only after the core has settled,
hundreds of ns later. The release of the counter's clear is still timed by the recovery and
removal checks against tclk. Every delay carries a 5 % derate (early 0.95, late 1.05) on cells and nets.

### 7.4 Flow results

Each slack is taken by OpenSTA from the routed netlist and the parasitics that OpenRCX extracts
from it, with only one corner's Liberty loaded and the clock propagated through the built tree.
Violations are the detailed router's final DRC count plus the antenna checker's violating nets,
each read from the flow's own report and checked against the count in its log. The figures below
come from the flow bench of `make test` on commit f2e0353, whose controller and flow are those of
commit 29122c3. The gated setup and hold figures are the worse of the slow and fast corners.

| Figure              | Value    | Limit       | Worst path                                            |
|---------------------|----------|-------------|-------------------------------------------------------|
| violations          | 0        | 0           | 0 routing DRC, 0 antenna                              |
| setup_slack_slow_ns | 19.431   |             | recovery of test at the step counter                  |
| setup_slack_fast_ns | 19.654   |             |                                                       |
| hold_slack_slow_ns  | 0.376    |             |                                                       |
| hold_slack_fast_ns  | 0.159    |             | code_in[2] to code_out[2]                             |
| setup_slack_ns      | 19.431   | at least 0  | the worse of the two corners                          |
| hold_slack_ns       | 0.159    | at least 0  | the worse of the two corners                          |

The worst setup path of the code itself (code_in to code_out) has 24.3 ns of slack. The picture
below is ORFS's final_routing image of the flow's run on commit 9fbfa6c, before the unused step
states became unknown (design note 23) (reports/ihp-sg13g2/ir_ctrl/base in build/flow),
reduced by ImageMagick with `convert final_routing.webp.png -resize 640x -colors 32 png8:flow_routed.png`.

![Routed ir_ctrl](flow_routed.png)

## 8. Verification

Each row of the sign-off limits has one bench, listed below. All run at the five corners tt,
ss_cold, ss_cold_rlow, ss_hot_rlow and ff_hot; the dc bench also runs 30 fixed-seed mismatch
samples at tt, and the project's crossings configuration runs it at ff, -40 C, 1.32 V and wcs rppd,
the corner of least ladder drop, with 30 samples. Every bench that holds the ladder simulates its
extraction.

| Bench  | Figures                                            | Method                                             |
|--------|----------------------------------------------------|----------------------------------------------------|
| dc     | dnl_lsb, inl_lsb, reversals, line_mv, zero_v, full_v | transient staircase of all 256 codes in Gray order, 2 us a code, endpoint fit |
| settle | settle_ns, vi_recover_ns                           | all twelve steps among codes 0, 85, 170 and 255, each checked against its code, with its error 100, 150 and 200 ns after the edge printed |
| wake   | wake_us                                            | release at code 128 from the power-down operating point and after 5 us of power-down that follows an active interval, both against the active midscale level, the worse reported |
| supply | active_ua, sleep_ua                                | transient at codes 0, 128 and 255, then power-down |
| loops  | vi_pm_deg, iv_pm_deg, dump_pm_deg                  | Tian's method at codes 0, 128, 255, bus open and closed |
| tx     | worst_lsb                                          | 32 updates at 4 MS/s, then the tester sequence on tbus |
| model  | sfdr_dbc, match_lsb                                | dc staircase, full-scale step and wake-up fitted into the model; tone and tx sequence through it, with the tracking figures of section 6 printed beside them |
| ctrl   | failures, checks, reset_unknowns                   | controller bench and reset test in Icarus (section 7) |
| flow   | violations, setup_slack_ns, hold_slack_ns          | stock ORFS flow and OpenSTA, setup and hold at both the slow and fast Liberty corners (section 7) |
| ladder | dnl_lsb                                            | the drawn ladder alone, lines held at 0.35 V, 40 uA sunk from the root |

The main configuration also holds a row of the project's own, wake_mismatch: the wake bench over 8
fixed-seed mismatch samples at tt, at most 1.5 us. A configuration of the project's own,
intra_rung_hot_lv, runs the dc bench over 30 samples at ff, 1.08 V, 85 C with bcs passives and
holds DNL to 0.8 LSB and INL to 1 LSB there.

The model bench runs the tx transient at tt only, where model_match is judged, and the ctrl and
flow benches have no process corner. Every transient and ac bench solves with KLU and 1 TOhm
shunts on every node (design note 24).

Four planted faults are caught, each a patch in tests/faults/ that signoff applies to a copy.

| Fault                          | Slip                                                     | Caught by |
|--------------------------------|----------------------------------------------------------|-----------|
| ladder_short_series_unit       | one series unit of the ladder entered at l=4u            | LVS of the ladder configuration |
| ladder_layout_missing_via      | a missing via column on one leg in the layout script     | LVS of the ladder configuration |
| drivers_bit3_swapped           | bit 3's driver instance with its outputs in the wrong order | sfdr, through the model fitted from the dc bench; dnl, inl, monotonic, zero_scale and convert fail as well |
| ctrl_hold_at_128               | the step counter holds at step 8, so full scale never shows | ctrl_failures |

## 9. Layout

The ladder is drawn by layout/ir_ladder.py as a unit array with a ring of 31 dummy units. Rung k
sits in column 3-k and its two switches in the mirror column k-3, so a gradient along the rows
cancels within each leg. Each leg runs out on Metal2 and back on Metal4, so every leg has the same
length, width and via count to each line, and the output and dump lines are 6 um straps on Metal3
and Metal4, labelled at the ends where the I-V converter and the dump buffer connect. The script's
own estimate is 5.40 Ohm from each rung to the output line, 5.93 Ohm to the dump line and 0.65 Ohm
along each line. The R-2R ratio holds only while each rung path carries twice the wire of a series
link, so each series link is a 0.3 um Metal2 serpentine of 5.46 Ohm. The layout passes the kit's
DRC with zero errors and matches the schematic in LVS, and the project's own measurement finds the
worst N+ area 8.45 um from a substrate tie (LU.b, limit 20 um) and no wide-metal spacing violation.
The picture below is made by `make layout-png`.

![Drawn ladder](ladder_layout.png)

## 10. Results

Every row of the specification's table is listed below with its limit, its worst figure over the
corners (or mismatch samples) that the row names, and the source of the figure. Transistor figures
are simulated on the extracted ladder with the transistor schematic of every other block; sfdr
comes from the model, and model_match compares the model with the transistors. The table is
written by scripts/results_table.py from the reports of the run that it names.

<!-- results table: generated by scripts/results_table.py, do not edit -->

The figures below come from `.ci/run` on a clean clone of commit f2e9094 (2026-12-26, 68 min 51 s on eight cores of a machine about 2.5 times slower than the one of earlier runs, 489 CPU minutes of user time; intra_rung and intra_rung_crossings SIGNOFF OPEN with only the pending rows open, intra_rung_hot_lv and ladder SIGNOFF PASS). Each is the worst over the corners (or samples) that its row names.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| dnl | &le; 0.8 LSB | 0.09667 LSB | ss_cold | transistors, extracted ladder | met |
| dnl_mismatch | &le; 0.8 LSB | 0.479 LSB | tt sample 12 | transistors, extracted ladder | met |
| inl | &le; 1 LSB | 0.2203 LSB | ss_cold | transistors, extracted ladder | met |
| inl_mismatch | &le; 1 LSB | 0.7014 LSB | tt sample 5 | transistors, extracted ladder | met |
| inl_stretch | &le; 0.5 LSB | 0.2203 LSB | ss_cold | transistors, extracted ladder | stretch, met |
| monotonic | &le; 0 codes | 0 codes | tt | transistors, extracted ladder | met |
| line_match | &le; 0.2 mV | 0.1084 mV | ss_cold | transistors, extracted ladder | met |
| zero_scale | 0.34 to 0.36 V | 0.3455 V | ff_hot | transistors, extracted ladder | met |
| full_scale | 0.825 to 0.875 V | 0.8312 V | ss_hot_rlow | transistors, extracted ladder | met |
| settling | &le; 200 ns | 212.1 ns | ff_hot | transistors, extracted ladder | missed, pending |
| wake | &le; 1.5 us | 0.8687 us | ss_hot_rlow | transistors, extracted ladder | met |
| wake_stretch | &le; 0.5 us | 0.8687 us | ss_hot_rlow | transistors, extracted ladder | stretch, missed |
| active_current | &le; 600 uA | 578.6 uA | tt | transistors, extracted ladder | met |
| sleep_current | &le; 1 uA | 0.6206 uA | ff_hot | transistors, extracted ladder | met |
| vi_phase_margin | &ge; 50 deg | 60.34 deg | ss_cold | transistors, extracted ladder | met |
| iv_phase_margin | &ge; 50 deg | 63.25 deg | ff_hot | transistors, extracted ladder | met |
| dump_phase_margin | &ge; 50 deg | 64.03 deg | ff_hot | transistors, extracted ladder | met |
| convert_typical | &le; 1.5 LSB | 0.5809 LSB | tt | transistors, extracted ladder | met |
| convert | &le; 1.5 LSB | 0.5809 LSB | tt | transistors, extracted ladder | met |
| sfdr | &ge; 44 dBc | 66.58 dBc | ff_hot | model | met |
| model_match | &le; 0.5 LSB | 0.1581 LSB | tt | model and transistors | met |
| ctrl_failures | &le; 0 checks | 0 checks | none (logic) | RTL, Icarus | met |
| ctrl_checks | &ge; 10 checks | 140 checks | none (logic) | RTL, Icarus | met |
| ctrl_reset | &le; 0 outputs | 0 outputs | none (logic) | RTL, Icarus | met |
| flow_violations | &le; 0 count | 0 count | routed block | routed ir_ctrl | met |
| flow_setup | &ge; 0 ns | 19.43 ns | slow and fast Liberty, 5 % derate | routed ir_ctrl | met |
| flow_hold | &ge; 0 ns | 0.159 ns | slow and fast Liberty, 5 % derate | routed ir_ctrl | met |
| wake_mismatch | &le; 1.5 us | 0.8518 us | tt sample 3 | transistors, extracted ladder | met |
| dnl_least_drop | &le; 0.8 LSB | 0.1145 LSB | ff_cold_rhigh | transistors, extracted ladder | met |
| inl_least_drop | &le; 1 LSB | 0.09969 LSB | ff_cold_rhigh | transistors, extracted ladder | met |
| dnl_least_drop_mismatch | &le; 0.8 LSB | 0.6706 LSB | ff_cold_rhigh sample 12 | transistors, extracted ladder | met |
| inl_least_drop_mismatch | &le; 1 LSB | 1.347 LSB | ff_cold_rhigh sample 5 | transistors, extracted ladder | missed, pending |
| line_match_least_drop | &le; 0.2 mV | 0.02395 mV | ff_cold_rhigh | transistors, extracted ladder | met |
| dnl_hot_lv_mismatch | &le; 0.8 LSB | 0.4054 LSB | ff_hot_lv sample 12 | transistors, extracted ladder | met |
| inl_hot_lv_mismatch | &le; 1 LSB | 0.5162 LSB | ff_hot_lv sample 14 | transistors, extracted ladder | met |
| ladder_dnl | &le; 0.8 LSB | 0.05224 LSB | ff_hot | extracted ladder alone | met |

<!-- end of results table -->

The open rows stand in signoff/pending with their reasons, and the design notes keep each attempt.
The dump loop crosses over near 2 MHz, held there by its OTA's mirror, so the steps to low codes
keep a slow tail and settling misses at ff_hot, and the OTA's random offset (0.121 mV sigma, the
cell alone) leaves the least-drop INL over 30 samples above 1 LSB; the table above gives both
figures. Two rebuilt dump loops met both rows and failed the wake-up, and are not in the design
(design note 27). The same offset takes INL over 30 samples above 1 LSB at the cold corners as
well, though the inl_mismatch row, sampled at tt only, is met: 1.061 LSB at ss_cold (sample 5,
lines 0.44 mV apart; `signoff run` of the outside-CI mismatch-corners configuration, on the circuit
before design note 33) and 1.431 LSB at ss, 1.32 V, -40 C with wcs passives (sample 5, lines
0.418 mV apart, the other 29 samples at most 0.992 LSB; `signoff sim` of the crossings
configuration's dc bench over 30 samples at ss_cold_hv, outside CI, on commit 94fc69e). Both stand
in signoff/pending. At the range crossings outside CI (doc/crossings.md, commit 680f1c8) settling
at ff, 85 C, 1.32 V with wcs rppd is 242 ns, the one miss in that table. The active current keeps
3.6 % of margin at tt with 10 uA into the ibias pin (design note 33). The stretch row wake_stretch
misses; stretch rows gate nothing, and no attempt on it is recorded.

The dump buffer departs from the specification's wording, a five-transistor OTA driving a PMOS
source device: the OTA drives an nMOS sink against a fixed PMOS source, for the reason given in
section 3.1.
