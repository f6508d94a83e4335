* sadc_inject: the test mode's injection network (the architecture, section Blocks, sadc_inject).
*
* Per side, the calibration capacitor Ccal (32 units, in sadc_cdac) has:
* - bottom-plate switches and drivers: one sadc_plate_drv with k = 32 (BP = CALP_BOT, BN = CALN_BOT), with
*     EN = CAL_POS or CAL_NEG (a NOR and an inverter on VDRV), B = CAL_NEG held by an SR latch on VDRV:
*     CAL_POS: +D, CALP_BOT to VREF, CALN_BOT to VSS;  CAL_NEG: -D, CALP_BOT to VSS, CALN_BOT to VREF;
*     neither: both on VCM. The latch (set by CAL_NEG, reset by CAL_POS) keeps B steady when CAL_POS or
*     CAL_NEG falls, so B never changes while the driver's EN is high; when one rises, B settles in two
*     gate delays, well inside the driver's break-before-make gap that delays its VREF/VSS switches.
*     CAL_POS and CAL_NEG high together is not a valid input (the logic never sets both).
* - a transmission gate joining CALx_TOP to TOPx while CAL_EN = 1 (set before the test frame samples, so that
*     Ccal samples the input too, and cleared after the frame: it never opens on a held charge, so its
*     channel charge does not matter and its gate areas need no balance). Its size keeps its Ron hump small
*     against the sampler's on the much smaller Ccal (0.36 pF at cap high): nfet_01v8_lvt 24 um and
*     pfet_01v8_lvt 40 um give dRon = 562 ohm at ss_1v62_m40C (Ron 28..590 ohm), 0.20 ns on Ccal against
*     the sampler's 2.0 ns on 5.85 pF; its off-state capacitance on TOPx is about 20 fF (0.4 % of 512 units; an estimate from
*     64 um of gate overlap and the drains, not simulated).
* - a small switch holding CALx_TOP at VCM while CAL_EN = 0: nfet_01v8 0.42 um, gate at AVDD (Vgs >= 1.02 V);
*     regular Vt for low leakage while it is off in test mode (gate 0 V, both ends >= 0 V). Slow at ss and
*     cold (CALx_TOP still 0.19 V off VCM 15 ns after CAL_EN falls), but nothing waits on it: CALx_TOP is
*     cut off from TOPx then, and the sampler drives it again when CAL_EN next rises.
*   The holding switch and the TG change together on a CAL_EN edge; the overlap of about 0.1 ns joins TOPx to
*   VCM through the holding switch's 10 kohm while no charge is held (CAL_EN changes outside sampling), so it
*   needs no break-before-make.
* Top-switch drivers on AVDD; CAL_EN, CAL_POS and CAL_NEG at VDDL levels from kit buf_2 cells (the
* input gates on AVDD / VDRV have pfet_01v8_hvt: Vsg = 0.36 V at VDDL 0.36 V below their supply).
* Junction areas: one finger of W: as = ad = 0.29*W, ps = pd = 2*(W + 0.29); nf fingers of W/nf: drain
* floor((nf+1)/2) stripes, source floor((nf+2)/2), each 0.29 um long (drain on TOPx).

* inverter on VP/VN (regular devices)
.subckt sadc_inj_inv A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_inj_inv

* 2-input NOR on VP/VN (PMOS in series)
.subckt sadc_inj_nor2 A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_inj_nor2

* the same two gates with pfet_01v8_hvt, for the VDDL-level inputs (low leakage at Vsg = 0.36 V)
.subckt sadc_inj_invin A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_inj_invin

.subckt sadc_inj_nor2in A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_inj_nor2in

* one side's top switches: TG from CT (CALx_TOP) to T (TOPx), holding NMOS from CT to VCM
.subckt sadc_inj_top T CT CE CEB VCM AVDD VSS
* TG: NMOS 24 um in 2 fingers, PMOS 40 um / 0.35 um in 2 fingers, drain on TOPx
XTN T CE CT VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XTP T CEB CT AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* holding switch: on while CAL_EN = 0 (CEB high)
XH CT CEB VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends sadc_inj_top

.subckt sadc_inject TOPP TOPN CALP_TOP CALN_TOP CALP_BOT CALN_BOT CAL_EN CAL_POS CAL_NEG VREF VCM AVDD VDRV VSS
* --- top switches (AVDD): ceb = not CAL_EN, ce = CAL_EN; gate loads about 60 fF (ce) and 90 fF (ceb)
XI1 CAL_EN ceb AVDD VSS sadc_inj_invin wn=1 wp=2
XI2 ceb ce AVDD VSS sadc_inj_inv wn=1 wp=2
XTOPP TOPP CALP_TOP ce ceb VCM AVDD VSS sadc_inj_top
XTOPN TOPN CALN_TOP ce ceb VCM AVDD VSS sadc_inj_top
* --- Ccal plate driver enable (VDRV): en = CAL_POS or CAL_NEG
XNO CAL_POS CAL_NEG eno VDRV VSS sadc_inj_nor2in wn=0.42 wp=1.68
XEN eno en VDRV VSS sadc_inj_inv wn=0.42 wp=0.84
* --- B = CAL_NEG, held by an SR latch of two NORs (set by CAL_NEG, reset by CAL_POS)
XLQ CAL_POS qb q VDRV VSS sadc_inj_nor2in wn=0.42 wp=1.68
XLQB CAL_NEG q qb VDRV VSS sadc_inj_nor2in wn=0.42 wp=1.68
* --- the Ccal bottom-plate switches: as every bit's, k = 32
XDRV CALP_BOT CALN_BOT en q VREF VCM VDRV VSS sadc_plate_drv k=32
.ends sadc_inject
