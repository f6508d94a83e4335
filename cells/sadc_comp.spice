* sadc_comp: the comparator. A flipped StrongARM dynamic latch on CVDD (the architecture, section
* Blocks, sadc_comp; design review R1, R3, R4).
*
*   CLK high: evaluate.  CLK low: reset.  OUTP = 1 when V(INP) > V(INN) at the strobe, OUTN its complement;
*   both held by an SR latch through the reset phase, so the logic's capture at CLK's falling edge sees the
*   decision and has half a period of margin.
*
* Stages: clock buffer (CVDD) -> PMOS tail switch -> pfet_01v8_lvt input pair -> cross-coupled inverter
* pair (PMOS sources on the pair's drains DP/DN, NMOS to VSS) -> output inverters -> NAND SR latch.
* In reset the tail is off and NMOS switches hold DP, DN, QP, QN at VSS: no static current. In evaluation
* DP/DN charge from VSS through the pair (integration); the side whose pair device carries more current
* reaches the latch PMOS threshold first, and the latch regenerates. After it has, the losing latch PMOS
* is off (gate at CVDD) and its DP/DN node charges to the tail node, so no tail current flows for the rest
* of the strobe (R1). CVDD charge per decision is the switched node capacitance times CVDD.
*
* Junction areas: every MOS is written as one finger of width W with as = ad = 0.29*W um^2 and
* ps = pd = 2*(W + 0.29) um (the kit's one-finger diffusion); a fingered layout shares diffusions and
* only lowers these, so the schematic is conservative on node capacitance until extraction.
*
* Input-pair mismatch: the kit's pfet_01v8_lvt has sigma(Vt) = 10.9 mV*um/sqrt(W*L) (models_global,
* sw_mm_vth0), twice the regular pfet's: 3.9 mV for this 32/0.5 pair by that formula. 2 mV by the formula
* would need W*L = 59 um^2 (about 340 fF of gate on each top plate, 7 % of the array: past R10's parasitic
* bound). The pair is sized for noise and a top-plate load under 2 %. The offset is a fixed offset of the
* converter, reported untrimmed; see the datasheet for the simulated spread over the kit's mismatch draws.

* ---------------------------------------------------------------------------------------------------
* The latch stage alone, with the tail-switch gate TAILG and the reset-switch gate RSTG as ports, so a
* noise bench can hold the integration phase (TAILG = VSS: tail on; RSTG = CVDD: reset switches on, latch
* inactive) as a stable operating point (R3). DP/DN are the input pair's drains (the integrating nodes),
* QP/QN the latch outputs (QP rises when V(INP) > V(INN)). wp = input-pair width in um.
.subckt sadc_comp_core INP INN TAILG RSTG DP DN QP QN CVDD VSS wp=32
* tail switch: sets the integration current (about 0.15 mA at tt). 2 um, not wider: a larger current shortens
* the integration (t_int) faster than it raises gm, so the noise estimate grows (8 um gave 0.57 mV at ff);
* regular Vt, its gate swings rail to rail
XMT  S   TAILG CVDD CVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* input pair: LVT (R4: a regular pfet_01v8 nearly off at Vsg ~ 1 V at ss_1v62_m40C); W for gm/Id in
* moderate inversion and the drain capacitance that sets the noise (R3); l = 0.5 (LVT minimum 0.35) for
* matching and 1/f; gate load about 90 fF a side (under 2 % of a 4.7 pF top plate). Wells on CVDD.
XM1  DP  INP   S    CVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 nf=1 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XM2  DN  INN   S    CVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 nf=1 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
* latch PMOS: source on the pair's drain; turns on when DP/DN passes |Vtp| (the end of integration);
* regular Vt, so integration lasts long enough to average the noise; 4 um for regeneration speed
XM3  QN  QP    DP   CVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4  QP  QN    DN   CVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* latch NMOS: cross-coupled pull-downs; 2 um, half the PMOS (electron mobility), enough to pull the loser down
XM5  QN  QP    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6  QP  QN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* reset switches to VSS on the pair's drains: minimum width, about 1.2 kohm on, clears DP/DN (about 110 fF
* each) in under 1 ns of the 31 ns reset. Narrow on purpose: in the noise bench's integration-phase point
* they are the pair's load, and a wider switch lowers the gain and adds its own noise (2 um: 0.37 mV at ff)
XM7  DP  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM8  DN  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* reset switches to VSS on the latch outputs (across the latch NMOS): 1 um for about 15 fF
XM9  QP  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10 QN  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* integration capacitors on DP/DN: the kT/C-like noise of the integration falls as 1/C, and t_int grows
* with C: MIM 5 x 5 um = 2 fF/um^2 * 5.15^2 = 53 fF a side (with the junctions, about 110 fF on each node).
* Noise estimate 0.19 mV (tt), 0.25 mV (ff_1v98_85C) against 0.30; costs about 0.2 pC of CVDD a decision.
* A MIM, not a MOS gate, so that C stays linear over the 0..0.6 V of the integration (c0 top, c1 bottom).
XCP DP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN DN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sadc_comp_core

* ---------------------------------------------------------------------------------------------------
* An inverter on CVDD, widths in um (one finger each).
.subckt sadc_comp_inv A Y CVDD VSS wn=0.42 wpp=0.84
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15 nf=1 as={0.29*wn}  ad={0.29*wn}  ps={2*(wn+0.29)}  pd={2*(wn+0.29)}
XP Y A CVDD CVDD sky130_fd_pr__pfet_01v8 w={wpp} l=0.15 nf=1 as={0.29*wpp} ad={0.29*wpp} ps={2*(wpp+0.29)} pd={2*(wpp+0.29)}
.ends sadc_comp_inv

* A two-input NAND on CVDD (series NMOS share one diffusion, written as one-finger areas anyway).
.subckt sadc_comp_nand2 A B Y CVDD VSS
XNA Y  A M    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNB M  B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPA Y  A CVDD CVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPB Y  B CVDD CVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends sadc_comp_nand2

* ---------------------------------------------------------------------------------------------------
.subckt sadc_comp INP INN CLK OUTP OUTN CVDD VSS wp=32
* wp: the input pair's width in um, passed to sadc_comp_core (32 in the design; a bench may scale it)
* Clock buffer on CVDD. CLK arrives at VDDL levels (VDDL may differ from CVDD by 0.36 V): the first
* inverter's PMOS is a high-Vt device, so a CLK high of CVDD - 0.36 V leaves it off (no crowbar current).
XCK1N CK1 CLK VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCK1P CK1 CLK CVDD CVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* CK1 = not CLK; two more stages (taper x3) drive the tail gate (2 um) and the four reset gates (2.8 um of
* NMOS gate) with edges of about 0.1 ns: CKB = not CLK
XCK2 CK1 CK2 CVDD VSS sadc_comp_inv wn=1 wpp=2
XCK3 CK2 CKB CVDD VSS sadc_comp_inv wn=3 wpp=6
* the latch stage: tail on and reset off while CKB is low (CLK high)
XC INP INN CKB CKB DP DN QP QN CVDD VSS sadc_comp_core wp={wp}
* output inverters: equal loads on QP/QN; a strong PMOS puts their threshold high, so the common-mode
* rise of QP and QN before regeneration does not set both inputs of the SR latch
XIP QP SB CVDD VSS sadc_comp_inv wn=0.42 wpp=1.5
XIN QN RB CVDD VSS sadc_comp_inv wn=0.42 wpp=1.5
* SR latch of NANDs (active-low set/reset): SB low sets OUTP, RB low resets it; both high in reset: hold
XNP SB OUTN OUTP CVDD VSS sadc_comp_nand2
XNN RB OUTP OUTN CVDD VSS sadc_comp_nand2
.ends sadc_comp
