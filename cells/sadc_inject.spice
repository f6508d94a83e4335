* ==== sadc_inject.spice ===========================================================================
* test-mode injection: Ccal plate switches and top switches
* ==================================================================================================

* Junction areas: one finger of W gives as = ad = 0.29*W, ps = pd = 2*(W + 0.29); nf fingers of
* W/nf give floor((nf+1)/2) drain and floor((nf+2)/2) source stripes, each 0.29 um long.

* ---- gates ---------------------------------------------------------------------------------------
* inverter on VP/VN (regular devices)
.subckt sadc_inj_inv A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_inj_inv

* 2-input NOR, series PMOS
.subckt sadc_inj_nor2 A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_inj_nor2

* The same two gates with pfet_01v8_hvt take the VDDL-level inputs: VDDL may sit 0.36 V below
* AVDD or VDRV, and the high-Vt PMOS keeps the leakage at Vsg = 0.36 V small.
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

* ---- top switches of one side --------------------------------------------------------------------
* T is TOPx, CT is CALx_TOP
.subckt sadc_inj_top T CT CE CEB VCM AVDD VSS
* TG joining Ccal to the top plate while CAL_EN is high. It never opens on a held charge (CAL_EN
* changes outside sampling), and the test input sits near mid-scale, so neither its channel charge
* nor its Ron hump matters: it is sized for what it loads TOPx with while off in normal mode.
* NMOS 2 um: about 1.5 kohm at mid-rail at ss_1v62_m40C, 0.5 ns on the 0.36 pF Ccal
XTN T CE CT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS 2/0.35 um, helping above mid-rail
XTP T CEB CT AVDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Holder at VCM while CAL_EN is low: regular Vt for low leakage while off in test mode. It is slow
* at ss and cold (0.19 V off VCM 15 ns after CAL_EN falls), which is harmless because CALx_TOP is
* cut off from TOPx then. Its overlap with the TG on a CAL_EN edge joins TOPx to VCM through about
* 10 kohm for 0.1 ns while nothing is held, so the pair needs no break-before-make.
XH CT CEB VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends sadc_inj_top

* ---- injection network ---------------------------------------------------------------------------
.subckt sadc_inject TOPP TOPN CALP_TOP CALN_TOP CALP_BOT CALN_BOT CAL_EN CAL_POS CAL_NEG VREF VCM AVDD VDRV VSS
* top switches on AVDD: gate loads about 5 fF each
XI1 CAL_EN ceb AVDD VSS sadc_inj_invin wn=1 wp=2
XI2 ceb ce AVDD VSS sadc_inj_inv wn=1 wp=2
XTOPP TOPP CALP_TOP ce ceb VCM AVDD VSS sadc_inj_top
XTOPN TOPN CALN_TOP ce ceb VCM AVDD VSS sadc_inj_top
* Ccal driver enable: CAL_POS or CAL_NEG
XNO CAL_POS CAL_NEG eno VDRV VSS sadc_inj_nor2in wn=0.42 wp=1.68
XEN eno en VDRV VSS sadc_inj_inv wn=0.42 wp=0.84
* B latch, set by CAL_NEG and reset by CAL_POS
* The latch keeps B steady when CAL_POS or CAL_NEG falls, so B never moves while the driver is
* enabled. When one rises, B must settle inside the driver's break-before-make gap. The logic never
* raises CAL_POS and CAL_NEG together.
XLQ CAL_POS qb q VDRV VSS sadc_inj_nor2in wn=0.42 wp=1.68
XLQB CAL_NEG q qb VDRV VSS sadc_inj_nor2in wn=0.42 wp=1.68
* Ccal bottom-plate switches, as every bit's: CAL_POS puts CALP_BOT on VREF and CALN_BOT on VSS
XDRV CALP_BOT CALN_BOT en q VREF VCM VDRV VSS sadc_plate_drv k=32
.ends sadc_inject
