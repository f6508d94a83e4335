* sources.inc: the sources that every converter bench shares (the architecture, section Benches).
* - Supplies AVDD, VDRV, CVDD, VDDL from {vdd} (a corner parameter). VDRV can carry a square ripple of
*   `ripple` volts peak-to-peak about {vdd}, 1 ns edges, period tripple, starting at rph (none by
*   default): two pulse sources in series make a square of +-ripple/2 that is zero before it starts.
* - VREF and VCM from {vref} and {vcm}, each through 50 ohm (a real reference buffer's output impedance).
* - CLK from {vdd} with 0.2 ns edges, period tclk (62.5 ns: 16 MHz, 1 MS/s).
* - RST_N low for the first 1.6 clock periods, released between a falling and a rising edge. The logic's
*   two-flop release then starts the first frame at the rising edge at t0 = 4*tclk.
* - RUN high, but low for run_w every run_per from run_td (a bench inserts idle cycles so); TEST at
*   test_mode (0 or 1).
* - The inputs: each bench drives the nodes INP_SRC and INN_SRC (1 ns edges); each reaches its pin through
*   200 ohm.
* Solver: KLU, with reltol 1e-4 (the top plates float during conversion and a code needs their charge to
* 0.1 LSB, 0.23 mV); XSPICE would cut trtol to 1 for the d_cosim logic, which only doubles the steps
* (xtrtol = 7, the default for analog devices). Against SPARSE at reltol 1e-4 and a 0.5 ns step, the
* sampled top-plate voltage agreed within 20 uV and the code was the same, at half the CPU time
* (docs/design-notes.md, run cost). Each bench's .tran gives a 2 ns largest step.
.option klu reltol=1e-4 xtrtol=7
* Defaults for the parameters a bench may change (the last .param of a name wins):
.param tclk=62.5n t0={4*tclk} tframe={16*tclk} ripple=0 rph=0 tripple=200n test_mode=0
.param run_td=1 run_w=10n run_per=2

VAVDD AVDD 0 {vdd}
VCVDD CVDD 0 {vdd}
VVDDL VDDL 0 {vdd}
VVDRV VDRV VDRV_1 {vdd}
VRIPA VDRV_1 VDRV_2 PULSE(0 {ripple/2} {rph} 1n 1n {tripple/2-1n} {tripple})
VRIPB VDRV_2 0 PULSE(0 {-ripple/2} {rph+tripple/2} 1n 1n {tripple/2-1n} {tripple})

VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

VCLK CLK 0 PULSE(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
VRST RST_N 0 PWL(0 0 {1.6*tclk} 0 {1.6*tclk+0.2n} {vdd})
VRUN RUN 0 PULSE({vdd} 0 {run_td} 0.2n 0.2n {run_w} {run_per})
VTEST TEST 0 {test_mode*vdd}

RINP INP_SRC VINP 200
RINN INN_SRC VINN 200
