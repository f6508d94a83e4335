* ==== dc.sp =======================================================================================
* six DC inputs across full scale, one frame each
* ==================================================================================================
.include sources.inc
.include converter.inc

* ---- solver --------------------------------------------------------------------------------------
* reltol 3e-5: at ss_1v62_m40C, reltol 1e-4 put five of the six codes one off against 1e-5 on the
* nominal draw and three on the second draw; at 3e-5 all 54 codes of three corners and three draws
* agreed with 1e-5, at 1.4 times the CPU time of 1e-4 and 0.7 times that of 1e-5
.option reltol=3e-5

* ---- inputs --------------------------------------------------------------------------------------
* Frame k's input is set in the last cycle of frame k-1, after that frame's VALID, so each input is
* still held when its own VALID comes. The order mixes large and small steps.
.param tset={t0-tclk}
.param v0={0.18*1.2} v1={-0.54*1.2} v2={0.90*1.2} v3={-0.18*1.2} v4={0.54*1.2} v5={-0.90*1.2}
VINP INP_SRC 0 PWL(0 {vcm+v0/2} {tset+tframe} {vcm+v0/2} {tset+tframe+1n} {vcm+v1/2}
+ {tset+2*tframe} {vcm+v1/2} {tset+2*tframe+1n} {vcm+v2/2} {tset+3*tframe} {vcm+v2/2} {tset+3*tframe+1n} {vcm+v3/2}
+ {tset+4*tframe} {vcm+v3/2} {tset+4*tframe+1n} {vcm+v4/2} {tset+5*tframe} {vcm+v4/2} {tset+5*tframe+1n} {vcm+v5/2})
VINN INN_SRC 0 PWL(0 {vcm-v0/2} {tset+tframe} {vcm-v0/2} {tset+tframe+1n} {vcm-v1/2}
+ {tset+2*tframe} {vcm-v1/2} {tset+2*tframe+1n} {vcm-v2/2} {tset+3*tframe} {vcm-v2/2} {tset+3*tframe+1n} {vcm-v3/2}
+ {tset+4*tframe} {vcm-v3/2} {tset+4*tframe+1n} {vcm-v4/2} {tset+5*tframe} {vcm-v4/2} {tset+5*tframe+1n} {vcm-v5/2})
* differential input at the sources, a probe for the post script
BVIN VIN_DIFF 0 V={v(INP_SRC)-v(INN_SRC)}

* ---- analysis ------------------------------------------------------------------------------------
.save v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(vin_diff) v(smp) v(cmpclk) v(en8) v(en0) v(b8) v(xcore.topp) v(xcore.topn)
.tran 0.5n {t0+6*tframe+tclk} 0 2n

* ---- logic output buffers as the analog sees them ------------------------------------------------
* high level (V) and 10-90 % edges (s)
.meas tran smp_high_v MAX v(smp) from={t0} to={t0+3*tclk}
.meas tran smp_rise TRIG v(smp) VAL={0.1*vddl} RISE=1 TARG v(smp) VAL={0.9*vddl} RISE=1
.meas tran smp_fall TRIG v(smp) VAL={0.9*vddl} FALL=1 TARG v(smp) VAL={0.1*vddl} FALL=1
.meas tran cmpclk_high_v MAX v(cmpclk) from={t0+4*tclk} to={t0+14*tclk}
.meas tran cmpclk_rise TRIG v(cmpclk) VAL={0.1*vddl} RISE=1 TARG v(cmpclk) VAL={0.9*vddl} RISE=1
.meas tran cmpclk_fall TRIG v(cmpclk) VAL={0.9*vddl} FALL=1 TARG v(cmpclk) VAL={0.1*vddl} FALL=1
.meas tran en8_high_v MAX v(en8) from={t0+5*tclk} to={t0+13*tclk}
.meas tran en8_rise TRIG v(en8) VAL={0.1*vddl} RISE=1 TARG v(en8) VAL={0.9*vddl} RISE=1
.meas tran en0_rise TRIG v(en0) VAL={0.1*vddl} RISE=1 TARG v(en0) VAL={0.9*vddl} RISE=1
.meas tran en0_fall TRIG v(en0) VAL={0.9*vddl} FALL=1 TARG v(en0) VAL={0.1*vddl} FALL=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_diff) v(xcore.topp) v(xcore.topn)
wrdata dc_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vin_diff) v(xcore.topp) v(xcore.topn)
* quit: batch mode would otherwise run the netlist's .tran a second time
quit
.endc
