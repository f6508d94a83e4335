* ==== plate_settle.sp =============================================================================
* plate driver settling, written by plate_settle_gen.py
* ==================================================================================================

* Edit plate_settle_gen.py and rerun it (python3 benches/plate_settle_gen.py), not this file.

* ---- supplies and references ---------------------------------------------------------------------
.param vdrv={vdd}
.param vddl={vdd}

VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vcm}
RCM vcms vcm 50
VDL vddl 0 {vddl}

* ---- drivers, one 200 ns slot each ---------------------------------------------------------------
* EN and B from kit buf_2 cells on VDDL, fed by 0.2 ns edges
* k = 256
VEN256 eni256 0 PWL(0 0 15n 0 15.2n {vddl} 75n {vddl} 75.2n 0 115n 0 115.2n {vddl} 175n {vddl} 175.2n 0)
VB256 bi256 0 PWL(0 0 95n 0 95.2n {vddl} 195n {vddl} 195.2n 0)
XBE256 eni256 0 0 vddl vddl en256 sky130_fd_sc_hd__buf_2
XBB256 bi256 0 0 vddl vddl b256 sky130_fd_sc_hd__buf_2
VDR256 vdrv256 0 {vdrv}
X256 bp256 bn256 en256 b256 vref vcm vdrv256 0 sadc_plate_drv k=256

* k = 32
VEN32 eni32 0 PWL(0 0 215n 0 215.2n {vddl} 275n {vddl} 275.2n 0 315n 0 315.2n {vddl} 375n {vddl} 375.2n 0)
VB32 bi32 0 PWL(0 0 295n 0 295.2n {vddl} 395n {vddl} 395.2n 0)
XBE32 eni32 0 0 vddl vddl en32 sky130_fd_sc_hd__buf_2
XBB32 bi32 0 0 vddl vddl b32 sky130_fd_sc_hd__buf_2
VDR32 vdrv32 0 {vdrv}
X32 bp32 bn32 en32 b32 vref vcm vdrv32 0 sadc_plate_drv k=32

* k = 16
VEN16 eni16 0 PWL(0 0 415n 0 415.2n {vddl} 475n {vddl} 475.2n 0 515n 0 515.2n {vddl} 575n {vddl} 575.2n 0)
VB16 bi16 0 PWL(0 0 495n 0 495.2n {vddl} 595n {vddl} 595.2n 0)
XBE16 eni16 0 0 vddl vddl en16 sky130_fd_sc_hd__buf_2
XBB16 bi16 0 0 vddl vddl b16 sky130_fd_sc_hd__buf_2
VDR16 vdrv16 0 {vdrv}
X16 bp16 bn16 en16 b16 vref vcm vdrv16 0 sadc_plate_drv k=16

* k = 1
VEN1 eni1 0 PWL(0 0 615n 0 615.2n {vddl} 675n {vddl} 675.2n 0 715n 0 715.2n {vddl} 775n {vddl} 775.2n 0)
VB1 bi1 0 PWL(0 0 695n 0 695.2n {vddl} 795n {vddl} 795.2n 0)
XBE1 eni1 0 0 vddl vddl en1 sky130_fd_sc_hd__buf_2
XBB1 bi1 0 0 vddl vddl b1 sky130_fd_sc_hd__buf_2
VDR1 vdrv1 0 {vdrv}
X1 bp1 bn1 en1 b1 vref vcm vdrv1 0 sadc_plate_drv k=1

* ---- load ----------------------------------------------------------------------------------------
* The array itself with its estimated bottom-plate wires. The top plates are on VSS, so each plate
* sees its whole C_i, slower than in a conversion. Bits 256, 16, 1 and Ccal (32 units) are driven,
* the other plates sit on VCM.
XA 0 0 bp256 vcm vcm vcm bp16 vcm vcm vcm bp1 bn256 vcm vcm vcm bn16 vcm vcm vcm bn1 vcm vcm 0 0 bp32 bn32 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
save vref vcm vdrv256 bp256 bn256 x256.gc x256.gcb x256.grp x256.grn x256.ggp x256.ggn vdr256#branch bp32 bn32 x32.gc x32.gcb x32.grp x32.grn x32.ggp x32.ggn vdr32#branch bp16 bn16 x16.gc x16.gcb x16.grp x16.grn x16.ggp x16.ggn vdr16#branch bp1 bn1 x1.gc x1.gcb x1.grp x1.grn x1.ggp x1.ggn vdr1#branch
tran 20p 810n
let m_vd = vdrv256[0]
let m_vr = vref[0]
let m_vc = vcm[0]
let hi = 0.9*m_vd
let lo = 0.1*m_vd
* settled: within 0.6 mV, 1/8 LSB on the top plate for the MSB
let tol = 0.6m
let r10 = m_vc + 0.1*(m_vr - m_vc)
let r90 = m_vc + 0.9*(m_vr - m_vc)
let f90 = m_vr - 0.1*(m_vr - m_vc)
let f10 = m_vc + 0.1*(m_vr - m_vc)
let g90 = 0.9*m_vc
let g10 = 0.1*m_vc
let s_ref = m_vr - tol
let s_cmd = m_vc + tol
let s_cmu = m_vc - tol
let s_gnd = tol
let bbm_ns = 1e9
let tau_max_ns = 0
let ts_max_ns = 0
* k = 256
* tau: the worst of the four moves' (t90 - t10)/2.2 on BP
meas tran a1_256 when v(bp256)=$&r10 rise=1 td=14n
meas tran a2_256 when v(bp256)=$&r90 rise=1 td=14n
meas tran b1_256 when v(bp256)=$&f90 fall=1 td=74n
meas tran b2_256 when v(bp256)=$&f10 fall=1 td=74n
meas tran c1_256 when v(bp256)=$&g90 fall=1 td=114n
meas tran c2_256 when v(bp256)=$&g10 fall=1 td=114n
meas tran d1_256 when v(bp256)=$&g10 rise=1 td=174n
meas tran d2_256 when v(bp256)=$&g90 rise=1 td=174n
let tau_k256_ns = max(max(a2_256-a1_256, b2_256-b1_256), max(c2_256-c1_256, d2_256-d1_256))/2.2*1e9
* settling: EN source edge to within tol of the final value
meas tran sa_256 when v(bp256)=$&s_ref rise=1 td=14n
meas tran sb_256 when v(bp256)=$&s_cmd fall=1 td=74n
meas tran sc_256 when v(bp256)=$&s_gnd fall=1 td=114n
meas tran sd_256 when v(bp256)=$&s_cmu rise=1 td=174n
let ts_k256_ns = max(max(sa_256-15.1e-9, sb_256-75.1e-9), max(sc_256-115.1e-9, sd_256-175.1e-9))*1e9
* break-before-make: last gate of one group past 10 % (NMOS) or 90 % (PMOS) of VDRV to the
* first gate of the other group leaving it
meas tran oc1_256_15 when v(x256.gc)=$&lo fall=1 td=14n
meas tran oc2_256_15 when v(x256.gcb)=$&hi rise=1 td=14n
meas tran os1_256_15 when v(x256.grp)=$&hi fall=1 td=14n
meas tran os2_256_15 when v(x256.ggn)=$&lo rise=1 td=14n
let gon_256_15 = min(os1_256_15, os2_256_15) - max(oc1_256_15, oc2_256_15)
meas tran fs1_256_15 when v(x256.grp)=$&hi rise=1 td=74n
meas tran fs2_256_15 when v(x256.ggn)=$&lo fall=1 td=74n
meas tran fc1_256_15 when v(x256.gcb)=$&hi fall=1 td=74n
meas tran fc2_256_15 when v(x256.gc)=$&lo rise=1 td=74n
let goff_256_15 = min(fc1_256_15, fc2_256_15) - max(fs1_256_15, fs2_256_15)
meas tran oc1_256_115 when v(x256.gc)=$&lo fall=1 td=114n
meas tran oc2_256_115 when v(x256.gcb)=$&hi rise=1 td=114n
meas tran os1_256_115 when v(x256.grn)=$&hi fall=1 td=114n
meas tran os2_256_115 when v(x256.ggp)=$&lo rise=1 td=114n
let gon_256_115 = min(os1_256_115, os2_256_115) - max(oc1_256_115, oc2_256_115)
meas tran fs1_256_115 when v(x256.grn)=$&hi rise=1 td=174n
meas tran fs2_256_115 when v(x256.ggp)=$&lo fall=1 td=174n
meas tran fc1_256_115 when v(x256.gcb)=$&hi fall=1 td=174n
meas tran fc2_256_115 when v(x256.gc)=$&lo rise=1 td=174n
let goff_256_115 = min(fc1_256_115, fc2_256_115) - max(fs1_256_115, fs2_256_115)
let bbm_k256_ns = min(min(gon_256_15, goff_256_15), min(gon_256_115, goff_256_115))*1e9
* VDRV charge of one EN up and one EN down, and the static current
meas tran qa_256 integ i(vdr256) from=14n to=55n
meas tran qb_256 integ i(vdr256) from=74n to=90n
meas tran ih_256 avg i(vdr256) from=60n to=70n
meas tran il_256 avg i(vdr256) from=90n to=94n
let istat_k256_na = -(ih_256 + il_256)/2*1e9
let q_k256_pc = -(qa_256 + qb_256)*1e12 - istat_k256_na*1e-9*56e-9*1e12
print tau_k256_ns ts_k256_ns bbm_k256_ns q_k256_pc istat_k256_na
let bbm_ns = min(bbm_ns, bbm_k256_ns)
let tau_max_ns = max(tau_max_ns, tau_k256_ns)
let ts_max_ns = max(ts_max_ns, ts_k256_ns)
* k = 32
* tau: the worst of the four moves' (t90 - t10)/2.2 on BP
meas tran a1_32 when v(bp32)=$&r10 rise=1 td=214n
meas tran a2_32 when v(bp32)=$&r90 rise=1 td=214n
meas tran b1_32 when v(bp32)=$&f90 fall=1 td=274n
meas tran b2_32 when v(bp32)=$&f10 fall=1 td=274n
meas tran c1_32 when v(bp32)=$&g90 fall=1 td=314n
meas tran c2_32 when v(bp32)=$&g10 fall=1 td=314n
meas tran d1_32 when v(bp32)=$&g10 rise=1 td=374n
meas tran d2_32 when v(bp32)=$&g90 rise=1 td=374n
let tau_k32_ns = max(max(a2_32-a1_32, b2_32-b1_32), max(c2_32-c1_32, d2_32-d1_32))/2.2*1e9
* settling: EN source edge to within tol of the final value
meas tran sa_32 when v(bp32)=$&s_ref rise=1 td=214n
meas tran sb_32 when v(bp32)=$&s_cmd fall=1 td=274n
meas tran sc_32 when v(bp32)=$&s_gnd fall=1 td=314n
meas tran sd_32 when v(bp32)=$&s_cmu rise=1 td=374n
let ts_k32_ns = max(max(sa_32-215.1e-9, sb_32-275.1e-9), max(sc_32-315.1e-9, sd_32-375.1e-9))*1e9
* break-before-make: last gate of one group past 10 % (NMOS) or 90 % (PMOS) of VDRV to the
* first gate of the other group leaving it
meas tran oc1_32_215 when v(x32.gc)=$&lo fall=1 td=214n
meas tran oc2_32_215 when v(x32.gcb)=$&hi rise=1 td=214n
meas tran os1_32_215 when v(x32.grp)=$&hi fall=1 td=214n
meas tran os2_32_215 when v(x32.ggn)=$&lo rise=1 td=214n
let gon_32_215 = min(os1_32_215, os2_32_215) - max(oc1_32_215, oc2_32_215)
meas tran fs1_32_215 when v(x32.grp)=$&hi rise=1 td=274n
meas tran fs2_32_215 when v(x32.ggn)=$&lo fall=1 td=274n
meas tran fc1_32_215 when v(x32.gcb)=$&hi fall=1 td=274n
meas tran fc2_32_215 when v(x32.gc)=$&lo rise=1 td=274n
let goff_32_215 = min(fc1_32_215, fc2_32_215) - max(fs1_32_215, fs2_32_215)
meas tran oc1_32_315 when v(x32.gc)=$&lo fall=1 td=314n
meas tran oc2_32_315 when v(x32.gcb)=$&hi rise=1 td=314n
meas tran os1_32_315 when v(x32.grn)=$&hi fall=1 td=314n
meas tran os2_32_315 when v(x32.ggp)=$&lo rise=1 td=314n
let gon_32_315 = min(os1_32_315, os2_32_315) - max(oc1_32_315, oc2_32_315)
meas tran fs1_32_315 when v(x32.grn)=$&hi rise=1 td=374n
meas tran fs2_32_315 when v(x32.ggp)=$&lo fall=1 td=374n
meas tran fc1_32_315 when v(x32.gcb)=$&hi fall=1 td=374n
meas tran fc2_32_315 when v(x32.gc)=$&lo rise=1 td=374n
let goff_32_315 = min(fc1_32_315, fc2_32_315) - max(fs1_32_315, fs2_32_315)
let bbm_k32_ns = min(min(gon_32_215, goff_32_215), min(gon_32_315, goff_32_315))*1e9
* VDRV charge of one EN up and one EN down, and the static current
meas tran qa_32 integ i(vdr32) from=214n to=255n
meas tran qb_32 integ i(vdr32) from=274n to=290n
meas tran ih_32 avg i(vdr32) from=260n to=270n
meas tran il_32 avg i(vdr32) from=290n to=294n
let istat_k32_na = -(ih_32 + il_32)/2*1e9
let q_k32_pc = -(qa_32 + qb_32)*1e12 - istat_k32_na*1e-9*56e-9*1e12
print tau_k32_ns ts_k32_ns bbm_k32_ns q_k32_pc istat_k32_na
let bbm_ns = min(bbm_ns, bbm_k32_ns)
let tau_max_ns = max(tau_max_ns, tau_k32_ns)
let ts_max_ns = max(ts_max_ns, ts_k32_ns)
* k = 16
* tau: the worst of the four moves' (t90 - t10)/2.2 on BP
meas tran a1_16 when v(bp16)=$&r10 rise=1 td=414n
meas tran a2_16 when v(bp16)=$&r90 rise=1 td=414n
meas tran b1_16 when v(bp16)=$&f90 fall=1 td=474n
meas tran b2_16 when v(bp16)=$&f10 fall=1 td=474n
meas tran c1_16 when v(bp16)=$&g90 fall=1 td=514n
meas tran c2_16 when v(bp16)=$&g10 fall=1 td=514n
meas tran d1_16 when v(bp16)=$&g10 rise=1 td=574n
meas tran d2_16 when v(bp16)=$&g90 rise=1 td=574n
let tau_k16_ns = max(max(a2_16-a1_16, b2_16-b1_16), max(c2_16-c1_16, d2_16-d1_16))/2.2*1e9
* settling: EN source edge to within tol of the final value
meas tran sa_16 when v(bp16)=$&s_ref rise=1 td=414n
meas tran sb_16 when v(bp16)=$&s_cmd fall=1 td=474n
meas tran sc_16 when v(bp16)=$&s_gnd fall=1 td=514n
meas tran sd_16 when v(bp16)=$&s_cmu rise=1 td=574n
let ts_k16_ns = max(max(sa_16-415.1e-9, sb_16-475.1e-9), max(sc_16-515.1e-9, sd_16-575.1e-9))*1e9
* break-before-make: last gate of one group past 10 % (NMOS) or 90 % (PMOS) of VDRV to the
* first gate of the other group leaving it
meas tran oc1_16_415 when v(x16.gc)=$&lo fall=1 td=414n
meas tran oc2_16_415 when v(x16.gcb)=$&hi rise=1 td=414n
meas tran os1_16_415 when v(x16.grp)=$&hi fall=1 td=414n
meas tran os2_16_415 when v(x16.ggn)=$&lo rise=1 td=414n
let gon_16_415 = min(os1_16_415, os2_16_415) - max(oc1_16_415, oc2_16_415)
meas tran fs1_16_415 when v(x16.grp)=$&hi rise=1 td=474n
meas tran fs2_16_415 when v(x16.ggn)=$&lo fall=1 td=474n
meas tran fc1_16_415 when v(x16.gcb)=$&hi fall=1 td=474n
meas tran fc2_16_415 when v(x16.gc)=$&lo rise=1 td=474n
let goff_16_415 = min(fc1_16_415, fc2_16_415) - max(fs1_16_415, fs2_16_415)
meas tran oc1_16_515 when v(x16.gc)=$&lo fall=1 td=514n
meas tran oc2_16_515 when v(x16.gcb)=$&hi rise=1 td=514n
meas tran os1_16_515 when v(x16.grn)=$&hi fall=1 td=514n
meas tran os2_16_515 when v(x16.ggp)=$&lo rise=1 td=514n
let gon_16_515 = min(os1_16_515, os2_16_515) - max(oc1_16_515, oc2_16_515)
meas tran fs1_16_515 when v(x16.grn)=$&hi rise=1 td=574n
meas tran fs2_16_515 when v(x16.ggp)=$&lo fall=1 td=574n
meas tran fc1_16_515 when v(x16.gcb)=$&hi fall=1 td=574n
meas tran fc2_16_515 when v(x16.gc)=$&lo rise=1 td=574n
let goff_16_515 = min(fc1_16_515, fc2_16_515) - max(fs1_16_515, fs2_16_515)
let bbm_k16_ns = min(min(gon_16_415, goff_16_415), min(gon_16_515, goff_16_515))*1e9
* VDRV charge of one EN up and one EN down, and the static current
meas tran qa_16 integ i(vdr16) from=414n to=455n
meas tran qb_16 integ i(vdr16) from=474n to=490n
meas tran ih_16 avg i(vdr16) from=460n to=470n
meas tran il_16 avg i(vdr16) from=490n to=494n
let istat_k16_na = -(ih_16 + il_16)/2*1e9
let q_k16_pc = -(qa_16 + qb_16)*1e12 - istat_k16_na*1e-9*56e-9*1e12
print tau_k16_ns ts_k16_ns bbm_k16_ns q_k16_pc istat_k16_na
let bbm_ns = min(bbm_ns, bbm_k16_ns)
let tau_max_ns = max(tau_max_ns, tau_k16_ns)
let ts_max_ns = max(ts_max_ns, ts_k16_ns)
* k = 1
* tau: the worst of the four moves' (t90 - t10)/2.2 on BP
meas tran a1_1 when v(bp1)=$&r10 rise=1 td=614n
meas tran a2_1 when v(bp1)=$&r90 rise=1 td=614n
meas tran b1_1 when v(bp1)=$&f90 fall=1 td=674n
meas tran b2_1 when v(bp1)=$&f10 fall=1 td=674n
meas tran c1_1 when v(bp1)=$&g90 fall=1 td=714n
meas tran c2_1 when v(bp1)=$&g10 fall=1 td=714n
meas tran d1_1 when v(bp1)=$&g10 rise=1 td=774n
meas tran d2_1 when v(bp1)=$&g90 rise=1 td=774n
let tau_k1_ns = max(max(a2_1-a1_1, b2_1-b1_1), max(c2_1-c1_1, d2_1-d1_1))/2.2*1e9
* settling: EN source edge to within tol of the final value
meas tran sa_1 when v(bp1)=$&s_ref rise=1 td=614n
meas tran sb_1 when v(bp1)=$&s_cmd fall=1 td=674n
meas tran sc_1 when v(bp1)=$&s_gnd fall=1 td=714n
meas tran sd_1 when v(bp1)=$&s_cmu rise=1 td=774n
let ts_k1_ns = max(max(sa_1-615.1e-9, sb_1-675.1e-9), max(sc_1-715.1e-9, sd_1-775.1e-9))*1e9
* break-before-make: last gate of one group past 10 % (NMOS) or 90 % (PMOS) of VDRV to the
* first gate of the other group leaving it
meas tran oc1_1_615 when v(x1.gc)=$&lo fall=1 td=614n
meas tran oc2_1_615 when v(x1.gcb)=$&hi rise=1 td=614n
meas tran os1_1_615 when v(x1.grp)=$&hi fall=1 td=614n
meas tran os2_1_615 when v(x1.ggn)=$&lo rise=1 td=614n
let gon_1_615 = min(os1_1_615, os2_1_615) - max(oc1_1_615, oc2_1_615)
meas tran fs1_1_615 when v(x1.grp)=$&hi rise=1 td=674n
meas tran fs2_1_615 when v(x1.ggn)=$&lo fall=1 td=674n
meas tran fc1_1_615 when v(x1.gcb)=$&hi fall=1 td=674n
meas tran fc2_1_615 when v(x1.gc)=$&lo rise=1 td=674n
let goff_1_615 = min(fc1_1_615, fc2_1_615) - max(fs1_1_615, fs2_1_615)
meas tran oc1_1_715 when v(x1.gc)=$&lo fall=1 td=714n
meas tran oc2_1_715 when v(x1.gcb)=$&hi rise=1 td=714n
meas tran os1_1_715 when v(x1.grn)=$&hi fall=1 td=714n
meas tran os2_1_715 when v(x1.ggp)=$&lo rise=1 td=714n
let gon_1_715 = min(os1_1_715, os2_1_715) - max(oc1_1_715, oc2_1_715)
meas tran fs1_1_715 when v(x1.grn)=$&hi rise=1 td=774n
meas tran fs2_1_715 when v(x1.ggp)=$&lo fall=1 td=774n
meas tran fc1_1_715 when v(x1.gcb)=$&hi fall=1 td=774n
meas tran fc2_1_715 when v(x1.gc)=$&lo rise=1 td=774n
let goff_1_715 = min(fc1_1_715, fc2_1_715) - max(fs1_1_715, fs2_1_715)
let bbm_k1_ns = min(min(gon_1_615, goff_1_615), min(gon_1_715, goff_1_715))*1e9
* VDRV charge of one EN up and one EN down, and the static current
meas tran qa_1 integ i(vdr1) from=614n to=655n
meas tran qb_1 integ i(vdr1) from=674n to=690n
meas tran ih_1 avg i(vdr1) from=660n to=670n
meas tran il_1 avg i(vdr1) from=690n to=694n
let istat_k1_na = -(ih_1 + il_1)/2*1e9
let q_k1_pc = -(qa_1 + qb_1)*1e12 - istat_k1_na*1e-9*56e-9*1e12
print tau_k1_ns ts_k1_ns bbm_k1_ns q_k1_pc istat_k1_na
let bbm_ns = min(bbm_ns, bbm_k1_ns)
let tau_max_ns = max(tau_max_ns, tau_k1_ns)
let ts_max_ns = max(ts_max_ns, ts_k1_ns)
* VDRV power of the nine bit drivers at 1 MS/s, Q(k) taken linear between k = 1 and 256
let pdrv_est_uw = m_vd*1e6*(9*q_k1_pc + (q_k256_pc - q_k1_pc)*(511 - 9)/255)*1e-12*1e6
print tau_max_ns ts_max_ns bbm_ns pdrv_est_uw
.endc
