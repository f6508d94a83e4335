* ==== sadc_plate_drv.spice ========================================================================
* bottom-plate switches of one bit's plate pair, with drivers
* ==================================================================================================

* Junction areas throughout: one finger, as = ad = 0.29*W um^2, ps = pd = 2*(W + 0.29) um.

* ---- gates on VDRV -------------------------------------------------------------------------------
* inverter on VP/VN (regular devices)
.subckt sadc_pd_inv A Y VP VN params: wn=0.42 wp=0.84 l=0.15
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l={l} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l={l} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_inv

* input inverter for VDDL levels
* Its PMOS is pfet_01v8_hvt and no level shifter is used: VDDL may sit 0.36 V below VDRV, leaving
* Vsg = 0.36 V on a high input, where a regular pfet_01v8 drew 1.46 uA a driver at ff_1v98_85C.
.subckt sadc_pd_invin A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_invin

* 2-input NAND, series NMOS twice the inverter's width
.subckt sadc_pd_nand2 A B Y VP VN params: wn=0.84 wp=0.84
XN1 Y A m VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 m B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_nand2

* 2-input NOR, series PMOS
.subckt sadc_pd_nor2 A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_pd_nor2

* ---- plate driver --------------------------------------------------------------------------------
* Switch widths scale with k, the bit's capacitance in units, to one Ron = ron_u/k at ss_1v62_m40C,
* ron_u = 153.6 kohm*unit (600 ohm at k = 256): tau = (600 + 50 ohm) * 2.96 pF = 1.9 ns on the
* MSB plate at cap high. Each width is its large-step Ron*W over ron_u, taken 1.35 times the
* small-signal Ron*W because a switch starts each 0.6 V step in saturation.
* The widths are parameters of the .subckt line itself, not .param lines: ngspice mangles a
* subcircuit's .param lines when it reads the subcircuit twice (as a cell and under sadc_inject).
.subckt sadc_plate_drv BP BN EN B VREF VCM VDRV VSS params: k=1
+ wref={max(1.0, k*9.5/153.6)} wgnd={max(0.42, k*1.07/153.6)} wcm={max(1.0, k*3.0/153.6)}
+ wdr={max(0.42, k*1.0/256)} wdg={max(0.42, k*1.0/256)}
* wdr, wdg: final gate drivers, scaled with the switch gates they drive

* input stage
* The logic changes B only at the edge that raises EN, or while EN is low: break-before-make
* covers EN's edges, and B moving while EN is high is not a supported input.
XIE  EN  enb VDRV VSS sadc_pd_invin wn=0.42 wp=0.84
XE   enb ena VDRV VSS sadc_pd_inv wn=0.42 wp=0.84
XIB  B   bb  VDRV VSS sadc_pd_invin wn=0.42 wp=0.84
XB   bb  bt  VDRV VSS sadc_pd_inv wn=0.42 wp=0.84

* break-before-make, VCM group
* cmx = NOR(ena, swfb): the VCM switches turn on only once both VSS gates are low. gcb drives the
* TG PMOS gates, gc the NMOS gates (the last of the TG to turn off).
XNC  ena swfb cmx VDRV VSS sadc_pd_nor2 wn=0.42 wp=1.68
XGCB cmx gcb VDRV VSS sadc_pd_inv wn={wdr} wp={2*wdr}
XGC  gcb gc  VDRV VSS sadc_pd_inv wn={wdg} wp={2*wdg}
* L = 1 um delay pair, 0.25..0.5 ns each: the gap (plate_settle measures it on the switch gates)
XDC1 gc  cmd1 VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
XDC2 cmd1 cmfb VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1

* break-before-make, VREF/VSS group
* swx = NOR(enb, cmfb): the VREF/VSS switches turn on only once gc is low
XNS  enb cmfb swx VDRV VSS sadc_pd_nor2 wn=0.42 wp=1.68
* swfb = OR(ggp, ggn), delayed
XNG  ggp ggn gno VDRV VSS sadc_pd_nor2 wn=0.42 wp=1.68
XDS1 gno sd1 VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
XDS2 sd1 sd2 VDRV VSS sadc_pd_inv wn=0.42 wp=0.84 l=1
XDS3 sd2 swfb VDRV VSS sadc_pd_inv wn=0.42 wp=0.84

* switch gate drivers
* B = 0: grp low, BP to VREF and BN to VSS; B = 1: grn low, BN to VREF and BP to VSS.
* Each side's VSS gate is the inverse of the other side's VREF gate.
XNRP swx bb grp VDRV VSS sadc_pd_nand2 wn={2*wdr} wp={wdr}
XNRN swx bt grn VDRV VSS sadc_pd_nand2 wn={2*wdr} wp={wdr}
XGGN grp ggn VDRV VSS sadc_pd_inv wn={wdg} wp={2*wdg}
XGGP grn ggp VDRV VSS sadc_pd_inv wn={wdg} wp={2*wdg}

* switches, side P
* VREF: LVT, Vsg 1.2 V, well on VREF so Ron does not follow VDRV; 9.5 kohm*um, 15.8 um at k = 256,
* at least 1 um (narrower, the LVT's narrow-width threshold rise makes it much weaker)
XRP BP grp VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 as={0.29*wref} ad={0.29*wref} ps={2*(wref+0.29)} pd={2*(wref+0.29)} nf=1
* VSS: Vgs = VDRV >= 1.62 V; 1.07 kohm*um, 1.8 um at k = 256, at least 0.42 um
XSP BP ggp VSS VSS sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 as={0.29*wgnd} ad={0.29*wgnd} ps={2*(wgnd+0.29)} pd={2*(wgnd+0.29)} nf=1
* VCM NMOS: LVT, Vgs >= 1.02 V at Vsb 0.6 V; 3.0 kohm*um, 5.0 um at k = 256, at least 1 um (at
* 0.42 um it was 2.6 times weaker than its Ron*W: tau 4.6 ns on k = 32 at ss_1v62_m40C)
XCNP BP gc VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1
* VCM PMOS: the NMOS's width; it only speeds the 1.2 V to 0.6 V move, well on VREF
XCPP BP gcb VCM VREF sky130_fd_pr__pfet_01v8_lvt w={wcm} l=0.35 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1

* switches, side N
XRN BN grn VREF VREF sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 as={0.29*wref} ad={0.29*wref} ps={2*(wref+0.29)} pd={2*(wref+0.29)} nf=1
XSN BN ggn VSS VSS sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15 as={0.29*wgnd} ad={0.29*wgnd} ps={2*(wgnd+0.29)} pd={2*(wgnd+0.29)} nf=1
XCNN BN gc VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.15 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1
XCPN BN gcb VCM VREF sky130_fd_pr__pfet_01v8_lvt w={wcm} l=0.35 as={0.29*wcm} ad={0.29*wcm} ps={2*(wcm+0.29)} pd={2*(wcm+0.29)} nf=1
.ends sadc_plate_drv
