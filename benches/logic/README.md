# sadc_logic bench and reset test

The bench drives rtl/sadc_logic.sv in Icarus Verilog around a behavioural model of the analog half
(sadc_array_model.sv) and checks every output against the converter's timing and codes. A second
bench, the reset test, looks for unknown outputs on the RTL and on its gate netlist. Both are run by
run.sh, which the command bench `logic` of signoff/sadc.toml calls.

## 1. Array model

The model holds the sampled input as charge on the top plates at the falling edge of SMP. Each
strobe of CMPCLK compares the differential top voltage, which the plate pairs (EN, B) and Ccal
(CAL_EN, CAL_POS, CAL_NEG) move as merged capacitor switching does, and answers CMP 2 ns later. B
high moves the P bottom plate to VSS and the N plate to VREF. CAL_POS raises TOPP by Ccal's share.

The two sets of the model are listed below.

| set | pair weights | dummy unit, Ccal | comparator offset |
|---|---|---|---|
| ideal | 2^i units | 1, 32 units | 0 |
| mismatched | 2^i units, each off by a draw of 0.3 % sigma | each off by a draw of 0.3 % sigma | +0.8 mV |

The draws come from `$dist_normal` with the fixed seed `seed_array_mismatch`, and the bench prints
them at its start. A reference SAR in the bench decides each code from the frame's input with the
same array equations, so an expected code never depends on the logic's outputs.

## 2. Checks

The sequence runs 72 normal frames (over the range and past both ends) and 6 test frames near
mid-scale in each set, then the RUN, TEST and reset cases. A reference sequencer follows RUN, TEST
and RST_N as the pins are specified and gives each cycle's expected outputs. The checks are listed
below.

| check | passes when |
|---|---|
| code_normal, code_d0, code_dplus, code_dminus | DOUT equals the reference SAR's code |
| code_closed_form | DOUT of the ideal set equals floor(input / LSB) + 512, held to 0..1023 |
| over_range | inputs beyond full scale give 0 and 1023 |
| tag | TAG is 00 in normal frames and 01, 10, 11 in the three slots of a test frame |
| valid_due, valid_once | VALID rises at edge 14 of every slot, once a conversion |
| dout_steady | DOUT and TAG move only at the edge that raises VALID, or in reset |
| frame_sequence | SMP, VALID and CMPCLK agree with the reference sequencer in every half cycle |
| sample_window | SMP rises at edge 0 and falls 3.5 cycles later, once a frame |
| sample_edges | SMP moves only at a CLK edge of its own direction |
| cmp_clk_count | 10 CMPCLK pulses in a normal frame and 30 in a test frame |
| cmp_clk_glitch | CMPCLK rises only with CLK and falls only with CLK |
| b_steady | B[i] does not move while EN[i] is high, except at the edge that raises it |
| en_clear | EN is 0 from cycle 15 through the MSB strobe of the next slot, and while idle |
| cal_sequence | in a test frame Ccal stays joined, and its plates are at 0, +D, -D through the strobes of slots 0, 1, 2 |
| cal_idle | CAL_EN, CAL_POS and CAL_NEG are low outside test frames |
| idle_quiet | no SMP, CMPCLK or VALID while idle |
| run_single | one high sample of RUN while idle gives one whole frame, starting at the edge that read it |
| run_held | RUN held high gives frames 16 cycles apart |
| run_dropped | RUN dropped in a frame lets that frame finish and starts no other |
| test_change | TEST moving inside a frame changes the next frame only |
| reset_outputs | every output holds its reset value while RST_N is low, with RUN high |
| reset_recovery | the first frame after release converts correctly |
| sequence_complete | the sequence reached its end within 5000 cycles |

The first five failures of each check are printed with their time, and a closing line names each
check that failed. The bench ends with `checks = N` and `failures = N`. Outputs are not judged between RST_N falling and
the half cycle after the edge that acts on it, because the clock gate's latch lets the strobe that
was already enabled pass once more.

## 3. Reset test

The reset test holds RST_N low for four cycles with RUN and TEST low, releases it, idles for eight
cycles, then runs one normal and one test frame with comparator decisions from an LFSR. From two
cycles into reset to the end, all 36 output bits are read in every half cycle, and each X or Z bit
counts in `unknown_outputs`. It runs on the RTL and on the gate netlist that run.sh synthesises as
`make synth-check` does, with the kit's cell models (FUNCTIONAL, one unit of delay a cell).

## 4. Results

The figures below are from `signoff sim signoff/sadc.toml logic --corner tt_1v80_27C`.

| figure | value |
|---|---|
| checks | 29423 |
| failures | 0 |
| unknown_outputs, RTL | 0 |
| unknown_outputs, gate netlist | 0 |

With tests/faults/logic_double_plus.patch applied, the same run gives 295 failures (code_dminus,
cal_sequence and reset_recovery).
