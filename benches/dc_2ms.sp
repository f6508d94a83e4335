* ==== dc_2ms.sp ===================================================================================
* the dc bench at 2 MS/s
* ==================================================================================================
.include dc.sp
* CLK 32 MHz: the array has 14 ns to settle before each strobe
.param tclk=31.25n
