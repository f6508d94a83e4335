* ==== plates.sp ===================================================================================
* plate settling of the k = 256, 32, 16 and 1 drivers
* ==================================================================================================

.param vdrv={vdd} vddl={vdd}

* ---- supplies and references ---------------------------------------------------------------------
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vcm}
RCM vcms vcm 50
VDL vddl 0 {vddl}
VDR vdrv 0 {vdrv}

* ---- drivers -------------------------------------------------------------------------------------
* EN rises at 5 ns through a kit buf_2 with B low: BP moves to VREF and BN to VSS together
VENI eni 0 PWL(0 0 5n 0 5.2n {vddl})
XBE eni 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
VBL bl 0 0
X256 bp256 bn256 en bl vref vcm vdrv 0 sadc_plate_drv k=256
X32 bp32 bn32 en bl vref vcm vdrv 0 sadc_plate_drv k=32
X16 bp16 bn16 en bl vref vcm vdrv 0 sadc_plate_drv k=16
X1 bp1 bn1 en bl vref vcm vdrv 0 sadc_plate_drv k=1

* ---- load ----------------------------------------------------------------------------------------
* The array with its top plates on VSS, so that each driven plate sees its whole C_i: slower than
* in a conversion, where C_i sits in series with the rest of its half.
XA 0 0 bp256 vcm vcm vcm bp16 vcm vcm vcm bp1 bn256 vcm vcm vcm bn16 vcm vcm vcm bn1 vcm vcm 0 0 bp32 bn32 0 sadc_cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 20p 105n 0 0.2n
wrdata model_plates.txt v(bp256) v(bn256) v(bp32) v(bn32) v(bp16) v(bn16) v(bp1) v(bn1) v(vref)
.endc
