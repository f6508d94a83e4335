# sadc design notes

Each design failure met while building sadc: what was seen, its cause, and the fix. Open ones say so.
The first section's figures are from the schematic with estimated wire loads. Later sections say
whether a figure comes from the schematic or the extracted array, and name the run that gave it.

## First cut of the whole converter

### Comparator (sadc_comp)
- **SR latch NAND netlist slip.** One NMOS of a NAND2 went straight from the output to VSS, with a stray
  third device: both latch outputs sat at 0.14 V and the operating point drew 253 uA. Fix: the proper
  two-device series stack. (Scratch operating point of the comparator.)
- **"Timestep too small" at a clock falling edge** with nothing moving in the circuit, at tt with
  trapezoidal integration and at ss with gear. Fix: `.option method=gear` in the comparator benches
  (cmp_decide, cmp_noise); a 50 ohm clock source and a PWL clock did not help.
- **First sizing too noisy.** An 8 um tail switch gave t_int = 0.15 ns and a noise estimate of 0.37 mV
  (tt) and 0.57 mV (ff_1v98_85C), against the 0.30 mV target. Cause: a larger tail current shortens the
  integration faster than it raises gm. Fix: a 2 um tail and a 53 fF MIM on each integrating node:
  t_int 0.81 ns, 0.19 mV at tt, 0.25 mV at ff (scratch .noise deck, then the cmp_noise bench).
- **Wide reset switches on DP/DN loaded the noise point.** 2 um switches gave a gain of 0.41 and 0.37 mV
  at ff; L = 0.5 um was worse (gain 1.2, 0.31 mV). Fix: minimum width (gain 3.3 at ff).
- **Offset over its target (open).** 30 fixed-seed draws of tt_mm (scratch deck, whole comparator on a
  slow ramp) gave sigma 2.95 mV against the 2 mV target. Cause: pfet_01v8_lvt's mismatch coefficient
  (10.9 mV um, twice the regular PMOS's). 2 mV would need W*L = 59 um^2, about 340 fF of gate on each
  top plate, past R10's parasitic bound. Kept as an untrimmed offset of the converter, reported by the
  dc_offset row; to revisit with the corners and mismatch step.

### Sampler, plate drivers, injection
- **A net named like a port.** An internal net `en` in sadc_plate_drv was the port `EN` (SPICE names
  ignore case): a latch fought the input, and EN stuck at 0.48 V behind the injection network's small
  inverter. Fix: renamed `ena`.
- **Narrow VCM switch much weaker than its width says.** At 0.42..0.46 um the LVT NMOS was 2.6 times
  weaker than its per-um resistance predicts (tau 4.6 ns for k = 32 at ss_1v62_m40C). Fix: a 1 um
  minimum on it and on the VREF PMOS (plate_settle).
- **Settling slower than the small-signal Ron says.** Sizing on small-signal Ron gave 2.4..2.9 ns at ss,
  because the switches start each step in saturation. Fix: 1.35 times wider, 1.9..2.1 ns (plate_settle
  at ss_1v62_m40C, also with VDRV 1.98 V).
- **Static current at the VDDL/VDRV crossing.** Regular-PMOS input inverters drew 1.46 uA a driver at
  ff_1v98_85C with VDDL 1.62 V and VDRV 1.98 V. Fix: high-Vt PMOS in the input inverters of the plate
  drivers, the sampler and the injection network: 0.27 uA (0.21 uA with equal supplies).
- **Sampler sized for R2 broke the DC row.** dRon <= 68 ohm at ss needs about 80 um NMOS and 500 um
  PMOS; in a scratch hold deck at tt that gave a 10.7 % gain error and bent the held input 3.95 LSB off
  its line over +-90 % of full scale (signal-dependent charge injection). Chosen instead: equal gate
  areas (NMOS LVT 120/0.15, PMOS LVT 51/0.35). **R2 stays open**: sample_ron gives dRon*C = 0.74 ns at
  tt and 2.03 ns at ss_1v62_m40C against 0.4 ns (0.17 ns at ff). A cure that keeps the specification's
  transmission gate is for the polishing step (a sampler PMOS well on VREF cuts the hump about 30 %).
- **A bench loaded nothing.** signoff includes only the cells a deck instantiates by name, so
  `sadc_cu<k>` alone was not found; plate_settle loads its drivers with the whole sadc_cdac.

### Logic and its co-simulation
- **A 36-bit d_cosim output vector came out wrong above bit 31.** Cause: ngspice's Verilator shim reads
  each output bit with `1 << i` on an int. Fix: two output vectors, each under 32 bits (13 for DOUT,
  VALID, TAG; 23 for what drives the analog), their order checked by `make logic`. One input vector.
- **vlnggen named the library ".so".** It takes the name from the first argument ending in `.v`. Fix: the
  wrapper is linked as build/logic/sadc_logic_cosim.v.
- **Yosys' abc mapped logic to lpflow power-gating cells.** Fix: `-dont_use *lpflow*` (and probe cells).

### Benches and the simulator
- **The whole-converter transient ran twice.** In batch mode ngspice ran the netlist's `.tran` again after
  the `.control` block that had already run it (seen in the first dc run: two initial transient solutions
  in one log). Fix: `quit` at the end of each such `.control` block.
- **A subcircuit's .param lines were mangled when it was read twice.** signoff joins each listed cell's
  netlist with the subcircuits under it, so sadc_plate_drv came once as a cell and once under
  sadc_inject; ngspice then read the plate driver's own `.param` lines as formal parameters ("6 formal
  but 1 actual params") and every width was undefined. Fix: the widths derived from k are parameters of
  the subcircuit line itself (a scratch deck showed those survive a second definition).
- **Run cost.** The first dc run cost about 44 CPU-s per simulated microsecond at tt (SPARSE solver,
  0.5 ns step, XSPICE's reduction of trtol to 1), over the 25 CPU-s budget. Trials on one 1.5 us frame
  at tt (scratch copies of the dc deck, same netlist): KLU with a 2 ns largest step and xtrtol = 7 at the
  default reltol 1e-3 was fastest but moved the sampled top-plate voltage by 2.8 mV (1.2 LSB) and the
  code by one; KLU, reltol 1e-4, xtrtol 7, 2 ns step agreed with SPARSE at reltol 1e-4 and 0.5 ns within
  20 uV and gave the same code at about half the CPU time. That set is in benches/sources.inc.
- **A mismatch run with equal codes.** The two fixed-seed draws of the dc and testmode benches at tt
  gave identical codes, and signoff refused to count a row whose figure did not move. The draws do
  differ (the input pair's delvto read back from each run: -0.40 mV and -4.9 mV apart); their total
  offsets happened to round to the same codes. Fix: the post script also prints the top plates' residue
  before the LSB strobe (mV), an analog figure that moves with each draw.
- **Top-plate parasitic over its target (open).** The dc run at tt gives a gain error of +7.4 %, so the
  top plates carry about 37 units of parasitic (7 %), over the 5 % target of the architecture's budget:
  the sampler's wide switches' junctions, the comparator's input pair and the estimated wire. The
  -90 % input converts to code 16, inside the 20-code margin that R10 asks for. For the polishing step,
  with the extraction of the drawn array.

## Drawn array and extraction

- **Ring dummies' top plates open in LVS** (16 unmatched nets on a 4 x 4 tile). A via3 on capm and a
  via4 at the same place: Magic keeps one contact a place of met4 and dropped the via3. Fix: the via4
  sits between the top via3 and the via3 down to the ring's met3 frame.
- **via2.5 and Magic's via2.4a on every unit via.** met2 enclosed the via2 by 0.04 um on all sides;
  the rule wants 0.085 um on two adjacent edges (the deck's message names m3 but checks m2). Fix: the
  met2 pad runs 0.085 um past the cut along the track.
- **Off-grid via4** (x.1b): a midpoint at 937.5 nm. Fix: rounded to the 10 nm grid.
- **Pitch 3.75 um, not 3.71 um.** Magic grows the via2 cut by 0.04 um before checking its 0.1 um
  spacing to capm, so the cut sits 0.14 um off capm and the plate tab grows to 1.405 um. The pitch is
  3.75 x 3.48 um.
- **Top-plate parasitic of the first draw.** A whole met5 shield gave 238 fF from TOPP to SHIELD and
  47 fF to TOPN (sidewall coupling of P and N straps at 16 column boundaries). Fix: columns drawn as
  mirror-image pairs whose two straps share one 4.6 um opening of the shield, P and N in blocks of
  eight columns, the Ccal runs taken round the outside: 81.9 fF to SHIELD and 9.1 fF to TOPN
  (`signoff extract signoff/sadc_cdac.toml sadc_cdac`). Without any met5 the SHIELD figure would still
  be 40 fF.
- **The extraction did not lower p.** The array alone adds 10.3 units at tt and 12.6 at ff to its top
  plates (`signoff sim signoff/sadc_cdac.toml array_cal`), about what the schematic's 105 fF estimate
  gave, so the converter's -90 % code at ff stayed near 7 (`signoff sim signoff/sadc.toml dc --corner
  ff_1v98_85C`, extracted array, first-cut sampler). See the section on the code range.

- **Slower plates on the extracted array.** The bottom-plate wiring (met2 tracks across the array and
  met1 buses) loads the drivers more than the schematic's estimate: the largest time constant at
  ss_1v62_m40C with VDRV 1.98 V rose from 2.08 ns to 2.81 ns (k = 16), settled in 18.2 ns of the
  28 ns before the strobe (`signoff sim signoff/sadc.toml plate_settle --corner ss_1v62_m40C --at
  vdrv=1.98`). Still under 3 ns; kept as the row plate_tau.
- **Converter benches ran without `set num_threads=1`.** dc, dc_2ms, testmode, ripple and power lacked
  it. Fix: each .control block sets it.

## Crossings and races

- **A race figure that counted feedthrough.** The first race bench reported 7.7 mV of wrong-way move at
  tt with B settled well ahead: it was the gates' feedthrough. Fix: each bench subtracts a reference
  pulse of the same direction whose B settled first.
- **The race margin reads pessimistic.** B counts as settled within 10 % of its rail; with a slow B
  edge the real cliff came about 1.2 ns after the margin reached zero (a scratch copy with B's inverter
  lengthened). Kept, since it errs on the safe side.
- **signoff refuses `--at` for a parameter a deck never uses.** The crossings configuration gives every
  supply level as a corner parameter instead.
- **Two runs of one bench at once collided** in signoff's run folder. Fix: one `--out` folder a block in
  `make crossings`.
- **The restyle of sadc_comp broke the power fault's context.** The patch no longer applied. Fix: the
  patch was remade against the restyled cell (its planted change is the same).
- **Static current with VDDL 0.36 V below VDRV** at ff and 85 C: 268 nA a plate driver against 211 nA
  at equal supplies, and the comparator's late current 0.65 uA against 0.54 uA. Leakage, counted in
  power only.

## Sampler: hold leak and tracking distortion

- **Hold leak at ff.** The off NMOS (nfet_01v8_lvt, L = 0.15 um, gate at 0 V) leaked 0.16 nA/um with
  1.08 V across at ff_1v98_85C, from short-channel threshold roll-off: 18.6 nA a side, and 0.9 LSB of
  residue move in the hold bench (codes unchanged). At L = 0.18 um it leaks 0.017 nA/um, at 0.25 um
  0.0064. Fix: NMOS 75/0.18 um, about 1.3 nA a side; the residue move at ff fell from 1.96 mV to
  0.02 mV (`signoff sim signoff/sadc.toml hold --corner ff_1v98_85C`).
- **"Equal gate areas keep the injection linear" was wrong.** The NMOS and PMOS injection slopes add;
  they do not cancel. What bends the held value is the kink where the PMOS starts to conduct (inside
  the range at every corner) and where the NMOS stops (inside the range at ss), each as large as that
  device's channel charge. A slow-tone scratch run at ff showed it: the NMOS alone read -82 dBc, the
  PMOS alone -63 dBc. The linear part of the injection is a gain error of about +3 % (see the code
  range).
- **Tracking THD at ss, attempt 1: sizes with the PMOS well on VREF.** Equal gate areas swept over NMOS
  60..120 um at L = 0.15, 0.18 and 0.25 um, and regular-Vt NMOS of 60 and 120 um. Best at ss: -60.7 dBc
  (120/51 um at 0.15), with -72.8 at tt and -61.1 at ff (sample_tone, schematic array). A PMOS of
  140 um, which tracking alone would need for -70 dBc at ss, injects enough to give about -50 dBc.
- **Attempt 2: gate edges and turn-off order** (scratch decks with ideal gate waveforms). At ss every
  variant stayed between -50 and -63 dBc. At tt and ff the THD swings by 15 dB for 0.2 ns of order
  between the gates; turning the PMOS off first gave -77 to -80 dBc at ff but -51 at ss, where above
  0.9 V only the PMOS conducts.
- **Attempt 3: unequal sizes at NMOS L = 0.18 um, both well choices.** With the well on AVDD, tt and ff
  could not both reach -70 dBc (75/30 um: -69.1 and -70.1). Chosen: NMOS 75/0.18, PMOS 40/0.35 with its
  well on VREF: -71.7 dBc at tt, -59.1 at ss, -71.3 at ff (sample_tone, schematic array).
- **Open: tracking THD at ss.** At 1.62 V and -40 C only the PMOS conducts above about 0.9 V, and a
  PMOS wide enough to flatten the hump injects a kinked charge as large as the tracking error it
  removes; absorbing that charge takes as long as tracking does (200 ohm on 5.85 pF). Not tried: an
  NMOS whose body follows the input while it tracks (an isolated p-well switched to VSS in hold),
  which would remove the NMOS body effect that closes it near 0.9 V. sample_tone stays in
  signoff/pending with its best figure.
- **Duplicate time points in a waveform file.** ngspice's default wrdata precision printed two points
  0.1 ps apart as the same time, and the edge finder refused the file. Fix: `set numdgt=12` in the
  tone and hold decks.

## Code range

- **Gain error pushes the +-90 % codes out of their margin at ff.** The gain is the top plates' total
  capacitance at sampling over the array's 512 units, times the sampler's injection: with the array
  extracted, p = 27.7 units at ff (5.4 %, `signoff sim signoff/sadc.toml topcap --corner ff_1v98_85C`)
  and the injection about +3.5 %, so the -90 % code was 7. Taken apart at ff in scratch copies of the
  topcap deck (schematic array): array wiring 14 units, sampler 9, comparator 3.1, injection switches
  2.7, core wiring 0.8. The unit shrinks to 7.8 fF at ff with cap low, so the fixed parasitics count
  more there.
- **Attempt 1, the array.** Shield openings over the strap pairs and P and N in blocks of eight columns
  (see the drawn array): the array's share is 12.6 units at ff.
- **Attempt 2, the injection network's top switches.** They never open on a held charge and see a test
  input near mid-scale, so neither their channel charge nor their Ron hump matters: 2 um NMOS and
  2/0.35 um PMOS instead of 24 and 40 um. p at ff fell by 2.3 units, and test_step stayed 32 LSB at tt
  and ss (`signoff sim signoff/sadc.toml testmode`). The smaller NMOS also leaks a twelfth as much
  while off.
- **Attempt 3, the sampler.** The hold and tracking rework cut its width on TOPx from 171 to 115 um and
  its channel charge: the -90 % code at ff rose from 7 to 14, the +90 % code fell from 1016 to 1008
  (gain error +7.9 %, extracted array, `signoff sim signoff/sadc.toml dc --corner ff_1v98_85C`).
- **Open.** Reaching 20 codes at ff needs the gain error near +6 %, that is about 10 units less
  parasitic or half the sampler's channel charge, which the tracking row at tt and ff (1.3 dB of margin)
  does not leave. The range rows stay in signoff/pending with their best figures.

## Logic bench and reset test

- **The bench judged outputs before reset acted.** The first run failed two checks at 31.25 ns,
  because CMPCLK and SMP were still unknown at the first edge while the edge monitors ran from time
  0. Fix: every check starts once the first reset has acted.
- **One strobe follows the edge where reset acts.** The clock gate's latch has no reset, so a CMPCLK
  pulse enabled in the cycle before still comes in the high phase after that edge. The frame is
  abandoned, so it does no harm; the bench does not judge outputs between RST_N falling and the
  half cycle after the edge that acts on it.
- **A first patch of the double-plus fault removed the + step instead of doubling it.** Two
  nonblocking assignments to CAL_POS left only the last, so slot 1 had no injection. Fix: CAL_POS
  covers slots 1 and 2 and CAL_NEG stays low, which is the slip the fault stands for.

## Logic flow

- **Slow port buffers.** The flow's buffer_ports chose clkdlybuf4s15_1 for all 40 ports: a 0.42 ns
  edge and 0.72 ns of delay at 20 fF (ss) on EN and B. Fix: `BUFFER_PORTS_ARGS = -buffer_cell
  sky130_fd_sc_hd__buf_2`, the output stage that the converter benches assume.
- **Clock-tree power.** The stock tree used clkbuf_16 for 48 sinks and took half of 86 uW. Fix:
  CTS_BUF_LIST of clkbuf_2 and clkbuf_4, 69 uW (the clock pins' slew is then 150 ps at tt).
- **Needless hold buffers.** A minimum output delay of 0 against CMPCLK made the flow add 17 hold
  buffers, 16 of them on outputs that move on CLK's rising edge, which slowed SMP's falling edge.
  Those outputs move only in cycles 0, 14 and 15, while the gate holds CMPCLK low. Fix: a hold false
  path from CLK's rising edge to the analog outputs, with that reason beside it in the SDC.
- **Corners mixed in one session.** The flow's own two-corner report gave 0.50 ns of setup slack on
  B[1] against 1.17 ns with one corner loaded: the slow path took CMPCLK's capture latency at the fast
  corner. flow/run.sh therefore times each corner in a session of its own; the flow itself only
  over-repairs.
- **Empty ABC clock.** The flow's clock_period.txt stays empty unless ABC_CLOCK_PERIOD_IN_PS is set;
  flow/config.mk sets it from the clock period.

## Model and its block runs

- **A held transfer on the whole core was too slow.** Thirteen held inputs in the core took 32 CPU-s
  at ss, because the plate drivers' 260 devices are solved at every step (KLU did not help). Fix: the
  held transfer runs on the sampler and the extracted array alone, and its error is scaled onto the
  core's top plate by the ratio of the two plates' capacitance. The bit weights moved to the array
  alone (0.6 s against 6.5 s).
- **ngspice's control language.** `alter @v$net[acmag]` reads `$net[acmag]` as a list index, so every
  AC drive was zero; `if $mode = test` does not compare strings; and `let` vectors are lost when an
  analysis opens a new plot. Fix: `alter v$net acmag = 1`, sequences written out, and `set`
  variables to carry values across analyses.
- **Ccal's current counted twice.** CALx_TOP was joined to TOPx through a 0 V source in series, so
  the top plate's probe already carried Ccal's current. Fix: read only the top probe, and subtract
  the Ccal probe for normal mode.
- **The error filter refused good runs.** The core's operating point at tt and ff prints "Dynamic
  gmin stepping failed" before true gmin stepping completes. Fix: gmin-stepping messages are
  ignored; a failed source stepping, a transient operating point and every error line still fail
  the run.
- **The comparator's offset search refused two of ten draws at ss.** A step within microvolts of
  the threshold leaves the latch at 0.70 V when read 6 ns after the strobe. Fix: only the search's
  two end steps must decide cleanly.
- **The sampler fault first crashed.** A PMOS of 0.4 um in two fingers has no model in the kit
  ("could not find a valid modelname"), and a crash is no catch. Fix: one finger of 0.42 um, 95
  times narrower than the design's.
- **The held transfer tracked 50 ns.** The faulted sampler did not settle in that time, unlike in the
  converter's 219 ns. Fix: the block run tracks for 219 ns; the clean sampler's table moved by
  0.01 mV.
- **SNDR at ss.** The model gives 56.6 dB at ss_1v62_m40C against 60.2 dB or more elsewhere. Its H3
  (-61.7 dBc) agrees with the transistor tone run's (-62.3 dBc, sample_tone), so the loss is the
  sampler's tracking distortion that the sample_tone row records, not a model term.
