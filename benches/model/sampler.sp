* ==== sampler.sp ==================================================================================
* sampler: held transfer, on-resistance and leakage in hold
* ==================================================================================================

* Tighter than the converter benches: the held transfer is read to about 10 uV.
.option reltol=1e-5 abstol=1e-13 vntol=1e-7
.param avdd={vdd} vddl={vdd}

* ---- supplies and references ---------------------------------------------------------------------
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
VCMS  vcms 0 {vcm}
RCM   vcms vcm 50

* ---- held transfer -------------------------------------------------------------------------------
* Nine differential inputs from -96 % to +96 % of full scale, one every tpoint. SMP rises 2 ns after
* each input is set and tracks for 219 ns, as in a conversion; the hold is read 10 ns after it falls.
.param t0=20n tpoint=235n
.param x0={-0.96*1.2} x1={-0.72*1.2} x2={-0.48*1.2} x3={-0.24*1.2} x4=0
.param x5={0.24*1.2} x6={0.48*1.2} x7={0.72*1.2} x8={0.96*1.2}
VINP inp_src 0 PWL(0 {vcm+x0/2}
+ {t0+1*tpoint} {vcm+x0/2} {t0+1*tpoint+1n} {vcm+x1/2} {t0+2*tpoint} {vcm+x1/2} {t0+2*tpoint+1n} {vcm+x2/2}
+ {t0+3*tpoint} {vcm+x2/2} {t0+3*tpoint+1n} {vcm+x3/2} {t0+4*tpoint} {vcm+x3/2} {t0+4*tpoint+1n} {vcm+x4/2}
+ {t0+5*tpoint} {vcm+x4/2} {t0+5*tpoint+1n} {vcm+x5/2} {t0+6*tpoint} {vcm+x5/2} {t0+6*tpoint+1n} {vcm+x6/2}
+ {t0+7*tpoint} {vcm+x6/2} {t0+7*tpoint+1n} {vcm+x7/2} {t0+8*tpoint} {vcm+x7/2} {t0+8*tpoint+1n} {vcm+x8/2})
VINN inn_src 0 PWL(0 {vcm-x0/2}
+ {t0+1*tpoint} {vcm-x0/2} {t0+1*tpoint+1n} {vcm-x1/2} {t0+2*tpoint} {vcm-x1/2} {t0+2*tpoint+1n} {vcm-x2/2}
+ {t0+3*tpoint} {vcm-x2/2} {t0+3*tpoint+1n} {vcm-x3/2} {t0+4*tpoint} {vcm-x3/2} {t0+4*tpoint+1n} {vcm-x4/2}
+ {t0+5*tpoint} {vcm-x4/2} {t0+5*tpoint+1n} {vcm-x5/2} {t0+6*tpoint} {vcm-x5/2} {t0+6*tpoint+1n} {vcm-x6/2}
+ {t0+7*tpoint} {vcm-x6/2} {t0+7*tpoint+1n} {vcm-x7/2} {t0+8*tpoint} {vcm-x7/2} {t0+8*tpoint+1n} {vcm-x8/2})
RINP inp_src vinp 200
RINN inn_src vinn 200
VSMPI smpi 0 PULSE(0 {vddl} {t0+2n} 0.2n 0.2n 219n {tpoint})
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac
* held plates: 1 Gohm to VCM for the operating point, and a current probe for their capacitance
RBP topp vcm 1G
RBN topn vcm 1G
ITOPP 0 topp DC 0 AC 0

* ---- on-resistance -------------------------------------------------------------------------------
* a second sampler, closed, its TOPP held 1 mV above its VINP: Ron = 1 mV / I
VSMPR smpri 0 {vddl}
XBR   smpri 0 0 vddl vddl smpr sky130_fd_sc_hd__buf_2
VINR  vinr 0 {vcm}
VTR   topr vinr 1m
XR vinr vcm topr toprn smpr avdd vref 0 sadc_sample
RBRN toprn vcm 1G

* ---- leakage in hold -----------------------------------------------------------------------------
* a third sampler, open, its TOPP held at VINL + VTL: the current of VTL is the leak into the plate
VSMPL smpli 0 0
XBL   smpli 0 0 vddl vddl smpl sky130_fd_sc_hd__buf_2
VINL  vinl 0 {vcm}
VTL   topl vinl 0
XL vinl vcm topl topln smpl avdd vref 0 sadc_sample
RBLN topln vcm 1G

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- capacitance of the held plate ---------------------------------------------------------------
alter @itopp[acmag] = 1
ac lin 1 1e6 1e6
let c = imag(1/v(topp))/(2*pi*1e6)
echo "ctp_sampler = $&c"

* ---- on-resistance against the input -------------------------------------------------------------
dc vinr 0 1.2 0.02
let ron = -1m/i(vtr)
wrdata model_ron.txt ron

* ---- leakage against the input and the plate -----------------------------------------------------
* the plate at VINL + VTL, kept inside 0..1.2 V by the post script
dc vtl -1.2 1.2 0.1 vinl 0 1.2 0.1
let leak = i(vtl)
wrdata model_leak.txt v(vinl) v(topl) leak

* ---- held transfer -------------------------------------------------------------------------------
* to t0 + 9*tpoint
tran 50p 2135n 0 2n
wrdata model_held.txt v(topp) v(topn) v(inp_src) v(inn_src) v(smp)
.endc
