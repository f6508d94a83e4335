* ripple: a near mid-scale input converted five times; the first frame with a quiet driver supply, the
* next four with a 50 mV peak-to-peak, 5 MHz square ripple (1 ns edges) on VDRV (row driver_ripple).
* One idle cycle after each frame (RUN low at the frame's last edge) shifts the ripple by 62.5 ns against
* the conversion clock from frame to frame: phases 0, 62.5, 125 and 187.5 ns of its 200 ns period.
* The post script (benches/post.py ripple) prints the largest move of a rippled code from the quiet one.
.include sources.inc
.include converter.inc
.param tgap={tframe+tclk} ripple=0.05 rph={t0+tgap}
.param run_td={t0+tframe-tclk/2} run_w={tclk/2} run_per={tgap}

* input: +2.4 LSB (5.6 mV differential), near mid-scale
VINP INP_SRC 0 {vcm+2.8m}
VINN INN_SRC 0 {vcm-2.8m}

.save v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(vdrv)
.tran 0.5n {t0+5*tgap} 0 2n
.meas tran vdrv_pp PP v(vdrv) from={rph+10n} to={rph+4*tgap}

.control
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata ripple_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* batch mode would run the netlist's .tran again after this block
quit
.endc
