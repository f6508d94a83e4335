* ==== ripple.sp ===================================================================================
* driver-supply ripple against a near mid-scale code
* ==================================================================================================
.include sources.inc
.include converter.inc

* ---- ripple and frame spacing --------------------------------------------------------------------
* The first frame runs with a quiet VDRV, the next four with a 50 mV peak-to-peak 5 MHz square. One
* idle cycle after each frame (RUN low at its last edge) moves the ripple's phase against the
* conversion clock by 62.5 ns a frame: 0, 62.5, 125 and 187.5 ns of its 200 ns period.
.param tgap={tframe+tclk} ripple=0.05 rph={t0+tgap}
.param run_td={t0+tframe-tclk/2} run_w={tclk/2} run_per={tgap}

* ---- input ---------------------------------------------------------------------------------------
* +2.4 LSB
VINP INP_SRC 0 {vcm+2.8m}
VINN INN_SRC 0 {vcm-2.8m}

* ---- analysis ------------------------------------------------------------------------------------
.save v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(vdrv)
.tran 0.5n {t0+5*tgap} 0 2n
.meas tran vdrv_pp PP v(vdrv) from={rph+10n} to={rph+4*tgap}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata ripple_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* quit: batch mode would otherwise run the netlist's .tran a second time
quit
.endc
