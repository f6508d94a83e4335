* sadc_cdac: the binary MIM capacitor array of both halves, with the dummy LSB units and the
* calibration capacitors of the test mode (the architecture, section Blocks, sadc_cdac).
*
* Unit: sky130_fd_pr__cap_mim_m3_1, w = l = 2 um. The kit's model gives 2 fF/um^2 on
* (w + 0.15 um)(l + 0.15 um) = 9.245 fF, and a mismatch of 0.47 %*um/sqrt(area) = 0.22 % per unit.
* Every unit is its own instance, in a binary tree of two-instance subcircuits (sadc_cu2 ... sadc_cu256):
* an m= would share one mismatch draw between copies, and ngspice can drop m= on a subcircuit.
* Port c0 of the MIM is its top plate (capm, met4 contact), c1 its bottom plate (met3).
*
* Per half: bit 8 .. bit 0 = 256 .. 1 units, one dummy LSB unit (its bottom plate held at VCM by the
* core) so that the half totals 512 units, and Ccal = 32 units: the test-mode step is Ccal/Cu = 32 LSB.
*
* Estimated wire loads, until the drawn array is extracted:
* - top plate: met4 straps under the met5 shield, about 0.2 fF a unit (2 % of Cu): 512 units give
*   105 fF from TOPx and 32 units 6 fF from CALx_TOP, to SHIELD. Inside the 5 % target for p.
* - bottom plates: met2/met3 runs under the array to the plate drivers, about 0.3 fF a unit plus
*   10 fF of run to the driver, to SHIELD; these only load the drivers.

.subckt sadc_cu1 T B
* one 2 x 2 um MIM unit: c0 (top) on T, c1 (bottom) on B
XC T B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sadc_cu1

.subckt sadc_cu2 T B
* 2 units: two instances of 1
X0 T B sadc_cu1
X1 T B sadc_cu1
.ends sadc_cu2

.subckt sadc_cu4 T B
* 4 units: two instances of 2
X0 T B sadc_cu2
X1 T B sadc_cu2
.ends sadc_cu4

.subckt sadc_cu8 T B
* 8 units: two instances of 4
X0 T B sadc_cu4
X1 T B sadc_cu4
.ends sadc_cu8

.subckt sadc_cu16 T B
* 16 units: two instances of 8
X0 T B sadc_cu8
X1 T B sadc_cu8
.ends sadc_cu16

.subckt sadc_cu32 T B
* 32 units: two instances of 16
X0 T B sadc_cu16
X1 T B sadc_cu16
.ends sadc_cu32

.subckt sadc_cu64 T B
* 64 units: two instances of 32
X0 T B sadc_cu32
X1 T B sadc_cu32
.ends sadc_cu64

.subckt sadc_cu128 T B
* 128 units: two instances of 64
X0 T B sadc_cu64
X1 T B sadc_cu64
.ends sadc_cu128

.subckt sadc_cu256 T B
* 256 units: two instances of 128
X0 T B sadc_cu128
X1 T B sadc_cu128
.ends sadc_cu256

.subckt sadc_cdac TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 DUMP DUMN CALP_TOP CALN_TOP CALP_BOT CALN_BOT SHIELD
* half P: bits 8..0 on the top plate TOPP
XBP8 TOPP BP8 sadc_cu256
XBP7 TOPP BP7 sadc_cu128
XBP6 TOPP BP6 sadc_cu64
XBP5 TOPP BP5 sadc_cu32
XBP4 TOPP BP4 sadc_cu16
XBP3 TOPP BP3 sadc_cu8
XBP2 TOPP BP2 sadc_cu4
XBP1 TOPP BP1 sadc_cu2
XBP0 TOPP BP0 sadc_cu1
* dummy LSB unit: makes the half 512 units; its bottom plate is held at VCM
XDP TOPP DUMP sadc_cu1
* calibration capacitor, 32 units, on its own top plate CALP_TOP (joined to TOPP in test mode)
XCALP CALP_TOP CALP_BOT sadc_cu32
* estimated wire loads (see the header)
CWTP TOPP SHIELD 105f
CWCP CALP_TOP SHIELD 6f
CWBP8 BP8 SHIELD 86.8f
CWBP7 BP7 SHIELD 48.4f
CWBP6 BP6 SHIELD 29.2f
CWBP5 BP5 SHIELD 19.6f
CWBP4 BP4 SHIELD 14.8f
CWBP3 BP3 SHIELD 12.4f
CWBP2 BP2 SHIELD 11.2f
CWBP1 BP1 SHIELD 10.6f
CWBP0 BP0 SHIELD 10.3f
CWDP DUMP SHIELD 10.3f
CWCBP CALP_BOT SHIELD 19.6f
* half N: bits 8..0 on the top plate TOPN
XBN8 TOPN BN8 sadc_cu256
XBN7 TOPN BN7 sadc_cu128
XBN6 TOPN BN6 sadc_cu64
XBN5 TOPN BN5 sadc_cu32
XBN4 TOPN BN4 sadc_cu16
XBN3 TOPN BN3 sadc_cu8
XBN2 TOPN BN2 sadc_cu4
XBN1 TOPN BN1 sadc_cu2
XBN0 TOPN BN0 sadc_cu1
* dummy LSB unit: makes the half 512 units; its bottom plate is held at VCM
XDN TOPN DUMN sadc_cu1
* calibration capacitor, 32 units, on its own top plate CALN_TOP (joined to TOPN in test mode)
XCALN CALN_TOP CALN_BOT sadc_cu32
* estimated wire loads (see the header)
CWTN TOPN SHIELD 105f
CWCN CALN_TOP SHIELD 6f
CWBN8 BN8 SHIELD 86.8f
CWBN7 BN7 SHIELD 48.4f
CWBN6 BN6 SHIELD 29.2f
CWBN5 BN5 SHIELD 19.6f
CWBN4 BN4 SHIELD 14.8f
CWBN3 BN3 SHIELD 12.4f
CWBN2 BN2 SHIELD 11.2f
CWBN1 BN1 SHIELD 10.6f
CWBN0 BN0 SHIELD 10.3f
CWDN DUMN SHIELD 10.3f
CWCBN CALN_BOT SHIELD 19.6f
.ends sadc_cdac
