* ==== held.sp =====================================================================================
* held core: held transfer and tracking lag against the input
* ==================================================================================================

* KLU keeps the plate drivers' devices cheap to solve. Against reltol 1e-5 the held values moved by
* about 10 uV at ss_1v62_m40C, in a quarter less time.
.option klu reltol=1e-4
.param vddl={vdd}

* ---- supplies and references ---------------------------------------------------------------------
VAVDD AVDD 0 {vdd}
VVDRV VDRV 0 {vdd}
VCVDD CVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- inputs --------------------------------------------------------------------------------------
* One frame every tpoint: SMP rises 2 ns after the frame starts and tracks 219 ns, as in a
* conversion, and the hold is read 10 ns after it falls. Frames 0-8 hold nine differential inputs
* from -96 % to +96 % of full scale. Frames 9-13 ramp through -72, -36, 0, +36 and +72 % at
* +-slope (differential), reaching the point as SMP falls: their held values against the held
* transfer give the lag.
.param t0=20n tpoint=235n slope=2e6 tfall={2n+219n+0.2n}
.param x0={-0.96*1.2} x1={-0.72*1.2} x2={-0.48*1.2} x3={-0.24*1.2} x4=0
.param x5={0.24*1.2} x6={0.48*1.2} x7={0.72*1.2} x8={0.96*1.2}
.param r0={-0.72*1.2} r1={-0.36*1.2} r2=0 r3={0.36*1.2} r4={0.72*1.2}
.param s0={slope} s1={-slope} s2={slope} s3={-slope} s4={slope}
VINP INP_SRC 0 PWL(0 {vcm+x0/2}
+ {t0+1*tpoint} {vcm+x0/2} {t0+1*tpoint+1n} {vcm+x1/2}
+ {t0+2*tpoint} {vcm+x1/2} {t0+2*tpoint+1n} {vcm+x2/2}
+ {t0+3*tpoint} {vcm+x2/2} {t0+3*tpoint+1n} {vcm+x3/2}
+ {t0+4*tpoint} {vcm+x3/2} {t0+4*tpoint+1n} {vcm+x4/2}
+ {t0+5*tpoint} {vcm+x4/2} {t0+5*tpoint+1n} {vcm+x5/2}
+ {t0+6*tpoint} {vcm+x5/2} {t0+6*tpoint+1n} {vcm+x6/2}
+ {t0+7*tpoint} {vcm+x6/2} {t0+7*tpoint+1n} {vcm+x7/2}
+ {t0+8*tpoint} {vcm+x7/2} {t0+8*tpoint+1n} {vcm+x8/2}
+ {t0+9*tpoint} {vcm+x8/2}
+ {t0+9*tpoint+1n} {vcm+(r0-s0*(tfall-1n))/2}
+ {t0+10*tpoint} {vcm+(r0+s0*(tpoint-tfall))/2}
+ {t0+10*tpoint+1n} {vcm+(r1-s1*(tfall-1n))/2}
+ {t0+11*tpoint} {vcm+(r1+s1*(tpoint-tfall))/2}
+ {t0+11*tpoint+1n} {vcm+(r2-s2*(tfall-1n))/2}
+ {t0+12*tpoint} {vcm+(r2+s2*(tpoint-tfall))/2}
+ {t0+12*tpoint+1n} {vcm+(r3-s3*(tfall-1n))/2}
+ {t0+13*tpoint} {vcm+(r3+s3*(tpoint-tfall))/2}
+ {t0+13*tpoint+1n} {vcm+(r4-s4*(tfall-1n))/2}
+ {t0+14*tpoint} {vcm+(r4+s4*(tpoint-tfall))/2}
+ )
VINN INN_SRC 0 PWL(0 {vcm-x0/2}
+ {t0+1*tpoint} {vcm-x0/2} {t0+1*tpoint+1n} {vcm-x1/2}
+ {t0+2*tpoint} {vcm-x1/2} {t0+2*tpoint+1n} {vcm-x2/2}
+ {t0+3*tpoint} {vcm-x2/2} {t0+3*tpoint+1n} {vcm-x3/2}
+ {t0+4*tpoint} {vcm-x3/2} {t0+4*tpoint+1n} {vcm-x4/2}
+ {t0+5*tpoint} {vcm-x4/2} {t0+5*tpoint+1n} {vcm-x5/2}
+ {t0+6*tpoint} {vcm-x5/2} {t0+6*tpoint+1n} {vcm-x6/2}
+ {t0+7*tpoint} {vcm-x6/2} {t0+7*tpoint+1n} {vcm-x7/2}
+ {t0+8*tpoint} {vcm-x7/2} {t0+8*tpoint+1n} {vcm-x8/2}
+ {t0+9*tpoint} {vcm-x8/2}
+ {t0+9*tpoint+1n} {vcm-(r0-s0*(tfall-1n))/2}
+ {t0+10*tpoint} {vcm-(r0+s0*(tpoint-tfall))/2}
+ {t0+10*tpoint+1n} {vcm-(r1-s1*(tfall-1n))/2}
+ {t0+11*tpoint} {vcm-(r1+s1*(tpoint-tfall))/2}
+ {t0+11*tpoint+1n} {vcm-(r2-s2*(tfall-1n))/2}
+ {t0+12*tpoint} {vcm-(r2+s2*(tpoint-tfall))/2}
+ {t0+12*tpoint+1n} {vcm-(r3-s3*(tfall-1n))/2}
+ {t0+13*tpoint} {vcm-(r3+s3*(tpoint-tfall))/2}
+ {t0+13*tpoint+1n} {vcm-(r4-s4*(tfall-1n))/2}
+ {t0+14*tpoint} {vcm-(r4+s4*(tpoint-tfall))/2}
+ )
RINP INP_SRC VINP 200
RINN INN_SRC VINN 200

* ---- controls ------------------------------------------------------------------------------------
* SMP through a kit buffer, as the logic drives it; the rest low: comparator in reset, plates on VCM
VSMPI SMPI 0 PULSE(0 {vddl} {t0+2n} 0.2n 0.2n 219n {tpoint})
XBS SMPI 0 0 VDDL VDDL SMP sky130_fd_sc_hd__buf_2
VLOW LOW 0 0

* ---- the core ------------------------------------------------------------------------------------
XCORE VINP VINN VREF VCM SMP LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW CMPP CMPN AVDD VDRV CVDD 0 sadc_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* to t0 + 14*tpoint
tran 50p 3310n 0 4n
wrdata model_held.txt v(xcore.topp) v(xcore.topn) v(inp_src) v(inn_src) v(smp)
.endc
