* ==== logic_demo.sp ===============================================================================
* the logic through its I/O cells, one normal and one test frame
* ==================================================================================================

* needs build/logic/sadc_logic_cosim.so (make logic)
.include logic_io.inc

* ---- stimulus ------------------------------------------------------------------------------------
* Rising edge k is at k*62.5 ns + 0.1 ns. After reset and the two synchroniser edges, frame 1
* starts at edge 5 (normal, code 613); TEST is high at edge 21, so frame 2 (edges 21-68) is a test
* frame (D0 = 300, D+ = 332, D- = 268).
.param tclk=62.5n
.param vddl={vdd}
.param code_f1=613 code_d0=300 code_dp=332 code_dm=268

Vddl vddl 0 {vddl}
Vclk clk 0 PULSE(0 {vddl} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
* Controls with 1 ns edges, away from the clock edges. TEST and RUN fall during frame 2, which
* must still finish; after it the logic idles (no sample, no cmp_clk).
Vrst rst_n 0 PWL(0 0 150n 0 151n {vddl})
Vrun run 0 PWL(0 0 100n 0 101n {vddl} 2000n {vddl} 2001n 0)
Vtest test 0 PWL(0 0 1000n 0 1001n {vddl} 1500n {vddl} 1501n 0)
* CMP stands in for the comparator in this bench only: decisions d9..d0 of each slot at edges
* e0+4 .. e0+13 (e0 = 5, 21, 37, 53), switching 3 ns after each strobe rises and then held.
Vcmp cmp 0 PWL(0.00n 0 565.60n 0 565.80n {vddl} 628.10n {vddl} 628.30n 0 753.10n 0 753.30n {vddl}
+ 878.10n {vddl} 878.30n 0 1003.10n 0 1003.30n {vddl} 1065.60n {vddl} 1065.80n 0 1128.10n 0 1128.30n
+ {vddl} 1565.60n {vddl} 1565.80n 0 1628.10n 0 1628.30n {vddl} 1690.60n {vddl} 1690.80n 0 1815.60n 0
+ 1815.80n {vddl} 1878.10n {vddl} 1878.30n 0 1940.60n 0 1940.80n {vddl} 2065.60n {vddl} 2065.80n 0
+ 2628.10n 0 2628.30n {vddl} 2690.60n {vddl} 2690.80n 0 2753.10n 0 2753.30n {vddl} 2815.60n {vddl}
+ 2815.80n 0 2940.60n 0 2940.80n {vddl} 3065.60n {vddl} 3065.80n 0 3628.10n 0 3628.30n {vddl}
+ 3690.60n {vddl} 3690.80n 0 3940.60n 0 3940.80n {vddl} 4065.60n {vddl} 4065.80n 0)

* ---- logic ---------------------------------------------------------------------------------------
XL clk rst_n run test cmp smp cmpclk en8 en7 en6 en5 en4 en3 en2 en1 en0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 cal_en cal_pos cal_neg
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid tag1 tag0 vddl 0
+ sadc_logic_io vlogic={vddl}

* ---- loads ---------------------------------------------------------------------------------------
* driver input gates and wire on the buf_2 outputs, estimated
* CMPCLK: the comparator's clock buffer and 100 um of wire
Ccmpclk cmpclk 0 20f
* SMP: the sampling drivers' input
Csmp smp 0 20f
* EN/B and CAL_*: one plate-driver input each and wire
Cen8 en8 0 10f
Cen7 en7 0 10f
Cen6 en6 0 10f
Cen5 en5 0 10f
Cen4 en4 0 10f
Cen3 en3 0 10f
Cen2 en2 0 10f
Cen1 en1 0 10f
Cen0 en0 0 10f
Cb8 b8 0 10f
Cb7 b7 0 10f
Cb6 b6 0 10f
Cb5 b5 0 10f
Cb4 b4 0 10f
Cb3 b3 0 10f
Cb2 b2 0 10f
Cb1 b1 0 10f
Cb0 b0 0 10f
Ccalen cal_en 0 10f
Ccalpos cal_pos 0 10f
Ccalneg cal_neg 0 10f

* ---- measures ------------------------------------------------------------------------------------
* DOUT and TAG read back as numbers
Bcode code 0 V = 512*u(v(dout9)-{vddl/2}) + 256*u(v(dout8)-{vddl/2}) + 128*u(v(dout7)-{vddl/2})
+ + 64*u(v(dout6)-{vddl/2}) + 32*u(v(dout5)-{vddl/2}) + 16*u(v(dout4)-{vddl/2})
+ + 8*u(v(dout3)-{vddl/2}) + 4*u(v(dout2)-{vddl/2}) + 2*u(v(dout1)-{vddl/2}) + u(v(dout0)-{vddl/2})
Btag tagv 0 V = 2*u(v(tag1)-{vddl/2}) + u(v(tag0)-{vddl/2})

* codes at each VALID fall (start of cycle 15), where DOUT and TAG are steady
.meas tran code_1 FIND v(code) WHEN v(valid)={vddl/2} FALL=1
.meas tran code_2 FIND v(code) WHEN v(valid)={vddl/2} FALL=2
.meas tran code_3 FIND v(code) WHEN v(valid)={vddl/2} FALL=3
.meas tran code_4 FIND v(code) WHEN v(valid)={vddl/2} FALL=4
.meas tran tag_1 FIND v(tagv) WHEN v(valid)={vddl/2} FALL=1
.meas tran tag_2 FIND v(tagv) WHEN v(valid)={vddl/2} FALL=2
.meas tran tag_3 FIND v(tagv) WHEN v(valid)={vddl/2} FALL=3
.meas tran tag_4 FIND v(tagv) WHEN v(valid)={vddl/2} FALL=4
.meas tran code_err_1 param='code_1-code_f1'
.meas tran code_err_2 param='code_2-code_d0'
.meas tran code_err_3 param='code_3-code_dp'
.meas tran code_err_4 param='code_4-code_dm'
.meas tran code_errors param='abs(code_err_1)+abs(code_err_2)+abs(code_err_3)+abs(code_err_4)'
* tags 00 (normal), then 01, 10, 11 (D0, D+, D-)
.meas tran tag_errors param='abs(tag_1)+abs(tag_2-1)+abs(tag_3-2)+abs(tag_4-3)'
* frame 1: sample high time and gap to the first strobe
.meas tran t_smp_high TRIG v(smp) VAL={vddl/2} RISE=1 TARG v(smp) VAL={vddl/2} FALL=1
.meas tran t_smp_gap TRIG v(smp) VAL={vddl/2} FALL=1 TARG v(cmpclk) VAL={vddl/2} RISE=1
.meas tran smp_high_ns param='t_smp_high*1e9'
.meas tran smp_to_strobe_ns param='t_smp_gap*1e9'
* frame 2: the second sample (slot 0 only), cal_en and the +/- windows
.meas tran t_smp2_high TRIG v(smp) VAL={vddl/2} RISE=2 TARG v(smp) VAL={vddl/2} FALL=2
.meas tran t_calen TRIG v(cal_en) VAL={vddl/2} RISE=1 TARG v(cal_en) VAL={vddl/2} FALL=1
.meas tran t_calpos TRIG v(cal_pos) VAL={vddl/2} RISE=1 TARG v(cal_pos) VAL={vddl/2} FALL=1
.meas tran t_calneg TRIG v(cal_neg) VAL={vddl/2} RISE=1 TARG v(cal_neg) VAL={vddl/2} FALL=1
.meas tran smp2_high_ns param='t_smp2_high*1e9'
.meas tran cal_en_high_ns param='t_calen*1e9'
.meas tran cal_pos_high_ns param='t_calpos*1e9'
.meas tran cal_neg_high_ns param='t_calneg*1e9'
* gap from cal_pos's fall to cal_neg's rise, positive when they never overlap
.meas tran t_calgap TRIG v(cal_pos) VAL={vddl/2} FALL=1 TARG v(cal_neg) VAL={vddl/2} RISE=1
.meas tran cal_gap_ns param='t_calgap*1e9'

.control
set num_threads=1
save v(vddl) v(smp) v(cmpclk) v(valid) v(code) v(tagv) v(cal_en) v(cal_pos) v(cal_neg)
* max step 5 ns: the events and source edges place the fine steps; 1 ns gives the same figures
tran 0.05n 4800n 0 5n
let vh = v(vddl)[0]
let vhalf = vh/2
* strobes and samples in frame 1 (edges 5-20), frame 2 (edges 21-68) and idle
let hi = v(cmpclk) gt vhalf
let np = length(hi)
let up = (hi[1,np-1] - hi[0,np-2]) gt 0.5
let tt = time[1,np-1]
let in1 = (tt gt 312e-9) and (tt lt 1312e-9)
let in2 = (tt gt 1312e-9) and (tt lt 4312e-9)
let in3 = tt gt 4312e-9
let cmpclk_pulses = mean(up*in1)*length(up)
let cmpclk_pulses_test = mean(up*in2)*length(up)
let idle_cmpclk_pulses = mean(up*in3)*length(up)
let shi = v(smp) gt vhalf
let sup = (shi[1,np-1] - shi[0,np-2]) gt 0.5
let samples_total = mean(sup)*length(sup)
print cmpclk_pulses cmpclk_pulses_test idle_cmpclk_pulses samples_total
* CMPCLK's buf_2 into 20 fF: high level and 10-90 % edges of the first strobe
meas tran t_s1 when v(cmpclk)=$&vhalf rise=1
let t_hi = t_s1 + 25e-9
meas tran cmpclk_vhigh find v(cmpclk) at=$&t_hi
let v10 = 0.1*cmpclk_vhigh
let v90 = 0.9*cmpclk_vhigh
meas tran t_r trig v(cmpclk) val=$&v10 rise=1 targ v(cmpclk) val=$&v90 rise=1
meas tran t_f trig v(cmpclk) val=$&v90 fall=1 targ v(cmpclk) val=$&v10 fall=1
let cmpclk_rise_ns = t_r*1e9
let cmpclk_fall_ns = t_f*1e9
let cmpclk_high_v = cmpclk_vhigh
let vddl_v = vh
print cmpclk_high_v vddl_v cmpclk_rise_ns cmpclk_fall_ns
* CPU seconds of the transient
rusage trantime
quit
.endc
.end
