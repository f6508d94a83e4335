* ==== topcharge.sp ===============================================================================
* held core: top-plate charge against the plates' differential voltage
* ==================================================================================================

.param vddl={vdd}

* ---- supplies and references ---------------------------------------------------------------------
VAVDD AVDD 0 {vdd}
VVDRV VDRV 0 {vdd}
VCVDD CVDD 0 {vdd}
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- the core, holding between conversions -------------------------------------------------------
* SMP, CMPCLK, EN, B and CAL_* low: sampler open, comparator in reset, every plate on VCM
VLOW LOW 0 0
RINP VCM_SRC VINP 200
RINN VCM_SRC VINN 200
XCORE VINP VINN VREF VCM LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW CMPP CMPN AVDD VDRV CVDD 0 sadc_core

* ---- top plates ----------------------------------------------------------------------------------
* Each top plate is forced through its range, the pair moving apart as a held input does: the
* differential goes from -xspan to +xspan about VCM in tramp, past the table's ends so that the
* ramp's corners stay outside it, and slowly enough for every node on the plates to follow. The
* sources' currents are the charge that the plates take.
.param xspan=1.3 tstart=100n tramp=1u
VTP xcore.topp 0 PWL(0 {vcm-xspan/2} {tstart} {vcm-xspan/2} {tstart+tramp} {vcm+xspan/2})
VTN xcore.topn 0 PWL(0 {vcm+xspan/2} {tstart} {vcm+xspan/2} {tstart+tramp} {vcm-xspan/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* to tstart + tramp
tran 5n 1100n 0 5n
wrdata model_topcharge.txt v(xcore.topp) v(xcore.topn) i(vtp) i(vtn)
.endc
