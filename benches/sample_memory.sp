* ==== sample_memory.sp ============================================================================
* the held differential of one input after a far and after a near frame, sampler into the array
* ==================================================================================================
.param avdd={vdd}
.param vddl={vdd}
.param tclk=62.5n tframe={16*tclk} ttrack={3.5*tclk}
.param vlow=0.06 vhigh=1.14
* The input moves this long after a sampling edge, after the held plates are read (10 ns), so that
* its step does not reach the reading through the open switches.
.param tstep=20n tread=10n
.csparam tframe={tframe}
.csparam tread={tread}

* The memory row needs the held differential to about 10 uV, as sample_tone.
.option reltol=1e-5 abstol=1e-13 vntol=1e-7

* ---- supplies and SMP ----------------------------------------------------------------------------
* SMP starts low, as after a reset, and samples at every multiple of tframe.
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VSMPI smpi 0 PULSE(0 {vddl} {tframe-ttrack} 0.2n 0.2n {ttrack-0.2n} {tframe})
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2

* ---- inputs --------------------------------------------------------------------------------------
* Edges 1 to 5 sample +F, -F, -F, +F, +F (F: each side at the end of its range): edge 2 takes -F after
* a far frame and edge 3 after a near one, edges 4 and 5 the same for +F. Edge 1 warms the bootstrap
* capacitors up from the reset state.
VINP inp_src 0 PWL(0 {vhigh} {tframe+tstep} {vhigh} {tframe+tstep+1n} {vlow}
+ {3*tframe+tstep} {vlow} {3*tframe+tstep+1n} {vhigh})
VINN inn_src 0 PWL(0 {vlow} {tframe+tstep} {vlow} {tframe+tstep+1n} {vhigh}
+ {3*tframe+tstep} {vhigh} {3*tframe+tstep+1n} {vlow})
RINP inp_src vinp 200
RINN inn_src vinn 200

* ---- sampler into the array ----------------------------------------------------------------------
* VREF and the bottom plates' VCM through the bench's 50 ohm
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
VCMS  vcms 0 {vcm}
RCM   vcms vcm 50
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
.save v(smp) v(topp) v(topn)
.tran 0.1n {5*tframe+tstep} 0 0.5n

.control
set num_threads=1
run

* A run that stopped early prints nothing, so that the row fails.
let tend = time[length(time) - 1]
let tlast = 5*tframe + tread
if tend < tlast
  echo "sample_memory: the transient stopped at $&tend s"
  quit
end

* The held differential tread after each sampling edge, in mV; the memory is the larger of the two
* differences between a far and a near frame, in mV and in LSB of the 2.4 V differential full scale.
let held = v(topp) - v(topn)
let t2 = 2*tframe + tread
let t3 = 3*tframe + tread
let t4 = 4*tframe + tread
let t5 = 5*tframe + tread
meas tran h2 find held at=$&t2
meas tran h3 find held at=$&t3
meas tran h4 find held at=$&t4
meas tran h5 find held at=$&t5
let low_mv = 1000*(h2 - h3)
let high_mv = 1000*(h4 - h5)
let both = vector(2)
let both[0] = abs(low_mv)
let both[1] = abs(high_mv)
let memory_mv = vecmax(both)
let memory_lsb = memory_mv/(2400/1024)
print low_mv high_mv memory_mv memory_lsb
* batch mode would run the netlist's .tran again after this block
quit
.endc
