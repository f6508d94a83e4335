* ==== sources.inc =================================================================================
* supplies, references, clock and controls of every converter bench
* ==================================================================================================

* ---- solver --------------------------------------------------------------------------------------
* KLU at reltol 1e-4, the base setting. xtrtol = 7 keeps XSPICE from cutting trtol to 1 for d_cosim,
* which would only double the steps. Each bench's .tran gives a 2 ns largest step. A code needs the
* floating top plates' charge to 0.1 LSB (0.23 mV): at ss_1v62_m40C this setting put the dc, testmode
* and hold benches' codes one off against reltol 1e-5, so those benches tighten it to 3e-5 (the reason
* beside each). The ripple bench's codes agreed with 1e-5 at all three corners, and power takes no code.
.option klu reltol=1e-4 xtrtol=7

* ---- parameters ----------------------------------------------------------------------------------
* defaults a bench may override: the last .param of a name wins. The ripple starts at rph, by
* default 1 s, after every run: its sources' edges set breakpoints even at zero amplitude, 1.4 % of
* the dc bench's time points at tt_1v80_27C with its codes and residues unchanged.
.param tclk=62.5n t0={4*tclk} tframe={16*tclk} ripple=0 rph=1 tripple=200n test_mode=0
* logic_delay: d_cosim's clock-to-output delay, a kit dfxtp_1's clock-to-q at typical
.param logic_delay=0.3n
.param run_td=1 run_w=10n run_per=2

* ---- supplies ------------------------------------------------------------------------------------
* one parameter a supply pin, so that a run can cross them
.param avdd={vdd} vdrv={vdd} cvdd={vdd} vddl={vdd}
VAVDD AVDD 0 {avdd}
VCVDD CVDD 0 {cvdd}
VVDDL VDDL 0 {vddl}
* VDRV ripple: two pulse sources in series make a square of +-ripple/2 with 1 ns edges, period
* tripple, that is zero before rph
VVDRV VDRV VDRV_1 {vdrv}
VRIPA VDRV_1 VDRV_2 PULSE(0 {ripple/2} {rph} 1n 1n {tripple/2-1n} {tripple})
VRIPB VDRV_2 0 PULSE(0 {-ripple/2} {rph+tripple/2} 1n 1n {tripple/2-1n} {tripple})

* ---- references ----------------------------------------------------------------------------------
* 50 ohm: a reference buffer's output impedance
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- clock and controls --------------------------------------------------------------------------
* at VDDL levels, as the logic's inputs
VCLK CLK 0 PULSE(0 {vddl} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
* Reset is released between a falling and a rising edge; after the logic's two-flop release the
* first frame starts at the rising edge at t0 = 4*tclk.
VRST RST_N 0 PWL(0 0 {1.6*tclk} 0 {1.6*tclk+0.2n} {vddl})
* RUN low for run_w every run_per from run_td, for benches that insert idle cycles
VRUN RUN 0 PULSE({vddl} 0 {run_td} 0.2n 0.2n {run_w} {run_per})
VTEST TEST 0 {test_mode*vddl}

* ---- inputs --------------------------------------------------------------------------------------
* each bench drives INP_SRC and INN_SRC with 1 ns edges
RINP INP_SRC VINP 200
RINN INN_SRC VINN 200
