* ==== race_plate.sp ===============================================================================
* MSB plate driver with B changing on EN's rising edge
* ==================================================================================================

* ---- supplies and references ---------------------------------------------------------------------
.param vdrv={vdd} vddl={vdd}
VDR vdrv 0 {vdrv}
VDL vddl 0 {vddl}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vcm}
RCM vcms vcm 50

* ---- top plates ----------------------------------------------------------------------------------
* Sampled to VCM by kit NMOS switches that open at 10 ns; then they float, as in a conversion, so
* the MSB plate sees C256 in series with the rest of its half and moves fastest.
VSMP smpi 0 PWL(0 {vddl} 10n {vddl} 10.2n 0)
XBS smpi 0 0 vddl vddl smp sky130_fd_sc_hd__buf_2
XSWP vcm smp topp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSWN vcm smp topn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ---- driver under test ---------------------------------------------------------------------------
* The logic sets en[8] and b[8] at one falling edge, and B keeps the last conversion's decision
* until then. Each EN pulse takes B either settled beforehand (reference) or switching at the
* same instant through an equal kit buf_2 (race):
*   30 ns   reference, B = 0 since 15 ns     BP to VREF, BN to VSS
*   130 ns  race, B rises with EN            BP to VSS, BN to VREF
*   230 ns  reference, B = 1                 BP to VSS, BN to VREF
*   330 ns  race, B falls with EN            BP to VREF, BN to VSS
VEN eni 0 PWL(0 0 30n 0 30.2n {vddl} 80n {vddl} 80.2n 0 130n 0 130.2n {vddl} 180n {vddl} 180.2n 0
+ 230n 0 230.2n {vddl} 280n {vddl} 280.2n 0 330n 0 330.2n {vddl} 380n {vddl} 380.2n 0)
VB bi 0 PWL(0 {vddl} 15n {vddl} 15.2n 0 130n 0 130.2n {vddl} 330n {vddl} 330.2n 0)
XBE eni 0 0 vddl vddl en sky130_fd_sc_hd__buf_2
XBB bi 0 0 vddl vddl b sky130_fd_sc_hd__buf_2
X256 bp bn en b vref vcm vdrv 0 sadc_plate_drv k=256

* ---- load ----------------------------------------------------------------------------------------
* the array, its other plates and Ccal on VCM
XA topp topn bp vcm vcm vcm vcm vcm vcm vcm vcm bn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm 0 sadc_cdac

* ---- analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
save vdrv bp bn x256.bb x256.bt x256.grp x256.grn x256.ggp x256.ggn
* The peaks are read at the simulator's own points, which the 10 ps print step keeps at most 10 ps
* apart, at the default tolerance. At tt_1v80_27C with VDRV 1.98 V, this bench's worst corner, reltol
* 1e-5 with 5 ps points and reltol 1e-6 with 2 ps gave wrong_mv 0.0055 and 0.0057 mV against 0.0172
* mV here: the finer settings move it by 1.2 % of its 0.98 mV margin.
tran 10p 400n
let m_vd = vdrv[0]
let hi = 0.9*m_vd
let lo = 0.1*m_vd

* wrong-way excursions
* Each plate's move against its final direction within 20 ns of the EN edge. The gates' feedthrough
* gives one even without a race, so the reference pulse of the same direction is subtracted.
meas tran bp0_a find v(bp) at=29.9n
meas tran bn0_a find v(bn) at=29.9n
meas tran bpx_a min v(bp) from=29.9n to=50n
meas tran bnx_a max v(bn) from=29.9n to=50n
meas tran bp0_b find v(bp) at=129.9n
meas tran bn0_b find v(bn) at=129.9n
meas tran bpx_b max v(bp) from=129.9n to=150n
meas tran bnx_b min v(bn) from=129.9n to=150n
meas tran bp0_c find v(bp) at=229.9n
meas tran bn0_c find v(bn) at=229.9n
meas tran bpx_c max v(bp) from=229.9n to=250n
meas tran bnx_c min v(bn) from=229.9n to=250n
meas tran bp0_d find v(bp) at=329.9n
meas tran bn0_d find v(bn) at=329.9n
meas tran bpx_d min v(bp) from=329.9n to=350n
meas tran bnx_d max v(bn) from=329.9n to=350n
let feed_bp_vref = bp0_a - bpx_a
let feed_bn_vss = bnx_a - bn0_a
let feed_bp_vss = bpx_c - bp0_c
let feed_bn_vref = bn0_c - bnx_c
let race_bp_vss = bpx_b - bp0_b
let race_bn_vref = bn0_b - bnx_b
let race_bp_vref = bp0_d - bpx_d
let race_bn_vss = bnx_d - bn0_d
let w1 = abs(race_bp_vss - feed_bp_vss)
let w2 = abs(race_bn_vref - feed_bn_vref)
let w3 = abs(race_bp_vref - feed_bp_vref)
let w4 = abs(race_bn_vss - feed_bn_vss)
let wrong_mv = max(max(w1, w2), max(w3, w4))*1e3
let feed_mv = max(max(feed_bp_vref, feed_bn_vss), max(feed_bp_vss, feed_bn_vref))*1e3
let race_raw_mv = max(max(race_bp_vss, race_bn_vref), max(race_bp_vref, race_bn_vss))*1e3

* margin of each race pulse
* B settled: bb and bt within 10 % of their rails; switches enabled: the first of the intended
* VREF gate falling past 90 % and VSS gate rising past 10 %
meas tran bb_b when v(x256.bb)=$&lo fall=1 td=129n
meas tran bt_b when v(x256.bt)=$&hi rise=1 td=129n
meas tran on1_b when v(x256.grn)=$&hi fall=1 td=129n
meas tran on2_b when v(x256.ggp)=$&lo rise=1 td=129n
let margin_rise_ns = (min(on1_b, on2_b) - max(bb_b, bt_b))*1e9
meas tran bb_d when v(x256.bb)=$&hi rise=1 td=329n
meas tran bt_d when v(x256.bt)=$&lo fall=1 td=329n
meas tran on1_d when v(x256.grp)=$&hi fall=1 td=329n
meas tran on2_d when v(x256.ggn)=$&lo rise=1 td=329n
let margin_fall_ns = (min(on1_d, on2_d) - max(bb_d, bt_d))*1e9
let margin_ns = min(margin_rise_ns, margin_fall_ns)

print margin_rise_ns margin_fall_ns feed_mv race_raw_mv
print wrong_mv margin_ns
.endc
