* sadc_sample: the top-plate sampling switches, one transmission gate a side (VINP to TOPP, VINN to TOPN),
* with their gate drivers on AVDD (the architecture, section Blocks, sadc_sample; review R2).
*
* SMP comes at VDDL levels from a kit sky130_fd_sc_hd__buf_2; high = track. The input inverter is an
* nfet_01v8 / pfet_01v8_hvt pair on AVDD: with VDDL 0.36 V below AVDD its PMOS sees Vsg = 0.36 V, under its
* threshold, so no level shifter (HVT as in the plate drivers, where a regular PMOS leaked about 0.6 uA at
* ff_1v98_85C). Drivers on AVDD, not VDRV, so that the plate drivers' supply ripple does
* not reach the sampling instant. Both sides share the two gate nodes, so their edges match.
*
* Two effects size the switch, and they pull opposite ways (simulated; the figures below):
* - tracking: the held error is C*Ron(v)*dv/dt. R2 asks dRon*C <= 0.4 ns over 0..1.2 V at every corner with
*   the cap-high load of 5.85 pF (dRon <= 68 ohm). ss_1v62_m40C sets it: at 1.62 V and -40 C both devices are
*   near threshold around vin = 0.85..0.93 V, and only the PMOS width pulls that hump down: NMOS 80 um with
*   PMOS 500 um gives dRon = 61 ohm there (tt and ff: < 10 ohm).
* - hold: the channel charge left on TOPx when the switch opens. The NMOS leaves -Cox*An*(AVDD - v - Vtn),
*   the PMOS +Cox*Ap*(v - |Vtp|); with equal gate areas An = Ap the sum is linear in v wherever both conduct,
*   so the differential error is a gain error, not a bend. The 80/500 um switch has 12 vs 175 um^2: it bends
*   the held differential input by 3.95 LSB from a line over +-90 % FS at tt (and 10.7 % gain error), which
*   alone breaks the dc row.
* So the gate areas are equal (18 um^2 each) and as small as the hump allows:
*   NMOS nfet_01v8_lvt 120 um / 0.15 um, PMOS pfet_01v8_lvt 51 um / 0.35 um, wells on AVDD.
*   Hold (differential DC +-18/54/90 % FS through 200 ohm, sampled onto sadc_cdac, kit tt/ss/ff sections
*   with cap nominal): gain error +2.9 / +2.3 / +3.4 %, worst point 0.22 / 0.32 / 0.38 LSB from the
*   fitted line at tt_1v80_27C / ss_1v62_m40C / ff_1v98_85C; AVDD charge 0.18 pC a sample at tt.
*   Tracking (bench sample_ron): dRon 126 / 347 / 29 ohm, dRon*C 0.74 / 2.03 / 0.17 ns: R2's 0.4 ns is
*   NOT met at tt and ss. The part that does not cancel between the halves, (Ron(vcm+x) + Ron(vcm-x))/2,
*   spans 59 / 165 / 12 ohm, 0.34 / 0.97 / 0.07 ns (ss: HD3 about -63 dBc at 0.49 MHz by R2's formula).
* Settling is trivial: 20 ohm * 5.85 pF = 0.12 ns against 219 ns of track.
* Fingers: NMOS 6 x 20 um, PMOS 2 x 25.5 um, drain (the fewer, inner stripes) on TOPx. Junction areas for
* nf fingers of W/nf: drain floor((nf+1)/2) stripes, source floor((nf+2)/2), each 0.29 um long:
*   ad = floor((nf+1)/2)*(W/nf)*0.29, pd = 2*floor((nf+1)/2)*(W/nf + 0.29); as, ps with floor((nf+2)/2).

* inverter on VP/VN (regular devices, one finger)
.subckt sadc_smp_inv A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_smp_inv

* input inverter for the VDDL-level SMP: pfet_01v8_hvt, small leakage at Vsg = 0.36 V (VDDL 1.62 V, AVDD 1.98 V)
.subckt sadc_smp_invin A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_smp_invin

* inverter with nf-finger devices (for the large gate drivers)
.subckt sadc_smp_invf A Y VP VN params: wn=4 wp=8 nf=4
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={floor((nf+1)/2)*wn/nf*0.29} as={floor((nf+2)/2)*wn/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wn/nf+0.29)} ps={2*floor((nf+2)/2)*(wn/nf+0.29)}
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={floor((nf+1)/2)*wp/nf*0.29} as={floor((nf+2)/2)*wp/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wp/nf+0.29)} ps={2*floor((nf+2)/2)*(wp/nf+0.29)}
.ends sadc_smp_invf

* one transmission gate: drain on TOP, source on VIN
.subckt sadc_smp_tg VIN TOP GN GP AVDD VSS params: wn=120 nfn=6 wp=51 nfp=2
XN TOP GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nfn} ad={floor((nfn+1)/2)*wn/nfn*0.29} as={floor((nfn+2)/2)*wn/nfn*0.29}
+ pd={2*floor((nfn+1)/2)*(wn/nfn+0.29)} ps={2*floor((nfn+2)/2)*(wn/nfn+0.29)}
XP TOP GP VIN AVDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp} ad={floor((nfp+1)/2)*wp/nfp*0.29} as={floor((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*floor((nfp+1)/2)*(wp/nfp+0.29)} ps={2*floor((nfp+2)/2)*(wp/nfp+0.29)}
.ends sadc_smp_tg

.subckt sadc_sample VINP VINN TOPP TOPN SMP AVDD VSS
* input inverter: VDDL levels in (buf_2 output), AVDD levels out; s1 = not SMP
XI1 SMP s1 AVDD VSS sadc_smp_invin wn=2 wp=4
* s2 = SMP, pre-driver of the PMOS gate driver (fan-out about 4)
XI2 s1 s2 AVDD VSS sadc_smp_inv wn=2 wp=4
* NMOS gates: gn = SMP (2 inversions); load 2 x 120 um x 0.15 um plus overlap, about 0.37 pF:
* 8 um pull-down for an edge of about 0.3 ns
XGN s1 gn AVDD VSS sadc_smp_invf wn=8 wp=16 nf=2
* PMOS gates: gp = not SMP (3 inversions); load 2 x 51 um x 0.35 um plus overlap, about 0.35 pF:
* 16 um pull-up for an edge of about 0.3 ns
XGP s2 gp AVDD VSS sadc_smp_invf wn=8 wp=16 nf=2
* the switches, one per side, sharing the gate nodes
XTP VINP TOPP gn gp AVDD VSS sadc_smp_tg
XTN VINN TOPN gn gp AVDD VSS sadc_smp_tg
.ends sadc_sample
