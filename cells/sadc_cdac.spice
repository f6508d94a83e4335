* ==== sadc_cdac.spice =============================================================================
* binary MIM array of both halves with their Ccal
* ==================================================================================================

* ---- unit and binary tree ------------------------------------------------------------------------
* Every unit is its own instance, so that each draws its own mismatch.
.subckt sadc_cu1 T B
* 9.2 fF and 0.22 % mismatch a unit; c0 is the top plate
XC T B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sadc_cu1

.subckt sadc_cu2 T B
X0 T B sadc_cu1
X1 T B sadc_cu1
.ends sadc_cu2

.subckt sadc_cu4 T B
X0 T B sadc_cu2
X1 T B sadc_cu2
.ends sadc_cu4

.subckt sadc_cu8 T B
X0 T B sadc_cu4
X1 T B sadc_cu4
.ends sadc_cu8

.subckt sadc_cu16 T B
X0 T B sadc_cu8
X1 T B sadc_cu8
.ends sadc_cu16

.subckt sadc_cu32 T B
X0 T B sadc_cu16
X1 T B sadc_cu16
.ends sadc_cu32

.subckt sadc_cu64 T B
X0 T B sadc_cu32
X1 T B sadc_cu32
.ends sadc_cu64

.subckt sadc_cu128 T B
X0 T B sadc_cu64
X1 T B sadc_cu64
.ends sadc_cu128

.subckt sadc_cu256 T B
X0 T B sadc_cu128
X1 T B sadc_cu128
.ends sadc_cu256

* ---- array ---------------------------------------------------------------------------------------
.subckt sadc_cdac TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DUMP DUMN CALP_TOP CALN_TOP CALP_BOT CALN_BOT SHIELD
* half P: bits 8..0 on TOPP
XBP8 TOPP BP8 sadc_cu256
XBP7 TOPP BP7 sadc_cu128
XBP6 TOPP BP6 sadc_cu64
XBP5 TOPP BP5 sadc_cu32
XBP4 TOPP BP4 sadc_cu16
XBP3 TOPP BP3 sadc_cu8
XBP2 TOPP BP2 sadc_cu4
XBP1 TOPP BP1 sadc_cu2
XBP0 TOPP BP0 sadc_cu1
* dummy LSB unit, its bottom plate held at VCM
XDP TOPP DUMP sadc_cu1

* Ccal of half P
XCALP CALP_TOP CALP_BOT sadc_cu32

* half N: bits 8..0 on TOPN
XBN8 TOPN BN8 sadc_cu256
XBN7 TOPN BN7 sadc_cu128
XBN6 TOPN BN6 sadc_cu64
XBN5 TOPN BN5 sadc_cu32
XBN4 TOPN BN4 sadc_cu16
XBN3 TOPN BN3 sadc_cu8
XBN2 TOPN BN2 sadc_cu4
XBN1 TOPN BN1 sadc_cu2
XBN0 TOPN BN0 sadc_cu1
* dummy LSB unit, its bottom plate held at VCM
XDN TOPN DUMN sadc_cu1

* Ccal of half N
XCALN CALN_TOP CALN_BOT sadc_cu32
.ends sadc_cdac
