* testmode: test frames at three inputs near mid-scale (rows test_step, test_step_mismatch).
* Each test frame samples once, then converts D0 (Ccal plates at VCM), D+ (Ccal P plate to VREF, N plate
* to VSS) and D- (the reverse). The post script (benches/post.py testmode) prints D0, D+, D- and
* step_lsb = (D+ - D-)/2 for each frame; each step_lsb is judged.
.include sources.inc
.include converter.inc
.param test_mode=1 ttest={3*tframe} tset={t0-tclk}

* inputs: +3.4, -10.7 and +21.3 LSB (8 mV, -25 mV, +50 mV differential); frame k's input is set in the
* last cycle of frame k-1, after its D- is out
.param v0=8m v1=-25m v2=50m
VINP INP_SRC 0 PWL(0 {vcm+v0/2} {tset+ttest} {vcm+v0/2} {tset+ttest+1n} {vcm+v1/2}
+ {tset+2*ttest} {vcm+v1/2} {tset+2*ttest+1n} {vcm+v2/2})
VINN INN_SRC 0 PWL(0 {vcm-v0/2} {tset+ttest} {vcm-v0/2} {tset+ttest+1n} {vcm-v1/2}
+ {tset+2*ttest} {vcm-v1/2} {tset+2*ttest+1n} {vcm-v2/2})

.save v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
.tran 0.5n {t0+3*ttest} 0 2n

.control
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
wrdata testmode_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
* batch mode would run the netlist's .tran again after this block
quit
.endc
