* ==== core.sp =====================================================================================
* held core: top-plate capacitance and VDRV coupling
* ==================================================================================================

* Newton from the start fails on the floating top plates, and the gmin stepping after it took about
* 870 iterations an operating point (six of them) and left the plates at 0.5840 and 0.5851 V at
* ff_1v98_85C draw 3. Gmin stepping at once takes about 150 and reaches the point that a nodeset of
* both plates at VCM gives, 0.5907 V on both; the capacitances moved by 0.03 %.
.option noopiter
.param vddl={vdd}

* ---- supplies and references ---------------------------------------------------------------------
* VDRV steps by dstep at tstep, for the coupling run
.param dstep=0.05 tstep=5n
VAVDD AVDD 0 {vdd}
VVDRV VDRV VDRV_STEP {vdd}
VSTEP VDRV_STEP 0 PULSE(0 {dstep} {tstep} 1n 1n 1 2)
VCVDD CVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VVREF VREF_SRC 0 DC {vref} AC 0
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- inputs at VCM -------------------------------------------------------------------------------
RINP VCM_SRC VINP 200
RINN VCM_SRC VINN 200

* ---- controls ------------------------------------------------------------------------------------
* static logic levels, the sampler open and the comparator in reset
VSMP SMP 0 0
VEN8 EN8 0 0
VEN7 EN7 0 0
VEN6 EN6 0 0
VEN5 EN5 0 0
VEN4 EN4 0 0
VEN3 EN3 0 0
VEN2 EN2 0 0
VEN1 EN1 0 0
VEN0 EN0 0 0
VB8 B8 0 0
VB7 B7 0 0
VB6 B6 0 0
VB5 B5 0 0
VB4 B4 0 0
VB3 B3 0 0
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0
VCALEN CAL_EN 0 0
VCALPOS CAL_POS 0 0
VCALNEG CAL_NEG 0 0
VCMPCLK CMPCLK 0 0

* ---- the core ------------------------------------------------------------------------------------
XCORE VINP VINN VREF VCM SMP CMPCLK EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ B8 B7 B6 B5 B4 B3 B2 B1 B0 CAL_EN CAL_POS CAL_NEG CMPP CMPN AVDD VDRV CVDD 0 sadc_core
* the logic's input gate on the comparator output, estimated
CCMPP CMPP 0 3f

* The held top plates float; 1 Gohm to VCM sets their operating point and moves a held plate by
* under 5 uV in 30 ns. The current sources probe one top plate at a time.
RBP xcore.topp VCM 1G
RBN xcore.topn VCM 1G
ITOPP 0 xcore.topp DC 0 AC 0
ITOPN 0 xcore.topn DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
let omega = 2*pi*1e6

* logic high level
op
let high = v(vddl)
set high = "$&high"

* ---- top-plate capacitance and coupling ----------------------------------------------------------
* 1 A into one top plate; C = imag(1/V)/omega, in normal mode and then with Ccal joined. The other
* plate floats: its share of the driven plate's voltage is the coupling between the two plates over
* the other's capacitance.
alter @itopp[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(xcore.topp))/omega
echo "ctp_normal = $&c"
let share = real(v(xcore.topn)/v(xcore.topp))
echo "sharep_normal = $&share"
alter @itopp[acmag] = 0
alter @itopn[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(xcore.topn))/omega
echo "ctn_normal = $&c"
let share = real(v(xcore.topp)/v(xcore.topn))
echo "sharen_normal = $&share"

alter vcalen dc = $high
ac lin 1 1e6 1e6
let c = imag(1/v(xcore.topn))/omega
echo "ctn_test = $&c"
let share = real(v(xcore.topp)/v(xcore.topn))
echo "sharen_test = $&share"
alter @itopn[acmag] = 0
alter @itopp[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(xcore.topp))/omega
echo "ctp_test = $&c"
let share = real(v(xcore.topn)/v(xcore.topp))
echo "sharep_test = $&share"
alter @itopp[acmag] = 0
alter vcalen dc = 0

* ---- VDRV coupling -------------------------------------------------------------------------------
* Every plate driven, pair 8 with B = 1 and the rest with B = 0 (a code just above mid-scale); VDRV
* steps by dstep at tstep.
foreach j 8 7 6 5 4 3 2 1 0
  alter ven$j dc = $high
end
alter vb8 dc = $high
tran 50p 45n 0 0.5n
wrdata model_coupling.txt v(xcore.topp) v(xcore.topn) v(vdrv)
.endc
