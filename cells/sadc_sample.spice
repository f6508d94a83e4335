* ==== sadc_sample.spice ===========================================================================
* top-plate sampling switches and their gate drivers
* ==================================================================================================

* Junction areas of nf fingers of W/nf, drain on the inner stripes: drain floor((nf+1)/2) stripes,
* source floor((nf+2)/2), each 0.29 um long.

* ---- gate-driver inverters -----------------------------------------------------------------------
* one finger, regular devices
.subckt sadc_smp_inv A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_smp_inv

* SMP arrives at VDDL levels. The high-Vt PMOS stays off with VDDL 0.36 V below AVDD, so no level
* shifter is needed (a regular PMOS leaked about 0.6 uA at ff_1v98_85C).
.subckt sadc_smp_invin A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)} nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)} nf=1
.ends sadc_smp_invin

* nf fingers, for the large gate drivers
.subckt sadc_smp_invf A Y VP VN params: wn=4 wp=8 nf=4
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf} ad={floor((nf+1)/2)*wn/nf*0.29} as={floor((nf+2)/2)*wn/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wn/nf+0.29)} ps={2*floor((nf+2)/2)*(wn/nf+0.29)}
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf} ad={floor((nf+1)/2)*wp/nf*0.29} as={floor((nf+2)/2)*wp/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wp/nf+0.29)} ps={2*floor((nf+2)/2)*(wp/nf+0.29)}
.ends sadc_smp_invf

* ---- transmission gate ---------------------------------------------------------------------------
* The PMOS well sits on VREF, which the input never passes, so that less body effect lets the PMOS
* conduct from a lower input. With the well on AVDD the held tone's THD at tt was -67.6 dBc, not -71.7.
.subckt sadc_smp_tg VIN TOP GN GP VREF VSS params: wn=75 nfn=4 wp=40 nfp=2
* 75/0.18 LVT in 4 fingers: off at ff_1v98_85C with 1.08 V across, 0.017 nA/um against 0.16 at l=0.15
XN TOP GN VIN VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.18 nf={nfn} ad={floor((nfn+1)/2)*wn/nfn*0.29} as={floor((nfn+2)/2)*wn/nfn*0.29}
+ pd={2*floor((nfn+1)/2)*(wn/nfn+0.29)} ps={2*floor((nfn+2)/2)*(wn/nfn+0.29)}
* 40/0.35 LVT in 2 fingers: wider raises the injection kink at ff, narrower the Ron hump at ss
XP TOP GP VIN VREF sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp} ad={floor((nfp+1)/2)*wp/nfp*0.29} as={floor((nfp+2)/2)*wp/nfp*0.29}
+ pd={2*floor((nfp+1)/2)*(wp/nfp+0.29)} ps={2*floor((nfp+2)/2)*(wp/nfp+0.29)}
.ends sadc_smp_tg

* ---- sampler -------------------------------------------------------------------------------------
* Drivers sit on AVDD, not VDRV, to keep the plate drivers' supply ripple off the sampling instant.
.subckt sadc_sample VINP VINN TOPP TOPN SMP AVDD VREF VSS

* level input and pre-driver
XI1 SMP s1 AVDD VSS sadc_smp_invin wn=2 wp=4
XI2 s1 s2 AVDD VSS sadc_smp_inv wn=2 wp=4

* gate drivers
* The NMOS gates fall one stage before the PMOS gates rise. Keep this order: with simultaneous ideal
* edges the held tone's THD was -55 dBc at ff and -64 dBc at tt, against -71 and -72 dBc here.
* 0.3 pF of NMOS gates: 8 um pull-down for a 0.1 ns edge
XGN s1 gn AVDD VSS sadc_smp_invf wn=8 wp=16 nf=2
* 0.3 pF of PMOS gates: 16 um pull-up for a 0.1 ns edge
XGP s2 gp AVDD VSS sadc_smp_invf wn=8 wp=16 nf=2

* switches, sharing the gate nodes so that both sides open together
XTP VINP TOPP gn gp VREF VSS sadc_smp_tg
XTN VINN TOPN gn gp VREF VSS sadc_smp_tg
.ends sadc_sample
