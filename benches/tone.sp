* ==== tone.sp =====================================================================================
* whole converter on a coherent -1 dBFS tone
* ==================================================================================================
.include sources.inc
.include converter.inc

* ---- solver --------------------------------------------------------------------------------------
* A tenfold tighter relative tolerance than sources.inc: at reltol 1e-4 the comparator decided
* against the top plates' residue for residues up to 0.65 mV at ss_1v62_m40C, 24 of 640 decisions of
* a 64-frame record. trtol 1 removed that with the plain sampling gate but not with the bootstrapped
* one (5 of 16 codes differed); reltol 1e-5 gave the same 16 codes with trtol 1 or 7.
.option reltol=1e-5

* ---- tone ----------------------------------------------------------------------------------------
* cycles periods in samples frames, -1 dBFS of the 2.4 V peak-to-peak differential full scale
.param samples=64 cycles=31
.param ftone={cycles/(samples*tframe)}
.param amp={0.6*pwr(10, -1/20)}
VINP INP_SRC 0 SIN({vcm} {amp} {ftone} 0 0 0)
VINN INN_SRC 0 SIN({vcm} {-amp} {ftone} 0 0 0)

* ---- analysis ------------------------------------------------------------------------------------
* to the last frame's VALID; the model reads the sources at each fall of SMP
.save v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) v(smp) v(cmpclk) v(inp_src) v(inn_src) v(xcore.topp) v(xcore.topn)
.tran 0.5n {t0+(samples-1)*tframe+15*tclk} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
run
* SMP at the simulator's own time points, so that each sampling instant is read to a few ps
wrdata tone_smp.txt v(smp)
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(cmpclk) v(inp_src) v(inn_src) v(xcore.topp) v(xcore.topn)
wrdata tone_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(cmpclk) v(inp_src) v(inn_src) v(xcore.topp) v(xcore.topn)
* quit: batch mode would otherwise run the netlist's .tran a second time
quit
.endc
