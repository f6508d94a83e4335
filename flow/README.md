# sadc_logic through the stock OpenROAD flow

## 1. Design

The converter's logic (rtl/sadc_logic.sv) is placed and routed by the kit's stock
OpenROAD-flow-scripts on sky130hd. `flow/run.sh` runs the flow in build/flow/ from an empty
folder, times the routed netlist with its extracted parasitics in OpenSTA, one Liberty corner a
session, and takes its power from a gate-level simulation in Icarus. It prints its figures as
`name = number` and exits non-zero when the flow, a report or the gate-level check fails.

The flow repairs timing at two corners, given in the following table.

| Corner  | Liberty                          | Used for                              |
|---------|----------------------------------|---------------------------------------|
| slow    | sky130_fd_sc_hd__ss_n40C_1v60    | setup, the comparator's worst corner  |
| fast    | sky130_fd_sc_hd__ff_n40C_1v95    | hold                                  |
| typical | sky130_fd_sc_hd__tt_025C_1v80    | power                                 |

The clock tree is built from clkbuf_2 and clkbuf_4, and every port is buffered by a buf_2, the
output stage that the analog benches assume. Timing is repaired after the tree is built, once the
port budgets have been measured against it.

## 2. Timing constraints

The clock `clk` runs at 16 MHz (62.5 ns). The comparator's strobe leaves on `cmp_clk` as a
generated clock on the port, combinational from `clk` through the clock gate's AND. All delays
carry a 5 % derate, early and late, and a clock uncertainty of 0.2 ns for setup and 0.05 ns for
hold. The port budgets are given in the following table.

| Ports                                 | Clock   | Max     | Min  | Basis                                              |
|---------------------------------------|---------|---------|------|----------------------------------------------------|
| cmp                                   | cmp_clk | 4.0 ns  | 0    | decision on 0.1 LSB at ss_1v62_m40C (3.89 ns)      |
| en, b, sample, cal_en, cal_pos, cal_neg | cmp_clk | 28.5 ns | 0 | 9 time constants of 3 ns and 1.5 ns of driver delay |
| rst_n, run, test                      | clk     | T/3     | 0    | the column controller's register path and wire     |
| dout, valid, tag                      | clk     | T/3     | 0    | the column controller's register path and wire     |

The controller's ports count from the mean clock arrival at the registers. The comparator's input
is driven by a buf_1, the controller's by a buf_2, and each output carries 20 fF.

The outputs that a rising edge moves (sample, cal_en, cal_pos, cal_neg) change only in cycles
where the clock gate holds `cmp_clk` low, so their hold checks against the strobe are false paths.

## 3. Results

The figures below were printed by `signoff sim signoff/sadc.toml flow --corner tt_1v80_27C` (the
16 MHz row) and by `flow/run.sh 31.25` (the 32 MHz row). Slack is the worse of the slow and fast
corners.

| Clock  | Route violations | Setup slack | Hold slack | Power    | Core area   | Cells |
|--------|------------------|-------------|------------|----------|-------------|-------|
| 16 MHz | 0                | 1.17 ns     | 0.155 ns   | 69.3 µW  | 4817 µm²    | 293   |
| 32 MHz | 0                | 1.16 ns     | 0.158 ns   | 140.5 µW | 4817 µm²    | 293   |

The cell count excludes tap and filler cells. The tightest paths are en, b and sample, which leave
at the falling edge and have 2.75 ns to reach their pins before the next strobe.

## 4. Power

Power is taken at the typical corner from the activity of the routed netlist (6_final.v with the
kit's functional cell models) in 64 normal frames back to back. A model of the comparator decides
4 ns after each strobe from a held input and the plates' state, and each frame's code is checked
against the input. The cells switch at zero delay and the flip-flops after 1 ns, so glitches are
not counted.

At 1 MS/s about 40 % of the power is in the clock tree and 45 % in the 48 registers, which are
clocked in every cycle.

## 5. Running

`make flow` runs the flow at 16 MHz, and `make flow FLOW_PERIOD_NS=31.25` at 32 MHz. At 32 MHz the
plates get the half period less the logic's 2.75 ns share. A run takes about two minutes on two
cores.
