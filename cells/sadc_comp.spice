* ==== sadc_comp.spice =============================================================================
* flipped StrongARM comparator with SR output latch, on CVDD
* ==================================================================================================

* Junction areas: one finger of W, as = ad = 0.29*W um^2, ps = pd = 2*(W + 0.29) um. A fingered
* layout shares diffusions and only lowers these.

* ---- latch stage ---------------------------------------------------------------------------------
* TAILG and RSTG are ports so that a noise bench can hold the integration phase as a stable
* operating point (TAILG at VSS, RSTG at CVDD). DP/DN integrate; QP rises when V(INP) > V(INN).
* wp is the input pair's width in um.
.subckt sadc_comp_core INP INN TAILG RSTG DP DN QP QN CVDD VSS wp=32
* tail switch, about 0.15 mA at tt
* 2 um, not wider: more current shortens the integration faster than it raises gm, and the noise
* estimate grows (8 um gave 0.57 mV at ff). Regular Vt, its gate swings rail to rail.
XMT  S   TAILG CVDD CVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* input pair
* LVT because a regular pfet_01v8 nearly turns off at Vsg ~ 1 V at ss_1v62_m40C. W for gm/Id in
* moderate inversion, L = 0.5 for matching and 1/f; about 90 fF of gate a side (under 2 % of a top
* plate). Offset: pfet_01v8_lvt's sigma(Vt) is 10.9 mV*um/sqrt(W*L), 3.9 mV on 32/0.5; 2 mV would
* need W*L = 59 um^2, past the top plate's parasitic budget. The offset is reported untrimmed.
XM1  DP  INP   S    CVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 nf=1 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XM2  DN  INN   S    CVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.5 nf=1 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
* latch PMOS, sources on the pair's drains
* Regular Vt, so the integration lasts long enough to average the noise; 4 um for regeneration.
* Once the latch has decided, the losing PMOS is off and no tail current flows for the rest of
* the strobe.
XM3  QN  QP    DP   CVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4  QP  QN    DN   CVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* latch NMOS: half the PMOS, enough to pull the loser down
XM5  QN  QP    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM6  QP  QN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* reset switches on DP/DN: about 1.2 kohm, clear 110 fF in under 1 ns
* Minimum width on purpose: at the noise bench's operating point they load the pair, and a wider
* switch lowers the gain and adds its own noise (2 um gave 0.37 mV at ff).
XM7  DP  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XM8  DN  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* reset switches on QP/QN: 1 um for about 15 fF
XM9  QP  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XM10 QN  RSTG  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* integration capacitors: MIM 5 x 5 um, 53 fF, about 110 fF a node with the junctions
* The integration noise falls as 1/C while t_int grows with C: 0.19 mV (tt), 0.25 mV (ff) for about
* 0.2 pC of CVDD a decision. A MIM, not a MOS gate, keeps C linear over the 0..0.6 V integration.
XCP DP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN DN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends sadc_comp_core

* ---- gates on CVDD -------------------------------------------------------------------------------
* inverter, one finger each
.subckt sadc_comp_inv A Y CVDD VSS wn=0.42 wpp=0.84
XN Y A VSS  VSS  sky130_fd_pr__nfet_01v8 w={wn}  l=0.15 nf=1 as={0.29*wn}  ad={0.29*wn}  ps={2*(wn+0.29)}  pd={2*(wn+0.29)}
XP Y A CVDD CVDD sky130_fd_pr__pfet_01v8 w={wpp} l=0.15 nf=1 as={0.29*wpp} ad={0.29*wpp} ps={2*(wpp+0.29)} pd={2*(wpp+0.29)}
.ends sadc_comp_inv

* 2-input NAND
.subckt sadc_comp_nand2 A B Y CVDD VSS
XNA Y  A M    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNB M  B VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPA Y  A CVDD CVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
XPB Y  B CVDD CVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends sadc_comp_nand2

* ---- comparator ----------------------------------------------------------------------------------
* CLK high evaluates, CLK low resets; the SR latch holds the decision through reset.
.subckt sadc_comp INP INN CLK OUTP OUTN CVDD VSS wp=32
* clock buffer
* CLK arrives at VDDL levels, up to 0.36 V below CVDD: the first PMOS is high-Vt, so such a high
* level leaves it off with no crowbar current.
XCK1N CK1 CLK VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCK1P CK1 CLK CVDD CVDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nf=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* taper x3 to the tail gate and 2.8 um of reset gates, about 0.1 ns edges
XCK2 CK1 CK2 CVDD VSS sadc_comp_inv wn=1 wpp=2
XCK3 CK2 CKB CVDD VSS sadc_comp_inv wn=3 wpp=6

* latch stage, evaluating while CKB is low
XC INP INN CKB CKB DP DN QP QN CVDD VSS sadc_comp_core wp={wp}

* output inverters
* A strong PMOS puts their threshold high, so the common-mode rise of QP and QN before
* regeneration does not set both inputs of the SR latch.
XIP QP SB CVDD VSS sadc_comp_inv wn=0.42 wpp=1.5
XIN QN RB CVDD VSS sadc_comp_inv wn=0.42 wpp=1.5

* SR latch, active-low set and reset
XNP SB OUTN OUTP CVDD VSS sadc_comp_nand2
XNN RB OUTP OUTN CVDD VSS sadc_comp_nand2
.ends sadc_comp
