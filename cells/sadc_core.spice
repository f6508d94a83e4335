* ==== sadc_core.spice =============================================================================
* analog top of the converter
* ==================================================================================================

.subckt sadc_core VINP VINN VREF VCM SMP CMPCLK EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ B8 B7 B6 B5 B4 B3 B2 B1 B0 CAL_EN CAL_POS CAL_NEG CMPP CMPN AVDD VDRV CVDD VSS

* ---- sampling ------------------------------------------------------------------------------------
XSMP VINP VINN TOPP TOPN SMP AVDD VREF VSS sadc_sample

* ---- capacitor array -----------------------------------------------------------------------------
* the dummy LSB units' bottom plates sit on VCM; SHIELD is VSS
XARR TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ VCM VCM CALP_TOP CALN_TOP CALP_BOT CALN_BOT VSS sadc_cdac

* ---- plate drivers -------------------------------------------------------------------------------
* k: the bit's capacitance in units, which scales the switches
XDRV8 BP8 BN8 EN8 B8 VREF VCM VDRV VSS sadc_plate_drv k=256
XDRV7 BP7 BN7 EN7 B7 VREF VCM VDRV VSS sadc_plate_drv k=128
XDRV6 BP6 BN6 EN6 B6 VREF VCM VDRV VSS sadc_plate_drv k=64
XDRV5 BP5 BN5 EN5 B5 VREF VCM VDRV VSS sadc_plate_drv k=32
XDRV4 BP4 BN4 EN4 B4 VREF VCM VDRV VSS sadc_plate_drv k=16
XDRV3 BP3 BN3 EN3 B3 VREF VCM VDRV VSS sadc_plate_drv k=8
XDRV2 BP2 BN2 EN2 B2 VREF VCM VDRV VSS sadc_plate_drv k=4
XDRV1 BP1 BN1 EN1 B1 VREF VCM VDRV VSS sadc_plate_drv k=2
XDRV0 BP0 BN0 EN0 B0 VREF VCM VDRV VSS sadc_plate_drv k=1

* ---- test-mode injection -------------------------------------------------------------------------
XINJ TOPP TOPN CALP_TOP CALN_TOP CALP_BOT CALN_BOT CAL_EN CAL_POS CAL_NEG VREF VCM AVDD VDRV VSS
+ sadc_inject

* ---- comparator ----------------------------------------------------------------------------------
XCMP TOPP TOPN CMPCLK CMPP CMPN CVDD VSS sadc_comp

* ---- wiring between blocks -----------------------------------------------------------------------
* Estimates until the core is drawn: about 150 um of met4 from the array to the comparator and the
* sampler (0.04 fF/um), and the VREF and VCM rails along the drivers (300 um of met3, 0.1 fF/um).
CWTP TOPP VSS 6f
CWTN TOPN VSS 6f
CWREF VREF VSS 30f
CWCM VCM VSS 30f
.ends sadc_core
