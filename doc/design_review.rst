# sadc review table

One row for each finding of the design review of the architecture (R1-R10), with the test or run that
shows it and its status now. "Schematic" means transistor level with estimated wire loads; no block is
drawn yet. Runs named here:
- **CI run, issue 2**: `signoff run signoff/sadc.toml` on the committed first cut (tt_1v80_27C,
  ss_1v62_m40C, ff_1v98_85C; two fixed-seed mismatch draws a corner where a row asks).
- **cost runs, issue 2**: the dc and testmode benches at ss_1v62_m40C, one run each, nothing else on
  the machine but each other, timed by /usr/bin/time.
- **block runs, issue 2**: `signoff sim signoff/sadc.toml BENCH --corner C` of the block benches
  cmp_decide, sample_ron and plate_settle (and plate_settle with `--at vdrv=1.98`) at the three corners,
  on the committed first cut. signoff runs these benches only on request (no row uses them).

| finding | what shows it | run | figures | status |
|---|---|---|---|---|
| R1 comparator draws no tail current after it decides | cmp_decide: +-1 LSB, +-0.1 LSB, +-100 mV decisions with the CVDD charge per decision and the CVDD current late in each strobe; then the power row | block runs and CI run, issue 2 | charge per decision 0.545 pC tt, 0.423 pC ss, 0.696 pC ff (< 1 pC); late current 0.002 uA tt, 0.54 uA ff (leakage); CVDD 9.6 uW of a 16.7 uW total at tt | shown on the schematic |
| R2 tracking distortion of the TG sampler | sample_ron: Ron of one TG over 0..1.2 V into the 5.85 pF cap-high load | block runs, issue 2 | dRon*C 0.74 ns tt, 2.03 ns ss, 0.17 ns ff against 0.4 ns; the part that does not cancel between halves 0.34 / 0.97 / 0.07 ns | **open**: unmet at tt and ss (docs/design-notes.md, sampler). The sampler bench with a near-fs/2 tone and the model's Ron(vin)*C term wait for the model step |
| R3 cmp_noise needs a valid operating point | cmp_noise: integration-phase point (tail on, reset switches on, latch inactive), prints gain with its sign, t_int, bandwidth; 4x pair | CI run, issue 2 | tt: gain -2.91, t_int 0.81 ns, 0.62 GHz, 0.190 mV (4x pair: 0.110 mV, 1.72x lower); ss: -1.90, 2.23 ns, 0.126 mV (0.080); ff: -3.30, 0.44 ns, 0.259 mV (0.147) | shown; the 4x check gives 1.7x, near the expected 2x |
| R4 input pair nearly off at ss_1v62_m40C | cmp_decide at ss_1v62_m40C, 1 LSB and 0.1 LSB inputs | block runs, issue 2 | 1 LSB decided in 3.42 ns (<= 5 ns), 0.1 LSB in 3.89 ns (within the 31 ns strobe); every decision right at the three corners | shown on the schematic |
| R5 VREF switch weak at ss, cold and VDRV high | plate_settle at ss_1v62_m40C with VDRV 1.98 V; LVT switch with its well on VREF | block runs, issue 2 | tau <= 2.08 ns (k = 16) against 3 ns; the same 2.08 ns at VDRV 1.62 V; break-before-make 0.57 ns | shown on the schematic; the crossing as a row of the project's own configuration waits for the crossings step |
| R6 bridge and d_cosim defaults | benches/logic_io.inc sets every bridge and d_cosim level, edge and delay; the dc bench prints the logic buffers' high level and edges | CI run, issue 2 (dc at ff_1v98_85C) | ff: SMP high 1.980 V, rise 64 ps, fall 42 ps; CMPCLK high 2.038 V (a 58 mV overshoot), 39 / 29 ps; EN8 1.980 V, 38 ps | shown |
| R7 a fault that the model would not see | the planted fault: the sampling TG's PMOS typed 100x narrow, failing sndr | - | - | waits for the model step (listed in signoff/pending) |
| R8 CI time budget | CPU time of the dc and testmode benches at ss, each alone; the whole CI run | cost runs and CI run, issue 2 | alone (`/usr/bin/time signoff sim ... --corner ss_1v62_m40C --samples 0`): dc 140.5 CPU-s for 6.75 us simulated, 20.8 CPU-s a simulated us; testmode 190.8 CPU-s for 9.25 us, 20.6 CPU-s/us; signoff sim skips the kit's .lib load, about 12 s a run, which brings them to about 22.6 and 22.2 CPU-s/us. In the CI run (8 runs at once on 8 cores) the same runs took 157 s and 269 s of wall time. The whole `.ci/run` on a clean clone with an empty HOME, the power fault included: 12 min 28 s wall, 76 CPU-min, on 8 cores | within the 25 CPU-s/us budget; on 2 cores the CI run would take about 40 min (76 CPU-min / 2), not measured |
| R9 unit pitch against the MIM spacing rule | DRC on a 4 x 4 tile at the chosen pitch | - | - | waits for the layout step |
| R10 top-plate parasitic | C(TOPx) from the extracted array; the +-90 % codes against the code range | CI run, issue 2 (schematic estimate) | gain error +7.4 % tt, +5.7 % ss, +9.3 % ff: p near 37 units with the estimated wire loads; -90 % gives code 8 at ff, 24 at ss | **open**: over the 5 % target and R10's 20-code margin at ff; the extraction comes with the layout step |
