* ==== sample_match.sp =============================================================================
* the two sides of the sampler: gate edges at equal inputs and top-plate loads in hold
* ==================================================================================================
.param avdd={vdd}
.param vddl={vdd}
.param tclk=62.5n tframe={16*tclk} ttrack={3.5*tclk}
* the level at which an NMOS gate counts as turning: VIN plus about its threshold
.param vturn={vcm + 0.5}
.param tstep=0.1n
.csparam vturn={vturn}
.csparam tstep={tstep}
.csparam tstop={tframe + 20n}
.csparam ton_from={tframe - ttrack - 5n}
.csparam toff_from={tframe - 5n}

* ps of skew need the edges to a fraction of a ps: a 0.1 ns step bound and a 10 ps one gave the same
* figures
.option reltol=1e-5 abstol=1e-13 vntol=1e-7

* ---- supplies and SMP ----------------------------------------------------------------------------
* SMP tracks for ttrack and falls at tframe; the first frame's edges are read. Both sides start
* alike, so the first frame shows their skew as well as later ones would.
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VSMPI smpi 0 PULSE(0 {vddl} {tframe-ttrack} 0.2n 0.2n {ttrack-0.2n} {tframe})
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
VCMS  vcms 0 {vcm}
RCM   vcms vcm 50

* ---- edges: equal inputs, sampler into the array -------------------------------------------------
RINP vcms vinp 200
RINN vcms vinn 200
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

* ---- loads: a second sampler in hold, its top plates probed one at a time ------------------------
* The held top plates float; 1 Gohm to VCM sets their operating point (32 kohm of 5 pF at 1 MHz is
* 30,000 times lower). The inputs sit at VCM through their 200 ohm.
VHOLD hold 0 0
XH vinp vinn tpp tpn hold avdd vref 0 sadc_sample
RBP tpp vcm 1G
RBN tpn vcm 1G
ITPP 0 tpp DC 0 AC 1
ITPN 0 tpn DC 0 AC 0

* the array alone, for its unit: half P's bottom plates (bits and dummy LSB) driven together give the
* coupling capacitance of 512 units
VBOT BOT 0 DC {vcm} AC 0
VREST REST 0 DC {vcm}
VTA TA 0 DC {vcm}
XU TA REST BOT BOT BOT BOT BOT BOT BOT BOT BOT REST REST REST REST REST REST REST REST REST
+ BOT REST REST REST REST REST 0 sadc_cdac

.control
set num_threads=1
* loads in hold
let omega = 2*pi*1e6
ac lin 1 1e6 1e6
let ctopp_ff = 1e15*imag(1/v(tpp))/omega
set ctopp = "$&ctopp_ff"
alter @ITPP[acmag] = 0
alter @ITPN[acmag] = 1
ac lin 1 1e6 1e6
let ctopn_ff = 1e15*imag(1/v(tpn))/omega
set ctopn = "$&ctopn_ff"
alter @ITPN[acmag] = 0
alter @VBOT[acmag] = 1
ac lin 1 1e6 1e6
let unit_ff = 1e15*abs(imag(i(vta)))/omega/512
set unit = "$&unit_ff"
* edges: tracking from tframe - ttrack to tframe
tran 0.1n $&tstop 0 $&tstep
* each skew as one measure from the P edge to the N edge, so that it keeps its own digits
meas tran ton_np  trig v(xs.gnp) val=$&vturn rise=1 td=$&ton_from targ v(xs.gnn) val=$&vturn rise=1 td=$&ton_from
meas tran toff_np trig v(xs.gnp) val=$&vturn fall=1 td=$&toff_from targ v(xs.gnn) val=$&vturn fall=1 td=$&toff_from
let skew_off_ps = 1e12*abs(toff_np)
let skew_on_ps = 1e12*abs(ton_np)
let ctopp_ff = $ctopp
let ctopn_ff = $ctopn
let unit_ff = $unit
let ctop_diff_ff = abs(ctopp_ff - ctopn_ff)
let ctop_units = max(ctopp_ff, ctopn_ff)/unit_ff
let ctop_diff_units = ctop_diff_ff/unit_ff
print skew_off_ps skew_on_ps ctopp_ff ctopn_ff ctop_diff_ff unit_ff ctop_units ctop_diff_units
quit
.endc
