* ==== testmode.sp =================================================================================
* test frames at three inputs near mid-scale
* ==================================================================================================
.include sources.inc
.include converter.inc

* ---- solver --------------------------------------------------------------------------------------
* reltol 3e-5: at ss_1v62_m40C, reltol 1e-4 put codes of all three draws one off against 1e-5 and the
* step at 31.5 LSB for 32; at 3e-5 every code of ss and ff over three draws agreed with 1e-5, at 1.45
* times the CPU time of 1e-4 and 0.77 times that of 1e-5
.option reltol=3e-5
.param test_mode=1 ttest={3*tframe} tset={t0-tclk}

* ---- inputs --------------------------------------------------------------------------------------
* +3.4, -10.7 and +21.3 LSB; frame k's input is set in the last cycle of frame k-1, after its D-
.param v0=8m v1=-25m v2=50m
VINP INP_SRC 0 PWL(0 {vcm+v0/2} {tset+ttest} {vcm+v0/2} {tset+ttest+1n} {vcm+v1/2}
+ {tset+2*ttest} {vcm+v1/2} {tset+2*ttest+1n} {vcm+v2/2})
VINN INN_SRC 0 PWL(0 {vcm-v0/2} {tset+ttest} {vcm-v0/2} {tset+ttest+1n} {vcm-v1/2}
+ {tset+2*ttest} {vcm-v1/2} {tset+2*ttest+1n} {vcm-v2/2})

* ---- analysis ------------------------------------------------------------------------------------
.save v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
.tran 0.5n {t0+3*ttest} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
wrdata testmode_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
* quit: batch mode would otherwise run the netlist's .tran a second time
quit
.endc
