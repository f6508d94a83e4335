* dc_2ms: the dc bench at 2 MS/s, CLK 32 MHz (the stretch row dc_2msps): the same six inputs and the
* same figures; the DAC has 14 ns to settle before each strobe instead of 28 ns.
.include dc.sp
.param tclk=31.25n
