* ==== sample_tone.sp ==============================================================================
* held differential of a tone near fs/2, sampler into the array
* ==================================================================================================
.param avdd={vdd}
.param vddl={vdd}
.param tclk=62.5n tframe={16*tclk} ttrack={3.5*tclk}
.param samples=64 cycles=31
.param ftone={cycles/(samples*tframe)}
* -1 dBFS of the 2.4 V peak-to-peak differential full scale, half on each side
.param amp={0.6*pwr(10, -1/20)}

* Tighter than the converter benches: a -70 dBc row needs the held voltage to about 10 uV.
.option reltol=1e-5 abstol=1e-13 vntol=1e-7

* ---- supplies and SMP ----------------------------------------------------------------------------
* SMP tracks for ttrack and falls every tframe (the converter's timing). It starts low, as after a
* reset, so that the bootstrap capacitors hold their charge before the first frame.
VAV   avdd 0 {avdd}
VDL   vddl 0 {vddl}
VSMPI smpi 0 PULSE(0 {vddl} {tframe-ttrack} 0.2n 0.2n {ttrack-0.2n} {tframe})
XBS   smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2

* ---- tone ----------------------------------------------------------------------------------------
* each side through 200 ohm, as the converter's inputs
VINP inp_src 0 SIN({vcm} {amp} {ftone} 0 0 0)
VINN inn_src 0 SIN({vcm} {-amp} {ftone} 0 0 0)
RINP inp_src vinp 200
RINN inn_src vinn 200

* ---- sampler into the array ----------------------------------------------------------------------
* VREF and the bottom plates' VCM through the bench's 50 ohm
VREFS vrefs 0 {vref}
RREF  vrefs vref 50
VCMS vcms 0 {vcm}
RCM  vcms vcm 50
XS vinp vinn topp topn smp avdd vref 0 sadc_sample
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
* The post script reads the held differential 10 ns after each falling edge of SMP.
.save v(smp) v(topp) v(topn)
.tran 1n {samples*tframe + 20n} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata sample_tone_wave.txt v(smp) v(topp) v(topn)
* batch mode would run the netlist's .tran again after this block
quit
.endc
