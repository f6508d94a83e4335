===========================
sadc design review table
===========================

1. Runs
=======

The design review of the plan reported faults R1 to R10, the review of the first cut added R11, and
a second review of the plan added the case of the RUN pin. The review of the built specification
reported R12 and R13, and the review of the plan's second phase R14 to R18. The crossing runs added
X1 and X2, and the hold runs of the bootstrapped sampler X3. The review of the sampler rework
reported R19 to R21, and the review of the plan's third phase R22 to R26. The hold bench with the
logic at its budget added REL. Each is listed in section 2 with the test or run that covers it. The
figures come from the runs below, and each figure says whether it was simulated on the schematic or
on the extracted array.

.. list-table:: Runs named in this table
   :header-rows: 1
   :widths: 22 78

   * - Run
     - What was run
   * - first-cut sign-off run
     - ``signoff run signoff/sadc.toml`` on the first cut of the whole converter, schematic with
       estimated wire loads, at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C, with two fixed-seed
       mismatch draws a corner where a row asks
   * - first-cut block runs
     - ``signoff sim signoff/sadc.toml BENCH --corner C`` of cmp_decide, sample_ron and plate_settle
       on the first cut, at the three corners (plate_settle also with ``--at vdrv=1.98``)
   * - first-cut cost runs
     - the dc and testmode benches at ss_1v62_m40C on the first cut, one at a time, timed by
       ``/usr/bin/time signoff sim ... --samples 0``
   * - array sign-off run
     - ``signoff run signoff/sadc_cdac.toml``: DRC, LVS, extraction, the array_cal bench at the three
       corners and the layout fault
   * - extracted runs
     - ``signoff sim -j 3 signoff/sadc.toml BENCH --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C``
       of dc, testmode, hold, sample_tone and topcap on the extracted array with the reworked
       sampler and injection switches (``--samples 0``, then ``--samples 2`` for dc and testmode)
   * - crossing runs
     - ``make crossings``: the block benches at the crossings of section 3, schematic
   * - sampler attempts
     - sample_tone, sample_ron and hold on candidate samplers, and scratch decks with ideal gate
       waveforms; listed in the design notes, section Sampler
   * - RUN pulse run
     - an Icarus run of rtl/sadc_logic.sv with RUN and TEST high for one cycle while idle, not
       committed, made before the logic's self-checking bench
   * - logic run
     - ``signoff sim signoff/sadc.toml logic --corner tt_1v80_27C``: the logic's self-checking bench
       and its reset test on the RTL and the gate netlist
   * - model runs
     - ``make plots``: the model bench over the nominal draw and ten mismatch draws a corner, and
       ``signoff sim -j 3 signoff/sadc.toml model_dc --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C
       --samples 0``; the fault checked by ``signoff sim`` of the model bench on a patched copy
   * - sign-off run
     - ``signoff run signoff/sadc.toml`` on the working tree with the bootstrapped sampler, whose
       sources later changed only in comments, before the CI run, every row at its corners and draws
       and the faults
   * - sampler runs
     - ``signoff sim signoff/sadc.toml sample_tone sample_body sample_stress hold --corner
       tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C --samples 0``, and scratch copies of sample_tone,
       sample_body and sample_stress on candidate cells; listed in the design notes, section
       Sampler: a bootstrapped NMOS
   * - tone runs
     - the benches of ``make tone`` (tone/tone.toml: the whole converter on 64 frames of a -1 dBFS
       tone at 31/64 and 3/64 of fs, each beside the model on the same sampled inputs) at reltol
       1e-5, run as ``signoff sim -j 2 ... --corner ss_1v62_m40C`` and ``signoff sim -j 4 ...
       --corner tt_1v80_27C,ff_1v98_85C``; a first ``make tone`` at reltol 1e-4 with trtol 1
   * - sweep
     - ``make sweep SWEEP_CORNERS=ss_1v62_m40C``: the model over the nominal and 100 mismatch draws
   * - set-up run
     - ``make``, then ``make test``, on a clean clone with an empty HOME and a Python with no
       packages (``BASE_PYTHON``)
   * - CI run
     - ``bash .ci/run`` on a clean clone with an empty HOME, 8 cores
   * - sampler sign-off run
     - ``signoff run signoff/sadc_sample.toml`` in the CI run: DRC, LVS and extraction of the drawn
       sampler and the drawn array, sample_tone and sample_match at the three corners
   * - sampler runs
     - ``signoff sim -j 3 --out DIR signoff/sadc_sample.toml sample_tone sample_match --corner
       tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C`` on each draw of the sampler, and copies of the ss run's
       netlist with groups of extracted capacitors removed; listed in the design notes, section
       Drawn sampler
   * - tolerance runs
     - three copies of the sources that differ only in benches/sources.inc's reltol (1e-4, 3e-5,
       1e-5), each running ``signoff sim -j N --out DIR signoff/sadc.toml BENCH`` under
       ``/usr/bin/time``: dc at tt_1v80_27C, ss_1v62_m40C and ff_1v98_85C with ``--samples 2``,
       testmode at ss and ff with ``--samples 2``, hold at ss and ff, ripple at the three corners and
       dc_2ms at tt, all three copies side by side on 8 cores; codes compared run by run
   * - memory runs
     - on a scratch copy of the sources with the bootstrap without memory, whose sampler netlist
       later changed only in comments: ``signoff sim -j 8 --out DIR signoff/sadc.toml sample_memory
       sample_tone sample_body sample_stress --corner tt_1v80_27C,ss_1v62_m40C,ff_1v98_85C
       --samples 0``, hold at the three corners, sample_body at ff_1v98_85C and sample_stress at
       tt_1v80_27C and ff_1v98_85C with AVDD 1.98 V at reltol 1e-5 with a 20 ps step and 1e-6 with
       5 ps, and sample_memory on the sampler as it was (XCHG gated by G); listed in the design notes,
       section Sampler: the bootstrap without memory
   * - race resolution runs
     - scratch copies of race_plate and race_inject at each bench's worst corner (race_plate at
       tt_1v80_27C with VDRV 1.98 V, race_inject at ff_1v98_85C with VDRV 1.98 V and VDDL 1.62 V):
       the bench's own setting, reltol 1e-5 with a 5 ps step, and reltol 1e-6 with a 2 ps step

2. Findings
===========

Severity is high where a binding row of the specification fails, medium where a figure of the
plan's budget or a row of the project's own configuration fails, and low otherwise.

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 22 6 22 22 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - A PMOS pair into an NMOS-only load keeps the losing branch on for the rest of each strobe,
       about 100 uW on CVDD.
     - high
     - Flipped StrongARM with a cross-coupled inverter load and reset switches.
     - cmp_decide (charge per decision, late CVDD current), then the power row.
     - Closed. First-cut block runs: 0.42 to 0.70 pC a decision, late current 0.54 uA at ff
       (leakage). Crossing runs: late current 0.65 uA at most. Power 16.7 uW at tt (first-cut
       sign-off run).
   * - R2
     - The sampler's Ron hump does not cancel between the halves: C*dRon*dv/dt distorts a tone
       near fs/2 (H3 -64 dBc at ss in a whole-converter tone run).
     - high
     - The plain gate's three recorded attempts left -59.0 dBc at ss. Then, in three attempts of
       their own (design notes, section Sampler: a bootstrapped NMOS), the NMOS's gate is
       bootstrapped to a constant Vgs while tracking, beside a 10/0.35 um PMOS with its well on
       VREF, so Ron no longer follows the input.
     - sample_tone row (THD at most -70 dBc at every corner); sample_ron; the sampler's crossings.
     - Closed at the corners. Sign-off run: THD -87.4 dBc tt, -73.4 dBc ss, -71.8 dBc ff. Sampler
       crossing runs: -71.8 dBc at worst (sf_1v62_m40C). With the bootstrap without memory (R19),
       memory runs: -77.7 / -71.4 / -76.0 dBc at tt / ss / ff, and -69.2 dBc at sf_1v62_m40C (X4).
   * - R3
     - cmp_noise had no valid operating point.
     - medium
     - Operating point of the integration phase (tail on, reset switches on); bandwidth from
       t_int measured in the same deck.
     - cmp_noise prints gain, t_int, bandwidth and a 4x pair.
     - Closed. First-cut sign-off run: 0.190 mV tt, 0.126 mV ss, 0.259 mV ff; 4x pair 1.72x lower.
       Crossing runs: 0.261 mV at most.
   * - R4
     - A regular PMOS pair is nearly off at ss_1v62_m40C.
     - high
     - LVT input pair.
     - cmp_decide at ss with 1 LSB and 0.1 LSB inputs.
     - Closed. First-cut block runs: 3.42 ns (1 LSB), 3.89 ns (0.1 LSB) at ss. Crossing runs: 6 of 6
       decisions right at every crossing, 3.89 ns at most.
   * - R5
     - The VREF switch is weak at ss and cold, and weaker with VDRV high.
     - medium
     - LVT switch with its well on VREF; row plate_tau at VDRV 1.98 V.
     - plate_settle, row plate_tau (at most 3 ns).
     - Closed. ``signoff sim signoff/sadc.toml plate_settle --corner ss_1v62_m40C --at vdrv=1.98``
       on the extracted array: 2.81 ns (k = 16), settled in 18.2 ns. The schematic gave 2.08 ns.
   * - R6
     - Bridge and d_cosim defaults would set the logic's edges and levels.
     - medium
     - Every bridge and d_cosim level, edge and delay set in benches/logic_io.inc.
     - dc prints the logic buffers' high levels and edges.
     - Closed. Extracted runs, dc at ff: SMP high 1.980 V, 64 ps rise, 42 ps fall; CMPCLK high
       2.038 V (58 mV overshoot).
   * - R7
     - A fault aimed at the model would not fail sndr.
     - medium
     - The planted fault is the sampling NMOS typed one finger of 0.75 um instead of four of
       18.75 um (with the bootstrapped gate the NMOS carries the input; the PMOS is 10 um).
     - The fault tests/faults/sampler_nmos_narrow.patch against the sndr row; the model reads the
       sampler only through its block runs (Ron table, held transfer).
     - Closed. Sign-off run: caught by sndr, 50.85 dB at ss_1v62_m40C (draw 4), 10 of 60 values
       under 56 dB, against 60.20 dB at worst clean. Since aimed at sndr_nominal, the sndr row's
       nominal draws (R22): CI run, caught at 50.96 dB at ss_1v62_m40C.
   * - R8
     - The CI time budget did not add up.
     - medium
     - Two mismatch draws a corner; whole-converter runs under 25 CPU-s per simulated us.
     - Cost of the dc and testmode benches at ss on the extracted array; the CI run.
     - Closed against the 120-minute limit; over the 30-minute aim. 18.0 and 18.2 CPU-s a
       simulated us, under the 25 of the budget. The CI run of the bootstrapped sampler, with the
       model's whole-core block runs, the logic's bench and flow and four faults, took 33.3 minutes
       on 8 cores with nothing else running (spec check 18.0 minutes, faults 14.7), exit 0; the
       earlier CI run took 17.5 minutes. The added time was not taken apart by step.
   * - R9
     - A 3.2 um unit pitch breaks capm.2b (1.2 um between bottom plates of different nets).
     - high
     - Pitch 3.75 x 3.48 um, bottom plates on their own met3, routed on met2 under the plates.
     - DRC of a 4 x 4 tile, then of the array (KLayout deck and Magic's full rules).
     - Closed. Array sign-off run: drc and lvs passed, 157.2 x 131.8 um.
   * - R10
     - Top-plate parasitic over 5 % pushes the +-90 % codes out of range and can clip a -1 dBFS tone.
     - medium
     - Shield openings over the strap pairs; smaller injection switches; the sampler's rework.
       The parasitic p is within 5 %, but the sampler's channel charge adds about 3.3 % of gain at
       ff, which p alone does not count.
     - topcap (p in units), rows range_low, range_high, their mismatch rows and tone_unclipped.
     - Closed. Sign-off run: p 18.1 units tt, 15.3 ss, 21.6 ff (3.5, 3.0, 4.2 %); gain error
       +3.62, +3.14, +4.38 %, so the sampler's injection is now +0.1 to +0.2 %; codes of the -90 %
       and +90 % inputs 34 and 989 tt, 36 and 986 ss, 30 and 992 ff, 31 and 995 at worst over the
       draws. tone_unclipped 0.931 at most.
   * - R11
     - The off LVT NMOS leaks the held charge at ff_1v98_85C when the input moves after sampling.
     - high
     - NMOS length 0.18 um (leak 0.017 against 0.16 nA/um); injection switches 2 um wide.
     - hold row (code move at most 1 LSB); hold_fine reports the move below one code.
     - Closed. Extracted runs with the plain gate: code move 0 at every corner, the residue moved
       0.02 mV at ff against 1.96 mV before the fix. Sign-off run with the bootstrapped NMOS: code
       move 0 tt, 1 ss, 1 ff (met), most of it the previous frame's memory (X3), not the step. CI
       run with hold at reltol 3e-5 (R21): 0 tt, 0 ss, 1 ff; below one code 0.24, 0.13 and 1.31 LSB.
       With the bootstrap without memory (R19), sign-off run: 0 at every corner, 0.02 / 0.002 /
       0.007 LSB below one code.
   * - R12
     - The model misses a static error that the whole converter shows, and the main figure at ss is
       below 56 dB on transistors (55.83 dB near fs/2, 58.84 dB at a slow tone, against the model's
       56.60 and 60.82 dB).
     - high
     - The sampler's bootstrapped NMOS for the fast part (R2). The static part was mostly the
       converter benches' transient tolerance, under which the comparator decided against residues
       of up to 0.6 mV at ss; the tone bench and model_dc run at ``reltol=1e-5``. The model gained
       the top plates' coupling, the whole core's held gain and lag, and the top plates' nonlinear
       charge, each from a block run on the whole core at the corner (design notes, section Model).
     - tone runs: ``make tone``, each bench against the model on the same sampled inputs; then the
       sndr row and the sweep.
     - Main figure closed, agreement open at one of six. Tone runs at reltol 1e-5 (nominal draw, 64
       frames): transistors 61.10 / 61.19 / 62.09 dB near fs/2 and 61.94 / 61.98 / 60.95 dB at the
       slow tone at tt / ss / ff, so at least 58 dB at ss is met; the model within 0.73 dB at tt,
       0.09 dB at ss and 0.83 dB at the slow tone at ff, but 1.14 dB below the transistors near
       fs/2 at ff (listed in signoff/pending; X3 is the likely term). Sign-off run: sndr 60.20 dB
       at worst (ff, draw 3), the 59 dB stretch met; sweep at ss: 60.69 dB at worst over 101 draws.
       With the bootstrap without memory (R19), tone near fs/2 at ff run again: transistors
       60.87 dB, model 61.78 dB, 0.91 dB apart; the other five not run again.
   * - R13
     - The README's first command stops on a fresh machine (no module gdstk).
     - medium
     - build/venv from requirements.txt with pinned versions; every Python step of make, of the
       post scripts and of the command benches runs in it; .ci/run installs python3-venv.
     - set-up run: ``make`` and ``make test`` on a clean clone, empty HOME, a bare Python.
     - Closed. Set-up run on a clone of the sources as committed, HOME empty, a venv Python with no
       packages as BASE_PYTHON: ``make`` exit 0 in 3 min 23 s (beside other runs), then ``make
       test`` exit 0 in 47 min 46 s, beside four tone runs for most of it (SIGNOFF OPEN for sadc with
       the one pending row, SIGNOFF PASS for sadc_cdac). CI run: exit 0 in 33.3 minutes (R8).
   * - R14
     - A drawn comparator cannot run its noise row: an extracted sadc_comp is flat and joins the tail
       and reset gates.
     - high
     - The drawn leaf will be sadc_comp_core with TAILG and RSTG as pins.
     - comparator_noise and sndr with the drawn latch stage.
     - Open: bears on the drawn comparator, which is later work. The array and the sampler are drawn; the comparator is not.
   * - R15
     - Gated SAR clocks miss reset, and gating to cycles 4-14 saves little.
     - high
     - Every gate open while reset is asserted; each bit clocked at its own decision and the clear.
     - logic_reset, logic_bench, the flow's slacks and power.
     - Open: bears on the logic's power work, which is later work. The logic is unchanged.
   * - R16
     - Body following forward-biases the switch when tracking starts.
     - medium
     - Body following was not built: its best case, bodies tied to the input, gave -63.1 dBc at ss
       against -70 (design notes, section Sampler: a bootstrapped NMOS). The switch is a
       bootstrapped NMOS beside a 10 um PMOS, whose bodies stay on VSS and VREF.
     - sample_body row: the largest forward bias of every junction of the sampler, inputs a full
       swing apart, at every corner; sample_stress row at AVDD 1.98 V.
     - The sample_body row is met: sign-off run, 0.275 V tt, 0.241 V ss, 0.280 V ff; with the
       bootstrap without memory (memory runs) 0.169 / 0.181 / 0.223 V and 0.277 V at worst over the
       crossings. The sample_stress row is not met: 2.107 to 2.117 V against 1.98 V with its peak
       resolved (memory runs), edge overshoot; listed in signoff/pending with its best figure.
   * - R17
     - The 2 MS/s settling budget misses the slowest plate (k = 16, 2.81 ns against 1.26 ns).
     - medium
     - Every plate sized on its extracted load, or more time in the logic.
     - plate_tau at 2 MS/s; dc at 2 MS/s at every corner.
     - Open: bears on 2 MS/s at every corner, which is later work.
   * - R18
     - A 1 % match of DP and DN allows twice the offset budget.
     - medium
     - DP/DN and QP/QN matched within 0.45 % in the drawn comparator.
     - The extracted C of DP, DN, QP and QN; the drawn comparator's offset.
     - Open: bears on the drawn comparator, which is later work.
   * - RUN
     - RUN appears only in the pin list, so a one-cycle RUN pulse could start no frame, a whole frame
       or be missed, and the tracking window is not placed against RUN.
     - medium
     - None needed in the logic: RUN is read at the rising edge that ends an idle cycle or a frame's
       last cycle, and a started frame finishes. Written into the README's pin and timing tables,
       with the tracking window counted from that edge.
     - RUN pulse run; the checks of RUN (one pulse while idle, held high, dropped in a frame), of
       TEST changing in a frame and of reset in a frame in the logic's self-checking bench.
     - Closed. RUN pulse run: sampling from the edge that read RUN for 3.5 cycles, then D0, D+ and
       D- (tags 01, 10, 11). Logic run: 0 failures of 29423 checks, the RUN, TEST and reset cases
       included.
   * - X1
     - The reworked sampler missed -70 dBc of tracking THD at 8 of the 9 crossings it was run at,
       from -58.6 dBc at ss and -40 C to -69.3 dBc at ff with VDDL low, and dRon*C missed 0.4 ns at
       8 of 9.
     - high
     - As R2: the bootstrapped NMOS gate.
     - sample_ron and sample_tone at the crossings (section 3).
     - Closed for the gate of that time. Sampler crossing runs: THD -71.8 dBc at worst
       (sf_1v62_m40C), dRon*C 0.015 ns at most, Ron 20.1 ohm at most. Reopened at one crossing as X4.

   * - X2
     - The bootstrap's charging PMOS has its well on CT, which droops below AVDD when CB is grounded
       at the sampling edge: its AVDD-side junction is 0.33 V forward at sf_1v62_m40C.
     - low
     - None yet: a larger bootstrap capacitor or a wider charging PMOS lowers the droop (8 um: 0.31
       to 0.25 V at ff) but cost 0.9 dB of THD at ff_1v98_85C, where the margin is 1.8 dB.
     - sample_body at the crossings (section 3); the sample_body_forward row at the three corners.
     - Closed. With the bootstrap without memory (R19), XCHG opens only after CB is grounded, and CT
       comes back 0.18 V below AVDD at ff: sampler crossing runs, 0.277 V at worst (sf_1v62_m40C);
       memory runs, 0.169 / 0.181 / 0.223 V at tt / ss / ff.

   * - X3
     - The bootstrapped sampler keeps about 3e-4 of the previous frame's input (hold bench, 0.5 to
       0.7 mV between a frame after -90 % and one after +90 %), which the model leaves out.
     - low
     - As R19, which gives its cause: the bootstrap capacitor refilled and drained while G rises.
     - hold bench (frames 2 and 3), the tone runs' codes against the model's.
     - Closed with R19: memory 0.001 mV at most at the three corners and the nine crossings; hold
       row 0 LSB at every corner. ``make tone`` near fs/2 at ff: see R19.
   * - X4
     - The bootstrap without memory misses -70 dBc of tracking THD at the crossing sf_1v62_m40C:
       -69.2 dBc (H3 -69.8 dBc), where the gate of R2 gave -71.8 dBc; at ss_1v62_m40C -71.4 dBc.
     - low
     - None yet: its cause was not found. A larger bootstrap capacitor (28 and 32 um square) and
       letting XCHG open with OFF at the sampling edge were tried (design notes, section Sampler: the
       bootstrap without memory).
     - sample_tone at the crossings (section 3); the sample_tone row at the three corners.
     - Closed on the drawn sampler: with XL4's and XL5's pull-downs sized for the drawn LIFT and
       LIFTB wiring (design notes, section Drawn sampler), sample_tone gives -70.60 dBc at
       sf_1v62_m40C and -72.16 at worst of the other eight crossings (crossing runs of the drawn
       sampler). The schematic's cause was not found.
   * - R19
     - The bootstrap remembers the previous sample: the same input held after a frame at the other
       end of the range and after one at the same end differs by 0.63 / 0.35 / 0.98 mV at tt / ss /
       ff (sampler into the extracted array, reltol 1e-5). While G rises at the start of tracking,
       XCHG refills CT from AVDD and XXCT drains CT into X, at a pace set by the plate's previous
       sample, so G - VIN at the lift differs by 12 to 22 mV. This is X3's memory.
     - high
     - No charge enters or leaves the bootstrap capacitor while G rises: XCHG gets a gate of its own,
       off from the start of tracking, and X is pulled down only once XXCT is off.
     - A memory row of the project's own (the same input after a far and after a near frame, at
       most 0.1 LSB apart, every corner, reltol 1e-5); the hold row; ``make tone`` near fs/2 at ff.
     - Closed (memory runs). The first fix as written (XCHG off from the start of tracking, X
       pulled down after it) left 0.55 / 0.37 / 0.69 mV: G leaves hold at 0 V with the plate at the
       previous sample, so the charge it brings to CT depends on that sample. XCHG now keeps CT at
       AVDD while G rises and until just before the lift. sample_memory: 0 / 0.001 / 0 mV at tt /
       ss / ff (row at most 0.1 LSB), at most 0.001 mV at the nine crossings; hold 0 LSB at every
       corner, 0.002 to 0.02 LSB below a code. Tone near fs/2 at ff_1v98_85C run again (``signoff sim tone/tone.toml
       tone_high --corner ff_1v98_85C``): transistors 60.87 dB, model 61.78 dB, 0.91 dB apart
       against 1.14 dB before.
   * - R20
     - A row that takes a peak misses it at its print step and tolerance: sample_body reports
       0.275 / 0.241 / 0.280 V where reltol 1e-5 with every point kept gives 0.314 / 0.295 /
       0.316 V at tt / ss / ff, 1.2 ns after the sampling edge; the race benches take a peak the
       same way.
     - medium
     - Every bench that takes a peak keeps the simulator's own points around its edges at a
       tolerance that a finer one moves by less than 5 % of the margin; CT's droop is R25.
     - race resolution runs for race_plate and race_inject; sample_body and sample_stress at the
       finer setting with the sampler's bootstrap work.
     - Race benches closed (race resolution runs). Both keep the default tolerance with the
       simulator's own points at most 10 ps apart. race_plate at its worst corner, tt_1v80_27C with
       VDRV 1.98 V: 0.0172 mV of wrong-way move, 0.0055 mV at reltol 1e-5 with 5 ps points and
       0.0057 mV at 1e-6 with 2 ps, 1.2 % of its 0.98 mV margin apart. race_inject at ff_1v98_85C
       with VDRV 1.98 V and VDDL 1.62 V: 0.0291, 0.0618 and 0.0206 mV, at most 3.4 % of its 0.97 mV
       margin apart. The reason stands beside each bench's ``tran``. sample_body keeps its setting: at
       ff_1v98_85C, its worst corner, 0.2227 V there, 0.2198 V at reltol 1e-5 with 20 ps and
       0.2200 V at 1e-6 with 5 ps (2.7 mV apart). sample_stress moved to reltol 1e-5 with a 0.1 ns
       step: 2.172 V at its old setting against 2.113 V at all three finer ones at tt_1v80_27C, and
       2.1167 / 2.1167 / 2.1166 V at ff_1v98_85C (memory runs).
   * - R21
     - The converter benches ran at reltol 1e-4, under which 24 of 640 decisions of a 64-frame tone
       at ss went against residues of up to 0.65 mV; dc, dc_mismatch, testmode, test_step_mismatch,
       ripple, hold, the range rows and dc_2msps take their codes from that setting.
     - medium
     - Each bench's codes compared with reltol 1e-5 where its row is tightest (tolerance runs); a
       bench moves to the cheapest setting whose codes agree.
     - tolerance runs; the CI run at the new settings.
     - Closed. Tolerance runs, codes at reltol 1e-4 / 3e-5 / 1e-5: at 1e-4 they differ from 1e-5 at
       ss_1v62_m40C only, where the rows are tightest. dc: five of six codes on the nominal draw and
       three on the second (fit error 0.62 against 0.37 LSB, offset -0.17 against 0 LSB, gain error
       3.14 against 2.94 %, code of -90 % 36 against 37). testmode: codes of all three draws, the
       step 31.5 against 32 LSB on the nominal draw. hold: the held and stepped codes, the code move
       1 against 0 LSB. At 3e-5 every code of the 17 dc, testmode and hold runs agreed with 1e-5, at
       1.41 (dc) and 1.45 (testmode) times the CPU time of 1e-4 and 0.69 and 0.77 times that of 1e-5.
       ripple at the three corners and dc_2ms at tt (its row's corner) agreed at all three settings.
       dc, testmode and hold moved to 3e-5 (dc_2ms with dc, whose deck it includes, so that its runs
       at other corners need no setting of their own); ripple and power keep 1e-4; model_dc runs the
       dc bench at its own setting instead of 1e-5, whose codes agreed. CI run at the new settings:
       dc fit error 0 / 0.37 / 0.47 LSB at tt / ss / ff (0.39 over the draws), test step 32 LSB at
       every corner (32 to 32.5 over the draws), hold 0 / 0 / 1 LSB, range 37 and 986 at ss,
       model_agreement 0 / 0 / 1 LSB: every row met.
   * - R22
     - CI took about 194 CPU-min (33 min on 8 cores); a later machine may have 2 cores and 120
       minutes, and a finer setting for the converter benches adds to it.
     - high
     - A budget of 200 CPU-min for ``.ci/run`` (user and system time), recorded with each landing
       (section 4). The sampler fault aims at sndr_nominal, the sndr row's nominal draws (3 model
       runs, not 31), which it fails at ss_1v62_m40C (51 dB against 56); a bench moves to a finer
       setting only where its codes change.
     - CI run under ``/usr/bin/time``, section 4.
     - Open. Last CI run (clean clone, the input's release at 8 ns): 235 CPU-min (13921 s user,
       175 s system), 32 min 27 s, on a day when dc's runs took 55 % longer than in the run before;
       side by side, the benches before and after that change took 272 and 268 CPU-s (dc at ss),
       143 and 143 (power at tt), 168 and 178 (hold at ss). The run before it (the drawn sampler):
       182 CPU-min (10780 s user, 145 s system), 26 min 4 s. Before it: 185 CPU-min (10951 s user,
       154 s system), 25 min 13 s. The
       run before it (with the input bench, which no row runs): 192 CPU-min (11398 s user, 149 s
       system), 26 min 16 s. The CI run before it (the model's cheaper block runs): 176
       CPU-min (10438 s user, 146 s system), 24 min 20 s, every code as in the run below. CI run of the model's cheaper block runs (kit buffers in the netlist, the core's
       operating points by gmin stepping, a 169-point leakage sweep, no ripple edges when off):
       215 CPU-min (12737 s user, 176 s system), 29 min 22 s, on a machine whose unchanged dc and
       testmode runs took 15 % longer than in the run before. CI run with xtrtol 15: 187 CPU-min,
       25 min 40 s, but codes moved in four runs (ripple 2 LSB at ss), so it was reverted
       (design notes, section Converter benches' tolerance and CI's time). The CI run before
       (after ``make`` on the same fresh clone, comments alone changed since the run before it):
       211 CPU-min (12473 s user, 158 s system), 29 min 4 s. The CI run before it, with the bootstrap without memory:
       196 CPU-min (11592 s user, 145 s system), 28 min 52 s on 8 cores. Before it: CI run, 178
       CPU-min (10542 s user, 154 s system) and 25 min 22 s on
       8 cores, against 194 CPU-min and 33 min 16 s before; the sampler fault's part of the fault
       phase fell from 31 model runs to 3 (faults 140 s of wall time against 928 s on the review's
       clean clone). Where the time goes: section 4. Each later landing records its own figure.
   * - R23
     - The comparator's energy target is out of reach by capacitance alone: 0.71 of its 0.97 pJ a
       decision is DP and DN ending every strobe at CVDD, and sizing them down to 38 fF for 5 uW
       raises the noise at ff to 0.44 mV, over 0.4 mV.
     - medium
     - Stop the integrating nodes' swing once the latch has decided, then size; DP/DN and QP/QN
       matched within 0.45 % of their own capacitance (R18 restated).
     - A charge budget a node from cmp_decide; the power row; the noise row; the drawn latch
       stage's offset.
     - Open: bears on the comparator's energy work. The comparator is unchanged.
   * - R24
     - The sampler's top-plate bound of 9 units is stale: today's sampler is about 4.7 units at ff,
       and a drawn one allowed 9 could move the -90 % code at ff from 30 toward 26 before the
       comparator and the core's wiring are drawn.
     - medium
     - The drawn sampler adds at most 6 units at ff and TOPP and TOPN differ by at most 0.5 unit;
       the range margin left at ff is reported; the two sides' skew is taken at equal inputs.
     - The rows sample_top_load, sample_top_match and sample_skew of signoff/sadc_sample.toml
       (sampler sign-off run); topcap and the range rows with the drawn sampler (CI run).
     - Open (signoff/pending): the drawn sampler adds 7.57 units at ff_1v98_85C against 6, after
       three attempts (design notes, section Drawn sampler): its switch's stripes and contacts set a
       floor near 5.9 units and the cross-coupled plates that the hold row needs add 6.4 fF. TOPP and
       TOPN differ by under 0.0001 fF; the NMOS gates' falling edges are 0.03 ps apart at equal inputs
       (capacitance-only extraction). The -90 % code at ff is 28 (27 over the dc row's draws, CI run):
       eight codes above the range row's 20 are left for the comparator and the core's wiring.
   * - R25
     - Mending the memory does not end CT's droop: G's gate charge, lost when G is pulled down at
       the sampling edge, drops CT by 0.2 to 0.36 V, so the body row stays over 0.3 V at tt and ff.
     - medium
     - XCHG's well follows the higher of AVDD and CT, or the capacitor grows, with the stress
       figures of whatever is added.
     - sample_body at the finer setting at every corner; the crossings' body figure.
     - Closed without a well switch or a larger capacitor: with XCHG off until HB has grounded CB,
       CT comes back 0.18 V below AVDD at ff, and the largest forward bias is 0.223 V at ff at the
       resolved setting (memory runs) and 0.277 V at worst over the crossings.
   * - R26
     - The 2 MS/s plates would be sized to the bound before the drivers are drawn: the array's
       wiring raised k = 16 from 2.08 to 2.81 ns, and the core has no estimate for the 18
       driver-to-array bottom-plate nets.
     - medium
     - Every plate sized to at most 1.1 ns at ss with VDRV 1.98 V, with estimated bottom-plate wire
       resistance and capacitance in sadc_core; the row's bound stays 1.26 ns.
     - plate_tau at 2 MS/s on every k; dc at 2 MS/s at every corner.
     - Open: bears on the 2 MS/s work.
   * - REL
     - Input released 4 ns after CLK's falling edge: 426 LSB at ss_1v62_m40C with the logic at its
       3.0 ns budget.
     - medium
     - Release at 8 ns; hold bench runs logic at budget.
     - hold row
     - Closed: 0 LSB, three corners (datasheet, release runs).

3. Crossings
============

Each analog block's shortest benches and the logic's I/O bench were run once, outside CI, at the
crossings that the supply, temperature and process ranges allow. The crossings are the corners of
``crossings/crossings.toml``, listed in the following table. AVDD, VDRV, CVDD and VDDL are bench
parameters of their own, so each crossing sets every supply pin. The sampler's rows come from
``make crossings-block BLOCK=sadc_sample`` on the bootstrap without memory (R19), the other blocks'
from the crossing runs before it.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 28 10 10 34 18

   * - Crossing
     - Process
     - Temperature
     - Supplies
     - Resistors and capacitors
   * - ss_1v62_m40C_vdrv_1v98
     - ss
     - -40 C
     - VDRV 1.98 V, the others 1.62 V
     - high
   * - ff_1v62_85C
     - ff
     - 85 C
     - all 1.62 V
     - low
   * - tt_1v80_27C_rc_high
     - tt
     - 27 C
     - all 1.8 V
     - high
   * - tt_1v80_27C_rc_low
     - tt
     - 27 C
     - all 1.8 V
     - low
   * - ff_1v98_85C_vddl_1v62
     - ff
     - 85 C
     - VDDL 1.62 V, the others 1.98 V
     - low
   * - ss_1v62_m40C_vddl_1v98
     - ss
     - -40 C
     - VDDL 1.98 V, the others 1.62 V
     - high
   * - ss_1v62_85C
     - ss
     - 85 C
     - all 1.62 V
     - high
   * - sf_1v62_m40C
     - sf
     - -40 C
     - all 1.62 V
     - typical
   * - fs_1v62_m40C
     - fs
     - -40 C
     - all 1.62 V
     - typical

VDDL below the other supplies is run fast and hot, where the inputs that VDDL levels drive draw the
most static current. VDDL above them is run slow and cold, where the drivers and the comparator are
slowest against the logic. The skewed processes are run for the sampler alone.

The figures in the next table come from the crossing runs on the schematic. The sampler's rows
come from ``make crossings-block BLOCK=sadc_sample`` on the bootstrapped sampler; the other blocks were
run as they are now, except the injection network, whose top switches were made smaller after its
run (they are off in every bench of its block). Each verdict is that of the rows of
``crossings/crossings.toml``.

.. list-table:: Block benches at the crossings (schematic)
   :header-rows: 1
   :widths: 20 12 48 20

   * - Crossing
     - Bench
     - Figures
     - Verdict
   * - ss_1v62_m40C_vdrv_1v98
     - cmp_decide
     - 6 of 6 decisions right, 3.42 ns at 1 LSB and 3.89 ns at 0.1 LSB, kickback 0.018 LSB, late
       CVDD current 0.026 nA
     - pass
   * - ss_1v62_m40C_vdrv_1v98
     - cmp_noise
     - 0.126 mV rms (estimate from .noise), t_int 2.23 ns
     - pass
   * - ss_1v62_m40C_vdrv_1v98
     - plate_settle
     - tau 2.08 ns, settled in 13.9 ns, break-before-make 0.57 ns, VDRV static current 0.69 nA
       (k = 256) and 0.354 nA (k = 1)
     - pass
   * - ss_1v62_m40C_vdrv_1v98
     - race_plate
     - race adds 0.019 mV of wrong-way move, margin 0.847 ns
     - pass
   * - ss_1v62_m40C_vdrv_1v98
     - race_inject
     - race adds 0.068 mV of wrong-way move, margin 0.833 ns
     - pass
   * - ss_1v62_m40C_vdrv_1v98
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.007 ns, Ron 11.1 ohm at most; sample_tone THD -70.6 dBc, H3
       -71.9 dBc; largest junction forward bias 0.14 V; memory
       0.0000 LSB
     - pass
   * - ss_1v62_m40C_vdrv_1v98
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.62 V, rise 0.28 ns
     - pass
   * - ff_1v62_85C
     - cmp_decide
     - 6 of 6 decisions right, 1.55 ns at 1 LSB and 1.77 ns at 0.1 LSB, kickback 0.02 LSB, late
       CVDD current 260 nA
     - pass
   * - ff_1v62_85C
     - cmp_noise
     - 0.261 mV rms (estimate from .noise), t_int 0.681 ns
     - pass
   * - ff_1v62_85C
     - plate_settle
     - tau 1.26 ns, settled in 9.38 ns, break-before-make 0.81 ns, VDRV static current 203 nA
       (k = 256) and 111 nA (k = 1)
     - pass
   * - ff_1v62_85C
     - race_plate
     - race adds 0.011 mV of wrong-way move, margin 1.18 ns
     - pass
   * - ff_1v62_85C
     - race_inject
     - race adds 0.017 mV of wrong-way move, margin 1.13 ns
     - pass
   * - ff_1v62_85C
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.010 ns, Ron 15.0 ohm at most; sample_tone THD -84.1 dBc, H3
       -92.1 dBc; largest junction forward bias 0.20 V; memory
       0.0004 LSB
     - pass
   * - ff_1v62_85C
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.62 V, rise 0.18 ns
     - pass
   * - tt_1v80_27C_rc_high
     - cmp_decide
     - 6 of 6 decisions right, 1.67 ns at 1 LSB and 1.95 ns at 0.1 LSB, kickback 0.02 LSB, late
       CVDD current 2 nA
     - pass
   * - tt_1v80_27C_rc_high
     - cmp_noise
     - 0.186 mV rms (estimate from .noise), t_int 0.883 ns
     - pass
   * - tt_1v80_27C_rc_high
     - plate_settle
     - tau 1.75 ns, settled in 12.4 ns, break-before-make 0.71 ns, VDRV static current 2.84 nA
       (k = 256) and 1.67 nA (k = 1)
     - pass
   * - tt_1v80_27C_rc_high
     - race_plate
     - race adds 0.022 mV of wrong-way move, margin 1.02 ns
     - pass
   * - tt_1v80_27C_rc_high
     - race_inject
     - race adds 0.042 mV of wrong-way move, margin 0.989 ns
     - pass
   * - tt_1v80_27C_rc_high
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.006 ns, Ron 12.0 ohm at most; sample_tone THD -74.3 dBc, H3
       -74.7 dBc; largest junction forward bias 0.16 V; memory
       0.0000 LSB
     - pass
   * - tt_1v80_27C_rc_high
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.8 V, rise 0.17 ns
     - pass
   * - tt_1v80_27C_rc_low
     - cmp_decide
     - 6 of 6 decisions right, 1.49 ns at 1 LSB and 1.75 ns at 0.1 LSB, kickback 0.02 LSB, late
       CVDD current 2 nA
     - pass
   * - tt_1v80_27C_rc_low
     - cmp_noise
     - 0.199 mV rms (estimate from .noise), t_int 0.74 ns
     - pass
   * - tt_1v80_27C_rc_low
     - plate_settle
     - tau 1.22 ns, settled in 9.06 ns, break-before-make 0.71 ns, VDRV static current 2.84 nA
       (k = 256) and 1.67 nA (k = 1)
     - pass
   * - tt_1v80_27C_rc_low
     - race_plate
     - race adds 0.025 mV of wrong-way move, margin 1.02 ns
     - pass
   * - tt_1v80_27C_rc_low
     - race_inject
     - race adds 0.041 mV of wrong-way move, margin 0.989 ns
     - pass
   * - tt_1v80_27C_rc_low
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.006 ns, Ron 12.1 ohm at most; sample_tone THD -73.7 dBc, H3
       -74.1 dBc; largest junction forward bias 0.19 V; memory
       0.0000 LSB
     - pass
   * - tt_1v80_27C_rc_low
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.8 V, rise 0.17 ns
     - pass
   * - ff_1v98_85C_vddl_1v62
     - cmp_decide
     - 6 of 6 decisions right, 1.09 ns at 1 LSB and 1.21 ns at 0.1 LSB, kickback 0.021 LSB, late
       CVDD current 650 nA
     - pass
   * - ff_1v98_85C_vddl_1v62
     - cmp_noise
     - 0.259 mV rms (estimate from .noise), t_int 0.441 ns
     - pass
   * - ff_1v98_85C_vddl_1v62
     - plate_settle
     - tau 1.1 ns, settled in 8.15 ns, break-before-make 0.57 ns, VDRV static current 466 nA
       (k = 256) and 268 nA (k = 1)
     - pass, with 57 nA a driver more than at equal supplies (power only)
   * - ff_1v98_85C_vddl_1v62
     - race_plate
     - race adds 0.0088 mV of wrong-way move, margin 0.825 ns
     - pass
   * - ff_1v98_85C_vddl_1v62
     - race_inject
     - race adds 0.053 mV of wrong-way move, margin 0.776 ns
     - pass
   * - ff_1v98_85C_vddl_1v62
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.006 ns, Ron 12.7 ohm at most; sample_tone THD -81.0 dBc, H3
       -81.3 dBc; largest junction forward bias 0.24 V; memory
       0.0000 LSB
     - pass
   * - ff_1v98_85C_vddl_1v62
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.62 V, rise 0.18 ns
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - cmp_decide
     - 6 of 6 decisions right, 3.39 ns at 1 LSB and 3.86 ns at 0.1 LSB, kickback 0.018 LSB, late
       CVDD current 0.028 nA
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - cmp_noise
     - 0.126 mV rms (estimate from .noise), t_int 2.23 ns
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - plate_settle
     - tau 2.08 ns, settled in 14.5 ns, break-before-make 1 ns, VDRV static current 0.861 nA
       (k = 256) and 0.322 nA (k = 1)
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - race_plate
     - race adds 0.11 mV of wrong-way move, margin 1.45 ns
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - race_inject
     - race adds 0.0099 mV of wrong-way move, margin 1.45 ns
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.007 ns, Ron 11.1 ohm at most; sample_tone THD -70.6 dBc, H3
       -71.9 dBc; largest junction forward bias 0.16 V; memory
       0.0000 LSB
     - pass
   * - ss_1v62_m40C_vddl_1v98
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.98 V, rise 0.18 ns
     - pass
   * - ss_1v62_85C
     - cmp_decide
     - 6 of 6 decisions right, 2.5 ns at 1 LSB and 2.89 ns at 0.1 LSB, kickback 0.019 LSB, late
       CVDD current 4.3 nA
     - pass
   * - ss_1v62_85C
     - cmp_noise
     - 0.22 mV rms (estimate from .noise), t_int 1.32 ns
     - pass
   * - ss_1v62_85C
     - plate_settle
     - tau 2.39 ns, settled in 16.7 ns, break-before-make 1.1 ns, VDRV static current 6.25 nA
       (k = 256) and 4.01 nA (k = 1)
     - pass
   * - ss_1v62_85C
     - race_plate
     - race adds 0.051 mV of wrong-way move, margin 1.48 ns
     - pass
   * - ss_1v62_85C
     - race_inject
     - race adds 0.045 mV of wrong-way move, margin 1.44 ns
     - pass
   * - ss_1v62_85C
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.011 ns, Ron 17.4 ohm at most; sample_tone THD -80.0 dBc, H3
       -82.3 dBc; largest junction forward bias 0.17 V; memory
       0.0000 LSB
     - pass
   * - ss_1v62_85C
     - logic_demo
     - codes and tags right, no strobe when idle, CMPCLK high 1.62 V, rise 0.23 ns
     - pass
   * - sf_1v62_m40C
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.005 ns, Ron 9.7 ohm at most; sample_tone THD -69.2 dBc, H3
       -69.8 dBc; largest junction forward bias 0.28 V; memory
       0.0000 LSB (schematic sampler); drawn sampler: THD -70.60 dBc
     - THD missed against -70 dBc on the schematic sampler (X4); met on the drawn one
   * - fs_1v62_m40C
     - sample_ron, sample_tone, sample_body, sample_memory
     - dRon*C 0.007 ns, Ron 10.8 ohm at most; sample_tone THD -75.6 dBc, H3
       -76.7 dBc; largest junction forward bias 0.15 V; memory
       0.0004 LSB
     - pass

The sampler's four benches were run again at the nine crossings on the drawn sampler and the drawn
array as landed (crossing runs of the drawn sampler: ``signoff sim -j 2 --out
build/crossings/sadc_sample crossings/crossings.toml sample_ron sample_tone sample_body
sample_memory`` at the nine crossings with ``--samples 0``, the command of ``make crossings-block
BLOCK=sadc_sample``); the table above keeps the schematic sampler's figures. THD: -72.16 dBc at
ss_1v62_m40C_vdrv_1v98, -72.17 at ss_1v62_m40C_vddl_1v98, -81.00 at ff_1v62_85C, -77.62 and -78.12
at tt with resistors and capacitors high and low, -77.62 at ff_1v98_85C_vddl_1v62, -88.53 at
ss_1v62_85C, -70.60 at sf_1v62_m40C and -75.35 at fs_1v62_m40C. Ron at most 18.3 ohm
(ss_1v62_85C), dRon*C at most 0.014 ns, largest junction forward bias 0.235 V
(ff_1v98_85C_vddl_1v62), memory at most 0.0004 LSB: every row met.

The plain gate's hold bench was run at sf_1v62_m40C, fs_1v62_m40C and ff_1v62_85C in a scratch
configuration with those corners (the code moved by 0 LSB at all three). The bootstrapped sampler's
hold bench was run at the three corners of the lock only.

With VDDL 0.36 V below VDRV at ff and 85 C, a plate driver draws 268 nA from VDRV against 211 nA at
equal supplies, and the comparator's late current rises from 0.54 uA to 0.65 uA. Both are leakage
that counts in power only.

4. Run cost
===========

The cost of a whole-converter transient was measured with the extracted array, each bench alone on
an idle machine, by ``/usr/bin/time signoff sim signoff/sadc.toml BENCH --corner ss_1v62_m40C
--samples 0``. The results are listed below with the CI run's.

.. list-table:: Run cost
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - CPU time
     - Per simulated us
   * - dc at ss_1v62_m40C (6.31 us simulated)
     - 113.7 s
     - 18.0 CPU-s
   * - testmode at ss_1v62_m40C (9.25 us simulated)
     - 168.1 s
     - 18.2 CPU-s
   * - array sign-off run (DRC 4 s, LVS 1 s, extraction 1 s, array_cal at three corners, the
       layout fault)
     - about 16 s
     - 8 s of wall time
   * - sampler sign-off run (DRC 7 s, LVS 2 s, extraction 2 s, of the sampler and the array
       together; sample_tone and sample_match at three corners, 117 s)
     - 6.6 run-minutes of simulation (sample_tone 5.5, sample_match 1.1)
     - about 130 s of wall time
   * - model bench, one run at ss_1v62_m40C (block runs and the model)
     - 89.9 CPU-s (93.4 before the cheaper block runs, side by side; 63.3 at tt), of which the held
       core about 44 s; with the plain gate about 60 s (the sweep at ss: 101 runs in 52 minutes on
       two jobs)
     - not a transient of the converter
   * - logic flow (flow bench)
     - 110 s
     - 90 s of wall time on 2 threads
   * - CI run, the four faults included
     - 235 CPU-min (13921 s user, 175 s system, ``/usr/bin/time -v`` around ``bash .ci/run``) in
       the last run, with the hold bench's logic at its budget, on a slower day (below); 182 CPU-min
       in the run before, with the drawn sampler extracted in every transistor row; 172 CPU-min in the
       first CI run of the drawn sampler (hold failed at ss there); 185 and 192 before it; 176 CPU-min with the model's cheaper block runs and 215 CPU-min for the same
       circuit and benches an hour before;
       196 and 211 CPU-min with the bootstrap without memory; 178 CPU-min before it
     - 32 min 27 s of wall time on 8 cores in the last run (26 min 4 s in the run before, 24 min
       31 s in the first run of the drawn sampler, and 25 min 13 s, 26 min 16 s, 24 min 20 s and
       29 min 22 s before it); 28 min 52 s
       with a tone run beside it for its first 11 minutes; 25 min 22 s before it (reltol 3e-5 for
       dc, testmode and hold); 33 min 16 s and 194 CPU-min at reltol 1e-4 with the sampler fault
       against the sndr row

signoff sim skips the kit's .lib load of about 12 s a run that a plain ngspice run of the same deck
pays. The first cut, with its schematic array, cost 20.8 CPU-s a simulated us (first-cut cost
runs).

Where the CI run's time goes, from its run folders (each run's first command file to its last
written file, one ngspice thread a run, eight side by side). In the last CI run, with the hold
bench's logic at its budget: of the spec check's 1690 s of wall time, testmode's 9 runs took 61.3
run-minutes, the model's 33 50.8, dc's 9 45.7, model_dc's 3 19.7, hold's 3 11.8, ripple's 3 9.1,
sample_tone's 3 5.3, dc_2ms 4.2, plate_settle's 3 3.6, power 2.8, sample_stress's 3 2.3 and the
rest under 2 each: 223 run-minutes; the fault phase took 145 s. The figures of dc, range, power,
sample_tone, sample_body_forward, sample_memory, driver_ripple and model_agreement, compared with
the documents, were those of the run before, and the benches before and after the change, run side
by side on the same day, took the same time within 6 % (R22). In the CI run before, with the
drawn sampler: of the converter's spec check's 1298 s of wall time, the model's 33 runs took 45.3
run-minutes, testmode's 9 44.3, dc's 9 29.5, model_dc's 3 14.9, hold's 3 7.9, ripple's 3 6.2,
sample_tone's 3 4.8, dc_2ms 3.3, plate_settle's 3 3.2, power 2.3, sample_stress's 3 2.1 and the
rest under 2 each: 169 run-minutes; the fault phase took 137 s, and the sampler's own configuration
6.6 run-minutes (130 s). In the CI run before the drawn sampler: of the spec
check's 1296 s of wall time, testmode's 9 runs took 46.8 run-minutes, the model's 33 40.1, dc's 9
35.7, model_dc's 3 13.9, hold's 3 7.1, ripple's 3 6.6, dc_2ms 3.5, plate_settle's 3 3.5,
sample_tone's 3 3.4, power 2.6 and the rest under 2 each: 171 run-minutes; the fault phase took
150 s. In the run of 215 CPU-min an hour before, on the same circuit and benches, testmode took 62.0,
dc 47.1 and the model 44.8 run-minutes. In the CI run of the bootstrap without
memory: of the spec check's 1504 s of wall time, testmode's 9 runs took 52.5 run-minutes, the
model's 33 46.7, dc's 9 46.3, model_dc's 3 14.4, ripple's 3 9.3, hold's 3 7.6, dc_2ms 4.8,
plate_settle's 3 3.5, sample_tone's 3 3.4, power 2.1, race_inject's 3 1.8, the flow 1.5,
sample_stress's 3 1.5 (reltol 1e-5 since its peak is resolved), race_plate's 3 1.0, and the rest
under 1 each: 198 run-minutes, with a tone run beside it for the first 11 minutes. The fault phase
took 187 s of wall time for its three faults (the sampler fault against sndr_nominal, three model
runs), the array's sign-off about 10 s, and pytest about a second. In the CI run before the
bootstrap without memory the spec check took 1345 s and 172 run-minutes (model 33.2, dc 35.9). A
model run at ss_1v62_m40C took 60.5 CPU-s on the sampler before and 77.5 on the present one (its
block runs of the sampler and core); a dc run at tt_1v80_27C 272 and 265 CPU-s. The tolerance runs
put the finer setting's cost at 1.41 times reltol 1e-4 for dc and 1.45 for testmode.

On 2 cores the CI run would take about 88 to 108 minutes (176 to 215 CPU-min over two), under the
120-minute limit; that was not measured. The same circuit and benches measured 176, 185, 192 and 215
CPU-min on one day, so the budget is not shown to hold, and the next block that CI runs must pay for itself. The largest single runs are testmode's (about 6 minutes each),
so the last of them ends soon after the rest.
