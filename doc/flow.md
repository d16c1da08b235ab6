## 8. Controller implementation

The test controller (rtl/ir_ctrl.sv) is synthesised, placed and routed by the stock ORFS flow on
the ihp-sg13g2 platform with the sg13g2_stdcell library. Yosys reads the SystemVerilog through its
read_slang front end. The design configuration is flow/ir_ctrl/config.mk and the constraints are
flow/ir_ctrl/constraint.sdc. `make flow` runs scripts/flow, which builds the block in build/flow
and prints the three figures of the flow rows. The flow repairs timing at the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty corners of the kit, with a hold margin of 0.1 ns.

### 8.1 Floorplan and cells

The routed block is summarised below.

| Item                | Value                                                         |
|---------------------|---------------------------------------------------------------|
| die                 | 141 x 145 um                                                  |
| core                | 100.32 x 102.06 um, 27 rows, inside a TopMetal1 and TopMetal2 power ring |
| cells               | 72, of which 4 flip-flops, 41 logic gates, 18 port buffers, 6 buffers added at placement and 3 clock-tree buffers |
| cell area           | 820 um2 (8 % of the core)                                     |
| signal routing      | Metal2 to Metal5                                              |
| fill                | sg13g2_fill_1 and sg13g2_fill_2 only                          |

The core is much larger than the logic because the power ring needs a core of at least 100 um.
Decap cells are left out of the fill because ORFS places fill after detailed routing, and decap
cells carry Metal1 shapes that the routes were not made around.

### 8.2 Timing constraints

The clock is tclk at 4 MHz (250 ns) with a 50 % duty cycle. The constraints assume the conditions
below.

| Port          | Constraint                          | Reason                                                  |
|---------------|-------------------------------------|---------------------------------------------------------|
| tclk          | 250 ns period, 0.2 ns setup uncertainty | tester clock, whose jitter moves only the next edge    |
| code_in[7:0]  | 0 to 25 ns after the rising edge    | the code source updates early in each 4 MS/s period     |
| test          | 0 to 105 ns after the falling edge  | the tester moves test while tclk is low, at least 20 ns before the next rising edge |
| tben, code_out[7:0] | due 50 ns after the rising edge, 20 fF load | the core needs 200 ns of settling before the next code, and each output feeds one sg13g2_buf_2 over its wire |
| all inputs    | driven by an sg13g2_buf_2           | assumed drive of each source                            |

Paths from test to the outputs are false paths. test is a mode level for tben and the code
multiplexer, and the tester grades the code that it selects only after the core has settled,
hundreds of ns later. The release of the counter's clear is still timed by the recovery and
removal checks against tclk. Every delay carries a 5 % derate (early 0.95, late 1.05) on cells and nets.

### 8.3 Results

Each slack is taken by OpenSTA from the routed netlist and the parasitics that OpenRCX extracts
from it, with only one corner's Liberty loaded and the clock propagated through the built tree.
Violations are the detailed router's final DRC count plus the antenna checker's violating nets,
each read from the flow's own report and checked against the count in its log. The figures below
come from `signoff sim signoff/intra_rung.toml flow --corner tt` on commit 9fbfa6c, which took
about 1 min on three cores.

| Figure          | Value    | Limit       | Worst path                                            |
|-----------------|----------|-------------|-------------------------------------------------------|
| violations      | 0        | 0           | 0 routing DRC, 0 antenna                              |
| setup_slack_ns  | 19.291   | at least 0  | recovery of test at the step counter, slow corner     |
| hold_slack_ns   | 0.162    | at least 0  | code_in[6] to code_out[6], fast corner                |

The worst setup path of the code itself (code_in to code_out) has 24.2 ns of slack. The picture
below is ORFS's final_routing image of the same run (reports/ihp-sg13g2/ir_ctrl/base in build/flow),
reduced by ImageMagick with `convert final_routing.webp.png -resize 640x -colors 32 png8:flow_routed.png`.

![Routed ir_ctrl](flow_routed.png)
