* ==== hold.sp =====================================================================================
* one held input converted with its source held, then stepped
* ==================================================================================================
.include sources.inc
.include converter.inc

* ---- solver --------------------------------------------------------------------------------------
* reltol 3e-5: at ss_1v62_m40C, reltol 1e-4 put the held and stepped codes one off against 1e-5 and
* the code move at 1 LSB for 0; at 3e-5 every code of ss and ff agreed with 1e-5 (compared with the
* logic at 0.3 ns and the step 4 ns after the edge)
.option reltol=3e-5

* ---- logic ---------------------------------------------------------------------------------------
* The logic takes its whole budget at the corner (tlogic) before its output bridge and buffer, so
* that SMP at the core falls at least tlogic after CLK's falling edge.
.param logic_delay={tlogic}

* ---- input ---------------------------------------------------------------------------------------
* Frames 0 and 2 convert -90 % and +90 % of full scale with the source held. Frames 1 and 3 sample the
* same inputs, then the source steps across full scale tstep after CLK's falling edge (its crossing
* of VDDL/2, 0.1 ns into the fall) and stays there through the conversion. tstep is the input's
* release that the datasheet gives the column controller: at ss_1v62_m40C no code moves from 6 ns on,
* and 8 ns leaves 2 ns for the sampler's opening to slow down.
.param vstep={0.90*1.2/2} tstep=8n
.param tup={t0+tframe+3.5*tclk+0.1n+tstep} tdown={t0+3*tframe+3.5*tclk+0.1n+tstep}
VINP INP_SRC 0 PWL(0 {vcm-vstep} {tup} {vcm-vstep} {tup+1n} {vcm+vstep} {tdown} {vcm+vstep} {tdown+1n} {vcm-vstep})
VINN INN_SRC 0 PWL(0 {vcm+vstep} {tup} {vcm+vstep} {tup+1n} {vcm-vstep} {tdown} {vcm-vstep} {tdown+1n} {vcm+vstep})

* ---- analysis ------------------------------------------------------------------------------------
.save v(clk) v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3)
+ v(dout2) v(dout1) v(dout0) v(smp) v(inp_src) v(xcore.topp) v(xcore.topn) v(xcore.xsmp.gnp) v(xcore.xsmp.gnn)
+ v(xcore.xsmp.gp)
.tran 0.5n {t0+4*tframe+tclk} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run

* clock, sampling gates and source at the simulator's own points, to time the step
wrdata hold_gates.txt v(clk) v(smp) v(inp_src) v(xcore.xsmp.gnp) v(xcore.xsmp.gnn) v(xcore.xsmp.gp)

* codes on a regular grid
linearize v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
wrdata hold_wave.txt v(valid) v(tag1) v(tag0) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xcore.topp) v(xcore.topn)
* batch mode would run the netlist's .tran again after this block
quit
.endc
