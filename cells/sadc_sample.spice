* ==== sadc_sample.spice ===========================================================================
* top-plate sampling switches, bootstrapped NMOS gates, drivers
* ==================================================================================================

* Sizes only: every row simulates the drawn sampler's extraction (layout/sadc_sample.py), which
* gives each device its junction areas and the wiring its capacitance.

* ---- logic on AVDD -------------------------------------------------------------------------------
* one finger, regular devices
.subckt sadc_smp_inv A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
.ends sadc_smp_inv

* SMP arrives at VDDL levels. The high-Vt PMOS stays off with VDDL 0.36 V below AVDD, so no level
* shifter is needed (a regular PMOS leaked about 0.6 uA at ff_1v98_85C).
.subckt sadc_smp_invin A Y VP VN params: wn=0.42 wp=0.84
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
XP Y A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 nf=1
.ends sadc_smp_invin

* nf fingers, for the large gate drivers
.subckt sadc_smp_invf A Y VP VN params: wn=4 wp=8 nf=4
XN Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf}
XP Y A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf}
.ends sadc_smp_invf

* delay: a current-starved inverter. Minimum switching devices, so that the input edge couples
* little onto Y; a long device a side, gated by the rail, sets the current; a MOS capacitor loads Y.
* Long switching devices kicked their output 0.1 to 0.2 V past the rails.
.subckt sadc_smp_invs A Y VP VN params: length=0.5
XN  Y A n VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNL n VP VN VN sky130_fd_pr__nfet_01v8 w=0.42 l={length} nf=1
XP  Y A p VP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1
XPL p VN VP VP sky130_fd_pr__pfet_01v8 w=0.84 l={length} nf=1
XC  VN Y VN VN sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
.ends sadc_smp_invs

* 2-input NOR, series PMOS
.subckt sadc_smp_nor2 A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
.ends sadc_smp_nor2

* 2-input NOR whose input A comes at VDDL levels (high-Vt PMOS, as in sadc_smp_invin)
.subckt sadc_smp_nor2in A B Y VP VN params: wn=0.42 wp=1.68
XN1 Y A VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
XN2 Y B VN VN sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
XP1 m A VP VP sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 nf=1
XP2 Y B m VP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
.ends sadc_smp_nor2in

* slow fall, fast rise: a long NMOS, gated by the rail, starves the pull-down of a gate-oxide load;
* the PMOS charges it at once. With the long NMOS switched by A, its gate charge kicked Y 0.24 V below
* VSS at A's fall.
.subckt sadc_smp_slowfall A Y VP VN params: nlength=1
XN  Y A n VN sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
XNL n VP VN VN sky130_fd_pr__nfet_01v8 w=0.42 l={nlength} nf=1
XP  Y A VP VP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XC  VN Y VN VN sky130_fd_pr__nfet_01v8 w=8 l=3 nf=1
.ends sadc_smp_slowfall

* ---- bootstrapped NMOS gate ----------------------------------------------------------------------
* In hold the capacitor charges to AVDD between CT and CB. While tracking CB follows VIN and G
* follows CT, so G - VIN stays near 0.85 AVDD. TRK is high while tracking, OFF from a little after
* the PMOS gates rise, HB a gate after LIFT falls. LIFT/LIFTB join CB to VIN while tracking, never together
* with HB. HBDB is HB's complement, delayed, and the lift waits for it. The PMOS wells sit on CT, the
* highest node of the cell.
* The charge at the lift must not depend on the previous sample: G leaves hold at 0 V with the top
* plate at the previous sample, so the charge that G draws from CT while it rises does. XCHG keeps CT
* at AVDD until just before the lift, so that CT and G start every lift from the same state (with XCHG
* gated by G, the same input held 0.35 to 0.98 mV apart after a far and after a near frame).
.subckt sadc_smp_boot VIN G TRK LIFT LIFTB OFF HB HBDB AVDD VSS
* 25 x 25 um MIM, 1.27 pF: eight times the gate load
XC     CT CB sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* charge in hold
* 4 um: refills CT in hold, and while G rises at the start of tracking
XCHG   CT GH AVDD CT sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
* GH, XCHG's own gate: 0 in hold and while G rises, so that CT is back at AVDD whatever G took from
* it; up to CT from HBDB's rise, before the lift. XGHU 1 um lifts GH (XCHG's 4 um gate) as fast as
* HBDB rises, about 0.5 ns at ff_1v98_85C
XGHU   GH X2 CT CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
* GH down through a cascode, its source driven by HBDB: GH reaches VIN + AVDD. Its source on a logic
* output, not a floating node: a cascode node left floating while tracking was kicked to 2.64 V when
* GH lifted. 1 um: GH only loads XCHG's gate
XGHC   GH AVDD HBDB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
* X2, XGHU's gate: held at CT by GH, to CB from HBDB's rise; XX2G keeps it on CB through the lift.
* XX2CT minimum width, so that the pull-down wins at once; XX2CAS and XX2HB 2 um and XX2G 1 um, so
* that X2 follows CB through the lift: 2.132 V across XGHU at the lift at AVDD 1.98 V against 2.135 V
* at 1 and 0.42 um, most of it GH's own overshoot above CT
XX2CT  X2 GH CT CT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XX2CAS X2 AVDD NX2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XX2HB  NX2 HBDB CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XX2G   X2 GH CB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XHOLD  CB HB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1

* CB to VIN while tracking
XLIFTN CB LIFT VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XLIFTP CB LIFTB VIN AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1

* G to CT while tracking
* 0.7 um: wide enough that G follows CT up when LIFT lifts CB (at 0.42 um, ff_1v62_85C, G lagged, XXCT
* lifted X to CT, XTOG shut and the tone's THD was -46 dBc), narrow enough that little of CT leaks
* out through it while G is pulled down at the sampling edge (2 um: -68.8 dBc at ff_1v98_85C)
XTOG   G X CT CT sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 nf=1

* X, the gate of XTOG: to CB from TRK, held there by G, back to CT once G falls
* XKICK lifts X by about 1 V on OFF's edge, so XTOG is off before G starts down. Without it G
* drew CT down with it and CB fell 0.3 V below VSS.
* XXCAS, gate on AVDD, takes the drain of XXTRK: X reaches VIN + 1 V at OFF's edge, which put 2.17 V
* from drain to gate across XXTRK alone
XXCAS  X AVDD NX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
XXTRK  NX TRK CB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
* XXG is weak on purpose: it must not fight XKICK at the sampling edge (1 um: -65.8 dBc at ss)
XXG    X G CB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
XXCT   X G CT CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
* 2 x 2 um MIM, 9 fF: a larger kick lifted X above CT
XKICK  X OFF sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* turn-off, cascoded: G starts from up to VIN + AVDD
XCAS   G AVDD Y VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1
XOFF   Y OFF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
.ends sadc_smp_boot

* ---- transmission gate ---------------------------------------------------------------------------
* The PMOS well sits on VREF, which the input never passes, so that less body effect lets the PMOS
* conduct from a lower input.
.subckt sadc_smp_tg VIN TOP G GP VREF VSS params: wn=75 nfn=16 wp=10 nfp=2
* 75/0.18 LVT: off at ff_1v98_85C with 1.08 V across, 0.017 nA/um against 0.16 at l=0.15. 16 fingers
* of 4.7 um: the drawn stripes carry the current on li where their met1 stops, about 90 ohm in series
* at four fingers of 18.75 um and about 20 at sixteen
XN TOP G VIN VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.18 nf={nfn}
* 10/0.35 LVT in 2 fingers: the bootstrapped NMOS carries the range. A wider PMOS releases more
* kinked channel charge as it turns off, which the NMOS has only about 0.5 ns to take back.
XP TOP GP VIN VREF sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nfp}
.ends sadc_smp_tg

* ---- sampler -------------------------------------------------------------------------------------
* Drivers sit on AVDD, not VDRV, to keep the plate drivers' supply ripple off the sampling instant.
.subckt sadc_sample VINP VINN TOPP TOPN SMP AVDD VREF VSS

* level input and pre-driver
XI1 SMP s1 AVDD VSS sadc_smp_invin wn=2 wp=4
XI2 s1 s2 AVDD VSS sadc_smp_inv wn=2 wp=4

* PMOS gate driver
* 0.3 pF of PMOS gates: 16 um pull-up for a 0.1 ns edge
XGP s2 gp AVDD VSS sadc_smp_invf wn=8 wp=16 nf=2

* bootstrap timing
* The PMOS gates rise first and the NMOS gates fall 0.7 to 1.1 ns later, so that the NMOS takes back
* the PMOS's channel charge before it samples: OFF is SMP's fall delayed by XD1, whose starving length
* sets the delay. On the schematic sample_tone at ff chose 1.2 um (-70.1 dBc at 0.2 um, -71.8 at 1.2);
* the drawn sampler's 18 fF of wiring on DL1 doubled that delay, and the switch opened 5.4 ns after
* SMP at ss_1v62_m40C, after the hold bench's input step at 4 ns: 0.2 um opens it at 2.7 ns. LIFT falls
* with OFF and HB rises a gate later; the cross-coupled NORs keep LIFT and HB apart, and HB grounds CB
* while G falls, so that CT does not stay at VIN + AVDD over G at 0 V. When tracking starts OFF lets
* go with SMP, and the starved XL1 holds HB, and so LIFT, back by about 25 ns, while G charges from CT.
XD1 s2 dl1 AVDD VSS sadc_smp_invs length=0.2
XD2 dl1 dl2 AVDD VSS sadc_smp_inv wn=1 wp=2
XOF SMP dl2 off AVDD VSS sadc_smp_nor2in wn=4 wp=8
XL1 s2 lb AVDD VSS sadc_smp_slowfall nlength=10
XL2 lb lbb AVDD VSS sadc_smp_inv
* XL3's pull-up 8 um: HB carries about 56 fF of wiring in the drawn sampler, and at 4 um it rose after
* G had fallen, so that CT stood 2.35 V over G at 0 V (sample_stress at ss_1v62_m40C, extracted;
* 2.11 V at 8 um, where the logic's own edges set the figure)
XL3 lbb lift hb AVDD VSS sadc_smp_nor2 wn=1 wp=8
* XL4's pull-down 3 um and XL5 2/4 um: LIFT and LIFTB carry about 70 fF of wiring each in the drawn
* sampler, and at 1 um LIFT fell so slowly that CB stayed on VIN while G came down (sample_tone at
* ss_1v62_m40C, extracted: -69.6 dBc at 1 um, -71.6 at 3 um)
XL4 off hbl lift AVDD VSS sadc_smp_nor2 wn=3 wp=4
* HB's fall, delayed: HBDB rises, turning GH up to CT, and LIFT waits for HBL, HBD delayed again by
* XHB4 and buffered (a starved output on XL4 was kicked 0.29 V below VSS as LIFT fell), so that XCHG
* is off before CT lifts. At HB's rise HBDB falls after CB is grounded, so XCHG opens on CT near AVDD.
* XHB1 0.5 um: HBDB a little after HB; XHB4 1.2 um: LIFT rises about 0.4 ns after HBDB has
* (ff_1v98_85C), with GH already at CT
XHB1 hb hbx AVDD VSS sadc_smp_invs length=0.5
XHB2 hbx hbd AVDD VSS sadc_smp_inv wn=1 wp=2
XHB3 hbd hbdb AVDD VSS sadc_smp_inv wn=1 wp=2
XHB4 hbd hbe AVDD VSS sadc_smp_invs length=1.2
XHB5 hbe hbl AVDD VSS sadc_smp_inv wn=1 wp=2
XL5 lift liftb AVDD VSS sadc_smp_inv wn=2 wp=4

* switches, one bootstrap a side
XBP VINP gnp s2 lift liftb off hb hbdb AVDD VSS sadc_smp_boot
XBN VINN gnn s2 lift liftb off hb hbdb AVDD VSS sadc_smp_boot
XTP VINP TOPP gnp gp VREF VSS sadc_smp_tg
XTN VINN TOPN gnn gp VREF VSS sadc_smp_tg
.ends sadc_sample
