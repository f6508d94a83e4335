# sadc: a 10-bit 1 MS/s SAR ADC for a MAPS column on SKY130

sadc is analog IP: a 10-bit, 1 MS/s fully differential successive-approximation converter on SKY130
(sky130A) for the column periphery of a monolithic active pixel sensor. It digitizes each column's
sampled pixel voltage beside busy readout logic. Full scale is 2.4 V peak-to-peak differential (one LSB
is 2.34 mV) from a 1.2 V reference and a 0.6 V common mode; the analog (AVDD), plate-driver (VDRV),
comparator (CVDD) and logic (VDDL) supplies are separate pins, each 1.62 to 1.98 V, from -40 to 85 C.

It samples on the top plates of a binary MIM capacitor array and switches it by merged capacitor
switching (the MSB is decided with no switching, bottom plates start at VCM). A test mode lets a
production tester check every column without a precision source: the converter samples once and converts
three times while a calibration capacitor on each half injects 0, then +32 LSB, then -32 LSB (offset
double conversion); the tester reads D0, D+ and D- for any input near mid-scale and checks
(D+ - D-)/2 = 32 +- 3 LSB. Nothing is trimmed.

The converter is shown below.

```
 VINP ─┬─[sadc_sample]─ TOPP ─┬──────────────┬──[sadc_comp]── CMPP ──► sadc_logic (SystemVerilog)
 VINN ─┘  bootstrapped TGs    │  [sadc_cdac] │   CVDD, clock buffer   │  SMP CMPCLK EN[8:0] B[8:0]
        drivers        TOPN ──┘  2 x 512 Cu  └── + 2 x 32 Cu Ccal     │  CAL_EN CAL_POS CAL_NEG
                                 bottom plates                        ▼  DOUT[9:0] VALID TAG[1:0]
              [sadc_plate_drv] x 9 ◄──── VDRV drivers ◄──── kit buf_2 cells on VDDL
              [sadc_inject]    x 1 ◄──── Ccal plate switches, test-mode top switches
        VREF 1.2 V, VCM 0.6 V (each from a 50 ohm source)      VSS: the one ground and substrate
```

## 1. Blocks

Each block is one file, as listed below.

| block | file | what it is |
|---|---|---|
| sadc_sample | cells/sadc_sample.spice, layout/sadc_sample.py | one transmission gate a side: LVT NMOS 75/0.18 um in 16 fingers with a bootstrapped gate (1.27 pF MIM, G - VIN about 0.85 AVDD), LVT PMOS 10/0.35 um with its well on VREF; drivers and bootstrap timing on AVDD; drawn in one row, the halves mirrored, each top plate cross-coupled to the other side's input |
| sadc_cdac | cells/sadc_cdac.spice, layout/sadc_cdac.py | 2 x (256..1 Cu + dummy LSB) + 2 x 32 Cu Ccal of cap_mim_m3_1 units, drawn in one common-centroid array |
| sadc_plate_drv | cells/sadc_plate_drv.spice | three switches a side (LVT PMOS to VREF with its well on VREF, NMOS to VSS, TG to VCM), break-before-make drivers on VDRV, sized by the bit's k |
| sadc_comp | cells/sadc_comp.spice | flipped StrongARM: PMOS tail switch, LVT PMOS pair, cross-coupled inverter load with reset switches, output inverters, SR latch; all on CVDD |
| sadc_inject | cells/sadc_inject.spice | Ccal plate switches and drivers, small test-mode top switches, holders at VCM |
| sadc_core | cells/sadc_core.spice | the analog top |
| sadc_logic | rtl/sadc_logic.sv | SAR and test-mode sequencer: 16-cycle frames, 48-cycle test frames, falling-edge capture, gated comparator clock |

## 2. Pins

The converter's pins are listed below. Logic pins swing between VSS and VDDL.

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 1.2 V each about VCM; full scale 2.4 V peak-to-peak differential |
| VREF | in | 1.2 V reference of the plate switches |
| VCM | in | 0.6 V common mode of the plates and the input |
| AVDD, VDRV, CVDD, VDDL | supply | sampler and top switches, plate drivers, comparator, logic; each 1.62 to 1.98 V |
| VSS | ground | the one ground and substrate, and the array's shield |
| CLK | in | 16 MHz for 1 MS/s (32 MHz for 2 MS/s) |
| RST_N | in | synchronous reset, active low; its release passes two flops |
| RUN | in | sampled at each rising CLK edge that ends an idle cycle or a frame's last cycle; high there starts a frame, whose cycle 0 begins at that edge. A started frame always finishes, whatever RUN does, so one high sample of RUN gives one whole frame, and RUN held high gives back-to-back frames |
| TEST | in | sampled at the same edge as RUN: high makes that frame a 48-cycle test frame. A change of TEST inside a frame takes effect at the next frame |
| DOUT[9:0] | out | the code, offset binary (1023 at positive full scale); changes only at the rising edge that raises VALID, and holds until the next |
| VALID | out | high for one cycle (cycle 14 of each conversion slot) when DOUT holds a new code |
| TAG[1:0] | out | the kind of code in DOUT, changing with it: 00 normal, 01 D0, 10 D+, 11 D- |

## 3. Timing

A normal frame is 16 cycles of CLK (1 us at 16 MHz), and a test frame three slots of 16 cycles.
Cycle k of a slot starts at rising edge k, counted from the edge that read RUN (edge 0).

| cycles | normal frame | test frame (slots 0, 1, 2) |
|---|---|---|
| 0-3 | SMP high from edge 0 to the falling edge in cycle 3: the input is tracked for 3.5 cycles (219 ns) and held at that falling edge | slot 0 samples as a normal frame, with Ccal joined to the top plates; slots 1 and 2 do not sample, and set the Ccal plates to +D (slot 1) or -D (slot 2) |
| 4-13 | ten comparisons: the comparator evaluates while CLK is high, and its decision is captured at the falling edge, which moves one plate pair | the same in each slot, converting D0, D+ and D- from the one held sample |
| 14 | VALID high, DOUT and TAG new; the plates return to VCM at the falling edge | VALID in cycle 14 of each slot, with TAG 01, 10, 11 |
| 15 | idle; RUN is read at the edge that ends it | slot 2's cycle 15 is the frame's last, where RUN is read |

A column controller must present its pixel voltage by edge 0 and hold it until 8 ns after the
falling edge in cycle 3 (edge 0 plus 3.5 cycles, CLK at half VDDL), where it is sampled. By then the
switch is open, and the held charge does not follow the input (row hold). The release assumes that
the logic takes at most its budget from that edge to SMP at the core (1.5 ns at tt_1v80_27C, 3.0 ns
at ss_1v62_m40C, 1.0 ns at ff_1v98_85C), and was measured by the hold bench with the logic at those
delays (the datasheet's release runs, section 3). A release 4 ns after the edge fails at
ss_1v62_m40C once the logic takes its budget. The code of the sample is in DOUT from edge 14 on
(edges 14, 30 and 46 in a test frame).

## 4. Results

The figures below come from transistor-level runs of the whole converter, with the logic in
ngspice's d_cosim, from the model of the converter, and from the logic's own benches and flow. The
capacitor array and the sampler are simulated from their extraction (`parasitics = "c"`: capacitance,
no wire resistance) in every transistor row and the model's block runs; the comparator, plate
drivers and injection network from their schematics, and the wiring between blocks from the core's
estimate. Every row's figure comes from the sign-off run, `signoff run signoff/sadc.toml` as `make
test` runs it in CI on a clean clone of these sources, whose documents alone changed after it (each
row at its corners, draws and `--at` settings; 28.2 minutes of its spec check and 2.4 of its faults
on eight cores), the cal_step row from `signoff run signoff/sadc_cdac.toml` and the drawn sampler's
rows from `signoff run signoff/sadc_sample.toml` in the same run. The corners are tt_1v80_27C,
ss_1v62_m40C (res and cap high) and ff_1v98_85C (res and cap low). The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives each figure at each corner with its run, and its curves
are in doc/img/.

| row | limit | figure (worst over the corners and draws) | status |
|---|---|---|---|
| dc_tt, six DC codes from their fitted line, tt | at most 2 LSB | 0.37 LSB | met |
| dc, the same at every corner | at most 2 LSB | 0.43 LSB (ss) | met |
| dc_mismatch, over two draws a corner | at most 2 LSB | 0.47 LSB (ss) | met |
| dc_offset (reported) | | 0 LSB at every corner | reported |
| dc_gain_error (reported) | | +4.03 % tt, +3.47 % ss, +4.96 % ff | reported |
| comparator_noise, estimate from .noise | at most 0.6 mV rms | 0.19 tt, 0.13 ss, 0.26 ff | met |
| driver_ripple, code move with 50 mV p-p at 5 MHz on VDRV | at most 1 LSB | 0 at every corner | met |
| test_step, (D+ - D-)/2 at three inputs | 29 to 35 LSB | 32 at every corner | met |
| test_step_mismatch | 29 to 35 LSB | 32 to 32.5 | met |
| power, AVDD + VDRV + CVDD + VREF + VCM at 1 MS/s, tt | at most 100 uW | 22.6 uW | met |
| sndr, model, -1 dBFS tone, nominal and mismatch draws | at least 56 dB | 60.44 dB (ff, draw 8); 60.75 tt, 60.91 ss | met |
| sndr_stretch (stretch) | at least 59 dB | 60.44 dB (ff) | met |
| model_agreement, model against transistors on the six DC codes | at most 1 LSB | 0 tt, 1 ss, 0 ff | met |
| pass_window_low, pass_window_high (reported), model | | 31.5 to 32.5 LSB (32 at ss) | reported |
| logic_bench, failed checks of the self-checking bench | 0 | 0 | met |
| logic_reset, outputs unknown after reset (RTL and gates) | 0 | 0 | met |
| flow_violations, after routing | 0 | 0 | met |
| flow_setup, flow_hold, worst slack at slow and fast, 5 % derate | at least 0 | 1.17 ns, 0.155 ns | met |
| logic_power (reported), routed netlist at 1 MS/s | | 69.3 uW | reported |
| dc_2msps (stretch), tt | at most 2 LSB | 0.37 LSB | met |
| cal_step, the array's calibration step | 29 to 35 LSB | 32.005 to 32.025 LSB (extracted array) | met |
| hold, code move with the input stepped across full scale 8 ns after the sampling edge, logic at its budget (3.0 ns at ss) | at most 1 LSB | 0 at every corner | met |
| sample_memory, the held differential of one input after a far and after a near frame | at most 0.1 LSB | 0 tt, 0 ss, 0.0004 ff | met |
| sample_tone, THD of the held tone near fs/2 | at most -70 dBc | -77.8 tt, -72.2 ss, -77.6 ff | met |
| sample_body_forward, largest junction forward bias of the sampler | at most 0.3 V | 0.19 tt, 0.21 ss, 0.23 ff | met |
| sample_stress, largest terminal voltage of a 1.8 V device of the sampler at AVDD 1.98 V | at most 1.98 V | 2.13 V (2.108 to 2.134) | not met |
| range_low, range_high, code of the -90 % and +90 % inputs | 20 to 1003 | 32 and 991 tt, 35 and 988 ss, 28 and 995 ff (27 and 997 over the draws) | met |
| tone_unclipped, peak of a -1 dBFS tone on the fitted line | below 1 | 0.935 (ff) | met |
| top_parasitic (reported), p in units | | 20.3 tt, 17.1 ss, 24.3 ff (4.0, 3.3, 4.7 %) | reported |
| plate_tau, bottom-plate time constant at VDRV 1.98 V | at most 3 ns | 2.81 ns (ss, k = 16) | met |
| race_plate, race_inject, wrong-way plate move | at most 1 mV | 0.017 mV, 0.029 mV | met |
| sample_tone of the sampler's own configuration (drawn sampler into the drawn array) | at most -70 dBc | -77.8 tt, -72.2 ss, -77.6 ff | met |
| sample_skew, the NMOS gates' falling edges apart, equal inputs | at most 10 ps | 0.036 ps (ss) | met |
| sample_top_load, the sampler's load on each top plate in hold, in units | at most 6 | 6.43 tt, 5.48 ss, 7.57 ff | not met |
| sample_top_match, TOPP load less TOPN load | at most 0.5 unit | under 0.0001 fF | met |

The planted faults of the sign-off run were each caught: the logic's double step by logic_bench
(295 failed checks), the comparator's inverted tail clock by power (291 uW), and a sampling NMOS
typed one finger of 0.75 um, drawn so by the layout script, by sndr_nominal, the sndr row's nominal
draws (51.42 dB at ss_1v62_m40C).

Power at tt by supply (power bench of the sign-off run) is AVDD 5.93 uW (the sampler's bootstrap
and timing, with the drawn sampler's wiring), VDRV 2.91 uW, CVDD 9.68 uW, VREF 4.03 uW and VCM
0.10 uW (it sinks), 22.6 uW in all. The routed logic adds 69.3 uW on VDDL at 1 MS/s. The drawn array is 157.2 x 131.8 um (signoff run signoff/sadc_cdac.toml)
and the drawn sampler 461.7 x 49.8 um (signoff run signoff/sadc_sample.toml); they are pictured in
doc/img/sadc_cdac.png and doc/img/sadc_sample.png.

The whole converter on transistors (the benches of `make tone`, outside CI, at reltol 1e-5: 64
frames, nominal draw, no device noise) gives 61.10 / 61.19 / 62.09 dB near fs/2 and 61.94 / 61.98 /
60.95 dB at a slow tone at tt / ss / ff with the sampler that still kept a memory; the model agrees
within 1 dB but for the tone near fs/2 at ff, where it was 1.14 dB below the transistors. With the
bootstrap without memory that tone at ff gives 60.87 dB on transistors and 61.78 dB in the model,
0.91 dB apart (datasheet, section 7). On the drawn sampler the four tones at ss and ff give 61.03 to
61.83 dB on transistors, the model within 0.55 dB of each; the two at tt were not run again. Two rows of the project's own configurations are
open, each after three recorded attempts (doc/design-notes.md): the sampler's stress at AVDD 1.98 V,
edge overshoot past the rails, and the drawn sampler's load on each top plate, 7.57 units at ff
against 6, set by its switch's own stripes and the cross-coupled plates that the hold row needs. doc/design_review.rst holds the design review's
findings and the crossings, each with the run that shows it. signoff/pending lists every row and
figure not met.

## 5. Use

The make targets are listed below.

    make               # build build/venv, the logic for d_cosim and the drawn blocks' GDS, then the dc
                       # bench at typical (six codes, fit error, offset and gain), one run
    make test          # pytest of the measurement code, then `signoff run` on each configuration
                       # in signoff/, then the open items (signoff/pending)
    make crossings     # the block benches at the crossings (crossings/crossings.toml), outside CI;
                       # make crossings-block BLOCK=sadc_sample reruns one block
    make layout-png    # doc/img/sadc_cdac.png and sadc_sample.png, with $PYTHON_EXE (the Python with klayout)
    make flow          # the logic through the stock OpenROAD flow (FLOW_PERIOD_NS=31.25 for 2 MS/s)
    make plots         # the datasheet's runs and curves (doc/img/sadc_*.png), outside CI
    make sweep         # the model over 100 mismatch draws at each corner, outside CI
    make tone          # whole-converter transistor tones against the model, three corners, outside CI
    make input         # the input as a column sees it, over a sweep of the source, outside CI

CI runs `bash .ci/run`, which installs what the project uses and calls `make test`. Its budget is
200 CPU-min (user and system time), so that a 2-core machine finishes inside 120 minutes. The CI run
of these sources took 235 CPU-min and 32 min 27 s on 8 cores (the sampler's own configuration 2
minutes of it), on a day when the same benches ran as slowly with the sources before its one change
to the hold bench; the run before it took 182 CPU-min and 26 min 4 s, and runs of one circuit have
taken 176 to 215 CPU-min as the machine's speed moved. The budget stays open until it holds with
room (the design review table, section Run cost).

The project needs **`signoff`**, the sign-off tool that judges every row of the specification (it is on
the machine; `signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the open list, signoff/pending; while that list holds rows,
no release is cut.

Also needed, as installed on the machine: ngspice 45 with d_cosim and `vlnggen`, Verilator, Yosys, Icarus
Verilog, Magic, Netgen and KLayout (signoff's DRC, LVS and extraction), OpenROAD with
OpenROAD-flow-scripts in $FLOW_HOME (the logic's flow), the sky130A kit under $PDK_ROOT, and a python3
with its venv module (Debian's python3-venv). The Makefile makes the project's own Python environment,
build/venv, from requirements.txt (NumPy, pytest, gdstk and matplotlib, pinned) the first time a
target needs it, which takes PyPI; every Python step of make, of the benches' post scripts and of the
command benches runs in it. `make BASE_PYTHON=/path/to/python3` builds it from another Python.

## 6. Repository

The repository holds the following folders.

- cells/: one SPICE subcircuit a block, sizes and their reasons beside the devices.
- layout/: the gdstk scripts that draw the array and the sampler (`make layout` writes
  build/gds/sadc_cdac.gds and build/gds/sadc_sample.gds) and the script of their pictures
  (block_png.py).
- rtl/: the logic and its d_cosim wrapper.
- benches/: plain ngspice decks (one shared include of sources, `sources.inc`, and the converter,
  `converter.inc`), and the post scripts `post.py` and `post_sampler.py`, which read codes and held
  samples from a run.
- benches/model/: the block decks of the model's runs; benches/model.py runs the command benches
  model and model_dc.
- benches/logic/: the logic's self-checking bench and reset test in Icarus, and run.sh, which the
  command bench logic calls.
- sadc/: the model of the converter (model.py), its block runs (blocks.py), and the measurement code
  (measure.py: code assembly, line fit, FFT SNDR and harmonics, code statistics), with tests in
  tests/ and their inputs in tests/cases/.
- flow/: the logic's stock OpenROAD flow (run.sh), its constraints and its power bench.
- signoff/: the locked limits (copies), the configurations `sadc.toml` (the converter),
  `sadc_cdac.toml` (the drawn array) and `sadc_sample.toml` (the drawn sampler), and the open items
  `pending`.
- crossings/: the configuration of the crossings, run outside CI.
- tone/: the configuration of the whole-converter transistor tones, run outside CI (`make tone`).
- requirements.txt: the pinned Python packages of build/venv.
- doc/: the datasheet (datasheet.md), the design notes, the review table, and the curves in img/
  with their generator (plots.py).
- tests/faults/: planted faults, each a patch that signoff applies to a copy of the project.
