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

```
 VINP ─┬─[sadc_sample]─ TOPP ─┬──────────────┬──[sadc_comp]── CMPP ──► sadc_logic (SystemVerilog)
 VINN ─┘  LVT TGs, AVDD       │  [sadc_cdac] │   CVDD, clock buffer   │  SMP CMPCLK EN[8:0] B[8:0]
        drivers        TOPN ──┘  2 x 512 Cu  └── + 2 x 32 Cu Ccal     │  CAL_EN CAL_POS CAL_NEG
                                 bottom plates                        ▼  DOUT[9:0] VALID TAG[1:0]
              [sadc_plate_drv] x 9 ◄──── VDRV drivers ◄──── kit buf_2 cells on VDDL
              [sadc_inject]    x 1 ◄──── Ccal plate switches, test-mode top switches
        VREF 1.2 V, VCM 0.6 V (each from a 50 ohm source)      VSS: the one ground and substrate
```

| block | file | what it is |
|---|---|---|
| sadc_sample | cells/sadc_sample.spice | one transmission gate a side, gate drivers on AVDD |
| sadc_cdac | cells/sadc_cdac.spice, layout/sadc_cdac.py | 2 x (256..1 Cu + dummy LSB) + 2 x 32 Cu Ccal of cap_mim_m3_1 units, drawn in one common-centroid array |
| sadc_plate_drv | cells/sadc_plate_drv.spice | three switches a side (LVT PMOS to VREF with its well on VREF, NMOS to VSS, TG to VCM), break-before-make drivers on VDRV, sized by the bit's k |
| sadc_comp | cells/sadc_comp.spice | flipped StrongARM: PMOS tail switch, LVT PMOS pair, cross-coupled inverter load with reset switches, output inverters, SR latch; all on CVDD |
| sadc_inject | cells/sadc_inject.spice | Ccal plate switches and drivers, test-mode top switches, holders at VCM |
| sadc_core | cells/sadc_core.spice | the analog top |
| sadc_logic | rtl/sadc_logic.sv | SAR and test-mode sequencer: 16-cycle frames, 48-cycle test frames, falling-edge capture, gated comparator clock |

### Pins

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

### Timing

A normal frame is 16 cycles of CLK (1 us at 16 MHz), and a test frame three slots of 16 cycles.
Cycle k of a slot starts at rising edge k, counted from the edge that read RUN (edge 0).

| cycles | normal frame | test frame (slots 0, 1, 2) |
|---|---|---|
| 0-3 | SMP high from edge 0 to the falling edge in cycle 3: the input is tracked for 3.5 cycles (219 ns) and held at that falling edge | slot 0 samples as a normal frame, with Ccal joined to the top plates; slots 1 and 2 do not sample, and set the Ccal plates to +D (slot 1) or -D (slot 2) |
| 4-13 | ten comparisons: the comparator evaluates while CLK is high, and its decision is captured at the falling edge, which moves one plate pair | the same in each slot, converting D0, D+ and D- from the one held sample |
| 14 | VALID high, DOUT and TAG new; the plates return to VCM at the falling edge | VALID in cycle 14 of each slot, with TAG 01, 10, 11 |
| 15 | idle; RUN is read at the edge that ends it | slot 2's cycle 15 is the frame's last, where RUN is read |

A column controller must present its pixel voltage by edge 0 and hold it until the falling edge in
cycle 3 (edge 0 plus 3.5 cycles), where it is sampled. The code of that sample is in DOUT from edge 14
on (edges 14, 30 and 46 in a test frame). The input may change after the sampling edge: the held
charge does not follow it (row hold).

## Results

From the `signoff run` of signoff/sadc.toml made for issue 2 (the first cut), on transistors for every
analog block and the logic in ngspice's d_cosim. **Every figure is from the schematic**: no block is
drawn yet, so the rows that the specification asks for with the extracted array are met on the
schematic only and stay listed in signoff/pending. Corners: tt_1v80_27C, ss_1v62_m40C (res and cap
high), ff_1v98_85C (res and cap low); mismatch: two fixed-seed draws at each corner where a row asks.

| row | limit | figure (worst over the corners and draws run) | source | status |
|---|---|---|---|---|
| dc_tt: worst distance of six DC codes from their line, tt | <= 2 LSB | 0.54 LSB | schematic | met |
| dc: the same at every corner | <= 2 LSB | 0.74 LSB (ff) | schematic | met on the schematic; extracted array pending |
| dc_mismatch: the same over 2 draws a corner | <= 2 LSB | 0.71 LSB (ss) | schematic | met on the schematic; extracted array pending |
| dc_offset (reported) | - | 0.0 LSB tt; up to 0.17 LSB over the corners | schematic | reported |
| dc_gain_error (reported) | - | +7.4 % tt, +5.7 % ss, +9.3 % ff | schematic | reported |
| comparator_noise (estimate from .noise) | <= 0.6 mV rms | 0.19 tt, 0.13 ss, 0.26 ff | schematic | met |
| driver_ripple: code move, 50 mV p-p 5 MHz on VDRV, 4 phases | <= 1 LSB | 0 at every corner | schematic | met |
| test_step: (D+ - D-)/2 at three inputs | 29..35 LSB | 32 at every corner | schematic | met on the schematic; extracted array pending |
| test_step_mismatch | 29..35 LSB | 31.5..32.5 | schematic | met on the schematic; extracted array pending |
| power: AVDD + VDRV + CVDD + VREF + VCM at 1 MS/s, tt | <= 100 uW | 16.7 uW | schematic | met |
| dc_2msps (stretch) | <= 2 LSB | 0.54 LSB | schematic | met |
| sndr, model_agreement, sndr_stretch, pass_window_* | | not built (the model) | - | pending |
| logic_bench, logic_reset, flow_*, logic_power | | not built (the logic's bench and flow) | - | pending |

Power at tt by supply (power bench): AVDD 1.4 uW, VDRV 2.9 uW, CVDD 9.6 uW, VREF 2.65 uW, VCM -0.10 uW
(it sinks), total 16.7 uW; the logic's output buffers on VDDL drew 0.64 uW in the bench, not counted (the
logic's power comes from its routed netlist, pending). A whole-converter transient costs about 21 CPU-s
per simulated microsecond at ss_1v62_m40C (dc and testmode benches, each alone), and the whole CI run
took 12.5 minutes on 8 cores. docs/review.md holds the design review's findings
with the run that shows each; docs/design-notes.md each design failure met, with its cause and fix.

## Use

    make            # build the logic for d_cosim, then the main job: the dc bench at typical
                    # (six codes, fit error, offset and gain), one run
    make test       # pytest of the measurement code, then `signoff run` on each configuration in
                    # signoff/, then the open items (signoff/pending)

CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

The project needs **`signoff`**, the sign-off tool that judges every row of the specification (it is on
the machine; `signoff help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is on the open list, signoff/pending; while that list holds rows,
no release is cut.

Also needed, as installed on the machine: ngspice 45 with d_cosim and `vlnggen`, Verilator, Yosys, Icarus
Verilog, the sky130A kit under $PDK_ROOT, python3 with NumPy and pytest.

## Layout of the repository

- cells/: one SPICE subcircuit a block, sizes and their reasons beside the devices.
- rtl/: the logic and its d_cosim wrapper.
- benches/: plain ngspice decks (one shared include of sources, `sources.inc`, and the converter,
  `converter.inc`), and `post.py`, which reads the logic's codes from a run.
- sadc/measure.py: code assembly, line fit, FFT SNDR and code statistics; tests in tests/.
- signoff/: the locked limits (copies), the configuration `sadc.toml` and the open items `pending`.
- tests/faults/: planted faults, each a patch that signoff applies to a copy of the project.
