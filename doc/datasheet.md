# sadc datasheet: 10-bit 1 MS/s SAR ADC for a MAPS column, SKY130

## 1. Description

sadc is a 10-bit, 1 MS/s fully differential successive-approximation converter on SKY130 (sky130A)
for the column periphery of a monolithic active pixel sensor. It samples on the top plates of a
binary array of cap_mim_m3_1 units and switches the array by merged capacitor switching, so the MSB
is decided with no switching and every bottom plate starts at VCM. A dynamic latched comparator
decides each bit, and the SAR and test-mode sequencer is SystemVerilog on sky130_fd_sc_hd. Full
scale is 2.4 V peak-to-peak differential (one LSB is 2.34 mV), from a 1.2 V reference and a 0.6 V
common mode. Nothing is trimmed.

A test mode lets a production tester check every column without a precision source. The converter
samples once and converts three times, while a calibration capacitor (Ccal, 32 units) on each half
injects 0, then +32 LSB, then -32 LSB. The tester applies any input near mid-scale and checks that
(D+ - D-)/2 lies in the pass window of section 6.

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

The design has no feedback amplifier and no self-biased block: the comparator is clocked, the
references come from outside, and every switch driver is a logic gate. No stability or start-up
figure therefore applies.

## 2. Pins

The converter's pins are listed below. Logic pins swing between VSS and VDDL.

| pin | direction | function |
|---|---|---|
| VINP, VINN | in | differential input, 0 to 1.2 V each about VCM; full scale 2.4 V peak-to-peak differential |
| VREF | in | 1.2 V reference of the plate switches |
| VCM | in | 0.6 V common mode of the plates and the input |
| AVDD | supply | sampling switches' gate drivers and the test-mode top switches, 1.62 to 1.98 V |
| VDRV | supply | bottom-plate drivers, 1.62 to 1.98 V |
| CVDD | supply | comparator, 1.62 to 1.98 V |
| VDDL | supply | logic, 1.62 to 1.98 V |
| VSS | ground | the one ground and substrate, and the array's shield |
| CLK | in | 16 MHz for 1 MS/s (32 MHz for 2 MS/s) |
| RST_N | in | synchronous reset, active low; its release passes two flops |
| RUN | in | read at the rising CLK edge that ends an idle cycle or a frame's last cycle; high there starts a frame at that edge. A started frame always finishes, so one high sample gives one frame and RUN held high gives back-to-back frames |
| TEST | in | read at the same edge as RUN: high makes that frame a 48-cycle test frame. A change inside a frame takes effect at the next frame |
| DOUT[9:0] | out | the code, offset binary (1023 at positive full scale); it changes only at the edge that raises VALID and holds until the next |
| VALID | out | high for cycle 14 of each conversion slot, when DOUT holds a new code |
| TAG[1:0] | out | the kind of code in DOUT, changing with it: 00 normal, 01 D0, 10 D+, 11 D- |

## 3. Timing

A normal frame is 16 cycles of CLK (1 us at 16 MHz). Cycle k starts at rising edge k, counted from
the edge that read RUN (edge 0). The input is tracked from edge 0 and held at the falling edge in
cycle 3. The comparator is strobed while CLK is high in cycles 4 to 13, and each decision is captured
at the falling edge, which moves one plate pair. The code appears in DOUT at edge 14 with VALID.
The diagram below shows a normal frame started by RUN high at edge 0. RUN is high again at edge
16, which starts the next frame.

```
cycle    -1  0   1   2   3   4   5   ... 12  13  14  15  0
CLK      ‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__    ‾‾__‾‾__‾‾__‾‾__‾‾__
RUN      ‾‾‾‾________________________    ____________‾‾‾‾____
SMP      ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________    ________________‾‾‾‾
CMPCLK   ____________________‾‾__‾‾__    ‾‾__‾‾______________
EN8      ______________________‾‾‾‾‾‾    ‾‾‾‾‾‾‾‾‾‾__________
EN0      ____________________________    __‾‾‾‾‾‾‾‾__________
VALID    ____________________________    ________‾‾‾‾________
DOUT,TAG ============================    ========X===new=====
```

A test frame is three slots of 16 cycles. Slot 0 samples with Ccal joined to the top plates and
converts D0. Slots 1 and 2 do not sample: the Ccal plates move to +D or -D in cycle 0 and the slot
converts D+ or D-. All plates return to VCM between slots. The diagram below shows one character a
cycle (^ is one CMPCLK pulse).

```
slot     0               1               2
cycle    0123456789012345012345678901234501234567890123450
SMP      ‾‾‾‾_____________________________________________
CAL_EN   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾__
CAL_POS  ________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾___________________
CAL_NEG  ________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾___
CMPCLK   ____^^^^^^^^^^______^^^^^^^^^^______^^^^^^^^^^___
VALID    ______________‾_______________‾_______________‾__
TAG      ==============X01=============X10=============X11
```

A column controller must present its pixel voltage by edge 0 and hold it until 8 ns after the
falling edge in cycle 3 (CLK at half VDDL). The input may change after that, because the sampling
switch is open and the held charge does not follow it (section 4, row hold). The release assumes
that the logic takes at most its budget from the clock edge to SMP at the core, which the hold bench
gives it. The next table gives, at each corner, that budget, the delay that the bench ran (the
budget, then the output bridge and kit buf_2), the time at which both NMOS gates are within 10 % of
ground and the PMOS gate within 10 % of AVDD, and the earliest release at which no code moves,
counted from the clock edge (release runs, section 4).

| corner | logic budget | CLK to SMP at the core | switch open | earliest release without a code move |
|---|---|---|---|---|
| tt_1v80_27C | 1.5 ns | 1.85 ns | 3.49 ns | 3.5 ns (38 LSB at 3.0 ns) |
| ss_1v62_m40C | 3.0 ns | 3.44 ns | 6.15 ns | 6.0 ns (1 LSB at 5.9 ns, 51 LSB at 5.5 ns) |
| ff_1v98_85C | 1.0 ns | 1.30 ns | 2.57 ns | 2.5 ns (73 LSB at 2.0 ns) |

The 8 ns release leaves 2 ns for the sampler's opening at ss_1v62_m40C to slow down. A release 4 ns
after the edge fails at ss_1v62_m40C once the logic takes its budget: the code moves by 426 LSB.

## 4. Electrical characteristics

Every figure below names its source: transistors with the extracted blocks (the capacitor array and
the sampler from their layout extraction, capacitance only, every other analog block from its
schematic, the logic in ngspice's d_cosim),
or the model (section 7), whose terms come from block runs on the same netlists. The runs are listed
below.

| run | command |
|---|---|
| sign-off run | `signoff run signoff/sadc.toml` as `make test` runs it in CI, on a clean clone of these sources, whose documents alone changed after it: every row at its corners, with the nominal draw and, for the mismatch rows, two fixed-seed draws a corner, each row's `--at` settings, and the faults |
| plot runs | `make plots`: `signoff sim -j 3 --out build/plots/dc signoff/sadc.toml dc` and the same of testmode at the three corners with `--samples 0`, then the model over the nominal draw and ten draws a corner (`signoff sim -j 4 --out build/plots/model signoff/sadc.toml model --corner ... --samples 10`), and doc/plots.py on them. The curves in doc/img were drawn by doc/plots.py from the sign-off run's folders of the same benches, corners and draws, with the present sampler; the model figures in the tables of section 4 are from the plot runs before it |
| sweep | `make sweep SWEEP_CORNERS=ss_1v62_m40C` (section 7) |
| tone runs | `signoff sim tone/tone.toml tone_high tone_low` at each corner (section 7) |
| sampler sign-off run | `signoff run signoff/sadc_sample.toml` in the same CI run as the sign-off run: DRC, LVS and extraction of the drawn sampler and the drawn array, sample_tone and sample_match at the three corners (section 9) |
| release runs | `signoff sim -j N --out DIR signoff/sadc.toml hold --corner C --at tstep=...`, the hold bench with the logic at its budget and the input's step at 4 ns and from 5.5 to 8 ns at ss_1v62_m40C, from 2.5 to 4 ns and at 8 ns at tt_1v80_27C, and from 2 to 3.5 ns and at 8 ns at ff_1v98_85C, counted from CLK's falling edge (section 3) |
| input runs | the bench of `make input` (`signoff sim signoff/sadc.toml input` at the three corners with `--samples 0 --at rsrc=...`, read by benches/input_sweep.py) on the drawn sampler as landed at 200, 300, 2000, 3000 and 4000 ohm (`signoff sim -j 2 --out build/input2 ...`), after a full sweep (200 to 600 in steps of 100, 800, 1000 to 6000 in steps of 1000, and 8000 ohm) on the drawn sampler before XD1's and XL3's last sizing, whose figures were within 0.2 mV, 3 mV of kickback and 0.005 pF of these (section 4, Input as a column sees it) |

The corners are tt_1v80_27C, ss_1v62_m40C (resistors and capacitors high) and ff_1v98_85C (low).
The static and sampling figures are given in the first table.

| parameter | limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | source |
|---|---|---|---|---|---|
| six DC codes from their fitted line | at most 2 LSB | 0.37 | 0.43 | 0.31 | extracted, dc (sign-off run) |
| the same, worst of two mismatch draws | at most 2 LSB | 0 | 0.47 | 0.31 | extracted, dc (sign-off run) |
| offset of the fitted line | reported | 0.00 LSB | 0.00 LSB | 0.00 LSB | extracted, dc (sign-off run) |
| gain error against 2.4 V | reported | +4.03 % | +3.47 % | +4.96 % | extracted, dc (sign-off run) |
| code at -90 % and +90 % of full scale | 20 to 1003 | 32, 991 | 35, 988 | 28, 995 | extracted, dc (sign-off run) |
| the same, over two mismatch draws | 20 to 1003 | 33 and 31, 993 and 991 | 36 and 35, 989 and 988 | 30 and 27, 997 and 994 | extracted, dc (sign-off run) |
| top-plate parasitic p, in units of 512 | reported | 20.3 | 17.1 | 24.3 | extracted, topcap (sign-off run) |
| code move, input stepped across full scale 8 ns after the sampling edge, logic at its budget | at most 1 LSB | 0 | 0 | 0 | extracted, hold (sign-off run) |
| held differential of one full-scale input after a far and after a near frame, apart | at most 0.1 LSB (0.23 mV) | 0 mV | 0 mV | 0.001 mV | extracted, sample_memory (sign-off run) |
| tracking H5, transistors | | -82.4 dBc | -74.6 dBc | -96.6 dBc | extracted, sample_tone (sign-off run) |
| tracking THD of a -1 dBFS tone near fs/2, held | at most -70 dBc | -77.8 | -72.2 | -77.6 | extracted, sample_tone (sign-off run) |
| tracking H3, transistors | | -79.8 dBc | -80.9 dBc | -77.7 dBc | extracted, sample_tone (sign-off run) |
| H3 of the model's spectrum near fs/2, nominal draw | | -90.3 dBc | -79.9 dBc | -73.6 dBc | model (plot runs, schematic sampler) |
| largest forward bias of a junction of the sampler | at most 0.3 V | 0.189 | 0.210 | 0.231 | extracted, sample_body (sign-off run) |
| largest terminal voltage of a 1.8 V device of the sampler at AVDD 1.98 V | at most 1.98 V | 2.119 | 2.108 | 2.134 | extracted, sample_stress (sign-off run); not met |
| bottom-plate time constant at VDRV 1.98 V | at most 3 ns | 2.09 ns | 2.81 ns | 1.65 ns | extracted, plate_settle (sign-off run) |
| comparator noise, an estimate from .noise | at most 0.6 mV rms | 0.19 | 0.13 | 0.26 | schematic, cmp_noise (sign-off run) |
| comparator offset over the nominal and ten draws, untrimmed | reported | -1.6 to +7.6 mV (sigma 2.8) | -2.4 to +6.8 mV (sigma 2.7) | -2.4 to +8.1 mV (sigma 3.0) | model's block run (plot runs, schematic sampler) |
| code move with 50 mV p-p 5 MHz ripple on VDRV | at most 1 LSB | 0 | 0 | 0 | extracted, ripple (sign-off run) |
| six DC codes at 2 MS/s (32 MHz), fitted line | at most 2 LSB | 0.37 | not run | not run | extracted, dc_2ms (sign-off run) |

The dynamic figures come from the model, with a -1 dBFS coherent tone of 4096 samples at 485 kHz
(near fs/2) and at 24.7 kHz. Each range covers the nominal draw and the ten mismatch draws of the
plot runs.

| parameter | limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | source |
|---|---|---|---|---|---|
| SNDR, 485 kHz | at least 56 dB (59 stretch) | 60.74 to 60.93 dB | 60.89 to 61.01 dB | 60.20 to 60.46 dB | model (plot runs) |
| SNDR, 24.7 kHz | at least 56 dB (59 stretch) | 60.74 to 60.98 dB | 60.85 to 61.03 dB | 60.33 to 60.54 dB | model (plot runs) |
| SFDR, 485 kHz | | 80.4 to 85.0 dB | 79.4 to 84.6 dB | 71.7 to 74.0 dB | model (plot runs) |
| ENOB, from the lower SNDR (not scaled to full scale) | | 9.80 to 9.83 | 9.82 to 9.84 | 9.71 to 9.75 | model (plot runs) |
| INL, largest magnitude | | 0.12 LSB | 0.21 LSB | 0.28 LSB | model (plot runs) |
| DNL, largest magnitude | | 0.08 LSB | 0.07 LSB | 0.08 LSB | model (plot runs) |

These model figures come from the plot runs made before the bootstrap kept its capacitor at AVDD
until the lift (section 4's sampler rows). The sign-off run's sndr rows, on the same draws and both
tones with the present sampler, give 60.76 to 60.90 dB at tt, 60.81 to 61.06 dB at ss and 60.40 to
60.61 dB at ff.
| model against transistors on the six DC codes | at most 1 LSB | 1 | 0 | 0 | model and extracted (sign-off run, model_dc) |

With the bootstrapped sampler the SNDR is lowest at ff_1v98_85C, where the sampler's tracking H3
is highest (-71.9 dBc on transistors, -73.6 dBc in the model's spectrum); at ss_1v62_m40C, where the
plain gate's Ron hump gave 56.6 dB, the model now gives 60.9 dB. Every corner is within 1.5 dB of
an ideal 10-bit quantiser. The model's spectrum at the worst corner and draw is shown below.

![Model spectrum at the worst corner and draw](img/sadc_model_spectrum.png)

The transistor DC codes at the three corners are shown below against the ideal transfer. The
slope is the gain error, which comes from the top-plate parasitic and the sampler's channel charge.

![DC codes](img/sadc_dc_codes.png)

The model's INL and DNL at the same corner and draw are shown below.

![Model INL and DNL](img/sadc_model_inl_dnl.png)

### Input as a column sees it

A column's pixel buffer drives VINP and VINN, each through its own output resistance. The input
bench (benches/input.sp) holds the whole core with the comparator in reset and the plates on VCM,
and samples +F, -F, -F, +F, +F (each side at the end of its range, 0.06 and 1.14 V) through 200 ohm,
so that every input is sampled once after a far frame and once after a near one. The sampler and
the array are extracted and the wiring between blocks is the core's estimate. The
figures below come from the input runs (`make input`: the bench at the three corners over a sweep
of the source resistance, read by benches/input_sweep.py).

| parameter | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C |
|---|---|---|---|
| sampling capacitance of each side (charge over the held plate's move) | 5.15 to 5.23 pF | 6.16 to 6.26 pF | 4.27 to 4.34 pF |
| charge drawn from one side's source over a full-scale move | 5.65 pC | 6.75 pC | 4.68 pC |
| largest current drawn from either side's source while tracking | 1.99 mA | 1.70 mA | 2.13 mA |
| kickback, largest move of an input pin within 10 ns of the sampling edge | 88.0 mV | 65.3 mV | 113.7 mV |
| largest source that holds within 0.25 LSB of the 200 ohm value | under 300 ohm | under 300 ohm | under 300 ohm |
| largest source whose samples after a far and a near frame agree within 0.25 LSB | 3 kohm | 3 kohm | 3 kohm |

The kickback comes at the NMOS switch's turn-off: its channel charge pulls the input pin below its
source through the source resistance (on the schematic sampler, 1.6 ns after SMP fell, about 0.1 V
for some 0.3 ns at tt). Part of that charge reaches the held plate, so the held value depends on the
source resistance: a full-scale sample grows by 1.23 / 0.75 / 1.83 mV at tt / ss / ff when the source
goes from 200 to 300 ohm, the same at both ends of the range, so mostly a gain change of about
+0.1 % a 100 ohm. A column whose buffer has another output resistance sees a fixed gain change,
small beside the untrimmed gain error of +3.5 to +5.0 %. Tracking itself settles from the previous
sample within 0.25 LSB up to 3 kohm at every corner (not at 4 kohm). The bench runs at reltol 1e-5
with a 0.5 ns largest step. At ff_1v98_85C, its worst corner for the kickback, a copy of the run on
the sampler before XD1's and XL3's last sizing (110.76 mV) at reltol 1e-6 with a 0.1 ns largest step
gave 110.78 mV of kickback
against 110.76, 2.127 mA against 2.128, the same charge to 0.001 pC and the same held values to
1 uV.

## 5. Power and figure of merit

Power at tt_1v80_27C and 1 MS/s comes from the power bench of the sign-off run (`signoff run
signoff/sadc.toml`; four frames of mixed codes, transistors) and, for the logic, from the routed
netlist (section 8). It is listed by supply below.

| supply | power |
|---|---|
| AVDD (the sampler's bootstrap, timing and drivers, test-mode top switches) | 5.93 uW |
| VDRV (bottom-plate drivers) | 2.91 uW |
| CVDD (comparator) | 9.68 uW |
| VREF | 4.03 uW |
| VCM | 0.10 uW (it sinks) |
| analog total, the power row (at most 100 uW) | 22.6 uW |
| VDDL, the routed logic at 1 MS/s activity | 69.3 uW |
| converter with its logic | 91.9 uW |

The bootstrapped sampler raised AVDD from 1.16 uW to 2.95 uW, keeping its capacitor at AVDD until
the lift to 3.50 uW, and the drawn sampler's wiring and its timing drivers sized for it to 5.93 uW:
the capacitor is recharged every frame, the current-starved delays draw while their inputs pass
mid-rail, and the timing nets' wiring is charged every frame. At ss_1v62_m40C and ff_1v98_85C (power
bench, `signoff sim signoff/sadc.toml power --corner ss_1v62_m40C,ff_1v98_85C --samples 0` on these
sources) the analog supplies take 17.7 and 36.7 uW: AVDD 4.31 and 11.00 uW, VDRV 2.15 and 8.15 uW,
CVDD 6.73 and 13.80 uW, VREF 4.48 and 3.66 uW. The Walden figure of merit, P/(fs 2^ENOB), with the
model's ENOB of 9.80 at tt (nominal draw, plot runs), is 25.4 fJ a conversion step for the analog
supplies and 103.1 fJ with the logic. The logic's flops
are clocked in every cycle, and its clock tree takes 39 % of the logic's power.

## 6. Test mode and the pass window

A test frame is started by TEST high at the edge that reads RUN (section 3). The injected step is a
ratio of capacitors, Ccal over the unit, and does not depend on the top-plate parasitic, because
Ccal's charge divides onto the same plate as the bits. The tester computes (D+ - D-)/2 from the three
codes of one frame and compares it with the pass window below.

| figure | limit | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | source |
|---|---|---|---|---|---|
| (D+ - D-)/2 at three inputs near mid-scale | 29 to 35 LSB | 32 | 32 | 32 | extracted, testmode (sign-off run) |
| the same over two mismatch draws | 29 to 35 LSB | 32 to 32.5 | 32 | 32 to 32.5 | extracted, testmode (sign-off run) |
| pass window: (D+ - D-)/2 over 64 inputs within +-10 % of full scale, lowest to highest | reported | 31.5 to 32.5 | 31.5 to 32.5 | 31.5 to 32.5 | model, eleven draws a corner (plot runs) |

The window is half a code wide each way of 32 because each of D+ and D- is quantised, and the
comparator's noise moves a code near its transition. A column whose step lies outside 29 to 35 LSB
has a broken Ccal, array or switch. The model's step against D0 at ss_1v62_m40C, with the transistor
steps of the testmode bench, is shown below.

![Test-mode step](img/sadc_testmode.png)

## 7. Model and sweeps

The model (sadc/model.py) converts a record of inputs at one corner and one mismatch draw. Its terms
come from short block runs that the command benches `model` and `model_dc` make at that corner and
draw through signoff's header and netlist: the bit and Ccal couplings of the extracted array, the
top-plate capacitance of the held core and the coupling between its two top plates, the
comparator's offset (a search) and its .noise estimate, the whole core's held transfer and its lag
behind a moving input, the top plates' nonlinear charge as they move away from the input, the
sampler's Ron table and hold leakage, each plate's time constant and unsettled share at its next
strobe, and the held differential's response to a VDRV step. Noise is drawn with
fixed seeds named by corner, draw and purpose. One model run costs about 90 CPU-s at ss and 63 at tt
(signoff sim, nominal draw), of which the whole core's held transfer takes about 44 and 36.

`make sweep` runs the model over 100 mismatch draws and the nominal draw at each corner. With the
bootstrapped sampler it was rerun at the worst corner of the plain gate only (`make sweep
SWEEP_CORNERS=ss_1v62_m40C SWEEP_JOBS=2`: 52 minutes of wall time for 101 runs, about 60 CPU-s a
run). Every draw met the sndr row and its 59 dB stretch; the lowest SNDR was 60.69 dB (draw 100),
and the nominal draw gave 60.87 to 60.93 dB over the two tones. Only the SNDR figures of that run
were read; its other figures are not given here. At tt and ff the sweep was not rerun: the sign-off
run's nominal and ten draws a corner give 60.74 dB at tt and 60.20 dB at ff at worst, and the plot
runs' figures are in section 4.

### Transistor tones against the model

`make tone` runs the whole converter on transistors (extracted array and sampler, the other blocks
schematic, the logic in d_cosim, nominal draw, no device noise) on 64 frames of a -1 dBFS tone at
31/64 of fs and at 3/64 of fs, and the model on the same sampled inputs with noise and ripple off.
The tone bench
runs at reltol 1e-5 (section 10). An ideal 10-bit quantiser gives 61.05 dB and 60.32 dB on these two
records (59.7 to 62.6 dB over the tone's phase), so only gaps and harmonics well above that scatter
can be read. The table below comes from the two tone runs at reltol 1e-5: `signoff sim -j 2 --out
build/tone_ss tone/tone.toml tone_high tone_low --corner ss_1v62_m40C --samples 0` (51 minutes a
run) and `signoff sim -j 4 --out build/tone_ttff tone/tone.toml tone_high tone_low --corner
tt_1v80_27C,ff_1v98_85C --samples 0` (61 to 65 minutes a run), the same benches that `make tone`
runs at the three corners at once.

| tone, corner | transistors SNDR | model SNDR | gap | transistors H3 | model H3 | codes apart of 64 |
|---|---|---|---|---|---|---|
| 31/64 of fs, tt_1v80_27C | 61.10 dB | 61.83 dB | 0.73 dB | -71.9 dBc | -71.4 dBc | 12 |
| 31/64 of fs, ss_1v62_m40C | 61.19 dB | 61.28 dB | 0.09 dB | -75.7 dBc | -77.5 dBc | 7 |
| 31/64 of fs, ff_1v98_85C | 62.09 dB | 60.94 dB | 1.14 dB | -69.9 dBc | -85.5 dBc | 15 |
| 3/64 of fs, tt_1v80_27C | 61.94 dB | 61.98 dB | 0.04 dB | -76.4 dBc | -78.8 dBc | 2 |
| 3/64 of fs, ss_1v62_m40C | 61.98 dB | 61.98 dB | 0.00 dB | -72.6 dBc | -72.6 dBc | 0 |
| 3/64 of fs, ff_1v98_85C | 60.95 dB | 61.78 dB | 0.83 dB | -75.5 dBc | -83.4 dBc | 7 |
| 31/64 of fs, ff_1v98_85C, bootstrap without memory | 60.87 dB | 61.78 dB | 0.91 dB | -71.3 dBc | -67.3 dBc | 12 |
| 31/64 of fs, ss_1v62_m40C, drawn sampler | 61.83 dB | 62.38 dB | 0.55 dB | -72.2 dBc | -76.5 dBc | 5 |
| 31/64 of fs, ff_1v98_85C, drawn sampler | 61.03 dB | 61.40 dB | 0.37 dB | -76.6 dBc | -74.9 dBc | 8 |
| 3/64 of fs, ss_1v62_m40C, drawn sampler | 61.39 dB | 61.34 dB | 0.05 dB | -77.1 dBc | -77.8 dBc | 1 |
| 3/64 of fs, ff_1v98_85C, drawn sampler | 61.08 dB | 61.21 dB | 0.14 dB | -68.4 dBc | -75.6 dBc | 8 |

The last row is the tone near fs/2 at ff_1v98_85C run again on the present sampler, whose
bootstrap keeps no memory of the previous frame (`signoff sim -j 1 --out build/tone_ff
tone/tone.toml tone_high --corner ff_1v98_85C --samples 0`, 67 minutes beside other runs). The
four rows marked drawn sampler come from the sampler and the array both extracted (capacitance
only), the other blocks schematic, as landed: `signoff sim -j 4 --out build/tone_v9 tone/tone.toml
tone_high tone_low --corner ss_1v62_m40C,ff_1v98_85C --samples 0` (57 to 62 minutes a run, four side
by side with two other runs; drawn-sampler tone runs). A run of the same before XD1's and XL3's last
sizing gave gaps of 0.08, 0.70, 0.28 and 0.77 dB. The rows before them are from the schematic
sampler, and the two tones at tt_1v80_27C were not run on the drawn sampler.

The transistors reach at least 60.95 dB at every corner and both tones, and 61.19 dB near fs/2 at
ss_1v62_m40C, where the plain gate's 64-frame tone gave 54.71 dB (design notes, section Model and
its block runs). Every code differs from the model's by at most one. On the sampler before, the model agreed within 1 dB at five of the six; near fs/2 at ff_1v98_85C it was 1.14 dB below
the transistors (signoff/pending, tone_agreement). A least-squares fit of the codes apart against
the model's codes puts the transistors' gain 3.6e-4 to 7.4e-4 below the model's near fs/2 at the
three corners, and 0 to 2.8e-4 below it at the slow tone. The hold bench shows the transistors
keeping about 3e-4 of the previous frame's input, which the model leaves out; near fs/2, where each
sample is near the negative of the one before, such a memory lowers the gain by twice that. Its
cause is the bootstrap's capacitor, refilled and drained while G rises (section 10). A first `make
tone` at reltol 1e-4 with trtol 1 gave the same figures at tt and ff, and 58.01 and 57.97 dB at ss, where 24 of 640
decisions went against the top plates' residue: those were the simulator's.

## 8. Logic

The logic's figures come from the command benches `logic` and `flow` (`signoff sim
signoff/sadc.toml logic --corner tt_1v80_27C` and the same for flow), and from `flow/run.sh 31.25`
for the 32 MHz clock. The self-checking bench runs rtl/sadc_logic.sv in Icarus around a model of the
array and comparator, with an ideal and a mismatched set of weights; benches/logic/README.md lists
its checks. The flow is the kit's stock OpenROAD flow on sky130hd, repaired at the slow and fast
corners with a 5 % derate; flow/README.md gives its constraints. The figures are listed below.

| figure | limit | 16 MHz | 32 MHz |
|---|---|---|---|
| checks of the self-checking bench | | 29423 | not run |
| failed checks | 0 | 0 | not run |
| outputs unknown after reset, RTL and gate netlist | 0 | 0 and 0 | not run |
| route violations | 0 | 0 | 0 |
| worst setup slack, slow and fast corners, derated | at least 0 | 1.17 ns | 1.16 ns |
| worst hold slack, slow and fast corners, derated | at least 0 | 0.155 ns | 0.158 ns |
| power at the typical corner, from a gate-level VCD | reported | 69.3 uW | 140.5 uW |
| core area | | 4817 um² | 4817 um² |
| cells, without taps and fillers | | 293 | 293 |

The flow takes about 90 s of wall time and 110 CPU-s.

## 9. Layout

The capacitor array is drawn by layout/sadc_cdac.py: one common-centroid array of 36 by 34 units
holding both halves and both Ccal groups inside a ring of dummies, with top-plate straps on met4
under a met5 shield on VSS. It measures 157.2 by 131.8 um, passes the kit's DRC and matches its
netlist in LVS (`signoff run signoff/sadc_cdac.toml`). The array is shown below.

![Drawn array](img/sadc_cdac.png)

The sampler is drawn by layout/sadc_sample.py: the kit's own devices, made by Magic's device
generators at the schematic's sizes, in one row of 461.7 by 49.8 um. Each switch sits at an outer
end with its bootstrap beside it (the devices on G first, then the 25 by 25 um capacitor, then the
rest) inside a p-tap ring; the shared timing logic sits on the axis in a ring of its own, and the two
halves are mirror images, so that the gate nets and the shared timing nets reach both sides alike.
Every net runs on the met3 track that the script's table gives it, 1.06 um from its neighbours,
with met2 stubs down to the devices. Beyond each switch, the top plate's met3 plate lies under a
met4 plate on the other side's input (24.1 um long), which cancels the switch's own coupling from
its input to its top plate in hold. It passes the kit's DRC (KLayout deck and Magic's full rules) and
matches its netlist in LVS (`signoff run signoff/sadc_sample.toml`). The sampler is shown below.

![Drawn sampler](img/sadc_sample.png)

| figure | tt_1v80_27C | ss_1v62_m40C | ff_1v98_85C | run |
|---|---|---|---|---|
| sampler's load on each top plate in hold, devices and wiring | 61.15 fF | 63.03 fF | 58.90 fF | sample_match (sampler sign-off run) |
| the same, in units of the array's unit at that corner (row at most 6, not met) | 6.43 (unit 9.51 fF) | 5.48 (unit 11.51 fF) | 7.57 (unit 7.79 fF) | sample_match (sampler sign-off run) |
| TOPP load less TOPN load | under 0.0001 fF | under 0.0001 fF | under 0.0001 fF | sample_match (sampler sign-off run) |
| the two NMOS gates' falling edges through VCM + 0.5 V apart, both inputs at VCM (row at most 10 ps) | 0.032 ps | 0.036 ps | 0.031 ps | sample_match (sampler sign-off run) |
| held-tone THD, drawn sampler into the drawn array (row at most -70 dBc) | -77.8 dBc | -72.2 dBc | -77.6 dBc | sample_tone (sampler sign-off run) |
| the same with the sampler's resistance extracted too (`parasitics = "rc"`, one run a corner, outside CI, before XD1's and XL3's last sizing; -71.36 and -83.54 dBc there with capacitance only) | not run | -71.08 dBc | -78.57 dBc | scratch configuration, `signoff sim ... sample_tone` |

## 10. What was not run

The following were not run or are not met:
- The sampler's stress row at AVDD 1.98 V is not met: 2.108 to 2.134 V against 1.98 V on the drawn
  sampler (sign-off run; 2.107 to 2.117 V on the schematic, with its peak resolved), after three
  recorded attempts (doc/design-notes.md, section Sampler: a bootstrapped NMOS). The static levels
  stay within AVDD; the excess is edge overshoot past the rails.
- The comparator's offset is 2.9 to 3.1 mV sigma over the model's draws against the plan's 2 mV
  target. It is untrimmed and inside the model's sndr.
- The converter benches were compared at reltol 1e-4, 3e-5 and 1e-5 on the corners and draws listed
  in the design review table (tolerance runs), not on every row's every corner: dc, testmode and hold
  run at 3e-5, whose codes agreed with 1e-5 on all of them; ripple and power at 1e-4; the tone benches
  at 1e-5.
- The sampler's body and stress benches were compared with finer settings at their worst corners
  only (design review table, R20): the body bench moves by 2.7 mV at most, the stress bench by
  0.1 mV at its setting of reltol 1e-5.
- The whole-converter tones against the model were run on the drawn sampler at ss_1v62_m40C and
  ff_1v98_85C only (within 0.55 dB, section 7); the two tones at tt_1v80_27C were last run on the
  schematic sampler that kept a memory of the previous frame.
- The converter benches were not run at the crossings of supply and temperature; only each block's
  shortest bench was (`make crossings`, doc/design_review.rst).
- Only the array and the sampler are drawn. The drivers, comparator and injection network are
  simulated from their schematics with estimated wire loads, the wiring between blocks is the core's
  estimate, and the logic's routed layout was not put through DRC or LVS.
- The plot runs (`make plots`: the curves in doc/img, the model's spectra, ENOB, H3 and offset
  figures marked plot runs) and the sweep were not run again on the drawn sampler; the sign-off run's
  model rows (sndr, sndr_nominal, model_agreement, pass window) were.
- The drawn blocks are extracted with capacitance only (`parasitics = "c"`): their wire and li
  resistance is not simulated in any row. One run of the sampler's tone with resistance extracted is
  given in section 9.
- The sampler's load on each top plate is 7.57 units at ff_1v98_85C against the 6 of its row
  (signoff/pending), mostly its switch's own stripes and the cross-coupled plates that the hold row
  needs (section 9).
- ngspice has no periodic noise analysis: the comparator's noise is an estimate from .noise at the
  integration phase, and the transient runs are noiseless.
- The 2 MS/s clock was run at typical only on transistors (dc_2ms), and not through the model.
- Glitch power of the logic is not counted: its power comes from a zero-delay gate-level simulation.
