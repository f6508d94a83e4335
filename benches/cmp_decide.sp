* ==== cmp_decide.sp ===============================================================================
* comparator decisions, delay, charge and kickback
* ==================================================================================================

.param vdd=1.8 vcm=0.6
.param cvdd={vdd} vddl={vdd}
.param lsb=2.34375m
.param per=62.5n t0=40n

* ---- sources -------------------------------------------------------------------------------------
VCVDD cvdd 0 {cvdd}
VVDDL vddl 0 {vddl}

* common mode through 50 ohm
VVCM vcm_s 0 {vcm}
RVCM vcm_s vcmb 50

* ---- top plates ----------------------------------------------------------------------------------
* Each input is a top plate, sampled to VCM by a kit NMOS (4/0.15, about 0.3 kohm) that opens at
* 20 ns; then it floats, as in a conversion, and keeps the kickback charge.
VSMP smp_g 0 pulse({vddl} 0 19.9n 0.2n 0.2n 1u 2u)
RSMP smp_g smp_s 50
XBS smp_s 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
XSWP vcmb smp inp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSWN vcmb smp inn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Bottom plates step by +-Vin/2 through 200 ohm, a driver's switch, 27.5 ns before each strobe.
* Strobe 0 (-100 mV) sets OUTP low; strobes 1..6 take +1 LSB, -1 LSB, +0.1 LSB, -0.1 LSB, +100 mV
* and -100 mV, so OUTP toggles on every right decision. Strobe 0's step falls inside the sampling
* at 12.5 ns and is moved to 22 ns.
VBPP bpp_s 0 pwl(0 {vcm}
+ 22n {vcm} 22.2n {vcm-0.05}
+ {t0+0*per+35n} {vcm-0.05}    {t0+0*per+35.2n} {vcm+lsb/2}
+ {t0+1*per+35n} {vcm+lsb/2}   {t0+1*per+35.2n} {vcm-lsb/2}
+ {t0+2*per+35n} {vcm-lsb/2}   {t0+2*per+35.2n} {vcm+lsb/20}
+ {t0+3*per+35n} {vcm+lsb/20}  {t0+3*per+35.2n} {vcm-lsb/20}
+ {t0+4*per+35n} {vcm-lsb/20}  {t0+4*per+35.2n} {vcm+0.05}
+ {t0+5*per+35n} {vcm+0.05}    {t0+5*per+35.2n} {vcm-0.05})
VBPN bpn_s 0 pwl(0 {vcm}
+ 22n {vcm} 22.2n {vcm+0.05}
+ {t0+0*per+35n} {vcm+0.05}    {t0+0*per+35.2n} {vcm-lsb/2}
+ {t0+1*per+35n} {vcm-lsb/2}   {t0+1*per+35.2n} {vcm+lsb/2}
+ {t0+2*per+35n} {vcm+lsb/2}   {t0+2*per+35.2n} {vcm-lsb/20}
+ {t0+3*per+35n} {vcm-lsb/20}  {t0+3*per+35.2n} {vcm+lsb/20}
+ {t0+4*per+35n} {vcm+lsb/20}  {t0+4*per+35.2n} {vcm-0.05}
+ {t0+5*per+35n} {vcm-0.05}    {t0+5*per+35.2n} {vcm+0.05})
RBPP bpp_s bpp 200
RBPN bpn_s bpn 200
* the array's 4.8 pF a side
CDP bpp inp 4.8p
CDN bpn inn 4.8p
* top-plate wire to the comparator, estimated
CWP inp 0 5f
CWN inn 0 5f

* ---- clock ---------------------------------------------------------------------------------------
* 16 MHz strobes rising at t0 + k*per, through a kit buf_2 on VDDL as from the logic
VCLK clk_g 0 pwl(0 0
+ 40n 0 40.2n {vddl} 71.25n {vddl} 71.45n 0
+ 102.5n 0 102.7n {vddl} 133.75n {vddl} 133.95n 0
+ 165n 0 165.2n {vddl} 196.25n {vddl} 196.45n 0
+ 227.5n 0 227.7n {vddl} 258.75n {vddl} 258.95n 0
+ 290n 0 290.2n {vddl} 321.25n {vddl} 321.45n 0
+ 352.5n 0 352.7n {vddl} 383.75n {vddl} 383.95n 0
+ 415n 0 415.2n {vddl} 446.25n {vddl} 446.45n 0
+ 477.5n 0 477.7n {vddl} 508.75n {vddl} 508.95n 0)
RCLK clk_g clk_s 50
XBC clk_s 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

* ---- comparator and load -------------------------------------------------------------------------
XCMP inp inn clk outp outn cvdd 0 sadc_comp

* the logic's input buffer on VDDL and wire, estimated
XBL outp 0 0 vddl vddl outp_l sky130_fd_sc_hd__buf_1
CLP outp 0 5f
CLN outn 0 5f
CLL outp_l 0 2f

* ---- analysis ------------------------------------------------------------------------------------
* Gear and a tighter charge tolerance: with trap (tt) or the default chgtol (ss_1v62_m40C) ngspice
* stopped at a CLK breakpoint with "timestep too small" on the clock source, with nothing moving.
.option method=gear chgtol=1e-16
.tran 20p 478n

.control
set num_threads=1
.endc

* ---- measures ------------------------------------------------------------------------------------
* differential top plate before each strobe, 28 ns into it, and 3 ns into the next reset
.meas tran vin_1 FIND par('v(inp)-v(inn)') AT={t0+1*per-0.3n}
.meas tran vin_2 FIND par('v(inp)-v(inn)') AT={t0+2*per-0.3n}
.meas tran vin_3 FIND par('v(inp)-v(inn)') AT={t0+3*per-0.3n}
.meas tran vin_4 FIND par('v(inp)-v(inn)') AT={t0+4*per-0.3n}
.meas tran vin_5 FIND par('v(inp)-v(inn)') AT={t0+5*per-0.3n}
.meas tran vin_6 FIND par('v(inp)-v(inn)') AT={t0+6*per-0.3n}
.meas tran vset_1 FIND par('v(inp)-v(inn)') AT={t0+1*per+28n}
.meas tran vset_2 FIND par('v(inp)-v(inn)') AT={t0+2*per+28n}
.meas tran vset_3 FIND par('v(inp)-v(inn)') AT={t0+3*per+28n}
.meas tran vset_4 FIND par('v(inp)-v(inn)') AT={t0+4*per+28n}
.meas tran vset_5 FIND par('v(inp)-v(inn)') AT={t0+5*per+28n}
.meas tran vset_6 FIND par('v(inp)-v(inn)') AT={t0+6*per+28n}
.meas tran vres_1 FIND par('v(inp)-v(inn)') AT={t0+1*per+34.5n}
.meas tran vres_2 FIND par('v(inp)-v(inn)') AT={t0+2*per+34.5n}
.meas tran vres_3 FIND par('v(inp)-v(inn)') AT={t0+3*per+34.5n}
.meas tran vres_4 FIND par('v(inp)-v(inn)') AT={t0+4*per+34.5n}
.meas tran vres_5 FIND par('v(inp)-v(inn)') AT={t0+5*per+34.5n}
.meas tran vres_6 FIND par('v(inp)-v(inn)') AT={t0+6*per+34.5n}
* OUTP at the logic's capture, 0.5 ns before CLK falls
.meas tran vo_1 FIND v(outp) AT={t0+1*per+30.75n}
.meas tran vo_2 FIND v(outp) AT={t0+2*per+30.75n}
.meas tran vo_3 FIND v(outp) AT={t0+3*per+30.75n}
.meas tran vo_4 FIND v(outp) AT={t0+4*per+30.75n}
.meas tran vo_5 FIND v(outp) AT={t0+5*per+30.75n}
.meas tran vo_6 FIND v(outp) AT={t0+6*per+30.75n}
* decision time: CLK at the comparator through CVDD/2 to OUTP through CVDD/2
.meas tran td_1 TRIG v(clk) VAL={vddl/2} TD={t0+1*per-2n} RISE=1 TARG v(outp) VAL={cvdd/2} TD={t0+1*per-2n} CROSS=1
.meas tran td_2 TRIG v(clk) VAL={vddl/2} TD={t0+2*per-2n} RISE=1 TARG v(outp) VAL={cvdd/2} TD={t0+2*per-2n} CROSS=1
.meas tran td_3 TRIG v(clk) VAL={vddl/2} TD={t0+3*per-2n} RISE=1 TARG v(outp) VAL={cvdd/2} TD={t0+3*per-2n} CROSS=1
.meas tran td_4 TRIG v(clk) VAL={vddl/2} TD={t0+4*per-2n} RISE=1 TARG v(outp) VAL={cvdd/2} TD={t0+4*per-2n} CROSS=1
.meas tran td_5 TRIG v(clk) VAL={vddl/2} TD={t0+5*per-2n} RISE=1 TARG v(outp) VAL={cvdd/2} TD={t0+5*per-2n} CROSS=1
.meas tran td_6 TRIG v(clk) VAL={vddl/2} TD={t0+6*per-2n} RISE=1 TARG v(outp) VAL={cvdd/2} TD={t0+6*per-2n} CROSS=1
* CVDD charge over strobes 1..6, and the current left late in strobes 5 and 6
.meas tran qcvdd INTEG i(vcvdd) FROM={t0+1*per-1n} TO={t0+7*per-1n}
.meas tran ilate5 AVG i(vcvdd) FROM={t0+5*per+21n} TO={t0+5*per+31n}
.meas tran ilate6 AVG i(vcvdd) FROM={t0+6*per+21n} TO={t0+6*per+31n}

* ---- figures -------------------------------------------------------------------------------------
.meas tran vin_1_mv param='vin_1*1e3'
.meas tran vin_2_mv param='vin_2*1e3'
.meas tran vin_3_mv param='vin_3*1e3'
.meas tran vin_4_mv param='vin_4*1e3'
.meas tran vin_5_mv param='vin_5*1e3'
.meas tran vin_6_mv param='vin_6*1e3'
.meas tran dec_1 param='vo_1 > cvdd/2 ? 1 : 0'
.meas tran dec_2 param='vo_2 > cvdd/2 ? 1 : 0'
.meas tran dec_3 param='vo_3 > cvdd/2 ? 1 : 0'
.meas tran dec_4 param='vo_4 > cvdd/2 ? 1 : 0'
.meas tran dec_5 param='vo_5 > cvdd/2 ? 1 : 0'
.meas tran dec_6 param='vo_6 > cvdd/2 ? 1 : 0'
.meas tran tdec_1_ns param='td_1*1e9'
.meas tran tdec_2_ns param='td_2*1e9'
.meas tran tdec_3_ns param='td_3*1e9'
.meas tran tdec_4_ns param='td_4*1e9'
.meas tran tdec_5_ns param='td_5*1e9'
.meas tran tdec_6_ns param='td_6*1e9'
* kickback: change of the differential top plate, LSB = 2.34 mV
.meas tran kick_1_lsb param='(vset_1-vin_1)/lsb'
.meas tran kick_2_lsb param='(vset_2-vin_2)/lsb'
.meas tran kick_3_lsb param='(vset_3-vin_3)/lsb'
.meas tran kick_4_lsb param='(vset_4-vin_4)/lsb'
.meas tran kick_5_lsb param='(vset_5-vin_5)/lsb'
.meas tran kick_6_lsb param='(vset_6-vin_6)/lsb'
* residue left on the floating top plates for the next comparison
.meas tran res_1_lsb param='(vres_1-vin_1)/lsb'
.meas tran res_2_lsb param='(vres_2-vin_2)/lsb'
.meas tran res_3_lsb param='(vres_3-vin_3)/lsb'
.meas tran res_4_lsb param='(vres_4-vin_4)/lsb'
.meas tran res_5_lsb param='(vres_5-vin_5)/lsb'
.meas tran res_6_lsb param='(vres_6-vin_6)/lsb'
* summaries
* kick_far_pct is the +-100 mV kickback as a share of the input: the pair's gate capacitance grows
* when the tail turns on, so a large input is scaled down by about 2 % during the strobe.
.meas tran kick_near_max_lsb param='max(max(abs(kick_1_lsb),abs(kick_2_lsb)),max(abs(kick_3_lsb),abs(kick_4_lsb)))'
.meas tran kick_far_pct param='max(abs(kick_5_lsb*lsb/vin_5),abs(kick_6_lsb*lsb/vin_6))*100'
.meas tran res_max_lsb param='max(max(max(abs(res_1_lsb),abs(res_2_lsb)),max(abs(res_3_lsb),abs(res_4_lsb))),max(abs(res_5_lsb),abs(res_6_lsb)))'
.meas tran tdec_lsb_max_ns param='max(tdec_1_ns,tdec_2_ns)'
.meas tran tdec_tenth_max_ns param='max(tdec_3_ns,tdec_4_ns)'
* wrong decisions of strobes 1..6 (OUTP high on the odd ones)
.meas tran dec_errors param='(1-dec_1)+dec_2+(1-dec_3)+dec_4+(1-dec_5)+dec_6'
* CVDD charge per decision, the tail current left after a decision, and power at 1 MS/s
.meas tran q_dec_pc param='-qcvdd/6*1e12'
.meas tran i_late_ua param='-(ilate5+ilate6)/2*1e6'
.meas tran p_1msps_uw param='q_dec_pc*1e-12*cvdd*1e7*1e6'

.end
