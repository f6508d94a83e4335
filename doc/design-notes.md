# sadc design notes

Each design failure met while building sadc: what was seen, its cause, and the fix. Open ones say so.
Figures are from transistor-level runs on the schematic (no block is drawn yet) unless a note says
otherwise; the run that gave each is named.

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
