* sadc_plate_drv: the bottom-plate switches of one bit's plate pair (BP on half P, BN on half N) and their
* gate drivers on VDRV, with break-before-make (the architecture, section Blocks, sadc_plate_drv).
*
*   EN = 0         : BP and BN on VCM (sampling and idle)
*   EN = 1, B = 1  : BP to VSS, BN to VREF (P was above N: merged capacitor switching lowers TOPP, raises TOPN)
*   EN = 1, B = 0  : BP to VREF, BN to VSS
*
* EN and B come at VDDL levels from kit sky130_fd_sc_hd__buf_2 cells. The input inverters are nfet_01v8 /
* pfet_01v8_hvt on VDRV: with VDDL 0.36 V below VDRV their PMOS sees Vsg = 0.36 V; no level shifter. With a
* regular pfet_01v8 there, ff_1v98_85C with VDDL 1.62 V drew 1.46 uA a driver (0.23 uA at equal supplies).
*
* B is held steady by the logic while EN = 1 (it changes only while EN = 0, when both plates sit on VCM);
* the break-before-make covers EN edges only, and a B change with EN = 1 is not a supported input.
*
* Break-before-make: a non-overlap pair of NOR gates, each fed back from the real gates of the other
* group through a delay of two long-channel inverters:
*   cmx = NOR(ena, swfb),  swfb = OR(ggp, ggn) delayed   (VCM switches on only once both VSS gates are low;
*                                                         each VSS gate is the inverse of the other side's
*                                                         VREF gate and falls after it)
*   swx = NOR(enb, cmfb), cmfb = gc delayed             (VREF/VSS switches on only once the VCM NMOS gate,
*                                                         the last of the TG's two gates to turn off, is low)
* The long inverters set the gap (about 0.5 ns at ff_1v98_85C, about 1 ns at ss_1v62_m40C: the bench
* plate_settle measures it on the switch gates).
*
* Switch sizes scale with k (the bit's capacitance in units), so that every plate from k = 16 up sees about
* the same Ron = ron_u/k, ron_u = 153.6 kohm*unit (600 ohm at k = 256) at ss_1v62_m40C: with cap high the MSB
* plate is 256 * 11.24 fF + 87 fF wire = 2.96 pF, so tau = (600 + 50 ohm) * 2.96 pF = 1.9 ns against 3 ns.
* Width per switch = k / ron_u times the switch's Ron*W for the whole 0.6 V step, i.e. its small-signal Ron*W
* (ss_1v62_m40C, VDRV 1.62 V, 10 mV across) times about 1.35: the first sizing, on small-signal Ron*W alone,
* measured (t90 - t10)/2.2 = 2.4..2.9 ns at ss (the switch starts the step in saturation).
*   VREF switch  pfet_01v8_lvt l=0.35, Vsg = 1.2 V (gate 0 V, well on VREF): 7.04 kohm*um small-signal,
*                9.5 kohm*um used -> 0.062 um/unit (15.8 um at k = 256), never below 1 um
*   VSS switch   nfet_01v8     l=0.15, Vgs = VDRV >= 1.62 V: 0.78 kohm*um, 1.07 used -> 0.0070 um/unit
*                (1.8 um at k = 256), never below 0.42 um
*   VCM NMOS     nfet_01v8_lvt l=0.15, Vgs = VDRV - 0.6 V >= 1.02 V, Vsb 0.6 V: 2.20 kohm*um, 3.0 used
*                -> 0.0195 um/unit (5.0 um at k = 256), never below 1 um: at 0.42..0.46 um the LVT's
*                narrow-width threshold rise made it 2.6 times weaker than its Ron*W (tau 4.6 ns on k = 32
*                at ss_1v62_m40C, VREF -> VCM); the VREF PMOS has the same floor for the same reason
*   VCM PMOS     pfet_01v8_lvt l=0.35, same width as the NMOS: it only helps the 1.2 V -> 0.6 V slew (Vsg 0.6 V
*                at the end, nearly off at ss and cold); its well is on VREF with the VREF switch's.
* The VREF switch's well on VREF keeps Vsb = 0 and makes its Ron independent of VDRV (review R5).
* Junction areas: one finger each, as = ad = 0.29*W um^2, ps = pd = 2*(W + 0.29) um.

* inverter on VP/VN (regular devices)
.subckt sadc_pd_inv A Y VP VN params: wn=0.42 wp=0.84 l=0.15
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_inv

* input inverter for VDDL-level inputs: pfet_01v8_hvt, whose leakage at Vsg = 0.36 V (VDDL 1.62 V, VDRV
* 1.98 V) stays small at ff and 85 C (a regular pfet_01v8 drew about 0.6 uA an input there)
.subckt sadc_pd_invin A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_invin

* 2-input NAND on VP/VN (NMOS in series, so twice the inverter's width)
.subckt sadc_pd_nand2 A B Y VP VN params: wn=0.84 wp=0.84
XN1 Y A m VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 m B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_nand2

* 2-input NOR on VP/VN (PMOS in series)
.subckt sadc_pd_nor2 A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_nor2

.subckt sadc_plate_drv BP BN EN B VREF VCM VDRV VSS params: k=1
+ wref={max(1.0, k*9.5/153.6)} wgnd={max(0.42, k*1.07/153.6)} wcm={max(1.0, k*3.0/153.6)}
+ wdr={max(0.42, k*1.0/256)} wdg={max(0.42, k*1.0/256)}
* switch widths (see the header): Ron*W at ss_1v62_m40C over ron_u = 153.6 kohm*unit, at least 0.42 um
* (the VREF PMOS and the VCM NMOS and PMOS at least 1 um);
* final gate-driver widths (wdr, wdg) scale with the gate load they drive, minimum below it.
* The widths derive from k in the subcircuit's own parameter list, not in .param lines: ngspice mangles a
* subcircuit's .param lines when the subcircuit is read twice (as a cell and under sadc_inject).

* --- input stage: VDDL levels in, VDRV levels out (no level shifter, see the header)
XIE  EN  enb VDRV VSS sadc_pd_invin wn=0.42 wp=0.84
XE   enb ena VDRV VSS sadc_pd_inv wn=0.42 wp=0.84
XIB  B   bb  VDRV VSS sadc_pd_invin wn=0.42 wp=0.84
XB   bb  bt  VDRV VSS sadc_pd_inv wn=0.42 wp=0.84

* --- non-overlap pair
* VCM group: cmx = NOR(ena, swfb); gcb drives the TG PMOS gates (on first, off first), gc the TG NMOS gates
XNC  ena swfb cmx VDRV VSS sadc_pd_nor2 wn=0.42 wp=1.68
XGCB cmx gcb VDRV VSS sadc_pd_inv wn={wdr} wp={2*wdr}
XGC  gcb gc  VDRV VSS sadc_pd_inv wn={wdg} wp={2*wdg}
* cmfb = gc through two long inverters (L = 1 um: about 0.25..0.5 ns each, the break-before-make gap)
XDC1 gc  cmd1 VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
XDC2 cmd1 cmfb VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
* VREF/VSS group: swx = NOR(enb, cmfb)
XNS  enb cmfb swx VDRV VSS sadc_pd_nor2 wn=0.42 wp=1.68
* swfb = OR(ggp, ggn) through two long inverters
XNG  ggp ggn gno VDRV VSS sadc_pd_nor2 wn=0.42 wp=1.68
XDS1 gno sd1 VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
XDS2 sd1 sd2 VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
XDS3 sd2 swfb VDRV VSS sadc_pd_inv wn=0.42 wp=0.84

* --- switch gate drivers: grp low = BP to VREF (B = 0), grn low = BN to VREF (B = 1);
* each side's VSS gate is the inverse of the other side's VREF gate (B = 0: BN to VSS; B = 1: BP to VSS)
XNRP swx bb grp VDRV VSS sadc_pd_nand2 wn={2*wdr} wp={wdr}
XNRN swx bt grn VDRV VSS sadc_pd_nand2 wn={2*wdr} wp={wdr}
XGGN grp ggn VDRV VSS sadc_pd_inv wn={wdg} wp={2*wdg}
XGGP grn ggp VDRV VSS sadc_pd_inv wn={wdg} wp={2*wdg}

* --- switches, side P
* VREF: pfet_01v8_lvt, gate 0 V when on (Vsg 1.2 V), n-well on VREF (R5)
XRP BP grp VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 as={0.29*wref} ad={0.29*wref} ps={2*(wref+0.29)} pd={2*(wref+0.29)} nf=1
* VSS: nfet_01v8, Vgs = VDRV
XSP BP ggp VSS VSS sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 as={0.29*wgnd} ad={0.29*wgnd} ps={2*(wgnd+0.29)} pd={2*(wgnd+0.29)} nf=1
* VCM: TG, the LVT NMOS carries it (Vgs >= 1.02 V); the PMOS helps from 1.2 V down, well on VREF
XCNP BP gc VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1
XCPP BP gcb VCM VREF sky130_fd_pr__pfet_01v8_lvt w={wcm} l=0.35 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1

* --- switches, side N (the same devices)
XRN BN grn VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 as={0.29*wref} ad={0.29*wref} ps={2*(wref+0.29)} pd={2*(wref+0.29)} nf=1
XSN BN ggn VSS VSS sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 as={0.29*wgnd} ad={0.29*wgnd} ps={2*(wgnd+0.29)} pd={2*(wgnd+0.29)} nf=1
XCNN BN gc VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1
XCPN BN gcb VCM VREF sky130_fd_pr__pfet_01v8_lvt w={wcm} l=0.35 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1
.ends sadc_plate_drv
