* cmp_decide: sadc_comp decisions, delay, CVDD charge and kickback with its real source and load (R1, R4)
*
* Source: each input is a top plate of the DAC: 4.8 pF to a bottom-plate node that a plate driver
* holds through about 200 ohm (bench source; the sadc_cdac array and sadc_plate_drv are not used here).
* The top plates are sampled to VCM (50 ohm bench source) by a kit NMOS switch that opens at 20 ns; after
* that they float, as in a conversion, so kickback charge stays on them. An input is set by stepping the
* bottom plates by +-Vin/2, 27.5 ns before its strobe, as the DAC does after the logic's capture.
* Load: OUTP drives a kit sky130_fd_sc_hd__buf_1 on VDDL plus 5 fF of wire (estimate until extraction);
* OUTN drives 5 fF (estimate). CLK comes from a kit sky130_fd_sc_hd__buf_2 on VDDL fed by a 0.2 ns edge.
*
* Strobes at 16 MHz (62.5 ns, high 31.25 ns), rising at tk = 40 ns + k*62.5 ns. Strobe 0 (-100 mV) sets
* OUTP low; strobes 1..6 take +1 LSB, -1 LSB, +0.1 LSB, -0.1 LSB, +100 mV, -100 mV, so OUTP toggles on
* every correct decision. Printed per strobe k = 1..6:
*   vin_k_mv   the differential top-plate voltage just before the strobe (mV)
*   dec_k      OUTP at 0.5 ns before CLK falls (the logic's capture), 1 or 0
*   tdec_k_ns  CLK (at the comparator pin) rising through CVDD/2 to OUTP crossing CVDD/2 (ns)
*   kick_k_lsb change of the differential top-plate voltage from before the strobe to 28 ns into it,
*              after the decision has settled (LSB = 2.34 mV)
*   res_k_lsb  the same change 3 ns into the following reset (before the next input step): what is left
*              on the floating top plates for the next comparison
* Summaries: tdec_lsb_max_ns (+-1 LSB), tdec_tenth_max_ns (+-0.1 LSB), kick_near_max_lsb (largest |kick| of
* the +-1 and +-0.1 LSB decisions, the ones that kickback can upset), kick_far_pct (the +-100 mV ones, as a
* percentage of the input: the pair's gate capacitance grows when the tail turns on, so a large
* differential is scaled down by about 2 % while the strobe lasts, with its sign kept), res_max_lsb.
* and q_dec_pc (CVDD charge per decision, pC, integral of the CVDD current over strobes 1..6 / 6),
* i_late_ua (CVDD current averaged over the last 10 ns of evaluation of strobes 5 and 6: the tail current
* left after a decision, R1), p_1msps_uw (q_dec * CVDD * 10 decisions per us).
.param vdd=1.8 vcm=0.6
.param lsb=2.34375m
.param per=62.5n t0=40n

VCVDD cvdd 0 {vdd}
VVDDL vddl 0 {vdd}

* common mode: bench source through 50 ohm
VVCM vcm_s 0 {vcm}
RVCM vcm_s vcmb 50

* sampling: a kit NMOS switch per top plate (4/0.15: about 0.3 kohm at Vgs 1.2 V), gate from a kit buf_2
VSMP smp_g 0 pulse({vdd} 0 19.9n 0.2n 0.2n 1u 2u)
RSMP smp_g smp_s 50
XBS smp_s 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
XSWP vcmb smp inp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSWN vcmb smp inn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bottom plates: +-Vin/2 around VCM through 200 ohm (the plate driver's switch path)
* input steps at tk - 27.5 ns: k=0 at 12.5 ns is inside the sampling, so strobe 0 is set at 22 ns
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
* the DAC's 4.8 pF a side (bench source element standing in for the array)
CDP bpp inp 4.8p
CDN bpn inn 4.8p
* top-plate wire to the comparator (estimate until extraction)
CWP inp 0 5f
CWN inn 0 5f

* clock: 0.2 ns edges through 50 ohm into a kit buf_2 on VDDL, as the logic's output stage
VCLK clk_g 0 pwl(0 0
+ 40n 0 40.2n {vdd} 71.25n {vdd} 71.45n 0
+ 102.5n 0 102.7n {vdd} 133.75n {vdd} 133.95n 0
+ 165n 0 165.2n {vdd} 196.25n {vdd} 196.45n 0
+ 227.5n 0 227.7n {vdd} 258.75n {vdd} 258.95n 0
+ 290n 0 290.2n {vdd} 321.25n {vdd} 321.45n 0
+ 352.5n 0 352.7n {vdd} 383.75n {vdd} 383.95n 0
+ 415n 0 415.2n {vdd} 446.25n {vdd} 446.45n 0
+ 477.5n 0 477.7n {vdd} 508.75n {vdd} 508.95n 0)
RCLK clk_g clk_s 50
XBC clk_s 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2

XCMP inp inn clk outp outn cvdd 0 sadc_comp

* load: the logic's input buffer on VDDL plus wire (estimates until extraction)
XBL outp 0 0 vddl vddl outp_l sky130_fd_sc_hd__buf_1
CLP outp 0 5f
CLN outn 0 5f
CLL outp_l 0 2f

* gear integration and a tighter charge tolerance: with trap (tt) or the default chgtol (ss_1v62_m40C) ngspice
* stopped at a CLK breakpoint with "timestep too small" on the clock source's branch, with nothing moving there
.option method=gear chgtol=1e-16
.tran 20p 478n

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
.meas tran vo_1 FIND v(outp) AT={t0+1*per+30.75n}
.meas tran vo_2 FIND v(outp) AT={t0+2*per+30.75n}
.meas tran vo_3 FIND v(outp) AT={t0+3*per+30.75n}
.meas tran vo_4 FIND v(outp) AT={t0+4*per+30.75n}
.meas tran vo_5 FIND v(outp) AT={t0+5*per+30.75n}
.meas tran vo_6 FIND v(outp) AT={t0+6*per+30.75n}
.meas tran td_1 TRIG v(clk) VAL={vdd/2} TD={t0+1*per-2n} RISE=1 TARG v(outp) VAL={vdd/2} TD={t0+1*per-2n} CROSS=1
.meas tran td_2 TRIG v(clk) VAL={vdd/2} TD={t0+2*per-2n} RISE=1 TARG v(outp) VAL={vdd/2} TD={t0+2*per-2n} CROSS=1
.meas tran td_3 TRIG v(clk) VAL={vdd/2} TD={t0+3*per-2n} RISE=1 TARG v(outp) VAL={vdd/2} TD={t0+3*per-2n} CROSS=1
.meas tran td_4 TRIG v(clk) VAL={vdd/2} TD={t0+4*per-2n} RISE=1 TARG v(outp) VAL={vdd/2} TD={t0+4*per-2n} CROSS=1
.meas tran td_5 TRIG v(clk) VAL={vdd/2} TD={t0+5*per-2n} RISE=1 TARG v(outp) VAL={vdd/2} TD={t0+5*per-2n} CROSS=1
.meas tran td_6 TRIG v(clk) VAL={vdd/2} TD={t0+6*per-2n} RISE=1 TARG v(outp) VAL={vdd/2} TD={t0+6*per-2n} CROSS=1
.meas tran qcvdd INTEG i(vcvdd) FROM={t0+1*per-1n} TO={t0+7*per-1n}
.meas tran ilate5 AVG i(vcvdd) FROM={t0+5*per+21n} TO={t0+5*per+31n}
.meas tran ilate6 AVG i(vcvdd) FROM={t0+6*per+21n} TO={t0+6*per+31n}

.meas tran vin_1_mv param='vin_1*1e3'
.meas tran vin_2_mv param='vin_2*1e3'
.meas tran vin_3_mv param='vin_3*1e3'
.meas tran vin_4_mv param='vin_4*1e3'
.meas tran vin_5_mv param='vin_5*1e3'
.meas tran vin_6_mv param='vin_6*1e3'
.meas tran dec_1 param='vo_1 > vdd/2 ? 1 : 0'
.meas tran dec_2 param='vo_2 > vdd/2 ? 1 : 0'
.meas tran dec_3 param='vo_3 > vdd/2 ? 1 : 0'
.meas tran dec_4 param='vo_4 > vdd/2 ? 1 : 0'
.meas tran dec_5 param='vo_5 > vdd/2 ? 1 : 0'
.meas tran dec_6 param='vo_6 > vdd/2 ? 1 : 0'
.meas tran tdec_1_ns param='td_1*1e9'
.meas tran tdec_2_ns param='td_2*1e9'
.meas tran tdec_3_ns param='td_3*1e9'
.meas tran tdec_4_ns param='td_4*1e9'
.meas tran tdec_5_ns param='td_5*1e9'
.meas tran tdec_6_ns param='td_6*1e9'
.meas tran kick_1_lsb param='(vset_1-vin_1)/lsb'
.meas tran kick_2_lsb param='(vset_2-vin_2)/lsb'
.meas tran kick_3_lsb param='(vset_3-vin_3)/lsb'
.meas tran kick_4_lsb param='(vset_4-vin_4)/lsb'
.meas tran kick_5_lsb param='(vset_5-vin_5)/lsb'
.meas tran kick_6_lsb param='(vset_6-vin_6)/lsb'
.meas tran res_1_lsb param='(vres_1-vin_1)/lsb'
.meas tran res_2_lsb param='(vres_2-vin_2)/lsb'
.meas tran res_3_lsb param='(vres_3-vin_3)/lsb'
.meas tran res_4_lsb param='(vres_4-vin_4)/lsb'
.meas tran res_5_lsb param='(vres_5-vin_5)/lsb'
.meas tran res_6_lsb param='(vres_6-vin_6)/lsb'
.meas tran kick_near_max_lsb param='max(max(abs(kick_1_lsb),abs(kick_2_lsb)),max(abs(kick_3_lsb),abs(kick_4_lsb)))'
.meas tran kick_far_pct param='max(abs(kick_5_lsb*lsb/vin_5),abs(kick_6_lsb*lsb/vin_6))*100'
.meas tran res_max_lsb param='max(max(max(abs(res_1_lsb),abs(res_2_lsb)),max(abs(res_3_lsb),abs(res_4_lsb))),max(abs(res_5_lsb),abs(res_6_lsb)))'
.meas tran tdec_lsb_max_ns param='max(tdec_1_ns,tdec_2_ns)'
.meas tran tdec_tenth_max_ns param='max(tdec_3_ns,tdec_4_ns)'
.meas tran q_dec_pc param='-qcvdd/6*1e12'
.meas tran i_late_ua param='-(ilate5+ilate6)/2*1e6'
.meas tran p_1msps_uw param='q_dec_pc*1e-12*vdd*1e7*1e6'

.end
