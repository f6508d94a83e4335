* sadc_core: the converter's analog top (the architecture, block diagram and section Blocks).
* It joins the sampler, the capacitor array, the nine plate-driver pairs, the injection network and the
* comparator. Not listed as a cell: signoff judges its leaves, and the benches .include this file.
*
* Ports: VINP VINN (0..1.2 V each, common mode 0.6 V); VREF VCM (from the bench through 50 ohm);
* logic inputs at VDDL levels, each from a kit buf_2: SMP (track), CMPCLK (strobe), EN8..EN0 and B8..B0
* (plate pair of bit i: EN = 0 at VCM; EN = 1, B = 1: P plate to VSS and N plate to VREF; B = 0 the other
* way), CAL_EN CAL_POS CAL_NEG (test mode); comparator outputs CMPP (high when TOPP > TOPN) and CMPN;
* supplies AVDD (sampler and top switches), VDRV (plate drivers), CVDD (comparator), VSS (the one ground
* and substrate).
*
* Merged capacitor switching: the inputs are sampled on the top plates with every bottom plate at VCM;
* the first comparison (MSB) needs no switching; each later decision moves one plate pair, P and N in
* opposite directions, so the top plates' common mode stays at VCM.

.subckt sadc_core VINP VINN VREF VCM SMP CMPCLK EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ B8 B7 B6 B5 B4 B3 B2 B1 B0 CAL_EN CAL_POS CAL_NEG CMPP CMPN AVDD VDRV CVDD VSS

* sampling switches, drivers on AVDD
XSMP VINP VINN TOPP TOPN SMP AVDD VSS sadc_sample

* the array: both halves, the dummy LSB units and Ccal; the met5 shield (SHIELD) is on VSS
XARR TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VCM VCM CALP_TOP CALN_TOP CALP_BOT CALN_BOT VSS sadc_cdac
* (the dummy LSB units' bottom plates, DUMP and DUMN, are tied to VCM: they only make each half 512 units)

* plate drivers, one per bit and pair; k = the bit's capacitance in units sizes its switches
XDRV8 BP8 BN8 EN8 B8 VREF VCM VDRV VSS sadc_plate_drv k=256
XDRV7 BP7 BN7 EN7 B7 VREF VCM VDRV VSS sadc_plate_drv k=128
XDRV6 BP6 BN6 EN6 B6 VREF VCM VDRV VSS sadc_plate_drv k=64
XDRV5 BP5 BN5 EN5 B5 VREF VCM VDRV VSS sadc_plate_drv k=32
XDRV4 BP4 BN4 EN4 B4 VREF VCM VDRV VSS sadc_plate_drv k=16
XDRV3 BP3 BN3 EN3 B3 VREF VCM VDRV VSS sadc_plate_drv k=8
XDRV2 BP2 BN2 EN2 B2 VREF VCM VDRV VSS sadc_plate_drv k=4
XDRV1 BP1 BN1 EN1 B1 VREF VCM VDRV VSS sadc_plate_drv k=2
XDRV0 BP0 BN0 EN0 B0 VREF VCM VDRV VSS sadc_plate_drv k=1

* test mode: Ccal plate switches, the top switches that join Ccal in, and the holders at VCM
XINJ TOPP TOPN CALP_TOP CALN_TOP CALP_BOT CALN_BOT CAL_EN CAL_POS CAL_NEG VREF VCM AVDD VDRV VSS sadc_inject

* comparator on CVDD, its clock buffer inside
XCMP TOPP TOPN CMPCLK CMPP CMPN CVDD VSS sadc_comp

* estimated wire loads until the core is drawn: the top plates' run from the array to the comparator and
* the sampler (about 150 um of met4 at 0.04 fF/um each); the VREF and VCM rails along the 18 drivers
* (about 300 um of met3 at 0.1 fF/um with the driver contacts)
CWTP TOPP VSS 6f
CWTN TOPN VSS 6f
CWREF VREF VSS 30f
CWCM VCM VSS 30f
.ends sadc_core
