* ==== race_inject.sp ==============================================================================
* Ccal driver's B latch against its break-before-make
* ==================================================================================================

* ---- supplies and references ---------------------------------------------------------------------
.param avdd={vdd} vdrv={vdd} vddl={vdd}
VAV avdd 0 {avdd}
VDR vdrv 0 {vdrv}
VDL vddl 0 {vddl}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vcm}
RCM vcms vcm 50

* ---- top plates ----------------------------------------------------------------------------------
* Sampled to VCM by kit NMOS switches that open at 40 ns, with Ccal already joined; then they
* float, as in a test frame.
VSMP smpi 0 PWL(0 {vddl} 40n {vddl} 40.2n 0)
XBS smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
XSWP vcm smp topp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSWN vcm smp topn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---- network under test --------------------------------------------------------------------------
* CAL_EN is high throughout. CAL_NEG starts high, so the operating point sets the latch (B = 1),
* and falls at 15 ns. Each pulse's rising edge moves the latch before the driver may switch, except
* the references, where the latch already holds the pulse's own value:
*   50 ns   CAL_POS, latch reset with EN       CALP_BOT to VREF, CALN_BOT to VSS
*   150 ns  CAL_NEG, latch set with EN         CALP_BOT to VSS, CALN_BOT to VREF
*   250 ns  CAL_NEG, reference (B = 1)         CALP_BOT to VSS, CALN_BOT to VREF
*   350 ns  CAL_POS, latch reset with EN       (sets B = 0 for the next reference)
*   450 ns  CAL_POS, reference (B = 0)         CALP_BOT to VREF, CALN_BOT to VSS
VCE cei 0 {vddl}
VCP cpi 0 PWL(0 0 50n 0 50.2n {vddl} 110n {vddl} 110.2n 0 350n 0 350.2n {vddl} 410n {vddl} 410.2n 0
+ 450n 0 450.2n {vddl} 510n {vddl} 510.2n 0)
VCN cni 0 PWL(0 {vddl} 15n {vddl} 15.2n 0 150n 0 150.2n {vddl} 210n {vddl} 210.2n 0
+ 250n 0 250.2n {vddl} 310n {vddl} 310.2n 0)
XBCE cei 0 0 vddl vddl cal_en sky130_fd_sc_hd__buf_2
XBCP cpi 0 0 vddl vddl cal_pos sky130_fd_sc_hd__buf_2
XBCN cni 0 0 vddl vddl cal_neg sky130_fd_sc_hd__buf_2
XINJ topp topn calp_top caln_top calp_bot caln_bot cal_en cal_pos cal_neg vref vcm avdd vdrv 0
+ sadc_inject

* ---- load ----------------------------------------------------------------------------------------
* the array with every bit plate on VCM
XA topp topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ calp_top caln_top calp_bot caln_bot 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
save vdrv calp_bot caln_bot xinj.xdrv.bb xinj.xdrv.bt xinj.xdrv.grp xinj.xdrv.grn xinj.xdrv.ggp
+ xinj.xdrv.ggn
* The peaks are read at the simulator's own points, which the 10 ps print step keeps at most 10 ps
* apart, at the default tolerance. At ff_1v98_85C with VDRV 1.98 V and VDDL 1.62 V, this bench's worst
* corner, reltol 1e-5 with 5 ps points and reltol 1e-6 with 2 ps gave wrong_mv 0.0618 and 0.0206 mV
* against 0.0291 mV here: the finer settings move it by at most 3.4 % of its 0.97 mV margin.
tran 10p 530n
let m_vd = vdrv[0]
let hi = 0.9*m_vd
let lo = 0.1*m_vd

* wrong-way excursions
* Each plate's move against its final direction within 20 ns of the pulse's edge, less the
* feedthrough that the reference pulse of the same direction shows
meas tran p0_a find v(calp_bot) at=49.9n
meas tran n0_a find v(caln_bot) at=49.9n
meas tran px_a min v(calp_bot) from=49.9n to=70n
meas tran nx_a max v(caln_bot) from=49.9n to=70n
meas tran p0_b find v(calp_bot) at=149.9n
meas tran n0_b find v(caln_bot) at=149.9n
meas tran px_b max v(calp_bot) from=149.9n to=170n
meas tran nx_b min v(caln_bot) from=149.9n to=170n
meas tran p0_c find v(calp_bot) at=249.9n
meas tran n0_c find v(caln_bot) at=249.9n
meas tran px_c max v(calp_bot) from=249.9n to=270n
meas tran nx_c min v(caln_bot) from=249.9n to=270n
meas tran p0_e find v(calp_bot) at=449.9n
meas tran n0_e find v(caln_bot) at=449.9n
meas tran px_e min v(calp_bot) from=449.9n to=470n
meas tran nx_e max v(caln_bot) from=449.9n to=470n
let feed_p_vss = px_c - p0_c
let feed_n_vref = n0_c - nx_c
let feed_p_vref = p0_e - px_e
let feed_n_vss = nx_e - n0_e
let race_p_vref = p0_a - px_a
let race_n_vss = nx_a - n0_a
let race_p_vss = px_b - p0_b
let race_n_vref = n0_b - nx_b
let w1 = abs(race_p_vref - feed_p_vref)
let w2 = abs(race_n_vss - feed_n_vss)
let w3 = abs(race_p_vss - feed_p_vss)
let w4 = abs(race_n_vref - feed_n_vref)
let wrong_mv = max(max(w1, w2), max(w3, w4))*1e3
let feed_mv = max(max(feed_p_vss, feed_n_vref), max(feed_p_vref, feed_n_vss))*1e3
let race_raw_mv = max(max(race_p_vref, race_n_vss), max(race_p_vss, race_n_vref))*1e3

* margin of each latch move
* the driver's bb and bt within 10 % of their rails, to the first of the intended VREF gate falling
* past 90 % and VSS gate rising past 10 %
meas tran bb_a when v(xinj.xdrv.bb)=$&hi rise=1 td=49n
meas tran bt_a when v(xinj.xdrv.bt)=$&lo fall=1 td=49n
meas tran on1_a when v(xinj.xdrv.grp)=$&hi fall=1 td=49n
meas tran on2_a when v(xinj.xdrv.ggn)=$&lo rise=1 td=49n
let margin_pos_ns = (min(on1_a, on2_a) - max(bb_a, bt_a))*1e9
meas tran bb_b when v(xinj.xdrv.bb)=$&lo fall=1 td=149n
meas tran bt_b when v(xinj.xdrv.bt)=$&hi rise=1 td=149n
meas tran on1_b when v(xinj.xdrv.grn)=$&hi fall=1 td=149n
meas tran on2_b when v(xinj.xdrv.ggp)=$&lo rise=1 td=149n
let margin_neg_ns = (min(on1_b, on2_b) - max(bb_b, bt_b))*1e9
let margin_ns = min(margin_pos_ns, margin_neg_ns)

print margin_pos_ns margin_neg_ns feed_mv race_raw_mv
print wrong_mv margin_ns
.endc
