# sadc design notes

Each design failure met while building sadc: what was seen, its cause, and the fix. Open ones say so.
The first section's figures are from the schematic with estimated wire loads. Later sections say
whether a figure comes from the schematic or the extracted array, and name the run that gave it.

## Set-up

- **`make` stopped on a fresh machine** at `python3 layout/sadc_cdac.py` with no module gdstk: only
  .ci/run installed the Python packages. Fix: the Makefile makes build/venv from requirements.txt
  (numpy, pytest, gdstk and matplotlib, pinned), and every Python step of make, of the benches' post
  scripts and of the command benches runs in it; .ci/run installs python3-venv and calls `make test`.
  Set-up run on a fresh clone, HOME empty, BASE_PYTHON a venv with no packages: `make` exit 0 in
  3 min 23 s, then `make test` exit 0 in 47 min 46 s, beside four tone runs for most of it.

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
- **Tracking THD at ss, the earlier three attempts.** At 1.62 V and -40 C only the PMOS conducts above
  about 0.9 V, and a PMOS wide enough to flatten the hump injects a kinked charge as large as the
  tracking error it removes. The plain gate stopped at -59.0 dBc at ss (sample_tone, extracted array).
- **Duplicate time points in a waveform file.** ngspice's default wrdata precision printed two points
  0.1 ps apart as the same time, and the edge finder refused the file. Fix: `set numdgt=12` in the
  tone and hold decks.

## Sampler: a bootstrapped NMOS

The switch stays a transmission gate. Three attempts, counted afresh from the plain gate above, all
with sample_tone on the extracted array (`signoff sim signoff/sadc.toml sample_tone --corner C`).

- **Attempt 1, body following: out of reach.** Its best case was run first, in a scratch copy of the
  plain gate with both bodies tied to the input (no forward-bias limit, no switching of the wells):
  -63.1 dBc at ss_1v62_m40C against -59.0 for the plain gate. Body following only removes the body
  effect; at 1.62 V and an input of 1.14 V the NMOS has 0.48 V of gate drive even with no body
  effect, below its threshold at -40 C, so the PMOS still carries the top of the range alone. A real
  body switch can only do worse than this bound (the drain junction's charge at the well's step, R16's
  timing), so it was not built.
- **Attempt 2, a constant-Vgs NMOS gate, the PMOS kept (10/0.35 um).** One bootstrap a side: a
  1.27 pF MIM charged to AVDD in hold and lifted onto the input while tracking, G - VIN about
  0.85 AVDD. The PMOS gates rise first and the NMOS gates fall about 0.5 ns later, so that the NMOS
  takes back the PMOS's channel charge before it samples. sample_tone: -71.0 dBc at ss, -83.9 at tt,
  -70.9 at ff; body junctions at most 0.28 V forward (sample_body, ff). Missed: the stress row,
  2.26 V at ff with AVDD 1.98 V. The largest were the long-channel delay inverters, whose gate charge
  kicked their outputs 0.1 to 0.28 V past the rails, the gate of the G-to-CT PMOS lifted 1 V above the
  input at OFF's edge with a single NMOS (2.17 V drain to gate) below it, and CT left at VIN + AVDD
  for 5 ns over G at 0 V while HB waited for a slow delay. The hold bench also stepped its input
  0.08 ns before the switch opened at ss, because the NMOS gates now fall about 2.1 ns after the
  clock edge.
- **Attempt 3, the same switch with its stresses cut** (cells/sadc_sample.spice). The delay cells are
  current-starved inverters (minimum switching devices, a long device gated by the rail, a MOS
  capacitor load); a cascode NMOS with its gate on AVDD takes the drain of the X pull-down; LIFT and
  HB are a cross-coupled NOR pair, so HB grounds CB a gate after LIFT lets go and CT comes back to
  AVDD while G falls. Stress then 2.12 to 2.15 V. The crossings found the next failure: at
  ff_1v62_85C the tone's THD was -46 dBc (attempt 2's version gave -49 dBc there too). When
  LIFT lifted CB, G lagged CT through the 0.42 um XTOG, so XXCT (gate on G) pulled X up to CT,
  XTOG shut and G stayed 0.7 V short of its bootstrapped level for the rest of tracking. Scratch runs
  of sample_tone at that crossing and at the three corners: XTOG 0.7 um fixed it (-74.1 dBc at
  ff_1v62_85C); 1 and 2 um cost THD at ff_1v98_85C (-70.5, -68.8 dBc), and a stronger X pull-down
  (XXG 1 um) fought the kick at the sampling edge (-65.8 dBc at ss). The OFF delay's starving length
  was then set by sample_tone at ff: -70.7 dBc at 0.5 um, -71.3 at 0.8, -71.8 at 1.2. The NMOS gates
  now fall about 1 ns after the PMOS's, so the hold bench steps its input 4 ns after the clock edge
  (the switch is open 3.2 ns after it at ss).
  Run `signoff sim -j 8 --out build/smp/a3f signoff/sadc.toml sample_tone sample_body sample_stress
  hold --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C --samples 0` (hold with the 4 ns step in a
  second run): THD -87.4 / -73.4 / -71.8 dBc at tt / ss / ff, junction forward bias at most 0.28 V,
  stress 2.12 V, hold 1 LSB at ss and ff (0 at tt). The sampler's crossings (`make crossings-block
  BLOCK=sadc_sample`, with the hold bench's 4 ns step): THD -71.8 dBc at worst (sf_1v62_m40C),
  forward bias 0.33 V at sf_1v62_m40C against 0.3 (the next item). The sign-off run (`signoff run
  signoff/sadc.toml`) gave the same THD, forward bias 0.275 / 0.241 / 0.280 V and stress 2.123 /
  2.116 / 2.120 V at tt / ss / ff.
- **CT droops below AVDD at the sampling edge** (met since: section Sampler: the bootstrap without
  memory). G's gate charge, taken from the capacitor while
  tracking, is lost when G is pulled down, so CT comes back 0.2 to 0.3 V below AVDD when CB is
  grounded, and the charging PMOS's AVDD-side junction to its well on CT is forward by that much until
  it refills CT: 0.28 V at ff_1v98_85C, 0.33 V at sf_1v62_m40C. An 8 um charging PMOS cut it to 0.25 V
  at ff but cost 1 dB of THD there; a larger capacitor was not tried.
- **Open: the stress row.** What is left is edge overshoot: every node that switches, the plainest
  inverter's output too, is kicked 30 to 150 mV past its rail for tens of picoseconds by the gate
  charge of the next edge, and CT by as much when X falls. The row takes the largest voltage at any
  instant, so no switching node on AVDD 1.98 V can meet it by less than its overshoot. It stays in
  signoff/pending with its best figure; the static levels (G - VIN, CT - CB, the cascode's nodes)
  stay within AVDD.
- **The hold row's code move of 1 at ss and ff** (0 since: sections Sampler: the bootstrap without
  memory, and Converter benches' tolerance and CI's time). Most of it is not the step: the held differential
  of a +90 % frame that follows a -90 % frame differs from one that follows a +90 % frame by 0.5 to
  0.7 mV before the input steps, a memory of the previous frame of about 3e-4 of its input; the step
  itself adds 0.02 to 0.16 mV. With the held input near a code transition that is one code. A
  hold run at ff with `.option xtrtol=1` gave the same codes, so it is not the simulator's tolerance.
  The previous frame's memory is linear, so it does not distort a tone.
- **What the switch did to the gain.** The NMOS's channel charge no longer depends on the input, so
  most of the +3.3 % injection gain is gone: gain error +3.62 / +3.14 / +4.38 % at tt / ss / ff, of
  which p from topcap is 3.54 / 2.99 / 4.22 % (18.1 / 15.3 / 21.6 units) and the sampler's injection
  the remaining +0.1 to +0.2 % (sign-off run, `signoff run signoff/sadc.toml`). The -90 % code at ff
  rose from 14 to 30 and the +90 % code fell from 1008 to 992, so the range rows are met (31 and 995
  at worst over the draws).
- **Not in the netlist.** The MIM's bottom plate to substrate (about 20 fF on 1.27 pF) and the PMOS
  wells on CT to the substrate (reverse-biased at all times, a few fF on CT); both only lower the lift
  by under 2 %.
## Sampler: the bootstrap without memory
A memory bench (benches/sample_memory.sp: the sampler into the extracted array at reltol 1e-5, each
side at 0.06 or 1.14 V, one input held after a frame at the other end and after one at the same
end, both ends) gave 0.604 / 0.351 / 0.892 mV at tt / ss / ff with XCHG gated by G (`signoff sim -j 3
signoff/sadc.toml sample_memory --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C --samples 0`), against
0.1 LSB (0.23 mV).

- **Attempt 1, XCHG off from the start of tracking, X pulled down a little later: 0.551 / 0.372 /
  0.689 mV.** XCHG got a gate of its own, GH, raised to CT at once when tracking starts, and X's
  pull-down waited about 1 ns for it, so that no charge entered CT from AVDD or left it through XXCT
  while G rose. A scratch copy with the p side's bootstrap nodes written out showed why that is not
  enough: CT still ended 16 mV lower after a far frame than after a near one at ff, with both paths
  shut. G leaves hold at 0 V while the top plate still holds the previous sample, so the charge on G's
  node when it is let go includes its coupling to the plate (the 75 um NMOS's gate-drain overlap,
  about 20 fF); that charge then shares with CT. Cause of the memory: the charge that the
  capacitor and G carry into the lift depends on the previous sample.
- **Attempt 2, CT held at AVDD until just before the lift: 0 / 0.001 / 0 mV.** XCHG keeps CT at
  AVDD while G rises and until HB falls, so whatever G takes from CT is refilled, and CT and G start
  every lift from AVDD. GH is pulled down through a cascode whose source HBDB (HB's complement,
  delayed) drives, and up to CT by XGHU, whose gate X2 goes from CT to CB when HBDB rises; LIFT waits
  for HBD delayed once more, so that XCHG is off before CT lifts. Two stress failures on the way: a
  cascode node left floating while tracking was kicked to 2.64 V when GH lifted (fixed by driving the
  cascode's source from HBDB, a logic output), and a starved-inverter output on the LIFT NOR's input
  was kicked 0.29 V below VSS as LIFT fell (fixed by a plain inverter after it). Runs: `signoff sim -j
  8 signoff/sadc.toml sample_memory sample_tone sample_body sample_stress --corner
  tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C --samples 0` on the scratch copy, then hold: memory at most
  0.001 mV, THD -77.7 / -71.4 / -76.0 dBc at tt / ss / ff (H3 -78.5 / -73.0 / -76.1, H5 -85.8 / -77.6 /
  -93.5), body forward at most 0.223 V, hold 0 LSB at every corner (0.002 to 0.02 LSB below a code,
  against 1.31 at ff before).
- **CT's droop.** With XCHG off until HB has grounded CB at the sampling edge, CT comes back to
  AVDD - 0.18 V at ff (1.80 V on 1.98), and the largest junction forward bias is 0.22 V at ff, 0.28 V
  at the crossing sf_1v62_m40C (0.33 V before). The well-follows-the-higher switch and a larger
  capacitor were not needed for the body row; a 28 and a 32 um square capacitor changed the tone's
  THD by under 0.2 dB at ss and ff.
- **Open: THD at the crossing sf_1v62_m40C, -69.2 dBc against -70.** The sampler's crossings (`make
  crossings-block BLOCK=sadc_sample`) met the memory and body figures at all nine and the THD at eight;
  at ss_1v62_m40C THD fell from -73.4 to -71.4 dBc and at tt from -87.4 to -77.7, while ff rose from
  -71.8 to -76.0. G - VIN now falls by about 0.1 V over the input range (1.782 V at an input of
  0.06 V, 1.677 V at 1.14 V, tt, from the scratch copy's waveforms), where the old partial refill
  happened to offset the lift's loss to the wells and G's junctions; a larger capacitor, which
  lowers that loss, did not raise the THD, and letting XCHG open with OFF at the sampling edge (GH
  down on OFF) gave -71.1 dBc at ss and -69.6 at sf_1v62_m40C. Its cause was not found. On the
  drawn sampler, with LIFT's pull-down sized for its wiring (section Drawn sampler), the crossings
  give -70.60 dBc at sf_1v62_m40C and -72.16 at worst elsewhere (crossing runs of the drawn
  sampler, design review table, section 3), so it is no longer listed.
- **Peaks resolved.** sample_body at ff_1v98_85C, its worst corner: 0.2227 V at its own setting (default
  tolerance, 0.5 ns largest step), 0.2198 V at reltol 1e-5 with 20 ps and 0.2200 V at 1e-6 with 5 ps,
  so it keeps its setting. sample_stress at tt_1v80_27C read 2.172 V at that setting and 2.113 V at
  reltol 1e-5 with 0.1 ns, with 20 ps and at 1e-6 with 5 ps alike, so it moved to reltol 1e-5 with a
  0.1 ns step (31 s a run against 9). sample_memory at ff_1v98_85C gave 0 mV at its own setting
  (reltol 1e-5, 0.5 ns) and at reltol 1e-6 with a 0.1 ns step, the held values alike to 0.1 mV
  printed (`signoff sim` of both on a scratch copy).

## Drawn sampler
layout/sadc_sample.py places the kit's own devices (Magic's `sky130::*_draw` generators, at the
schematic's sizes) in one row: each switch at an outer end, its bootstrap beside it inside a p-tap
ring, the shared logic on the axis in a ring of its own, the two halves mirror images. Every net
runs on the met3 track that the script's table gives it, met2 stubs down to the devices. The
figures below come from `signoff sim signoff/sadc_sample.toml sample_tone sample_match` at the
three corners (sampler runs), the sampler and the array both extracted with capacitance only, unless
another run is named.

- **Top-plate load of the first draw: 54.99 fF at ff (7.06 units of the 7.79 fF unit there).** The
  switch's source and drain stripes carried met1 over their whole length, side by side: 13.8 fF
  between TOP and VIN. Fix: the drain stripes strapped over their upper 40 %, the source stripes over
  their lower 40 %, so that the two nets' met1 never run side by side: 47.86 fF (6.15 units). The
  generator's four-finger device alone still puts 5.3 fF between its drain and source li stripes
  across the gates, about the same with no met1 straps at all (1.13 fF a finger), so the devices and
  their own contacts set a floor near 5.9 units. Gates joined at one end only and contacts over 90 %
  of the diffusion were tried in scratch copies: both broke the generator's device (its fingers no
  longer joined), so neither was kept. The row sample_top_load stays pending.
- **The held tone at ss_1v62_m40C fell from -71.4 dBc (schematic) to -62.5.** Copies of that run's
  netlist with groups of the sampler's extracted capacitors removed (scratch runs at ss) found the
  cause in the wiring of the shared logic nets: with none of it, -71.4 dBc; with none on the bootstrap
  nodes, -68.8; with none on GP alone, -67.5. Three changes, each run again: tracks 1.06 um apart in
  place of the rule's 0.36 um (-64.5 dBc); the bootstrap's devices on G (XCAS, XOFF, XXG, XXCT, XTOG)
  moved between the switch and the capacitor, so that G runs 20 um in place of 94 (its wiring to the
  supplies from 18.7 to 9 fF) (-69.6); and LIFT's pull-down in XL4 from 1 to 3 um, with XL5 at 2/4 um,
  because LIFT and LIFTB carry about 70 fF of wiring each and at 1 um LIFT fell so slowly that CB
  stayed on VIN while G came down (-71.6). A stronger GP driver and a longer OFF delay, tried on the
  same netlist first, changed nothing (-64.55 and -64.58 against -64.54).
- **The switch's series resistance on li.** Where the straps stop, each stripe carries its current on
  li (12.8 ohm a square): about 90 ohm in series at four fingers of 18.75 um, against 17 with full
  straps (a network estimate at ff). A run with resistance extracted (`parasitics = "rc"` on the
  sampler, scratch configuration) gave -67.9 dBc at ff_1v98_85C against -75.2 with capacitance only.
  Fix: 16 fingers of 4.7 um, about 20 ohm by the same estimate. With resistance extracted
  on the sampler with the cross-coupled plates, before XD1's and XL3's last sizing (the same
  scratch configuration, `signoff sim` of sample_tone with a
  150-minute limit), the held tone's THD is -71.08 dBc at ss_1v62_m40C and -78.57 at ff_1v98_85C,
  against -71.36 and -83.54 with capacitance only; a run took 33 minutes against 1.5, so the rows
  keep capacitance only and the datasheet gives both.
- **The hold row at 2 LSB.** Each open switch couples its input to its top plate by 6.4 fF (the li
  stripes above), so the hold bench's full-scale step after sampling moved the code by 2 LSB at
  ff_1v98_85C (`signoff sim signoff/sadc.toml hold --corner ff_1v98_85C`; 0 LSB on the schematic). A
  copy of that run's netlist with 6.45 fF from each top plate to the other side's input gave 0 LSB
  (0.003 below a code). Fix: each top plate runs on past its switch to a met3 plate under a met4 plate
  on the other side's input, which reaches it on a track of the whole row's length; at 24.13 um the
  extracted TOPP-VINN is 6.402 fF against TOPP-VINP 6.402. The hold row: 0 LSB (0.002 below a code).
  The plates add about 10 fF to each top plate's load: 7.57 units at ff.
- **The switch opened after the hold bench's input step at ss.** The first CI run on the drawn
  sampler stopped the hold bench at ss_1v62_m40C: the input moved 2.27 ns before both NMOS gates were
  down. DL1, the starved XD1's output, carries 18 fF of wiring, which doubled its delay: OFF rose
  4.9 ns after SMP fell and G was down 5.4 ns after it (a copy of sample_match with the gates written
  out). Fix: XD1's starving length from 1.2 to 0.2 um (0.8, 0.6 and 0.4 um gave 4.3, 3.8 and 3.3 ns;
  0.2 um 2.7 ns), so the switch opens 0.45 ns before the step (hold at ss); the held tone stays at
  -77.9 / -72.2 / -78.2 dBc at tt / ss / ff (sampler runs).
- **CT stood 2.35 V over G at ss.** The same CI run's stress bench gave 2.354 V at ss_1v62_m40C
  against 2.107 on the schematic; a copy with every device's pair printed found it across XTOG and
  XXCT, G against CT: HB, with 56 fF of wiring on XL3's 4 um series pull-up, rose after G had fallen,
  so CB was not yet grounded and CT stayed at VIN + AVDD. Fix: XL3's pull-up 8 um (2.108 V, set by the
  logic's own edges; 12 um gave the same). The row stays pending on the logic's overshoot. With
  both, the CI run gives 2.108 to 2.134 V, hold 0 LSB at every corner (the switch open 0.46 ns before
  the step at ss) and the held tone at -77.8 / -72.2 / -77.6 dBc.
- **Sampler benches read the extraction's names.** sample_body and sample_stress probed inner nodes
  by the schematic's hierarchy (xs.xbp.ct), which the flat extracted netlist names xs.xbp_ct: every
  such probe now uses the flat name.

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
- **Left open after attempt 3, closed by the bootstrapped sampler.** Reaching 20 codes at ff needed
  the gain error near +6 %, that is about 10 units less parasitic or half the sampler's channel
  charge, which the plain gate's tracking row at tt and ff (1.3 dB of margin) did not leave. The
  bootstrapped NMOS's channel charge does not follow the input, and the gain error at ff fell to
  +4.38 % (section Sampler: a bootstrapped NMOS, item What the switch did to the gain).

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
  alone (0.6 s against 6.5 s). The held transfer later went back onto the whole core, because the
  sampler and array alone miss 0.1 % of gain and 0.9 ns of lag (below).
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
- **The planted sampler fault moved to the NMOS.** With the bootstrapped NMOS carrying the whole
  range, the PMOS is 10 um wide and no input depends on it alone, so the fault now types the NMOS 100
  times narrower (tests/faults/sampler_nmos_narrow.patch), which leaves the bottom of the range to a
  PMOS that is off there.
- **The held transfer tracked 50 ns.** The faulted sampler did not settle in that time, unlike in the
  converter's 219 ns. Fix: the block run tracks for 219 ns; the clean sampler's table moved by
  0.01 mV.
- **SNDR at ss, first reading.** The model gave 56.6 dB at ss_1v62_m40C against 60.2 dB or more
  elsewhere, with the plain sampling gate. Its H3 (-61.7 dBc) agreed with the transistor tone run's
  (-62.3 dBc, sample_tone), so the loss was the sampler's tracking distortion, not a model term.
- **The model was about 1 dB optimistic at ss against a whole-converter tone.** A tone of 64 frames
  on transistors (extracted array, the logic in d_cosim, nominal draw, no device noise) gave 54.71 dB
  near fs/2 and 58.38 dB at a slow tone at ss with the plain gate, against 55.25 and 61.83 dB from
  the model on the same sampled inputs. Three causes were found in scratch runs of that record:
  - *The simulator's tolerance.* With the converter benches' `.option klu reltol=1e-4 xtrtol=7`
    (benches/sources.inc) the comparator decided against the top-plate residue for residues up to
    0.6 mV at ss: 29 of 64 last decisions of one record went the wrong way. With the plain gate,
    `reltol=1e-5` or `xtrtol=1` gave identical codes to each other, at 2.1 and 1.8 times the cost, and
    the tone bench first ran with `xtrtol=1`. With the bootstrapped sampler that was not enough: the
    first `make tone` at ss still had 24 of 640 decisions against residues of up to 0.65 mV (58.0 dB
    against the model's 62.0 dB at the slow tone), while a 16-frame rerun of that record at
    `reltol=1e-5` gave the model's codes on all 16 frames, with `xtrtol` 1 or 7 alike. Fix: the tone
    bench and model_dc run at `reltol=1e-5`; the other converter benches then kept sources.inc, whose rows
    are 1 and 2 LSB wide (later compared and moved: section Converter benches' tolerance and CI's
    time). This was most of
    the "static -62 dBc" that the slow tone showed.
  - *Linear terms the model lacked.* The top plates couple to each other (the other plate takes
    0.15 % of a driven plate's step, about 9 fF, so every step is 0.15 % smaller; the MSB 1.07 mV);
    the whole core's held gain is 0.10 % below that of the sampler and array alone; and the input is
    followed with about 0.9 ns more lag than Ron times C gives, from the bottom plates' VCM switches
    (1.37 ns by AC) less the gate driver's delay.
  - *Not a cause: the top plates' nonlinear charge.* A block run that forces the held core's top
    plates 1.2 V apart and reads their charge back (benches/model/topcharge.sp) gave 0.29 mV at
    +-1.2 V at ss, an H3 near -86 dBc; the comparator's input gates alone -98 dBc and the sampler's
    junctions -89 dBc. The plan's candidate is real but small, so there is nothing to cut at its source.
  Fix: the held transfer and its lag now come from a block run on the whole core (benches/model/held.sp:
  nine held DC inputs and five ramps of +-2 V/us, `.option klu`, a 4 ns step ceiling; about 27 CPU-s
  at ss), the plates' coupling from the core's AC run, and the top-plate charge from topcharge.sp.
  On a 16-frame record at ss run with `xtrtol=1`, the new model gave the transistors' codes on all
  16 frames, with residues within 0.27 mV.
- **The on-resistance table needs a transient.** The bootstrapped gate exists only once its capacitor
  has charged in hold, so a DC sweep of the closed switch left G undefined. Fix: the Ron table comes
  from a transient that holds for 100 ns, then tracks while the input steps through 61 levels, and the
  leakage stays a DC sweep of the open switch. ngspice's `let` cannot read a vector of a plot by a
  fixed name such as tran1 once another analysis has run first, so the deck keeps the plot's name in
  a variable.
- **The tone runs at reltol 1e-5 ran out of time.** Six of them side by side on eight cores had not
  finished after signoff's 90 minutes a bench (`make tone`), so all six were stopped. tone/tone.toml
  now allows 240 minutes a bench. Run two at a time at one corner (`signoff sim -j 2 --out
  build/tone_ss tone/tone.toml tone_high tone_low --corner ss_1v62_m40C --samples 0`, beside the
  sign-off run), each took 51 minutes, and the transistors gave 61.19 and 61.98 dB against the
  model's 61.28 and 61.98 dB: the 24 wrong decisions of the first run at ss were the simulator's.
  Four at tt and ff (`signoff sim -j 4 --out build/tone_ttff ...`) took 61 to 65 minutes each and
  gave the first run's figures again within 0.07 dB. Why the six side by side had not finished in
  90 minutes was not looked into further.
- **Open: the model 1.14 dB below the transistors near fs/2 at ff.** The tone runs agree within 1 dB
  at five of the six tones and corners; near fs/2 at ff_1v98_85C the transistors give 62.09 dB and
  the model 60.94 dB, with 15 of 64 codes one apart. A fit of the codes apart against the model's
  codes puts the transistors' gain 3.6e-4 to 7.4e-4 below the model's near fs/2 and 0 to 2.8e-4 below
  at the slow tone, as the previous frame's memory (next item) would, doubled where each sample is
  near the negative of the one before. The next step is that memory as a model term from a block
  run of two successive frames on the whole core.
- **A memory of the previous frame** (cause and fix: section Sampler: the bootstrap without memory). In the hold bench, a +90 % frame that follows a -90 %
  frame holds 0.5 to 0.7 mV less than one that follows a +90 % frame, at ff and tt, with reltol 1e-4
  and 1e-5 alike; in the tone runs at tt and ff the codes that differ from the model's follow the
  previous sample (correlation about 0.5, which near fs/2 is also a gain difference). The plain
  gate's hold runs showed 0.02 LSB. Its cause in the bootstrapped sampler was not found here (later: XCHG and XXCT, gated by G, refill
  and drain the bootstrap capacitor while G rises, at a pace set by the previous sample), and the
  model does not have it; at about 3e-4 of the previous input it lowers the gain of a tone near fs/2
  by about twice that.

## Converter benches' tolerance and CI's time
- **The converter benches decided codes against the residue at ss.** The dc, testmode, hold and ripple
  benches ran at sources.inc's reltol 1e-4, which the tone runs had already shown deciding against
  top-plate residues of up to 0.65 mV at ss_1v62_m40C. Three copies of the sources that differ only in
  that setting ran dc, testmode, hold, ripple and dc_2ms side by side (tolerance runs, design review
  table). At 1e-4 the codes differed from reltol 1e-5 at ss only: dc five of six codes on the nominal
  draw (fit error 0.62 against 0.37 LSB), testmode on all three draws (step 31.5 against 32 LSB), hold
  its held and stepped codes (code move 1 against 0 LSB). At 3e-5 every code agreed with 1e-5, at 1.41
  to 1.45 times the CPU time of 1e-4 and 0.69 to 0.77 times that of 1e-5. Fix: dc (and dc_2ms, which
  includes it), testmode and hold set reltol 3e-5 with the reason beside it; ripple, whose codes
  agreed at all three corners, and power keep 1e-4; model_dc runs the dc bench at its own setting.
  The hold row's 1 LSB at ss was the setting's: 0 LSB at 3e-5 and 1e-5 (0.13 LSB below one code). At
  ff it stays 1 LSB at every setting (1.31 LSB below one code), the previous frame's memory.
- **CI near its budget.** The CI run took about 194 CPU-min, near the 200 CPU-min that keeps a 2-core
  machine inside its 120 minutes, and the finer setting adds about 40 CPU-min. The sampler fault had
  run against the sndr row, over its 33 model runs. It is now run against
  sndr_nominal, the sndr row's nominal draws (three runs), which the fault fails at ss_1v62_m40C
  (51 dB against 56 dB). With both, the CI run took
  178 CPU-min and 25 min 22 s on 8 cores; its fault phase fell to 140 s of wall time. With the
  bootstrap without memory, whose block runs make a model run about 28 % longer, and the stress
  bench at reltol 1e-5, the CI run took 196 CPU-min and 28 min 52 s: 4 CPU-min inside the budget.
- **Over the budget with the bootstrap without memory.** A second CI run of the same circuit took 211
  CPU-min (29 min 4 s). Cause, from the model's block runs (rusage of each deck, signoff's own
  .spiceinit): signoff runs ngspice in HSPICE compatibility, under which every point of a dc sweep
  starts from the junctions' initial guess, so the sampler's 325-point leakage sweep took 16 s at
  ff_1v98_85C where a plain run takes 3 s; each deck read the kit's whole cell library for two
  buffers (3 s a deck); and the core deck's six operating points each failed Newton and then
  dynamic gmin stepping (about 870 iterations each). Fixes, each checked on the figures it feeds:
  the two buffers come in the bench's netlist; the core deck goes to gmin stepping at once (same
  operating point as a nodeset of the plates at VCM, capacitances within 0.03 %); the leakage table
  sweeps its own 169 points (9 s at ff, currents within 0.3 fA); the driver ripple's sources start
  after the run where the ripple is off (1.4 % of the dc bench's time points, codes unchanged).
  A model run at ss_1v62_m40C took 93.4 CPU-s before and 89.9 after, side by side (signoff sim,
  nominal draw, SNDR unchanged at 60.96 dB). Tried and dropped: the held core's largest step at
  10 ns and Gear integration (both slower, 53 and 73 against 49 CPU-s). The CI run with these
  fixes took 215 CPU-min and 29 min 22 s, although the model's runs were unchanged against the run
  before it: its dc and testmode runs, whose decks had not changed, took 15 % longer than in the run
  of 211 CPU-min, and one dc run alone took 314 CPU-s against 285 in that CI run. The machine's
  speed moves by more than the savings, so one CI run does not tell 200 CPU-min from 215.
- **A coarser time step for the converter benches moved codes.** XSPICE's truncation-error factor
  at 15 in place of 7 kept every dc and testmode code at ss_1v62_m40C on the nominal draw (11 % and
  15 % less time; 30 moved six dc codes), and the CI run took 187 CPU-min and 25 min 40 s; but it
  moved the m18 code of dc at tt_1v80_27C draw 2 by one (residue -5.6 mV against -1.1 mV), D- of
  testmode at ff_1v98_85C draw 1 by one, and the ripple row at ss_1v62_m40C to 2 LSB against its
  limit of 1. Reverted: the converter benches keep xtrtol 7. The CI budget stays open (pending).

## Input as a column sees it
- **The held value depends on the source resistance.** The input bench swept the source from 200 ohm
  to 8 kohm at the three corners (input runs). A full-scale sample grew by 1.09 mV at tt (0.66 at ss,
  1.67 at ff) from 200 to 300 ohm, the same at both ends of the range, while the samples after a far
  and after a near frame still agreed within 0.01 mV. Cause, from the waveforms at tt: at the NMOS
  switch's turn-off, 1.6 ns after SMP falls with its gate halfway down, the switch's channel charge
  pulls the input pin about 0.1 V below its source through 200 ohm (the kickback, 89 to 156 mV), and
  a larger source lets the pin move further while the switch still conducts. It is a gain change of
  about +0.1 % a 100 ohm, so no change was made: the datasheet gives both the shift and the source
  up to which tracking settles from the previous sample (2 to 3 kohm).

- **The same on the drawn sampler.** The input runs again with the sampler extracted (datasheet,
  input runs): a full-scale sample grows by 1.23 / 0.75 / 1.83 mV at tt / ss / ff from 200 to 300
  ohm, the kickback is 88.0 / 65.3 / 113.7 mV, and the samples after a far and a near frame agree
  within 0.25 LSB up to 3 kohm at every corner. The bench's largest current now reads both sides'
  sources (it read the P side only): 1.99 / 1.70 / 2.13 mA.

## Input release
- **The documented release failed at ss_1v62_m40C with the logic's own delay.** The README and the
  datasheet let the input move 4 ns after the sampling clock edge. Every converter bench ran the
  logic in d_cosim with 0.3 ns at every corner, so SMP reached the core about 0.7 ns after CLK's
  falling edge even at ss_1v62_m40C, and the hold bench's step came 0.46 ns after the switch opened.
  The routed logic may take up to 2.75 ns for `sample`, and each corner now gives the logic a budget
  from CLK's falling edge to an output that drives the core (1.5 / 3.0 / 1.0 ns at tt / ss / ff).
  With the hold bench running the logic at its budget (SMP at the core 3.44 ns after the edge at
  ss), a step 4 ns after the edge moved the code by 426 LSB at ss_1v62_m40C (the -90 % input read
  457 against 35). Cause: the release was counted from CLK, while the switch opens a fixed time
  after SMP (2.7 ns at ss, 6.15 ns after the edge), and SMP follows CLK by the logic's delay.
  Fix, with no circuit change: the release is 8 ns after the edge. Release runs (datasheet,
  section 3): no code moves from 6.0 ns on at ss (1 LSB at 5.9 ns, 7 at 5.8, 51 at 5.5), from
  3.5 ns at tt (38 LSB at 3.0) and from 2.5 ns at ff (73 LSB at 2.0); at 8 ns the hold row reads
  0 LSB at every corner (0.019 / 0.002 / 0.001 LSB below one code). The hold bench now runs the
  logic at its budget, steps the input at the documented release and fails when CLK to SMP at the
  core takes less than the budget. Its post script reports the step's time against the switch's
  opening (open_to_step_ns) where it used to stop with an error, so that a release that comes too
  early shows as a code move on the hold row.
