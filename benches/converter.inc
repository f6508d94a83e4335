* ==== converter.inc ===============================================================================
* the whole converter: analog core and logic
* ==================================================================================================
.include ../cells/sadc_core.spice
.include logic_io.inc

XCORE VINP VINN VREF VCM SMP CMPCLK EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ B8 B7 B6 B5 B4 B3 B2 B1 B0 CAL_EN CAL_POS CAL_NEG CMPP CMPN AVDD VDRV CVDD 0 sadc_core

XLOGIC CLK RST_N RUN TEST CMPP SMP CMPCLK EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ B8 B7 B6 B5 B4 B3 B2 B1 B0 CAL_EN CAL_POS CAL_NEG DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ VALID TAG1 TAG0 VDDL 0 sadc_logic_io tout={logic_delay}
