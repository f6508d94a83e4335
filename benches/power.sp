* ==== power.sp ====================================================================================
* average power of each supply and source at 1 MS/s
* ==================================================================================================
.include sources.inc
.include converter.inc

* ---- inputs --------------------------------------------------------------------------------------
* five frames of mixed codes; the last four are averaged
.param tset={t0-tclk}
.param v0=0.1 v1=-0.77 v2=0.43 v3=-0.05 v4=0.96
VINP INP_SRC 0 PWL(0 {vcm+v0/2} {tset+tframe} {vcm+v0/2} {tset+tframe+1n} {vcm+v1/2}
+ {tset+2*tframe} {vcm+v1/2} {tset+2*tframe+1n} {vcm+v2/2} {tset+3*tframe} {vcm+v2/2} {tset+3*tframe+1n} {vcm+v3/2}
+ {tset+4*tframe} {vcm+v3/2} {tset+4*tframe+1n} {vcm+v4/2})
VINN INN_SRC 0 PWL(0 {vcm-v0/2} {tset+tframe} {vcm-v0/2} {tset+tframe+1n} {vcm-v1/2}
+ {tset+2*tframe} {vcm-v1/2} {tset+2*tframe+1n} {vcm-v2/2} {tset+3*tframe} {vcm-v2/2} {tset+3*tframe+1n} {vcm-v3/2}
+ {tset+4*tframe} {vcm-v3/2} {tset+4*tframe+1n} {vcm-v4/2})

* ---- analysis ------------------------------------------------------------------------------------
.save v(avdd) v(vdrv) v(cvdd) v(vddl) v(vref_src) v(vcm_src) i(vavdd) i(vvdrv) i(vcvdd) i(vvddl) i(vvref) i(vvcm)
.tran 0.5n {t0+5*tframe} 0 2n

.control
set num_threads=1
run

* power of each source
let p_avdd = -v(avdd)*i(vavdd)
let p_vdrv = -v(vdrv)*i(vvdrv)
let p_cvdd = -v(cvdd)*i(vcvdd)
let p_vddl = -v(vddl)*i(vvddl)
let p_vref = -v(vref_src)*i(vvref)
let p_vcm = -v(vcm_src)*i(vvcm)
meas tran avdd_w avg p_avdd from=1.25e-6 to=5.25e-6
meas tran vdrv_w avg p_vdrv from=1.25e-6 to=5.25e-6
meas tran cvdd_w avg p_cvdd from=1.25e-6 to=5.25e-6
meas tran vddl_w avg p_vddl from=1.25e-6 to=5.25e-6
meas tran vref_w avg p_vref from=1.25e-6 to=5.25e-6
meas tran vcm_w avg p_vcm from=1.25e-6 to=5.25e-6

* totals in uW
* VCM may sink, so its magnitude counts. VDDL feeds only the logic's output buffers here and is
* printed apart: the logic's power comes from its routed netlist.
let avdd_uw = avdd_w*1e6
let vdrv_uw = vdrv_w*1e6
let cvdd_uw = cvdd_w*1e6
let vddl_uw = vddl_w*1e6
let vref_uw = vref_w*1e6
let vcm_uw = vcm_w*1e6
let total_uw = avdd_uw + vdrv_uw + cvdd_uw + vref_uw + abs(vcm_uw)
print avdd_uw vdrv_uw cvdd_uw vref_uw vcm_uw vddl_uw total_uw
* quit: batch mode would otherwise run the netlist's .tran a second time
quit
.endc
