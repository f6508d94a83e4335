# ==== plate_settle_gen.py =========================================================================
# writes benches/plate_settle.sp, the plate drivers' settling bench
# ==================================================================================================

from pathlib import Path

ks = [256, 32, 16, 1]
slot = 200
out = []
w = out.append


def rule(char, text=""):
    line = f"* {char * 4} {text} " if text else "* "
    return line + char * (100 - len(line))


# ---- header and sources --------------------------------------------------------------------------
w(rule("=", "plate_settle.sp"))
w("* plate driver settling, written by plate_settle_gen.py")
w(rule("="))
w("")
w("* Edit plate_settle_gen.py and rerun it (python3 benches/plate_settle_gen.py), not this file.")
w("")
w(rule("-", "supplies and references"))
w(".param vdrv={vdd}")
w(".param vddl={vdd}")
w("")
w("VREFS vrefs 0 {vref}")
w("RREF vrefs vref 50")
w("VCMS vcms 0 {vcm}")
w("RCM vcms vcm 50")
w("VDL vddl 0 {vddl}")
w("")
# ---- one driver a slot ---------------------------------------------------------------------------
# Slot of k: +5 ns EN up (B = 0: BP to VREF, BN to VSS), +65 ns EN down, +85 ns B up, +105 ns EN up
# (BP to VSS, BN to VREF), +165 ns EN down, +185 ns B down.
w(rule("-", "drivers, one 200 ns slot each"))
w("* EN and B from kit buf_2 cells on VDDL, fed by 0.2 ns edges")
for i, k in enumerate(ks):
    t0 = 10 + slot * i

    def pulse(rise, fall):
        pts = ["0 0"]
        for tr, tf in [(rise[0], fall[0]), (rise[1], fall[1])]:
            pts += [f"{t0+tr}n 0", f"{t0+tr+0.2:.1f}n {{vddl}}", f"{t0+tf}n {{vddl}}", f"{t0+tf+0.2:.1f}n 0"]
        return " ".join(pts)
    en = pulse((5, 105), (65, 165))
    b = f"0 0 {t0+85}n 0 {t0+85.2:.1f}n {{vddl}} {t0+185}n {{vddl}} {t0+185.2:.1f}n 0"
    w(f"* k = {k}")
    w(f"VEN{k} eni{k} 0 PWL({en})")
    w(f"VB{k} bi{k} 0 PWL({b})")
    w(f"XBE{k} eni{k} 0 0 vddl vddl en{k} sky130_fd_sc_hd__buf_2")
    w(f"XBB{k} bi{k} 0 0 vddl vddl b{k} sky130_fd_sc_hd__buf_2")
    w(f"VDR{k} vdrv{k} 0 {{vdrv}}")
    w(f"X{k} bp{k} bn{k} en{k} b{k} vref vcm vdrv{k} 0 sadc_plate_drv k={k}")
    w("")
w(rule("-", "load"))
w("* The array itself with its estimated bottom-plate wires. The top plates are on VSS, so each plate")
w("* sees its whole C_i, slower than in a conversion. Bits 256, 16, 1 and Ccal (32 units) are driven,")
w("* the other plates sit on VCM.")
w("XA 0 0 bp256 vcm vcm vcm bp16 vcm vcm vcm bp1 bn256 vcm vcm vcm bn16 vcm vcm vcm bn1 vcm vcm 0 0 bp32 bn32 0 sadc_cdac")
w("")
tend = 10 + slot * len(ks)
# ---- analysis and measures -----------------------------------------------------------------------
w(rule("-", "analysis"))
w(".control")
w("set num_threads=1")
saves = ["vref", "vcm", "vdrv256"]
for k in ks:
    saves += [f"bp{k}", f"bn{k}", f"x{k}.gc", f"x{k}.gcb", f"x{k}.grp", f"x{k}.grn", f"x{k}.ggp", f"x{k}.ggn", f"vdr{k}#branch"]
w("save " + " ".join(saves))
w(f"tran 20p {tend}n")
w("let m_vd = vdrv256[0]")
w("let m_vr = vref[0]")
w("let m_vc = vcm[0]")
w("let hi = 0.9*m_vd")
w("let lo = 0.1*m_vd")
w("* settled: within 0.6 mV, 1/8 LSB on the top plate for the MSB")
w("let tol = 0.6m")
w("let r10 = m_vc + 0.1*(m_vr - m_vc)")
w("let r90 = m_vc + 0.9*(m_vr - m_vc)")
w("let f90 = m_vr - 0.1*(m_vr - m_vc)")
w("let f10 = m_vc + 0.1*(m_vr - m_vc)")
w("let g90 = 0.9*m_vc")
w("let g10 = 0.1*m_vc")
w("let s_ref = m_vr - tol")
w("let s_cmd = m_vc + tol")
w("let s_cmu = m_vc - tol")
w("let s_gnd = tol")
w("let bbm_ns = 1e9")
w("let tau_max_ns = 0")
w("let ts_max_ns = 0")
for i, k in enumerate(ks):
    t0 = 10 + slot * i
    ea, eb, ec, ed = t0 + 5, t0 + 65, t0 + 105, t0 + 165
    p = f"bp{k}"
    g = f"x{k}."
    w(f"* k = {k}")
    w("* tau: the worst of the four moves' (t90 - t10)/2.2 on BP")
    w(f"meas tran a1_{k} when v({p})=$&r10 rise=1 td={ea-1}n")
    w(f"meas tran a2_{k} when v({p})=$&r90 rise=1 td={ea-1}n")
    w(f"meas tran b1_{k} when v({p})=$&f90 fall=1 td={eb-1}n")
    w(f"meas tran b2_{k} when v({p})=$&f10 fall=1 td={eb-1}n")
    w(f"meas tran c1_{k} when v({p})=$&g90 fall=1 td={ec-1}n")
    w(f"meas tran c2_{k} when v({p})=$&g10 fall=1 td={ec-1}n")
    w(f"meas tran d1_{k} when v({p})=$&g10 rise=1 td={ed-1}n")
    w(f"meas tran d2_{k} when v({p})=$&g90 rise=1 td={ed-1}n")
    w(f"let tau_k{k}_ns = max(max(a2_{k}-a1_{k}, b2_{k}-b1_{k}), max(c2_{k}-c1_{k}, d2_{k}-d1_{k}))/2.2*1e9")
    w("* settling: EN source edge to within tol of the final value")
    w(f"meas tran sa_{k} when v({p})=$&s_ref rise=1 td={ea-1}n")
    w(f"meas tran sb_{k} when v({p})=$&s_cmd fall=1 td={eb-1}n")
    w(f"meas tran sc_{k} when v({p})=$&s_gnd fall=1 td={ec-1}n")
    w(f"meas tran sd_{k} when v({p})=$&s_cmu rise=1 td={ed-1}n")
    w(f"let ts_k{k}_ns = max(max(sa_{k}-{ea+0.1}e-9, sb_{k}-{eb+0.1}e-9), max(sc_{k}-{ec+0.1}e-9, sd_{k}-{ed+0.1}e-9))*1e9")
    w("* break-before-make: last gate of one group past 10 % (NMOS) or 90 % (PMOS) of VDRV to the")
    w("* first gate of the other group leaving it")
    # B = 0 moves (grp and ggn), then B = 1 (grn and ggp)
    for (e_on, e_off, rg, gg) in [(ea, eb, "grp", "ggn"), (ec, ed, "grn", "ggp")]:
        tag = f"{k}_{e_on}"
        w(f"meas tran oc1_{tag} when v({g}gc)=$&lo fall=1 td={e_on-1}n")
        w(f"meas tran oc2_{tag} when v({g}gcb)=$&hi rise=1 td={e_on-1}n")
        w(f"meas tran os1_{tag} when v({g}{rg})=$&hi fall=1 td={e_on-1}n")
        w(f"meas tran os2_{tag} when v({g}{gg})=$&lo rise=1 td={e_on-1}n")
        w(f"let gon_{tag} = min(os1_{tag}, os2_{tag}) - max(oc1_{tag}, oc2_{tag})")
        w(f"meas tran fs1_{tag} when v({g}{rg})=$&hi rise=1 td={e_off-1}n")
        w(f"meas tran fs2_{tag} when v({g}{gg})=$&lo fall=1 td={e_off-1}n")
        w(f"meas tran fc1_{tag} when v({g}gcb)=$&hi fall=1 td={e_off-1}n")
        w(f"meas tran fc2_{tag} when v({g}gc)=$&lo rise=1 td={e_off-1}n")
        w(f"let goff_{tag} = min(fc1_{tag}, fc2_{tag}) - max(fs1_{tag}, fs2_{tag})")
    w(f"let bbm_k{k}_ns = min(min(gon_{k}_{ea}, goff_{k}_{ea}), min(gon_{k}_{ec}, goff_{k}_{ec}))*1e9")
    w("* VDRV charge of one EN up and one EN down, and the static current")
    w(f"meas tran qa_{k} integ i(vdr{k}) from={ea-1}n to={ea+40}n")
    w(f"meas tran qb_{k} integ i(vdr{k}) from={eb-1}n to={eb+15}n")
    w(f"meas tran ih_{k} avg i(vdr{k}) from={ea+45}n to={ea+55}n")
    w(f"meas tran il_{k} avg i(vdr{k}) from={eb+15}n to={eb+19}n")
    w(f"let istat_k{k}_na = -(ih_{k} + il_{k})/2*1e9")
    w(f"let q_k{k}_pc = -(qa_{k} + qb_{k})*1e12 - istat_k{k}_na*1e-9*56e-9*1e12")
    w(f"print tau_k{k}_ns ts_k{k}_ns bbm_k{k}_ns q_k{k}_pc istat_k{k}_na")
    w(f"let bbm_ns = min(bbm_ns, bbm_k{k}_ns)")
    w(f"let tau_max_ns = max(tau_max_ns, tau_k{k}_ns)")
    w(f"let ts_max_ns = max(ts_max_ns, ts_k{k}_ns)")
w("* VDRV power of the nine bit drivers at 1 MS/s, Q(k) taken linear between k = 1 and 256")
w("let pdrv_est_uw = m_vd*1e6*(9*q_k1_pc + (q_k256_pc - q_k1_pc)*(511 - 9)/255)*1e-12*1e6")
w("print tau_max_ns ts_max_ns bbm_ns pdrv_est_uw")
w(".endc")
Path(__file__).with_name("plate_settle.sp").write_text("\n".join(out) + "\n")
