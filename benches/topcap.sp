* ==== topcap.sp ===================================================================================
* top-plate capacitance and its parasitic in units
* ==================================================================================================
.include ../cells/sadc_core.spice
.param avdd={vdd} vdrv={vdd} cvdd={vdd}

* ---- supplies and references ---------------------------------------------------------------------
VAVDD AVDD 0 {avdd}
VVDRV VDRV 0 {vdrv}
VCVDD CVDD 0 {cvdd}
VVREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
VVCM VCM_SRC 0 {vcm}
RVCM VCM_SRC VCM 50

* ---- the core, holding between conversions -------------------------------------------------------
* SMP, CMPCLK, EN, B and CAL_* low: top plates held, comparator in reset, every plate on VCM
VLOW LOW 0 0
RINP VCM_SRC VINP 200
RINN VCM_SRC VINN 200
XCORE VINP VINN VREF VCM LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW
+ LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW CMPP CMPN AVDD VDRV CVDD 0 sadc_core
* The held top plates float; 1 Gohm to VCM sets their operating point (32 kohm of 5 pF at 1 MHz
* is 30,000 times lower).
RBP xcore.topp VCM 1G
RBN xcore.topn VCM 1G
* probe currents into one top plate at a time
ITOPP 0 xcore.topp DC 0 AC 1
ITOPN 0 xcore.topn DC 0 AC 0

* ---- the array alone, for its unit ---------------------------------------------------------------
* Half P's bottom plates (bits and dummy LSB) driven together; the current into its top plate gives
* the coupling capacitance, 512 units.
VBOT BOT 0 DC {vcm} AC 0
VREST REST 0 DC {vcm}
VTA TA 0 DC {vcm}
XA TA REST BOT BOT BOT BOT BOT BOT BOT BOT BOT REST REST REST REST REST REST REST REST REST
+ BOT REST REST REST REST REST 0 sadc_cdac

.control
set num_threads=1
let omega = 2*pi*1e6

* top plate P
ac lin 1 1e6 1e6
let ctopp_ff = 1e15*imag(1/v(xcore.topp))/omega
set ctopp = "$&ctopp_ff"

* top plate N
alter @ITOPP[acmag] = 0
alter @ITOPN[acmag] = 1
ac lin 1 1e6 1e6
let ctopn_ff = 1e15*imag(1/v(xcore.topn))/omega
set ctopn = "$&ctopn_ff"

* array alone: its coupling to half P's bottom plates
alter @ITOPN[acmag] = 0
alter @VBOT[acmag] = 1
ac lin 1 1e6 1e6
let carray_ff = 1e15*abs(imag(i(vta)))/omega
let unit_ff = carray_ff/512
let ctopp_ff = $ctopp
let ctopn_ff = $ctopn
let p_units = (max(ctopp_ff, ctopn_ff) - carray_ff)/unit_ff
let p_pct = 100*p_units/512
print ctopp_ff ctopn_ff carray_ff unit_ff p_units p_pct
.endc
